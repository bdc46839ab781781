#!/usr/bin/env python3
"""Results tables of the datasheet and the README, from the values that `signoff run` leaves."""

import argparse
import csv
import os
import re
import sys
import tomllib

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")

# short names for the tables; a row without one stops the script
LABELS = {
    "transimpedance": "transimpedance at 1 MHz",
    "im3": "IM3, tones at 1.0 and 1.2 MHz, 200 mV each",
    "input_impedance": "input impedance at 5 MHz",
    "noise": "input-referred noise at 1 MHz (.noise estimate)",
    "wake_settle": "release to output within 1%",
    "wake_ready": "release to READY, worst PD phase",
    "supply_active": "active supply current",
    "supply_powerdown": "power-down current, clock running",
    "dynamic_range": "dynamic range in 2 MHz (stretch)",
    "output_offset": "output offset sigma, 30 samples (stretch)",
    "dm_phase_margin": "differential loop phase margin",
    "cm_phase_margin": "common-mode loop phase margin",
    "bias_startup": "release to every bias line within 1%",
    "function_typical": "function at tt, transimpedance after wake-up",
    "function": "function at every corner",
    "model_im3": "model IM3 against transistors",
    "sequencer_bench": "sequencer testbench failures",
    "sequencer_reset": "sequencer unknown outputs after PD",
    "sequencer_setup": "sequencer setup slack, slow and fast",
    "sequencer_hold": "sequencer hold slack, slow and fast",
    "sequencer_route": "sequencer routing, DRC and antenna violations",
    "ready_after_settle": "READY after settling, worst PD phase",
    "wake_ready_margin": "release to READY with 10% margin",
    "cm_phase_margin_held": "CM phase margin with 10% margin",
    "cm_sensing_at_swing": "CM sensing at full swing over rest",
    "latch_recovery": "recovery from inputs and outputs forced to a rail",
    "output_cm_mismatch": "output common mode of 30 mismatch samples",
    "model_loop_gain_upper_product": "model loop gain at 1.4 MHz, the upper IM3 product",
    "unity_gain_frequency": "core unity-gain frequency with its loads",
    "gain_step_accuracy": "step from GAIN 00 less 6.02 dB a step, GAIN 01 to 11",
    "input_impedance_steps": "input impedance at 5 MHz, GAIN 01 to 11",
    "dm_phase_margin_steps": "differential loop phase margin, every GAIN step",
    "cm_phase_margin_steps": "common-mode loop phase margin, GAIN 01 to 11",
    "im3_steps": "IM3 at 200 mV a tone, GAIN 01 to 11",
    "noise_step1": "input-referred noise at 1 MHz, GAIN 01",
    "noise_step2": "input-referred noise at 1 MHz, GAIN 10",
    "noise_step3": "input-referred noise at 1 MHz, GAIN 11",
    "gain_change_settle": "GAIN change 00 to 11 and back to output within 1%",
    "model_im3_steps": "model IM3 against transistors, GAIN 01 to 11",
    "model_im3_at_dynamic_range": "model IM3 against transistors at its -60 dBc level",
    "rails_start_settle": "start from the rails: release to output within 1%",
    "rails_start_ready": "start from the rails: release to READY",
    "rails_start_ready_after_settle": "start from the rails: READY after settling",
    "rails_start_bias": "start from the rails: every bias line within 1%",
    "rails_start_function": "start from the rails: transimpedance after wake-up",
    # the I/Q pair
    "pair_image_rejection": "image rejection at 1 MHz, 30 samples, every GAIN step",
    "pair_crosstalk": "crosstalk at 1 MHz, 30 samples",
    "pair_output_cm_i": "output common mode, I",
    "pair_output_cm_q": "output common mode, Q",
    "pair_offset_i": "output offset sigma, I, 30 samples (stretch)",
    "pair_offset_q": "output offset sigma, Q, 30 samples (stretch)",
    "pair_overload_tone_change": "tone change beside an overloaded channel",
    "pair_overload_recovery": "both channels back within 1% after the overload",
    "pair_function_i": "transimpedance after wake-up, I",
    "pair_function_q": "transimpedance after wake-up, Q",
    "pair_settle": "release to both outputs within 1%",
    "pair_ready": "release to READY, worst PD phase",
    "pair_ready_after_settle": "READY after the slower channel settles",
    "pair_bias": "release to every bias line within 1%",
    "pair_supply_active": "active supply current, both channels",
    "pair_supply_powerdown": "power-down current, clock running",
    "pair_rails_start_settle": "start from the rails: release to both outputs within 1%",
    "pair_rails_start_ready": "start from the rails: release to READY",
    "pair_rails_start_ready_after_settle": "start from the rails: READY after the slower channel settles",
    "pair_rails_start_bias": "start from the rails: every bias line within 1%",
    "pair_rails_start_function_i": "start from the rails: transimpedance after wake-up, I",
    "pair_rails_start_function_q": "start from the rails: transimpedance after wake-up, Q",
}

