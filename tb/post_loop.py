"""Phase margins of the loop bench's double injection, and overshoot of its steps."""

import os
import sys

sys.path.insert(0, os.path.dirname(__file__))
import measure  # noqa: E402

# the deck's steps
CM_STEP = (100e-9, 590e-9)
DM_STEP = (600e-9, 1.1e-6)


def ratio(folder, name):
    freq, real, _, imag = measure.read_columns(os.path.join(folder, name), 4)
    return freq, real + 1j * imag


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    for mode in ("dm", "cm"):
        freq, voltage = ratio(folder, f"loop_{mode}_voltage.txt")
        check, current = ratio(folder, f"loop_{mode}_current.txt")
        if len(check) != len(freq) or abs(check - freq).max() > 1e-6 * freq.max():
            raise SystemExit(f"post_loop: {mode} voltage and current runs have different frequencies")
        try:
            crossover, margin = measure.phase_margin(freq, measure.double_injection(voltage, current))
            _, voltage_margin = measure.phase_margin(freq, voltage)
        except measure.MeasureError as error:
            raise SystemExit(f"post_loop: {mode} loop: {error}") from None
        print(f"{mode}_crossover_mhz = {crossover / 1e6:.4g}")
        print(f"{mode}_pm_deg = {margin:.4g}")
        print(f"{mode}_pm_voltage_only_deg = {voltage_margin:.4g}")

    time, cm, _, dm = measure.read_columns(os.path.join(folder, "loop_steps.txt"), 4)
    print(f"cm_step_overshoot_pct = {measure.step_overshoot(time, cm, *CM_STEP):.3g}")
    print(f"dm_step_overshoot_pct = {measure.step_overshoot(time, dm, *DM_STEP):.3g}")


if __name__ == "__main__":
    main()
