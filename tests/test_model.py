import math
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "model"))
sys.path.insert(0, os.path.join(HERE, "..", "tb"))
import bench  # noqa: E402
import fit  # noqa: E402
import measure  # noqa: E402
import tia  # noqa: E402

CASES = os.path.join(HERE, "cases")
READ_ERRORS = (tia.ModelError, measure.MeasureError)


# a core whose loop is one pole: no Cc (so Rc carries nothing), no feedforward, no mixer C
def single_pole_core():
    ota = tia.Ota(gm1=1e-3, g1=1e-5, c1=1e-12, gm6=2e-2, g2=1e-3, c2=0.0,
                  rc=1.0, cc=0.0, cin=0.0, cx=0.0)
    return tia.Core(ota, tia.Feedback(2500.0, 0.0), tia.Mixer(500.0, 0.0))


# a realistic core, close to the fit at tt
def typical_core():
    ota = tia.Ota(gm1=1.35e-3, g1=3.2e-5, c1=1.28e-12, gm6=22e-3, g2=1.24e-3, c2=2.9e-12,
                  rc=28.0, cc=1.12e-12, cin=0.74e-12, cx=0.1e-12)
    return tia.Core(ota, tia.Feedback(2557.0, 8e-12), tia.Mixer(500.0, 20e-12))


# Loop
def test_single_pole_loop_gain_by_hand():
    # T = gm1 gm6 Rs / ((g1 + s c1) (g2 + 1/(Rf + Rs)) (Rs + Rf)): 250 with a pole at g1 / (2 pi c1)
    core = single_pole_core()
    t0 = 1e-3 * 2e-2 * 500 / (1e-5 * (1e-3 + 1 / 3000) * 3000)
    pole = 1e-5 / (2 * math.pi * 1e-12)
    assert t0 == pytest.approx(250)
    freq = np.array([1e3, pole, 10 * pole])
    loop = tia.loop_gain(core, freq)
    assert loop == pytest.approx(t0 / (1 + 1j * freq / pole), rel=1e-9)


def test_single_pole_margin_and_closed_loop_by_hand():
    core = single_pole_core()
    pole = 1e-5 / (2 * math.pi * 1e-12)
    freq = np.logspace(3, 10, 1401)
    crossover, margin = measure.phase_margin(freq, tia.loop_gain(core, freq))
    # |T| = 1 at f = pole sqrt(250^2 - 1), where the one pole has turned 89.77 deg
    assert crossover == pytest.approx(pole * math.sqrt(250 ** 2 - 1), rel=0.01)
    assert margin == pytest.approx(180 - math.degrees(math.atan(math.sqrt(250 ** 2 - 1))), abs=0.05)

    # closed loop: Zt = 2 (Rf T / (1 + T) + H0 / (1 + T)), H0 the response with gm1 = 0
    low = 1e3
    loop = tia.loop_gain(core, [low])[0]
    # with gm1 = 0: vo (g2 + 1/Rf) = x / Rf and I = x/Rs + (x - vo)/Rf
    g2, rf, rs = 1e-3, 2500.0, 500.0
    vo_per_x = (1 / rf) / (g2 + 1 / rf)
    direct = vo_per_x / (1 / rs + (1 - vo_per_x) / rf)
    expected = -2 * (-rf * loop / (1 + loop) + direct / (1 + loop))
    assert tia.transimpedance(core, [low])[0] == pytest.approx(expected, rel=1e-6)
    assert abs(tia.closed_loop(-rf, loop)) == pytest.approx(rf * 250 / 251, rel=1e-6)


def test_phase_margin_rejects_a_loop_without_crossing():
    freq = np.logspace(3, 6, 301)
    with pytest.raises(measure.MeasureError, match="stays above 1"):
        measure.phase_margin(freq, 1e4 / (1 + 1j * freq / 1e9))


# Third order
def cubic(a3):
    return lambda x: x + a3 * x ** 3


