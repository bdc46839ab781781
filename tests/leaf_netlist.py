"""Reading a leaf that xschem netlisted into build/netlist."""

from pathlib import Path

import pytest

FOLDER = Path(__file__).resolve().parent.parent / "build" / "netlist"


def read_leaf(text):
    """The .subckt's pins and its devices, each with its name, model, nodes and parameters."""
    pins, devices = None, []
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            pins = words[2:]
        elif words[0].startswith("X"):
            nodes = [word for word in words[1:] if "=" not in word]
            parameters = dict(word.split("=", 1) for word in words if "=" in word)
            devices.append({"name": words[0], "model": nodes[-1], "nodes": nodes[:-1], **parameters})
    return pins, devices


def netlisted(cell):
    path = FOLDER / f"{cell}.spice"
    if not path.exists():
        pytest.fail(f"{path} is missing: run `make netlists` first")
    return read_leaf(path.read_text())
