"""Behavioural model of the ALMA-TIA core, in its differential half circuit."""

import math
from dataclasses import asdict, dataclass, field

import numpy as np
from scipy import linalg

# node order of the half circuit
INPUT, STAGE1, ZERO, OUTPUT = range(4)

# a tone pattern must stay inside this share of the swept second-stage swing
VALID_SHARE = 0.9

# The model leaves out the pair's own nonlinearity. From its DC transfer at
# tt those products are -122 dBc at the test's input swing (1.4 mV peak per
# half) and rise 2 dB per dB, so the model holds up to this input swing,
# where they would come to about -85 dBc.
PAIR_SPAN = 0.01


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
class Stage:
    """Second stage's half-circuit current out of the output node, odd in (v1, vo).

    terms maps (i, j) to the coefficient of v1**i * vo**j (A/V**(i+j)); the
    linear terms are gm6 and G2 of the small-signal fit and are left out here.
    The spans are those of the DC sweep that the terms were fitted to.
    """
    terms: dict = field(default_factory=dict)
    span_v1: float = 0.0
    span_vo: float = 0.0

    def current(self, v1, vo):
        v1 = np.asarray(v1, float)
        vo = np.asarray(vo, float)
        return sum(k * v1 ** i * vo ** j for (i, j), k in self.terms.items())

    def of_order(self, order):
        return Stage({p: k for p, k in self.terms.items() if sum(p) == order}, self.span_v1, self.span_vo)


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
    ota: Ota
    feedback: Feedback
    mixer: Mixer
    stage: Stage = field(default_factory=Stage)
    noise: Noise = None

    def as_dict(self):
        data = asdict(self)
        data["stage"]["terms"] = {f"{i} {j}": k for (i, j), k in self.stage.terms.items()}
        return data

    @classmethod
    def from_dict(cls, data):
        stage = dict(data["stage"])
        stage["terms"] = {tuple(int(n) for n in key.split()): k for key, k in stage["terms"].items()}
        return cls(Ota(**data["ota"]), Feedback(**data["feedback"]), Mixer(**data["mixer"]),
                   Stage(**stage), Noise(**data["noise"]) if data.get("noise") else None)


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


# Products of a memoryless nonlinearity
def common_base(freqs):
    """Largest frequency (a whole number of Hz) of which every tone is a multiple."""
    base = 0
    for freq in freqs:
        if freq <= 0 or abs(freq - round(freq)) > 1e-6:
            raise ModelError(f"tone at {freq} Hz is not a positive whole number of Hz")
        base = math.gcd(base, int(round(freq)))
    return base


def waveforms(phasors, freqs, base, samples):
    """One period of 1/base of each signal, sum of Re(X e^{j w t}); phasors[k] holds the signals at freqs[k]."""
    time = np.arange(samples) / (samples * base)
    rotation = np.exp(2j * math.pi * np.outer(freqs, time))
    return np.real(np.asarray(phasors, complex).T @ rotation)


def phasors_at(signal, targets, base):
    """Phasors of a periodic signal (one period of 1/base) at the frequencies `targets`."""
    spectrum = np.fft.rfft(signal) * 2 / len(signal)
    bins = [int(round(f / base)) for f in targets]
    if any(b == 0 or b >= len(spectrum) - 1 for b in bins):
        raise ModelError("a product falls at DC or beyond the sampled band")
    return spectrum[bins]


def product_phasors(function, phasors, freqs, targets, order):
    """Phasors at `targets` of function(*signals), for signals that are sums of the given tones.

    The period is sampled finely enough that products up to `order` times the
    highest tone do not fold onto the targets.
    """
    base = common_base(list(freqs) + list(targets))
    highest = order * max(freqs) + max(targets)
    samples = 1 << max(10, math.ceil(math.log2(4 * highest / base)))
    signals = waveforms(phasors, freqs, base, samples)
    return phasors_at(function(*signals), targets, base), signals


# Tones through the core
def tone_currents(core, freqs, amplitude):
    """Half-circuit input currents that give `amplitude` peak differential output at each tone."""
    return amplitude / np.abs(transimpedance(core, freqs))


