#!/usr/bin/env python3
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from logic import BenchError, count_differences, parse_figures, read_trace  # noqa: E402

CONFIG = ROOT / "flow/config.mk"
SDC = ROOT / "flow/constraint.sdc"
DESIGN = "virlo_ctrl"
PLATFORM = "sky130hd"
CORNERS = ("slow", "fast")
FIGURES = (
    "setup_slack_slow_ns",
    "hold_slack_slow_ns",
    "setup_slack_fast_ns",
    "hold_slack_fast_ns",
    "route_violations",
    "gate_failures",
    "gate_checks",
    "gate_reset_unknowns",
    "gate_differences",
    "netlist_equivalent",
)
ROUTE_METRIC = "detailedroute__route__drc_errors"

# NETLISTS
RTL = ROOT / "rtl/virlo_ctrl.sv"
TESTBENCH = ROOT / "rtl/virlo_ctrl_tb.sv"
KIT_MODELS = ("primitives.v", "sky130_fd_sc_hd.v")
SYNTH_NETLIST = ROOT / "build/synth/virlo_ctrl.v"  # simulated by the idle bench
LIBERTY = "sky130_fd_sc_hd__tt_025C_1v80.lib"
PROOF_SECONDS = 300

# One corner for each session, with clocks propagated as after the tree
STA_SCRIPT = """\
foreach library {{{libraries}}} {{
    read_liberty $library
}}
read_verilog {netlist}
link_design {design}
read_spef {spef}
read_sdc {sdc}
set_propagated_clock [all_clocks]
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
"""

# Clocks and asynchronous resets become logic (clk2fflogic), so that a flop on
# the wrong clock is caught too. A model with one global clock proves such a
# swap equal. Flops start at zero in both netlists. The kit's clock gates have no
# Liberty function, so read_liberty skips them and hierarchy -check stops at one.
AIGER_SCRIPT = """\
read_liberty -ignore_miss_func {liberty}
read_verilog {netlist}
delete t:sky130_fd_sc_hd__tap* t:sky130_fd_sc_hd__fill* t:sky130_fd_sc_hd__decap*
hierarchy -check -top {design}
flatten
select -assert-none t:sky130_fd_sc_hd__*
check -assert
splitnets -ports
opt_clean -purge
clk2fflogic
techmap
aigmap
setundef -init -zero
write_aiger -symbols {aiger}
"""


def parse_worst_slacks(text):
    """Return (setup, hold) in ns from the report_worst_slack lines of one session."""
    found = {}
    for line in text.splitlines():
        if not line.strip().startswith("worst slack"):
            continue
        match = re.fullmatch(r"\s*worst slack (max|min) (\S+)\s*", line)
        if not match:
            raise BenchError(f"unparsed slack line: {line.strip()!r}")
        kind, value = match.groups()
        if kind in found:
            raise BenchError(f"worst {kind} slack printed twice")
        try:
            slack = float(value)
        except ValueError:
            raise BenchError(f"worst {kind} slack is not a number: {value!r}") from None
        if not math.isfinite(slack):
            raise BenchError(f"worst {kind} slack is {value}, so no path was timed")
        found[kind] = slack
    missing = [kind for kind in ("max", "min") if kind not in found]
    if missing:
        raise BenchError("no worst slack for " + ", ".join(missing))
    return found["max"], found["min"]


def refuse_second_count(pairs):
    # The flow repeats some antenna metrics, so only the route count must be unique
    if [key for key, _ in pairs].count(ROUTE_METRIC) > 1:
        raise BenchError(f"{ROUTE_METRIC} given twice")
    return dict(pairs)


def parse_route_violations(metrics_text, drc_text):
    """Violations after detailed routing, from its metrics and its DRC report, which must agree."""
    try:
        metrics = json.loads(metrics_text, object_pairs_hook=refuse_second_count)
    except json.JSONDecodeError as error:
        raise BenchError(f"route metrics are not JSON: {error}") from None
    if not isinstance(metrics, dict) or ROUTE_METRIC not in metrics:
        raise BenchError(f"route metrics have no {ROUTE_METRIC}")
    count = metrics[ROUTE_METRIC]
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise BenchError(f"{ROUTE_METRIC} is not a count: {count!r}")

    listed = sum(1 for line in drc_text.splitlines() if line.startswith("violation type:"))
    if listed != count:
        raise BenchError(f"the DRC report lists {listed} violations, the metrics {count}")
    return count


def parse_equivalence(text):
    """1 for a proof, 0 for a counterexample, from the one verdict line of dsec."""
    verdicts = [line.strip() for line in text.splitlines() if line.strip().startswith("Networks are")]
    if len(verdicts) != 1:
        raise BenchError(f"dsec gave {len(verdicts)} verdicts, not one")
    verdict = verdicts[0]
    if re.match(r"Networks are equivalent\b", verdict):
        return 1
    if re.match(r"Networks are not equivalent\b", verdict, re.IGNORECASE):
        return 0
    raise BenchError(f"the equivalence proof is undecided: {verdict!r}")


def run(command, cwd, log, env=None, timeout=None):
    with open(log, "w") as stream:
        try:
            result = subprocess.run(command, cwd=cwd, env=env, stdout=stream, stderr=subprocess.STDOUT,
                                    timeout=timeout)
        except subprocess.TimeoutExpired:
            raise BenchError(f"{command[0]} ran out of its {timeout} s, log in {log}") from None
    if result.returncode != 0:
        lines = Path(log).read_text(errors="replace").splitlines()
        sys.stderr.write("\n".join(lines[-40:]) + "\n")
        raise BenchError(f"{command[0]} exited with {result.returncode}, log in {log}")
    return Path(log).read_text(errors="replace")


