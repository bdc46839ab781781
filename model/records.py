#!/usr/bin/env python3
"""Records made from fresh model fits, too long for CI: blockers at tt and dynamic range at every corner and step."""

import argparse
import datetime
import json
import os
import subprocess
import sys
from pathlib import Path

# numpy's BLAS on one thread, since the benches share the machine's cores
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bench  # noqa: E402
import tia  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/alma_tia.toml"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]

# blocker grid: frequencies keep every third-order blocker product off the
# wanted tones and off their IM3 products (fb - fa - fb' must not land in 0.8 to 1.4 MHz)
BLOCKER_FREQS = [2e6, 2.5e6, 4e6, 5e6, 7e6, 10e6, 14e6, 20e6, 30e6, 40e6, 50e6]
BLOCKER_CURRENTS = [10e-6, 14e-6, 20e-6, 28e-6, 40e-6, 56e-6, 80e-6, 113e-6, 160e-6]
COMPRESSION_LIMIT = 1.0


class RecordError(RuntimeError):
    pass


def provenance():
    def git(*args):
        return subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
    try:
        commit = git("rev-parse", "--short", "HEAD")
        changed = bool(git("status", "--porcelain", "--untracked-files=no"))
    except (OSError, subprocess.CalledProcessError) as error:
        raise RecordError(f"git can't name the commit ({error})") from None
    when = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    return f"commit {commit}{' with uncommitted changes' if changed else ''}, run {when}"


def fresh_fits(corners, out):
    """Runs the model bench at `corners` through signoff and reads each fit; a failed corner gives its reason."""
    command = ["signoff", "sim", CONFIG, "model", "--corner", ",".join(corners), "-j", "2", "--out", str(out)]
    print("$", " ".join(command), flush=True)
    subprocess.run(command, cwd=ROOT)
    fits = {}
    for corner in corners:
        folder = ROOT / out / "spec" / "model" / corner
        try:
            fits[corner] = json.loads((folder / "model_fit.json").read_text())
        except (OSError, ValueError):
            log = folder / "command.log"
            last = log.read_text().strip().splitlines()[-1:] if log.is_file() else ["no log"]
            fits[corner] = f"no fit ({last[0] if last else 'empty log'})"
    return fits


