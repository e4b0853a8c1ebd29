"""Model bench: block simulations and one transistor trim at the corner, and their agreement."""

import json
import math
import resource
from dataclasses import replace

from . import model, waves
from .bench import (EDGE, TRIAL_TONE_AT, TRIM_TEMP, TRIM_VDD, Setup, charge, events, header_at, macro_text, report,
                    run_command, simulate)
from .noise import at_frequency, check_operating_point
from .search import search_code
from .spice import SpiceError, read_table, run
from .trim import trimmed

CODES = 16
NOISE_BAND = (600.0, 2000.0)
BAND_EDGE_DB = 3.0103


# SIGNAL PATH DECK
# Asleep and armed as in the gain and noise benches, with one AC and one noise analysis over a
# band wide enough for the noise's crossing rate.
PATH = """\
vsupply VDD 0 {vdd}
vss VSS 0 0
xibias IBIAS VDD board_ibias
ven EN 0 {vdd}
vsettle SETTLE 0 0
vnormal NORMAL 0 0
vtrim3 TRIM3 0 0
vtrim2 TRIM2 0 {vdd}
vtrim1 TRIM1 0 0
vtrim0 TRIM0 0 {vdd}
vtone TONE 0 dc 0 ac 1
xmems TONE MEMS board_mems
xafe VDD VSS MEMS SFOUT IBIAS EN TRIM3 TRIM2 TRIM1 TRIM0
+ SETTLE SETTLE SETTLE NORMAL BIAS_OK CMP1 CMP0 virlo_afe
csfout SFOUT 0 200f                 ; main channel's input

* The pseudo-resistor nodes need a gmin far under the default; see the noise bench.
.option gmin=1e-13
.option sparse

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
op
ac dec 40 10u 1meg
let sf = mag(v(SFOUT)/v(MEMS))
let oa = mag(v(xafe.OAP, xafe.OAN)/v(SFOUT))
let amp2 = mag(v(xafe.AP, xafe.AN)/v(xafe.OAP, xafe.OAN))
let chain = mag(v(xafe.AP, xafe.AN)/v(MEMS))
let phase = cph(v(xafe.AP, xafe.AN)/v(MEMS))
let divider = mag(v(MEMS))
wrdata path_gain.dat sf oa amp2 chain phase divider
noise v(xafe.AP, xafe.AN) vtone dec 40 1m 100k
setplot previous
wrdata path_noise.dat onoise_spectrum
.endc
.end
"""


def path_deck(setup, temp, vdd):
    return "\n".join(["Virlo signal path for the model", header_at(setup, temp, vdd), setup.netlist.read_text(),
                      macro_text(top=False), PATH])


# COMPARATOR DECK
# The comparators take VBP from the bias block and the board's reference, because an
# ideal 100 nA reference sets VBP 10 mV off the macro's and moves every trip point.
# Each code gets a rise to +VHI and back, then the same towards -VHI, each as 12 geometric
# steps, so every trip point sees the same relative slew. Both halves of the differential
# input sit behind an estimate of AMP2's output resistance.
HOLD, RAMP, CROSS = 0.2e-3, 6e-3, 0.1e-3
VLO, VHI, STEPS = 4e-3, 120e-3, 12
SEGMENT = HOLD + 4 * RAMP + 2 * CROSS

TRIP = """\
vdd VDD 0 {vdd}
vss VSS 0 0
xibias IBIAS VDD board_ibias
ven EN 0 {vdd}
vsettle SETTLE 0 0
vnormal NORMAL 0 0
xbias VDD VSS IBIAS EN SETTLE SETTLE SETTLE NORMAL VBP VBN VCM VB_SF BIAS_OK
+ SW_SF SW_SFB SW_OA SW_OAB SW_AMP2 SW_AMP2B NP NPB virlo_bias
{trim}
vdp SRCP VCM pwl({half}) r=0
vdn VCM SRCN pwl({half}) r=0
rsp SRCP INP 50k
rsn SRCN INN 50k
xcmp0 VDD 0 INP INN TRIM3 TRIM2 TRIM1 TRIM0 OUT0 VBP EN virlo_cmp
xcmp1 VDD 0 INN INP TRIM3 TRIM2 TRIM1 TRIM0 OUT1 VBP EN virlo_cmp
{loads}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(INP) v(INN) v(OUT0) v(OUT1)
tran 2u {stop:.9g} 0 5u
let vd = v(INP) - v(INN)
let out0 = v(OUT0)
let out1 = v(OUT1)
wrdata trip.dat vd out0 out1
.endc
.end
"""

