"""Wake-up figures of both channels from one start of the pair wake bench."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(__file__))
import measure  # noqa: E402
import post_wake  # noqa: E402

CHANNELS = ("i", "q")
COLUMNS = ("out_diff_i", "out_cm_i", "out_diff_q", "out_cm_q", "ready", "hold", "preset", "pd_a", "supply",
           "pbias_vsg_i", "pbias_vsg_q", "nbias", "vcm", "force")
CONTROLS = ("hold", "preset", "pd_a")


def channel_wave(wave, channel):
    """One channel's waveforms under the names that post_wake reads."""
    view = {name: wave[name] for name in ("ready", "hold", "nbias", "vcm", "force")}
    view["out_diff"] = wave[f"out_diff_{channel}"]
    view["pbias_vsg"] = wave[f"pbias_vsg_{channel}"]
    return view


def slowest_edge(time, value, vdd, start):
    """Longest 10-90% transition time of the edges that cross VDD/2 after `start`."""
    time = np.asarray(time, float)
    value = np.asarray(value, float) / vdd
    high = value > 0.5
    crossings = np.nonzero((high[1:] != high[:-1]) & (time[1:] > start))[0]
    if not crossings.size:
        raise measure.MeasureError(f"no transition after {start:.4g} s")
    longest = 0.0
    for k in crossings:
        swing = value if high[k + 1] else 1 - value
        below = np.nonzero(swing[: k + 1] < 0.1)[0]
        if not below.size:
            raise measure.MeasureError(f"edge at {time[k]:.4g} s starts above 10%")
        origin = time[below[-1]]
        ten = measure.rise_time(time, swing, 0.1, origin)
        ninety = measure.rise_time(time, swing, 0.9, origin)
        longest = max(longest, ninety - ten)
    return longest


def report(time, wave, vdd, references):
    """Printed figures by name, in the rows' units. Supply currents only for the start from power-down."""
    channels = {channel: post_wake.start_figures(time, channel_wave(wave, channel), vdd, references[channel])
                for channel in CHANNELS}
    shared = channels[CHANNELS[0]]
    settle = max(figures["settle"] for figures in channels.values())
    lines = {f"pbias_{channel}": channels[channel]["pbias_vsg_settle"] for channel in CHANNELS}
    lines |= {line: shared[f"{line}_settle"] for line in ("nbias", "vcm")}

    printed = {f"reference_{channel}_kohm": abs(references[channel]) / post_wake.INPUT_DC / 1e3 for channel in CHANNELS}
    printed["hold_end_ns"] = shared["hold_end"] * 1e9
    printed |= {f"{line}_ns": seconds * 1e9 for line, seconds in lines.items()}
    for name in CONTROLS:
        printed[f"{name}_edge_ns"] = slowest_edge(time, wave[name], vdd, post_wake.RELEASE) * 1e9
    if not post_wake.from_rails(time, wave):
        idle = (post_wake.RELEASE - post_wake.IDLE_WINDOW, post_wake.RELEASE)
        printed["idd_pd_ua"] = measure.mean(time, wave["supply"], *idle) * 1e6
        printed["idd_active_ma"] = measure.mean(time, wave["supply"], post_wake.TONE_START, post_wake.TONE_STOP) * 1e3
    printed["bias_ns"] = max(lines.values()) * 1e9
    printed |= {f"settle_{channel}_ns": channels[channel]["settle"] * 1e9 for channel in CHANNELS}
    printed["settle_ns"] = settle * 1e9
    printed["ready_ns"] = shared["ready"] * 1e9
    printed["ready_margin_ns"] = (shared["ready"] - settle) * 1e9
    for channel in CHANNELS:
        printed[f"zt_{channel}_kohm"] = channels[channel]["zt"]
        cm = measure.mean(time, wave[f"out_cm_{channel}"], post_wake.TONE_START, post_wake.TONE_STOP)
        printed[f"out_cm_{channel}_v"] = cm
    return printed


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    if "SIGNOFF_VDD" not in os.environ:
        raise SystemExit("post_pair_wake: SIGNOFF_VDD is not set")
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        data = measure.read_columns(os.path.join(folder, "pair_wake_reference.txt"), 4, least=1)
        references = {"i": data[1][0], "q": data[3][0]}
        time, wave = post_wake.load(os.path.join(folder, "pair_wake_start.txt"), COLUMNS)
        printed = report(time, wave, vdd, references)
    except measure.MeasureError as error:
        raise SystemExit(f"post_pair_wake: {error}") from None
    for name, value in printed.items():
        print(f"{name} = {value:.5g}")


if __name__ == "__main__":
    main()
