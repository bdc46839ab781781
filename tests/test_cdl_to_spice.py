import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))
import cdl_to_spice  # noqa: E402

CDL = (Path(__file__).resolve().parent / "cases" / "seq_final.cdl").read_text()
KIT = {
    "sg13g2_or3_1": ["X", "A", "B", "C", "VDD", "VSS"],
    "sg13g2_buf_1": ["X", "A", "VDD", "VSS"],
    "sg13g2_buf_4": ["X", "A", "VDD", "VSS"],
    "sg13g2_inv_1": ["Y", "A", "VDD", "VSS"],
    "sg13g2_a21o_1": ["X", "A1", "A2", "B1", "VDD", "VSS"],
    "sg13g2_dfrbpq_1": ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"],
}


def test_instances_are_kept_with_continuations_joined():
    body = cdl_to_spice.convert(CDL, KIT)
    assert len(body) == 8
    assert "Xready$_DFFE_PP0P_ net4 clknet_0_gated_clk _06_ _02_ VDD VSS sg13g2_dfrbpq_1" in body


def test_a_cell_missing_from_the_kit_fails():
    kit = {name: pins for name, pins in KIT.items() if name != "sg13g2_buf_4"}
    with pytest.raises(cdl_to_spice.NetlistError, match="sg13g2_buf_4 is not in the kit"):
        cdl_to_spice.convert(CDL, kit)


def test_a_pin_count_unlike_the_kit_fails():
    kit = dict(KIT, sg13g2_inv_1=["Y", "A", "B", "VDD", "VSS"])
    with pytest.raises(cdl_to_spice.NetlistError, match="4 nodes for sg13g2_inv_1"):
        cdl_to_spice.convert(CDL, kit)


def test_a_second_clock_load_fails():
    text = CDL.replace("Xinput2 net1 pd VDD", "Xinput2 net1 clk VDD")
    with pytest.raises(cdl_to_spice.NetlistError, match="CLK reaches 2 cell pins"):
        cdl_to_spice.convert(text, KIT)


def test_swapped_supplies_fail():
    text = CDL.replace("X_36_ _02_ net1 VDD VSS", "X_36_ _02_ net1 VSS VDD")
    with pytest.raises(cdl_to_spice.NetlistError, match="supply pin VDD is on VSS"):
        cdl_to_spice.convert(text, KIT)


def test_a_missing_port_fails():
    text = CDL.replace("preset ready step1", "preset step1")
    with pytest.raises(cdl_to_spice.NetlistError, match="are not"):
        cdl_to_spice.convert(text, KIT)


def test_the_subcircuit_takes_the_macro_pin_order(tmp_path):
    cdl = tmp_path / "6_final.cdl"
    cdl.write_text(CDL)
    spice = tmp_path / "seq.spice"
    kit = tmp_path / "kit.spice"
    kit.write_text("".join(f".subckt {name} {' '.join(pins)}\n.ends\n" for name, pins in KIT.items()))
    assert cdl_to_spice.main([str(cdl), str(spice), "--kit", str(kit)]) == 0
    lines = spice.read_text().splitlines()
    assert lines[1] == ".subckt seq VDD VSS CLK PD GAIN0 GAIN1 PD_A PRESET HOLD READY STEP1 STEP2 STEP3"
    assert lines[-1] == ".ends seq"


def test_the_listed_kit_cells_must_match(tmp_path):
    config = tmp_path / "config.toml"
    listed = ["sg13g2_buf_1", "sg13g2_inv_1", "sg13g2_or3_1", "sg13g2_nand4_1"]
    config.write_text("".join(f'[[cell]]\nname = "{name}"\nschematic = ""\n' for name in listed)
                      + '[[cell]]\nname = "ota"\n')
    cdl_to_spice.check_listed_cells(["sg13g2_or3_1", "sg13g2_nand4_1", "sg13g2_buf_1"], config)
    with pytest.raises(cdl_to_spice.NetlistError, match=r"list \['sg13g2_xor2_1'\], drop \['sg13g2_nand4_1'\]"):
        cdl_to_spice.check_listed_cells(["sg13g2_or3_1", "sg13g2_xor2_1"], config)
