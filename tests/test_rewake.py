import pytest

from virlo.rewake import rewake_figures
from virlo.spice import SpiceError


def wup(*edges):
    return {"wup": list(edges)}


def test_latency_from_the_second_tone():
    found = wup((4.1e-3, 1), (5.13e-3, -1), (5.9e-3, 1))
    figures = rewake_figures(found, 5.0e-3, 5.46e-3)
    assert figures["latency_ms"] == pytest.approx(0.44)
    assert figures["fall_to_tone_ms"] == pytest.approx(0.33)


def test_no_second_wake_gives_no_latency():
    figures = rewake_figures(wup((4.1e-3, 1), (5.13e-3, -1)), 5.0e-3, 5.46e-3)
    assert "latency_ms" not in figures


def test_the_first_rise_after_the_fall_counts():
    found = wup((4.1e-3, 1), (5.13e-3, -1), (7.2e-3, 1), (7.9e-3, -1), (6.1e-3, 1))
    assert rewake_figures(found, 5.0e-3, 5.46e-3)["latency_ms"] == pytest.approx(0.64)


def test_missing_fall_fails():
    with pytest.raises(SpiceError):
        rewake_figures(wup((4.1e-3, 1)), 5.0e-3, 5.46e-3)


def test_fall_after_the_second_tone_fails():
    with pytest.raises(SpiceError):
        rewake_figures(wup((4.1e-3, 1), (5.6e-3, -1)), 5.0e-3, 5.46e-3)
