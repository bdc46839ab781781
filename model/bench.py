#!/usr/bin/env python3
"""Fits the behavioural model at the corner from block runs and holds its IM3 against a transistor two-tone."""

import datetime
import json
import math
import os
import re
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

# numpy's BLAS on one thread, since the benches share the machine's cores
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import decks  # noqa: E402
import fit  # noqa: E402
import tia  # noqa: E402
from fit import measure  # noqa: E402
from tia import ModelError  # noqa: E402

# the specification's two-tone test
LOW = 1.0e6
HIGH = 1.2e6
AMPLITUDE = 0.2
IM3_LIMIT = -60.0
WINDOW = (2e-6, 7e-6)

# dynamic-range band, 2 MHz centred on the test tones
BAND = (0.1e6, 2.1e6)

# output-stage sweep: the gate's half width, and the drain's, which puts VSS
# at the model's valid share of it
SPAN_GATE = 0.3

# feedback-network sweep: the input end's half width
SPAN_INPUT = 0.05

# GAIN 00 to 11 as the deck parameter gain; 0 is the specification's step
STEPS = (0, 1, 2, 3)

OPERATING_POINT = ["op_out_cm", "op_in_cm", "op_stage1_cm", "op_cmc"]
HALF = ["x", "v1", "vz", "vo", "icore"]
AC_VECTORS = HALF + ["network_a", "network_b"]

# ngspice -b exits 0 after errors in the control section, so its log is read too
FAILURE = re.compile(r"^.*(\bError\b|[Tt]imestep too small|aborted|singular matrix).*$", re.M)


class SimulationError(ModelError):
    """An ngspice run of the bench that failed, as opposed to a circuit that the model can't follow."""


