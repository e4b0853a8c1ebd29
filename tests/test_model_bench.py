import math

import pytest

from virlo import model_bench as bench
from virlo.spice import SpiceError

VDD = 1.8


def log_grid(start, stop, per_decade=40):
    count = int(round(per_decade * math.log10(stop / start)))
    return [start * 10 ** (i / per_decade) for i in range(count + 1)]


# CORNERS AND DELAY
# Both corners are read 3 dB under the gain at 1 kHz, so a 9 kHz pole reads at
# 9000 sqrt(1 + 2/81) = 9110.6 Hz, and a 2 Hz corner far under the band at 2 Hz.
UPPER = 9000 * math.sqrt(1 + 2 / 81)


def test_corners_of_a_first_order_band_pass():
    frequencies = log_grid(1e-3, 1e6)
    high_pass = [100 * (f / 2.0) / math.hypot(1, f / 2.0) for f in frequencies]
    low_pass = [100 / math.hypot(1, f / 9000.0) for f in frequencies]
    assert bench.corner_below(frequencies, high_pass) == pytest.approx(2.0, rel=0.005)
    assert bench.corner_above(frequencies, low_pass) == pytest.approx(UPPER, rel=0.005)


def test_a_gain_that_never_falls_3db_has_no_corner():
    frequencies = log_grid(1.0, 1e4)
    with pytest.raises(ValueError):
        bench.corner_below(frequencies, [10.0] * len(frequencies))
    with pytest.raises(ValueError):
        bench.corner_above(frequencies, [10.0] * len(frequencies))


def test_group_delay_of_a_pure_delay():
    frequencies = log_grid(10.0, 1e5)
    phase = [-2 * math.pi * f * 25e-6 for f in frequencies]
    assert bench.group_delay(frequencies, phase) == pytest.approx(25e-6, rel=1e-9)


def test_chain_from_an_ac_table():
    frequencies = log_grid(1e-3, 1e6)
    table = {"time": frequencies,
             "sf": [0.96] * len(frequencies), "oa": [26.0] * len(frequencies), "amp2": [4.0] * len(frequencies),
             "divider": [0.76 * (f / 0.04) / math.hypot(1, f / 0.04) for f in frequencies],
             "chain": [100 * (f / 0.1) / math.hypot(1, f / 0.1) / math.hypot(1, f / 9000) for f in frequencies],
             "phase": [-2 * math.pi * f * 20e-6 for f in frequencies]}
    table["oa"] = [26.0 * (f / 0.1) / math.hypot(1, f / 0.1) for f in frequencies]
    table["amp2"] = [4.0 * (f / 0.01) / math.hypot(1, f / 0.01) for f in frequencies]
    chain = bench.chain_from(table)
    assert chain.corners == pytest.approx((0.04, 0.1, 0.01), rel=0.01)
    assert chain.upper == pytest.approx(UPPER, rel=0.005)
    assert chain.delay == pytest.approx(20e-6, rel=1e-6)
    assert chain.inverting is False
    table["phase"] = [math.pi + p for p in table["phase"]]
    assert bench.chain_from(table).inverting is True
    table["phase"] = [math.pi / 2] * len(frequencies)
    with pytest.raises(ValueError):
        bench.chain_from(table)


# NOISE
def test_band_noise_of_a_flat_density():
    frequencies = [600 + 10 * i for i in range(141)]
    total = bench.band_noise(frequencies, [100e-9 * 50] * 141, [50.0] * 141)
    assert total == pytest.approx(100e-9 * math.sqrt(1400), rel=1e-9)


def test_band_noise_reaches_the_band_ends_between_grid_points():
    frequencies = log_grid(1.0, 1e5)
    total = bench.band_noise(frequencies, [100e-9 * 50] * len(frequencies), [50.0] * len(frequencies))
    assert total == pytest.approx(100e-9 * math.sqrt(1400), rel=1e-9)
    with pytest.raises(ValueError):
        bench.band_noise([10.0, 100.0], [1e-6, 1e-6], [1.0, 1.0])


def test_noise_grid_must_lie_on_the_ac_grid():
    grid = log_grid(1e-5, 1e6)
    assert bench.on_grid(grid[200:210], grid, list(range(len(grid)))) == list(range(200, 210))
    with pytest.raises(SpiceError):
        bench.on_grid([1.2345], grid, list(range(len(grid))))


# TRIP TABLES
def square(times, edges, high=VDD):
    """A comparator output that is high between each (rise, fall) pair."""
    return [high if any(rise <= t < fall for rise, fall in edges) else 0.0 for t in times]


