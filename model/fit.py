"""Readers of the model bench's simulation results, and the fits that make the model."""

import math
import re
import sys
from pathlib import Path

import numpy as np
from scipy.interpolate import RectBivariateSpline

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tb"))
import measure  # noqa: E402

import tia  # noqa: E402
from tia import Feedback, ModelError, Ota  # noqa: E402

# the in-loop fit uses this band; above it the extracted wiring and the
# devices' distributed gates no longer look like the lumped half circuit
FIT_LOW = 1e3
FIT_HIGH = 100e6


# Readers
def read_values(path, names):
    """`name = number` lines of an ngspice log; every name exactly once and finite."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ModelError(f"{path}: can't be read ({error.strerror})") from None
    values = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise ModelError(f"{path}: {len(found)} lines give {name}, expected one")
        try:
            value = float(found[0])
        except ValueError:
            raise ModelError(f"{path}: {name} = {found[0]!r} is not a number") from None
        if not math.isfinite(value):
            raise ModelError(f"{path}: {name} is not finite")
        values[name] = value
    return values


def read_sweep(path, names, least=2, complex_values=True):
    """Vectors that ngspice's wrdata wrote, each with its own scale column, on one common scale.

    Complex vectors are written as their real and imaginary parts, in that order.
    """
    width = 2 * len(names) * (2 if complex_values else 1)
    columns = measure.read_columns(path, width, least)
    scale = columns[0]
    for k in range(0, width, 2):
        if np.any(columns[k] != scale):
            raise ModelError(f"{path}: column {k + 1} is not the common scale")
    values = columns[1::2]
    if complex_values:
        values = values[0::2] + 1j * values[1::2]
    return scale, dict(zip(names, values))


# Feedback network
def fit_feedback(freq, admittance):
    """Rf and Cf of Y = 1/Rf + j w Cf, from the lone network's AC run (the current out of its input end).

    The fit is relative, so that Rf holds at DC. It must follow the run within
    2% up to 30 MHz, which holds the IM3 products and most of the loop's
    crossover, and within 10% up to the fit band's end: the Ron of the
    step-11 Cf switch adds 3% at 100 MHz at tt and 7% at ss_cold.
    """
    band = (freq >= FIT_LOW) & (freq <= FIT_HIGH)
    s = 2j * math.pi * freq[band]
    y = admittance[band]
    conductance, capacitance = least_squares([np.ones_like(s), s], y, np.abs(y))
    if conductance <= 0 or capacitance <= 0:
        raise ModelError(f"feedback network fit gives G = {conductance:.3g} S, C = {capacitance:.3g} F")
    error = np.abs((conductance + s * capacitance) / y - 1)
    low = freq[band] <= 30e6
    if error[low].max() > 0.02 or error.max() > 0.1:
        raise ModelError(f"feedback network is not Rf || Cf within 2% below 30 MHz and 10% below 100 MHz "
                         f"(worst {100 * error[low].max():.2g}% and {100 * error.max():.2g}%)")
    return Feedback(1 / conductance, capacitance)


def fit_shunt(freq, admittance, top=30e6):
    """Capacitance to ground of one end of the lone network, as the mean of Im(Y) / w up to `top`."""
    band = (freq >= FIT_LOW) & (freq <= top)
    capacitance = np.mean(admittance[band].imag / (2 * math.pi * freq[band]))
    if not capacitance > 0:
        raise ModelError(f"feedback network shunt fit gives {capacitance:.3g} F")
    return capacitance


# OTA in its loop
def least_squares(columns, target, weight):
    """Real coefficients k with sum(k_i column_i) = target, relative to `weight`, on real and imaginary parts."""
    matrix = np.column_stack(columns) / weight[:, None]
    rhs = target / weight
    stacked = np.vstack([matrix.real, matrix.imag])
    stacked_rhs = np.concatenate([rhs.real, rhs.imag])
    norms = np.linalg.norm(stacked, axis=0)
    if np.any(norms == 0):
        raise ModelError("a fit column is zero")
    solution, *_ = np.linalg.lstsq(stacked / norms, stacked_rhs, rcond=None)
    return solution / norms


def fit_mixer(freq, runs):
    """Half of the mixer from the current that does not enter the core: Ys x = i_source - i_core.

    runs holds (voltages, current of the mixer's source into the half circuit).
    """
    band = (freq >= FIT_LOW) & (freq <= FIT_HIGH)
    s = 2j * math.pi * freq[band]
    x = np.concatenate([half["x"][band] for half, _ in runs])
    taken = np.concatenate([source - half["icore"][band] for half, source in runs])
    s_all = np.concatenate([s for _ in runs])
    conductance, capacitance = least_squares([x, s_all * x], taken, np.abs(taken))
    if conductance <= 0 or capacitance <= 0:
        raise ModelError(f"mixer fit gives G = {conductance:.3g} S, C = {capacitance:.3g} F")
    return tia.Mixer(1 / conductance, capacitance)


def fit_ota(freq, runs, feedback):
    """OTA elements from in-loop AC voltages of the half circuit.

    runs holds (voltages, current into the output node) for each excitation:
    one from the mixer and one into the outputs, so that the second stage's
    gm6 and G2 are not seen only in their closed-loop ratio. Each node's
    current balance is linear in its elements once the node voltages are known,
    so every step is a linear least-squares fit over the band: the output node
    gives gm6, G2, C2 and Cc, the Rc branch gives Rc Cc, the input node Cin and
    Cx, and stage 1 gm1, G1 and C1.
    """
    band = (freq >= FIT_LOW) & (freq <= FIT_HIGH)
    if band.sum() < 20:
        raise ModelError(f"{band.sum()} AC points in the fit band, expected at least 20")
    s = 2j * math.pi * freq[band]
    yf = feedback.admittance(s)
    nodes = []
    for half, injected in runs:
        x, v1, vz, vo, icore = (half[name][band] for name in ("x", "v1", "vz", "vo", "icore"))
        nodes.append((x, v1, vz, vo, icore, injected + 0 * s))
    s_all = np.concatenate([s for _ in runs])
    yf_all = np.concatenate([yf for _ in runs])
    x, v1, vz, vo, icore, injected = (np.concatenate(parts) for parts in zip(*nodes))

    # output node
    output_current = injected - yf_all * (vo - x)
    gm6, g2, c2, cc = least_squares([v1, vo, s_all * vo, s_all * (vo - vz)], output_current, np.abs(output_current))

    # Rc branch: vz - v1 = s Rc Cc (vo - vz)
    (time_constant,) = least_squares([s_all * (vo - vz)], vz - v1, np.abs(vz - v1))
    rc = time_constant / cc

    # input node: gate current
    gate = icore - yf_all * (x - vo)
    cin, cx = least_squares([s_all * x, s_all * (x + v1)], gate, np.abs(gate))

    # stage 1
    known = s_all * cx * (x + v1) + (v1 - vz) / rc
    gm1, g1, c1 = least_squares([x, -v1, -s_all * v1], known, np.abs(known))

    ota = Ota(gm1=gm1, g1=g1, c1=c1, gm6=gm6, g2=g2, c2=c2, rc=rc, cc=cc, cin=cin, cx=cx)
    for name in ("gm1", "g1", "gm6", "g2", "rc", "cc", "c1", "c2"):
        if getattr(ota, name) <= 0:
            raise ModelError(f"OTA fit gives {name} = {getattr(ota, name):.3g}, not positive")
    return ota


# Output stage and CMFB
def table_from_sweep(x, y, current, tolerance=2e-3):
    """Table of a DC sweep over a full grid of x and y (deviations from the operating point).

    The grid must be complete and centred on the operating point. As a check
    of its density, a spline through every other row and column must predict
    the points between within `tolerance` of the current's range; the whole
    grid then interpolates some 16 times closer than that.
    """
    x = np.round(np.asarray(x, float), 12)
    y = np.round(np.asarray(y, float), 12)
    current = np.asarray(current, float)
    rows, columns = np.unique(x), np.unique(y)
    if rows.size < 9 or columns.size < 9 or rows.size * columns.size != current.size:
        raise ModelError(f"the sweep is not a full grid ({current.size} points on {rows.size} by {columns.size} values)")
    for axis in (rows, columns):
        if abs(axis[0] + axis[-1]) > 1e-6 * np.ptp(axis) or not np.any(np.abs(axis) < 1e-6 * np.ptp(axis)):
            raise ModelError("the sweep grid is not centred on the operating point")
    grid = np.full((rows.size, columns.size), np.nan)
    grid[np.searchsorted(rows, x), np.searchsorted(columns, y)] = current
    if np.isnan(grid).any():
        raise ModelError("the sweep grid has gaps")
    half = RectBivariateSpline(rows[::2], columns[::2], grid[::2, ::2], kx=3, ky=3, s=0)
    error = np.max(np.abs(half(rows[1::2], columns[1::2]) - grid[1::2, 1::2]))
    spread = np.ptp(grid)
    if spread == 0 or error > tolerance * spread:
        raise ModelError(f"the sweep grid is too coarse: every other point predicts the rest within {error:.3g} A "
                         f"of a {spread:.3g} A range")
    return tia.Table(rows.tolist(), columns.tolist(), grid.tolist())


def gate_charge_table(path):
    """The stage-1 node's charge against gate and drain deviations, from the two sweeps of its derivatives.

    Each sweep's derivative is integrated from the operating point, and the
    charge is taken as the sum of the two, which holds while the gate moves
    little: its capacitance changes by some 4 pF/V with the gate against
    0.2 pF/V with the drain above the triode edge.
    """
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ModelError(f"{path}: can't be read ({error.strerror})") from None
    sweeps = {}
    for driven in ("gate", "drain"):
        rows = re.findall(rf"^{driven}_charge\s+(\S+)\s+(\S+)\s+(\S+)\s*$", text, re.M)
        try:
            values = np.array(rows, float)
        except ValueError:
            raise ModelError(f"{path}: a {driven} charge line is not numbers") from None
        if len(rows) < 9 or not np.all(np.isfinite(values)):
            raise ModelError(f"{path}: {len(rows)} {driven} charge lines, expected at least 9")
        axis = values[:, 0 if driven == "gate" else 1]
        if np.any(np.diff(axis) <= 0) or not np.any(np.abs(axis) < 1e-6 * np.ptp(axis)):
            raise ModelError(f"{path}: the {driven} sweep does not rise through the operating point")
        charge = np.concatenate([[0], np.cumsum(np.diff(axis) * (values[1:, 2] + values[:-1, 2]) / 2)])
        sweeps[driven] = axis, charge - np.interp(0, axis, charge)
    (gate, from_gate), (drain, from_drain) = sweeps["gate"], sweeps["drain"]
    return tia.Table(gate.tolist(), drain.tolist(), (from_gate[:, None] + from_drain[None, :]).tolist())


COMMON_SOURCES = ("output", "cmc", "stage1", "input")


def read_common_mode(paths, least=50):
    """The common-mode responses that wrdata wrote for 1 A into the outputs, cmc, the stage-1 nodes and the inputs."""
    tables = []
    for path in paths:
        freq, values = read_sweep(path, ["stage1", "output", "input"], least=least)
        tables.append((freq, np.column_stack([part for name in ("stage1", "output", "input")
                                              for part in (values[name].real, values[name].imag)]).tolist()))
    freq = tables[0][0]
    for check, _ in tables[1:]:
        if check.size != freq.size or np.any(check != freq):
            raise ModelError("the common-mode runs do not share one rising frequency scale")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise ModelError("the common-mode runs do not share one rising frequency scale")
    return tia.CommonMode(freq.tolist(), *(rows for _, rows in tables))


# Noise
def fit_noise(core, freq, density):
    """White current, white voltage and flicker corner of the input-referred density from .noise.

    The density squared is linear in i_w**2, e_w**2 and e_w**2 f_c once the
    input node's admittance is known, so one least-squares step gives all three.
    """
    freq = np.asarray(freq, float)
    power = np.asarray(density, float) ** 2
    if np.any(power <= 0):
        raise ModelError("noise density is not positive")
    admittance = np.abs(tia.input_admittance(core, freq)) ** 2
    columns = np.column_stack([np.ones_like(freq), admittance, admittance / freq])
    solution, *_ = np.linalg.lstsq(columns / power[:, None], np.ones_like(freq), rcond=None)
    white_current, white_voltage, flicker = solution
    if white_current <= 0 or white_voltage <= 0 or flicker < 0:
        raise ModelError("noise fit gives a negative term")
    error = np.max(np.abs(np.sqrt(columns @ solution / power) - 1))
    if error > 0.02:
        raise ModelError(f"input noise does not follow the model within 2% (worst {100 * error:.2g}%)")
    return tia.Noise(math.sqrt(white_current), math.sqrt(white_voltage), flicker / white_voltage)


# Wake step
def wake_time_constant(time, value, release, stop):
    """Settling time constant of a step: the slope of log |v - v_final| over its monotonic tail, from 10% of the step to 0.3%."""
    time = np.asarray(time, float)
    value = np.asarray(value, float)
    tail = (time > release) & (time <= stop)
    if tail.sum() < 50:
        raise ModelError("the wake step has too few points after the release")
    final = np.mean(value[time > stop - 0.1 * (stop - release)])
    initial = value[time <= release][-1]
    step = final - initial
    if abs(step) < 1e-3:
        raise ModelError(f"the wake step is only {step * 1e3:.3g} mV")
    error = np.abs(value - final) / abs(step)

    # the monotonic tail: samples outside 0.3% after the last one outside 10%
    # and after the last crossing of the final value
    after = np.nonzero(tail)[0]
    unsettled = after[error[after] > 0.003]
    if not unsettled.size or unsettled[-1] >= after[-10]:
        raise ModelError("the wake step does not settle within 0.3% before the end of the run")
    side = np.sign(value[unsettled] - final)
    crossings = unsettled[1:][side[1:] != side[:-1]]
    outside = after[error[after] >= 0.1]
    first = max([after[0]] + [k + 1 for k in outside[-1:]] + [k for k in crossings[-1:]])
    inside = unsettled[unsettled >= first]
    if inside.size < 10:
        raise ModelError("the wake step has too few points in its monotonic tail")
    slope, _ = np.polyfit(time[inside], np.log(error[inside]), 1)
    if slope >= 0:
        raise ModelError("the wake step does not settle")
    return -1 / slope
