"""Behavioural model of the ALMA-TIA core, in its differential half circuit."""

import math
from dataclasses import asdict, dataclass, replace
from functools import cached_property

import numpy as np
from scipy import linalg
from scipy.interpolate import RectBivariateSpline
from scipy.optimize import NoConvergence, newton_krylov

# node order of the half circuit
INPUT, STAGE1, ZERO, OUTPUT = range(4)

# A tone pattern must keep each output stage inside this share of its swept
# range. The bench sweeps the drain 11% past VSS, so that the spline's edge
# lies outside what the model uses, and this share ends at VSS.
VALID_SHARE = 0.9

# The model leaves out the pair's own nonlinearity. From its DC transfer at
# tt those products are -122 dBc at the test's input swing (1.4 mV peak per
# half) and rise 2 dB per dB, so the model holds up to this input swing,
# where they would come to about -85 dBc.
PAIR_SPAN = 0.01

# harmonic balance: residual, relative to the largest output swing, at which
# it stops, and its budget of Newton steps
BALANCE_TOLERANCE = 1e-9
BALANCE_ITERATIONS = 50


class ModelError(ValueError):
    pass


@dataclass
class Mixer:
    """Half of the mixer model: R to the virtual ground and C to ground."""
    resistance: float
    capacitance: float


@dataclass
class Feedback:
    """One feedback network, Rf in parallel with Cf."""
    resistance: float
    capacitance: float

    def admittance(self, s):
        return 1 / self.resistance + s * self.capacitance


@dataclass
class Ota:
    """Two-stage Miller OTA, differential half circuit.

    Each node has its conductance and capacitance to ground. The pair drives
    gm1 x into stage 1 and the second stage draws gm6 v1 out of the output, so
    the OTA inverts. cx couples the input to stage 1 as the pair's gate-drain
    capacitance does (a capacitor from x to -v1). Cc also holds the second
    stage's own gate-drain capacitance, which sits beside Rc and can't be told
    apart from Cc below a few GHz.
    """
    gm1: float
    g1: float
    c1: float
    gm6: float
    g2: float
    c2: float
    rc: float
    cc: float
    cin: float
    cx: float

    def zero_hz(self):
        """Zero of Rc and Cc, 1 / (2 pi Cc (1/gm6 - Rc)); negative when Rc moves it to the left half plane."""
        return 1 / (2 * math.pi * self.cc * (1 / self.gm6 - self.rc))


@dataclass
class Table:
    """Static current of a block against the deviations x and y of two node voltages from the operating point.

    values[i][j] is the current at x[i], y[j], from a DC sweep whose grid is
    centred on the operating point. Between grid points a bicubic spline
    interpolates; outside the grid the value at its edge is taken, and
    balance() reports such excursions through share().
    """
    x: list
    y: list
    values: list

    @cached_property
    def spline(self):
        return RectBivariateSpline(self.x, self.y, self.values, kx=3, ky=3, s=0)

    @cached_property
    def spans(self):
        return min(-self.x[0], self.x[-1]), min(-self.y[0], self.y[-1])

    def current(self, x, y):
        span_x, span_y = self.spans
        return self.spline.ev(np.clip(x, -span_x, span_x), np.clip(y, -span_y, span_y))

    @cached_property
    def slopes(self):
        """dI/dx and dI/dy at the operating point."""
        return float(self.spline.ev(0, 0, dx=1)), float(self.spline.ev(0, 0, dy=1))

    def nonlinear(self, x, y):
        """The current less its value and slopes at the operating point, which the linear model holds."""
        slope_x, slope_y = self.slopes
        return self.current(x, y) - float(self.spline.ev(0, 0)) - slope_x * np.asarray(x) - slope_y * np.asarray(y)

    def share(self, x, y):
        """Largest excursion of (x, y) as a share of the swept half widths."""
        span_x, span_y = self.spans
        return max(np.max(np.abs(x)) / span_x, np.max(np.abs(y)) / span_y)


