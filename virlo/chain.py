"""Whole-chain bench: tester trim, then enable, silence, a burst and silence again."""

from . import waves
from .bench import (CLOCK_PERIOD, ENABLE_AT, TRIM_TEMP, TRIM_VDD, Played, Setup, amplitude_figures,
                    cpu_figures, events, mems_divider, report, run_command, simulate, tone_at_mems,
                    transistor_tester, trim_code)

BURST_AT = 4.0e-3
BURST_LENGTH = 2.0e-3
AFTER_FALL = 3.0e-3
BURST_PEAK = 1e-3


def chain_figures(found, enable_at, burst_at, burst_end, stop):
    """Figures of one chain run from its edges; times in seconds in, ms out."""
    armed = waves.rises(found["armed"])
    armed_falls = waves.falls(found["armed"])
    wup_rises = waves.rises(found["wup"])
    wup_falls = waves.falls(found["wup"])
    figures = {"function": 0}
    if not armed:
        return figures
    armed_at = armed[0]
    figures["armed_ms"] = (armed_at - enable_at) * 1e3
    if wup_rises:
        figures["wup_rise_ms"] = (wup_rises[0] - enable_at) * 1e3
    if wup_falls:
        figures["wup_fall_ms"] = (wup_falls[0] - enable_at) * 1e3
    first_wake = wup_rises[0] if wup_rises else None
    quiet_end = burst_at if first_wake is None else min(first_wake, burst_at)
    figures["quiet_after_armed_ms"] = max(0.0, quiet_end - armed_at) * 1e3
    in_burst = [time for time in wup_rises if burst_at <= time <= burst_end]
    if in_burst:
        figures["latency_ms"] = (in_burst[0] - burst_at) * 1e3
    fall = waves.first_after(wup_falls, in_burst[0]) if in_burst else None
    if fall is not None:
        later = waves.first_after(wup_rises, fall)
        figures["quiet_after_fall_ms"] = ((later if later is not None else stop) - fall) * 1e3
    edges = sorted(waves.rises(found["cmp0"]) + waves.falls(found["cmp0"]) +
                   waves.rises(found["cmp1"]) + waves.falls(found["cmp1"]))
    first = waves.first_after(edges, burst_at)
    if first is not None:
        figures["first_edge_us"] = round((first - burst_at) * 1e6, 2)
    good = (len(armed) == 1 and not armed_falls and len(wup_rises) == 1 and len(wup_falls) == 1
            and bool(in_burst) and fall is not None and fall >= burst_end - 0.5e-3)
    figures["function"] = 1 if good else 0
    return figures


def main():
    setup = Setup.from_environment()
    search = transistor_tester(setup, "search", TRIM_TEMP, TRIM_VDD)
    code = trim_code(search)

    burst_end = BURST_AT + BURST_LENGTH
    stop = burst_end + AFTER_FALL + 64 * CLOCK_PERIOD
    holds = [(0.0, 5), (burst_end, 0)]
    source = BURST_PEAK / mems_divider(setup, setup.temp, setup.vdd)
    data = simulate(setup, "chain", setup.temp, setup.vdd, code, holds, [(BURST_AT, burst_end, source)], stop)
    found = events(data, setup.vdd)
    figures = chain_figures(found, ENABLE_AT, BURST_AT, burst_end, stop)

    wake = waves.first_after(waves.rises(found["wup"]), BURST_AT)
    burst = Played("burst", code, BURST_PEAK, source, wake is not None,
                   tone_at_mems(data, BURST_AT, burst_end if wake is None else wake))
    print("# " + burst.line())
    figures.update(amplitude_figures([search], [burst]))
    figures["code"] = code
    figures.update(cpu_figures(setup))
    report(figures)
    for name in ["wup", "armed"]:
        print(f"# {name} edges: " + " ".join(f"{t * 1e3:.4f}{'+' if d > 0 else '-'}" for t, d in found[name]))
    return 0


if __name__ == "__main__":
    run_command(main, "chain")
