#!/usr/bin/env python3
"""First-cut OTA sizing after "Algorithmic Design of CMOS Miller Op-Amps"
(Bagheri-Soulla and Ghaznavi-Ghouschi), sections 2.2 and 3.1.

We keep wu = gm1/Cc as the unity-gain frequency, since it sets Zin, and use the
loop crossover wc = beta_hf wu wherever the paper's phase-margin relations use wu.
"""

import math
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from devices import corners_in, load_devices, lookup  # noqa: E402

DEVICE_TABLE = Path(__file__).resolve().parent / "devices.csv"

# Non-dominant poles at 10 and 20 times the crossover cost atan(1/10) + atan(1/20).
# The paper prints the second term as arctan(0.2), but its 2.86 deg is arctan(0.05).
NON_DOMINANT_DEG = math.degrees(math.atan(1 / 10) + math.atan(1 / 20))

# Specification and plan
PHASE_MARGIN_DEG = 60.0
BETA_HF = 0.28
FU_HZ = 190e6
CC = 0.65e-12
MILLER_TARGET = 0.9e-12
CL = 8.2e-12
I5 = 90e-6
I7 = 1.0e-3
RS = 500.0
CS = 20e-12
RF = 2.5e3
CF = 8e-12
SWING = 0.20
SWING_MARGIN = 0.04
SUPPLY = {"tt": 1.20, "ss_cold": 1.08, "ss_hot": 1.08, "ff_hot": 1.32}
PASSIVE_CORNER = {"tt": 1.0, "ss_cold": 1.1, "ss_hot": 1.1, "ff_hot": 0.9}
RPPD_TC = 170e-6
CORNER_TEMP = {"tt": 27.0, "ss_cold": -40.0, "ss_hot": 85.0, "ff_hot": 85.0}

# At ss_hot the swing limit (0.12 V) is below 4 UT (0.124 V), so no width meets
# equation (15) there. M6 is sized at the other corners and ss_hot is only reported.
SWING_CORNERS = ("tt", "ss_cold", "ff_hot")

# Gate-drain overlap of sg13_lv_nmos at L = 0.3 um (cgdol from the kit at tt)
CGD_PER_UM = 0.40e-15

# PMOS unit diode's source-gate drop at tt
PMOS_UNIT_VSG = 0.46

# Lengths and mirror units
L_PAIR = 0.5
L_M6 = 0.3
NMOS_UNIT = (2.0, 1.0, 10e-6)
PMOS_UNIT = (10.0, 0.5, 10e-6)
LOAD_FIXED_SHARE = 0.4
MAX_FINGER_UM = 10.0


# Equation (2): unity-gain frequency
def unity_gain_gm1(fu_hz, cc):
    return 2 * math.pi * fu_hz * cc


def crossover(wu, beta_hf):
    return beta_hf * wu


# Equation (8) with wc in place of wu
def gm6_for_phase_margin(wc, cl, pm_deg):
    return wc * cl / math.tan(math.radians(90.0 - NON_DOMINANT_DEG - pm_deg))


# Equation (10) with wc in place of wu
def gm_ratio_bound(beta_hf, cl, cc, pm_deg):
    return beta_hf * cl / (cc * math.tan(math.radians(90.0 - NON_DOMINANT_DEG - pm_deg)))


# Equation (5) with wc in place of wu
def phase_margin(wc, gm6, cl):
    return 90.0 - NON_DOMINANT_DEG - math.degrees(math.atan(wc * cl / gm6))


# Equation (9): slew rule
def slew_current(i5, cl, cc):
    return i5 * (1 + cl / cc)


# Equation (11): inversion factor from gm
def inversion_from_gm(current, gm, n, ut):
    return (current / (gm * n * ut) - 0.5) ** 2 - 0.25


def gm_from_inversion(current, ic, n, ut):
    return current / (n * ut) * 2 / (1 + math.sqrt(1 + 4 * ic))


def inversion_factor(current, width_um, length_um, ispec):
    return current / (ispec * width_um / length_um)


# Equation (13) with Ispec = 2 n Kp UT^2
def width_for_inversion(current, length_um, ispec, ic):
    return current * length_um / (ispec * ic)


# Equation (15)
def saturation_voltage(ic, ut):
    return ut * (2 * math.sqrt(ic) + 4)