# Minimum kit inverters: the board's drivers of the trim pins, and each output's next stage
# (the capture flop's clock input) with 3 fF of wire.
INVERTER = """\
xp{name} {out} {gate} VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn{name} {out} {gate} 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42"""


def sweep_points(segments=CODES):
    """Differential input against time over every segment, as (time, volts)."""
    rise = [VLO * (VHI / VLO) ** (i / STEPS) for i in range(STEPS + 1)]
    points = []
    points.append((0.0, VLO))
    for index in range(segments):
        t = index * SEGMENT + HOLD
        for sign in (1, -1):
            for level in rise[1:] + rise[-2::-1]:
                t += RAMP / STEPS
                points.append((t, sign * level))
            t += CROSS
            points.append((t, -sign * VLO))
    return points


def trip_deck(setup, temp, vdd, codes=tuple(range(CODES))):
    points = sweep_points(len(codes))
    half = " ".join(f"{t:.9g} {v / 2:.9g}" for t, v in points)
    trim = []
    for bit in range(4):
        levels = " ".join(f"{i * SEGMENT + (EDGE if i else 0):.9g} {0.0 if (code >> bit) & 1 else vdd:g} "
                          f"{(i + 1) * SEGMENT:.9g} {0.0 if (code >> bit) & 1 else vdd:g}"
                          for i, code in enumerate(codes))
        trim.append(f"vt{bit} TRIMB{bit} 0 pwl({levels})")
        trim.append(INVERTER.format(name=f"t{bit}", out=f"TRIM{bit}", gate=f"TRIMB{bit}"))
    loads = [INVERTER.format(name=f"l{k}", out=f"OUTB{k}", gate=f"OUT{k}") + f"\ncout{k} OUT{k} 0 3f"
             for k in range(2)]
    body = (TRIP.replace("{trim}", "\n".join(trim)).replace("{half}", half)
            .replace("{loads}", "\n".join(loads)).replace("{stop:.9g}", f"{len(codes) * SEGMENT:.9g}"))
    return "\n".join(["Virlo comparator trip points for the model", header_at(setup, temp, vdd),
                      setup.netlist.read_text(), macro_text(top=False), body])


# MEASUREMENTS
def level_at(times, values, instant):
    for index in range(1, len(times)):
        if times[index - 1] <= instant <= times[index]:
            span = times[index] - times[index - 1]
            share = (instant - times[index - 1]) / span if span else 0.0
            return values[index - 1] + share * (values[index] - values[index - 1])
    raise ValueError(f"{instant:g} s is outside the record")


def trip_tables(times, vd, outputs, vdd, codes=CODES, segment=SEGMENT):
    """Trip and release points of each comparator for each code, from one sweep.

    Comparator 0 trips on the positive half of a segment and comparator 1, with swapped
    inputs, on the negative half. Each must rise and fall exactly once in its half."""
    tables = []
    for index, output in enumerate(outputs):
        found = waves.edges(times, output, vdd / 2)
        sign = 1 if index == 0 else -1
        trips, releases = [], []
        for code in range(codes):
            start = code * segment + (0 if index == 0 else segment / 2)
            stop = start + segment / 2
            rising = [t for t, d in found if d > 0 and start <= t < stop]
            falling = [t for t, d in found if d < 0 and start <= t < stop]
            if len(rising) != 1 or len(falling) != 1 or falling[0] < rising[0]:
                raise SpiceError(f"comparator {index} at code {code}: {len(rising)} rises and {len(falling)} "
                                 "falls in its half of the sweep, expected one of each in order")
            trips.append(sign * level_at(times, vd, rising[0]))
            releases.append(sign * level_at(times, vd, falling[0]))
        tables.append(model.Comparator(trips, releases))
    return tables


def corner_below(frequencies, gain, reference=model.TONE_HZ):
    """Highest frequency under the reference where the gain is 3 dB under its reference value."""
    target = level_at(frequencies, gain, reference) / 10 ** (BAND_EDGE_DB / 20)
    found = None
    for index in range(1, len(frequencies)):
        if frequencies[index] > reference:
            break
        low, high = gain[index - 1], gain[index]
        if (low - target) * (high - target) <= 0 and low != high:
            found = frequencies[index - 1] + (target - low) / (high - low) * (frequencies[index] - frequencies[index - 1])
    if found is None:
        raise ValueError("the gain does not fall 3 dB below the reference")
    return found