def respond(core, freqs, currents, targets):
    """Output phasors at the tones and at `targets` for tones of input currents `currents`.

    The second stage's nonlinear current, driven by v1 and vo of the linear
    solution, is taken at each target and injected at the output node, where
    the loop presents Zout / (1 + T) at that frequency. The products do not
    drive the nonlinearity again, which holds while they are small. Returns
    the linear tones, the products, and the peak swings as shares of the
    second stage's fitted spans and of the pair's span.
    """
    injection = np.zeros((len(freqs), 4), complex)
    injection[:, INPUT] = currents
    tones = solve(core, freqs, injection)
    stage = core.stage
    order = max((sum(p) for p in stage.terms), default=3)
    currents_out, (x, v1, vo) = product_phasors(
        lambda x, v1, vo: stage.current(v1, vo), tones[:, [INPUT, STAGE1, OUTPUT]], freqs, targets, order)
    products = -currents_out * output_impedance(core, targets)
    share = max(np.max(np.abs(v1)) / stage.span_v1, np.max(np.abs(vo)) / stage.span_vo)
    return tones[:, OUTPUT], products, share, np.max(np.abs(x)) / PAIR_SPAN


def im3(core, low, high, amplitude, check_span=True):
    """IM3 in dBc of two tones of `amplitude` peak differential output each: the worse product against the mean tone."""
    freqs = [low, high]
    currents = tone_currents(core, freqs, amplitude)
    tones, products, share, _ = respond(core, freqs, currents, [2 * low - high, 2 * high - low])
    if check_span and share > VALID_SHARE * (1 + 1e-9):
        raise ModelError(f"two tones of {amplitude:.3g} V swing the second stage to {100 * share:.0f}% of its fitted span")
    return 20 * math.log10(np.max(np.abs(products)) / np.mean(np.abs(tones))), share


def largest_level(core, low, high):
    """Largest tone amplitude whose two-tone swing stays inside the valid share of the fitted spans."""
    currents = tone_currents(core, [low, high], 1.0)
    _, _, share, _ = respond(core, [low, high], currents, [2 * low - high])
    return VALID_SHARE / share


def level_for_im3(core, low, high, target_dbc, steps=40):
    """Tone amplitude at which the model's IM3 reaches `target_dbc`, by bisection on the valid levels.

    Returns (amplitude, limited): limited is True when IM3 stays below the
    target up to the largest valid level, which is then returned.
    """
    top = largest_level(core, low, high)
    if im3(core, low, high, top)[0] < target_dbc:
        return top, True
    bottom = top / 1000
    if im3(core, low, high, bottom)[0] >= target_dbc:
        raise ModelError(f"IM3 is above {target_dbc} dBc even at {bottom:.3g} V")
    for _ in range(steps):
        middle = math.sqrt(bottom * top)
        if im3(core, low, high, middle)[0] < target_dbc:
            bottom = middle
        else:
            top = middle
    return math.sqrt(bottom * top), False


def with_blocker(core, low, high, amplitude, blocker, blocker_current):
    """The two-tone test with one more tone of input current `blocker_current` (peak, differential) at `blocker`.

    Returns the change of the wanted tones' gain in dB against the test alone
    (the worse tone), the in-band IM3 in dBc, and the peak swings as shares of
    the second stage's and the pair's spans.
    """
    wanted = tone_currents(core, [low, high], amplitude)
    targets = [low, high, 2 * low - high, 2 * high - low]
    alone, products, _, _ = respond(core, [low, high], wanted, targets)
    reference = alone + products[:2]
    freqs = [low, high, blocker]
    currents = np.append(wanted, blocker_current)
    tones, products, share, pair = respond(core, freqs, currents, targets)
    wanted_out = tones[:2] + products[:2]
    change = 20 * np.log10(np.abs(wanted_out / reference))
    im3_dbc = 20 * math.log10(np.max(np.abs(products[2:])) / np.mean(np.abs(wanted_out)))
    return change[np.argmax(np.abs(change))], im3_dbc, share, pair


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
