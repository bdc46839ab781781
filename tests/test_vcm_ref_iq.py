"""The pair's netlisted vcm reference with two CMFB dividers on its tap."""

import re

import pytest
from leaf_netlist import FOLDER, netlisted, read_leaf

NETLIST = FOLDER / "vcm_ref_iq.spice"
PINS = ["vdd", "vss", "pd_a", "vcm"]
CMFB_LOADS = 2

# rppd as the kit's model computes it: sheet over the drawn width plus 6 nm, and a head resistance at each end
SHEET_OHM = 260
WIDTH_GROWTH_UM = 0.006
HEAD_OHM_UM = 35

CMIM_FF_PER_UM2 = 1.5
CMIM_WCS = 1.1
FILTER_MAX_F = 2e-12

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}


def number(text):
    match = re.fullmatch(r"([0-9.]+(?:e-?[0-9]+)?)([fpnu]?)", text)
    if not match:
        raise ValueError(f"value {text!r} is not a number")
    return float(match.group(1)) * SCALE.get(match.group(2), 1)


def ohms(resistor):
    width_um = number(resistor["w"]) * 1e6
    length_um = number(resistor["l"]) * 1e6
    return SHEET_OHM * length_um / (width_um + WIDTH_GROWTH_UM) + 2 * HEAD_OHM_UM / width_um


def resistors(devices):
    return [device for device in devices if device["model"] == "rppd"]


def between(devices, start, stop):
    """Resistance of the one rppd path from start to stop."""
    chains = []

    def walk(node, visited, total):
        if node == stop:
            chains.append(total)
            return
        for device in resistors(devices):
            ends = device["nodes"][:2]
            if node in ends and device["name"] not in visited:
                following = ends[1] if ends[0] == node else ends[0]
                walk(following, visited | {device["name"]}, total + ohms(device))

    walk(start, frozenset(), 0.0)
    assert len(chains) == 1, (start, stop, len(chains))
    return chains[0]


def divider(devices, tap):
    """Upper and lower leg of a divider whose top is fed by the header."""
    top = next(device["nodes"][0] for device in devices if device["model"] == "sg13_lv_pmos" and device["nodes"][0] != "head")
    return between(devices, top, tap), between(devices, tap, "vss")


def ratio(upper, lower, load):
    shunt = lower * load / (lower + load)
    return shunt / (upper + shunt)


@pytest.fixture(scope="module")
def leaf():
    return netlisted("vcm_ref_iq")


@pytest.fixture(scope="module")
def cmfb_load():
    """The CMFB's reference divider from vcm to VSS."""
    _, devices = netlisted("cmfb")
    return between(devices, "vcm", "vss")


def test_pins_follow_tia_iq_core(leaf):
    assert leaf[0] == PINS


def test_two_cmfb_loads_keep_the_single_macros_vcm(leaf, cmfb_load):
    upper, lower = divider(leaf[1], "vcm")
    single_upper, single_lower = divider(netlisted("vcm_ref")[1], "vcm")
    pair = ratio(upper, lower, cmfb_load / CMFB_LOADS)
    single = ratio(single_upper, single_lower, cmfb_load)
    assert pair == pytest.approx(single, rel=0.002)
    assert pair == pytest.approx(1 / 3, rel=0.01)


def test_the_single_lower_leg_would_sag(cmfb_load):
    upper, lower = divider(netlisted("vcm_ref")[1], "vcm")
    assert 1.20 * ratio(upper, lower, cmfb_load / CMFB_LOADS) == pytest.approx(0.34, abs=0.005)


def test_divider_units_are_equal(leaf):
    units = {(device["w"], device["l"], device["nodes"][2]) for device in resistors(leaf[1])}
    assert len(units) == 1
    assert len(resistors(leaf[1])) % 2 == 0


def test_header_cuts_the_divider_and_the_tap_rests_at_vss(leaf):
    headers = [device for device in leaf[1] if device["model"] == "sg13_lv_pmos"]
    assert len(headers) == 2
    for device in headers:
        assert device["nodes"][1] == "pd_a", device["name"]
    assert [device for device in leaf[1] if device["model"] == "sg13_lv_nmos"] == []
    assert between(leaf[1], "vcm", "vss") > 0


def test_filter_stays_within_2_pf(leaf):
    total = 0.0
    for device in leaf[1]:
        if "vcm" not in device["nodes"][:2]:
            continue
        if device["model"] == "cap_cmim":
            area_um2 = number(device["w"]) * 1e6 * number(device["l"]) * 1e6
            total += area_um2 * CMIM_FF_PER_UM2 * CMIM_WCS * 1e-15
        elif device["model"] == "cparasitic":
            total += number(device["C"])
    assert 0 < total <= FILTER_MAX_F


def test_no_device_is_multiplied(leaf):
    for device in leaf[1]:
        assert device.get("m", "1") == "1", device["name"]


def test_a_short_lower_leg_is_seen(leaf, cmfb_load):
    text = NETLIST.read_text()
    line = next(line for line in text.splitlines() if line.split()[1:3] == ["vcm", "low"])
    _, devices = read_leaf(text.replace(line, line.replace(" l=72e-6 ", " l=36e-6 ")))
    with pytest.raises(AssertionError):
        test_two_cmfb_loads_keep_the_single_macros_vcm((None, devices), cmfb_load)
    with pytest.raises(AssertionError):
        test_divider_units_are_equal((None, devices))
