#!/usr/bin/env python3
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ("rtl/virlo_ctrl.sv", "rtl/virlo_ctrl_tb.sv")
FIGURES = ("failures", "checks", "reset_unknowns")
TRACE_LINE = re.compile(r"(\d+) ([01xz]{6})")  # time in ns, then WUP ARMED NORMAL SETTLE_SF SETTLE_OA SETTLE_AMP2


class BenchError(Exception):
    pass


def parse_figures(text, names=FIGURES):
    """Return {name: int} for lines 'name = N'; every name exactly once."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=(.*)", line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.group(1), match.group(2).strip()
        if name in found:
            raise BenchError(f"{name} printed twice")
        if not re.fullmatch(r"\d+", value):
            raise BenchError(f"{name} is not a count: {value!r}")
        found[name] = int(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError("missing from the bench output: " + ", ".join(missing))
    return found


def read_trace(text):
    """Return [(time in ns, outputs)] of a trace that ends with its own line count."""
    lines = text.splitlines()
    if not lines:
        raise BenchError("the trace is empty")
    end = re.fullmatch(r"end (\d+)", lines[-1].strip())
    if not end:
        raise BenchError("the trace has no end line, so its run stopped early")
    body = lines[:-1]
    if int(end.group(1)) != len(body):
        raise BenchError(f"the trace holds {len(body)} clock edges, its end line {end.group(1)}")

    edges = []
    for number, line in enumerate(body, 1):
        match = TRACE_LINE.fullmatch(line.strip())
        if not match:
            raise BenchError(f"trace line {number} is garbled: {line!r}")
        edges.append((int(match.group(1)), match.group(2)))
    if not edges:
        raise BenchError("the trace holds no clock edges")
    return edges


def count_differences(reference, trace):
    """Clock edges at which two traces disagree; an edge that only one of them holds counts too."""
    differing = sum(1 for wanted, seen in zip(reference, trace) if wanted != seen)
    return differing + abs(len(reference) - len(trace))


def run(command, cwd, log):
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.stderr.write(result.stdout + result.stderr)
        raise BenchError(f"{command[0]} exited with {result.returncode}")
    return result.stdout


def main(work):
    image = work / "virlo_ctrl_tb.vvp"
    run(["iverilog", "-g2012", "-o", str(image), *SOURCES], ROOT, work / "iverilog.log")
    output = run(["vvp", "-n", str(image)], work, work / "vvp.log")

    # A bench that stops early prints no figures, so the parser catches it
    figures = parse_figures(output)
    if figures["failures"]:
        sys.stderr.write(output)
    for name in FIGURES:
        print(f"{name} = {figures[name]}")


if __name__ == "__main__":
    try:
        if os.environ.get("SIGNOFF_DIR"):
            work = Path(os.environ["SIGNOFF_DIR"])
            work.mkdir(parents=True, exist_ok=True)
            main(work)
        else:
            with tempfile.TemporaryDirectory(prefix="virlo_logic_") as folder:
                main(Path(folder))
    except (BenchError, OSError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
