import math
import os
import re
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tb"))
import measure  # noqa: E402
import post_wake  # noqa: E402

DECK = os.path.join(os.path.dirname(__file__), "..", "tb", "wake.sp")
VDD = 1.2
REFERENCE = 0.2
RELEASE = post_wake.RELEASE
TONE_START = post_wake.TONE_START


def start(force=0.0, settle=500e-9, ready=800e-9, hold_end=450e-9, taus=(60e-9, 5e-9, 40e-9), amplitude=0.1):
    """Waveforms of one start with known figures; taus are the bias lines' time constants after release."""
    time = np.linspace(0, post_wake.TONE_STOP, 24001)
    after = np.maximum(time - RELEASE, 0)
    wave = {
        "out_diff": np.where(time > RELEASE + settle, REFERENCE, 0.0)
        + np.where(time > TONE_START, amplitude * np.sin(2e6 * math.pi * (time - TONE_START)), 0.0),
        "out_cm": np.full_like(time, 0.4),
        "ready": np.where(time > RELEASE + ready, VDD, 0.0),
        "hold": np.where(time < RELEASE + hold_end, VDD, 0.0),
        "supply": np.where(time < RELEASE + 10e-9, 0.4e-6, 2.4e-3),
        "force": np.where(time < RELEASE, force, 0.0),
    }
    for line, tau in zip(post_wake.BIAS_LINES, taus):
        wave[line] = 0.45 * (1 - np.exp(-after / tau))
    return time, wave


def write_run(folder, time, wave, reference=REFERENCE):
    columns = [column for name in post_wake.COLUMNS for column in (time, wave[name])]
    np.savetxt(folder / "wake_start.txt", np.array(columns).T)
    (folder / "wake_reference.txt").write_text(f" 0.0 {reference}\n")


def run_main(monkeypatch, capsys, folder):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    post_wake.main()
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", capsys.readouterr().out, re.M)}


def test_start_from_power_down(monkeypatch, capsys, tmp_path):
    write_run(tmp_path, *start())
    printed = run_main(monkeypatch, capsys, tmp_path)
    assert printed["settle_ns"] == pytest.approx(500, abs=0.2)
    assert printed["ready_ns"] == pytest.approx(800, abs=0.2)
    assert printed["ready_margin_ns"] == pytest.approx(300, abs=0.3)
    assert printed["hold_end_ns"] == pytest.approx(450, abs=0.2)
    # 1% of an exponential start: tau ln 100, the slowest line's
    assert printed["bias_ns"] == pytest.approx(60 * math.log(100), rel=2e-3)
    assert printed["zt_kohm"] == pytest.approx(5.0, rel=1e-3)
    assert printed["reference_kohm"] == pytest.approx(5.0)
    assert printed["idd_pd_ua"] == pytest.approx(0.4, rel=1e-3)
    assert printed["idd_active_ma"] == pytest.approx(2.4, rel=1e-3)


def test_start_from_the_rails_prints_no_supply_current(monkeypatch, capsys, tmp_path):
    write_run(tmp_path, *start(force=1.0, settle=620e-9))
    printed = run_main(monkeypatch, capsys, tmp_path)
    assert printed["settle_ns"] == pytest.approx(620, abs=0.2)
    assert printed["ready_margin_ns"] == pytest.approx(180, abs=0.3)
    assert "idd_pd_ua" not in printed and "idd_active_ma" not in printed


@pytest.mark.parametrize("taus, slowest", [((60e-9, 5e-9, 40e-9), 60e-9), ((40e-9, 5e-9, 60e-9), 60e-9),
                                           ((5e-9, 70e-9, 40e-9), 70e-9)])
def test_bias_takes_the_slowest_line(taus, slowest):
    figures = post_wake.start_figures(*start(taus=taus), VDD, REFERENCE)
    assert figures["bias"] == pytest.approx(slowest * math.log(100), rel=2e-3)


def test_bias_lines_count_only_until_the_hold_ends():
    time, wave = start(taus=(1e-12, 1e-12, 1e-12))
    kick = (time > RELEASE + 600e-9) & (time < RELEASE + 700e-9)
    for line in post_wake.BIAS_LINES:
        wave[line] = np.where(kick, 0.5, wave[line])
    assert post_wake.start_figures(time, wave, VDD, REFERENCE)["bias"] == pytest.approx(0.0, abs=0.2e-9)


def test_a_dead_amplifier_fills_the_window():
    time, wave = start(amplitude=0.0)
    wave["out_diff"] = np.full_like(time, 0.003)
    figures = post_wake.start_figures(time, wave, VDD, REFERENCE)
    assert figures["settle"] == pytest.approx(TONE_START - RELEASE, abs=1e-9)
    assert figures["zt"] < 0.1


def test_forcing_level_must_be_zero_or_one():
    time, wave = start(force=0.5)
    with pytest.raises(measure.MeasureError, match="neither 0 nor 1"):
        post_wake.report(time, wave, VDD, REFERENCE)


def test_missing_run_fails(monkeypatch, capsys, tmp_path):
    time, wave = start()
    write_run(tmp_path, time, wave)
    (tmp_path / "wake_start.txt").unlink()
    with pytest.raises(SystemExit, match="can't be read"):
        run_main(monkeypatch, capsys, tmp_path)


def test_garbled_run_fails(monkeypatch, capsys, tmp_path):
    time, wave = start()
    write_run(tmp_path, time, wave)
    lines = (tmp_path / "wake_start.txt").read_text().splitlines()
    lines[100] = " ".join(lines[100].split()[:-2])
    (tmp_path / "wake_start.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(SystemExit, match="columns, expected 18"):
        run_main(monkeypatch, capsys, tmp_path)


def test_run_without_supply_voltage_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(SystemExit, match="SIGNOFF_VDD"):
        post_wake.main()


@pytest.mark.parametrize("deck", [DECK, os.path.join(os.path.dirname(DECK), "pair_wake.sp")])
def test_timeline_agrees_with_the_deck(deck):
    units = {"n": 1e-9, "u": 1e-6}
    lines = open(deck).read().splitlines()
    params = next(line for line in lines if line.startswith(".param release="))
    params = {name: float(number) * units[unit] for name, number, unit in re.findall(r"(\w+)=([\d.]+)([nu])", params)}
    assert params["release"] == pytest.approx(post_wake.RELEASE)
    assert params["tone_start"] == pytest.approx(post_wake.TONE_START)
    assert params["tone_stop"] == pytest.approx(post_wake.TONE_STOP)
    # the transient must end with the tone
    stop = next(line for line in lines if line.startswith("tran ")).split()[2]
    assert float(stop[:-1]) * units[stop[-1]] == pytest.approx(post_wake.TONE_STOP)
