import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tb"))
import measure  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


# two-pole loop with a known crossover and margin
def two_pole(freq, gain, first, second):
    s = 1j * np.asarray(freq)
    return gain / ((1 + s / first) * (1 + s / second))


def test_phase_margin_of_two_pole_loop():
    freq = np.logspace(3, 10, 1401)
    loop = two_pole(freq, 1000, 1e5, 5e7)
    crossover, margin = measure.phase_margin(freq, loop)
    # |T| = 1 solved by hand: x (1 + x/2.5e15) = 1e16 with x = f^2, f = 6.248e7 Hz
    assert crossover == pytest.approx(6.248e7, rel=0.01)
    expected = 180 - math.degrees(math.atan(6.248e7 / 1e5) + math.atan(6.248e7 / 5e7))
    assert margin == pytest.approx(expected, abs=0.3)
    assert 38 < margin < 40


def test_phase_margin_rejects_positive_feedback():
    freq = np.logspace(3, 10, 701)
    with pytest.raises(measure.MeasureError, match="not negative feedback"):
        measure.phase_margin(freq, -two_pole(freq, 1000, 1e5, 5e7))


def test_phase_margin_needs_a_crossing():
    freq = np.logspace(3, 6, 301)
    with pytest.raises(measure.MeasureError, match="stays above 1"):
        measure.phase_margin(freq, two_pole(freq, 1000, 1e9, 2e9))
    with pytest.raises(measure.MeasureError, match="below 1 from the start"):
        measure.phase_margin(freq, two_pole(freq, 0.5, 1e5, 5e7))


def test_tone_amplitude_and_window():
    time = np.linspace(0, 5e-6, 5001)
    value = 0.3 + 0.2 * np.sin(2e6 * math.pi * time + 0.4) + 0.05 * np.sin(2.4e6 * math.pi * time)
    assert measure.tone(time, value, 1e6, 0, 5e-6) == pytest.approx(0.2, rel=1e-3)
    assert measure.tone(time, value, 1.2e6, 0, 5e-6) == pytest.approx(0.05, rel=1e-3)
    with pytest.raises(measure.MeasureError, match="whole number of periods"):
        measure.tone(time, value, 1e6, 0, 4.5e-6)
    with pytest.raises(measure.MeasureError, match="outside the run"):
        measure.tone(time, value, 1e6, 1e-6, 6e-6)


@pytest.mark.parametrize("low_product, high_product", [(2e-4, 2e-5), (2e-5, 2e-4)])
def test_im3_takes_the_worse_product(low_product, high_product):
    time = np.linspace(0, 5e-6, 20001)
    value = (0.2 * np.sin(2e6 * math.pi * time) + 0.2 * np.sin(2.4e6 * math.pi * time)
             + low_product * np.sin(1.6e6 * math.pi * time) + high_product * np.sin(2.8e6 * math.pi * time))
    im3, tones, products = measure.im3_dbc(time, value, 1e6, 1.2e6, 0, 5e-6)
    assert im3 == pytest.approx(-60.0, abs=0.05)
    assert products[0] == pytest.approx(low_product, rel=1e-2)
    assert products[1] == pytest.approx(high_product, rel=1e-2)


def test_settle_time_of_exponential():
    time = np.linspace(0, 2e-6, 200001)
    value = 1.0 - np.exp(-np.maximum(time - 0.3e-6, 0) / 100e-9)
    # exp(-t/tau) = 0.01 at t = tau ln 100 = 460.5 ns
    assert measure.settle_time(time, value, 1.0, 0.01, 0.3e-6, 2e-6) == pytest.approx(460.5e-9, rel=1e-3)
    # a negative final value takes the same band
    assert measure.settle_time(time, -value, -1.0, 0.01, 0.3e-6, 2e-6) == pytest.approx(460.5e-9, rel=1e-3)


def test_settle_time_of_wrong_value_fills_the_window():
    time = np.linspace(0, 2e-6, 2001)
    value = np.full_like(time, 0.02)
    assert measure.settle_time(time, value, 0.2, 0.01, 0.3e-6, 1.4e-6) == pytest.approx(1.1e-6, rel=1e-3)
    with pytest.raises(measure.MeasureError, match="zero"):
        measure.settle_time(time, value, 0.0, 0.01, 0.3e-6, 1.4e-6)