def test_pure_cubic_products_by_hand_and_by_waveform():
    amplitude, a3 = 0.1, 0.1
    freqs = [1.0e6, 1.2e6]
    targets = [1.0e6, 1.2e6, 0.8e6, 1.4e6]
    phasors, _ = tia.product_phasors(cubic(a3), [[amplitude], [amplitude]], freqs, targets, 3)
    tone = amplitude + 9 / 4 * a3 * amplitude ** 3
    product = 3 / 4 * a3 * amplitude ** 3
    assert phasors == pytest.approx([tone, tone, product, product], rel=1e-9, abs=1e-15)

    # each product against a tone is 3/4 a3 A^2, about -62.5 dBc here
    ratio = product / tone
    assert 20 * math.log10(ratio) == pytest.approx(20 * math.log10(0.75 * a3 * amplitude ** 2), abs=0.02)

    # the same waveform through the bench's own measurement
    time = np.arange(50000) * 0.2e-9
    x = amplitude * (np.cos(2 * math.pi * 1e6 * time) + np.cos(2 * math.pi * 1.2e6 * time))
    dbc, _, _ = measure.im3_dbc(time, cubic(a3)(x), 1.0e6, 1.2e6, 2e-6, 7e-6)
    assert dbc == pytest.approx(20 * math.log10(ratio), abs=0.01)


def test_cubic_sign_reaches_the_product_phasor():
    freqs = [1.0e6, 1.2e6]
    up, _ = tia.product_phasors(cubic(0.1), [[0.1], [0.1]], freqs, [0.8e6], 3)
    down, _ = tia.product_phasors(cubic(-0.1), [[0.1], [0.1]], freqs, [0.8e6], 3)
    assert up[0].real > 0 > down[0].real
    assert up[0] == pytest.approx(-down[0])


def test_unequal_tones_give_unequal_products_in_both_orders():
    # 2 fa - fb takes A^2 B and 2 fb - fa takes B^2 A
    a, b = 0.1, 0.05
    phasors, _ = tia.product_phasors(cubic(0.2), [[a], [b]], [1.0e6, 1.2e6], [0.8e6, 1.4e6], 3)
    assert abs(phasors[0]) == pytest.approx(0.75 * 0.2 * a * a * b, rel=1e-9)
    assert abs(phasors[1]) == pytest.approx(0.75 * 0.2 * b * b * a, rel=1e-9)
    swapped, _ = tia.product_phasors(cubic(0.2), [[b], [a]], [1.0e6, 1.2e6], [0.8e6, 1.4e6], 3)
    assert abs(swapped[0]) == pytest.approx(abs(phasors[1]), rel=1e-9)


def test_model_im3_of_an_output_cubic_through_the_loop():
    # a current a3 vo^3 out of the output node: each product is 3/4 a3 Vo^3 |Zout| against Vo,
    # with Vo the half circuit's 0.1 V for 0.2 V peak differential
    core = typical_core()
    a3 = 1e-3
    core.stage = tia.Stage({(0, 3): a3}, 0.05, 0.3)
    dbc, share = tia.im3(core, 1.0e6, 1.2e6, 0.2)
    zout = np.abs(tia.output_impedance(core, [0.8e6, 1.4e6]))
    expected = 20 * math.log10(0.75 * a3 * 0.1 ** 2 * zout.max())
    assert dbc == pytest.approx(expected, abs=0.01)
    assert share == pytest.approx(0.2 / 0.3, rel=0.01)

    # four times the cubic is 12 dB more; the tones swapped give the same worse product
    core.stage = tia.Stage({(0, 3): 4 * a3}, 0.05, 0.3)
    assert tia.im3(core, 1.0e6, 1.2e6, 0.2)[0] == pytest.approx(expected + 12.04, abs=0.01)
    assert tia.im3(core, 1.2e6, 1.0e6, 0.2)[0] == pytest.approx(expected + 12.04, abs=0.01)


def test_model_refuses_a_swing_beyond_its_fitted_span():
    core = typical_core()
    core.stage = tia.Stage({(0, 3): 1e-3}, 0.05, 0.2)
    with pytest.raises(tia.ModelError, match="fitted span"):
        tia.im3(core, 1.0e6, 1.2e6, 0.2)


def test_level_for_im3_follows_a_cubic():
    # a cubic's IM3 rises 2 dB per dB: from -90 dBc at 0.2 V, -60 dBc needs 0.2 * 10^(30/40)
    core = typical_core()
    zout = np.abs(tia.output_impedance(core, [0.8e6, 1.4e6])).max()
    a3 = 10 ** (-90 / 20) / (0.75 * 0.1 ** 2 * zout)
    core.stage = tia.Stage({(0, 3): a3}, 1.0, 5.0)
    level, limited = tia.level_for_im3(core, 1.0e6, 1.2e6, -60)
    assert not limited
    assert level == pytest.approx(0.2 * 10 ** (30 / 40), rel=1e-3)

    # a narrow span caps the level at 90% of it
    core.stage = tia.Stage({(0, 3): a3}, 0.05, 0.3)
    level, limited = tia.level_for_im3(core, 1.0e6, 1.2e6, -60)
    assert limited
    assert level == pytest.approx(0.27, rel=1e-3)


