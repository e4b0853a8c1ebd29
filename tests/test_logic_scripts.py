import importlib.util
import json
import os
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"


def load(name):
    spec = importlib.util.spec_from_file_location(f"bench_{name}", BENCHES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


logic = load("logic")
flow = load("flow")


# LOGIC BENCH
LOGIC_OUTPUT = """\
VCD info: dumpfile not opened
failures = 0
checks = 93818
reset_unknowns = 0
virlo_ctrl_tb.sv:700: $finish called at 123 (1ps)
"""


def test_logic_figures_are_read():
    assert logic.parse_figures(LOGIC_OUTPUT) == {"failures": 0, "checks": 93818, "reset_unknowns": 0}


def test_logic_missing_figure_raises():
    text = LOGIC_OUTPUT.replace("checks = 93818\n", "")
    with pytest.raises(logic.BenchError, match="checks"):
        logic.parse_figures(text)


def test_logic_figure_printed_twice_raises():
    with pytest.raises(logic.BenchError, match="twice"):
        logic.parse_figures(LOGIC_OUTPUT + "failures = 0\n")


@pytest.mark.parametrize("value", ["", "x", "-1", "3.5", "12 checks"])
def test_logic_garbled_figure_raises(value):
    text = LOGIC_OUTPUT.replace("failures = 0", f"failures = {value}")
    with pytest.raises(logic.BenchError):
        logic.parse_figures(text)


def test_logic_truncated_output_raises():
    with pytest.raises(logic.BenchError, match="missing"):
        logic.parse_figures(LOGIC_OUTPUT[:30])


# FLOW SLACK
STA_OUTPUT = """\
OpenSTA 3.1.0
worst slack max 24411.8770
worst slack min 0.1779
"""


def test_flow_slacks_are_read():
    assert flow.parse_worst_slacks(STA_OUTPUT) == (24411.877, 0.1779)


def test_flow_negative_slack_is_kept():
    text = STA_OUTPUT.replace("0.1779", "-0.0420")
    assert flow.parse_worst_slacks(text)[1] == -0.042


def test_flow_missing_slack_raises():
    text = STA_OUTPUT.replace("worst slack min 0.1779\n", "")
    with pytest.raises(flow.BenchError, match="min"):
        flow.parse_worst_slacks(text)


def test_flow_slack_printed_twice_raises():
    with pytest.raises(flow.BenchError, match="twice"):
        flow.parse_worst_slacks(STA_OUTPUT + "worst slack max 1.0\n")


@pytest.mark.parametrize("line", [
    "worst slack max INF",
    "worst slack max abc",
    "worst slack max",
    "worst slack max 1.0 ns",
])
def test_flow_garbled_slack_raises(line):
    text = STA_OUTPUT.replace("worst slack max 24411.8770", line)
    with pytest.raises(flow.BenchError):
        flow.parse_worst_slacks(text)


def test_flow_empty_sta_output_raises():
    with pytest.raises(flow.BenchError):
        flow.parse_worst_slacks("")


# FLOW ROUTE
ROUTE_METRICS = json.dumps({
    "detailedroute__route__drc_errors__iter:0": 106,
    "detailedroute__route__drc_errors__iter:3": 0,
    "detailedroute__route__drc_errors": 0,
})
DRC_REPORT = """\
violation type: Short
    srcs: net1 net2
    bbox = ( 10.1, 20.2 ) - ( 10.3, 20.4 ) on Layer met1
violation type: Metal Spacing
    srcs: net3 net4
    bbox = ( 11.1, 21.2 ) - ( 11.3, 21.4 ) on Layer met2
"""


def test_flow_clean_route_is_read():
    assert flow.parse_route_violations(ROUTE_METRICS, "") == 0


def test_flow_route_violations_are_counted():
    metrics = ROUTE_METRICS.replace('"detailedroute__route__drc_errors": 0', '"detailedroute__route__drc_errors": 2')
    assert flow.parse_route_violations(metrics, DRC_REPORT) == 2


def test_flow_route_report_and_metrics_disagree_raises():
    with pytest.raises(flow.BenchError, match="lists"):
        flow.parse_route_violations(ROUTE_METRICS, DRC_REPORT)


def test_flow_missing_route_metric_raises():
    metrics = json.dumps({"detailedroute__route__drc_errors__iter:0": 106})
    with pytest.raises(flow.BenchError, match="no detailedroute"):
        flow.parse_route_violations(metrics, "")


def test_flow_route_metric_given_twice_raises():
    metrics = ROUTE_METRICS[:-1] + ', "detailedroute__route__drc_errors": 0}'
    with pytest.raises(flow.BenchError, match="twice"):
        flow.parse_route_violations(metrics, "")


def test_flow_other_repeated_metrics_are_allowed():
    metrics = ROUTE_METRICS[:-1] + ', "detailedroute__antenna__violating__nets": 0, "detailedroute__antenna__violating__nets": 0}'
    assert flow.parse_route_violations(metrics, "") == 0


@pytest.mark.parametrize("value", ['"0"', "-1", "1.5", "null", "true"])
def test_flow_garbled_route_metric_raises(value):
    metrics = ROUTE_METRICS.replace('"detailedroute__route__drc_errors": 0', f'"detailedroute__route__drc_errors": {value}')
    with pytest.raises(flow.BenchError):
        flow.parse_route_violations(metrics, "")


def test_flow_route_metrics_not_json_raises():
    with pytest.raises(flow.BenchError, match="JSON"):
        flow.parse_route_violations("detailedroute__route__drc_errors = 0", "")


# GATE-LEVEL TRACE
TRACE = """\
15264 000111
45782 000111
76300 010000
end 3
"""


def test_trace_is_read():
    assert logic.read_trace(TRACE) == [(15264, "000111"), (45782, "000111"), (76300, "010000")]


def test_equal_traces_have_no_differences():
    assert logic.count_differences(logic.read_trace(TRACE), logic.read_trace(TRACE)) == 0


def test_one_bit_difference_is_counted():
    other = TRACE.replace("76300 010000", "76300 010001")
    assert logic.count_differences(logic.read_trace(TRACE), logic.read_trace(other)) == 1


def test_unknown_output_is_a_difference():
    other = TRACE.replace("76300 010000", "76300 01000x")
    assert logic.count_differences(logic.read_trace(TRACE), logic.read_trace(other)) == 1


def test_shifted_edge_is_a_difference():
    other = TRACE.replace("45782 000111", "45783 000111")
    assert logic.count_differences(logic.read_trace(TRACE), logic.read_trace(other)) == 1


def test_missing_edges_are_differences():
    shorter = "15264 000111\nend 1\n"
    assert logic.count_differences(logic.read_trace(TRACE), logic.read_trace(shorter)) == 2


def test_trace_without_end_line_raises():
    with pytest.raises(logic.BenchError, match="end line"):
        logic.read_trace(TRACE.replace("end 3\n", ""))


def test_trace_shorter_than_its_end_line_raises():
    with pytest.raises(logic.BenchError, match="end line 3"):
        logic.read_trace(TRACE.replace("45782 000111\n", ""))


@pytest.mark.parametrize("line", ["76300 01000", "76300 0100001", "t 010000", "76300 010000 x", "76300 01o000", ""])
def test_garbled_trace_line_raises(line):
    with pytest.raises(logic.BenchError, match="garbled"):
        logic.read_trace(TRACE.replace("76300 010000", line))


@pytest.mark.parametrize("text", ["", "end 0\n", "end\n"])
def test_empty_trace_raises(text):
    with pytest.raises(logic.BenchError):
        logic.read_trace(text)


# GATE-LEVEL RUN
FIGURES_ONLY_BENCH = """\
module tiny_tb;
    initial begin
        $display("failures = 0");
        $display("checks = 5");
        $display("reset_unknowns = 0");
        $finish;
    end
endmodule
"""


def test_run_without_trace_raises(tmp_path):
    source = tmp_path / "tiny_tb.sv"
    source.write_text(FIGURES_ONLY_BENCH)
    with pytest.raises(flow.BenchError, match="no trace"):
        flow.simulate("tiny", (source,), (), tmp_path)


def test_run_that_stops_early_raises(tmp_path):
    source = tmp_path / "tiny_tb.sv"
    source.write_text(FIGURES_ONLY_BENCH.replace('        $display("reset_unknowns = 0");\n', ""))
    with pytest.raises(flow.BenchError, match="reset_unknowns"):
        flow.simulate("tiny", (source,), (), tmp_path)


# NETLIST EQUIVALENCE
@pytest.mark.parametrize("text", [
    "Networks are equivalent.  Time =     0.08 sec\n",
    "Networks are equivalent after structural hashing.\n",
])
def test_proof_is_read(text):
    assert flow.parse_equivalence('======== ABC command line "dsec a.aig b.aig"\n' + text) == 1


@pytest.mark.parametrize("text", [
    "Networks are NOT EQUIVALENT.  Time =     0.51 sec\n",
    "Networks are NOT EQUIVALENT after simulation.\n",
    "Networks are not equivalent.\n",
])
def test_counterexample_is_read(text):
    assert flow.parse_equivalence(text) == 0


@pytest.mark.parametrize("text", [
    "Networks are undecided (SAT solver timed out).\n",
    "Networks are UNDECIDED.  \n",
    "Networks are undecided (resource limits is reached).\n",
])
def test_undecided_proof_raises(text):
    with pytest.raises(flow.BenchError, match="undecided"):
        flow.parse_equivalence(text)


@pytest.mark.parametrize("text", [
    "",
    "Wrong input file format.\nReading AIG from file has failed.\n",
    "Networks are equivalent.\nNetworks are NOT EQUIVALENT.\n",
])
def test_missing_or_double_verdict_raises(text):
    with pytest.raises(flow.BenchError, match="verdicts"):
        flow.parse_equivalence(text)


# A flop reset by EN loads the inverse of D
KIT_NETLIST = r"""
module virlo_ctrl(CLK, EN, D, Q);
  input CLK;
  input EN;
  input D;
  output Q;
  wire data;
  sky130_fd_sc_hd__inv_1 gate (.A(D), .Y(data));
  sky130_fd_sc_hd__dfrtp_1 flop (.CLK(CLK), .D(data), .RESET_B(EN), .Q(Q));
  sky130_fd_sc_hd__tapvpwrvgnd_1 tap ();
endmodule
"""
KIT_LIBERTY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib" / flow.LIBERTY


def prove(tmp_path, second):
    first_path = tmp_path / "first.v"
    second_path = tmp_path / "second.v"
    first_path.write_text(KIT_NETLIST)
    second_path.write_text(second)
    env = {**os.environ, "TMPDIR": "/tmp"}
    return flow.netlist_equivalence(first_path, second_path, KIT_LIBERTY, tmp_path, env)


def test_equal_kit_netlists_are_proved(tmp_path):
    other = KIT_NETLIST.replace("inv_1 gate (.A(D), .Y(data))", "nand2_1 gate (.A(D), .B(D), .Y(data))")
    assert prove(tmp_path, other) == 1


def test_different_kit_netlists_are_caught(tmp_path):
    other = KIT_NETLIST.replace("inv_1 gate (.A(D), .Y(data))", "buf_1 gate (.A(D), .X(data))")
    assert prove(tmp_path, other) == 0


def test_flop_on_another_clock_is_caught(tmp_path):
    other = KIT_NETLIST.replace(".CLK(CLK)", ".CLK(EN)")
    assert prove(tmp_path, other) == 0


def test_cell_without_function_raises(tmp_path):
    other = KIT_NETLIST.replace("inv_1 gate (.A(D), .Y(data))", "dlclkp_1 gate (.GATE(D), .CLK(CLK), .GCLK(data))")
    with pytest.raises(flow.BenchError, match="yosys exited"):
        prove(tmp_path, other)


# COMMITTED ROUTED NETLIST
ROUTED_NETLIST = r"""module virlo_ctrl (CLK,
    CMP);
 input CLK;
 input [1:0] CMP;

 wire clknet_0_CLK;
 wire \state[0] ;

 sky130_fd_sc_hd__clkbuf_16 clkbuf_0_CLK (.A(CLK),
    .X(clknet_0_CLK));
 sky130_fd_sc_hd__dfrtp_1 \state[0]$_DFF_PN0_  (.D(CMP[0]),
    .Q(\state[0] ),
    .RESET_B(CMP[1]),
    .CLK(clknet_0_CLK));
 sky130_fd_sc_hd__clkbuf_1 clkload0 (.A(clknet_0_CLK));
endmodule
"""


def routed_differences(tmp_path, routed, committed=flow.ROUTED_HEADER + ROUTED_NETLIST):
    committed_path = tmp_path / "committed.v"
    routed_path = tmp_path / "6_final.v"
    committed_path.write_text(committed)
    routed_path.write_text(routed)
    return flow.netlist_differences(committed_path, routed_path)


def test_committed_netlist_with_its_header_matches(tmp_path):
    assert routed_differences(tmp_path, ROUTED_NETLIST) == []


def test_layout_of_the_text_is_ignored(tmp_path):
    routed = ROUTED_NETLIST.replace(",\n    .X(", ", .X(").replace("\n ", "\n\t").replace("  (", " (")
    assert routed_differences(tmp_path, routed) == []


@pytest.mark.parametrize("old, new", [
    ("clkbuf_16 clkbuf_0_CLK", "clkbuf_2 clkbuf_0_CLK"),
    (".RESET_B(CMP[1])", ".RESET_B(CLK)"),
    (".D(CMP[0])", ".D(CMP[1])"),
    (" sky130_fd_sc_hd__clkbuf_1 clkload0 (.A(clknet_0_CLK));\n", ""),
    ("clkload0", "clkload1"),
])
def test_one_cell_difference_is_caught(tmp_path, old, new):
    assert old in ROUTED_NETLIST
    differences = routed_differences(tmp_path, ROUTED_NETLIST.replace(old, new))
    assert len(differences) == (2 if old == "clkload0" else 1)


def test_added_cell_is_caught(tmp_path):
    routed = ROUTED_NETLIST.replace("endmodule", " sky130_fd_sc_hd__clkbuf_1 clkload1 (.A(CLK));\nendmodule")
    assert routed_differences(tmp_path, routed) == ["cell only in the routed netlist: clkload1 (sky130_fd_sc_hd__clkbuf_1)"]


def test_declaration_difference_is_caught(tmp_path):
    routed = ROUTED_NETLIST.replace(" wire clknet_0_CLK;\n", " wire clknet_0_CLK;\n wire spare;\n")
    assert routed_differences(tmp_path, routed) == ["declaration only in the routed netlist: wire spare"]


def test_missing_committed_netlist_raises(tmp_path):
    routed_path = tmp_path / "6_final.v"
    routed_path.write_text(ROUTED_NETLIST)
    with pytest.raises(flow.BenchError, match="missing"):
        flow.netlist_differences(tmp_path / "absent.v", routed_path)


@pytest.mark.parametrize("committed", [
    "",
    flow.ROUTED_HEADER,
    ROUTED_NETLIST[:len(ROUTED_NETLIST) // 2],
    ROUTED_NETLIST.replace(".CLK(clknet_0_CLK));", ".CLK(clknet_0_CLK);"),
    ROUTED_NETLIST.replace("module virlo_ctrl", "module other"),
])
def test_garbled_committed_netlist_raises(tmp_path, committed):
    with pytest.raises(flow.BenchError, match="can't be read"):
        routed_differences(tmp_path, ROUTED_NETLIST, committed)


def test_garbled_routed_netlist_raises(tmp_path):
    with pytest.raises(flow.BenchError, match="can't be read"):
        routed_differences(tmp_path, ROUTED_NETLIST.replace("(.A(CLK),", "(.A(CLK)"))
