"""Settling after a GAIN change, from the gain-change bench's two runs."""

import os
import sys

sys.path.insert(0, os.path.dirname(__file__))
import measure  # noqa: E402

# the deck's timeline
CHANGE = 100e-9
STOP = 700e-9


def settling(folder, direction):
    """Time from the change to the output within 1% of the new step's settled value, and the CM excursion."""
    final = measure.read_columns(os.path.join(folder, f"gain_final_{direction}.txt"), 2, least=1)[1][0]
    time, out_diff, _, out_cm = measure.read_columns(os.path.join(folder, f"gain_{direction}.txt"), 4)
    settle = measure.settle_time(time, out_diff, final, 0.01, CHANGE, STOP)
    if STOP - CHANGE - settle < 100e-9:
        raise SystemExit(f"post_gain_change: {direction} run still moving {settle * 1e9:.0f} ns after the change")
    cm_before = measure.mean(time, out_cm, CHANGE - 50e-9, CHANGE)
    inside = (time >= CHANGE) & (time <= STOP)
    cm_excursion = max(abs(out_cm[inside] - cm_before))
    return final, settle, cm_excursion


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    worst = 0.0
    for direction in ("up", "down"):
        final, settle, cm_excursion = settling(folder, direction)
        print(f"{direction}_final_mv = {final * 1e3:.4g}")
        print(f"{direction}_settle_ns = {settle * 1e9:.4g}")
        print(f"{direction}_cm_excursion_mv = {cm_excursion * 1e3:.4g}")
        worst = max(worst, settle)
    print(f"settle_ns = {worst * 1e9:.4g}")


if __name__ == "__main__":
    main()
