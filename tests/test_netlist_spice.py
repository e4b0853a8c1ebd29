import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location(
    "netlist_spice", Path(__file__).resolve().parent.parent / "flow" / "netlist_spice.py")
netlist_spice = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(netlist_spice)

KIT = """
.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
.ends
.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y
.ends
.subckt sky130_fd_sc_hd__sdfbbp_1 CLK D RESET_B SCD SCE SET_B VGND VNB VPB VPWR Q
+ Q_N
.ends
"""

VERILOG = r"""
module tiny(CLK, \CMP[0] , Q);
  sky130_fd_sc_hd__dfrtp_1 \state[0]\sky130_fd_sc_hd__dfrtp_1  (
    .Q(\state[0] ),
    .RESET_B(reset_n),
    .D(_003_),
    .CLK(CLK)
  );
  sky130_fd_sc_hd__nand2_1 _104_ (
    .Y(_003_),
    .B(\CMP[0] ),
    .A(\state[0] )
  );
endmodule
"""


def spice_lines(verilog=VERILOG, ports=("CLK", "CMP0", "VDD", "VSS")):
    cells = netlist_spice.read_netlist(verilog, top="tiny")
    text = netlist_spice.to_spice(cells, netlist_spice.kit_pin_orders(KIT), top="tiny", ports=list(ports))
    return text.splitlines()


def test_pins_follow_the_kit_order_not_the_verilog_order():
    lines = spice_lines()
    assert "Xstate_0 CLK _003_ reset_n VSS VSS VDD VDD state_0 sky130_fd_sc_hd__dfrtp_1" in lines
    assert "X_104_ state_0 CMP0 VSS VSS VDD VDD _003_ sky130_fd_sc_hd__nand2_1" in lines


def test_the_subcircuit_holds_only_cells():
    lines = spice_lines()
    assert lines[0] == ".subckt tiny CLK CMP0 VDD VSS"
    assert all(line.startswith("X") for line in lines[1:-1])
    assert lines[-1] == ".ends tiny"


def test_continued_subckt_line_is_read():
    assert netlist_spice.kit_pin_orders(KIT)["sky130_fd_sc_hd__sdfbbp_1"][-2:] == ["Q", "Q_N"]


def test_missing_input_pin_fails():
    with pytest.raises(netlist_spice.NetlistError):
        spice_lines(VERILOG.replace(".B(\\CMP[0] ),", ""))


def test_cell_missing_from_the_kit_fails():
    with pytest.raises(netlist_spice.NetlistError):
        spice_lines(VERILOG.replace("sky130_fd_sc_hd__nand2_1", "nokit_nand2_1"))


def test_unconnected_port_fails():
    with pytest.raises(netlist_spice.NetlistError):
        spice_lines(ports=("CLK", "CMP0", "HOLD0", "VDD", "VSS"))