def max_inversion_for_vdsat(vdsat_max, ut):
    headroom = vdsat_max / ut - 4
    if headroom <= 0:
        raise ValueError(f"Vdsat limit {vdsat_max:.3f} V is below 4 UT")
    return (headroom / 2) ** 2


def output_low(corner):
    return SUPPLY[corner] / 3 - SWING


def width_for_swing(current, length_um, fits, vdsat_margin=SWING_MARGIN):
    """Widest requirement over corners; fits maps corner to (DeviceFit, Vout,min)."""
    widths = {}
    for corner, (fit, vout_min) in fits.items():
        ic_max = max_inversion_for_vdsat(vout_min - vdsat_margin, fit.ut)
        widths[corner] = width_for_inversion(current, length_um, fit.ispec_a, ic_max)
    worst = max(widths, key=widths.get)
    return widths[worst], worst


def meets_swing(current, width_um, length_um, fit, vout_min, vdsat_margin=SWING_MARGIN):
    ic = inversion_factor(current, width_um, length_um, fit.ispec_a)
    return saturation_voltage(ic, fit.ut) <= vout_min - vdsat_margin


# Equation (4) and section 3.1: Rc = 1/gm6
def nulling_resistor(gm6):
    return 1 / gm6


def unit_width(current, unit):
    width, _, unit_current = unit
    return width * current / unit_current


def overlap_capacitance(width_um):
    return CGD_PER_UM * width_um


# Channel-length modulation between a mirror and its diode
def mirror_width(current, unit, vds_out, vds_unit, va):
    return unit_width(current, unit) / (1 + (vds_out - vds_unit) / va)


# Kit passives at typical: rppd sheet and end resistance, cmim density
RPPD_SHEET = 260.0
RPPD_END_OHM_UM = 35.0
CMIM_PER_UM2 = 1.5e-15
RC_LENGTH_UM = 0.5


def rppd_width(resistance, length_um):
    return (RPPD_SHEET * length_um + 2 * RPPD_END_OHM_UM) / resistance


def cmim_side(capacitance):
    return math.sqrt(capacitance / CMIM_PER_UM2)


def fingers(width_um, max_finger=MAX_FINGER_UM):
    # Finger width rounds up to 10 nm so a width set by a limit still meets it
    count = max(1, math.ceil(width_um / max_finger - 1e-9))
    finger = math.ceil(round(width_um / count * 100, 6)) / 100
    return count, round(finger * count, 2)


# Small-signal loop
def parallel(*impedances):
    return 1 / sum(1 / z for z in impedances)


def feedback_impedance(omega, rf, cf):
    return parallel(rf, 1 / (1j * omega * cf))


def second_stage_gain(omega, gm6, rf, rs, cl, ro2=math.inf):
    """gm6 Z2 with the output loaded by Rf + Rs, CL and the stage's own ro."""
    load = [rf + rs, 1 / (1j * omega * cl)]
    if math.isfinite(ro2):
        load.append(ro2)
    return gm6 * parallel(*load)


def open_loop_gain(omega, gm1, gm6, cm, rc, rf, rs, cl, r1=math.inf, ro2=math.inf):
    """Node 1 drives the second stage and Rc + Cm back to the output."""
    gain2 = second_stage_gain(omega, gm6, rf, rs, cl, ro2)
    compensation = rc + 1 / (1j * omega * cm)
    return gm1 * gain2 / (1 / r1 + (1 + gain2) / compensation)


def input_impedance(frequency, gm1, gm6, cm, rc, rf, cf, rs, cl, r1=math.inf, ro2=math.inf):
    """Differential Zin = 2 Zf / (1 + A) with the two-stage A."""
    omega = 2 * math.pi * frequency
    gain = open_loop_gain(omega, gm1, gm6, cm, rc, rf, rs, cl, r1, ro2)
    return 2 * feedback_impedance(omega, rf, cf) / (1 + gain)


def feedback_factor(omega, rs, cs, rf, cf):
    source = parallel(rs, 1 / (1j * omega * cs))
    return source / (source + feedback_impedance(omega, rf, cf))


def loop_gain(frequency, gm1, gm6, cm, rc, rf, cf, rs, cs, cl, r1=math.inf, ro2=math.inf):
    omega = 2 * math.pi * frequency
    gain = open_loop_gain(omega, gm1, gm6, cm, rc, rf, rs, cl, r1, ro2)
    return gain * feedback_factor(omega, rs, cs, rf, cf)


