"""Recovery times of the recover bench's two runs."""

import os
import sys

sys.path.insert(0, os.path.dirname(__file__))
import measure  # noqa: E402

# the deck's timeline
FORCE_START = 300e-9
RELEASE = 400e-9
STOP = 1.6e-6


def recovery(path):
    time, out_diff, _, out_cm = measure.read_columns(path, 4)
    before = measure.mean(time, out_diff, FORCE_START - 100e-9, FORCE_START)
    settle = measure.settle_time(time, out_diff, before, 0.01, RELEASE, STOP)
    cm_before = measure.mean(time, out_cm, FORCE_START - 100e-9, FORCE_START)
    cm_after = measure.mean(time, out_cm, STOP - 100e-9, STOP)
    return before, settle, cm_before, cm_after


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    worst = 0.0
    for rail in ("high", "low"):
        before, settle, cm_before, cm_after = recovery(os.path.join(folder, f"recover_{rail}.txt"))
        print(f"{rail}_before_v = {before:.4g}")
        print(f"{rail}_cm_before_v = {cm_before:.4g}")
        print(f"{rail}_cm_end_v = {cm_after:.4g}")
        print(f"{rail}_recover_ns = {settle * 1e9:.4g}")
        worst = max(worst, settle)
    print(f"recover_ns = {worst * 1e9:.4g}")


if __name__ == "__main__":
    main()
