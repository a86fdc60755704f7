"""Tests of the control logic's netlist generator"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))

import netlist  # noqa: E402

PINS = {
    "sky130_fd_sc_hd__and2b_2": ["A_N", "B", "VGND", "VNB", "VPB", "VPWR", "X"],
    "sky130_fd_sc_hd__and3_1": ["A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "X"],
    "sky130_fd_sc_hd__buf_4": ["A", "VGND", "VNB", "VPB", "VPWR", "X"],
    "sky130_fd_sc_hd__tapvpwrvgnd_1": ["VGND", "VPWR"],
}

HEADER = """module bound_ctrl(EN, POR_OK, BIAS_OK, TRIM, COMP_EN, BIAS_EN, PGOOD, TRIM_T);
  (* hdlname = "EN" *)
  input EN;
  wire EN;
  input POR_OK;
  input BIAS_OK;
  input [1:0] TRIM;
  output COMP_EN;
  output BIAS_EN;
  output PGOOD;
  output [2:0] TRIM_T;
  wire _7_;
"""

CELLS = """  sky130_fd_sc_hd__and3_1 _2_ (
    .A(BIAS_OK),
    .B(EN),
    .C(POR_OK),
    .X(COMP_EN)
  );
  sky130_fd_sc_hd__and2b_2 _0_ (.A_N(TRIM[0]), .B(TRIM[1]), .X(TRIM_T[2]));
  sky130_fd_sc_hd__and3_1 _3_ (.A(EN), .B(POR_OK), .C(POR_OK), .X(BIAS_EN));
  sky130_fd_sc_hd__buf_4 _4_ (.A(POR_OK), .X(PGOOD));
  sky130_fd_sc_hd__buf_4 _5_ (.A(TRIM[0]), .X(TRIM_T[0]));
  sky130_fd_sc_hd__and3_1 _6_ (.A(TRIM[1]), .B(TRIM[0]), .C(_7_), .X(TRIM_T[1]));
  sky130_fd_sc_hd__buf_4 _8_ (.A(EN), .X(_7_));
  sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_1 ();
"""


def write_verilog(tmp_path, body):
    path = tmp_path / "1_2_yosys.v"
    path.write_text(HEADER + body + "endmodule\n")
    return path


def test_cells_follow_the_kit_pin_order(tmp_path):
    print("writing a netlist from a small synthesised module")
    output = tmp_path / "bound_ctrl.spice"
    netlist.write_spice(netlist.read_cells(write_verilog(tmp_path, CELLS)), PINS, output)
    lines = output.read_text().splitlines()
    assert lines[0] == "* BOUND control logic"
    assert f".subckt bound_ctrl {' '.join(netlist.PORTS)}" in lines
    assert "x2 BIAS_OK EN POR_OK VSS VSS VDDC VDDC COMP_EN sky130_fd_sc_hd__and3_1" in lines
    assert "x0 TRIM0 TRIM1 VSS VSS VDDC VDDC TRIM_T2 sky130_fd_sc_hd__and2b_2" in lines
    assert "x6 TRIM1 TRIM0 n7 VSS VSS VDDC VDDC TRIM_T1 sky130_fd_sc_hd__and3_1" in lines
    assert not any("tapvpwrvgnd" in line for line in lines)
    assert lines[-1] == ".ends bound_ctrl"


@pytest.mark.parametrize("body", [
    CELLS + "  assign TRIM_T[0] = TRIM[0];\n",
    CELLS + "  sky130_fd_sc_hd__buf_4 _9_ (.A(1'h0), .X(_7_));\n",
    CELLS.replace(".C(_7_), ", ""),
    CELLS.replace("sky130_fd_sc_hd__and2b_2", "sky130_fd_sc_hd__nokit_1"),
    CELLS.replace("_8_ (", "_6_ ("),
])
def test_unexpected_netlist_stops_the_generator(tmp_path, body):
    with pytest.raises(SystemExit):
        netlist.write_spice(netlist.read_cells(write_verilog(tmp_path, body)), PINS, tmp_path / "out.spice")


def test_port_that_reaches_no_cell_stops_the_generator(tmp_path):
    body = CELLS.replace("  sky130_fd_sc_hd__buf_4 _4_ (.A(POR_OK), .X(PGOOD));\n", "")
    with pytest.raises(SystemExit):
        netlist.write_spice(netlist.read_cells(write_verilog(tmp_path, body)), PINS, tmp_path / "out.spice")


def test_kit_spice_gives_the_committed_cells_their_pins():
    pins = netlist.kit_pins()
    assert pins["sky130_fd_sc_hd__and2b_2"] == PINS["sky130_fd_sc_hd__and2b_2"]
    assert pins["sky130_fd_sc_hd__buf_4"] == PINS["sky130_fd_sc_hd__buf_4"]
