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
)
ROUTE_METRIC = "detailedroute__route__drc_errors"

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


class BenchError(Exception):
    pass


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


def run(command, cwd, log, env=None):
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=stream, stderr=subprocess.STDOUT)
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