@dataclass
class Device:
    name: str
    kind: str
    width_um: float
    length_um: float
    ng: int
    current: float
    reason: str


def size(table):
    corners = corners_in(table)
    cm = MILLER_TARGET

    # Currents
    i7_min = slew_current(I5, CL, cm)
    if I7 < i7_min:
        raise ValueError(f"I7 {I7 * 1e3:.2f} mA is under the slew rule {i7_min * 1e3:.2f} mA")

    # gm1 from the unity-gain frequency, gm6 from the crossover
    wu = 2 * math.pi * FU_HZ
    gm1 = unity_gain_gm1(FU_HZ, cm)
    wc = crossover(wu, BETA_HF)
    gm6_min = gm6_for_phase_margin(wc, CL, PHASE_MARGIN_DEG)

    # Input pair at tt
    pair_fit = lookup(table, "pmos", "tt", L_PAIR)
    ic1 = inversion_from_gm(I5 / 2, gm1, pair_fit.n, pair_fit.ut)
    ng1, w1 = fingers(width_for_inversion(I5 / 2, L_PAIR, pair_fit.ispec_a, ic1))

    # M6 from the output swing at every corner
    fits = {corner: (lookup(table, "nmos", corner, L_M6), output_low(corner))
            for corner in corners if corner in SWING_CORNERS}
    w6_raw, swing_corner = width_for_swing(I7, L_M6, fits)
    ng6, w6 = fingers(w6_raw)
    m6_tt = lookup(table, "nmos", "tt", L_M6)
    gm6 = gm_from_inversion(I7, inversion_factor(I7, w6, L_M6, m6_tt.ispec_a), m6_tt.n, m6_tt.ut)
    rc = nulling_resistor(gm6)
    cgd6 = overlap_capacitance(w6)

    # Mirrors at unit density
    i_fixed = LOAD_FIXED_SHARE * I5 / 2
    i_cmfb = I5 / 2 - i_fixed
    ng5, w5 = fingers(unit_width(I5, PMOS_UNIT))
    m7_tt = lookup(table, "pmos", "tt", PMOS_UNIT[1])
    ng7, w7 = fingers(mirror_width(I7, PMOS_UNIT, SUPPLY["tt"] * 2 / 3, PMOS_UNIT_VSG, m7_tt.va_v))
    ng3, w3 = fingers(unit_width(i_fixed, NMOS_UNIT))
    ng3c, w3c = fingers(unit_width(i_cmfb, NMOS_UNIT))

    devices = [
        Device("M1/M2", "pmos", w1, L_PAIR, ng1, I5 / 2, f"gm1 {gm1 * 1e3:.2f} mS for fu {FU_HZ / 1e6:.0f} MHz"),
        Device("M5", "pmos", w5, PMOS_UNIT[1], ng5, I5, "tail at PMOS unit density"),
        Device("M3/M4 fixed", "nmos", w3, NMOS_UNIT[1], ng3, i_fixed, "40% of I5/2 at NMOS unit density"),
        Device("M3/M4 cmfb", "nmos", w3c, NMOS_UNIT[1], ng3c, i_cmfb, "CMFB share at NMOS unit density"),
        Device("M6", "nmos", w6, L_M6, ng6, I7, f"Vdsat6 for Vout,min - 40 mV at {swing_corner}"),
        Device("M7", "pmos", w7, PMOS_UNIT[1], ng7, I7, "slew rule, PMOS unit density less CLM"),
    ]
    design = {"rc_width_um": round(rppd_width(rc, RC_LENGTH_UM), 2), "cc_side_um": round(cmim_side(CC), 2),
              "gm1_target": gm1, "gm6_min": gm6_min, "gm6": gm6, "rc": rc, "wc": wc, "cgd6": cgd6,
              "i7_min": i7_min, "devices": devices, "corners": corners}
    return design


def device_point(table, device, corner):
    fit = lookup(table, device.kind, corner, device.length_um)
    ic = inversion_factor(device.current, device.width_um, device.length_um, fit.ispec_a)
    gm = gm_from_inversion(device.current, ic, fit.n, fit.ut)
    return ic, gm, fit