@dataclass
class CommonMode:
    """Common-mode response of the closed core, from AC runs of its transistors.

    Each row of from_output holds, at the frequency of the same row of freq,
    the common modes of stage 1, of the outputs and of the inputs (real and
    imaginary parts) for 1 A into each output; from_cmc the same for 1 A into
    cmc, from_stage1 for 1 A into each stage-1 node and from_input for 1 A
    into each input. Between the rows we interpolate in log f, and below the
    first row we take the first.
    """
    freq: list
    from_output: list
    from_cmc: list
    from_stage1: list
    from_input: list

    def at(self, freq):
        """Responses at freq, shape (3, 4, n): [stage 1, output, input] by [from the outputs, cmc, stage 1, the inputs]."""
        table = np.asarray(self.freq, float)
        where = np.log(np.clip(np.asarray(freq, float), table[0], table[-1]))
        grid = np.log(table)
        response = np.zeros((3, 4, where.size), complex)
        for source, rows in enumerate((self.from_output, self.from_cmc, self.from_stage1, self.from_input)):
            rows = np.asarray(rows, float)
            for node in range(3):
                response[node, source] = (np.interp(where, grid, rows[:, 2 * node])
                                          + 1j * np.interp(where, grid, rows[:, 2 * node + 1]))
        return response


@dataclass
class Noise:
    """Input-referred current noise: a white current and the OTA's voltage noise, white with a flicker corner.

    The voltage noise reaches the input through the input node's admittance
    to ground, Yf + Ys + s Cin, since the loop makes the output follow it.
    """
    current_white: float
    voltage_white: float
    flicker_corner: float


@dataclass
class Core:
    """The half circuit with its nonlinear parts, each a table of one side's static current or charge.

    stage is the current that an output stage draws from its output, and
    first the current that a first stage draws from its stage-1 node, both
    against the stage-1 node (gate) and output (drain) deviations of that
    side; charge is the stage-1 node's charge on the same grid. network is the
    current through one feedback network from output to input against the
    input's deviation and the voltage across the network. cmfb is the current
    that the CMFB draws from cmc against the two outputs.
    """
    ota: Ota
    feedback: Feedback
    mixer: Mixer
    stage: Table = None
    first: Table = None
    charge: Table = None
    network: Table = None
    cmfb: Table = None
    common: CommonMode = None
    noise: Noise = None

    def as_dict(self):
        return asdict(self)

    @classmethod
    def from_dict(cls, data):
        def table(item):
            return Table(**item) if item else None
        return cls(Ota(**data["ota"]), Feedback(**data["feedback"]), Mixer(**data["mixer"]),
                   *(table(data.get(name)) for name in ("stage", "first", "charge", "network", "cmfb")),
                   CommonMode(**data["common"]) if data.get("common") else None,
                   Noise(**data["noise"]) if data.get("noise") else None)

    def with_feedback(self, feedback, input_shunt=0.0, output_shunt=0.0, network=None):
        """The core with another feedback network; the shunts are what it adds to ground at the input and output."""
        ota = replace(self.ota, cin=self.ota.cin + input_shunt, c2=self.ota.c2 + output_shunt)
        return replace(self, ota=ota, feedback=feedback, network=network)


