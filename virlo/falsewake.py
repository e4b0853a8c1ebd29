import math
import resource
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import numpy as np

from . import model, waves
from .bench import (SIGNALS, TRIM_TEMP, TRIM_VDD, Setup, deck, events, report, run_command,
                    transistor_tester, trim_code)
from .model_bench import on_grid, simulate_blocks
from .spice import SpiceError, read_table, run

STEP = 10e-6                  # PWL step, Nyquist at 50 kHz
ARMED_BY = 2.0e-3             # after t = 0, or the segment is void
MARGIN = 0.5e-3               # after ARMED, before anything is counted
SILENCE = 125e-3              # counted in each segment when ARMED comes at ARMED_BY
STOP = ARMED_BY + MARGIN + SILENCE
HOLD = 0                      # shortest hold, 2 periods
WORKERS = 4
TARGET_TRIPS = 4.0
SEEDS = {"nominal": (101, 102, 103, 104, 105, 106), "raised": (201, 202, 203, 204, 205, 206)}
SAMPLE = 2e-6                 # grid for the statistics of AP - AN
PROBES = ["v(xdut.xcore.xafe.AP)", "v(xdut.xcore.xafe.AN)"]


# NOISE SEQUENCE
def loglog(frequency, grid, values):
    """Values at the given frequencies, interpolated in log-log on a rising grid."""
    grid, values = np.asarray(grid, float), np.asarray(values, float)
    if np.any(values <= 0):
        raise ValueError("cannot interpolate a density that is not positive")
    return np.exp(np.interp(np.log(frequency), np.log(grid), np.log(values)))


def noise_samples(frequencies, density, count, step, seed):
    """count samples, step apart, of Gaussian noise with the given one-sided density in V/rtHz.

    The sequence is built bin by bin in the frequency domain, so it is periodic in count steps.
    Every bin from 1 / (count step) up to the last one under Nyquist is filled, and DC and
    Nyquist are left empty.
    """
    bins = np.fft.rfftfreq(count, step)
    inside = (bins > 0) & (bins < 0.5 / step * (1 - 1e-9))
    if bins[inside][0] < frequencies[0] * (1 - 1e-9) or bins[inside][-1] > frequencies[-1] * (1 + 1e-9):
        raise ValueError(f"the density runs from {frequencies[0]:g} to {frequencies[-1]:g} Hz and does not "
                         f"cover {bins[inside][0]:g} to {bins[inside][-1]:g} Hz")
    level = np.zeros(len(bins))
    level[inside] = loglog(bins[inside], frequencies, density) * math.sqrt(count / (2 * step))
    generator = np.random.default_rng(seed)
    phasors = (generator.standard_normal(len(bins)) + 1j * generator.standard_normal(len(bins))) / math.sqrt(2)
    return np.fft.irfft(level * phasors, count)


def pwl_source(name, node, samples, step, per_line=8):
    points = [f"{index * step:.9g} {value:.6e}" for index, value in enumerate(samples)]
    lines = [f"{name} {node} 0 pwl("]
    lines += ["+ " + " ".join(points[start:start + per_line]) for start in range(0, len(points), per_line)]
    lines.append("+ )")
    return "\n".join(lines)


# PLAYED BAND
def played_noise(frequencies, output, source, step, length, factor=1.0):
    """Density at AP - AN when the source density is played as a PWL of the given step and length.

    Linear interpolation between the points shapes the sequence by sinc^2(f step) and adds its
    image above Nyquist, which reaches the comparators through the path's gain at that frequency.
    The band runs from 1 / length to the end of the .noise grid, where the grid stops.
    """
    frequencies = np.asarray(frequencies, float)
    transfer = np.asarray(output, float) / np.asarray(source, float)
    nyquist, low = 0.5 / step, 1 / length
    top = min(1 / step - low, frequencies[-1])
    if low < frequencies[0] or nyquist > top:
        raise ValueError("the .noise grid does not cover the played band")
    inner = frequencies[(frequencies > low) & (frequencies < top)]
    grid = np.unique(np.concatenate([[low, nyquist, top], inner]))
    mirrored = np.where(grid <= nyquist, grid, 1 / step - grid)
    density = (loglog(mirrored, frequencies, source) * loglog(grid, frequencies, transfer)
               * np.sinc(grid * step) ** 2 * factor)
    return model.Noise(list(grid), list(density))


def log10_expected(blocks, noise, code, seconds):
    """log10 of the trips of either comparator that the model expects in the given silence."""
    estimate = model.Model(blocks.chain, blocks.comparators, noise)
    return estimate.log10_false_wakes_per_hour(code) + math.log10(seconds / 3600)


