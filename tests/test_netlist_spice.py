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


# ROUTED NETLISTS
ROUTED_KIT = KIT + """
.subckt sky130_fd_sc_hd__clkbuf_16 A VGND VNB VPB VPWR X
.ends
.subckt sky130_fd_sc_hd__decap_3 VGND VNB VPB VPWR
.ends
.subckt sky130_fd_sc_hd__tapvpwrvgnd_1 VGND VPWR
.ends
.subckt sky130_fd_sc_hd__fill_1 VGND VNB VPB VPWR
.ends
"""

ROUTED = r"""// Generated for a test
module tiny (CLK,
    CMP);
 input CLK;
 input [1:0] CMP;

 wire clknet_0_CLK;
 wire [1:0] clknet_0_CMP;
 wire \state[0] ;
 wire _003_;

 sky130_fd_sc_hd__clkbuf_16 clkbuf_0_CLK (.A(CLK),
    .X(clknet_0_CLK));
 sky130_fd_sc_hd__clkbuf_16 \clkbuf_0_CMP[1]  (.A(CMP[1]),
    .X(clknet_0_CMP[1]));
 sky130_fd_sc_hd__clkbuf_16 clkload0 (.A(clknet_0_CMP[1]));
 sky130_fd_sc_hd__dfrtp_1 \state[0]$_DFF_PN0_  (.D(_003_),
    .Q(\state[0] ),
    .RESET_B(clknet_0_CMP[1]),
    .CLK(clknet_0_CLK));
 sky130_fd_sc_hd__nand2_1 _104_ (.A(\state[0] ),
    .B(CMP[0]),
    .Y(_003_));
 sky130_fd_sc_hd__decap_3 FILLER_0_1 ();
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_1 ();
 sky130_fd_sc_hd__fill_1 FILLER_0_2 ();
endmodule
"""
ROUTED_PORTS = ("CLK", "CMP1", "CMP0", "VDD", "VSS")


def routed_lines(verilog=ROUTED):
    cells = netlist_spice.read_netlist(verilog, top="tiny")
    text = netlist_spice.to_spice(cells, netlist_spice.kit_pin_orders(ROUTED_KIT), top="tiny",
                                  ports=list(ROUTED_PORTS))
    return text.splitlines()


def test_vector_ports_and_escaped_names_are_read():
    lines = routed_lines()
    assert "Xclkbuf_0_CMP_1 CMP1 VSS VSS VDD VDD clknet_0_CMP_1 sky130_fd_sc_hd__clkbuf_16" in lines
    assert "Xstate_0__DFF_PN0_ clknet_0_CLK _003_ clknet_0_CMP_1 VSS VSS VDD VDD state_0 " \
        "sky130_fd_sc_hd__dfrtp_1" in lines
    assert "X_104_ state_0 CMP0 VSS VSS VDD VDD _003_ sky130_fd_sc_hd__nand2_1" in lines


def test_dummy_load_output_is_left_open():
    assert "Xclkload0 clknet_0_CMP_1 VSS VSS VDD VDD open_1 sky130_fd_sc_hd__clkbuf_16" in routed_lines()


def test_tap_and_fill_cells_are_dropped_and_decap_cells_kept():
    lines = routed_lines()
    assert "XFILLER_0_1 VSS VSS VDD VDD sky130_fd_sc_hd__decap_3" in lines
    assert not any("tapvpwrvgnd" in line or "fill_1" in line for line in lines)
    assert len(lines) == 2 + 6


def test_declared_ports_are_split_into_bits():
    declarations, _ = netlist_spice.read_module(ROUTED, top="tiny")
    assert netlist_spice.port_nodes(declarations) == ["CLK", "CMP0", "CMP1"]
    netlist_spice.check_ports(declarations, ports=ROUTED_PORTS)


def test_missing_declared_port_fails():
    declarations, _ = netlist_spice.read_module(ROUTED, top="tiny")
    with pytest.raises(netlist_spice.NetlistError, match="HOLD0"):
        netlist_spice.check_ports(declarations, ports=(*ROUTED_PORTS, "HOLD0"))


def test_yosys_escaped_ports_are_declared_bits():
    text = "module tiny(\\CMP[0] , CLK);\n input \\CMP[0] ;\n wire \\CMP[0] ;\n input CLK;\n" \
        " sky130_fd_sc_hd__nand2_1 g (.A(\\CMP[0] ), .B(CLK), .Y());\nendmodule\n"
    declarations, _ = netlist_spice.read_module(text, top="tiny")
    assert netlist_spice.port_nodes(declarations) == ["CMP0", "CLK"]


def test_nets_that_fold_to_one_node_fail():
    text = ROUTED.replace(".B(CMP[0])", ".B(\\state_0 )")
    with pytest.raises(netlist_spice.NetlistError, match="both become node"):
        routed_lines(text)


def test_nets_that_differ_in_case_fail():
    text = ROUTED.replace(".B(CMP[0])", ".B(STATE_0)").replace(".A(\\state[0] )", ".A(state_0)")
    with pytest.raises(netlist_spice.NetlistError, match="both become node"):
        routed_lines(text)


@pytest.mark.parametrize("old, new", [
    ("endmodule", ""),
    ("module tiny", "module other"),
    (".B(CMP[0]),", ".B(CMP[0]) .C(CLK),"),
    (".B(CMP[0]),", ".B({CMP[0], CLK}),"),
    (".B(CMP[0]),", ".B(1'b0),"),
    (" wire _003_;", " reg _003_;"),
    (" input [1:0] CMP;", " input [1:] CMP;"),
    (".Y(_003_));", ".Y(_003_)"),
    ("    .Y(_003_));\n", ""),
    (" wire _003_;", " assign _003_ = CLK;"),
    ("endmodule", "wire stray\nendmodule"),
])
def test_garbled_netlist_fails(old, new):
    assert old in ROUTED
    with pytest.raises(netlist_spice.NetlistError):
        routed_lines(ROUTED.replace(old, new))


def test_instance_named_twice_fails():
    with pytest.raises(netlist_spice.NetlistError, match="twice"):
        routed_lines(ROUTED.replace("clkload0", "clkbuf_0_CLK"))


def test_pin_connected_twice_fails():
    with pytest.raises(netlist_spice.NetlistError, match="twice"):
        routed_lines(ROUTED.replace(".B(CMP[0]),", ".B(CMP[0]), .B(CLK),"))


def test_comments_and_escaped_semicolons_are_kept_apart():
    text = ROUTED.replace("_104_", "\\odd;name ").replace("// Generated", "/* a ; b */ // Generated")
    assert any(line.startswith("Xodd_name ") for line in routed_lines(text))