def simulate(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    reason = log_failure(log.read_text()) or (f"exit status {result.returncode}" if result.returncode else None)
    if reason:
        raise SimulationError(f"{name}: ngspice failed ({reason}); see {log}")
    return log


def log_failure(text):
    """The first line of an ngspice log that reports an error or an aborted run, or None."""
    found = FAILURE.search(text)
    return found.group(0).strip() if found else None


def environment():
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as error:
        raise ModelError(f"{error.args[0]} is not set: the bench runs under signoff") from None
    for path in (header, netlist):
        if not path.is_file():
            raise ModelError(f"{path} is missing")
    # the netlist is read here so that a missing or empty one stops the bench early
    if ".subckt ota " not in netlist.read_text().lower():
        raise ModelError(f"{netlist} holds no ota")
    return header, netlist, folder


# Fit
def read_operating_points(log, steps=STEPS):
    """The operating point of every step. The switches sit at the virtual ground and leave it where it is,
    but the output-stage boost at GAIN 11 moves it, so a step that moves it gets nonlinear parts of its own."""
    points = {}
    for step in steps:
        names = [f"{name}_gain{step}" for name in OPERATING_POINT]
        values = fit.read_values(log, names)
        points[step] = {name: values[f"{name}_gain{step}"] for name in OPERATING_POINT}
    return points


def own_point(points, step):
    """Whether a step sits more than 1 mV from GAIN 00 anywhere in its operating point."""
    return max(abs(points[step][name] - points[0][name]) for name in OPERATING_POINT) > 1e-3


def read_runs(folder, step):
    freq, driven = fit.read_sweep(folder / f"ac_input_gain{step}.txt", AC_VECTORS, least=100)
    check, loaded = fit.read_sweep(folder / f"ac_output_gain{step}.txt", AC_VECTORS, least=100)
    if check.size != freq.size or np.any(check != freq):
        raise ModelError(f"the AC runs of step {step} have different frequencies")
    return freq, driven, loaded


def feedback_network(freq, driven, loaded):
    """Rf || Cf from the current out of the input end with the output end driven, and each end's shunt to ground.

    With one end driven and the other held, what the driven end gives less
    what the held end takes goes to ground at the driven end.
    """
    feedback = fit.fit_feedback(freq, driven["network_b"])
    # the switches' transcapacitances leave it about 1.5% off reciprocal at 30 MHz
    reverse = np.max(np.abs(loaded["network_a"] / driven["network_b"] - 1)[freq <= 10e6])
    if reverse > 0.01:
        raise ModelError(f"the lone network is {100 * reverse:.2g}% off reciprocal below 10 MHz")
    output_shunt = fit.fit_shunt(freq, -driven["network_a"] - driven["network_b"])
    input_shunt = fit.fit_shunt(freq, -loaded["network_b"] - loaded["network_a"])
    return feedback, input_shunt, output_shunt


def zt_error(core, freq, driven):
    """Largest relative distance of the model's Zt from the AC run, 1 kHz to 10 MHz."""
    inside = (freq >= 1e3) & (freq <= 10e6)
    return np.max(np.abs(tia.transimpedance(core, freq[inside]) / (2 * driven["vo"][inside]) - 1))


def linear_core(folder, header, netlist, steps):
    """The linear model at GAIN 00 from the small-signal runs of the given steps, the operating point of each
    step, the AC runs at GAIN 00 and the lone network's shunts to ground at each end. The mixer source puts
    -1 A into the half circuit's input.
    """
    log = simulate(folder, "small_signal", decks.small_signal(header, netlist, steps))
    points = read_operating_points(log, steps)
    freq, driven, loaded = read_runs(folder, 0)
    feedback, input_shunt, output_shunt = feedback_network(freq, driven, loaded)
    mixer = fit.fit_mixer(freq, [(driven, -1.0), (loaded, 0.0)])
    ota = fit.fit_ota(freq, [(driven, 0.0), (loaded, 1.0)], feedback)
    return tia.Core(ota, feedback, mixer), points, (freq, driven, loaded), (input_shunt, output_shunt)


def fit_core(folder, header, netlist):
    """Every element of the model, from the bench's own block runs at this corner, with the core at each step.

    The OTA, the mixer and the nonlinear parts (output stage, first stage,
    the stage-1 node's charge and the CMFB) come from GAIN 00, and again from
    any step whose operating point differs (GAIN 11, where the output-stage
    boost is on). Each step has its own feedback network (linear fit and DC
    table), the change of the network's shunts to ground (which the OTA's Cin
    and C2 hold at GAIN 00), its own common-mode response and its own noise.
    """
    linear, points, (freq, driven, loaded), (input_shunt, output_shunt) = linear_core(folder, header, netlist, STEPS)
    ota = linear.ota
    op = points[0]

    # each step's feedback network in DC, over the input's swing and the output's
    span_drain = op["op_out_cm"] / tia.VALID_SHARE
    simulate(folder, "network", decks.network_sweep(header, netlist, op, SPAN_INPUT, span_drain, STEPS))
    _, sweep = fit.read_sweep(folder / "network.txt", ["input", "across"] + [f"network_{step}" for step in STEPS],
                              least=(2 * decks.STAGE_STEPS + 1) ** 2, complex_values=False)
    networks = {step: fit.table_from_sweep(sweep["input"] - op["op_in_cm"], sweep["across"], sweep[f"network_{step}"])
                for step in STEPS}

    base = nonlinear_parts(folder, header, netlist, op, 0, replace(linear, network=networks[0]))
    gm6 = base.stage.slopes[0]
    if abs(gm6 / ota.gm6 - 1) > 0.05:
        raise ModelError(f"gm6 is {gm6 * 1e3:.4g} mS at DC against {ota.gm6 * 1e3:.4g} mS in the AC fit")

    # each step: its network, common mode and noise, and how well its Zt follows the transistors
    cores, errors = {}, {}
    for step in STEPS:
        if step:
            freq, driven, loaded = read_runs(folder, step)
            network, step_input, step_output = feedback_network(freq, driven, loaded)
            cores[step] = base.with_feedback(network, step_input - input_shunt, step_output - output_shunt,
                                             networks[step])
            if own_point(points, step):
                cores[step] = moved_step(folder, header, netlist, points[step], step, cores[step], base)
        else:
            cores[step] = base
        cores[step].common = fit.read_common_mode([folder / f"cm_{name}_gain{step}.txt"
                                                   for name in fit.COMMON_SOURCES], least=100)
        noise_freq, noise = fit.read_sweep(folder / f"noise_gain{step}.txt", ["input", "output"], least=20,
                                           complex_values=False)
        cores[step].noise = fit.fit_noise(cores[step], noise_freq, noise["input"])
        errors[step] = zt_error(cores[step], freq, driven)
        if errors[step] > 0.02:
            raise ModelError(f"model Zt at step {step} is {100 * errors[step]:.2g}% off the AC run below 10 MHz")
    return cores, op, errors


def nonlinear_parts(folder, header, netlist, op, step, core):
    """The core with its output-stage, first-stage and CMFB tables and stage-1 charge at one step's operating point.

    The output stage and CMFB are swept to the rails and a little past.
    """
    span_drain = op["op_out_cm"] / tia.VALID_SHARE
    name = "" if step == 0 else f"_gain{step}"
    simulate(folder, f"output_stage{name}", decks.output_stage(header, netlist, op, SPAN_GATE, span_drain, step))
    _, sweep = fit.read_sweep(folder / "stage.txt", ["gate", "drain", "sensen", "stage", "first", "cmfb"],
                              least=(2 * decks.STAGE_STEPS + 1) ** 2, complex_values=False)
    gate = sweep["gate"] - op["op_stage1_cm"]
    drain = sweep["drain"] - op["op_out_cm"]
    core = replace(core, stage=fit.table_from_sweep(gate, drain, sweep["stage"]),
                   first=fit.table_from_sweep(gate, drain, sweep["first"]),
                   cmfb=fit.table_from_sweep(drain, sweep["sensen"] - op["op_out_cm"], sweep["cmfb"]))
    log = simulate(folder, f"gate_charge{name}", decks.gate_charge(header, netlist, op, SPAN_GATE, span_drain, step))
    core.charge = fit.gate_charge_table(log)
    return core


def moved_step(folder, header, netlist, op, step, linear, base):
    """A step whose operating point moved (the output-stage boost at GAIN 11): its own tables, and gm6 and G2 of
    the linear model moved with the output stage's slopes, since the rest of the OTA stays where it is."""
    core = nonlinear_parts(folder, header, netlist, op, step, linear)
    (gm6, g2), (base_gm6, base_g2) = core.stage.slopes, base.stage.slopes
    ota = replace(core.ota, gm6=core.ota.gm6 * gm6 / base_gm6, g2=core.ota.g2 + g2 - base_g2)
    return replace(core, ota=ota)


def load_line(core):
    """v1 / vo of the loop at the lower tone, real part: the direction in which the test swings the output stage."""
    tones = tia.solve(core, [LOW], [[-1.0, 0, 0, 0]])[0]
    return (tones[tia.STAGE1] / tones[tia.OUTPUT]).real


def load_line_terms(core, slope, swing=0.15):
    """First- and third-order coefficients of the output stages' differential current along v1 = slope vo."""
    vo = np.linspace(-swing, swing, 61)
    current = (core.stage.current(slope * vo, vo) - core.stage.current(-slope * vo, -vo)) / 2
    a5, a3, a1 = np.polyfit(vo, current, 5)[[0, 2, 4]]
    return a1, a3


# Transistor runs
# The deck sets the tone currents from the model's Zt, so a circuit that the model follows less well at a step
# gives other tones; the model is then taken at the tones that the transistors gave.
TONE_SPREAD = 0.1


def transistor_im3(folder, header, netlist, amplitude, name="two_tone", step=0):
    simulate(folder, name, decks.two_tone(header, netlist, amplitude, LOW, HIGH, *WINDOW, name, step))
    time, value = measure.read_columns(folder / f"{name}.txt", 2, least=1000)
    im3, tones, _ = measure.im3_dbc(time, value, LOW, HIGH, *WINDOW)
    for tone in tones:
        if abs(tone / amplitude - 1) > TONE_SPREAD:
            raise ModelError(f"{name}: transistor tone is {tone * 1e3:.4g} mV, not {amplitude * 1e3:.4g} mV")
    return im3, sum(tones) / 2


def wake_time_constant(folder, header, netlist):
    simulate(folder, "wake_step", decks.wake_step(header, netlist))
    time, value = measure.read_columns(folder / "wake.txt", 2, least=200)
    return fit.wake_time_constant(time, value, decks.WAKE_RELEASE, decks.WAKE_STOP)


# Figures
def dynamic_range(core):
    """The tone at the level where the model's two-tone IM3 reaches -60 dBc, against the output noise over the band."""
    level = tia.level_for_im3(core, LOW, HIGH, IM3_LIMIT)
    freq = np.linspace(*BAND, 401)
    noise = tia.integrated(freq, tia.output_noise(core, freq))
    return tia.dynamic_range_db(level, noise), level, noise


def figures(core, op, error, transistor, tau):
    transistor, level = transistor
    test = tia.balance(core, [LOW, HIGH], tia.tone_currents(core, [LOW, HIGH], AMPLITUDE))
    model_im3, share = tia.im3(core, LOW, HIGH, level)
    slope = load_line(core)
    a1, a3 = load_line_terms(core, slope)
    loop = {f: abs(tia.loop_gain(core, [f])[0]) for f in (0.8e6, 1.0e6, 1.2e6, 1.4e6)}
    sweep = np.logspace(3, 9, 601)
    crossover, margin = measure.phase_margin(sweep, tia.loop_gain(core, sweep))
    ota_poles = tia.ota_poles(core)
    closed = tia.closed_loop_poles(core)
    dr, level, noise = dynamic_range(core)
    at_level = tia.balance(core, [LOW, HIGH], tia.tone_currents(core, [LOW, HIGH], level))
    dr_im3, dr_share = tia.im3(core, LOW, HIGH, level)
    ota = core.ota
    values = {
        "im3_model_dbc": model_im3,
        "im3_transistor_dbc": transistor,
        "im3_error_db": abs(model_im3 - transistor),
        "stage_swing_pct": 100 * share,
        "out_cm_shift_mv": test.output_cm[0].real * 1e3,
        "stage1_cm_shift_mv": test.stage1_cm[0].real * 1e3,
        "a1_ms": a1 * 1e3,
        "a3_ma_per_v3": a3 * 1e3,
        "load_line_v1_per_vo": slope,
        "loop_gain_800k_db": 20 * math.log10(loop[0.8e6]),
        "loop_gain_1000k_db": 20 * math.log10(loop[1.0e6]),
        "loop_gain_1200k_db": 20 * math.log10(loop[1.2e6]),
        "loop_gain_1400k_db": 20 * math.log10(loop[1.4e6]),
        "loop_crossover_mhz": crossover / 1e6,
        "loop_pm_deg": margin,
        "zt_1m_kohm": abs(tia.transimpedance(core, [1e6])[0]) / 1e3,
        "zt_fit_error_pct": 100 * error,
        "gm1_ms": ota.gm1 * 1e3,
        "gm6_ms": ota.gm6 * 1e3,
        "r1_kohm": 1e-3 / ota.g1,
        "r2_ohm": 1 / ota.g2,
        "cc_pf": ota.cc * 1e12,
        "rc_ohm": ota.rc,
        "rf_kohm": core.feedback.resistance / 1e3,
        "cf_pf": core.feedback.capacitance * 1e12,
        "ota_dc_gain_db": 20 * math.log10(abs(tia.open_loop_gain(core, [1.0])[0])),
        "ota_pole1_khz": abs(ota_poles[0]) / 1e3,
        "ota_pole2_mhz": abs(ota_poles[1]) / 1e6,
        "rc_cc_zero_mhz": ota.zero_hz() / 1e6,
        "closed_loop_tau_ns": 1e9 / (2 * math.pi * abs(closed[0].real)),
        "in_1m_parthz": tia.input_noise(core, [1e6])[0] * 1e12,
        "noise_white_parthz": core.noise.current_white * 1e12,
        "noise_voltage_nvrthz": core.noise.voltage_white * 1e9,
        "noise_flicker_corner_khz": core.noise.flicker_corner / 1e3,
        "out_noise_band_uv": noise * 1e6,
        "dr_tone_mv": level * 1e3,
        "dr_im3_dbc": dr_im3,
        "dr_stage_swing_pct": 100 * dr_share,
        "dr_out_cm_shift_mv": at_level.output_cm[0].real * 1e3,
        "dr_db": dr,
        "wake_tau_ns": tau * 1e9,
        "op_out_cm_v": op["op_out_cm"],
    }
    return values


def check_level(folder, header, netlist, values, core):
    """Transistor two-tone at the level that the model found, against the model there."""
    transistor, level = transistor_im3(folder, header, netlist, values["dr_tone_mv"] / 1e3, "two_tone_dr")
    values["dr_im3_transistor_dbc"] = transistor
    values["dr_im3_error_db"] = abs(tia.im3(core, LOW, HIGH, level)[0] - transistor)


def step_figures(core, step, transistor, error):
    """The figures of one lower gain step, each named with the step."""
    transistor, level = transistor
    model_im3, _ = tia.im3(core, LOW, HIGH, level)
    sweep = np.logspace(3, 9, 601)
    crossover, margin = measure.phase_margin(sweep, tia.loop_gain(core, sweep))
    dr, level, noise = dynamic_range(core)
    name = f"gain{step}"
    return {
        f"im3_model_{name}_dbc": model_im3,
        f"im3_transistor_{name}_dbc": transistor,
        f"im3_error_{name}_db": abs(model_im3 - transistor),
        f"zt_1m_{name}_kohm": abs(tia.transimpedance(core, [1e6])[0]) / 1e3,
        f"zt_fit_error_{name}_pct": 100 * error,
        f"rf_{name}_kohm": core.feedback.resistance / 1e3,
        f"cf_{name}_pf": core.feedback.capacitance * 1e12,
        f"loop_gain_1400k_{name}_db": 20 * math.log10(abs(tia.loop_gain(core, [1.4e6])[0])),
        f"loop_crossover_{name}_mhz": crossover / 1e6,
        f"loop_pm_{name}_deg": margin,
        f"in_1m_{name}_parthz": tia.input_noise(core, [1e6])[0] * 1e12,
        f"out_noise_band_{name}_uv": noise * 1e6,
        f"dr_tone_{name}_mv": level * 1e3,
        f"dr_{name}_db": dr,
    }


def cpu_seconds():
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system


def loop_gain_db(core, freq=1.4e6):
    return 20 * math.log10(abs(tia.loop_gain(core, [freq])[0]))


def main_linear():
    """The linear model at GAIN 00 alone: its loop gain at the upper IM3 product, in a short run."""
    try:
        header, netlist, folder = environment()
        core = linear_core(folder, header, netlist, (0,))[0]
    except (ModelError, measure.MeasureError) as error:
        raise SystemExit(f"model: {error}") from None
    print(f"loop_gain_1400k_db = {loop_gain_db(core):.5g}")
    print(f"gm1_ms = {core.ota.gm1 * 1e3:.5g}")
    print(f"gm6_ms = {core.ota.gm6 * 1e3:.5g}")
    print(f"cpu_s = {cpu_seconds():.5g}")


def main():
    if sys.argv[1:] == ["--linear"]:
        return main_linear()
    if sys.argv[1:]:
        raise SystemExit(f"model: unknown arguments {' '.join(sys.argv[1:])}; the only one is --linear")
    try:
        header, netlist, folder = environment()
        cores, op, errors = fit_core(folder, header, netlist)
    except (ModelError, measure.MeasureError) as error:
        raise SystemExit(f"model: {error}") from None

    # The linear model's loop gain stands once the fit does. Where the circuit then takes the two-tone
    # tests outside what the model follows, it is printed alone and every other figure is missing, which
    # fails its rows; a failed ngspice run still stops the bench.
    loop_gain = loop_gain_db(cores[0])
    try:
        transistor = {step: transistor_im3(folder, header, netlist, AMPLITUDE, f"two_tone_gain{step}", step)
                      for step in STEPS}
        tau = wake_time_constant(folder, header, netlist)
        values = figures(cores[0], op, errors[0], transistor[0], tau)
        check_level(folder, header, netlist, values, cores[0])
        for step in STEPS[1:]:
            values.update(step_figures(cores[step], step, transistor[step], errors[step]))
    except SimulationError as error:
        raise SystemExit(f"model: {error}") from None
    except (ModelError, measure.MeasureError) as error:
        print(f"loop_gain_1400k_db = {loop_gain:.5g}")
        print(f"model: {error}; no other figure is given")
        return
    values["im3_error_steps_db"] = max(values[f"im3_error_gain{step}_db"] for step in STEPS[1:])
    values["cpu_s"] = cpu_seconds()

    for name, value in values.items():
        print(f"{name} = {value:.5g}")

    # the fitted model at each step, for the records made from this run
    record = {
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "finished": datetime.datetime.now(datetime.timezone.utc).isoformat(timespec="seconds"),
        "steps": {str(step): cores[step].as_dict() for step in STEPS},
        "figures": values,
    }
    (folder / "model_fit.json").write_text(json.dumps(record, default=float))


if __name__ == "__main__":
    main()