def log10_expected_offset(blocks, noise, code, seconds, offset):
    """The same with a fixed offset at AP - AN, which comparator 0 sees as +v and comparator 1 as -v."""
    moved = [model.Comparator([t - sign * offset for t in c.trip], [r - sign * offset for r in c.release])
             for sign, c in zip((1, -1), blocks.comparators)]
    return log10_expected(model.Model(blocks.chain, moved, None), noise, code, seconds)


def raise_factor(expected, target, low=1.0, high=1e3):
    """Factor at which expected(factor) reaches the target, by bisection in log."""
    if not expected(low) < target < expected(high):
        raise ValueError(f"the expected count does not reach {target:g} between factors {low:g} and {high:g}")
    while high / low > 1 + 1e-6:
        middle = math.sqrt(low * high)
        if expected(middle) < target:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


# SEGMENTS
@dataclass
class Segment:
    name: str
    seed: int
    armed: float
    counted: float            # seconds after ARMED and the margin
    wakes: int
    trips: tuple              # CMP0 and CMP1 rises
    offset: float             # mean of AP - AN from the margin to the first wake
    sigma: float              # rms of AP - AN about that mean

    def line(self):
        return (f"{self.name}: seed {self.seed}, ARMED {self.armed * 1e3:.3f} ms, counted "
                f"{self.counted * 1e3:.2f} ms, wakes {self.wakes}, CMP0 rises {self.trips[0]}, "
                f"CMP1 rises {self.trips[1]}, AP-AN {self.offset * 1e3:+.3f} mV mean, {self.sigma * 1e3:.3f} mV rms")


def swap(text, old, new):
    found = text.count(old)
    if found != 1:
        raise SpiceError(f"the macro deck holds '{old.strip()}' {found} times, not once")
    return text.replace(old, new)


def segment_deck(setup, code, samples, stop, table):
    text = deck(setup, setup.temp, setup.vdd, code, [(0.0, HOLD)], [], stop, table)

    # The tone source stays silent, so the noise takes its place at TONE, behind the board's 1 pF.
    text = swap(text, "\nbtone TONE 0 V = 0\n", "\n" + pwl_source("vnoise", "TONE", samples, STEP) + "\n")
    text = swap(text, "\n.save ", "\n.save " + " ".join(PROBES) + " ")
    return swap(text, f"\nwrdata {table} ", f"\nlet vd = {PROBES[0]} - {PROBES[1]}\nwrdata {table} vd ")


def measure(name, seed, data, vdd, stop):
    """Counts of one segment after ARMED and the margin; a segment that cannot be counted is void."""
    if data["time"][-1] < stop * (1 - 1e-6):
        raise SpiceError(f"{name}: the run stopped at {data['time'][-1] * 1e3:.3f} ms, not {stop * 1e3:.3f} ms")
    found = events(data, vdd)
    armed = waves.rises(found["armed"])
    if not armed or armed[0] > ARMED_BY:
        raise SpiceError(f"{name}: ARMED did not rise by {ARMED_BY * 1e3:g} ms ({armed})")
    if waves.falls(found["armed"]) or len(armed) > 1:
        raise SpiceError(f"{name}: ARMED fell after it rose")
    wakes = waves.rises(found["wup"])
    if wakes and wakes[0] < armed[0]:
        raise SpiceError(f"{name}: WUP rose at {wakes[0] * 1e3:.3f} ms, before ARMED")

    start = armed[0] + MARGIN
    first = waves.first_after(wakes, start)
    end = stop if first is None else first
    grid = np.arange(start, end, SAMPLE)
    if len(grid) > 1:
        values = np.interp(grid, data["time"], data["vd"])
        offset, sigma = float(np.mean(values)), float(np.std(values))
    else:
        offset = sigma = math.nan
    return Segment(name, seed, armed[0], stop - start, sum(1 for t in wakes if t >= start),
                   tuple(sum(1 for t in waves.rises(found[k]) if t >= start) for k in ["cmp0", "cmp1"]),
                   offset, sigma)


def run_segment(setup, name, seed, code, frequencies, source, stop):
    count = int(round(stop / STEP)) + 1
    samples = noise_samples(frequencies, source, count, STEP, seed)
    folder = setup.folder / name
    table = f"{name}.dat"
    run(segment_deck(setup, code, samples, stop, table), folder, name)
    data = read_table(folder / table, SIGNALS + ["vd"])
    (folder / table).unlink()
    return measure(name, seed, data, setup.vdd, stop)


