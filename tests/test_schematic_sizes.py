"""The OTA's netlisted sizes against the Miller sizing, so the two cannot drift apart."""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "sizing"))

import miller  # noqa: E402

NETLIST = ROOT / "build" / "netlist" / "ota.spice"

# schematic instances of each sized device
INSTANCES = {
    "M1/M2": ("XM1", "XM2"),
    "M5": ("XM5", "XMC1", "XMC2"),
    "M3/M4 fixed": ("XM3", "XM4"),
    "M3/M4 cmfb": ("XM3C", "XM4C"),
    "M6": ("XM6P", "XM6N"),
    "M7": ("XM7P", "XM7N"),
}


def value(text):
    match = re.fullmatch(r"([0-9.]+)(u|e-6)", text)
    if not match:
        raise ValueError(f"size {text!r} is not in um")
    return float(match.group(1))


def netlist_devices(path):
    if not path.exists():
        pytest.fail(f"{path} is missing: run `make netlists` first")
    devices = {}
    for line in path.read_text().splitlines():
        if not line.startswith("X"):
            continue
        words = line.split()
        parameters = dict(word.split("=", 1) for word in words if "=" in word)
        devices[words[0]] = parameters
    return devices


@pytest.fixture(scope="module")
def sized():
    return miller.size(miller.load_devices(miller.DEVICE_TABLE))


@pytest.fixture(scope="module")
def drawn():
    return netlist_devices(NETLIST)


@pytest.mark.parametrize("name", INSTANCES)
def test_transistors_match_the_sizing(name, sized, drawn):
    device = next(device for device in sized["devices"] if device.name == name)
    for instance in INSTANCES[name]:
        parameters = drawn[instance]
        assert value(parameters["w"]) == pytest.approx(device.width_um, abs=0.01), instance
        assert value(parameters["l"]) == pytest.approx(device.length_um, abs=0.005), instance
        assert int(parameters["ng"]) == device.ng, instance


def test_compensation_matches_the_sizing(sized, drawn):
    for instance in ("XRCP", "XRCN"):
        assert float(drawn[instance]["w"]) * 1e6 == pytest.approx(sized["rc_width_um"], abs=0.01)
        assert float(drawn[instance]["l"]) * 1e6 == pytest.approx(miller.RC_LENGTH_UM, abs=0.005)
    for instance in ("XCCP", "XCCN"):
        assert float(drawn[instance]["w"]) * 1e6 == pytest.approx(sized["cc_side_um"], abs=0.01)
        assert float(drawn[instance]["l"]) * 1e6 == pytest.approx(sized["cc_side_um"], abs=0.01)


def test_a_resized_device_is_seen(sized, tmp_path):
    text = NETLIST.read_text().replace("w=270u", "w=135u", 1)
    changed = tmp_path / "ota.spice"
    changed.write_text(text)
    device = next(device for device in sized["devices"] if device.name == "M1/M2")
    assert value(netlist_devices(changed)["XM1"]["w"]) != pytest.approx(device.width_um, abs=0.01)


def test_sizes_must_be_in_um():
    with pytest.raises(ValueError):
        value("270n")