def test_blocker_compresses_as_a_cubic_does():
    # a current a3 vo^3 out of the output: a blocker B changes a wanted tone by 3/2 a3 B^2 |Zout|
    core = typical_core()
    a3 = -0.2
    core.stage = tia.Stage({(0, 3): a3}, 0.05, 1.0)
    blocker = 10e6
    current = 100e-6
    vb = abs(tia.transimpedance(core, [blocker])[0]) * current / 2
    change, _, _, _ = tia.with_blocker(core, 1.0e6, 1.2e6, 0.2, blocker, current)
    zout = tia.output_impedance(core, [1.0e6, 1.2e6])
    expected = 20 * np.log10(np.abs(1 - 1.5 * a3 * vb ** 2 * zout))
    assert change == pytest.approx(expected[np.argmax(np.abs(expected))], abs=0.01)


# Fits
def test_feedback_fit_recovers_rf_and_cf():
    freq = np.logspace(3, 9, 121)
    network = tia.Feedback(2557.0, 8e-12)
    fitted = fit.fit_feedback(freq, network.admittance(2j * math.pi * freq))
    assert fitted.resistance == pytest.approx(2557.0, rel=1e-9)
    assert fitted.capacitance == pytest.approx(8e-12, rel=1e-9)


def half_voltages(core, freq, node):
    injection = np.zeros(4)
    injection[node] = -1.0 if node == tia.INPUT else 1.0
    voltages = tia.solve(core, freq, injection)
    half = {name: voltages[:, k] for name, k in zip(("x", "v1", "vz", "vo"), range(4))}
    # current into the core from the mixer: the source less what the mixer takes
    source = -1.0 if node == tia.INPUT else 0.0
    s = 2j * math.pi * freq
    half["icore"] = source - voltages[:, tia.INPUT] * (1 / core.mixer.resistance + s * core.mixer.capacitance)
    return half


def test_ota_fit_recovers_the_model_that_made_its_data():
    core = typical_core()
    freq = np.logspace(3, 9, 121)
    driven = half_voltages(core, freq, tia.INPUT)
    loaded = half_voltages(core, freq, tia.OUTPUT)
    fitted = fit.fit_ota(freq, [(driven, 0.0), (loaded, 1.0)], core.feedback)
    for name, value in vars(core.ota).items():
        assert getattr(fitted, name) == pytest.approx(value, rel=1e-6), name

    mixer = fit.fit_mixer(freq, [(driven, -1.0), (loaded, 0.0)])
    assert mixer.resistance == pytest.approx(500.0, rel=1e-9)
    assert mixer.capacitance == pytest.approx(20e-12, rel=1e-9)


def test_stage_fit_recovers_an_odd_polynomial():
    terms = {(1, 0): 22e-3, (0, 1): 1.24e-3, (3, 0): 0.4, (2, 1): 0.06, (1, 2): -5e-3, (0, 3): -1e-4,
             (0, 5): -2e-3, (1, 4): 0.03}
    v1, vo = np.meshgrid(np.linspace(-0.03, 0.03, 41), np.linspace(-0.3, 0.3, 41))
    current = sum(k * v1 ** i * vo ** j for (i, j), k in terms.items())
    linear, stage = fit.fit_stage(v1.ravel(), vo.ravel(), current.ravel(), 0.03, 0.3)
    assert linear[(1, 0)] == pytest.approx(22e-3, rel=1e-6)
    assert linear[(0, 1)] == pytest.approx(1.24e-3, rel=1e-6)
    for power in ((3, 0), (2, 1), (1, 2), (0, 3), (0, 5), (1, 4)):
        assert stage.terms[power] == pytest.approx(terms[power], rel=1e-5, abs=1e-9), power


