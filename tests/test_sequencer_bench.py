import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tb"))
import sequencer  # noqa: E402

CASES = Path(__file__).parent / "cases"


def log(name):
    return (CASES / name).read_text()


def test_summary_of_failing_bench():
    summary = sequencer.parse_log(log("sequencer_failures.log"), "seq_tb")
    # the count is the bench's own, not the number of FAIL lines it printed
    assert summary == {"trials": 3323, "changes": 2048, "checks": 1962760, "failures": 61144}


def test_summary_of_reset_test():
    summary = sequencer.parse_log(log("sequencer_reset.log"), "seq_reset_tb")
    assert summary["unknown_outputs"] == 3
    assert summary["failures"] == 0


@pytest.mark.parametrize("name, top, message", [
    ("sequencer_no_summary.log", "seq_tb", "0 summary lines"),
    ("sequencer_two_summaries.log", "seq_tb", "2 summary lines"),
    ("sequencer_stray_line.log", "seq_tb", "unparsed line 1"),
    ("sequencer_garbled.log", "seq_tb", "unparsed line 1"),
    ("sequencer_missing_figure.log", "seq_reset_tb", "expected"),
    # a log of the bench before GAIN, which counted no changes
    ("sequencer_no_changes.log", "seq_tb", "expected"),
    ("sequencer_no_checks.log", "seq_tb", "no check"),
    ("sequencer_failures.log", "seq_reset_tb", "another bench"),
])
def test_refused_logs(name, top, message):
    with pytest.raises(sequencer.BenchError, match=message):
        sequencer.parse_log(log(name), top)


def test_empty_log_is_refused():
    with pytest.raises(sequencer.BenchError, match="0 summary lines"):
        sequencer.parse_log("", "seq_reset_tb")


def test_flop_macros_in_netlist_order(tmp_path):
    include = tmp_path / "flops.svh"
    assert sequencer.write_flop_include(CASES / "sequencer_gates.v", include) == 2
    text = include.read_text()
    assert "`define SEQ_FLOPS 2\n" in text
    assert text.index("force dut._3_.D = state[0];") < text.index("force dut._4_.D = state[1];")
    assert "release dut._4_.D;" in text


def test_netlist_without_flops_is_refused(tmp_path):
    gates = tmp_path / "gates.v"
    gates.write_text("module seq(clk);\n  input clk;\n  sg13g2_inv_1 _1_ (.A(clk), .Y(clk));\nendmodule\n")
    with pytest.raises(sequencer.BenchError, match="no flop"):
        sequencer.write_flop_include(gates, tmp_path / "flops.svh")


def kit_config(tmp_path, names):
    config = tmp_path / "cells.toml"
    config.write_text("".join(f'[[cell]]\nname = "{name}"\nschematic = ""\n\n' for name in names)
                      + '[[cell]]\nname = "ota"\nlayout = "ota.gds"\n')
    return config


SPICE_TEXT = """.subckt seq VDD VSS CLK PD PD_A PRESET HOLD READY
X1 n_1 PD VDD VSS sg13g2_inv_1
X2 n_2 CLK READY VDD VSS sg13g2_or2_1
.ends seq
"""


def test_kit_cells_match(tmp_path):
    spice = tmp_path / "seq.spice"
    spice.write_text(SPICE_TEXT)
    config = kit_config(tmp_path, ["sg13g2_buf_1", "sg13g2_inv_1", "sg13g2_or2_1"])
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice",
                       "sg13g2_stdcell.spice")
    assert sequencer.used_cells(SPICE_TEXT) == {"sg13g2_inv_1", "sg13g2_or2_1"}
    assert sequencer.cell_mismatches(spice, kit, config) == []


def test_kit_cells_missing_unused_and_miswired(tmp_path):
    spice = tmp_path / "seq.spice"
    spice.write_text(SPICE_TEXT)
    config = kit_config(tmp_path, ["sg13g2_buf_1", "sg13g2_inv_1", "sg13g2_nor2_1"])
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt sg13g2_inv_1 A Y VDD VSS\n.ends\n.subckt sg13g2_buf_1 X A VDD VSS\n.ends\n"
                       ".subckt sg13g2_or2_1 X A B VDD VSS\n.ends\n")
    misses = sequencer.cell_mismatches(spice, netlist, config)
    assert len(misses) == 3
    assert "sg13g2_or2_1 is used but not a kit cell" in misses[0]
    assert "sg13g2_nor2_1 is a kit cell of cells.toml but unused" in misses[1]
    assert misses[2].startswith("sg13g2_inv_1 has pins ['A', 'Y', 'VDD', 'VSS']")
