import math
import os
import re
import sys

import numpy as np
import pytest

TB = os.path.join(os.path.dirname(__file__), "..", "tb")
sys.path.insert(0, TB)
sys.path.insert(0, os.path.join(TB, "parts"))
import measure  # noqa: E402
import nodesets  # noqa: E402
import post_pair_wake  # noqa: E402
import post_wake  # noqa: E402

DECK = os.path.join(TB, "pair_wake.sp")
VDD = 1.2
REFERENCES = {"i": 0.2, "q": 0.21}
RELEASE = post_wake.RELEASE
TONE_START = post_wake.TONE_START


def ramp(time, start, stop, edge, rising):
    """A control that switches at `start` and back at `stop`, with linear edges of `edge` (0 to 100%)."""
    up = np.clip((time - start) / edge, 0, 1) - np.clip((time - stop) / edge, 0, 1)
    return VDD * (up if rising else 1 - up)


def start(force=0.0, settle=(500e-9, 450e-9), ready=800e-9, hold_end=450e-9, taus=(60e-9, 50e-9, 5e-9, 40e-9),
          amplitudes=(0.1, 0.1), edges=(0.5e-9, 0.3e-9, 0.2e-9)):
    """Waveforms of one start with known figures; taus are those of pbias_i, pbias_q, nbias and vcm."""
    time = np.linspace(0, post_wake.TONE_STOP, 24001)
    after = np.maximum(time - RELEASE, 0)
    wave = {
        "ready": np.where(time > RELEASE + ready, VDD, 0.0),
        "preset": ramp(time, RELEASE + 50e-9, 2 * post_wake.TONE_STOP, edges[1], rising=True),
        "pd_a": ramp(time, RELEASE, 2 * post_wake.TONE_STOP, edges[2], rising=False),
        "supply": np.where(time < RELEASE + 10e-9, 0.8e-6, 4.8e-3),
        "force": np.where(time < RELEASE, force, 0.0),
    }
    wave["hold"] = VDD - ramp(time, RELEASE + hold_end, 2 * post_wake.TONE_STOP, edges[0], rising=True)
    for channel, seconds, amplitude, phase in zip(post_pair_wake.CHANNELS, settle, amplitudes, (0, math.pi / 2)):
        tone = amplitude * np.sin(2e6 * math.pi * (time - TONE_START) + phase)
        wave[f"out_diff_{channel}"] = np.where(time > RELEASE + seconds, REFERENCES[channel], 0.0) + np.where(
            time > TONE_START, tone, 0.0)
    wave["out_cm_i"] = np.full_like(time, 0.40)
    wave["out_cm_q"] = np.full_like(time, 0.41)
    for line, tau in zip(("pbias_vsg_i", "pbias_vsg_q", "nbias", "vcm"), taus):
        wave[line] = 0.45 * (1 - np.exp(-after / tau))
    return time, wave


def write_run(folder, time, wave):
    columns = [column for name in post_pair_wake.COLUMNS for column in (time, wave[name])]
    np.savetxt(folder / "pair_wake_start.txt", np.array(columns).T)
    (folder / "pair_wake_reference.txt").write_text(f" 1.2 {REFERENCES['i']} 1.2 {REFERENCES['q']}\n")


def run_main(monkeypatch, capsys, folder):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    post_pair_wake.main()
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", capsys.readouterr().out, re.M)}


def test_start_from_power_down(monkeypatch, capsys, tmp_path):
    write_run(tmp_path, *start())
    printed = run_main(monkeypatch, capsys, tmp_path)
    assert printed["settle_i_ns"] == pytest.approx(500, abs=0.2)
    assert printed["settle_q_ns"] == pytest.approx(450, abs=0.2)
    assert printed["settle_ns"] == pytest.approx(500, abs=0.2)
    assert printed["ready_ns"] == pytest.approx(800, abs=0.2)
    assert printed["ready_margin_ns"] == pytest.approx(300, abs=0.3)
    assert printed["hold_end_ns"] == pytest.approx(450, abs=0.5)
    assert printed["bias_ns"] == pytest.approx(60 * math.log(100), rel=2e-3)
    for line, tau in (("pbias_i", 60), ("pbias_q", 50), ("vcm", 40)):
        assert printed[f"{line}_ns"] == pytest.approx(tau * math.log(100), rel=2e-3)
    assert printed["zt_i_kohm"] == pytest.approx(5.0, rel=1e-3)
    assert printed["zt_q_kohm"] == pytest.approx(5.0, rel=1e-3)
    assert printed["reference_i_kohm"] == pytest.approx(5.0)
    assert printed["reference_q_kohm"] == pytest.approx(5.25)
    assert printed["out_cm_i_v"] == pytest.approx(0.40)
    assert printed["out_cm_q_v"] == pytest.approx(0.41)
    assert printed["idd_pd_ua"] == pytest.approx(0.8, rel=1e-3)
    assert printed["idd_active_ma"] == pytest.approx(4.8, rel=1e-3)