def table(header, rows):
    """A reST simple table."""
    cells = [[str(cell) for cell in row] for row in [header] + rows]
    widths = [max(len(row[k]) for row in cells) for k in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(row):
        return "  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()
    return "\n".join([rule, line(cells[0]), rule] + [line(row) for row in cells[1:]] + [rule]) + "\n"


# Blockers
def blocker_point(core, freq, current):
    try:
        change, im3, share, pair = tia.with_blocker(core, bench.LOW, bench.HIGH, bench.AMPLITUDE, freq, current)
    except tia.ModelError:
        return None
    if share > tia.VALID_SHARE or pair > 1:
        return None
    return change, im3


def blockers(args):
    fits = fresh_fits(["tt"], args.out)
    if isinstance(fits["tt"], str):
        raise RecordError(f"tt: {fits['tt']}")
    core = tia.Core.from_dict(fits["tt"]["steps"]["0"])
    figures = fits["tt"]["figures"]
    wanted = tia.tone_currents(core, [bench.LOW], bench.AMPLITUDE)[0]

    compression_rows, im3_rows, curves = [], [], {}
    for freq in BLOCKER_FREQS:
        compression_row, im3_row = [f"{freq / 1e6:g}"], [f"{freq / 1e6:g}"]
        for current in BLOCKER_CURRENTS:
            point = blocker_point(core, freq, current)
            if point is None:
                compression_row.append("outside")
                im3_row.append("outside")
                continue
            change, im3 = point
            curves.setdefault(current, []).append((freq, change, im3))
            compression_row.append(f"{change:.4f}" + (" fails" if abs(change) > COMPRESSION_LIMIT else ""))
            im3_row.append(f"{im3:.1f}" + (" fails" if im3 > bench.IM3_LIMIT else ""))
        compression_rows.append(compression_row)
        im3_rows.append(im3_row)
    header = ["MHz"] + [f"{c * 1e6:g} uA" for c in BLOCKER_CURRENTS]
    inside = [point for points in curves.values() for point in points]
    largest_change = max(abs(change) for _, change, _ in inside)
    largest_rise = max(im3 for _, _, im3 in inside) - figures["im3_model_dbc"]

    text = f"""Blocker record
==============

Made by ``make blockers`` on {provenance()}, from a fresh fit of the
model at tt (``{args.out}/spec/model/tt``). The fit's own two-tone check there
gave {figures['im3_model_dbc']:.2f} dBc against {figures['im3_transistor_dbc']:.2f} dBc on transistors.

The specification's two-tone test runs with one more tone, the blocker, at the
mixer's output. The wanted tones are 1.0 and 1.2 MHz at 200 mV peak
differential each ({wanted * 1e6:.1f} uA each at the input). Blocker levels are
peak differential input currents. The first table gives the change of the
wanted tones' gain caused by the blocker (the worse tone, dB, negative for
compression), the second the in-band IM3 at 0.8 and 1.4 MHz against the wanted
tones (dBc), both at GAIN 00. A point is marked "fails" past 1 dB of gain
change or past -60 dBc, and "outside" where the blocker takes an output below
VSS or the pair's input beyond 10 mV peak per half, where the model no longer
holds (model notes, section Limits).

The wanted tones alone take an output stage to
{figures['stage_swing_pct']:.0f}% of its swept range, whose 90% is VSS. Inside
the model a blocker moves the wanted gain by {largest_change:.2g} dB and the
in-band IM3 by {largest_rise:.1f} dB at most.

Gain change of the wanted tones (dB):

{table(header, compression_rows)}
In-band IM3 (dBc):

{table(header, im3_rows)}
.. image:: blockers.png
"""
    (ROOT / "doc" / "blockers.rst").write_text(text)
    plot_blockers(curves, ROOT / "doc" / "blockers.png")
    print(text)
    return 0


def plot_blockers(curves, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (left, right) = plt.subplots(1, 2, figsize=(7, 2.8), dpi=80)
    for current, points in sorted(curves.items()):
        freq, change, im3 = np.array(points).T
        label = f"{current * 1e6:g} uA"
        left.semilogx(freq / 1e6, change, marker=".", label=label)
        right.semilogx(freq / 1e6, im3, marker=".", label=label)
    left.axhline(-COMPRESSION_LIMIT, color="grey", linestyle=":")
    right.axhline(bench.IM3_LIMIT, color="grey", linestyle=":")
    left.set_xlabel("blocker (MHz)")
    left.set_ylabel("wanted gain change (dB)")
    right.set_xlabel("blocker (MHz)")
    right.set_ylabel("in-band IM3 (dBc)")
    right.legend(fontsize=6, loc="upper right", ncol=3)
    for axis in (left, right):
        axis.set_xticks([2, 5, 10, 20, 50], ["2", "5", "10", "20", "50"])
        axis.minorticks_off()
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)


# Dynamic range
LEVELS = np.linspace(0.2, 0.42, 23)


def im3_curve(core):
    """The model's two-tone IM3 against the tone level, up to where the model stops taking the level."""
    points = []
    for level in LEVELS:
        try:
            points.append((level, tia.im3(core, bench.LOW, bench.HIGH, level)[0]))
        except tia.ModelError:
            break
    return np.array(points)


def dynamic_range(args):
    fits = fresh_fits(CORNERS, args.out)
    rows, checks, failed, curves = [], [], [], {}
    for corner in CORNERS:
        record = fits[corner]
        if isinstance(record, str):
            rows.append([corner, "", record] + [""] * 4)
            failed.append(corner)
            continue
        values = record["figures"]
        for step in bench.STEPS:
            suffix = f"_gain{step}" if step else ""
            rows.append([
                corner if step == 0 else "",
                f"{step:02b}",
                f"{values[f'dr_tone{suffix}_mv']:.0f}",
                f"{values[f'out_noise_band{suffix}_uv']:.1f}",
                f"{values[f'in_1m{suffix}_parthz']:.2f}",
                f"{values[f'dr{suffix}_db']:.1f}" + ("" if step or values["dr_db"] >= 64 else " under 64"),
                f"{values[f'im3_model{suffix}_dbc']:.1f} / {values[f'im3_transistor{suffix}_dbc']:.1f}",
            ])
        checks.append([corner, f"{values['dr_tone_mv']:.1f}", f"{values['dr_im3_dbc']:.2f}",
                       f"{values['dr_im3_transistor_dbc']:.2f}", f"{values['dr_im3_error_db']:.2f}",
                       f"{values['dr_stage_swing_pct']:.0f}", f"{values['dr_out_cm_shift_mv']:.2f}"])
        if corner == "tt":
            curves = {step: im3_curve(tia.Core.from_dict(record["steps"][str(step)])) for step in bench.STEPS}
            curves["check"] = (values["dr_tone_mv"] / 1e3, values["dr_im3_transistor_dbc"])
            curves["transistor"] = [(bench.AMPLITUDE, values["im3_transistor_dbc" if step == 0 else
                                                              f"im3_transistor_gain{step}_dbc"]) for step in bench.STEPS]
    header = ["corner", "GAIN", "tone (mV)", "noise (uV rms)", "in at 1 MHz (pA/rtHz)", "DR (dB)",
              "IM3 at 200 mV, model / transistors (dBc)"]
    check_header = ["corner", "tone (mV)", "model (dBc)", "transistors (dBc)", "difference (dB)",
                    "output stage swing (%)", "output CM shift (mV)"]

    text = f"""Dynamic-range record
====================

Made by ``make dynamic-range`` on {provenance()}, from fresh fits of the model
at every corner (``{args.out}/spec/model/CORNER``).

At each corner and gain step the model finds the tone level (peak
differential, each of two tones at 1.0 and 1.2 MHz) at which its two-tone
IM3 reaches -60 dBc. One tone at that level is held against the differential
output noise integrated from 0.1 to 2.1 MHz (DR). Noise is the model's: the
input-referred density fitted to that step's .noise run (white current, OTA
voltage noise with its flicker corner) times the step's transimpedance. The
specification holds GAIN 00 at the typical corner to at least 64 dB.

{table(header, rows)}
The level at GAIN 00 is checked with a transistor two-tone at that level in
the same run. The output stage's swing is its largest excursion as a share of
its swept range, of which 90% is VSS.

{table(check_header, checks)}
From GAIN 00 to 10 the level is where the output nears VSS at the negative
peaks and M6 enters triode. At GAIN 11 the level is lower: the 320 Ohm
networks ask each output stage for about 1 mA at the positive peaks, close to
M6's bias, so M6 nears cut-off first. Either way IM3 climbs about 1 dB for
each 1% of level there at tt.

.. image:: dynamic_range.png
"""
    (ROOT / "doc" / "dynamic_range.rst").write_text(text)
    if curves:
        plot_dynamic_range(curves, fits, ROOT / "doc" / "dynamic_range.png")
    print(text)
    if failed:
        print(f"no fit at {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


def plot_dynamic_range(curves, fits, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (left, right) = plt.subplots(1, 2, figsize=(7, 2.8), dpi=80)
    for step in bench.STEPS:
        points = curves[step]
        if len(points):
            line, = left.plot(points[:, 0] * 1e3, points[:, 1], label=f"GAIN {step:02b}")
            left.plot(curves["transistor"][step][0] * 1e3, curves["transistor"][step][1], "o",
                      color=line.get_color(), markersize=3)
    left.plot(curves["check"][0] * 1e3, curves["check"][1], "x", color="black", label="transistors")
    left.axhline(bench.IM3_LIMIT, color="grey", linestyle=":")
    left.set_xlabel("tone, peak differential (mV)")
    left.set_ylabel("two-tone IM3 at tt (dBc)")
    left.legend(fontsize=6)
    for corner, record in fits.items():
        if isinstance(record, str):
            continue
        values = record["figures"]
        dr = [values["dr_db"]] + [values[f"dr_gain{step}_db"] for step in bench.STEPS[1:]]
        right.plot(bench.STEPS, dr, marker=".", label=corner)
    right.axhline(64, color="grey", linestyle=":")
    right.set_xticks(bench.STEPS, [f"{step:02b}" for step in bench.STEPS])
    right.set_xlabel("GAIN")
    right.set_ylabel("dynamic range (dB)")
    right.legend(fontsize=6)
    for axis in (left, right):
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", choices=["blockers", "dynamic-range"])
    parser.add_argument("--out", default=None, help="signoff's run folder, relative to the project")
    args = parser.parse_args()
    args.out = args.out or f"build/records/{args.record}"
    try:
        status = blockers(args) if args.record == "blockers" else dynamic_range(args)
    except (RecordError, tia.ModelError) as error:
        raise SystemExit(f"records: {error}") from None
    raise SystemExit(status)


if __name__ == "__main__":
    main()