# the step table: figure, bench, unit, and the corners it is run at
STEP_FIGURES = [
    ("transimpedance at 1 MHz", "ac", "zt_kohm", "kOhm", CORNERS),
    ("step from GAIN 00", "ac", "step_db", "dB", CORNERS),
    ("input impedance at 5 MHz", "ac", "zin_ohm", "Ohm", CORNERS),
    ("differential phase margin", "loop", "dm_pm_deg", "deg", CORNERS),
    ("common-mode phase margin", "loop", "cm_pm_deg", "deg", CORNERS),
    ("IM3 at 200 mV a tone", "im3", "im3_dbc", "dBc", CORNERS),
    ("CM sensing at full swing over rest", "im3", "cm_sense_ratio", "", CORNERS),
    ("input-referred noise at 1 MHz", "noise", "in_parthz", "pA/rtHz", ("tt", "ss_hot")),
    ("dynamic range in 2 MHz (model)", "model", "dr_db", "dB", CORNERS),
]
# the model bench prints every step in one run, GAIN 00 under the plain name
ONE_RUN = {"model"}
STEPS = range(4)
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)

# where each figure comes from, by bench
SOURCES = {
    "model": "model",
    "model_loop": "model",
    "sequencer": "RTL",
    "flow": "routed",
    "ota_fu": "extracted",
}
DEFAULT_SOURCE = "extracted core"


class ResultsError(Exception):
    pass


def load_config(path):
    """Rows of a configuration and of every file it includes, each with the corners it is judged at."""
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    rows = []
    include = config.get("include")
    if include:
        rows += load_config(include)
    rows += [dict(row) for row in config.get("spec", [])]
    corners = [corner["name"] for corner in config.get("corner", [])]
    for row in rows:
        if corners and "corners" not in row:
            row["corners"] = corners
    return rows


def load_values(path):
    """Values by row and corner; a sampled row keeps every sample."""
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ResultsError(f"{path}: no row, where and value columns")
        for line in reader:
            match = re.match(r"([a-z_]+)", line["where"] or "")
            if not match or match.group(1) not in CORNERS:
                raise ResultsError(f"{path}: unknown corner in {line['where']!r}")
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise ResultsError(f"{path}: value {line['value']!r} of {line['row']} is no number") from None
            entry = values.setdefault(line["row"], {}).setdefault(match.group(1), [])
            entry.append((line["where"], value))
    return values