def test_start_from_the_rails_prints_no_supply_current(monkeypatch, capsys, tmp_path):
    write_run(tmp_path, *start(force=1.0, settle=(520e-9, 620e-9)))
    printed = run_main(monkeypatch, capsys, tmp_path)
    assert printed["settle_ns"] == pytest.approx(620, abs=0.2)
    assert printed["ready_margin_ns"] == pytest.approx(180, abs=0.3)
    assert "idd_pd_ua" not in printed and "idd_active_ma" not in printed


@pytest.mark.parametrize("settle, slower", [((500e-9, 450e-9), 500e-9), ((450e-9, 700e-9), 700e-9)])
def test_ready_margin_takes_the_slower_channel(settle, slower):
    printed = post_pair_wake.report(*start(settle=settle), VDD, REFERENCES)
    assert printed["ready_margin_ns"] == pytest.approx((800e-9 - slower) * 1e9, abs=0.3)


@pytest.mark.parametrize("taus, slowest", [((60e-9, 5e-9, 5e-9, 40e-9), 60e-9), ((5e-9, 70e-9, 5e-9, 40e-9), 70e-9),
                                           ((5e-9, 5e-9, 80e-9, 40e-9), 80e-9), ((5e-9, 5e-9, 5e-9, 40e-9), 40e-9)])
def test_bias_takes_the_slowest_of_the_four_lines(taus, slowest):
    printed = post_pair_wake.report(*start(taus=taus), VDD, REFERENCES)
    assert printed["bias_ns"] == pytest.approx(slowest * math.log(100) * 1e9, rel=2e-3)


def test_each_channel_its_own_transimpedance():
    printed = post_pair_wake.report(*start(amplitudes=(0.1, 0.09)), VDD, REFERENCES)
    assert printed["zt_i_kohm"] == pytest.approx(5.0, rel=1e-3)
    assert printed["zt_q_kohm"] == pytest.approx(4.5, rel=1e-3)


def test_control_edges_are_ten_to_ninety_percent():
    printed = post_pair_wake.report(*start(edges=(2e-9, 1e-9, 0.5e-9)), VDD, REFERENCES)
    assert printed["hold_edge_ns"] == pytest.approx(1.6, rel=0.05)
    assert printed["preset_edge_ns"] == pytest.approx(0.8, rel=0.05)
    assert printed["pd_a_edge_ns"] == pytest.approx(0.4, rel=0.1)


def test_a_control_that_never_switches_fails():
    time, wave = start()
    wave["preset"] = np.zeros_like(time)
    with pytest.raises(measure.MeasureError, match="no transition"):
        post_pair_wake.report(time, wave, VDD, REFERENCES)


def test_a_dead_channel_fills_the_window():
    time, wave = start(amplitudes=(0.1, 0.0))
    wave["out_diff_q"] = np.full_like(time, 0.003)
    printed = post_pair_wake.report(time, wave, VDD, REFERENCES)
    assert printed["settle_q_ns"] == pytest.approx((TONE_START - RELEASE) * 1e9, abs=1)
    assert printed["ready_margin_ns"] < 0
    assert printed["zt_q_kohm"] < 0.1


def test_missing_reference_fails(monkeypatch, capsys, tmp_path):
    write_run(tmp_path, *start())
    (tmp_path / "pair_wake_reference.txt").unlink()
    with pytest.raises(SystemExit, match="can't be read"):
        run_main(monkeypatch, capsys, tmp_path)


def test_garbled_run_fails(monkeypatch, capsys, tmp_path):
    write_run(tmp_path, *start())
    lines = (tmp_path / "pair_wake_start.txt").read_text().splitlines()
    lines[100] = " ".join(lines[100].split()[:-2])
    (tmp_path / "pair_wake_start.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(SystemExit, match="columns, expected 28"):
        run_main(monkeypatch, capsys, tmp_path)


def test_run_without_supply_voltage_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(SystemExit, match="SIGNOFF_VDD"):
        post_pair_wake.main()


def test_deck_writes_the_columns_that_the_script_reads():
    lines = open(DECK).read().splitlines()
    written = next(line for line in lines if line.startswith("wrdata pair_wake_start.txt")).split()[2:]
    assert len(written) == len(post_pair_wake.COLUMNS)


@pytest.mark.parametrize("name", sorted(nodesets.BENCHES))
def test_guesses_are_generated(name):
    with open(os.path.join(TB, "parts", name)) as stream:
        assert stream.read() == nodesets.text(*nodesets.BENCHES[name])
