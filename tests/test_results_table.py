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
