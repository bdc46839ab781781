"""The netlisted feedback leaf against the gain-step interface."""

from collections import Counter

import pytest
from leaf_netlist import FOLDER, netlisted, read_leaf

NETLIST = FOLDER / "fb_net.spice"
PINS = ["a", "b", "vss", "step1", "step2", "step3"]
UNITS_PER_LINE = {"step1": 1, "step2": 2, "step3": 4}


def by_model(devices, model):
    return [device for device in devices if device["model"] == model]


def switched_units(devices):
    """Each Rf unit behind a switch, as the switch's gate line."""
    switches = {device["nodes"][0]: device for device in by_model(devices, "sg13_lv_nmos")}
    units = []
    for resistor in by_model(devices, "rppd"):
        inner = resistor["nodes"][1]
        if inner in switches:
            units.append(switches[inner]["nodes"][1])
    return units


@pytest.fixture(scope="module")
def leaf():
    return netlisted("fb_net")


def test_pins_follow_the_shared_interface(leaf):
    assert leaf[0] == PINS


def test_every_rf_unit_matches_the_fixed_one(leaf):
    resistors = by_model(leaf[1], "rppd")
    assert len(resistors) == 8
    fixed = next(device for device in resistors if device["nodes"][:2] == ["a", "b"])
    for device in resistors:
        assert (device["w"], device["l"]) == (fixed["w"], fixed["l"]), device["name"]
        assert device["nodes"][0] == "a", device["name"]


def test_step_lines_are_thermometer_weighted(leaf):
    assert Counter(switched_units(leaf[1])) == UNITS_PER_LINE


def test_switches_sit_at_the_input_end_and_match(leaf):
    switches = by_model(leaf[1], "sg13_lv_nmos")
    for device in switches:
        assert device["nodes"][2] == "b", device["name"]
        assert device["nodes"][3] == "vss", device["name"]
    inner = {resistor["nodes"][1] for resistor in by_model(leaf[1], "rppd")}
    rf_switches = [device for device in switches if device["nodes"][0] in inner]
    assert len(rf_switches) == 7
    assert len({(device["w"], device["l"], device["ng"]) for device in rf_switches}) == 1


def test_step3_switches_in_more_cf(leaf):
    capacitors = by_model(leaf[1], "cap_cmim")
    fixed = [device for device in capacitors if device["nodes"] == ["b", "a"]]
    switched = [device for device in capacitors if device["nodes"][0] != "b"]
    assert len(fixed) == 4
    assert 2 <= len(switched) <= 4
    inner = {device["nodes"][0] for device in switched}
    assert len(inner) == 1
    gates = [device["nodes"][1] for device in by_model(leaf[1], "sg13_lv_nmos") if device["nodes"][0] in inner]
    assert gates == ["step3"]
    for device in switched:
        assert device["nodes"][1] == "a", device["name"]
        assert (device["w"], device["l"]) == (fixed[0]["w"], fixed[0]["l"]), device["name"]


def test_no_device_is_multiplied(leaf):
    for device in leaf[1]:
        assert device.get("m", "1") == "1", device["name"]


def test_a_gate_on_the_wrong_line_is_seen(leaf):
    text = NETLIST.read_text()
    line = next(line for line in text.splitlines() if line.startswith("XM") and " step3 b " in line)
    _, devices = read_leaf(text.replace(line, line.replace(" step3 b ", " step2 b ")))
    assert Counter(switched_units(devices)) != UNITS_PER_LINE


def test_switched_cf_plate_has_a_dc_path(leaf):
    plates = {device["nodes"][0] for device in by_model(leaf[1], "cap_cmim") if device["nodes"][0] != "b"}
    assert len(plates) == 1
    plate = plates.pop()
    keepers = [device for device in leaf[1] if device["model"].startswith("r") and set(device["nodes"][:2]) == {plate, "a"}]
    assert len(keepers) == 1
