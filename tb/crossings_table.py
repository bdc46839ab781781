"""Writes doc/crossings.rst from the values.csv of a `make crossings` run."""

import csv
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = ("signoff/alma_tia.limits.toml", "signoff/alma_tia.toml")


# the crossing corners that tb/crossings.toml adds, with a label each
def crossing_corners():
    with open(ROOT / "tb/crossings.toml", "rb") as stream:
        corners = tomllib.load(stream).get("corner", [])
    return {corner["name"]: f"{corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C, {corner['res']}"
            for corner in corners}


CROSSINGS = crossing_corners()


def drawn_cells():
    with open(ROOT / "signoff/alma_tia.toml", "rb") as stream:
        return sorted(cell["name"] for cell in tomllib.load(stream).get("cell", []) if cell.get("layout"))


def limits():
    rows = {}
    for name in CONFIGS:
        with open(ROOT / name, "rb") as stream:
            for row in tomllib.load(stream).get("spec", []):
                rows[row["name"]] = row
    return rows


def read_values(path, rows):
    """Figures by (row, GAIN step) and crossing. A run at a step counts only for the rows set at that step."""
    values = {}
    with open(path, newline="") as stream:
        for record in csv.DictReader(stream):
            corner, _, setting = record["where"].partition(" gain=")
            if corner not in CROSSINGS:
                raise SystemExit(f"crossings_table: {path}: {record['where']} is not a crossing")
            gain = int(float(setting)) if setting else 0
            steps = rows[record["row"]].get("at", {}).get("gain", [0])
            if gain not in (steps if isinstance(steps, list) else [steps]):
                continue
            values.setdefault((record["row"], gain), {})[corner] = (float(record["value"]), record["netlist"])
    if not values:
        raise SystemExit(f"crossings_table: {path} holds no figures")
    return values


def bound(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return " and ".join(parts)


def held(row, value):
    return row.get("min", -float("inf")) <= value <= row.get("max", float("inf"))


def table(values, rows, commit, drawn):
    netlists = sorted({netlist for figures in values.values() for _, netlist in figures.values()})
    if drawn:
        source = f"with {' and '.join(drawn)} extracted from the drawn core and the other leaves as schematics"
    else:
        source = "on the schematics"
    lines = [
        "Crossing runs",
        "=============",
        "",
        "The block benches ac, loop, noise, im3 and recover were run once at the crossings",
        "of the specification's ranges with `make crossings` on commit " + commit + ",",
        "and ac, loop, noise and im3 again at GAIN 01, 10 and 11 for the step rows,",
        f"{source} (signoff tags the run {', '.join(netlists)}).",
        "This file is written by ``tb/crossings_table.py`` from that run; a figure",
        "outside its limit is marked missed. The four sign-off corners are not",
        "repeated here.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - row",
        "     - limit",
    ]
    lines += [f"     - {name} ({label})" for name, label in CROSSINGS.items()]
    for (name, gain), figures in values.items():
        row = rows[name]
        lines.append(f"   * - {name}" + (f", GAIN {gain:02b}" if "at" in row else ""))
        lines.append(f"     - {bound(row)} {row.get('unit', '')}".rstrip())
        for corner in CROSSINGS:
            if corner not in figures:
                lines.append("     - not run")
                continue
            value, _ = figures[corner]
            lines.append(f"     - {value:.4g}" + ("" if held(row, value) else " (missed)"))
    return "\n".join(lines) + "\n"


def main():
    if len(sys.argv) < 2:
        raise SystemExit("usage: crossings_table.py VALUES_CSV [VALUES_CSV ...]")
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True, check=True).stdout.strip()
    rows = limits()
    values = {}
    for path in sys.argv[1:]:
        values.update(read_values(path, rows))
    sys.stdout.write(table(values, rows, commit, drawn_cells()))


if __name__ == "__main__":
    main()
