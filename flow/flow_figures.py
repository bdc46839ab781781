#!/usr/bin/env python3
"""Slack and violation figures of the routed sequencer, read from the flow's own reports."""

import argparse
import os
import re
import sys
import xml.etree.ElementTree as ElementTree

CORNERS = ("slow", "fast")
STAGE = os.path.join("ihp-sg13g2", "seq", "base")
NUMBER = r"[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"

# Rules that must be in the KLayout database, so that a deck that stopped early is not a clean one
KLAYOUT_RULES = ("M1.b", "Ant.a")
ELECTRICAL_COUNTS = ("max slew", "max fanout", "max cap")


class ReportError(Exception):
    pass


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}") from None


def group_slacks(text, heading, path):
    """Slack of each path group in the slack_only table under a heading."""
    lines = text.splitlines()
    if heading not in lines:
        raise ReportError(f"{path}: no section '{heading}'")
    rows = iter(lines[lines.index(heading) + 1:])
    header = next(rows, "").split()
    rule = next(rows, "")
    if header != ["Group", "Slack"] or not rule or set(rule.strip()) != {"-"}:
        raise ReportError(f"{path}: section '{heading}' has no group table")
    slacks = {}
    for line in rows:
        if not line.strip():
            break
        match = re.fullmatch(rf"(\S.*?)\s+({NUMBER})", line.strip())
        if not match:
            raise ReportError(f"{path}: cannot read slack line {line.strip()!r}")
        group = match.group(1)
        slacks[group] = min(float(match.group(2)), slacks.get(group, float("inf")))
    if not slacks:
        raise ReportError(f"{path}: section '{heading}' lists no path group")
    return slacks


def corner_slacks(path):
    """Worst setup and hold slack of one corner's report, in ns."""
    text = read_text(path)
    setup = group_slacks(text, "setup slack by path group", path)
    hold = group_slacks(text, "hold slack by path group", path)
    return min(setup.values()), min(hold.values())


def route_drc_count(path):
    """Markers of the detailed router's DRC report, which is empty when the route is clean."""
    count = 0
    for line in read_text(path).splitlines():
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not (line.startswith(("\t", " ")) and count):
            raise ReportError(f"{path}: cannot read line {line.strip()!r}")
    return count


def antenna_count(report_path, log_path):
    """Nets that break the antenna rule after the router's repair, from its report and its log."""
    nets = 0
    for line in read_text(report_path).splitlines():
        if re.match(r"Net:? ", line):
            nets += 1
        elif line.strip() and not (line.startswith(("\t", " ")) and nets):
            raise ReportError(f"{report_path}: cannot read line {line.strip()!r}")
    found = re.findall(r"^\[INFO ANT-0002\] Found (\d+) net violations\.$", read_text(log_path), re.M)
    if not found:
        raise ReportError(f"{log_path}: no antenna check")
    if int(found[-1]) != nets:
        raise ReportError(f"{log_path} counts {found[-1]} antenna nets, {report_path} lists {nets}")
    return nets


def electrical_count(path):
    """Slew, fanout and capacitance violations of the final report."""
    text = read_text(path)
    total = 0
    for name in ELECTRICAL_COUNTS:
        found = re.findall(rf"^{name} violation count (\d+)$", text, re.M)
        if len(found) != 1:
            raise ReportError(f"{path}: expected one '{name} violation count' line, found {len(found)}")
        total += int(found[0])
    return total


def klayout_count(path):
    """Markers of the kit's KLayout DRC deck."""
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise ReportError(f"{path}: {error}") from None
    categories = {element.text for element in root.iter("name")}
    missing = [rule for rule in KLAYOUT_RULES if rule not in categories]
    items = root.find("items")
    if root.tag != "report-database" or items is None or missing:
        raise ReportError(f"{path}: not a complete KLayout DRC database (missing {missing or 'items'})")
    return len(items.findall("item"))


def figures(flow_dir):
    reports = os.path.join(flow_dir, "reports", STAGE)
    logs = os.path.join(flow_dir, "logs", STAGE)
    slacks = [corner_slacks(os.path.join(reports, f"6_finish_{corner}.rpt")) for corner in CORNERS]
    violations = (
        route_drc_count(os.path.join(reports, "5_route_drc.rpt"))
        + antenna_count(os.path.join(reports, "drt_antennas.log"), os.path.join(logs, "5_2_route.log"))
        + electrical_count(os.path.join(reports, "6_finish.rpt"))
        + klayout_count(os.path.join(flow_dir, "drc", "6_final_seq_full.lyrdb"))
    )
    return {
        "setup_slack_ns": min(setup for setup, _ in slacks),
        "hold_slack_ns": min(hold for _, hold in slacks),
        "violations": violations,
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("flow_dir", nargs="?", default="build/flow", help="WORK_HOME of the flow run")
    args = parser.parse_args()
    try:
        values = figures(args.flow_dir)
    except ReportError as error:
        print(f"flow_figures: error: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {values['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {values['hold_slack_ns']:.4f}")
    print(f"violations = {values['violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
