import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import gate_spice  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
PORTS = ["clk", "reset_n", "a", "y", "q"]


def read(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def convert(verilog=None, library=None):
    return gate_spice.to_spice(verilog or read("gates.v"), library or read("cells.spice"), "pulse_keeper", PORTS)


def test_known_netlist():
    lines = convert().splitlines()
    assert lines[0] == ".subckt pulse_keeper vin vss clk reset_n a y q"
    assert "x_1_ a clk vss vss vin vin _0_ sky130_fd_sc_hd__nand2_1" in lines
    assert "xstate_reg0 clk _0_ reset_n vss vss vin vin q sky130_fd_sc_hd__dfrtp_1" in lines
    assert "x_2_ _0_ vss vss vin vin y sky130_fd_sc_hd__inv_1" in lines
    assert "x_3_ vss vss vin vin open__3__hi unused_low sky130_fd_sc_hd__conb_1" in lines
    assert lines[-1] == ".ends pulse_keeper"


def test_subcircuit_takes_another_name():
    lines = gate_spice.to_spice(read("gates.v"), read("cells.spice"), "pulse_keeper", PORTS, "keeper_gates").splitlines()
    assert lines[0] == ".subckt keeper_gates vin vss clk reset_n a y q"
    assert lines[-1] == ".ends keeper_gates"


def test_connection_order_in_verilog_does_not_matter():
    swapped = read("gates.v").replace("    .A(a),\n    .B(clk),", "    .B(clk),\n    .A(a),")
    assert swapped != read("gates.v")
    assert convert(verilog=swapped) == convert()


def test_library_port_order_is_followed():
    reordered = read("cells.spice").replace(
        ".subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y",
        ".subckt sky130_fd_sc_hd__nand2_1 Y VPWR VPB VNB VGND B A")
    lines = convert(library=reordered).splitlines()
    assert "x_1_ _0_ vin vin vss vss clk a sky130_fd_sc_hd__nand2_1" in lines


def test_continuation_lines_in_library():
    folded = read("cells.spice").replace("CLK D RESET_B VGND", "CLK D\n+ RESET_B VGND")
    assert convert(library=folded) == convert()


def test_missing_input_pin_fails():
    broken = read("gates.v").replace("    .B(clk),\n", "")
    with pytest.raises(gate_spice.NetlistError, match="pin B"):
        convert(verilog=broken)


def test_unknown_cell_fails():
    broken = read("gates.v").replace("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__inv_9")
    with pytest.raises(gate_spice.NetlistError, match="inv_9"):
        convert(verilog=broken)


def test_garbled_netlist_fails():
    broken = read("gates.v").replace("sky130_fd_sc_hd__inv_1 _2_ (", "sky130_fd_sc_hd__inv_1 _2_ ((")
    with pytest.raises(gate_spice.NetlistError):
        convert(verilog=broken)


def test_constant_on_a_pin_fails():
    broken = read("gates.v").replace(".A(a),", ".A(1'b0),")
    with pytest.raises(gate_spice.NetlistError, match="not a net"):
        convert(verilog=broken)


def test_leftover_assign_fails():
    broken = read("gates.v").replace("  wire _0_;", "  wire _0_;\n  assign y = a;")
    with pytest.raises(gate_spice.NetlistError, match="assign"):
        convert(verilog=broken)


def test_missing_files_fail(tmp_path):
    out = tmp_path / "out.spice"
    status = gate_spice.main([str(tmp_path / "none.v"), os.path.join(CASES, "cells.spice"),
                              "--top", "pulse_keeper", "--ports", " ".join(PORTS), "-o", str(out)])
    assert status == 1
    assert not out.exists()


def test_empty_library_fails():
    with pytest.raises(gate_spice.NetlistError, match="no .subckt"):
        convert(library="* nothing here\n")
