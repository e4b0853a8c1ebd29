"""Wake again with the tone already present when the settle switches open."""

from . import waves
from .bench import (CLOCK_PERIOD, TRIM_TEMP, TRIM_VDD, Setup, cpu_figures, events, mems_divider, report,
                    run_command, simulate, transistor_tester, trim_code)
from .spice import SpiceError

FIRST_AT = 4.0e-3
FIRST_LENGTH = 1.0e-3
PEAK = 1e-3

# WUP falls about 4 T after the first burst ends at the shortest hold, and the settle
# switches stay closed for 16 to 20 T after that. A tone that starts 15 T after the
# burst is therefore on while every switch opens.
SECOND_DELAY = 15 * CLOCK_PERIOD
SECOND_LENGTH = 3.0e-3


def rewake_figures(found, first_end, second_at):
    """Figures of the run from its WUP edges; times in seconds in, ms out."""
    rises = waves.rises(found["wup"])
    falls = waves.falls(found["wup"])
    figures = {}
    fall = min((time for time in falls if time >= first_end - 0.5e-3), default=None)
    if fall is None:
        raise SpiceError("WUP did not fall after the first burst")
    if fall > second_at:
        raise SpiceError(f"WUP fell at {fall * 1e3:.3f} ms, after the second tone began")
    figures["fall_to_tone_ms"] = (second_at - fall) * 1e3
    again = min((time for time in rises if time > fall), default=None)
    if again is not None:
        figures["latency_ms"] = (again - second_at) * 1e3
    return figures


def main():
    setup = Setup.from_environment()
    code = trim_code(transistor_tester(setup, "search", TRIM_TEMP, TRIM_VDD))
    first_end = FIRST_AT + FIRST_LENGTH
    second_at = first_end + SECOND_DELAY
    stop = second_at + SECOND_LENGTH
    holds = [(0.0, 5), (first_end, 0)]
    source = PEAK / mems_divider(setup, setup.temp, setup.vdd)
    data = simulate(setup, "rewake", setup.temp, setup.vdd, code, holds,
                    [(FIRST_AT, first_end, source), (second_at, stop, source)], stop)
    figures = rewake_figures(events(data, setup.vdd), first_end, second_at)
    figures["code"] = code
    figures.update(cpu_figures(setup))
    report(figures)
    return 0


if __name__ == "__main__":
    run_command(main, "rewake")
