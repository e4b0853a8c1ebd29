import math

import pytest

from virlo import waves


def square(period, stop, step, high=1.8, delay=0.0):
    times, values = [], []
    t = 0.0
    while t <= stop:
        times.append(t)
        phase = ((t - delay) % period) / period if t >= delay else 0.99
        values.append(high if phase < 0.5 else 0.0)
        t += step
    return times, values


def test_edges_of_a_square_wave():
    times, values = square(1e-3, 3.2e-3, 1e-6, delay=0.1e-3)
    found = waves.edges(times, values, 0.9)
    assert waves.rises(found) == pytest.approx([0.1e-3, 1.1e-3, 2.1e-3, 3.1e-3], abs=2e-6)
    assert waves.falls(found) == pytest.approx([0.6e-3, 1.6e-3, 2.6e-3], abs=2e-6)


def test_edge_interpolates_between_samples():
    found = waves.edges([0.0, 1.0], [0.0, 2.0], 0.5)
    assert found == [(pytest.approx(0.25), 1)]
    found = waves.edges([0.0, 1.0], [2.0, 0.0], 0.5)
    assert found == [(pytest.approx(0.75), -1)]


def test_edges_reject_unequal_lengths():
    with pytest.raises(ValueError):
        waves.edges([0.0, 1.0], [0.0], 0.5)


def test_first_after_takes_the_earliest_in_window():
    assert waves.first_after([1.0, 2.0, 3.0], 1.5) == 2.0
    assert waves.first_after([3.0, 2.0], 1.5) == 3.0
    assert waves.first_after([1.0], 1.5) is None
    assert waves.first_after([1.0, 2.0], 0.5, 0.9) is None


@pytest.mark.parametrize("peak", [150e-6, 300e-6, 1e-3])
def test_tone_amplitude_on_a_drifting_offset(peak):
    step = 2e-6
    times = [i * step for i in range(2000)]
    values = [0.55 + 0.2 * t + peak * math.sin(2 * math.pi * 1e3 * t + 0.3) for t in times]
    assert waves.tone_amplitude(times, values, 1e3, 0.5e-3, 3.9e-3) == pytest.approx(peak, rel=1e-3)


def test_tone_amplitude_needs_samples():
    with pytest.raises(ValueError):
        waves.tone_amplitude([0.0, 1.0], [0.0, 1.0], 1e3, 0.0, 1.0)


@pytest.mark.parametrize("jump", [-8e-3, 8e-3])
def test_tone_amplitude_across_a_mode_step(jump):
    step = 3e-6
    times = [i * step for i in range(1300)]
    values = [0.55 + (jump if t >= 1.7e-3 else 0.0) + 300e-6 * math.sin(2 * math.pi * 1e3 * t)
              for t in times]
    assert waves.tone_amplitude(times, values, 1e3, 0.5e-3, 3.8e-3, steps=[1.7e-3]) == \
        pytest.approx(300e-6, rel=2e-2)
    unaware = waves.tone_amplitude(times, values, 1e3, 0.5e-3, 3.8e-3)
    assert abs(unaware - 300e-6) > 30e-6


def test_tone_amplitude_ignores_uneven_time_steps():
    times = [i * 1e-6 for i in range(2000)] + [2e-3 + i * 20e-6 for i in range(1, 101)]
    values = [0.3 + 1e-3 * math.sin(2 * math.pi * 1e3 * t) for t in times]
    assert waves.tone_amplitude(times, values, 1e3, 0.2e-3, 3.9e-3) == pytest.approx(1e-3, rel=2e-3)


def test_tone_amplitude_window_outside_the_data():
    times = [i * 1e-6 for i in range(100)]
    with pytest.raises(ValueError):
        waves.tone_amplitude(times, [0.0] * 100, 1e3, 0.0, 1e-3)