# Nodal matrices
def matrices(core):
    """G and C of Y(s) = G + s C, with gm1's column apart so that the loop can be broken at the pair's gates."""
    ota, fb, mix = core.ota, core.feedback, core.mixer
    g = np.zeros((4, 4))
    c = np.zeros((4, 4))

    def branch(matrix, a, b, value):
        matrix[a, a] += value
        if b is not None:
            matrix[b, b] += value
            matrix[a, b] -= value
            matrix[b, a] -= value

    # mixer, gate capacitance and feedback
    branch(g, INPUT, None, 1 / mix.resistance)
    branch(c, INPUT, None, mix.capacitance + ota.cin)
    branch(g, INPUT, OUTPUT, 1 / fb.resistance)
    branch(c, INPUT, OUTPUT, fb.capacitance)

    # pair's gate-drain coupling, a capacitor from x to -v1
    c[INPUT, INPUT] += ota.cx
    c[INPUT, STAGE1] += ota.cx
    c[STAGE1, INPUT] += ota.cx
    c[STAGE1, STAGE1] += ota.cx

    # first stage, compensation and second stage
    branch(g, STAGE1, None, ota.g1)
    branch(c, STAGE1, None, ota.c1)
    branch(g, STAGE1, ZERO, 1 / ota.rc)
    branch(c, ZERO, OUTPUT, ota.cc)
    branch(g, OUTPUT, None, ota.g2)
    branch(c, OUTPUT, None, ota.c2)
    g[OUTPUT, STAGE1] += ota.gm6

    gm1_column = np.zeros(4)
    gm1_column[STAGE1] = -ota.gm1
    return g, c, gm1_column


def admittance(core, freq, with_gm1=True):
    g, c, gm1_column = matrices(core)
    s = 2j * math.pi * np.atleast_1d(np.asarray(freq, float))
    y = g[None] + s[:, None, None] * c[None]
    if with_gm1:
        y[:, :, INPUT] += gm1_column
    return y


def solve(core, freq, injection):
    """Node voltages for the currents `injection` (4 per frequency) into the nodes."""
    y = admittance(core, freq)
    rhs = np.broadcast_to(np.asarray(injection, complex), (y.shape[0], 4))
    return np.linalg.solve(y, rhs[..., None])[..., 0]


# Loop and closed loop
def loop_gain(core, freq):
    """Return ratio of gm1: gm1 driven by a test voltage, T = -x / test."""
    y = admittance(core, freq, with_gm1=False)
    rhs = np.zeros((y.shape[0], 4), complex)
    rhs[:, STAGE1] = core.ota.gm1
    voltages = np.linalg.solve(y, rhs[..., None])[..., 0]
    return -voltages[:, INPUT]


def transimpedance(core, freq):
    """Differential output over the mixer's differential Norton current (complex, Ohm).

    A differential current I drives each half's input node with I, and the
    differential output is twice the half circuit's output.
    """
    injection = np.zeros(4)
    injection[INPUT] = 1.0
    return -2 * solve(core, freq, injection)[:, OUTPUT]


def output_impedance(core, freq):
    """Closed-loop impedance at the half circuit's output node, Zout(open loop) / (1 + T) in effect."""
    injection = np.zeros(4)
    injection[OUTPUT] = 1.0
    return solve(core, freq, injection)[:, OUTPUT]


def open_loop_gain(core, freq):
    """vo / x of the OTA with its output loaded by CL and Zf to a grounded input."""
    y = admittance(core, freq)
    return np.linalg.solve(y[:, 1:, 1:], -y[:, 1:, INPUT, None])[:, OUTPUT - 1, 0]


def poles(g, c):
    """Natural frequencies (Hz, complex) of G + s C, slowest first."""
    values = linalg.eigvals(-g, c)
    values = values[np.isfinite(values)] / (2 * math.pi)
    return values[np.argsort(np.abs(values))]


def ota_poles(core):
    """Poles of the loaded OTA: input grounded, output loaded by CL and Zf."""
    g, c, _ = matrices(core)
    return poles(g[1:, 1:], c[1:, 1:])


def closed_loop_poles(core):
    g, c, gm1_column = matrices(core)
    g = g.copy()
    g[:, INPUT] += gm1_column
    return poles(g, c)


def closed_loop(ideal, loop):
    """Response of an ideal response `ideal` closed through a loop gain T: ideal T / (1 + T)."""
    loop = np.asarray(loop, complex)
    return np.asarray(ideal, complex) * loop / (1 + loop)


