#!/usr/bin/env python3
"""The routed sequencer's CDL from write_cdl as the subcircuit that the macro netlist instantiates."""

import argparse
import os
import sys
import tomllib

SUBCKT_NAME = "seq"
SUBCKT_PINS = ["VDD", "VSS", "CLK", "PD", "GAIN0", "GAIN1", "PD_A", "PRESET", "HOLD", "READY", "STEP1", "STEP2", "STEP3"]
BENCH_DRIVERS = {"sg13g2_buf_1", "sg13g2_inv_1"}


class NetlistError(Exception):
    pass


def logical_lines(text):
    """Lines with their '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def kit_pins(path):
    pins = {}
    with open(path) as handle:
        for line in logical_lines(handle.read()):
            fields = line.split()
            if len(fields) >= 2 and fields[0].lower() == ".subckt":
                pins[fields[1]] = [field for field in fields[2:] if "=" not in field]
    if not pins:
        raise NetlistError(f"{path}: no .subckt lines")
    return pins


def convert(cdl_text, kit):
    """Body of the write_cdl subcircuit under the macro's pin order, each instance checked against the kit."""
    lines = logical_lines(cdl_text)
    headers = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt")]
    if len(headers) != 1:
        raise NetlistError(f"expected one .SUBCKT, found {len(headers)}")
    start = headers[0]
    fields = lines[start].split()
    if len(fields) < 2 or fields[1] != SUBCKT_NAME:
        raise NetlistError(f"the subcircuit is not {SUBCKT_NAME}: {lines[start]!r}")
    if sorted(pin.upper() for pin in fields[2:]) != sorted(SUBCKT_PINS):
        raise NetlistError(f"pins {fields[2:]} are not {SUBCKT_PINS}")
    ends = [index for index, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(ends) != 1 or ends[0] < start:
        raise NetlistError("expected one .ENDS after the .SUBCKT")

    body = []
    clock_loads = 0
    for line in lines[start + 1:ends[0]]:
        if not line.strip() or line.startswith("*"):
            continue
        words = line.split()
        if not words[0].upper().startswith("X"):
            raise NetlistError(f"expected only cell instances, found {line!r}")
        master, nodes = words[-1], words[1:-1]
        if master not in kit:
            raise NetlistError(f"{words[0]}: cell {master} is not in the kit's SPICE")
        if len(nodes) != len(kit[master]):
            raise NetlistError(f"{words[0]}: {len(nodes)} nodes for {master}, whose pins are {kit[master]}")
        for node, pin in zip(nodes, kit[master]):
            if pin in ("VDD", "VSS") and node != pin:
                raise NetlistError(f"{words[0]}: supply pin {pin} is on {node}")
        clock_loads += sum(node.upper() == "CLK" for node in nodes)
        body.append(line)

    # The free-running clock may load the clock gate alone, to keep power-down current low
    if clock_loads != 1:
        raise NetlistError(f"CLK reaches {clock_loads} cell pins, expected exactly one (the clock gate)")
    return body


def listed_cell_differences(masters, config_path):
    """Kit cells that the configuration should list and does not, and those it lists without use."""
    with open(config_path, "rb") as handle:
        config = tomllib.load(handle)
    listed = {cell["name"] for cell in config.get("cell", []) if cell.get("schematic") == ""}
    wanted = set(masters) | BENCH_DRIVERS
    return sorted(wanted - listed), sorted(listed - wanted)


def check_listed_cells(masters, config_path):
    """The configuration's kit cells are exactly the netlist's and the bench drivers."""
    missing, unused = listed_cell_differences(masters, config_path)
    if missing or unused:
        raise NetlistError(f"kit cells of {config_path} differ from the netlist's and the drivers': "
                           f"list {missing}, drop {unused}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cdl", help="write_cdl output of the routed block")
    parser.add_argument("spice", help="subcircuit to write")
    parser.add_argument("--config", help="signoff configuration whose kit cells must match the netlist")
    parser.add_argument("--kit", default=os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref",
                                                      "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice"),
                        help="the kit's SPICE, for each cell's pins")
    args = parser.parse_args(argv)
    cdl_path, spice_path = args.cdl, args.spice
    try:
        with open(cdl_path) as handle:
            body = convert(handle.read(), kit_pins(args.kit))
        masters = sorted({line.split()[-1] for line in body})
        if args.config:
            check_listed_cells(masters, args.config)
    except (NetlistError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"cdl_to_spice: error: {error}", file=sys.stderr)
        return 1

    os.makedirs(os.path.dirname(os.path.abspath(spice_path)), exist_ok=True)
    with open(spice_path, "w") as handle:
        handle.write(f"* {SUBCKT_NAME}, routed gate netlist on sg13g2_stdcell, from {os.path.basename(cdl_path)}\n")
        handle.write(f".subckt {SUBCKT_NAME} {' '.join(SUBCKT_PINS)}\n")
        handle.write("\n".join(body) + "\n")
        handle.write(f".ends {SUBCKT_NAME}\n")
    print(f"{spice_path}: {len(body)} cells")
    print("kit cells used: " + " ".join(masters))
    return 0


if __name__ == "__main__":
    sys.exit(main())
