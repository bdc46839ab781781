import math
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "model"))
sys.path.insert(0, os.path.join(HERE, "..", "tb"))
import bench  # noqa: E402
import decks  # noqa: E402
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


# Harmonic balance
def cubic(a3):
    return lambda x: x + a3 * x ** 3


def two_tones(amplitude_low, amplitude_high, samples=1024):
    """One period of 5 us of tones at 1.0 and 1.2 MHz, through the model's own phasor conventions."""
    phasors = np.zeros(samples // 2 + 1, complex)
    phasors[5] = amplitude_low
    phasors[6] = amplitude_high
    return tia.to_time(phasors, samples)


def test_pure_cubic_products_by_hand_and_by_waveform():
    amplitude, a3 = 0.1, 0.1
    phasors = tia.to_phasors(cubic(a3)(two_tones(amplitude, amplitude)))
    tone = amplitude + 9 / 4 * a3 * amplitude ** 3
    product = 3 / 4 * a3 * amplitude ** 3
    assert phasors[[5, 6, 4, 7]] == pytest.approx([tone, tone, product, product], rel=1e-9, abs=1e-15)
    assert tia.to_phasors(two_tones(amplitude, amplitude))[0] == pytest.approx(0, abs=1e-15)

    # each product against a tone is 3/4 a3 A^2, about -62.5 dBc here
    ratio = product / tone
    assert 20 * math.log10(ratio) == pytest.approx(20 * math.log10(0.75 * a3 * amplitude ** 2), abs=0.02)

    # the same waveform through the bench's own measurement
    time = np.arange(50000) * 0.2e-9
    x = amplitude * (np.cos(2 * math.pi * 1e6 * time) + np.cos(2 * math.pi * 1.2e6 * time))
    dbc, _, _ = measure.im3_dbc(time, cubic(a3)(x), 1.0e6, 1.2e6, 2e-6, 7e-6)
    assert dbc == pytest.approx(20 * math.log10(ratio), abs=0.01)


def test_cubic_sign_reaches_the_product_phasor():
    up = tia.to_phasors(cubic(0.1)(two_tones(0.1, 0.1)))[4]
    down = tia.to_phasors(cubic(-0.1)(two_tones(0.1, 0.1)))[4]
    assert up.real > 0 > down.real
    assert up == pytest.approx(-down)


def test_unequal_tones_give_unequal_products_in_both_orders():
    # 2 fa - fb takes A^2 B and 2 fb - fa takes B^2 A
    a, b = 0.1, 0.05
    phasors = tia.to_phasors(cubic(0.2)(two_tones(a, b)))
    assert abs(phasors[4]) == pytest.approx(0.75 * 0.2 * a * a * b, rel=1e-9)
    assert abs(phasors[7]) == pytest.approx(0.75 * 0.2 * b * b * a, rel=1e-9)
    swapped = tia.to_phasors(cubic(0.2)(two_tones(b, a)))
    assert abs(swapped[4]) == pytest.approx(abs(phasors[7]), rel=1e-9)


def table(function, span_gate, span_drain, points=41):
    """An output stage or CMFB table of function(x, y) on a full grid."""
    x = np.linspace(-span_gate, span_gate, points)
    y = np.linspace(-span_drain, span_drain, points)
    return tia.Table(x.tolist(), y.tolist(), function(*np.meshgrid(x, y, indexing="ij")).tolist())


def output_cubic(a3, span_drain=0.3):
    # a current a3 d^3 drawn by each output stage gives a differential current a3 vo^3 with no common mode
    return table(lambda gate, drain: a3 * drain ** 3, 0.5, span_drain)


def test_model_im3_of_an_output_cubic_through_the_loop():
    # each product is 3/4 a3 Vo^3 |Zout| against Vo, with Vo the half circuit's 0.1 V for 0.2 V peak differential
    core = typical_core()
    a3 = 2.5e-4
    core.stage = output_cubic(a3)
    dbc, share = tia.im3(core, 1.0e6, 1.2e6, 0.2)
    zout = np.abs(tia.output_impedance(core, [0.8e6, 1.4e6]))
    expected = 20 * math.log10(0.75 * a3 * 0.1 ** 2 * zout.max())
    assert dbc == pytest.approx(expected, abs=0.01)
    assert share == pytest.approx(0.2 / 0.3, rel=0.01)

    # four times the cubic is 12 dB more; the tones swapped give the same worse product
    core.stage = output_cubic(4 * a3)
    assert tia.im3(core, 1.0e6, 1.2e6, 0.2)[0] == pytest.approx(expected + 12.04, abs=0.01)
    assert tia.im3(core, 1.2e6, 1.0e6, 0.2)[0] == pytest.approx(expected + 12.04, abs=0.01)


def test_balance_feeds_large_products_back():
    # a cubic strong enough to compress: the harmonic balance must differ from the one-pass estimate,
    # and its output must still satisfy the network with the nonlinear current of its own waveform
    core = typical_core()
    a3 = 3.0
    core.stage = output_cubic(a3, span_drain=1.0)
    currents = tia.tone_currents(core, [1.0e6, 1.2e6], 0.6)
    result = tia.balance(core, [1.0e6, 1.2e6], currents)
    vo = tia.to_time(result.voltages[:, tia.OUTPUT], 1024)
    drawn = tia.to_phasors(a3 * vo ** 3)
    freq = np.arange(result.voltages.shape[0]) * result.base
    network = np.einsum("fij,fj->fi", tia.admittance(core, freq), result.voltages)
    assert network[[4, 7], tia.OUTPUT] == pytest.approx(-drawn[[4, 7]], rel=1e-4)
    once = -drawn_once(core, currents, a3)
    assert abs(result.output([0.8e6])[0] / once - 1) > 0.05


def drawn_once(core, currents, a3):
    """Output at 0.8 MHz of the one-pass estimate: the cubic's current on the linear waveform, not fed back."""
    linear = tia.balance(tia.Core(core.ota, core.feedback, core.mixer), [1.0e6, 1.2e6], currents)
    vo = tia.to_time(linear.voltages[:, tia.OUTPUT], 1024)
    return tia.to_phasors(a3 * vo ** 3)[4] * tia.output_impedance(core, [0.8e6])[0]


def test_common_mode_of_an_even_stage_by_hand():
    # a current a2 d^2 drawn by each output stage puts a2 (vo^2 + co^2) into the common mode; through a flat
    # common-mode impedance R the output common mode holds -R a2 Vo^2 at DC and at f2 - f1
    core = typical_core()
    a2, resistance = 1e-3, 100.0
    core.stage = table(lambda gate, drain: a2 * drain ** 2, 0.05, 0.3)
    flat = [[0.0, 0.0, resistance, 0.0, 0.0, 0.0]] * 2
    none = [[0.0] * 6] * 2
    core.common = tia.CommonMode([1e3, 1e9], flat, none, none, none)
    result = tia.balance(core, [1.0e6, 1.2e6], tia.tone_currents(core, [1.0e6, 1.2e6], 0.2))
    vo = np.abs(result.output([1.0e6, 1.2e6]))
    assert result.output_cm[0].real == pytest.approx(-resistance * a2 * vo.mean() ** 2, rel=1e-3)
    assert abs(result.output_cm[1]) == pytest.approx(resistance * a2 * vo[0] * vo[1], rel=1e-3)
    assert result.stage1_cm[0] == 0

    # the common mode returns to the difference as 2 a2 co vo: the product at 0.8 MHz takes co at f2 - f1
    # with the lower tone and co at 2 f1 with the upper one
    product = a2 * (abs(result.output_cm[1]) * vo[0] + abs(result.output_cm[10]) * vo[1])
    expected = product * abs(tia.output_impedance(core, [0.8e6])[0])
    assert abs(result.output([0.8e6])[0]) == pytest.approx(expected, rel=0.01)


def test_common_mode_response_interpolates_in_log_frequency():
    rows = [[1.0, 0.0, 2.0, -1.0, 0.0, 5.0], [3.0, 0.0, 4.0, -3.0, 0.0, 7.0]]
    none = [[0.0] * 6] * 2
    common = tia.CommonMode([1e3, 1e5], rows, none, rows[::-1], none)
    response = common.at([0.0, 1e4, 1e6])
    assert response[0, 0] == pytest.approx([1.0, 2.0, 3.0])
    assert response[1, 0] == pytest.approx([2 - 1j, 3 - 2j, 4 - 3j])
    assert response[2, 0] == pytest.approx([5j, 6j, 7j])
    assert response[0, 2] == pytest.approx([3.0, 2.0, 1.0])
    assert np.all(response[:, 1] == 0) and np.all(response[:, 3] == 0)


def test_model_refuses_a_swing_beyond_its_fitted_span():
    core = typical_core()
    core.stage = output_cubic(1e-3, span_drain=0.2)
    with pytest.raises(tia.ModelError, match="swept range"):
        tia.im3(core, 1.0e6, 1.2e6, 0.2)


def test_level_for_im3_follows_a_cubic():
    # a cubic's IM3 rises 2 dB per dB: from -90 dBc at 0.2 V, -60 dBc needs 0.2 * 10^(30/40), less the
    # tones' own compression there, which the harmonic balance keeps (0.6% in level)
    core = typical_core()
    zout = np.abs(tia.output_impedance(core, [0.8e6, 1.4e6])).max()
    a3 = 10 ** (-90 / 20) / (0.75 * 0.1 ** 2 * zout)
    core.stage = output_cubic(a3, span_drain=5.0)
    assert tia.level_for_im3(core, 1.0e6, 1.2e6, -60) == pytest.approx(0.2 * 10 ** (30 / 40), rel=0.01)

    # from above the target the search comes down to the same level
    assert tia.level_for_im3(core, 1.0e6, 1.2e6, -60, start=2.0) == pytest.approx(0.2 * 10 ** (30 / 40), rel=0.01)

    # a narrow table stops the search where the swing leaves it
    core.stage = output_cubic(a3, span_drain=0.5)
    with pytest.raises(tia.ModelError, match="stays under -60 dBc"):
        tia.level_for_im3(core, 1.0e6, 1.2e6, -60)


def test_blocker_compresses_as_a_cubic_does():
    # a current a3 vo^3 out of the output: a blocker B changes a wanted tone by 3/2 a3 B^2 |Zout|
    core = typical_core()
    a3 = -0.02
    core.stage = output_cubic(a3, span_drain=1.0)
    blocker = 10e6
    current = 100e-6
    vb = abs(tia.transimpedance(core, [blocker])[0]) * current / 2
    change, _, _, _ = tia.with_blocker(core, 1.0e6, 1.2e6, 0.2, blocker, current)
    zout = tia.output_impedance(core, [1.0e6, 1.2e6])
    expected = 20 * np.log10(np.abs(1 - 1.5 * a3 * vb ** 2 * zout))
    assert change == pytest.approx(expected[np.argmax(np.abs(expected))], abs=0.01)


def tone_phasors(core, node, amplitude=0.2):
    """Linear phasors of a node at the two tones, for the test's tone currents."""
    currents = tia.tone_currents(core, [1.0e6, 1.2e6], amplitude)
    return [tia.solve(core, [f], [[c, 0, 0, 0]])[0][node] for f, c in zip([1.0e6, 1.2e6], currents)]


def transfer(core, freq, into, node):
    """Voltage at node for 1 A into `into`, from the network's own admittance."""
    return np.linalg.inv(tia.admittance(core, [freq])[0])[node, into]


def test_first_stage_cubic_reaches_the_output_through_stage_1():
    # a current k g^3 drawn by each first stage: the lower product is 3/4 k V1a^2 V1b at stage 1
    core = typical_core()
    k = 0.002
    core.first = table(lambda gate, drain: k * gate ** 3, 0.5, 1.0)
    low, high = tone_phasors(core, tia.STAGE1)
    product = 0.75 * k * low ** 2 * np.conj(high)
    expected = abs(product * transfer(core, 0.8e6, tia.STAGE1, tia.OUTPUT))
    result = tia.balance(core, [1.0e6, 1.2e6], tia.tone_currents(core, [1.0e6, 1.2e6], 0.2))
    assert abs(result.output([0.8e6])[0]) == pytest.approx(expected, rel=1e-3)


def test_stage1_charge_draws_its_time_derivative():
    # a charge q g^3 at stage 1 draws j w times the cubic's product, so twice the frequency is twice the product
    core = typical_core()
    q = 1e-9
    core.charge = table(lambda gate, drain: q * gate ** 3, 0.5, 1.0)
    low, high = tone_phasors(core, tia.STAGE1)
    current = 2j * math.pi * 0.8e6 * 0.75 * q * low ** 2 * np.conj(high)
    expected = abs(current * transfer(core, 0.8e6, tia.STAGE1, tia.OUTPUT))
    result = tia.balance(core, [1.0e6, 1.2e6], tia.tone_currents(core, [1.0e6, 1.2e6], 0.2))
    assert abs(result.output([0.8e6])[0]) == pytest.approx(expected, rel=1e-3)
    assert expected > 0


def test_network_cubic_flows_from_output_to_input():
    # a current g3 u^3 through each network, u the voltage across it: drawn from the output, put into the input
    core = typical_core()
    g3 = 1e-6
    core.network = table(lambda level, across: g3 * across ** 3, 0.05, 1.0)
    out_low, out_high = tone_phasors(core, tia.OUTPUT)
    in_low, in_high = tone_phasors(core, tia.INPUT)
    across_low, across_high = out_low - in_low, out_high - in_high
    current = 0.75 * g3 * across_low ** 2 * np.conj(across_high)
    expected = current * (transfer(core, 0.8e6, tia.INPUT, tia.OUTPUT) - transfer(core, 0.8e6, tia.OUTPUT, tia.OUTPUT))
    result = tia.balance(core, [1.0e6, 1.2e6], tia.tone_currents(core, [1.0e6, 1.2e6], 0.2))
    assert abs(result.output([0.8e6])[0]) == pytest.approx(abs(expected), rel=1e-3)

    # the same current the other way round gives the opposite product
    core.network = table(lambda level, across: -g3 * across ** 3, 0.05, 1.0)
    reverse = tia.balance(core, [1.0e6, 1.2e6], tia.tone_currents(core, [1.0e6, 1.2e6], 0.2))
    assert reverse.output([0.8e6])[0] == pytest.approx(-result.output([0.8e6])[0], rel=1e-3)


# Fits
def test_feedback_fit_recovers_rf_and_cf():
    freq = np.logspace(3, 9, 121)
    network = tia.Feedback(2557.0, 8e-12)
    fitted = fit.fit_feedback(freq, network.admittance(2j * math.pi * freq))
    assert fitted.resistance == pytest.approx(2557.0, rel=1e-9)
    assert fitted.capacitance == pytest.approx(8e-12, rel=1e-9)


def test_feedback_fit_takes_a_little_switch_resistance_and_no_more():
    # the step-11 Cf behind a switch: 14 Ohm passes, 60 Ohm is past 10% at 100 MHz
    freq = np.logspace(3, 9, 121)
    s = 2j * math.pi * freq
    for ron, passes in ((14.0, True), (60.0, False)):
        admittance = 1 / 320 + s * 8e-12 + s * 8e-12 / (1 + s * 8e-12 * ron)
        if passes:
            assert fit.fit_feedback(freq, admittance).resistance == pytest.approx(320, rel=5e-3)
        else:
            with pytest.raises(tia.ModelError, match="not Rf"):
                fit.fit_feedback(freq, admittance)


def test_lone_network_runs_give_its_series_and_shunts():
    # currents out of each end into the sources that hold them: with one end at 1 V, the held end takes the
    # series current and the driven end gives that and its own shunt's
    freq = np.logspace(3, 9, 121)
    s = 2j * math.pi * freq
    series, output_shunt, input_shunt = 1 / 1280 + s * 8e-12, s * 0.5e-12, s * 0.8e-12
    driven = {"network_a": -(series + output_shunt), "network_b": series}
    loaded = {"network_a": series, "network_b": -(series + input_shunt)}
    feedback, input_fit, output_fit = bench.feedback_network(freq, driven, loaded)
    assert feedback.resistance == pytest.approx(1280, rel=1e-9)
    assert feedback.capacitance == pytest.approx(8e-12, rel=1e-9)
    assert (input_fit, output_fit) == pytest.approx((0.8e-12, 0.5e-12), rel=1e-9)


def test_step_lines_follow_the_thermometer_code():
    deck = decks.network_sweep("header", "netlist", {"op_in_cm": 0.42}, 0.05, 0.47, (0, 1, 2, 3))
    for step in range(4):
        for line in (1, 2, 3):
            # each line's inverter input is tied low when the line is high
            tied = "0" if step >= line else "{vdd}"
            assert f"vstep{line}_{step} step{line}_in_{step} 0 dc {tied}\n" in deck


def test_shunt_fit_reads_a_capacitance():
    freq = np.logspace(3, 9, 121)
    assert fit.fit_shunt(freq, 2j * math.pi * freq * 0.6e-12 + 5e-9) == pytest.approx(0.6e-12, rel=1e-9)
    with pytest.raises(tia.ModelError, match="shunt"):
        fit.fit_shunt(freq, -2j * math.pi * freq * 0.6e-12)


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


def sweep_grid(function, span_x, span_y, points=41):
    x, y = np.meshgrid(np.linspace(-span_x, span_x, points), np.linspace(-span_y, span_y, points), indexing="ij")
    return x.ravel(), y.ravel(), function(x, y).ravel()


def square_law(gate, drain):
    # a device in saturation with output conductance, about 22 mS and 1 mS at the operating point
    return 22e-3 * gate + 0.06 * gate ** 2 + 1e-3 * drain + 5e-4 * drain ** 3


def test_table_follows_its_sweep_between_grid_points():
    x, y, current = sweep_grid(square_law, 0.2, 0.47)
    order = np.random.default_rng(7).permutation(x.size)
    stage = fit.table_from_sweep(x[order], y[order], current[order])
    assert stage.slopes == pytest.approx((22e-3, 1e-3), rel=1e-6)
    probe = np.array([0.013, -0.077, 0.151]), np.array([0.31, -0.022, -0.4])
    assert stage.current(*probe) == pytest.approx(square_law(*probe), rel=1e-9, abs=1e-12)
    assert stage.nonlinear(*probe) == pytest.approx(0.06 * probe[0] ** 2 + 5e-4 * probe[1] ** 3, rel=1e-6)
    assert stage.share(np.array([0.1]), np.array([-0.47])) == pytest.approx(1.0)


def test_table_rejects_a_gappy_or_shifted_grid():
    x, y, current = sweep_grid(square_law, 0.2, 0.47)
    with pytest.raises(tia.ModelError, match="full grid"):
        fit.table_from_sweep(x[1:], y[1:], current[1:])
    with pytest.raises(tia.ModelError, match="centred"):
        fit.table_from_sweep(x + 0.01, y, current)


def test_gate_charge_integrates_its_derivatives(tmp_path):
    # dQ/dg = 2 pF + 4 pF/V g and dQ/dd = -1 pF: Q = 2p g + 2p g^2 - 1p d
    lines = [f"gate_charge {g:.6g} 0 {2e-12 + 4e-12 * g:.9g}" for g in np.linspace(-0.3, 0.3, 21)]
    lines += [f"drain_charge 0 {d:.6g} {-1e-12:.9g}" for d in np.linspace(-0.47, 0.47, 21)]
    (tmp_path / "charge.log").write_text("\n".join(lines) + "\n")
    charge = fit.gate_charge_table(tmp_path / "charge.log")
    assert charge.current(0.1, 0.2) == pytest.approx(2e-12 * 0.1 + 2e-12 * 0.01 - 1e-12 * 0.2, rel=1e-9)
    assert charge.nonlinear(0.1, 0.2) == pytest.approx(2e-12 * 0.01, rel=1e-6)

    (tmp_path / "charge.log").write_text("\n".join(lines[:5] + ["gate_charge 0.1 0 2e-1x2"] + lines[21:]) + "\n")
    with pytest.raises(tia.ModelError, match="not numbers"):
        fit.gate_charge_table(tmp_path / "charge.log")


def test_table_rejects_a_grid_too_coarse_for_its_sweep():
    # a knee sharper than the grid's steps
    x, y, current = sweep_grid(lambda gate, drain: 1e-3 * np.tanh(drain / 0.004), 0.2, 0.47)
    with pytest.raises(tia.ModelError, match="too coarse"):
        fit.table_from_sweep(x, y, current)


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
        fit.read_sweep(os.path.join(CASES, "model_ac_truncated.txt"), bench.AC_VECTORS)


def test_garbled_ac_file_fails():
    with pytest.raises(READ_ERRORS, match="not a number"):
        fit.read_sweep(os.path.join(CASES, "model_ac_garbled.txt"), bench.AC_VECTORS)


def test_short_noise_file_fails():
    with pytest.raises(READ_ERRORS, match="rows"):
        fit.read_sweep(os.path.join(CASES, "model_noise_short.txt"), ["input", "output"], least=20,
                       complex_values=False)


def test_common_mode_files_need_one_scale(tmp_path):
    freq = np.logspace(3, 9, 121)
    columns = [freq, np.ones_like(freq)] * 6
    paths = [tmp_path / f"cm_{name}.txt" for name in fit.COMMON_SOURCES]
    for path in paths:
        np.savetxt(path, np.column_stack(columns))
    np.savetxt(paths[1], np.column_stack(columns)[:-1])
    with pytest.raises(tia.ModelError, match="one rising frequency scale"):
        fit.read_common_mode(paths)
    np.savetxt(paths[1], np.column_stack(columns))
    common = fit.read_common_mode(paths)
    assert common.at([1e6])[1, 1] == pytest.approx([1 + 1j])


def test_missing_result_file_fails():
    with pytest.raises(READ_ERRORS, match="can't be read"):
        fit.read_sweep(os.path.join(CASES, "model_no_such_file.txt"), ["input", "output"])


def test_operating_point_needs_every_value_at_every_step():
    with pytest.raises(tia.ModelError, match="op_stage1_cm_gain2"):
        bench.read_operating_points(os.path.join(CASES, "model_op_missing.log"))
    with pytest.raises(tia.ModelError, match="not a number"):
        bench.read_operating_points(os.path.join(CASES, "model_op_garbled.log"))


def test_a_step_that_moves_the_operating_point_gets_its_own_fit():
    points = bench.read_operating_points(os.path.join(CASES, "model_op_moved.log"))
    assert points[3]["op_out_cm"] == pytest.approx(0.4312)
    assert [bench.own_point(points, step) for step in (1, 2, 3)] == [False, False, True]
    # 0.9 mV is still the same point, 1.1 mV is not
    points[1]["op_cmc"] += 0.9e-3
    points[2]["op_stage1_cm"] -= 1.1e-3
    assert not bench.own_point(points, 1)
    assert bench.own_point(points, 2)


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