# Harmonic balance
def common_base(freqs):
    """Largest frequency (a whole number of Hz) of which every tone is a multiple."""
    base = 0
    for freq in freqs:
        if freq <= 0 or abs(freq - round(freq)) > 1e-6:
            raise ModelError(f"tone at {freq} Hz is not a positive whole number of Hz")
        base = math.gcd(base, int(round(freq)))
    return base


def to_time(phasors, samples):
    """One period of sum(Re(X_k e^{j k w t})), with X_0 the mean."""
    spectrum = np.array(phasors, complex) * (samples / 2)
    spectrum[0] *= 2
    return np.fft.irfft(spectrum, samples)


def to_phasors(signal):
    spectrum = np.fft.rfft(signal) * (2 / len(signal))
    spectrum[0] /= 2
    return spectrum


@dataclass
class Balance:
    """Steady state of the core under a set of tones, as phasors at every multiple of base up to half the samples.

    voltages holds the half circuit's nodes; stage1_cm and output_cm two of
    the common-mode deviations. share is the largest excursion of any table's
    inputs as a share of its swept range, pair the largest input swing as a
    share of PAIR_SPAN. evaluations counts the passes through the nonlinear
    parts that the solver took.
    """
    base: float
    voltages: np.ndarray
    stage1_cm: np.ndarray
    output_cm: np.ndarray
    share: float
    pair: float
    evaluations: int

    def bins(self, targets):
        bins = [int(round(f / self.base)) for f in targets]
        if any(abs(b * self.base - f) > 1e-6 or b >= len(self.voltages) - 1 for b, f in zip(bins, targets)):
            raise ModelError("a frequency is off the harmonic grid or beyond its band")
        return bins

    def output(self, targets):
        return self.voltages[self.bins(targets), OUTPUT]


