"""The netlisted output-stage boost against its place in tia_core."""

import pytest
from leaf_netlist import FOLDER, netlisted, read_leaf

NETLIST = FOLDER / "out_boost.spice"
PINS = ["vdd", "vss", "outp", "outn", "pbias", "step3"]


def read_boost(text):
    pins, devices = read_leaf(text)
    return pins, {device["name"]: device for device in devices}


def size(device):
    return device["model"], device["w"], device["l"], device["ng"]


def source_branch(devices, output):
    """The current source on an output and the switch above it."""
    source = next(device for device in devices.values() if device["model"] == "sg13_lv_pmos"
                  and device["nodes"][0] == output)
    switch = next(device for device in devices.values() if device["model"] == "sg13_lv_pmos"
                  and device["nodes"][0] == source["nodes"][2])
    return source, switch


@pytest.fixture(scope="module")
def leaf():
    pins, devices = netlisted("out_boost")
    return pins, {device["name"]: device for device in devices}


def test_pins_follow_tia_core(leaf):
    assert leaf[0] == PINS


def test_each_output_has_a_source_on_pbias_under_a_switch(leaf):
    devices = leaf[1]
    inverter = {device["nodes"][0] for device in devices.values() if device["nodes"][1] == "step3"}
    assert len(inverter) == 1
    for output in ("outp", "outn"):
        source, switch = source_branch(devices, output)
        assert source["nodes"][1] == "pbias"
        assert source["nodes"][3] == "vdd"
        assert switch["nodes"][1:] == [*inverter, "vdd", "vdd"]


def test_halves_match(leaf):
    devices = leaf[1]
    for name, device in devices.items():
        if name.endswith("P"):
            assert size(devices[name[:-1] + "N"]) == size(device), name
    for left, right in zip(source_branch(devices, "outp"), source_branch(devices, "outn")):
        assert size(left) == size(right)
    loads = {device["nodes"][0]: device["C"] for device in devices.values() if device["model"] == "cparasitic"}
    assert loads["outp"] == loads["outn"]
    assert "step3" in loads


def test_no_device_is_multiplied(leaf):
    for name, device in leaf[1].items():
        assert device.get("m", "1") == "1", name


def test_a_mismatched_half_is_seen(leaf):
    text = NETLIST.read_text()
    line = next(line for line in text.splitlines() if line.startswith("XM2N "))
    _, devices = read_boost(text.replace(line, line.replace(" ng=", " ng=1")))
    with pytest.raises(AssertionError):
        test_halves_match((None, devices))
