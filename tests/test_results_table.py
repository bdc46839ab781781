import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "doc"))
import results_table  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def rows_by_label(lines):
    return {line[0]: line for line in lines}


def test_corners_and_samples():
    values = results_table.load_values(os.path.join(CASES, "results_values.csv"))
    rows = results_table.load_config(os.path.join(ROOT, "signoff", "alma_tia.toml"))
    lines = rows_by_label(results_table.table(rows, values, {}))
    zt = lines["transimpedance at 1 MHz"]
    assert zt[3:7] == ["5.007", "no value", "no value", "4.53"]
    assert zt[7:] == ["extracted core", "ac"]

    # samples in either order give least to greatest
    assert lines["output common mode of 30 mismatch samples"][3] == "0.4308 to 0.4365"
    assert lines["output offset sigma, 30 samples (stretch)"][3] == "5.82"

    # a row that names fewer corners leaves the others empty
    noise = lines["input-referred noise at 1 MHz (.noise estimate)"]
    assert noise[4] == "" and noise[6] == ""


def test_limits():
    assert results_table.limit_text({"name": "a", "min": 4.25, "max": 5.75}) == "4.25 to 5.75"
    assert results_table.limit_text({"name": "a", "max": -60}) == "at most -60"
    with pytest.raises(results_table.ResultsError):
        results_table.limit_text({"name": "a"})


@pytest.mark.parametrize("case", ["results_garbled.csv", "results_unknown_corner.csv", "missing.csv"])
def test_bad_values_fail(case):
    with pytest.raises((results_table.ResultsError, OSError)):
        results_table.load_values(os.path.join(CASES, case))


def test_row_without_label_fails():
    with pytest.raises(results_table.ResultsError):
        results_table.table([{"name": "nolabel", "figure": "ac.x", "max": 1}], {}, {})


def write_runs(folder, skip=None):
    """Runs of every step bench at every corner; each figure encodes its corner and step."""
    for _, bench, name, _, corners in results_table.STEP_FIGURES:
        for gain in results_table.STEPS:
            for number, corner in enumerate(corners):
                one_run = bench in results_table.ONE_RUN
                run = folder / bench / (corner if gain == 0 or one_run else f"{corner}_gain_{gain}")
                if (bench, corner, gain) == skip:
                    continue
                run.mkdir(parents=True, exist_ok=True)
                log = {"loop": "post.log", "im3": "post.log", "model": "command.log"}.get(bench, "run.log")
                printed = name.replace("_db", f"_gain{gain}_db") if one_run and gain else name
                with open(run / log, "a") as handle:
                    handle.write(f"{printed} = {10 * gain + number + 0.5}\nNote: not a figure\n")


def test_steps_table_puts_each_run_in_its_cell(tmp_path):
    write_runs(tmp_path)
    lines = {(line[0], line[1]): line for line in results_table.steps_table(str(tmp_path))}
    assert lines[("transimpedance at 1 MHz", "00")][3:] == ["0.5", "1.5", "2.5", "3.5"]
    assert lines[("differential phase margin", "11")][3:] == ["30.5", "31.5", "32.5", "33.5"]
    # the model prints every step in its one run at a corner
    assert lines[("dynamic range in 2 MHz (model)", "10")][3:] == ["20.5", "21.5", "22.5", "23.5"]
    # noise is run at tt and ss_hot only
    assert lines[("input-referred noise at 1 MHz", "10")][3:] == ["20.5", "", "21.5", ""]


def test_steps_table_fails_on_a_missing_run(tmp_path):
    write_runs(tmp_path, skip=("im3", "ss_cold", 2))
    with pytest.raises(results_table.ResultsError, match="im3 at ss_cold, GAIN 10"):
        results_table.steps_table(str(tmp_path))


def test_steps_table_fails_on_a_garbled_figure(tmp_path):
    write_runs(tmp_path)
    with open(tmp_path / "ac" / "tt_gain_3" / "run.log", "a") as handle:
        handle.write("zt_kohm = nan-ish\n")
    with pytest.raises(results_table.ResultsError, match="no number"):
        results_table.steps_table(str(tmp_path))


def test_steps_table_takes_a_sweep_of_signoff_sim(tmp_path):
    write_runs(tmp_path)
    (tmp_path / "ac" / "tt_gain_2").rename(tmp_path / "ac" / "tt_gain_2.0")
    lines = {(line[0], line[1]): line for line in results_table.steps_table(str(tmp_path))}
    assert lines[("transimpedance at 1 MHz", "10")][3] == "20.5"
    (tmp_path / "ac" / "tt_gain_2").mkdir()
    with pytest.raises(results_table.ResultsError, match="two runs"):
        results_table.steps_table(str(tmp_path))


def test_pair_table_goes_between_its_own_markers(tmp_path, monkeypatch):
    config = tmp_path / "pair.toml"
    config.write_text('[[corner]]\nname = "tt"\n\n[[spec]]\nname = "pair_image_rejection"\n'
                      'figure = "pair_ac.irr_db"\nmin = 40\nunit = "dB"\n')
    values = tmp_path / "pair.csv"
    values.write_text("row,where,value,unit,netlist\n"
                      "pair_image_rejection,tt gain=0 sample 1,51.5,dB,schematic\n"
                      "pair_image_rejection,tt gain=3 sample 2,62.25,dB,schematic\n")
    single = tmp_path / "single.toml"
    single.write_text('[[corner]]\nname = "tt"\n')
    single_values = tmp_path / "single.csv"
    single_values.write_text("row,where,value,unit,netlist\n")
    readme = tmp_path / "README.md"
    readme.write_text("a\n<!-- results start -->\n<!-- results end -->\n"
                      "<!-- pair results start -->\nstale table\n<!-- pair results end -->\nb\n")
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "pending").write_text("")
    monkeypatch.chdir(tmp_path)
    results_table.main(["--run", "commit x", "--values", f"{single}={single_values}",
                        "--pair", f"{config}={values}", "--readme", str(readme)])
    text = readme.read_text()
    pair_part = text.split("<!-- pair results start -->")[1].split("<!-- pair results end -->")[0]
    assert "stale table" not in pair_part
    assert "| image rejection at 1 MHz, 30 samples, every GAIN step | at least 40 | dB | 51.5 to 62.25 |" in pair_part
    assert "commit x" in pair_part