def test_stage_fit_rejects_an_even_transfer():
    v1, vo = np.meshgrid(np.linspace(-0.03, 0.03, 21), np.linspace(-0.3, 0.3, 21))
    current = 22e-3 * v1 + 1e-3 * vo ** 2
    with pytest.raises(tia.ModelError, match="odd polynomial"):
        fit.fit_stage(v1.ravel(), vo.ravel(), current.ravel(), 0.03, 0.3)


def test_noise_fit_recovers_its_terms():
    core = typical_core()
    core.noise = tia.Noise(2.0e-12, 3.3e-9, 390e3)
    freq = np.logspace(4, 7, 61)
    fitted = fit.fit_noise(core, freq, tia.input_noise(core, freq))
    assert fitted.current_white == pytest.approx(2.0e-12, rel=1e-6)
    assert fitted.voltage_white == pytest.approx(3.3e-9, rel=1e-6)
    assert fitted.flicker_corner == pytest.approx(390e3, rel=1e-6)


def test_dynamic_range_of_a_known_tone_and_noise():
    # 1 V peak is 0.707 V rms, against 70.7 uV rms: 80 dB
    assert tia.dynamic_range_db(1.0, 70.71e-6) == pytest.approx(80.0, abs=0.01)
    band = np.linspace(0.1e6, 2.1e6, 101)
    assert tia.integrated(band, np.full(band.size, 50e-9)) == pytest.approx(50e-9 * math.sqrt(2e6), rel=1e-9)


def test_wake_time_constant_of_a_step_with_overshoot():
    # overshoots to 0.38 V, crosses 0.2 V after 3.5 ns, then settles with tau alone
    tau = 25e-9
    time = np.arange(0, 350e-9, 0.5e-9)
    after = np.clip(time - 50e-9, 0, None)
    value = np.where(time <= 50e-9, 0.02, 0.2 - 0.18 * np.exp(-after / tau) * (1 - 2 * np.exp(-after / 5e-9)))
    assert fit.wake_time_constant(time, value, 50e-9, 350e-9) == pytest.approx(tau, rel=0.01)
    assert fit.wake_time_constant(time, value, 50e-9, 350e-9) != pytest.approx(2 * tau, rel=0.2)


def test_wake_time_constant_needs_a_settled_step():
    time = np.arange(0, 350e-9, 0.5e-9)
    value = np.where(time <= 50e-9, 0.0, 0.2 * (time - 50e-9) / 300e-9)
    with pytest.raises(tia.ModelError):
        fit.wake_time_constant(time, value, 50e-9, 350e-9)


# Missing and garbled results
def test_truncated_ac_file_fails():
    with pytest.raises(READ_ERRORS, match="columns"):
        fit.read_sweep(os.path.join(CASES, "model_ac_truncated.txt"), bench.HALF + ["feedback"])


def test_garbled_ac_file_fails():
    with pytest.raises(READ_ERRORS, match="not a number"):
        fit.read_sweep(os.path.join(CASES, "model_ac_garbled.txt"), bench.HALF + ["feedback"])


def test_short_noise_file_fails():
    with pytest.raises(READ_ERRORS, match="rows"):
        fit.read_sweep(os.path.join(CASES, "model_noise_short.txt"), ["input", "output"], least=20,
                       complex_values=False)


def test_missing_result_file_fails():
    with pytest.raises(READ_ERRORS, match="can't be read"):
        fit.read_sweep(os.path.join(CASES, "model_no_such_file.txt"), ["input", "output"])


def test_operating_point_needs_every_value():
    with pytest.raises(tia.ModelError, match="op_stage1_cm"):
        fit.read_values(os.path.join(CASES, "model_op_missing.log"), bench.OPERATING_POINT)
    with pytest.raises(tia.ModelError, match="not a number"):
        fit.read_values(os.path.join(CASES, "model_op_garbled.log"), bench.OPERATING_POINT)


def test_ngspice_errors_are_found_in_the_log():
    with open(os.path.join(CASES, "model_ngspice_error.log")) as stream:
        assert bench.log_failure(stream.read()) == "Error: no such vector inoise_spectrum"
    with open(os.path.join(CASES, "model_ngspice_timestep.log")) as stream:
        assert "Timestep too small" in bench.log_failure(stream.read())
    assert bench.log_failure("op_out_cm = 0.4223\nNote: Simulation executed from .control section\n") is None


def test_bench_needs_signoff_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(tia.ModelError, match="SIGNOFF_HEADER"):
        bench.environment()
