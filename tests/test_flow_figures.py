import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "flow"))
import flow_figures  # noqa: E402

STAGE = Path("ihp-sg13g2/seq/base")


def flow_dir(tmp_path, slow="flow_corner_a.rpt", fast="flow_corner_b.rpt", clean=False):
    """A flow folder laid out as the OpenROAD flow leaves it, from the excerpts in tests/cases."""
    reports = tmp_path / "reports" / STAGE
    logs = tmp_path / "logs" / STAGE
    for folder in (reports, logs, tmp_path / "drc"):
        folder.mkdir(parents=True)
    shutil.copy(CASES / slow, reports / "6_finish_slow.rpt")
    shutil.copy(CASES / fast, reports / "6_finish_fast.rpt")
    shutil.copy(CASES / "flow_finish.rpt", reports / "6_finish.rpt")
    shutil.copy(CASES / "flow_drc.lyrdb", tmp_path / "drc" / "6_final_seq_full.lyrdb")
    if clean:
        (reports / "5_route_drc.rpt").write_text("")
        (reports / "drt_antennas.log").write_text("")
        (logs / "5_2_route.log").write_text("[INFO ANT-0002] Found 0 net violations.\n")
    else:
        shutil.copy(CASES / "flow_route_drc.rpt", reports / "5_route_drc.rpt")
        shutil.copy(CASES / "flow_antennas.log", reports / "drt_antennas.log")
        shutil.copy(CASES / "flow_route.log", logs / "5_2_route.log")
    return tmp_path


def test_known_figures(tmp_path):
    values = flow_figures.figures(flow_dir(tmp_path))
    assert values["setup_slack_ns"] == pytest.approx(4.2150)
    assert values["hold_slack_ns"] == pytest.approx(0.0821)
    # two route markers, one antenna net, one fanout violation, three KLayout markers
    assert values["violations"] == 7


@pytest.mark.parametrize("slow, fast", [("flow_corner_a.rpt", "flow_corner_b.rpt"),
                                        ("flow_corner_b.rpt", "flow_corner_a.rpt")])
def test_worst_of_both_corners_in_either_order(tmp_path, slow, fast):
    values = flow_figures.figures(flow_dir(tmp_path, slow, fast))
    assert values["setup_slack_ns"] == pytest.approx(4.2150)
    assert values["hold_slack_ns"] == pytest.approx(0.0821)


def test_clean_route_counts_only_the_rest(tmp_path):
    assert flow_figures.figures(flow_dir(tmp_path, clean=True))["violations"] == 1 + 3


@pytest.mark.parametrize("name", ["reports/ihp-sg13g2/seq/base/6_finish_fast.rpt",
                                  "reports/ihp-sg13g2/seq/base/5_route_drc.rpt",
                                  "logs/ihp-sg13g2/seq/base/5_2_route.log",
                                  "drc/6_final_seq_full.lyrdb"])
def test_a_missing_report_fails_and_prints_no_figure(tmp_path, name):
    (flow_dir(tmp_path) / name).unlink()
    result = subprocess.run([sys.executable, str(ROOT / "flow" / "flow_figures.py"), str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert " = " not in result.stdout
    assert "error" in result.stderr


def test_a_garbled_slack_line_fails(tmp_path):
    with pytest.raises(flow_figures.ReportError, match="cannot read slack line"):
        flow_figures.figures(flow_dir(tmp_path, fast="flow_corner_garbled.rpt"))


def test_a_missing_section_fails(tmp_path):
    folder = flow_dir(tmp_path)
    report = folder / "reports" / STAGE / "6_finish_slow.rpt"
    report.write_text(report.read_text().replace("hold slack by path group", "hold slack"))
    with pytest.raises(flow_figures.ReportError, match="no section 'hold slack by path group'"):
        flow_figures.figures(folder)


def test_a_garbled_route_report_fails(tmp_path):
    folder = flow_dir(tmp_path)
    (folder / "reports" / STAGE / "5_route_drc.rpt").write_text("violations: 3\n")
    with pytest.raises(flow_figures.ReportError, match="cannot read line"):
        flow_figures.figures(folder)


def test_antenna_report_and_log_must_agree(tmp_path):
    folder = flow_dir(tmp_path)
    (folder / "reports" / STAGE / "drt_antennas.log").write_text("")
    with pytest.raises(flow_figures.ReportError, match="counts 1 antenna nets"):
        flow_figures.figures(folder)


def test_an_unfinished_klayout_database_fails(tmp_path):
    folder = flow_dir(tmp_path)
    database = folder / "drc" / "6_final_seq_full.lyrdb"
    database.write_text(database.read_text().replace("<name>Ant.a</name>", "<name>M2.a</name>"))
    with pytest.raises(flow_figures.ReportError, match="not a complete KLayout DRC database"):
        flow_figures.figures(folder)