def corner_above(frequencies, gain, reference=model.TONE_HZ):
    """Lowest frequency over the reference where the gain is 3 dB under its reference value."""
    target = level_at(frequencies, gain, reference) / 10 ** (BAND_EDGE_DB / 20)
    for index in range(1, len(frequencies)):
        if frequencies[index - 1] < reference:
            continue
        low, high = gain[index - 1], gain[index]
        if (low - target) * (high - target) <= 0 and low != high:
            return frequencies[index - 1] + (target - low) / (high - low) * (frequencies[index] - frequencies[index - 1])
    raise ValueError("the gain does not fall 3 dB above the reference")


def group_delay(frequencies, phase, at=model.TONE_HZ):
    """-d(phase)/d(omega) across the grid points either side of a frequency."""
    for index in range(1, len(frequencies)):
        if frequencies[index - 1] <= at < frequencies[index]:
            return -(phase[index] - phase[index - 1]) / (2 * math.pi * (frequencies[index] - frequencies[index - 1]))
    raise ValueError(f"{at:g} Hz is outside the grid")


def chain_from(table):
    frequencies = table["time"]
    phase = level_at(frequencies, table["phase"], model.TONE_HZ)
    turns = phase / math.pi
    if abs(turns - round(turns)) > 0.25:
        raise ValueError(f"the path's phase at 1 kHz is {math.degrees(phase):.1f} deg, far from in or out of phase")
    return model.Chain(
        follower=level_at(frequencies, table["sf"], model.TONE_HZ),
        amplifier=level_at(frequencies, table["oa"], model.TONE_HZ),
        amp2=level_at(frequencies, table["amp2"], model.TONE_HZ),
        corners=tuple(corner_below(frequencies, table[name]) for name in ["divider", "oa", "amp2"]),
        upper=corner_above(frequencies, table["chain"]),
        delay=group_delay(frequencies, table["phase"]),
        inverting=round(turns) % 2 == 1)


def band_noise(frequencies, density, gain, band=NOISE_BAND):
    """Input-referred rms noise over a band, from output densities and the gain on the same grid.
    The input density is interpolated in log-log at the band's ends where the grid misses them."""
    referred = [d / g for d, g in zip(density, gain)]
    inside = [(f, r) for f, r in zip(frequencies, referred) if band[0] < f < band[1]]
    ends = [(edge, at_frequency(frequencies, referred, edge)) for edge in band]
    points = [ends[0], *inside, ends[1]]
    if len(points) < 3:
        raise ValueError("no grid point inside the noise band")
    return math.sqrt(model.integrate([f for f, _ in points], [r * r for _, r in points]))


def on_grid(frequencies, grid, values):
    """Values of a finer or wider grid at each of the given frequencies, which must lie on it."""
    found, index = [], 0
    for frequency in frequencies:
        while index < len(grid) and grid[index] < frequency * (1 - 1e-6):
            index += 1
        if index == len(grid) or abs(grid[index] / frequency - 1) > 1e-6:
            raise SpiceError(f"{frequency:g} Hz of the noise grid is not on the AC grid")
        found.append(values[index])
    return found


# AFTER THE RELEASE
# The settle switches store what their nodes carry when they open, charge injection included,
# and the pseudo-resistors then hold that point for seconds. A tester trial starts its tone
# there, so the offset at AP - AN and the blocks' 1 kHz gains are taken from the whole macro
# enabled in silence and then given a tone far under any threshold. The OA's gain at that point
# differs from the one at the DC operating point by up to 0.7 dB (ff, 27 C).
OFFSET_FROM = 1.30e-3         # after ARMED, which rises at 1.287 ms
RELEASE_CODE = 5
RELEASE_PEAK = 100e-6         # at MEMS
FIT = (1.55e-3, 3.55e-3)      # two whole periods of the tone, its onset left behind
RELEASE_STOP = 3.6e-3
SAMPLE = 1e-6
PROBES = [("sfout", "SFOUT"), ("oap", "xdut.xcore.xafe.OAP"), ("oan", "xdut.xcore.xafe.OAN"),
          ("ap", "xdut.xcore.xafe.AP"), ("an", "xdut.xcore.xafe.AN")]


def held_offset(times, vd, start=OFFSET_FROM, stop=TRIAL_TONE_AT):
    """Mean of AP - AN over a window of silence, on a uniform grid."""
    if times[0] > start or times[-1] < stop:
        raise SpiceError(f"the record runs from {times[0]:g} to {times[-1]:g} s, not over the offset window")
    _, values = waves.resample(times, vd, start, stop, SAMPLE)
    return sum(values) / len(values)