def balance(core, freqs, currents):
    """Harmonic balance of the half circuit and its common mode for tones of input current.

    The unknowns are one period of x, v1 and vo and of the common modes of
    stage 1, the outputs and the inputs. Each side's nonlinear parts are
    taken at that side's own voltages (common mode plus or minus the half
    circuit's), and the difference of the two sides' currents drives the half
    circuit, whose linear network is solved at every harmonic of the tones'
    common base, while their mean, and the CMFB's current, drive the
    common-mode response. Newton's method with a Krylov solver closes the
    loop; a plain fixed point does not settle near the rails, where the
    harmonics above the loop's bandwidth see the output stage's full swing.
    """
    base = common_base(freqs)
    samples = 1 << max(10, math.ceil(math.log2(16 * max(freqs) / base)))
    bins = samples // 2 + 1
    grid = np.arange(bins) * base
    s = 2j * math.pi * grid
    transfer = np.linalg.inv(admittance(core, grid))
    drive = np.zeros((bins, 4), complex)
    for freq, current in zip(freqs, currents):
        drive[int(round(freq / base)), INPUT] += current
    linear = np.einsum("fij,fj->fi", transfer, drive)
    response = core.common.at(grid) if core.common else None
    observed = (INPUT, STAGE1, OUTPUT)
    start = np.zeros((6, samples))
    for row, node in enumerate(observed):
        start[row] = to_time(linear[:, node], samples)
    evaluations = 0

    def sides(part, waves, scale=1):
        """Phasors of the half-difference and the mean of a per-side part, each side at its own voltages."""
        x, v1, vo, c1, co, ci = waves
        if part is core.network:
            side_p = part.nonlinear(ci + x, co + vo - ci - x)
            side_n = part.nonlinear(ci - x, co - vo - ci + x)
        else:
            side_p = part.nonlinear(c1 + v1, co + vo)
            side_n = part.nonlinear(c1 - v1, co - vo)
        return scale * to_phasors((side_p - side_n) / 2), scale * to_phasors((side_p + side_n) / 2)

    def injections(waves):
        """Currents into the half circuit's nodes and the common-mode sources, at every harmonic."""
        into = np.zeros((bins, 4), complex)
        common = np.zeros((4, bins), complex)
        for part, node, source, scale in ((core.stage, OUTPUT, 0, 1), (core.first, STAGE1, 2, 1),
                                          (core.charge, STAGE1, 2, s)):
            if part is not None:
                difference, mean = sides(part, waves, scale)
                into[:, node] -= difference
                common[source] -= mean
        if core.network is not None:
            difference, mean = sides(core.network, waves)
            into[:, OUTPUT] -= difference
            into[:, INPUT] += difference
            common[0] -= mean
            common[3] += mean
        if core.cmfb is not None:
            x, v1, vo, c1, co, ci = waves
            common[1] -= to_phasors(core.cmfb.nonlinear(co + vo, co - vo))
        return into, common

    def image(waves):
        nonlocal evaluations
        evaluations += 1
        into, common = injections(waves)
        voltages = np.einsum("fij,fj->fi", transfer, into)
        result = [start[row] + to_time(voltages[:, node], samples) for row, node in enumerate(observed)]
        for node in range(3):
            result.append(to_time(np.einsum("sf,sf->f", response[node], common), samples) if response is not None
                          else np.zeros(samples))
        return np.array(result)

    waves = start
    if any(part is not None for part in (core.stage, core.first, core.charge, core.network)):
        scale = np.max(np.abs(start[2]))

        def residual(flat):
            waves = flat.reshape(6, samples)
            return (waves - image(waves)).ravel() / scale
        flat = start.ravel()
        if np.max(np.abs(residual(flat))) > BALANCE_TOLERANCE:
            try:
                with np.errstate(over="raise", invalid="raise"):
                    flat = newton_krylov(residual, flat, f_tol=BALANCE_TOLERANCE, maxiter=BALANCE_ITERATIONS,
                                         method="lgmres")
            except (NoConvergence, ValueError, FloatingPointError) as error:
                raise ModelError(f"harmonic balance does not settle ({type(error).__name__})") from None
        waves = flat.reshape(6, samples)

    into, _ = injections(waves)
    voltages = linear + np.einsum("fij,fj->fi", transfer, into)
    x, v1, vo, c1, co, ci = waves
    share = 0.0
    if core.stage:
        share = max(core.stage.share(c1 + v1, co + vo), core.stage.share(c1 - v1, co - vo))
    if core.cmfb and response is not None:
        share = max(share, core.cmfb.share(co + vo, co - vo))
    if core.network:
        share = max(share, core.network.share(ci + x, co + vo - ci - x), core.network.share(ci - x, co - vo - ci + x))
    pair = np.max(np.abs(x)) / PAIR_SPAN
    return Balance(base, voltages, to_phasors(c1), to_phasors(co), share, pair, evaluations)


# Tones through the core
def tone_currents(core, freqs, amplitude):
    """Half-circuit input currents that give `amplitude` peak differential output at each tone."""
    return amplitude / np.abs(transimpedance(core, freqs))


def im3(core, low, high, amplitude, check_span=True):
    """IM3 in dBc of two tones of `amplitude` peak differential output each: the worse product against the mean tone.

    Returns it with the output stages' largest excursion as a share of their swept range.
    """
    result = balance(core, [low, high], tone_currents(core, [low, high], amplitude))
    if check_span and result.share > VALID_SHARE * (1 + 1e-9):
        raise ModelError(f"two tones of {amplitude:.3g} V take an output stage to {100 * result.share:.0f}% "
                         f"of its swept range")
    tones = result.output([low, high])
    products = result.output([2 * low - high, 2 * high - low])
    return 20 * math.log10(np.max(np.abs(products)) / np.mean(np.abs(tones))), result.share