def corner_figures(table, design, corner):
    devices = {device.name: device for device in design["devices"]}
    _, gm1, pair = device_point(table, devices["M1/M2"], corner)
    _, gm6, m6 = device_point(table, devices["M6"], corner)
    load = lookup(table, "nmos", corner, NMOS_UNIT[1])
    m7 = lookup(table, "pmos", corner, PMOS_UNIT[1])

    # Output resistances from the fitted Early voltages
    r1 = 1 / (I5 / 2 / pair.va_v + I5 / 2 / load.va_v)
    ro2 = 1 / (I7 / m6.va_v + I7 / m7.va_v)

    res = PASSIVE_CORNER[corner] * (1 + RPPD_TC * (CORNER_TEMP[corner] - 27.0))
    cap = PASSIVE_CORNER[corner]
    rf, cf, cm = RF * res, CF * cap, CC * cap + design["cgd6"]
    rc = design["rc"] * res
    wc = crossover(gm1 / cm, BETA_HF)

    zin = input_impedance(5e6, gm1, gm6, cm, rc, rf, cf, RS, CL, r1, ro2)
    loops = {f: loop_gain(f, gm1, gm6, cm, rc, rf, cf, RS, CS, CL, r1, ro2) for f in (0.8e6, 1.4e6)}
    return {"gm1": gm1, "gm6": gm6, "fu": gm1 / cm / (2 * math.pi), "pm": phase_margin(wc, gm6, CL),
            "zin": abs(zin), "loop": {f: abs(value) for f, value in loops.items()},
            "a1": gm1 * r1, "a2_dc": gm6 * parallel(rf + RS, ro2), "rf": rf}


def report(table, design):
    corners = design["corners"]
    print(f"gm1 target {design['gm1_target'] * 1e3:.3f} mS (fu {FU_HZ / 1e6:.0f} MHz with Cc + Cgd6 "
          f"{MILLER_TARGET * 1e12:.2f} pF), wc/2pi {design['wc'] / 2 / math.pi / 1e6:.1f} MHz")
    print(f"Cc {CC * 1e12:.2f} pF, Cgd6 {design['cgd6'] * 1e12:.3f} pF from W6")
    print(f"gm6 minimum for {PHASE_MARGIN_DEG:.0f} deg {design['gm6_min'] * 1e3:.2f} mS, "
          f"as sized {design['gm6'] * 1e3:.2f} mS at tt, Rc = 1/gm6 = {design['rc']:.1f} Ohm")
    print(f"Rc rppd w={design['rc_width_um']}u l={RC_LENGTH_UM}u, Cc cmim {design['cc_side_um']}u square")
    print(f"slew rule I7 >= {design['i7_min'] * 1e3:.3f} mA, I7 = {I7 * 1e3:.3f} mA")
    print()

    header = f"{'device':12s} {'W um':>8s} {'L um':>5s} {'ng':>4s} {'I uA':>7s}"
    for corner in corners:
        header += f" {'IC ' + corner:>12s} {'gm mS':>7s}"
    print(header)
    for device in design["devices"]:
        line = (f"{device.name:12s} {device.width_um:8.2f} {device.length_um:5.2f} {device.ng:4d} "
                f"{device.current * 1e6:7.1f}")
        for corner in corners:
            ic, gm, _ = device_point(table, device, corner)
            line += f" {ic:12.2f} {gm * 1e3:7.2f}"
        print(f"{line}  {device.reason}")
    print()

    m6 = next(device for device in design["devices"] if device.name == "M6")
    print(f"{'corner':8s} {'gm1 mS':>7s} {'fu MHz':>7s} {'gm6 mS':>7s} {'PM deg':>7s} {'Vdsat6':>7s} "
          f"{'limit':>6s} {'A1':>6s} {'A2':>6s} {'Zin 5M':>7s} {'|T| 0.8M':>9s} {'|T| 1.4M':>9s}")
    for corner in corners:
        figures = corner_figures(table, design, corner)
        ic6, _, fit6 = device_point(table, m6, corner)
        print(f"{corner:8s} {figures['gm1'] * 1e3:7.3f} {figures['fu'] / 1e6:7.1f} "
              f"{figures['gm6'] * 1e3:7.2f} {figures['pm']:7.1f} {saturation_voltage(ic6, fit6.ut):7.3f} "
              f"{output_low(corner) - SWING_MARGIN:6.3f} {figures['a1']:6.1f} {figures['a2_dc']:6.1f} "
              f"{figures['zin']:7.1f} {figures['loop'][0.8e6]:9.1f} {figures['loop'][1.4e6]:9.1f}")


def main():
    table = load_devices(DEVICE_TABLE)
    design = size(table)
    report(table, design)


if __name__ == "__main__":
    main()
