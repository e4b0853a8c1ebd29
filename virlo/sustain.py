"""Continuous sound: WUP must stay high for as long as a tone lasts, and fall after it."""

from . import waves
from .bench import (CLOCK_PERIOD, Setup, cpu_figures, events, mems_divider, report, run_command,
                    simulate)
from .spice import SpiceError
from .trim import trimmed

HOLD = 5
TONE_LENGTH = 20e-3
FIRST_AT = 4.0e-3
GAP = 4.5e-3
LOUD_PEAK = 1e-3
THRESHOLD_FACTOR = 2.0

# The last edge of a tone reaches the silence count within the synchroniser's 3 T, and the
# count ends after 2^(HOLD+1) T. A tone that ends inside a settle window is seen only once the
# window's 24 T have passed, so the fall may come that much later.
FALL_LIMIT = (2 << HOLD) * CLOCK_PERIOD + 24 * CLOCK_PERIOD

# Release steps are read this long either side of each switch opening.
BEFORE_RELEASE = 2e-6
AFTER_RELEASE = CLOCK_PERIOD
PROBES = [("ap", "xdut.xcore.xafe.AP"), ("an", "xdut.xcore.xafe.AN"),
          ("settle_sf", "xdut.xcore.SETTLE_SF"), ("settle_oa", "xdut.xcore.SETTLE_OA"),
          ("settle_amp2", "xdut.xcore.SETTLE_AMP2")]


def value_at(times, values, time):
    """Linear interpolation of a sampled waveform at one instant inside it."""
    if not times or len(times) != len(values):
        raise ValueError("no samples to read")
    if not times[0] <= time <= times[-1]:
        raise ValueError(f"{time:g} s is outside the run")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= time:
            low = middle
        else:
            high = middle
    span = times[high] - times[low]
    share = (time - times[low]) / span if span > 0 else 0.0
    return values[low] + share * (values[high] - values[low])


def tone_figures(wup_edges, tones, stop):
    """Figures of WUP against a list of (start, end) tones; times in seconds in, ms out.

    A tone is held when WUP rises exactly once inside it, is high at its end, does not fall
    inside it, and falls once in the silence after it with no rise before the next tone.
    """
    rises, falls = waves.rises(wup_edges), waves.falls(wup_edges)
    if not tones:
        raise ValueError("no tones")
    figures = {"falls_in_tone": 0, "tones_held": 0}
    fall_delays = []
    for index, (start, end) in enumerate(tones):
        after = tones[index + 1][0] if index + 1 < len(tones) else stop
        rises_in = [time for time in rises if start <= time < end]
        falls_in = [time for time in falls if start <= time < end]
        falls_after = [time for time in falls if end <= time < after]
        rises_after = [time for time in rises if end <= time < after]
        figures["falls_in_tone"] += len(falls_in)
        if rises_in:
            figures[f"latency_{index + 1}_ms"] = (rises_in[0] - start) * 1e3
        if falls_after:
            fall_delays.append(falls_after[0] - end)
        else:
            fall_delays.append(after - end)
        held = (len(rises_in) == 1 and not falls_in and len(falls_after) == 1
                and not rises_after)
        figures["tones_held"] += int(held)
    figures["fall_after_tone_ms"] = max(fall_delays) * 1e3
    return figures


def release_steps(data, windows):
    """Change of AP - AN across every settle-switch opening that falls inside a quiet window.

    windows are (start, stop) spans of silence. Returns the steps in volts, in time order.
    """
    times = data["time"]
    difference = [p - n for p, n in zip(data["ap"], data["an"])]
    level = max(data["settle_sf"]) / 2
    steps = []
    for name in ["settle_sf", "settle_oa", "settle_amp2"]:
        for time in waves.falls(waves.edges(times, data[name], level)):
            if not any(start <= time - BEFORE_RELEASE and time + AFTER_RELEASE <= stop
                       for start, stop in windows):
                continue
            steps.append((time, value_at(times, difference, time + AFTER_RELEASE)
                          - value_at(times, difference, time - BEFORE_RELEASE)))
    return [step for _, step in sorted(steps)]


def main():
    setup = Setup.from_environment()
    code, threshold, _ = trimmed(setup)
    divider = mems_divider(setup, setup.temp, setup.vdd)

    peaks = [LOUD_PEAK, THRESHOLD_FACTOR * threshold]
    tones = []
    start = FIRST_AT
    for _ in peaks:
        tones.append((start, start + TONE_LENGTH))
        start += TONE_LENGTH + GAP
    stop = tones[-1][1] + GAP
    segments = [(begin, end, peak / divider) for (begin, end), peak in zip(tones, peaks)]
    data = simulate(setup, "sustain", setup.temp, setup.vdd, code, [(0.0, HOLD)], segments, stop,
                    probes=PROBES)

    found = events(data, setup.vdd)
    figures = tone_figures(found["wup"], tones, stop)
    quiet = [(0.0, tones[0][0])] + [(end, (tones[index + 1][0] if index + 1 < len(tones) else stop))
                                    for index, (_, end) in enumerate(tones)]
    # A part that misbehaves in a tone opens its switches at other times, which the held
    # rows catch; the three releases after enable are always in silence.
    steps = release_steps(data, quiet)
    if len(steps) < 3:
        raise SpiceError(f"{len(steps)} switch releases in silence, expected at least the 3 after enable")
    figures["release_step_uv"] = max(abs(step) for step in steps) * 1e6
    figures["code"] = code
    figures["thr_uv"] = threshold * 1e6
    figures["second_peak_uv"] = peaks[1] * 1e6
    figures.update(cpu_figures(setup))
    report(figures)
    print("# release steps (mV): " + " ".join(f"{step * 1e3:+.3f}" for step in steps))
    print("# wup edges: " + " ".join(f"{t * 1e3:.4f}{'+' if d > 0 else '-'}" for t, d in found["wup"]))
    return 0


if __name__ == "__main__":
    run_command(main, "sustain")