def test_rise_time_and_mean():
    time = np.linspace(0, 1e-6, 1001)
    ramp = np.clip((time - 0.5e-6) / 0.1e-6, 0, 1) * 1.2
    assert measure.rise_time(time, ramp, 0.6, 0.3e-6) == pytest.approx(0.25e-6, rel=1e-3)
    with pytest.raises(measure.MeasureError, match="never rises"):
        measure.rise_time(time, ramp * 0.4, 0.6, 0.3e-6)
    assert measure.mean(time, ramp, 0.7e-6, 0.9e-6) == pytest.approx(1.2)
    assert measure.mean(time, time, 0, 1e-6) == pytest.approx(0.5e-6)


def test_read_columns(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" 0 1 0 2\n 1e-9 1.5 1e-9 2.5\n")
    data = measure.read_columns(good, 4)
    assert data.shape == (4, 2)
    assert data[3][1] == 2.5


@pytest.mark.parametrize("name, message", [
    ("measure_truncated.txt", "columns, expected 4"),
    ("measure_garbled.txt", "not a number"),
    ("measure_nan.txt", "nan"),
])
def test_read_columns_rejects_bad_files(name, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.read_columns(os.path.join(CASES, name), 4)


def test_read_columns_rejects_a_missing_file(tmp_path):
    with pytest.raises(measure.MeasureError, match="can't be read"):
        measure.read_columns(tmp_path / "absent.txt", 2)


def test_fall_time():
    time = np.linspace(0, 1e-6, 1001)
    step = np.where(time < 0.6e-6, 1.2, 0.0)
    assert measure.fall_time(time, step, 0.6, 0.3e-6) == pytest.approx(0.3e-6, abs=2e-9)


def test_bench_times_sum_each_run(tmp_path):
    import bench_times

    for bench, run, text in [("wake", "tt", "x\nTotal analysis time (seconds) = 100.5\ny\nTotal analysis time (seconds) = 20\n"),
                             ("ac", "ss_cold", "Total analysis time (seconds) = 0.25\n")]:
        folder = tmp_path / "spec" / bench / run
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(text)
    assert bench_times.run_times(tmp_path) == {("ac", "ss_cold"): 0.25, ("wake", "tt"): 120.5}
    (tmp_path / "spec" / "ac" / "tt").mkdir()
    (tmp_path / "spec" / "ac" / "tt" / "run.log").write_text("no time here\n")
    with pytest.raises(SystemExit, match="prints no analysis time"):
        bench_times.run_times(tmp_path)


def test_command_times_from_command_line_to_log(tmp_path):
    import os

    import bench_times

    for bench, run, start, end in [("sequencer", "tt", 100, 438), ("model", "tt", 50, 250), ("model", "ff_hot", 60, 280)]:
        folder = tmp_path / "spec" / bench / run
        folder.mkdir(parents=True)
        for name, stamp in (("command.log.cmd", start), ("command.log", end)):
            (folder / name).write_text("x")
            os.utime(folder / name, (stamp, stamp))
    times = bench_times.command_times(tmp_path)
    assert times == {("model", "ff_hot"): 220, ("model", "tt"): 200, ("sequencer", "tt"): 338}
    assert bench_times.summary(times) == {"model": (2, 420, 220), "sequencer": (1, 338, 338)}
    (tmp_path / "spec" / "model" / "tt" / "command.log.cmd").unlink()
    with pytest.raises(SystemExit, match="has no command.log.cmd"):
        bench_times.command_times(tmp_path)


def test_fault_times_first_to_last_file(tmp_path):
    import os

    import bench_times

    for fault, stamps in [("slow_fault", (1000, 1400, 1250)), ("quick_fault", (2000, 2030))]:
        folder = tmp_path / "faults" / fault / "run"
        folder.mkdir(parents=True)
        for index, stamp in enumerate(stamps):
            path = folder / f"file{index}.log"
            path.write_text("x")
            os.utime(path, (stamp, stamp))
    assert bench_times.fault_times(tmp_path) == {"quick_fault": 30, "slow_fault": 400}
    (tmp_path / "faults" / "empty_fault").mkdir()
    with pytest.raises(SystemExit, match="holds no file"):
        bench_times.fault_times(tmp_path)


# Driver: open-circuit gain -A with output impedance Zo, into a load ZL. The return
# ratio of that break is A ZL/(ZL + Zo), while one series voltage source reads A + Zo/ZL.
def driver_and_load(gain, zo, zl):
    voltage = gain + zo / zl
    current = (1 + gain) * zl / zo
    return voltage, current, gain * zl / (zl + zo)


def test_double_injection_real_hand_case():
    voltage, current, exact = driver_and_load(10.0, 50.0, 100.0)
    assert voltage == pytest.approx(10.5)
    assert exact == pytest.approx(20 / 3)
    assert measure.double_injection(voltage, current) == pytest.approx(20 / 3, rel=1e-12)


def test_double_injection_corrects_the_voltage_margin():
    freq = np.logspace(3, 9, 1201)
    gain = 1000 / (1 + 1j * freq / 1e5)
    zl = 1 / (2j * math.pi * freq * 10e-12)
    voltage, current, exact = driver_and_load(gain, 300.0, zl)
    combined = measure.double_injection(voltage, current)
    np.testing.assert_allclose(combined, exact, rtol=1e-9)
    _, true_margin = measure.phase_margin(freq, exact)
    _, voltage_margin = measure.phase_margin(freq, voltage)
    # crossover near 64 MHz, past the load pole at 53 MHz, which the voltage ratio does not see
    assert true_margin == pytest.approx(39.6, abs=1.0)
    assert voltage_margin > true_margin + 40


def test_double_injection_swapped_ratios_are_wrong():
    voltage, current, exact = driver_and_load(10.0, 50.0, 100.0)
    assert measure.double_injection(-voltage, current) != pytest.approx(exact, rel=0.05)
    assert measure.double_injection(1 / voltage, current) != pytest.approx(exact, rel=0.05)


def second_order_step(zeta, start=100e-9, stop=1e-6, step=0.01):
    time = np.linspace(0, stop, 20001)
    wn = 2 * math.pi * 20e6
    wd = wn * math.sqrt(1 - zeta ** 2)
    t = np.maximum(time - start, 0)
    shape = 1 - np.exp(-zeta * wn * t) * (np.cos(wd * t) + zeta / math.sqrt(1 - zeta ** 2) * np.sin(wd * t))
    return time, 0.4 + step * shape


@pytest.mark.parametrize("zeta", [0.3, 0.5, 0.7])
@pytest.mark.parametrize("sign", [1, -1])
def test_step_overshoot_of_second_order(zeta, sign):
    time, value = second_order_step(zeta, step=sign * 0.01)
    expected = 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))
    assert measure.step_overshoot(time, value, 100e-9, 1e-6) == pytest.approx(expected, abs=0.3)


