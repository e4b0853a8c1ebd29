import pytest

from virlo.bench import Played, amplitude_figures, trim_code
from virlo.bench import Tester as PartTester
from virlo.search import step_db

DIVIDER = 0.761


class FakePart:
    """A part behind a fixed divider whose MEMS fit reads 30% high once it has woken, as the
    follower's mode step at WUP once made the fit read."""

    def __init__(self, threshold_of):
        self.threshold_of = threshold_of
        self.sources = []

    def trial(self, name, code, source):
        self.sources.append(source)
        at_mems = source * DIVIDER
        woke = at_mems >= self.threshold_of(code)
        return woke, at_mems * (1.3 if woke else 1.0)


def test_the_search_plays_300_uv_in_every_trial():
    part = FakePart(lambda code: 250e-6 * 1.18 ** (code - 6))
    tester = PartTester(part.trial, DIVIDER, "search", report=lambda line: None)
    assert trim_code(tester) == 7
    assert len(part.sources) == 4
    for source in part.sources:
        assert source * DIVIDER == pytest.approx(300e-6, rel=1e-12)


def test_a_wrong_fit_shows_as_an_amplitude_error():
    part = FakePart(lambda code: 250e-6)
    tester = PartTester(part.trial, DIVIDER, "search", report=lambda line: None)
    tester.wakes(3, 300e-6)
    tester.wakes(3, 200e-6)
    found = amplitude_figures([tester])
    assert found["amplitude_error_db"] == pytest.approx(step_db(1.0, 1.3))
    assert found["amplitude_unfitted"] == 0


@pytest.mark.parametrize("order", [(0.05, -0.2), (-0.2, 0.05)])
def test_the_worst_error_of_either_sign_wins(order):
    played = [Played(f"t{i}", 5, 300e-6, 400e-6, False, 300e-6 * 10 ** (error / 20))
              for i, error in enumerate(order)]
    assert amplitude_figures([], played)["amplitude_error_db"] == pytest.approx(0.2)


def test_an_unfitted_trial_is_counted_and_gives_no_error():
    found = amplitude_figures([], [Played("burst", 5, 1e-3, 1.3e-3, True, None)])
    assert found == {"amplitude_unfitted": 1}


def test_threshold_reuses_the_search_trials():
    part = FakePart(lambda code: 270e-6)
    tester = PartTester(part.trial, DIVIDER, "corner", report=lambda line: None)
    tester.wakes(6, 300e-6)
    found = tester.threshold(6, 300e-6 * 10 ** (-0.75 / 20))
    assert 270e-6 <= found <= 270e-6 * 10 ** (0.5 / 20)
    assert len(part.sources) == 3


def divider_setup(tmp_path):
    from virlo.bench import Setup
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=1.8\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("")
    return Setup(header, netlist, tmp_path, 1.8, 27.0)


@pytest.mark.parametrize("log, expected", [
    ("Circuit: divider\ndivider = 7.6e-01\n", 0.76),
    ("Note: Transient op started\nNote: Transient op finished successfully\ndivider = 7.1e-01\n", None),
    ("Circuit: divider\n", None),
    ("Circuit: divider\ndivider = 1.7e+00\n", None),
])
def test_the_divider_needs_a_true_operating_point(tmp_path, monkeypatch, log, expected):
    from virlo import bench
    from virlo.spice import SpiceError
    monkeypatch.setattr(bench, "run", lambda deck, folder, name: log)
    setup = divider_setup(tmp_path)
    if expected is None:
        with pytest.raises(SpiceError):
            bench.mems_divider(setup, 0.0, 1.8)
    else:
        assert bench.mems_divider(setup, 0.0, 1.8) == pytest.approx(expected)
