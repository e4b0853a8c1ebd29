#!/usr/bin/env python3
"""Print the CPU seconds used so far by the ngspice run that called this script."""

import os
import sys
from pathlib import Path

SIMULATOR = "ngspice"


def read_stat(text):
    """Name, parent pid and used CPU ticks (user plus system) from /proc/PID/stat."""
    head, bracket, tail = text.rpartition(")")
    if not bracket or "(" not in head:
        raise ValueError("not a /proc stat line")
    name = head.split("(", 1)[1]
    fields = tail.split()
    if len(fields) < 13:
        raise ValueError("stat line too short")
    try:
        parent = int(fields[1])
        ticks = int(fields[11]) + int(fields[12])
    except ValueError as error:
        raise ValueError(f"garbled stat line: {error}") from None
    return name, parent, ticks


def simulator_seconds(pid, read, ticks_per_second, name=SIMULATOR):
    """CPU seconds of the nearest process called NAME at or above PID."""
    while pid > 1:
        process, parent, ticks = read_stat(read(pid))
        if process == name:
            return ticks / ticks_per_second
        pid = parent
    raise LookupError(f"no {name} process above this one")


def main():
    try:
        seconds = simulator_seconds(os.getppid(), lambda pid: Path(f"/proc/{pid}/stat").read_text(),
                                    os.sysconf("SC_CLK_TCK"))
    except (OSError, ValueError, LookupError) as error:
        print(f"cpu_seconds: {error}", file=sys.stderr)
        return 1
    print(f"cpu_s = {seconds:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