def test_step_overshoot_needs_a_step():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(measure.MeasureError, match="no height"):
        measure.step_overshoot(time, np.full_like(time, 0.4), 100e-9, 1e-6)
    with pytest.raises(measure.MeasureError, match="no step"):
        measure.step_overshoot(time, np.full_like(time, 0.4), 2e-6, 3e-6)


def recover_file(path, tau, latched=False):
    time = np.linspace(0, 1.6e-6, 16001)
    out = np.full_like(time, 0.2)
    out[(time > 300e-9) & (time <= 400e-9)] = 0.0
    after = time > 400e-9
    out[after] = 0.0 if latched else 0.2 - 0.2 * np.exp(-(time[after] - 400e-9) / tau)
    cm = np.full_like(time, 0.4)
    np.savetxt(path, np.column_stack([time, out, time, cm]))


def test_recovery_time_of_exponential(tmp_path):
    import post_recover

    recover_file(tmp_path / "run.txt", 50e-9)
    before, settle, _, _ = post_recover.recovery(tmp_path / "run.txt")
    assert before == pytest.approx(0.2)
    # 1% of an exponential: 50 ns times ln 100
    assert settle == pytest.approx(230.3e-9, rel=2e-3)


def test_recovery_of_a_latched_core_fills_the_window(tmp_path, capsys, monkeypatch):
    import post_recover

    recover_file(tmp_path / "recover_high.txt", 50e-9, latched=True)
    recover_file(tmp_path / "recover_low.txt", 20e-9)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    post_recover.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["high_recover_ns"]) == pytest.approx(1200, abs=1)
    assert float(printed["low_recover_ns"]) == pytest.approx(92.1, rel=5e-3)
    assert float(printed["recover_ns"]) == pytest.approx(1200, abs=1)


def test_recovery_needs_both_runs(tmp_path, monkeypatch):
    import post_recover

    recover_file(tmp_path / "recover_high.txt", 50e-9)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(measure.MeasureError, match="can't be read"):
        post_recover.main()
