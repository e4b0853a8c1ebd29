"""Running ngspice and reading what it wrote."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(" + NUMBER + r")\s*$")
FATAL = re.compile(r"(?im)^\s*(?:error|fatal)\b|simulation\(s\) aborted|doAnalyses: |"
                   r"timestep too small|could not find a valid modelname|no such vector|"
                   r"unknown subckt|unable to find definition|unable to open input file")


class SpiceError(RuntimeError):
    pass


def figures(text):
    """Every 'name = number' line, the last value of a name winning."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


STOPPED = re.compile(r"(?m)^.*condition met: stop\s+when .*\n(doAnalyses: (?:pause requested|Too many iterations "
                     r"without convergence)\s*\n)?(?:\s*\n)*tran simulation interrupted\s*$")


def check_log(text, stop_expected=False):
    """Refuse a log that shows a failure. ngspice reports a run ended by a 'stop when'
    condition with a 'pause requested' or a spurious iteration-limit line, which is dropped
    where a stop was asked for."""
    if stop_expected:
        text = STOPPED.sub("", text, count=1)
    match = FATAL.search(text)
    if match:
        start = text.rfind("\n", 0, match.start()) + 1
        end = text.find("\n", match.end())
        raise SpiceError("ngspice: " + text[start:end if end > 0 else None].strip())


def run(deck, folder, name, stop_expected=False):
    """Write deck to folder/name.sp, run ngspice in batch mode, return its log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                env=environment)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise SpiceError(f"ngspice exited with {result.returncode} on {path}")
    check_log(text, stop_expected)
    return text


def read_table(path, names):
    """Read a wrdata file written with wr_singlescale and wr_vecnames; its scale is "time"."""
    path = Path(path)
    if not path.exists():
        raise SpiceError(f"no waveform file {path}")
    lines = path.read_text().splitlines()
    if not lines:
        raise SpiceError(f"empty waveform file {path}")
    header = lines[0].split()
    columns = {"time": 0}
    for name in names:
        key = name.lower()
        matches = [i for i, column in enumerate(header) if column.lower() == key]
        if not matches:
            raise SpiceError(f"{path} has no column {name}")
        columns[name] = matches[0]
    table = {name: [] for name in columns}
    for line in lines[1:]:
        parts = line.split()
        if len(parts) != len(header):
            raise SpiceError(f"{path}: garbled row '{line[:60]}'")
        for name, index in columns.items():
            table[name].append(float(parts[index]))
    if len(table["time"]) < 2:
        raise SpiceError(f"{path} holds fewer than two samples")
    return table
