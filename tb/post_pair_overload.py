"""Tone change and recovery of the pair_overload bench, for each channel taking the pulse."""

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(__file__))
import measure  # noqa: E402

# the deck's timeline
PULSE_START = 1.0e-6
PULSE_END = 1.1e-6
STOP = 3.0e-6
TONE = 1e6

# both channels must stay settled for this long before the run ends
SETTLED_AT_END = 200e-9

# the deck's runs, by the channel that takes the pulse: (tone channel's column, pulsed channel's column, file stem)
ROLES = {"i": (3, 1, "overload_tone_q"), "q": (1, 3, "overload_tone_i")}


def overload(folder, pulsed):
    """Tone change (dB, absolute) and recovery time (s) with the pulse into channel `pulsed`."""
    tone_column, pulsed_column, stem = ROLES[pulsed]
    reference = measure.read_columns(os.path.join(folder, f"{stem}_pulse_0.txt"), 4)
    disturbed = measure.read_columns(os.path.join(folder, f"{stem}_pulse_1.txt"), 4)
    time_ref, time = reference[0], disturbed[0]

    # the tone over the pulse and the recovery
    peak_ref = measure.tone(time_ref, reference[tone_column], TONE, PULSE_START, STOP)
    peak = measure.tone(time, disturbed[tone_column], TONE, PULSE_START, STOP)
    if peak_ref <= 0:
        raise measure.MeasureError(f"no tone in {stem}_pulse_0.txt")
    change_db = abs(20 * math.log10(peak / peak_ref))

    # each channel against its own undisturbed waveform, 1% of the tone's peak and of the DC output
    dc = abs(measure.mean(time_ref, reference[pulsed_column], PULSE_START, STOP))
    settle = 0.0
    for column, band in ((tone_column, 0.01 * peak_ref), (pulsed_column, 0.01 * dc)):
        error = disturbed[column] - np.interp(time, time_ref, reference[column])
        settle = max(settle, measure.back_within(time, error, band, PULSE_END, STOP))
    if STOP - PULSE_END - settle < SETTLED_AT_END:
        raise SystemExit(f"post_pair_overload: pulse into {pulsed.upper()}, still outside 1% "
                         f"{settle * 1e9:.0f} ns after the pulse")
    return change_db, settle, peak_ref, dc


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    worst_change = worst_settle = 0.0
    for pulsed in ROLES:
        change_db, settle, peak, dc = overload(folder, pulsed)
        print(f"pulse_{pulsed}_tone_mv = {peak * 1e3:.4g}")
        print(f"pulse_{pulsed}_dc_mv = {dc * 1e3:.4g}")
        print(f"pulse_{pulsed}_tone_change_db = {change_db:.4g}")
        print(f"pulse_{pulsed}_recover_ns = {settle * 1e9:.4g}")
        worst_change = max(worst_change, change_db)
        worst_settle = max(worst_settle, settle)
    print(f"tone_change_db = {worst_change:.4g}")
    print(f"recover_ns = {worst_settle * 1e9:.4g}")


if __name__ == "__main__":
    main()