def triangle(t, segment=1.0):
    """Up to +50 mV and back in the first half of each segment, to -50 mV and back in the second."""
    phase = t % segment
    if phase < 0.5:
        return 0.2 * min(phase, 0.5 - phase)
    return -0.2 * min(phase - 0.5, 1.0 - phase)


def test_trip_and_release_points_of_a_known_sweep():
    times = [i * 1e-3 for i in range(2001)]
    vd = [triangle(t) for t in times]
    out0 = square(times, [(0.15, 0.4), (1.1, 1.45)])
    out1 = square(times, [(0.65, 0.9), (1.6, 1.95)])
    tables = bench.trip_tables(times, vd, [out0, out1], VDD, codes=2, segment=1.0)
    # Each edge falls between two 1 ms samples, so it is read within 0.1 mV.
    assert tables[0].trip == pytest.approx([30e-3, 20e-3], abs=0.15e-3)
    assert tables[0].release == pytest.approx([20e-3, 10e-3], abs=0.15e-3)
    assert tables[1].trip == pytest.approx([30e-3, 20e-3], abs=0.15e-3)
    assert tables[1].release == pytest.approx([20e-3, 10e-3], abs=0.15e-3)


def test_a_comparator_that_never_trips_fails_the_sweep():
    times = [i * 1e-3 for i in range(1001)]
    vd = [triangle(t) for t in times]
    with pytest.raises(SpiceError, match="comparator 1 at code 0"):
        bench.trip_tables(times, vd, [square(times, [(0.15, 0.4)]), [0.0] * 1001], VDD, codes=1, segment=1.0)


def test_a_comparator_that_chatters_fails_the_sweep():
    times = [i * 1e-3 for i in range(1001)]
    vd = [triangle(t) for t in times]
    chatter = square(times, [(0.1, 0.15), (0.2, 0.3)])
    with pytest.raises(SpiceError, match="comparator 0 at code 0"):
        bench.trip_tables(times, vd, [chatter, square(times, [(0.65, 0.9)])], VDD, codes=1, segment=1.0)


def test_sweep_points_rise_in_time_and_reach_both_extremes():
    points = bench.sweep_points()
    times = [t for t, _ in points]
    assert all(b > a for a, b in zip(times, times[1:]))
    assert max(v for _, v in points) == pytest.approx(bench.VHI)
    assert min(v for _, v in points) == pytest.approx(-bench.VHI)
    assert times[-1] == pytest.approx(bench.CODES * bench.SEGMENT)


# HELD OFFSET
def test_held_offset_is_the_mean_over_the_window():
    times = [i * 1e-5 for i in range(200)]
    vd = [-1e-3 if t < 1.3e-3 else -2e-3 for t in times]
    assert bench.held_offset(times, vd, 1.31e-3, 1.45e-3) == pytest.approx(-2e-3, rel=1e-9)


def test_held_offset_of_a_tone_around_an_offset_is_the_offset():
    times = [i * 1e-6 for i in range(3001)]
    vd = [0.5e-3 + 10e-3 * math.sin(2 * math.pi * 1e3 * t) for t in times]
    assert bench.held_offset(times, vd, 1e-3, 3e-3) == pytest.approx(0.5e-3, abs=1e-6)


def test_block_gains_of_a_known_record():
    times = [i * 1e-6 for i in range(3601)]
    tone = [math.sin(2 * math.pi * 1e3 * t) for t in times]
    data = {"time": times, "mems": [100e-6 * x for x in tone], "sfout": [0.5 + 96e-6 * x for x in tone],
            "oap": [1.0 + 1.3e-3 * x for x in tone], "oan": [1.0 - 1.3e-3 * x for x in tone],
            "ap": [0.9 + 5.2e-3 * x - 0.5e-3 for x in tone], "an": [0.9 - 5.2e-3 * x for x in tone]}
    follower, amplifier, amp2 = bench.block_gains(data)
    assert follower == pytest.approx(0.96, rel=1e-4)
    assert amplifier == pytest.approx(2.6e-3 / 96e-6, rel=1e-4)
    assert amp2 == pytest.approx(4.0, rel=1e-4)


def test_block_gains_refuse_a_dead_block():
    times = [i * 1e-6 for i in range(3601)]
    tone = [math.sin(2 * math.pi * 1e3 * t) for t in times]
    data = {"time": times, "mems": [100e-6 * x for x in tone], "sfout": [0.5] * len(times),
            "oap": [1.0] * len(times), "oan": [1.0] * len(times), "ap": [0.9] * len(times), "an": [0.9] * len(times)}
    with pytest.raises(SpiceError, match="no tone"):
        bench.block_gains(data)


def test_held_offset_refuses_a_short_record():
    with pytest.raises(SpiceError):
        bench.held_offset([0.0, 1e-3], [0.0, 0.0])
