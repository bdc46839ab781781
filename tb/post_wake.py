"""Wake-up figures from one start of the wake bench."""

import os
import sys

sys.path.insert(0, os.path.dirname(__file__))
import measure  # noqa: E402

# the deck's timeline
RELEASE = 100e-9
TONE_START = 925e-9
TONE_STOP = 1.925e-6
IDLE_WINDOW = 50e-9
INPUT_DC = 40e-6
TONE = 20e-6

COLUMNS = ("out_diff", "out_cm", "ready", "hold", "supply", "pbias_vsg", "nbias", "vcm", "force")
BIAS_LINES = ("pbias_vsg", "nbias", "vcm")


def load(path, columns=COLUMNS):
    data = measure.read_columns(path, 2 * len(columns))
    time = data[0]
    return time, {name: data[2 * k + 1] for k, name in enumerate(columns)}


def from_rails(time, wave):
    """True where the forcing switches held the outputs and inputs at VDD until the release."""
    level = wave["force"][time < RELEASE]
    if not level.size:
        raise measure.MeasureError("no samples before the release")
    if level.min() > 0.99 and level.max() < 1.01:
        return True
    if level.min() > -0.01 and level.max() < 0.01:
        return False
    raise measure.MeasureError(f"forcing control between {level.min():.3g} and {level.max():.3g} before the release, neither 0 nor 1")


def start_figures(time, wave, vdd, reference):
    """Figures of one start. Bias lines count until the hold ends; the output against the reference core."""
    hold_end = RELEASE + measure.fall_time(time, wave["hold"], vdd / 2, RELEASE)
    figures = {
        "ready": measure.rise_time(time, wave["ready"], vdd / 2, RELEASE),
        "hold_end": hold_end - RELEASE,
        "settle": measure.settle_time(time, wave["out_diff"], reference, 0.01, RELEASE, TONE_START),
        "zt": measure.tone(time, wave["out_diff"], 1e6, TONE_START, TONE_STOP) / TONE / 1e3,
    }
    for line in BIAS_LINES:
        final = measure.mean(time, wave[line], TONE_START - 20e-9, TONE_START)
        figures[f"{line}_settle"] = measure.settle_time(time, wave[line], final, 0.01, RELEASE, hold_end)
    figures["bias"] = max(figures[f"{line}_settle"] for line in BIAS_LINES)
    return figures


def report(time, wave, vdd, reference):
    """Printed figures by name, in the rows' units. Supply currents only for the start from power-down."""
    figures = start_figures(time, wave, vdd, reference)
    printed = {"reference_kohm": abs(reference) / INPUT_DC / 1e3}
    printed |= {f"{key}_ns": figures[key] * 1e9 for key in ("hold_end", *(f"{line}_settle" for line in BIAS_LINES))}
    if not from_rails(time, wave):
        printed["idd_pd_ua"] = measure.mean(time, wave["supply"], RELEASE - IDLE_WINDOW, RELEASE) * 1e6
        printed["idd_active_ma"] = measure.mean(time, wave["supply"], TONE_START, TONE_STOP) * 1e3
    printed["bias_ns"] = figures["bias"] * 1e9
    printed["settle_ns"] = figures["settle"] * 1e9
    printed["ready_ns"] = figures["ready"] * 1e9
    printed["ready_margin_ns"] = (figures["ready"] - figures["settle"]) * 1e9
    printed["zt_kohm"] = figures["zt"]
    return printed


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    if "SIGNOFF_VDD" not in os.environ:
        raise SystemExit("post_wake: SIGNOFF_VDD is not set")
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        reference = measure.read_columns(os.path.join(folder, "wake_reference.txt"), 2, least=1)[1][0]
        time, wave = load(os.path.join(folder, "wake_start.txt"))
        printed = report(time, wave, vdd, reference)
    except measure.MeasureError as error:
        raise SystemExit(f"post_wake: {error}") from None
    for name, value in printed.items():
        print(f"{name} = {value:.5g}")


if __name__ == "__main__":
    main()