def run_segments(setup, jobs):
    """Each job is (name, seed, code, frequencies, source density, stop); at most WORKERS run at once."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [pool.submit(run_segment, setup, *job) for job in jobs]
        try:
            segments = [future.result() for future in futures]
        except BaseException:
            for future in futures:
                future.cancel()
            raise
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    spent = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    setup.cpu_seconds += spent
    setup.simulated += sum(job[-1] for job in jobs)
    setup.runs += len(jobs)
    return segments, spent


# THE BENCH
def totals(segments):
    counted = [s for s in segments if not math.isnan(s.sigma)]
    weights = [s.counted for s in counted]
    return {
        "wakes": sum(s.wakes for s in segments),
        "trips": sum(sum(s.trips) for s in segments),
        "seconds": sum(s.counted for s in segments),
        "sigma": math.sqrt(sum(w * s.sigma ** 2 for w, s in zip(weights, counted)) / sum(weights)) if counted else math.nan,
        "offset": math.sqrt(sum(s.offset ** 2 for s in counted) / len(counted)) if counted else math.nan,
    }


def main():
    started = time.monotonic()
    setup = Setup.from_environment()
    blocks, record = simulate_blocks(setup, "corner", setup.temp, setup.vdd)
    code = trim_code(transistor_tester(setup, "search", TRIM_TEMP, TRIM_VDD))

    # PLAYED NOISE
    frequencies = record["noise"]["frequency"]
    divider = on_grid(frequencies, record["gain"]["frequency"], record["gain"]["divider"])
    source = [density / ratio for density, ratio in zip(record["noise"]["input"], divider)]
    length = (int(round(STOP / STEP)) + 1) * STEP
    played = played_noise(frequencies, record["noise"]["output"], source, STEP, length)
    planned = len(SEEDS["raised"]) * SILENCE

    def raised(factor):
        return model.Noise(played.frequencies, [d * factor for d in played.density])

    factor = raise_factor(lambda k: 10 ** log10_expected(blocks, raised(k), code, planned), TARGET_TRIPS)

    # SILENCE
    jobs = [(f"{run_name}{index + 1}", seed, code, frequencies,
             [d * (factor if run_name == "raised" else 1.0) for d in source], STOP)
            for run_name, seeds in SEEDS.items() for index, seed in enumerate(seeds)]
    segments, spent = run_segments(setup, jobs)
    for segment in segments:
        print("# " + segment.line())

    inside = [(f, d) for f, d in zip(frequencies, source) if 1 / length <= f <= 0.5 / STEP]
    sequence = math.sqrt(model.integrate([f for f, _ in inside], [d * d for _, d in inside]))
    found = {"code": code, "model_code": blocks.trim_code(), "band_low_hz": 1 / length,
             "band_high_hz": 0.5 / STEP, "step_us": STEP * 1e6, "margin_ms": MARGIN * 1e3,
             "source_nominal_uvrms": sequence * 1e6, "band_noise_uvrms": record["band_noise"] * 1e6,
             "full_band_log10_per_hour": blocks.log10_false_wakes_per_hour(code)}
    for run_name, scale in [("nominal", 1.0), ("raised", factor)]:
        mine = totals([s for s in segments if s.name.startswith(run_name)])
        noise = raised(scale)
        expected = log10_expected(blocks, noise, code, mine["seconds"])
        found.update({
            f"wakes_{run_name}": mine["wakes"],
            f"trips_{run_name}": mine["trips"],
            f"expected_{run_name}": 10 ** expected,
            f"log10_expected_{run_name}": expected,
            f"expected_{run_name}_with_offsets": sum(
                10 ** log10_expected_offset(blocks, noise, code, s.counted, s.offset)
                for s in segments if s.name.startswith(run_name) and not math.isnan(s.offset)),
            f"silence_{run_name}_ms": mine["seconds"] * 1e3,
            f"sigma_{run_name}_mv": mine["sigma"] * 1e3,
            f"model_sigma_{run_name}_mv": noise.sigma() * 1e3,
            f"offset_{run_name}_mv": mine["offset"] * 1e3,
        })
    found["raise_factor"] = factor
    found["zero_rate_hz"] = played.zero_rate()
    found["trip_sigmas_nominal"] = min(c.trip[code] for c in blocks.comparators) / played.sigma()
    found["cpu_s"] = setup.cpu_seconds
    found["silence_cpu_s"] = spent
    found["silence_cpu_s_per_ms"] = spent / (sum(job[-1] for job in jobs) * 1e3)
    found["wall_s"] = time.monotonic() - started
    report(found)
    return 0


if __name__ == "__main__":
    run_command(main, "falsewake")
