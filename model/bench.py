#!/usr/bin/env python3
"""Fits the behavioural model at the corner from block runs and holds its IM3 against a transistor two-tone."""

import datetime
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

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
SPAN_GATE = 0.2

OPERATING_POINT = ["op_out_cm", "op_in_cm", "op_stage1_cm", "op_cmc"]
HALF = ["x", "v1", "vz", "vo", "icore"]

# ngspice -b exits 0 after errors in the control section, so its log is read too
FAILURE = re.compile(r"^.*(\bError\b|[Tt]imestep too small|aborted|singular matrix).*$", re.M)


def simulate(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    reason = log_failure(log.read_text()) or (f"exit status {result.returncode}" if result.returncode else None)
    if reason:
        raise ModelError(f"{name}: ngspice failed ({reason}); see {log}")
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
def fit_core(folder, header, netlist):
    """Every element of the model, from the bench's own block runs at this corner."""
    log = simulate(folder, "small_signal", decks.small_signal(header, netlist))
    op = fit.read_values(log, OPERATING_POINT)
    freq, driven = fit.read_sweep(folder / "ac_input.txt", HALF + ["feedback"], least=100)
    check, loaded = fit.read_sweep(folder / "ac_output.txt", HALF, least=100)
    if check.size != freq.size or np.any(check != freq):
        raise ModelError("the two AC runs have different frequencies")

    # linear model; the mixer source puts -1 A into the half circuit's input
    feedback = fit.fit_feedback(freq, driven["feedback"])
    mixer = fit.fit_mixer(freq, [(driven, -1.0), (loaded, 0.0)])
    ota = fit.fit_ota(freq, [(driven, 0.0), (loaded, 1.0)], feedback)
    core = tia.Core(ota, feedback, mixer)

    # how well the linear model follows the transistors from 1 kHz to 10 MHz
    inside = (freq >= 1e3) & (freq <= 10e6)
    zt_error = np.max(np.abs(tia.transimpedance(core, freq[inside]) / (2 * driven["vo"][inside]) - 1))
    if zt_error > 0.02:
        raise ModelError(f"model Zt is {100 * zt_error:.2g}% off the AC run below 10 MHz")

    # output stage and CMFB, swept to the rails and a little past
    span_drain = op["op_out_cm"] / tia.VALID_SHARE
    simulate(folder, "output_stage", decks.output_stage(header, netlist, op, SPAN_GATE, span_drain))
    _, sweep = fit.read_sweep(folder / "stage.txt", ["gate", "drain", "sensen", "stage", "cmfb"],
                              least=(2 * decks.STAGE_STEPS + 1) ** 2, complex_values=False)
    gate = sweep["gate"] - op["op_stage1_cm"]
    drain = sweep["drain"] - op["op_out_cm"]
    core.stage = fit.table_from_sweep(gate, drain, sweep["stage"])
    core.cmfb = fit.table_from_sweep(drain, sweep["sensen"] - op["op_out_cm"], sweep["cmfb"])
    gm6 = core.stage.slopes[0]
    if abs(gm6 / ota.gm6 - 1) > 0.05:
        raise ModelError(f"gm6 is {gm6 * 1e3:.4g} mS at DC against {ota.gm6 * 1e3:.4g} mS in the AC fit")
    core.common = fit.read_common_mode(folder / "cm_output.txt", folder / "cm_cmc.txt", least=100)

    # noise
    noise_freq, noise = fit.read_sweep(folder / "noise.txt", ["input", "output"], least=20, complex_values=False)
    core.noise = fit.fit_noise(core, noise_freq, noise["input"])
    return core, op, zt_error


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
def transistor_im3(folder, header, netlist, amplitude, name="two_tone"):
    simulate(folder, name, decks.two_tone(header, netlist, amplitude, LOW, HIGH, *WINDOW, name))
    time, value = measure.read_columns(folder / f"{name}.txt", 2, least=1000)
    im3, tones, _ = measure.im3_dbc(time, value, LOW, HIGH, *WINDOW)
    for tone in tones:
        if abs(tone / amplitude - 1) > 0.01:
            raise ModelError(f"{name}: transistor tone is {tone * 1e3:.4g} mV, not {amplitude * 1e3:.4g} mV")
    return im3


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


def figures(core, op, zt_error, transistor, tau):
    test = tia.balance(core, [LOW, HIGH], tia.tone_currents(core, [LOW, HIGH], AMPLITUDE))
    model_im3, share = tia.im3(core, LOW, HIGH, AMPLITUDE)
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
        "zt_fit_error_pct": 100 * zt_error,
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


def check_level(folder, header, netlist, values):
    """Transistor two-tone at the level that the model found, against the model there."""
    transistor = transistor_im3(folder, header, netlist, values["dr_tone_mv"] / 1e3, "two_tone_dr")
    values["dr_im3_transistor_dbc"] = transistor
    values["dr_im3_error_db"] = abs(values["dr_im3_dbc"] - transistor)


def cpu_seconds():
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system


def main():
    try:
        header, netlist, folder = environment()
        core, op, zt_error = fit_core(folder, header, netlist)
        transistor = transistor_im3(folder, header, netlist, AMPLITUDE)
        tau = wake_time_constant(folder, header, netlist)
        values = figures(core, op, zt_error, transistor, tau)
        check_level(folder, header, netlist, values)
    except (ModelError, measure.MeasureError) as error:
        raise SystemExit(f"model: {error}") from None
    values["cpu_s"] = cpu_seconds()

    for name, value in values.items():
        print(f"{name} = {value:.5g}")

    # the fitted model, for the records made from this run
    record = {
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "finished": datetime.datetime.now(datetime.timezone.utc).isoformat(timespec="seconds"),
        "core": core.as_dict(),
        "figures": values,
    }
    (folder / "model_fit.json").write_text(json.dumps(record, indent=1, default=float))


if __name__ == "__main__":
    main()
