import math
from pathlib import Path

import numpy as np
import pytest

from virlo import falsewake, model
from virlo.bench import SIGNALS, Setup
from virlo.spice import SpiceError, read_table

STEP = 10e-6
COUNT = 2 ** 16
VDD = 1.8


def flat(density, low=1.0, high=1e5, points=201):
    frequencies = list(np.geomspace(low, high, points))
    return frequencies, [density] * points


# NOISE SEQUENCE
def test_flat_density_gives_its_rms_over_the_played_band():
    frequencies, density = flat(100e-9)
    samples = falsewake.noise_samples(frequencies, density, COUNT, STEP, seed=1)
    band = 0.5 / STEP - 2 / (COUNT * STEP)  # first bin to the last one under Nyquist
    assert np.std(samples) == pytest.approx(100e-9 * math.sqrt(band), rel=0.02)
    assert abs(np.mean(samples)) < 1e-12


def test_one_over_f_density_falls_one_decade_a_decade_in_power():
    frequencies = list(np.geomspace(0.1, 1e5, 121))
    density = [1e-6 / math.sqrt(f) for f in frequencies]
    spectra = [np.abs(np.fft.rfft(falsewake.noise_samples(frequencies, density, COUNT, STEP, seed))) ** 2
               for seed in range(8)]
    power = np.mean(spectra, axis=0)
    bins = np.fft.rfftfreq(COUNT, STEP)
    edges = np.geomspace(10, 30e3, 13)
    centres, levels = [], []
    for low, high in zip(edges, edges[1:]):
        inside = (bins >= low) & (bins < high)
        centres.append(math.sqrt(low * high))
        levels.append(np.mean(power[inside] * bins[inside]) / math.sqrt(low * high))
    slope = np.polyfit(np.log10(centres), np.log10(levels), 1)[0]
    assert slope == pytest.approx(-1.0, abs=0.05)


def test_the_same_seed_repeats_and_another_differs():
    frequencies, density = flat(1e-7)
    first = falsewake.noise_samples(frequencies, density, 4096, STEP, seed=7)
    again = falsewake.noise_samples(frequencies, density, 4096, STEP, seed=7)
    other = falsewake.noise_samples(frequencies, density, 4096, STEP, seed=8)
    assert np.array_equal(first, again)
    assert not np.allclose(first, other)


def test_density_that_misses_the_band_is_refused():
    frequencies, density = flat(1e-7, low=100.0)
    with pytest.raises(ValueError):
        falsewake.noise_samples(frequencies, density, COUNT, STEP, seed=1)


def test_pwl_source_holds_every_sample_at_its_step():
    text = falsewake.pwl_source("vnoise", "TONE", [1e-6, -2e-6, 3e-6], STEP, per_line=2)
    assert text.splitlines()[0] == "vnoise TONE 0 pwl("
    assert text.split("(", 1)[1].replace("+", " ").split()[:-1] == [
        "0", "1.000000e-06", "1e-05", "-2.000000e-06", "2e-05", "3.000000e-06"]
    assert text.endswith("\n+ )")


# PLAYED BAND
def test_played_band_of_a_flat_path_is_the_density_under_sinc_squared():
    frequencies, density = flat(1e-7, low=1e-3, high=1e5)
    noise = falsewake.played_noise(frequencies, [d * 50 for d in density], density, STEP, 0.1)
    assert noise.frequencies[0] == pytest.approx(10.0)
    assert noise.frequencies[-1] <= 1e5
    at = noise.frequencies.index(min(noise.frequencies, key=lambda f: abs(f - 25e3)))
    shape = math.sin(math.pi * noise.frequencies[at] * STEP) / (math.pi * noise.frequencies[at] * STEP)
    assert noise.density[at] == pytest.approx(5e-6 * shape ** 2, rel=1e-6)


