"""Silence bench: EN pulsed once for each trim code in one transient, no tone."""

import os
import re
import resource
import subprocess

from . import waves
from .bench import (CLOCK_PERIOD, ENABLE_AT, SIGNALS, Setup, charge, check_start, cpu_figures, deck, events,
                    report, run_command)
from .spice import SpiceError, check_log, read_table

CODES = 16
QUIET = 2.0e-3

# EN stays high past the latest ARMED (40 T after a two-period reset release, 1.31 ms) by the
# whole quiet window, so every code is watched for at least QUIET. It is low for two clock
# periods between codes: the controller resets at once, VBP and VBN reach their rails within
# a few microseconds, and TRIM changes in the middle of the gap.
HIGH = 1.35e-3 + QUIET
LOW = 2 * CLOCK_PERIOD
PERIOD = HIGH + LOW
RAIL = 5e-3                   # VBP from VDD and VBN from VSS at each EN rise, volts

AFE = "xdut.xcore.xafe."
PROBES = [("ap", AFE + "AP"), ("an", AFE + "AN"), ("vbp", AFE + "VBP"), ("vbn", AFE + "VBN")]


# CO-SIMULATION TIME
# At an EN fall the controller's reset moves every settle driver at once, and ngspice can reject
# the analog step in which the EN bridge already woke Icarus. The shim then reports a time
# reversal of under a nanosecond and runs on, so such lines are counted here rather than refused.
# A reversal longer than a tenth of a clock edge still fails the run.
REVERSAL = re.compile(r"(?m)^Error: time reversal \(([-+.0-9eE]+)->([-+.0-9eE]+)\) in Icarus Shim VPI!\s*$")
LONGEST_REVERSAL = 2e-9


def reversals(log):
    """Remove the shim's short time reversals from a log; returns (log, count, longest in s)."""
    spans = [float(ahead) - float(behind) for ahead, behind in REVERSAL.findall(log)]
    if any(span > LONGEST_REVERSAL for span in spans):
        raise SpiceError(f"co-simulation time went back {max(spans) * 1e9:.2f} ns")
    return REVERSAL.sub("", log), len(spans), max(spans, default=0.0)


def simulate_silence(setup, name, trim, enable, stop):
    """The silence transient, run like bench.simulate but with the shim's reversals counted."""
    table = f"{name}.dat"
    text = deck(setup, setup.temp, setup.vdd, trim, [(0.0, 5)], [], stop, table, probes=PROBES, enable=enable)
    (setup.folder / f"{name}.sp").write_text(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(setup.folder / f"{name}.log", "w") as handle:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=setup.folder, stdout=handle,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                env=dict(os.environ, OMP_NUM_THREADS="1"))
    log = (setup.folder / f"{name}.log").read_text(errors="replace")
    if result.returncode != 0:
        raise SpiceError(f"ngspice exited with {result.returncode} on {name}.sp")
    log, count, longest = reversals(log)
    check_log(log)
    check_start(log, name)
    data = read_table(setup.folder / table, SIGNALS + [probe for probe, _ in PROBES])
    charge(setup, before, data["time"][-1])
    (setup.folder / table).unlink()
    return data, {"cosim_reversals": count, "cosim_reversal_ns": longest * 1e9}


def schedule():
    """EN (rise, fall) pairs and the TRIM steps, one code a period."""
    enable = [(ENABLE_AT + code * PERIOD, ENABLE_AT + code * PERIOD + HIGH) for code in range(CODES)]
    trim = [(0.0, 0)] + [(rise - LOW / 2, code) for code, (rise, _) in enumerate(enable) if code]
    return enable, trim


def value_at(times, values, instant):
    for index in range(1, len(times)):
        if times[index] >= instant:
            t0, t1 = times[index - 1], times[index]
            share = (instant - t0) / (t1 - t0) if t1 > t0 else 1.0
            return values[index - 1] + share * (values[index] - values[index - 1])
    raise SpiceError(f"no sample at {instant * 1e3:.3f} ms")


def silence_figures(data, found, enable, vdd):
    """Codes that woke within QUIET of their ARMED rise, and the largest |AP - AN| in those
    windows in mV. found holds the edges of wup and armed; a missing signal, a code without
    ARMED or one whose window is cut short by EN's fall fails the bench."""
    for name in ["time", "ap", "an", "vbp", "vbn"]:
        if name not in data or not data[name]:
            raise SpiceError(f"no {name} signal")
    for name in ["wup", "armed"]:
        if name not in found:
            raise SpiceError(f"no {name} edges")
    times = data["time"]
    armed_rises = waves.rises(found["armed"])
    wup_rises = waves.rises(found["wup"])
    woke, largest, lines = 0, 0.0, []
    for code, (rise, fall) in enumerate(enable):
        vbp, vbn = value_at(times, data["vbp"], rise), value_at(times, data["vbn"], rise)
        if vdd - vbp > RAIL or vbn > RAIL:
            raise SpiceError(f"code {code}: VBP {vbp:.4f} V and VBN {vbn:.4f} V at EN's rise, not at their rails")
        armed = waves.first_after(armed_rises, rise, fall)
        if armed is None:
            raise SpiceError(f"code {code}: ARMED did not rise while EN was high")
        if fall - armed < QUIET:
            raise SpiceError(f"code {code}: EN fell {(fall - armed) * 1e3:.3f} ms after ARMED, short of the window")
        end = armed + QUIET
        early = waves.first_after(wup_rises, rise, armed)
        wake = waves.first_after(wup_rises, armed, end)
        if early is not None:
            wake = early
        window = [abs(p - n) for t, p, n in zip(times, data["ap"], data["an"]) if armed <= t <= end]
        if not window:
            raise SpiceError(f"code {code}: no samples after ARMED")
        largest = max(largest, max(window))
        woke += wake is not None
        shown = "none" if wake is None else f"{(wake - armed) * 1e3:.3f} ms after ARMED"
        lines.append(f"code {code}: ARMED {(armed - rise) * 1e3:.3f} ms after EN, WUP {shown}, "
                     f"largest |AP - AN| {max(window) * 1e3:.2f} mV")
    return {"woke_codes": woke, "max_apan_mv": largest * 1e3}, lines


def main():
    setup = Setup.from_environment()
    enable, trim = schedule()
    stop = enable[-1][1]
    data, cosim = simulate_silence(setup, "silence", trim, enable, stop)
    figures, lines = silence_figures(data, events(data, setup.vdd), enable, setup.vdd)
    figures.update(cosim)
    for line in lines:
        print("# " + line)
        setup.note(line)
    figures.update(cpu_figures(setup))
    report(figures)
    return 0


if __name__ == "__main__":
    run_command(main, "silence")