def flow_variable(make, name, work, env):
    text = run([*make, f"print-{name}"], work, work / f"print_{name}.log", env)
    for line in text.splitlines():
        if line.startswith(f"{name}:"):
            value = line.split(":", 1)[1].split()
            if value:
                return value
    raise BenchError(f"the flow gives no {name}")


def time_corner(corner, libraries, results, work):
    script = work / f"sta_{corner}.tcl"
    script.write_text(STA_SCRIPT.format(
        libraries=" ".join(libraries),
        netlist=results / "6_final.v",
        design=DESIGN,
        spef=results / "6_final.spef",
        sdc=SDC,
    ))
    text = run(["sta", "-no_init", "-exit", str(script)], work, work / f"sta_{corner}.log")
    return parse_worst_slacks(text)


def simulate(name, sources, defines, work):
    """Run the testbench on one design and return its figures and trace."""
    image = work / f"{name}.vvp"
    trace = work / f"{name}.trace"
    run(["iverilog", "-g2012", *(f"-D{define}" for define in defines), "-o", str(image),
         *(str(source) for source in sources)], work, work / f"iverilog_{name}.log")
    output = run(["vvp", "-n", str(image), f"+trace={trace}"], work, work / f"vvp_{name}.log")
    figures = parse_figures(output)
    if not trace.is_file():
        raise BenchError(f"the {name} run wrote no trace")
    if figures["failures"]:
        sys.stderr.write(output)
    return figures, read_trace(trace.read_text())


def gate_level(netlist, models, work):
    """The testbench on the routed netlist, and its trace against the RTL's in the same bench."""
    _, reference = simulate("rtl", (RTL, TESTBENCH), ("GATE_BENCH",), work)
    sources = (*(models / name for name in KIT_MODELS), netlist, TESTBENCH)
    figures, trace = simulate("gate", sources, ("FUNCTIONAL", "UNIT_DELAY=#1", "GATE_BENCH"), work)
    return {
        "gate_failures": figures["failures"],
        "gate_checks": figures["checks"],
        "gate_reset_unknowns": figures["reset_unknowns"],
        "gate_differences": count_differences(reference, trace),
    }


def write_aiger(name, netlist, liberty, work, env):
    script = work / f"aiger_{name}.ys"
    aiger = work / f"{name}.aig"
    script.write_text(AIGER_SCRIPT.format(liberty=liberty, netlist=netlist, design=DESIGN, aiger=aiger))
    run(["yosys", "-q", "-s", str(script)], work, work / f"aiger_{name}.log", env)
    if not aiger.is_file():
        raise BenchError(f"yosys wrote no {aiger.name}")
    return aiger


def netlist_equivalence(synthesised, routed, liberty, work, env):
    if not synthesised.is_file():
        raise BenchError(f"{synthesised} is missing, so make synth has not run")
    first = write_aiger("synth", synthesised, liberty, work, env)
    second = write_aiger("routed", routed, liberty, work, env)
    text = run(["yosys-abc", "-c", f"dsec -T {PROOF_SECONDS} {first.name} {second.name}"],
               work, work / "dsec.log", env, timeout=2 * PROOF_SECONDS)
    return parse_equivalence(text)


def main(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise BenchError("FLOW_HOME is not set")
    env = dict(os.environ)
    env.setdefault("PDK_ROOT", "/opt/pdk")
    env.pop("MAKEFLAGS", None)

    # A fresh run folder, so that no step is taken from an earlier run
    run_folder = work / "orfs"
    if run_folder.exists():
        shutil.rmtree(run_folder)
    run_folder.mkdir(parents=True)
    make = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}"]

    run([*make, "finish"], run_folder, work / "flow.log", env)

    results = run_folder / "results" / PLATFORM / DESIGN / "base"
    logs = run_folder / "logs" / PLATFORM / DESIGN / "base"
    reports = run_folder / "reports" / PLATFORM / DESIGN / "base"
    figures = {}
    for corner in CORNERS:
        libraries = flow_variable(make, f"{corner.upper()}_LIB_FILES", run_folder, env)
        setup, hold = time_corner(corner, libraries, results, work)
        figures[f"setup_slack_{corner}_ns"] = f"{setup:.4f}"
        figures[f"hold_slack_{corner}_ns"] = f"{hold:.4f}"

    figures["route_violations"] = parse_route_violations(
        (logs / "5_2_route.json").read_text(),
        (reports / "5_route_drc.rpt").read_text(),
    )

    kit = Path(env["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd"
    figures.update(gate_level(results / "6_final.v", kit / "verilog", work))
    figures["netlist_equivalent"] = netlist_equivalence(
        SYNTH_NETLIST, results / "6_final.v", kit / "lib" / LIBERTY, work, {**env, "TMPDIR": "/tmp"})

    for name in FIGURES:
        print(f"{name} = {figures[name]}")


if __name__ == "__main__":
    try:
        if os.environ.get("SIGNOFF_DIR"):
            work = Path(os.environ["SIGNOFF_DIR"]).resolve()
            work.mkdir(parents=True, exist_ok=True)
            main(work)
        else:
            with tempfile.TemporaryDirectory(prefix="virlo_flow_") as folder:
                main(Path(folder))
    except (BenchError, OSError) as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        sys.exit(1)
