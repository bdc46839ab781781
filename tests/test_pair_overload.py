import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tb"))
import measure  # noqa: E402
import post_pair_overload as post  # noqa: E402

TIME = np.linspace(0, 3e-6, 3001)
AFTER = TIME > post.PULSE_END
DURING = (TIME >= post.PULSE_START) & (TIME <= post.PULSE_END)


def tone_wave():
    return 0.2 + 0.2 * np.sin(2 * math.pi * 1e6 * TIME)


def dc_wave():
    return np.full_like(TIME, 0.2)


def overloaded(tau):
    """The pulsed channel: at 1 V through the pulse, then back to 0.2 V with time constant tau."""
    wave = dc_wave()
    wave[DURING] = 1.0
    wave[AFTER] = 0.2 + 0.8 * np.exp(-(TIME[AFTER] - post.PULSE_END) / tau)
    return wave


def write(folder, stem, pulse, out_i, out_q):
    np.savetxt(folder / f"{stem}_pulse_{pulse}.txt", np.column_stack([TIME, out_i, TIME, out_q]))


def write_role(folder, pulsed, disturbed_pulsed, disturbed_tone):
    """The reference and the disturbed run with the pulse into channel `pulsed`."""
    stem = post.ROLES[pulsed][2]
    if pulsed == "i":
        write(folder, stem, 0, dc_wave(), tone_wave())
        write(folder, stem, 1, disturbed_pulsed, disturbed_tone)
    else:
        write(folder, stem, 0, tone_wave(), dc_wave())
        write(folder, stem, 1, disturbed_tone, disturbed_pulsed)


def test_recovery_of_the_pulsed_channel(tmp_path):
    # back within 1% of 0.2 V: 0.8 exp(-t / tau) = 0.002, t = tau ln(400)
    write_role(tmp_path, "i", overloaded(30e-9), tone_wave())
    change, settle, peak, dc = post.overload(tmp_path, "i")
    assert change == pytest.approx(0, abs=1e-9)
    assert peak == pytest.approx(0.2, rel=1e-3)
    assert dc == pytest.approx(0.2, rel=1e-6)
    assert settle == pytest.approx(30e-9 * math.log(400), abs=1.5e-9)


def test_tone_change_and_recovery_of_the_quiet_channel(tmp_path):
    # 20 mV more tone for the one period from the pulse's start: 10 mV more over the two-period
    # window, 20 log10(0.21 / 0.2) dB, and the excess last leaves 2 mV where sin = 0.1 before 2 us
    bump = np.where((TIME >= 1e-6) & (TIME <= 2e-6), 0.02 * np.sin(2 * math.pi * 1e6 * TIME), 0)
    write_role(tmp_path, "q", overloaded(10e-9), tone_wave() + bump)
    change, settle, _, _ = post.overload(tmp_path, "q")
    assert change == pytest.approx(20 * math.log10(1.05), rel=1e-3)
    expected = 2e-6 - math.asin(0.1) / (2 * math.pi * 1e6) - post.PULSE_END
    assert settle == pytest.approx(expected, abs=1.5e-9)


def test_the_worse_role_is_printed(tmp_path, capsys, monkeypatch):
    write_role(tmp_path, "i", overloaded(30e-9), tone_wave())
    write_role(tmp_path, "q", overloaded(60e-9), 0.2 + 0.19 * np.sin(2 * math.pi * 1e6 * TIME))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit, match="pulse into Q, still outside"):
        post.main()

    write_role(tmp_path, "q", overloaded(60e-9), tone_wave())
    post.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["pulse_i_recover_ns"]) == pytest.approx(30 * math.log(400), abs=1.5)
    assert float(printed["pulse_q_recover_ns"]) == pytest.approx(60 * math.log(400), abs=1.5)
    assert float(printed["recover_ns"]) == float(printed["pulse_q_recover_ns"])
    assert float(printed["tone_change_db"]) == pytest.approx(0, abs=1e-6)


def test_a_channel_that_never_recovers_fails(tmp_path):
    write_role(tmp_path, "i", overloaded(1e-6), tone_wave())
    with pytest.raises(SystemExit, match="still outside 1%"):
        post.overload(tmp_path, "i")


def test_runs_on_their_own_time_points(tmp_path):
    # the reference run's points differ from the disturbed run's, as ngspice's steps do
    stem = post.ROLES["i"][2]
    coarse = np.linspace(0, 3e-6, 1801)
    reference = np.column_stack([coarse, np.full_like(coarse, 0.2), coarse,
                                 0.2 + 0.2 * np.sin(2 * math.pi * 1e6 * coarse)])
    np.savetxt(tmp_path / f"{stem}_pulse_0.txt", reference)
    write(tmp_path, stem, 1, overloaded(30e-9), tone_wave())
    change, settle, _, _ = post.overload(tmp_path, "i")
    assert change == pytest.approx(0, abs=1e-3)
    assert settle == pytest.approx(30e-9 * math.log(400), abs=1.5e-9)


def test_a_missing_run_fails(tmp_path):
    write(tmp_path, post.ROLES["i"][2], 0, dc_wave(), tone_wave())
    with pytest.raises(measure.MeasureError, match="can't be read"):
        post.overload(tmp_path, "i")