def level_for_im3(core, low, high, target_dbc, start=0.2, growth=1.05, steps=14, lowest=0.02):
    """Tone amplitude at which the model's IM3 reaches `target_dbc`.

    From `start` the level steps by `growth`, up while IM3 is under the
    target and down while it is not, until the target lies between two
    levels; bisection (in log) then closes on it. Going up, the model may stop
    taking the level (past its swept range, or a balance that does not
    settle) before the target, since the target can lie within one step of
    where the range ends. If the range ends first, the search stops with the
    reason.
    """
    def state(level):
        try:
            return im3(core, low, high, level)[0] >= target_dbc
        except ModelError as error:
            return error

    first = state(start)
    if isinstance(first, ModelError):
        raise ModelError(f"the model does not take {start:.3g} V per tone ({first})")
    if first:
        top, bottom = start, start / growth
        found = True
        while state(bottom) is not False:
            top, bottom = bottom, bottom / growth
            if bottom < lowest:
                raise ModelError(f"IM3 is above {target_dbc} dBc down to {lowest:.3g} V")
    else:
        bottom, top = start, start * growth
        found = state(top)
        while found is False:
            bottom, top = top, top * growth
            found = state(top)
    for _ in range(steps):
        middle = math.sqrt(bottom * top)
        result = state(middle)
        if result is False:
            bottom = middle
        else:
            top, found = middle, result
    if found is not True:
        raise ModelError(f"IM3 stays under {target_dbc} dBc up to {bottom:.4g} V; above it {found}")
    return math.sqrt(bottom * top)


def with_blocker(core, low, high, amplitude, blocker, blocker_current):
    """The two-tone test with one more tone of input current `blocker_current` (peak, differential) at `blocker`.

    Returns the change of the wanted tones' gain in dB against the test alone
    (the worse tone), the in-band IM3 in dBc, and the largest excursions as
    shares of the output stages' swept range and of the pair's span.
    """
    wanted = tone_currents(core, [low, high], amplitude)
    reference = balance(core, [low, high], wanted).output([low, high])
    both = balance(core, [low, high, blocker], np.append(wanted, blocker_current))
    wanted_out = both.output([low, high])
    products = both.output([2 * low - high, 2 * high - low])
    change = 20 * np.log10(np.abs(wanted_out / reference))
    im3_dbc = 20 * math.log10(np.max(np.abs(products)) / np.mean(np.abs(wanted_out)))
    return change[np.argmax(np.abs(change))], im3_dbc, both.share, both.pair


# Noise
def input_admittance(core, freq):
    s = 2j * math.pi * np.asarray(freq, float)
    return (core.feedback.admittance(s) + 1 / core.mixer.resistance
            + s * (core.mixer.capacitance + core.ota.cin))


def input_noise(core, freq):
    """Input-referred differential current density (A/rtHz)."""
    noise = core.noise
    freq = np.asarray(freq, float)
    voltage = noise.voltage_white ** 2 * (1 + noise.flicker_corner / freq)
    return np.sqrt(noise.current_white ** 2 + voltage * np.abs(input_admittance(core, freq)) ** 2)


def output_noise(core, freq):
    """Differential output density (V/rtHz)."""
    return input_noise(core, freq) * np.abs(transimpedance(core, freq))


def integrated(freq, density):
    """RMS over the band of `freq` of a density given at those frequencies (trapezoids in f)."""
    freq = np.asarray(freq, float)
    power = np.asarray(density, float) ** 2
    if freq.size < 2 or np.any(np.diff(freq) <= 0):
        raise ModelError("the noise band needs rising frequencies")
    return math.sqrt(np.trapezoid(power, freq))


def dynamic_range_db(amplitude, noise_rms):
    """One tone of peak amplitude `amplitude` against an RMS noise."""
    if noise_rms <= 0 or amplitude <= 0:
        raise ModelError("dynamic range needs a positive tone and noise")
    return 20 * math.log10(amplitude / math.sqrt(2) / noise_rms)
