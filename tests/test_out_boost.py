"""The netlisted output-stage boost against its place in tia_core."""

import pytest
from leaf_netlist import FOLDER, netlisted, read_leaf

NETLIST = FOLDER / "out_boost.spice"
PINS = ["vdd", "vss", "outp", "outn", "pbias", "step3"]


def by_name(devices):
    return {device["name"]: device for device in devices}


def size(device):
    return device["model"], device["w"], device["l"], device["ng"]


def sources(devices):
    """The PMOS current source on each output, by output."""
    found = {}
    for device in devices.values():
        if device["model"] != "sg13_lv_pmos":
            continue
        drain, _, source, bulk = device["nodes"]
        if drain in ("outp", "outn"):
            assert (source, bulk) == ("vdd", "vdd"), device["name"]
            found[drain] = device
    return found


def inverse_of_step3(devices):
    """The node that an inverter inside the leaf drives from step3."""
    outputs = {}
    for device in devices.values():
        if device["model"] not in ("sg13_lv_pmos", "sg13_lv_nmos"):
            continue
        drain, gate, source, _ = device["nodes"]
        if gate == "step3" and source in ("vdd", "vss"):
            outputs.setdefault(drain, set()).add(device["model"])
    return [node for node, models in outputs.items() if models == {"sg13_lv_pmos", "sg13_lv_nmos"}]


def conducting(devices, node, step3):
    """The nodes that the devices switched on at this level of step3 join to node."""
    levels = {"step3": step3, "vdd": True, "vss": False}
    for inverse in inverse_of_step3(devices):
        levels[inverse] = not step3
    joined = set()
    for device in devices.values():
        if device["model"] not in ("sg13_lv_pmos", "sg13_lv_nmos"):
            continue
        drain, gate, source, _ = device["nodes"]
        if gate not in levels or node not in (drain, source):
            continue
        if levels[gate] == (device["model"] == "sg13_lv_nmos"):
            joined.add(source if drain == node else drain)
    return joined


@pytest.fixture(scope="module")
def leaf():
    pins, devices = netlisted("out_boost")
    return pins, by_name(devices)


def test_pins_follow_tia_core(leaf):
    assert leaf[0] == PINS


def test_both_sources_share_one_gate(leaf):
    found = sources(leaf[1])
    assert set(found) == {"outp", "outn"}
    gates = {device["nodes"][1] for device in found.values()}
    assert len(gates) == 1
    assert gates.isdisjoint(PINS)


def test_the_gate_is_on_pbias_at_gain_11_and_on_vdd_below(leaf):
    devices = leaf[1]
    assert len(inverse_of_step3(devices)) == 1
    gate = sources(devices)["outp"]["nodes"][1]
    assert conducting(devices, gate, step3=True) == {"pbias"}
    assert conducting(devices, gate, step3=False) == {"vdd"}


def test_halves_match(leaf):
    found = sources(leaf[1])
    assert size(found["outp"]) == size(found["outn"])
    loads = {device["nodes"][0]: device["C"] for device in leaf[1].values() if device["model"] == "cparasitic"}
    assert loads["outp"] == loads["outn"]
    assert "step3" in loads


def test_no_device_is_multiplied(leaf):
    for name, device in leaf[1].items():
        assert device.get("m", "1") == "1", name


def test_a_mismatched_half_is_seen():
    text = NETLIST.read_text()
    line = next(line for line in text.splitlines() if line.startswith("XM1N "))
    _, devices = read_leaf(text.replace(line, line.replace(" ng=", " ng=1")))
    with pytest.raises(AssertionError):
        test_halves_match((None, by_name(devices)))


def test_a_floating_gate_is_seen():
    text = NETLIST.read_text()
    line = next(line for line in text.splitlines() if " step3 vdd vdd sg13_lv_pmos" in line)
    _, devices = read_leaf(text.replace(line, line.replace(" step3 vdd vdd", " vdd vdd vdd")))
    with pytest.raises(AssertionError):
        test_the_gate_is_on_pbias_at_gain_11_and_on_vdd_below((None, by_name(devices)))
