import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tb"))
import crossings_table  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"


def test_missed_figures_are_marked(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text(HEADER + "im3,ff_hot_low,-59.5,dBc,schematic\nim3,ss_hot_bcs,-61,dBc,schematic\n"
                      "cm_phase_margin_held,ss_hot_bcs,49.9,deg,schematic\n")
    text = crossings_table.table(crossings_table.read_values(values, crossings_table.limits()), crossings_table.limits(), "abc1234", ["ota"])
    assert "- -59.5 (missed)" in text
    assert "- -61\n" in text
    assert "- 49.9 (missed)" in text
    assert "at most -60 dBc" in text
    assert text.count("not run") == 3 + 4
    assert "ota extracted" in text


def test_a_sign_off_corner_is_refused(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text(HEADER + "im3,tt,-90,dBc,schematic\n")
    with pytest.raises(SystemExit, match="not a crossing"):
        crossings_table.read_values(values, crossings_table.limits())


def test_an_empty_run_is_refused(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text(HEADER)
    with pytest.raises(SystemExit, match="no figures"):
        crossings_table.read_values(values, crossings_table.limits())


def test_step_runs_count_only_for_step_rows(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text(HEADER + "transimpedance,ss_hot_bcs gain=3.0,0.6,kOhm,schematic\n"
                      "gain_step_accuracy,ss_hot_bcs gain=3.0,0.62,dB,schematic\n"
                      "dm_phase_margin_steps,ss_hot_bcs gain=2.0,61,deg,schematic\n"
                      "dm_phase_margin_steps,ss_hot_bcs,80,deg,schematic\n"
                      "noise_step1,ss_hot_bcs gain=3.0,20,pA/rtHz,schematic\n")
    read = crossings_table.read_values(values, crossings_table.limits())
    assert set(read) == {("gain_step_accuracy", 3), ("dm_phase_margin_steps", 2), ("dm_phase_margin_steps", 0)}
    text = crossings_table.table(read, crossings_table.limits(), "abc1234", ["ota"])
    assert "gain_step_accuracy, GAIN 11" in text
    assert "- 0.62 (missed)" in text
