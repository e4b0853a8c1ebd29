import importlib.util
import json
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