def test_the_image_above_nyquist_mirrors_the_source():
    frequencies = list(np.geomspace(1e-3, 1e5, 321))
    source = [1e-7 * (1 + f / 1e4) for f in frequencies]
    noise = falsewake.played_noise(frequencies, source, source, STEP, 0.1)
    for frequency, density in zip(noise.frequencies, noise.density):
        if 55e3 < frequency < 95e3:
            mirrored = 1e-7 * (1 + (1 / STEP - frequency) / 1e4)
            shape = np.sinc(frequency * STEP) ** 2
            assert density == pytest.approx(mirrored * shape, rel=1e-3)


def test_played_band_must_lie_on_the_grid():
    frequencies, density = flat(1e-7, low=100.0, high=1e5)
    with pytest.raises(ValueError):
        falsewake.played_noise(frequencies, density, density, STEP, 0.1)


# EXPECTED COUNT
def blocks(trip=30e-3, hysteresis=6e-3):
    chain = model.Chain(follower=1.0, amplifier=100.0, amp2=1.0, corners=(), upper=1e9)
    comparator = model.Comparator([trip] * 16, [trip - hysteresis] * 16)
    return model.Model(chain, [comparator, comparator], None)


def white(sigma, bandwidth=1000.0, points=2001):
    frequencies = [bandwidth * (i + 1) / points for i in range(points)]
    return model.Noise(frequencies, [sigma / math.sqrt(bandwidth)] * points)


def test_expected_count_is_rice_for_both_comparators_without_hysteresis():
    noise = white(10e-3)
    sigma, rate = noise.sigma(), noise.zero_rate()
    found = falsewake.log10_expected(blocks(hysteresis=0.0), noise, 0, 100.0)
    rice = 2 * rate * math.exp(-(30e-3) ** 2 / (2 * sigma ** 2))
    assert 10 ** found == pytest.approx(rice * 100.0, rel=1e-3)


def test_raise_factor_meets_its_target():
    base = white(5e-3)
    model_blocks = blocks()

    def expected(factor):
        raised = model.Noise(base.frequencies, [d * factor for d in base.density])
        return 10 ** falsewake.log10_expected(model_blocks, raised, 0, 0.5)

    factor = falsewake.raise_factor(expected, 4.0)
    assert expected(factor) == pytest.approx(4.0, rel=1e-4)
    with pytest.raises(ValueError):
        falsewake.raise_factor(expected, 4.0, low=factor * 2)


# COUNTING
def square(times, edges, high=VDD):
    """A logic level that toggles at each instant of edges, starting low, with 10 ns ramps."""
    values = []
    for t in times:
        level = 0.0
        for index, edge in enumerate(edges):
            if t >= edge + 10e-9:
                level = high if index % 2 == 0 else 0.0
            elif t > edge:
                share = (t - edge) / 10e-9
                level = high * share if index % 2 == 0 else high * (1 - share)
        values.append(level)
    return values


def table(armed=(1.3e-3,), wup=(), cmp0=(), cmp1=(), stop=10e-3, vd=lambda t: 1e-3):
    times = sorted(set(np.linspace(0, stop, 5001).tolist() + [
        t + d for t in list(armed) + list(wup) + list(cmp0) + list(cmp1) for d in (0.0, 10e-9)]))
    return {"time": times, "wup": square(times, wup), "armed": square(times, armed), "mems": [0.0] * len(times),
            "cmp0": square(times, cmp0), "cmp1": square(times, cmp1), "vd": [vd(t) for t in times]}


def test_counts_only_after_armed_and_the_margin():
    data = table(wup=(1.5e-3, 1.6e-3, 3e-3, 3.8e-3, 7e-3, 7.6e-3),
                 cmp0=(1.4e-3, 1.45e-3, 2.9e-3, 3e-3, 6.9e-3, 6.95e-3, 8e-3, 8.1e-3),
                 cmp1=(1.7e-3, 1.71e-3, 5e-3, 5.01e-3))
    segment = falsewake.measure("known", 1, data, VDD, 10e-3)
    assert segment.armed == pytest.approx(1.3e-3 + 5e-9, abs=1e-8)
    assert segment.counted == pytest.approx(10e-3 - 1.8e-3, abs=1e-8)
    assert segment.wakes == 2
    assert segment.trips == (3, 1)


