import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tb"))
import measure  # noqa: E402
import post_gain_change  # noqa: E402


def write_run(folder, direction, start, final, tau, cm_kick=0.0):
    """An exponential from start to final after the change at 100 ns, and the settled value."""
    time = np.linspace(0, 700e-9, 7001)
    after = time > 100e-9
    out = np.full_like(time, start)
    out[after] = final + (start - final) * np.exp(-(time[after] - 100e-9) / tau)
    cm = np.full_like(time, 0.4)
    cm[after] += cm_kick * np.exp(-(time[after] - 100e-9) / 20e-9)
    np.savetxt(folder / f"gain_{direction}.txt", np.column_stack([time, out, time, cm]))
    np.savetxt(folder / f"gain_final_{direction}.txt", np.array([[0.0, final]]))


def test_settling_of_exponential(tmp_path):
    # 1% of the new value: tau ln(|start - final| / (0.01 |final|))
    write_run(tmp_path, "up", 0.2, 0.025, 20e-9, cm_kick=0.03)
    final, settle, cm = post_gain_change.settling(tmp_path, "up")
    assert final == pytest.approx(0.025)
    assert settle == pytest.approx(20e-9 * np.log(700), rel=2e-3)
    assert cm == pytest.approx(0.03, rel=1e-2)


def test_the_worse_direction_is_printed(tmp_path, capsys, monkeypatch):
    write_run(tmp_path, "up", 0.2, 0.025, 20e-9)
    write_run(tmp_path, "down", 0.025, 0.2, 40e-9)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    post_gain_change.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["up_settle_ns"]) == pytest.approx(131.0, rel=3e-3)
    assert float(printed["down_settle_ns"]) == pytest.approx(40 * np.log(87.5), rel=3e-3)
    assert float(printed["settle_ns"]) == float(printed["down_settle_ns"])


def test_an_output_that_never_settles_fails(tmp_path):
    write_run(tmp_path, "up", 0.2, 0.025, 200e-9)
    with pytest.raises(SystemExit, match="still moving"):
        post_gain_change.settling(tmp_path, "up")


def test_a_missing_run_fails(tmp_path, monkeypatch):
    write_run(tmp_path, "up", 0.2, 0.025, 20e-9)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(measure.MeasureError):
        post_gain_change.main()
