"""The pair's netlisted bias bank against the single macro's and the power-down rules."""

import pytest
from leaf_netlist import FOLDER, netlisted, read_leaf

NETLIST = FOLDER / "bias_bank_iq.spice"
PINS = ["vdd", "vss", "ibias", "pd_a", "pbias_i", "pbias_q", "nbias"]
TRANSISTORS = ("sg13_lv_nmos", "sg13_lv_pmos")
IBIAS_UA = 10
LEG_UA = 40


def transistors(devices):
    return [device for device in devices if device["model"] in TRANSISTORS]


def size(device):
    return device["model"], device["w"], device["l"], device["ng"]


def microns(text):
    return float(text.removesuffix("u"))


def inverted_pd(devices):
    """The node that sits at VSS in power-down and at VDD when active."""
    down, _ = groups(devices, pd=True)
    up, _ = groups(devices, pd=False)
    found = [node for node in down if down[node] == {"vss"} and up.get(node) == {"vdd"}]
    assert len(found) == 1, found
    return found[0]


def groups(devices, pd):
    """Nodes joined through the devices that are on, each group with the rail it sits on.

    Gate levels start from pd_a and spread from the rails, so a diode or mirror whose gate is
    clamped in power-down counts as off."""
    levels = {"vdd": True, "vss": False, "pd_a": pd}
    while True:
        parent = {}

        def root(node):
            while parent.get(node, node) != node:
                node = parent[node]
            return node

        for device in transistors(devices):
            drain, gate, source, _ = device["nodes"]
            if gate in levels and levels[gate] == (device["model"] == "sg13_lv_nmos"):
                parent[root(drain)] = root(source)
        rails = {}
        for rail in ("vdd", "vss"):
            rails.setdefault(root(rail), set()).add(rail)
        nodes = {node for device in transistors(devices) for node in device["nodes"][:3]}
        joined = {node: rails.get(root(node), set()) for node in nodes}
        found = dict(levels)
        for node, on in joined.items():
            if on == {"vdd"}:
                found[node] = True
            elif on == {"vss"}:
                found[node] = False
        found["vdd"], found["vss"] = True, False
        if found == levels:
            return {node: frozenset(on) for node, on in joined.items()}, {node: root(node) for node in nodes}
        levels = found


def legs(devices, outputs=("pbias_i", "pbias_q")):
    """Each pbias output with its diode, series switch, mirror and pull-up."""
    found = {}
    for pbias in outputs:
        at = [device for device in transistors(devices) if pbias in (device["nodes"][0], device["nodes"][2])]
        diode = [device for device in at if device["nodes"][:3] == [pbias, pbias, "vdd"]]
        pullup = [device for device in at if device["model"] == "sg13_lv_pmos" and device not in diode]
        switch = [device for device in at if device["model"] == "sg13_lv_nmos"]
        assert len(diode) == len(pullup) == len(switch) == 1, pbias
        inner = switch[0]["nodes"][2]
        mirror = [device for device in transistors(devices) if device["nodes"][:3] == [inner, "nbias", "vss"]]
        assert len(mirror) == 1, pbias
        found[pbias] = {"diode": diode[0], "switch": switch[0], "mirror": mirror[0], "pullup": pullup[0]}
    return found


@pytest.fixture(scope="module")
def leaf():
    return netlisted("bias_bank_iq")


@pytest.fixture(scope="module")
def single():
    return netlisted("bias_bank")


def test_pins_follow_tia_iq_core(leaf):
    assert leaf[0] == PINS


def test_both_legs_match_each_other_and_the_single(leaf, single):
    found = legs(leaf[1])
    reference = legs(single[1], ("pbias",))["pbias"]
    for part in ("diode", "switch", "mirror", "pullup"):
        assert size(found["pbias_i"][part]) == size(found["pbias_q"][part]), part
        assert size(found["pbias_i"][part]) == size(reference[part]), part


def test_each_leg_mirrors_40_ua_from_nbias(leaf):
    diode = next(device for device in transistors(leaf[1]) if device["nodes"][:3] == ["nbias", "nbias", "vss"])
    for pbias, parts in legs(leaf[1]).items():
        mirror = parts["mirror"]
        assert mirror["model"] == diode["model"] and mirror["l"] == diode["l"], pbias
        assert IBIAS_UA * microns(mirror["w"]) / microns(diode["w"]) == pytest.approx(LEG_UA), pbias


def test_every_diode_is_fed_through_a_series_switch(leaf):
    pdn = inverted_pd(leaf[1])
    controls = ("pd_a", pdn)
    diodes = [device for device in transistors(leaf[1]) if device["nodes"][0] == device["nodes"][1]]
    assert len(diodes) == 3
    for diode in diodes:
        node, rail = diode["nodes"][0], diode["nodes"][2]
        others = [device for device in transistors(leaf[1]) if device is not diode and node in (device["nodes"][0], device["nodes"][2])]
        switches = [device for device in others if {device["nodes"][0], device["nodes"][2]} & {"vdd", "vss"} == set()]
        assert switches, diode["name"]
        for device in others:
            assert device["nodes"][1] in controls, device["name"]
        off_in_pd = {("sg13_lv_nmos", pdn), ("sg13_lv_pmos", "pd_a")}
        for device in switches:
            assert (device["model"], device["nodes"][1]) in off_in_pd, device["name"]


def test_power_down_parks_every_line_and_draws_nothing(leaf):
    joined, _ = groups(leaf[1], pd=True)
    assert all(on != {"vdd", "vss"} for on in joined.values())
    assert joined["pbias_i"] == joined["pbias_q"] == {"vdd"}
    assert joined["ibias"] == {"vdd"}
    assert joined["nbias"] == {"vss"}


def test_active_lines_are_free_of_the_rails(leaf):
    joined, root = groups(leaf[1], pd=False)
    for line in ("pbias_i", "pbias_q", "nbias"):
        assert joined[line] == frozenset(), line
    assert root["ibias"] == root["nbias"]
    for pbias, parts in legs(leaf[1]).items():
        assert root[pbias] == root[parts["switch"]["nodes"][2]], pbias


def test_no_device_is_multiplied(leaf):
    for device in leaf[1]:
        assert device.get("m", "1") == "1", device["name"]


def test_a_mismatched_leg_is_seen(leaf, single):
    text = NETLIST.read_text()
    line = next(line for line in text.splitlines() if line.split()[1:4] == ["pbias_q", "pbias_q", "vdd"])
    _, devices = read_leaf(text.replace(line, line.replace(" w=40u ", " w=36u ")))
    with pytest.raises(AssertionError):
        test_both_legs_match_each_other_and_the_single((None, devices), single)


def test_a_leg_without_its_switch_is_seen(leaf):
    text = NETLIST.read_text()
    line = next(line for line in text.splitlines() if line.split()[1:4] == ["pbias_q", "pdn", "leg_q"])
    _, devices = read_leaf(text.replace(line, line.replace(" pdn ", " vdd ")))
    with pytest.raises(AssertionError):
        test_every_diode_is_fed_through_a_series_switch((None, devices))


def test_a_missing_pullup_is_seen(leaf):
    text = NETLIST.read_text()
    line = next(line for line in text.splitlines() if line.split()[1:4] == ["pbias_i", "pdn", "vdd"])
    _, devices = read_leaf(text.replace(line, ""))
    with pytest.raises(AssertionError):
        test_power_down_parks_every_line_and_draws_nothing((None, devices))
