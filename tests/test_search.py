import pytest

from virlo import search


def part(threshold_of):
    """A part that wakes when its threshold at a code is at or under the test tone."""
    return lambda code: threshold_of(code) <= 300e-6


@pytest.mark.parametrize("true_code", range(16))
def test_search_finds_the_highest_waking_code(true_code):
    threshold = lambda code: 290e-6 * 1.2 ** (code - true_code)
    code, trials = search.search_code(part(threshold))
    assert code == true_code
    assert len(trials) == 4


def test_search_sets_bits_from_the_top():
    order = []
    search.search_code(lambda code: order.append(code) or True)
    assert order == [8, 12, 14, 15]


def test_search_with_no_waking_code_gives_zero():
    code, trials = search.search_code(lambda code: False)
    assert code == 0
    assert [candidate for candidate, _ in trials] == [8, 4, 2, 1]


@pytest.mark.parametrize("true_threshold", [120e-6, 240e-6, 333e-6, 600e-6])
def test_bisection_lands_within_half_a_db_above(true_threshold):
    found, trials = search.bisect_threshold(lambda amplitude: amplitude >= true_threshold, 100e-6, 631e-6, 5)
    assert len(trials) == 5
    assert true_threshold <= found
    assert search.step_db(true_threshold, found) <= 0.51


def test_bisection_reports_the_top_when_nothing_wakes():
    found, _ = search.bisect_threshold(lambda amplitude: False, 100e-6, 631e-6, 5)
    assert found == 631e-6


def test_bisection_rejects_a_bad_bracket():
    with pytest.raises(ValueError):
        search.bisect_threshold(lambda amplitude: True, 631e-6, 100e-6)
    with pytest.raises(ValueError):
        search.bisect_threshold(lambda amplitude: True, 0.0, 100e-6)