def block_gains(data, window=FIT):
    """1 kHz gains of the follower, OA and AMP2 from one record, by least squares on each node."""
    def peak(values):
        return waves.tone_amplitude(data["time"], values, model.TONE_HZ, *window)

    mems = peak(data["mems"])
    sfout = peak(data["sfout"])
    oa = peak([p - n for p, n in zip(data["oap"], data["oan"])])
    amp2 = peak([p - n for p, n in zip(data["ap"], data["an"])])
    chain = [mems, sfout, oa, amp2]
    if mems <= 0 or any(after < 1e-3 * before for before, after in zip(chain, chain[1:])):
        raise SpiceError("a block's output carries no tone")
    return sfout / mems, oa / sfout, amp2 / oa


def simulate_release(setup, label, temp, vdd, divider):
    """Held offset and block gains of the whole macro after the settle release."""
    source = RELEASE_PEAK / divider
    data = simulate(setup, f"release_{label}", temp, vdd, RELEASE_CODE, [(0.0, 5)],
                    [(TRIAL_TONE_AT, RELEASE_STOP, source)], RELEASE_STOP, probes=PROBES)
    found = events(data, vdd)
    armed = [t for t, d in found["armed"] if d > 0]
    if not armed or armed[0] > OFFSET_FROM or any(d > 0 for _, d in found["wup"]):
        raise SpiceError(f"release_{label}: ARMED did not rise before {OFFSET_FROM * 1e3:g} ms, or WUP rose")
    offset = held_offset(data["time"], [p - n for p, n in zip(data["ap"], data["an"])])
    return offset, block_gains(data)


# BLOCK SIMULATIONS
def simulate_path(setup, label, temp, vdd):
    """Chain and noise of the asleep path, and the tables that the record keeps."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = run(path_deck(setup, temp, vdd), setup.folder, f"path_{label}")
    check_operating_point(log)
    gain = read_table(setup.folder / "path_gain.dat", ["sf", "oa", "amp2", "chain", "phase", "divider"])
    noise = read_table(setup.folder / "path_noise.dat", ["onoise_spectrum"])
    for name in ["path_gain.dat", "path_noise.dat"]:
        (setup.folder / name).rename(setup.folder / name.replace(".dat", f"_{label}.dat"))
    charge(setup, before, 0.0)

    frequencies = noise["time"]
    chain_gain = on_grid(frequencies, gain["time"], gain["chain"])
    record = {
        "temp": temp, "vdd": vdd,
        "gain": {name: gain[name] for name in ["sf", "oa", "amp2", "chain", "phase", "divider"]} | {"frequency": gain["time"]},
        "noise": {"frequency": frequencies, "output": noise["onoise_spectrum"],
                  "input": [d / g for d, g in zip(noise["onoise_spectrum"], chain_gain)]},
        "band_noise": band_noise(frequencies, noise["onoise_spectrum"], chain_gain),
    }
    return chain_from(gain), model.Noise(frequencies, noise["onoise_spectrum"]), record


def sweep_codes(setup, label, temp, vdd, codes=tuple(range(CODES))):
    """Trip and release points of both comparators at each of the codes, in that order."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    run(trip_deck(setup, temp, vdd, codes), setup.folder, f"trip_{label}")
    sweep = read_table(setup.folder / "trip.dat", ["vd", "out0", "out1"])
    (setup.folder / "trip.dat").unlink()
    charge(setup, before, 0.0)
    return trip_tables(sweep["time"], sweep["vd"], [sweep["out0"], sweep["out1"]], vdd, codes=len(codes))


def released(setup, label, temp, vdd, chain, record):
    """The chain with the gains after the release, and the offset held there."""
    divider = level_at(record["gain"]["frequency"], record["gain"]["divider"], model.TONE_HZ)
    offset, (follower, amplifier, amp2) = simulate_release(setup, label, temp, vdd, divider)
    record["offset"] = offset
    record["released_gains"] = [follower, amplifier, amp2]
    record["ac_gains"] = [chain.follower, chain.amplifier, chain.amp2]
    return replace(chain, follower=follower, amplifier=amplifier, amp2=amp2), offset


