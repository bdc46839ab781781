"""Datasheet curves from the tt runs of `make typical`, or of the sign-off run folder given;
a second folder, the I/Q pair's, adds its image-rejection plot."""

import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tb"))
import measure  # noqa: E402
import post_wake  # noqa: E402

RUNS = Path(sys.argv[1] if len(sys.argv) > 1 else "build/typical/spec")
PAIR_RUNS = Path(sys.argv[2]) if len(sys.argv) > 2 else None
OUT = Path(__file__).resolve().parent


def transimpedance_plot():
    freq, zt, _, zin = measure.read_columns(RUNS / "ac/tt/ac_curves.txt", 4)
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    axis.loglog(freq, zt, label="transimpedance")
    axis.loglog(freq, zin, label="input impedance")
    axis.axvline(1e6, color="grey", linewidth=0.5)
    axis.axvline(5e6, color="grey", linewidth=0.5)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("Ohm, differential")
    axis.set_title("ALMA-TIA at tt, core extracted")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(OUT / "impedance_tt.png")


def steps_plot():
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    for gain in range(4):
        run = RUNS / ("ac/tt" if gain == 0 else f"ac/tt_gain_{gain}")
        freq, zt, _, _ = measure.read_columns(run / "ac_curves.txt", 4)
        axis.loglog(freq, zt, label=f"GAIN {gain:02b}")
    axis.axvline(1e6, color="grey", linewidth=0.5)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("transimpedance (Ohm)")
    axis.set_title("Transimpedance at the four steps, tt, core extracted")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(OUT / "steps_tt.png")


def gain_change_plot():
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    for direction, label in (("up", "00 to 11"), ("down", "11 to 00")):
        time, out_diff, _, out_cm = measure.read_columns(RUNS / f"gain_change/tt/gain_{direction}.txt", 4)
        axis.plot(time * 1e9, out_diff, label=f"OUTP - OUTN, {label}")
        axis.plot(time * 1e9, out_cm, linestyle="--", label=f"common mode, {label}")
    axis.axvline(100, color="grey", linewidth=0.5)
    axis.set_xlabel("time (ns), step lines move at 100 ns")
    axis.set_ylabel("V")
    axis.set_title("GAIN change with 40 uA in, tt, core extracted")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(OUT / "gain_change_tt.png")


def wake_plot():
    time, wave = post_wake.load(RUNS / "wake/tt/wake_start.txt")
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    axis.plot(time * 1e9, wave["out_diff"], label="OUTP - OUTN")
    axis.plot(time * 1e9, wave["out_cm"], label="output common mode")
    axis.plot(time * 1e9, wave["ready"] / 4, label="READY / 4")
    axis.axvline(post_wake.RELEASE * 1e9, color="grey", linewidth=0.5)
    axis.set_xlabel(f"time (ns), PD falls at {post_wake.RELEASE * 1e9:.0f} ns")
    axis.set_ylabel("V")
    axis.set_title("Wake-up with 40 uA in, then a 20 uA tone, tt")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(OUT / "wake_tt.png")


def im3_spectrum_plot():
    time, value = measure.read_columns(RUNS / "im3/tt/im3.txt", 2)
    # 5 us holds whole periods of both tones, so a rectangular window leaks nothing
    grid, samples = measure.uniform(time, value, 2e-6, 7e-6, 8192)
    spectrum = 2 * np.abs(np.fft.rfft(samples)) / len(samples)
    freq = np.fft.rfftfreq(len(samples), grid[1] - grid[0])
    shown = freq <= 4e6
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    # one line per 200 kHz bin, since a joined curve would hide the bins
    level = 20 * np.log10(np.maximum(spectrum[shown], 1e-12) / 0.2)
    axis.vlines(freq[shown] / 1e6, -140, level, linewidth=2)
    axis.plot(freq[shown] / 1e6, level, "o", markersize=3)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("dB relative to 200 mV")
    axis.set_ylim(-140, 10)
    axis.set_title("Two tones at 1.0 and 1.2 MHz, tt, core extracted")
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(OUT / "im3_spectrum_tt.png")


def noise_plot():
    freq, current, _, voltage = measure.read_columns(RUNS / "noise/tt/noise_curves.txt", 4)
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    axis.loglog(freq, current * 1e12, label="input-referred (pA/rtHz)")
    axis.loglog(freq, voltage * 1e9, label="differential output (nV/rtHz)")
    axis.axvline(1e6, color="grey", linewidth=0.5)
    axis.set_xlabel("frequency (Hz)")
    axis.set_title("Noise density from .noise, tt, core extracted")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(OUT / "noise_tt.png")


def irr_plot():
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    for gain in range(4):
        runs = sorted(PAIR_RUNS.glob(f"pair_ac/tt_gain_{gain}_sample_*"))
        if len(runs) != 30:
            raise SystemExit(f"plots: {len(runs)} mismatch samples of pair_ac at GAIN {gain:02b}, not 30")
        points = []
        for run in runs:
            figures = dict(line.split(" = ") for line in (run / "post.log").read_text().splitlines() if " = " in line)
            points.append((float(figures["phase_diff_deg"]), float(figures["gain_error_pct"])))
        phase, error = np.array(points).T
        axis.plot(phase, error, "o", markersize=3, label=f"GAIN {gain:02b}")

    # the 40 dB contour: small errors give IRR = 4 / (epsilon^2 + p^2)
    angle = np.linspace(0, 2 * np.pi, 200)
    radius = 2 * 10 ** (-40 / 20)
    axis.plot(np.degrees(radius * np.sin(angle)), 100 * radius * np.cos(angle), color="grey",
              linewidth=0.8, label="IRR 40 dB")
    axis.set_xlabel("phase difference Q against I (deg)")
    axis.set_ylabel("gain error |Zq/Zi| - 1 (%)")
    axis.set_title("I/Q mismatch at 1 MHz, 30 samples a step, tt")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7, loc="upper right")
    figure.tight_layout()
    figure.savefig(OUT / "pair_irr_tt.png")


if __name__ == "__main__":
    transimpedance_plot()
    steps_plot()
    gain_change_plot()
    wake_plot()
    im3_spectrum_plot()
    noise_plot()
    if PAIR_RUNS:
        irr_plot()