def test_statistics_of_ap_an_stop_at_the_first_wake():
    data = table(wup=(5e-3, 5.5e-3), vd=lambda t: (2e-3 + 1e-3 * math.sin(2 * math.pi * 1e4 * t)) if t < 6e-3 else 1.0)
    segment = falsewake.measure("known", 1, data, VDD, 10e-3)
    assert segment.offset == pytest.approx(2e-3, abs=2e-5)
    assert segment.sigma == pytest.approx(1e-3 / math.sqrt(2), rel=0.02)


def test_no_armed_is_void():
    with pytest.raises(SpiceError, match="ARMED did not rise"):
        falsewake.measure("void", 1, table(armed=()), VDD, 10e-3)


def test_late_armed_is_void():
    with pytest.raises(SpiceError, match="ARMED did not rise"):
        falsewake.measure("late", 1, table(armed=(2.5e-3,)), VDD, 10e-3)


def test_armed_that_falls_is_void():
    with pytest.raises(SpiceError, match="ARMED fell"):
        falsewake.measure("falls", 1, table(armed=(1.3e-3, 4e-3)), VDD, 10e-3)


def test_wake_before_armed_is_void():
    with pytest.raises(SpiceError, match="before ARMED"):
        falsewake.measure("early", 1, table(wup=(1.0e-3, 1.1e-3)), VDD, 10e-3)


def test_short_run_is_void():
    with pytest.raises(SpiceError, match="stopped at"):
        falsewake.measure("short", 1, table(stop=8e-3), VDD, 10e-3)


# NGSPICE OUTPUT
def write_table(path, rows):
    path.write_text("\n".join(" ".join(row) for row in rows) + "\n")


def test_missing_output_fails(tmp_path):
    with pytest.raises(SpiceError, match="no waveform file"):
        read_table(tmp_path / "segment.dat", SIGNALS + ["vd"])


def test_garbled_output_fails(tmp_path):
    header = ["time"] + SIGNALS + ["vd"]
    write_table(tmp_path / "segment.dat", [header, ["0"] * len(header), ["1e-6", "0.1"]])
    with pytest.raises(SpiceError, match="garbled"):
        read_table(tmp_path / "segment.dat", SIGNALS + ["vd"])


def test_output_without_ap_an_fails(tmp_path):
    header = ["time"] + SIGNALS
    write_table(tmp_path / "segment.dat", [header, ["0"] * len(header), ["1e-6"] + ["0"] * len(SIGNALS)])
    with pytest.raises(SpiceError, match="no column vd"):
        read_table(tmp_path / "segment.dat", SIGNALS + ["vd"])


# DECK
def fake_setup(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 27\n.param vdd=1.8\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    return Setup(header, netlist, tmp_path, 1.8, 27.0)


def test_deck_plays_the_noise_at_tone_and_writes_ap_an(tmp_path):
    text = falsewake.segment_deck(fake_setup(tmp_path), 3, [1e-6, -1e-6], 1e-3, "segment.dat")
    assert "btone" not in text
    assert text.count("vnoise TONE 0 pwl(") == 1
    assert "xmems TONE MEMS board_mems" in text
    assert "let vd = v(xdut.xcore.xafe.AP) - v(xdut.xcore.xafe.AN)" in text
    assert "wrdata segment.dat vd " in text
    save = next(line for line in text.splitlines() if line.startswith(".save "))
    assert "v(xdut.xcore.xafe.AP)" in save and "v(xdut.xcore.CMP0)" in save
    assert "set num_threads=1" in text


def test_deck_that_changed_under_the_patch_fails():
    with pytest.raises(SpiceError, match="not once"):
        falsewake.swap("btone TONE 0 V = 0\nbtone TONE 0 V = 0\n", "btone TONE 0 V = 0\n", "")