def simulate_blocks(setup, label, temp, vdd):
    """Every block at one temperature and supply, with the comparators at every code."""
    chain, noise, record = simulate_path(setup, label, temp, vdd)
    chain, offset = released(setup, label, temp, vdd, chain, record)
    comparators = sweep_codes(setup, label, temp, vdd)
    record["trip"] = [c.trip for c in comparators]
    record["release"] = [c.release for c in comparators]
    return model.Model(chain, comparators, noise, offset), record


def searched_code(setup, temp, vdd):
    """The tester's four trials on the blocks at the trim's conditions. The comparators are swept
    at the codes that the search tries alone, so the other codes stay unknown."""
    chain, noise, record = simulate_path(setup, "trim", temp, vdd)
    chain, offset = released(setup, "trim", temp, vdd, chain, record)
    trips = [[math.nan] * CODES for _ in range(2)]
    releases = [[math.nan] * CODES for _ in range(2)]

    def wakes(code):
        for index, table in enumerate(sweep_codes(setup, f"trim_code{code}", temp, vdd, (code,))):
            trips[index][code], releases[index][code] = table.trip[0], table.release[0]
        blocks = model.Model(chain, [model.Comparator(t, r) for t, r in zip(trips, releases)], noise, offset)
        return blocks.trip_threshold(code) <= model.TEST_PEAK

    code, tried = search_code(wakes)
    record["tried"] = [{"code": candidate, "woke": woke} for candidate, woke in tried]
    record["trip"], record["release"] = trips, releases
    return code, record


def main():
    setup = Setup.from_environment()
    at_corner, record = simulate_blocks(setup, "corner", setup.temp, setup.vdd)
    records = {"corner": record}
    if (setup.temp, setup.vdd) == (TRIM_TEMP, TRIM_VDD):
        code = at_corner.trim_code()
    else:
        code, records["trim"] = searched_code(setup, TRIM_TEMP, TRIM_VDD)
    thr = at_corner.trip_threshold(code)
    transistor_code, transistor_thr, testers = trimmed(setup)
    error = model.db(thr / transistor_thr)

    chain, noise = at_corner.chain, at_corner.noise
    sigma = noise.sigma()
    first = at_corner.comparators[0]
    amplitudes = [thr * 10 ** (step / 400) for step in range(-240, 241)]
    found = {
        "agreement_db": abs(error),
        "model_error_db": error,
        "code": code,
        "thr_uv": thr * 1e6,
        "transistor_code": transistor_code,
        "transistor_thr_uv": transistor_thr * 1e6,
        "chain_gain_db": model.db(chain.gain()),
        "sf_gain": chain.follower,
        "oa_gain_db": model.db(chain.amplifier),
        "amp2_gain_db": model.db(chain.amp2),
        "mems_corner_hz": chain.corners[0],
        "oa_corner_hz": chain.corners[1],
        "amp2_corner_hz": chain.corners[2],
        "upper_hz": chain.upper,
        "delay_us": chain.delay * 1e6,
        "offset_mv": at_corner.offset * 1e3,
        "trip_mv": first.trip[code] * 1e3,
        "hysteresis_mv": first.hysteresis(code) * 1e3,
        "max_step_db": max(c.step_db(k) for c in at_corner.comparators for k in range(CODES - 1)),
        "span_db": min(model.db(c.trip[-1] / c.trip[0]) for c in at_corner.comparators),
        "noise_uvrms": record["band_noise"] * 1e6,
        "output_noise_mvrms": sigma * 1e3,
        "zero_rate_hz": noise.zero_rate(),
        "trip_sigmas": min(trip for trip, _ in at_corner.levels(code)) / sigma,
        "detect_10_uv": at_corner.threshold(code, 0.1) * 1e6,
        "detect_50_uv": at_corner.threshold(code) * 1e6,
        "detect_90_uv": at_corner.threshold(code, 0.9) * 1e6,
        "false_wake_log10_per_hour_estimate": at_corner.log10_false_wakes_per_hour(code),
    }
    record["curve"] = {"amplitude": amplitudes, "detection": [at_corner.detection(a, code) for a in amplitudes],
                       "at_transistor_code": [at_corner.detection(a, transistor_code) for a in amplitudes]}
    record["played"] = [{"tester": t.label, "code": p.code, "peak": p.wanted, "woke": p.woke}
                        for t in testers for p in t.played]
    records["figures"] = found
    (setup.folder / "model.json").write_text(json.dumps(records))
    found["cpu_s"] = setup.cpu_seconds
    report(found)
    return 0


if __name__ == "__main__":
    run_command(main, "model")
