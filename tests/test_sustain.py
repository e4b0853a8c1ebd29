import pytest

from virlo.sustain import FALL_LIMIT, release_steps, tone_figures, value_at

TONES = [(4e-3, 24e-3), (28.5e-3, 48.5e-3)]
STOP = 53e-3


def test_both_tones_held():
    wup = [(4.2e-3, 1), (26.1e-3, -1), (28.7e-3, 1), (50.6e-3, -1)]
    figures = tone_figures(wup, TONES, STOP)
    assert figures["tones_held"] == 2
    assert figures["falls_in_tone"] == 0
    assert figures["fall_after_tone_ms"] == pytest.approx(2.1)
    assert figures["latency_1_ms"] == pytest.approx(0.2)
    assert figures["latency_2_ms"] == pytest.approx(0.2)


def test_fall_inside_a_tone_counts_and_breaks_the_hold():
    wup = [(4.2e-3, 1), (12.4e-3, -1), (13.6e-3, 1), (26.1e-3, -1), (28.7e-3, 1), (50.6e-3, -1)]
    figures = tone_figures(wup, TONES, STOP)
    assert figures["falls_in_tone"] == 1
    assert figures["tones_held"] == 1


def test_the_slower_fall_is_reported():
    wup = [(4.2e-3, 1), (25.0e-3, -1), (28.7e-3, 1), (51.2e-3, -1)]
    assert tone_figures(wup, TONES, STOP)["fall_after_tone_ms"] == pytest.approx(2.7)


def test_missing_fall_reads_the_whole_silence():
    wup = [(4.2e-3, 1), (26.1e-3, -1), (28.7e-3, 1)]
    figures = tone_figures(wup, TONES, STOP)
    assert figures["fall_after_tone_ms"] == pytest.approx(4.5)
    assert figures["fall_after_tone_ms"] > FALL_LIMIT * 1e3
    assert figures["tones_held"] == 1


def test_a_wake_in_the_gap_breaks_the_hold():
    wup = [(4.2e-3, 1), (26.1e-3, -1), (27.0e-3, 1), (27.5e-3, -1), (28.7e-3, 1), (50.6e-3, -1)]
    assert tone_figures(wup, TONES, STOP)["tones_held"] == 1


def test_no_wake_at_all():
    figures = tone_figures([], TONES, STOP)
    assert figures["tones_held"] == 0
    assert "latency_1_ms" not in figures


def test_no_tones_fails():
    with pytest.raises(ValueError):
        tone_figures([], [], STOP)


def test_fall_limit_is_hold_and_window():
    assert FALL_LIMIT == pytest.approx(88 / 32768)


def test_value_at_interpolates_and_refuses_outside():
    assert value_at([0.0, 1.0, 3.0], [0.0, 2.0, 6.0], 2.0) == pytest.approx(4.0)
    with pytest.raises(ValueError):
        value_at([0.0, 1.0], [0.0, 1.0], 1.5)
    with pytest.raises(ValueError):
        value_at([], [], 0.0)


def wave(points, times):
    """Piecewise-linear waveform through (time, value) points, sampled at times."""
    return [value_at([t for t, _ in points], [v for _, v in points], t) for t in times]


def test_release_steps_sign_and_window():
    times = [index * 1e-6 for index in range(0, 2001)]
    settle = [(0.0, 1.8), (100e-6, 1.8), (100.02e-6, 0.0), (2e-3, 0.0)]
    late = [(0.0, 1.8), (1500e-6, 1.8), (1500.02e-6, 0.0), (2e-3, 0.0)]
    data = {
        "time": times,
        "ap": wave([(0.0, 0.9), (100e-6, 0.9), (110e-6, 0.903), (2e-3, 0.903)], times),
        "an": wave([(0.0, 0.9), (2e-3, 0.9)], times),
        "settle_sf": wave(settle, times),
        "settle_oa": wave(settle, times),
        "settle_amp2": wave(late, times),
    }
    steps = release_steps(data, [(0.0, 1e-3)])
    assert steps == [pytest.approx(3e-3), pytest.approx(3e-3)]
    assert release_steps(data, [(0.0, 2e-3)])[-1] == pytest.approx(0.0, abs=1e-9)
    data["an"], data["ap"] = data["ap"], data["an"]
    assert release_steps(data, [(0.0, 1e-3)])[0] == pytest.approx(-3e-3)