def limit_text(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    if "min" in row:
        return f"at least {row['min']:g}"
    if "max" in row:
        return f"at most {row['max']:g}"
    raise ResultsError(f"row {row['name']} has no limit")


def number(value):
    return f"{value:.4g}"


def cell_text(samples):
    if len(samples) == 1:
        return number(samples[0][1])
    numbers = [value for _, value in samples]
    return f"{number(min(numbers))} to {number(max(numbers))}"


def table(rows, values, missing):
    lines = []
    for row in rows:
        name = row["name"]
        if name not in LABELS:
            raise ResultsError(f"row {name} has no label")
        bench = row["figure"].split(".")[0]
        wanted = row.get("corners", CORNERS)
        cells = []
        for corner in CORNERS:
            samples = values.get(name, {}).get(corner)
            if corner not in wanted:
                cells.append("")
            elif samples:
                cells.append(cell_text(samples))
            else:
                cells.append(missing.get(name, "no value"))
        label = LABELS[name] + (" (stretch)" if row.get("stretch") and "stretch" not in LABELS[name] else "")
        lines.append([label, limit_text(row), row.get("unit", ""), *cells,
                      SOURCES.get(bench, DEFAULT_SOURCE), bench])
    return lines


HEADER = ["row", "limit", "unit", *CORNERS, "source", "bench"]


def markdown(lines, header=HEADER):
    out = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    out += ["| " + " | ".join(line) + " |" for line in lines]
    return "\n".join(out)


def restructured(lines, header=HEADER):
    def quoted(cells):
        return ", ".join('"' + cell.replace('"', '""') + '"' for cell in cells)
    out = [".. csv-table::", "   :header: " + quoted(header), ""]
    out += ["   " + quoted(line) for line in lines]
    return "\n".join(out)


def replace_between(path, text, start, end):
    with open(path) as handle:
        content = handle.read()
    if content.count(start) != 1 or content.count(end) != 1:
        raise ResultsError(f"{path}: needs exactly one {start!r} and one {end!r}")
    head, rest = content.split(start)
    _, tail = rest.split(end)
    with open(path, "w") as handle:
        handle.write(head + start + "\n" + text + "\n" + end + tail)


def bench_figures(folder, bench, corner, gain):
    """Every "name = number" line that one run of a bench printed, deck and post script."""
    # a row's own steps name the run folder CORNER_gain_K, a sweep of `signoff sim --at` CORNER_gain_K.0
    names = [corner] if gain == 0 or bench in ONE_RUN else [f"{corner}_gain_{gain}", f"{corner}_gain_{gain}.0"]
    runs = [os.path.join(folder, bench, name) for name in names if os.path.isdir(os.path.join(folder, bench, name))]
    if len(runs) > 1:
        raise ResultsError(f"two runs of {bench} at {corner}, GAIN {gain:02b} in {folder}")
    run = runs[0] if runs else os.path.join(folder, bench, names[0])
    figures = {}
    for log in ("run.log", "post.log", "command.log"):
        path = os.path.join(run, log)
        if os.path.exists(path):
            with open(path, errors="replace") as handle:
                for name, value in FIGURE_LINE.findall(handle.read()):
                    try:
                        figures[name] = float(value)
                    except ValueError:
                        raise ResultsError(f"{path}: {name} = {value!r} is no number") from None
    if not figures:
        raise ResultsError(f"no run of {bench} at {corner}, GAIN {gain:02b} in {folder}")
    return figures


def steps_table(folder):
    """One line for each figure and GAIN step, a cell for each corner, from the run folders of signoff run."""
    lines = []
    for label, bench, name, unit, corners in STEP_FIGURES:
        for gain in STEPS:
            cells = []
            for corner in CORNERS:
                if corner not in corners:
                    cells.append("")
                    continue
                figures = bench_figures(folder, bench, corner, gain)
                printed = name.replace("_db", f"_gain{gain}_db") if bench in ONE_RUN and gain else name
                if printed not in figures:
                    raise ResultsError(f"{bench} at {corner}, GAIN {gain:02b} printed no {printed}")
                cells.append(number(figures[printed]))
            lines.append([label, f"{gain:02b}", unit, *cells])
    return lines


STEP_HEADER = ["figure", "GAIN", "unit", *CORNERS]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", required=True, help="the run that made the values, e.g. a commit")
    parser.add_argument("--values", nargs="+", required=True, help="CONFIG=VALUES.csv pairs")
    parser.add_argument("--readme", help="README to update between its results markers")
    parser.add_argument("--rst", help="reST file to write")
    parser.add_argument("--steps", help="spec folder of the alma_tia run, for the table of GAIN steps")
    parser.add_argument("--pair", help="CONFIG=VALUES.csv of the I/Q pair, for its own table")
    args = parser.parse_args(argv)

    specification, project = [], []
    values = {}
    for pair in args.values:
        config, _, path = pair.partition("=")
        if not path or not os.path.exists(path):
            raise ResultsError(f"no values file in {pair!r}")
        locked = os.path.splitext(config)[0] + ".limits.toml"
        locked_names = {row["name"] for row in load_config(locked)} if os.path.exists(locked) else set()
        for row in load_config(config):
            (specification if row["name"] in locked_names else project).append(row)
        for name, corners in load_values(path).items():
            values.setdefault(name, {}).update(corners)

    pending = {}
    for line in open("signoff/pending"):
        match = re.match(r"\S+:spec:(\S+)\s", line)
        if match:
            pending[match.group(1)] = "pending"

    tables = {"specification": table(specification, values, pending),
              "project": table(project, values, pending)}
    if args.pair:
        config, _, path = args.pair.partition("=")
        if not path or not os.path.exists(path):
            raise ResultsError(f"no values file in {args.pair!r}")
        tables["pair"] = table(load_config(config), load_values(path), pending)
    note = f"Generated by doc/results_table.py from `signoff run` on {args.run}; do not edit by hand."
    if args.readme:
        text = (f"{note}\n\n{markdown(tables['specification'])}\n\n"
                f"The project's own rows, from the same run:\n\n{markdown(tables['project'])}")
        replace_between(args.readme, text, "<!-- results start -->", "<!-- results end -->")
        if "pair" in tables:
            replace_between(args.readme, f"{note}\n\n{markdown(tables['pair'])}",
                            "<!-- pair results start -->", "<!-- pair results end -->")
    if args.steps:
        steps = steps_table(args.steps)
        if args.readme:
            replace_between(args.readme, f"{note}\n\n{markdown(steps, STEP_HEADER)}",
                            "<!-- steps start -->", "<!-- steps end -->")
    if args.rst:
        with open(args.rst, "w") as handle:
            handle.write(f".. {note}\n\nSpecification rows\n~~~~~~~~~~~~~~~~~~\n\n"
                         f"{restructured(tables['specification'])}\n\n"
                         f"Project rows\n~~~~~~~~~~~~\n\n{restructured(tables['project'])}\n")
            if "pair" in tables:
                handle.write(f"\nI/Q pair rows\n~~~~~~~~~~~~~\n\n{restructured(tables['pair'])}\n")
            if args.steps:
                handle.write(f"\nGAIN steps\n~~~~~~~~~~\n\n{restructured(steps, STEP_HEADER)}\n")


if __name__ == "__main__":
    try:
        main()
    except (ResultsError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"results_table: {error}", file=sys.stderr)
        sys.exit(1)
