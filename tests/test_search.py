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
@pytest.mark.parametrize("low, high", [(238e-6, 300e-6), (212e-6, 378e-6), (400e-6, 500e-6), (90e-6, 110e-6)])
def test_bracket_lands_within_half_a_db_above(true_threshold, low, high):
    found, trials = search.bracket_threshold(lambda amplitude: amplitude >= true_threshold, low, high)
    assert true_threshold <= found
    assert search.step_db(true_threshold, found) <= 0.51
    silent = max(amplitude for amplitude, woke in trials if not woke)
    assert search.step_db(silent, found) <= 0.51


def test_a_two_db_guess_costs_three_trials():
    found, trials = search.bracket_threshold(lambda amplitude: amplitude >= 270e-6,
                                             300e-6 * 10 ** (-2 / 20), 300e-6)
    assert len(trials) == 3
    assert 270e-6 <= found <= 270e-6 * 10 ** (0.5 / 20)


def test_known_trials_are_not_played_again():
    known = [(300e-6, True)]
    played = []
    search.bracket_threshold(lambda amplitude: played.append(amplitude) or amplitude >= 260e-6,
                             238e-6, 300e-6, known=known)
    assert 300e-6 not in played
    assert played[0] == pytest.approx(238e-6)


def test_bracket_gives_up_by_count():
    with pytest.raises(RuntimeError):
        search.bracket_threshold(lambda amplitude: False, 100e-6, 200e-6, limit=6)


def test_bracket_refuses_a_part_that_is_not_monotonic():
    with pytest.raises(RuntimeError):
        search.bracket_threshold(lambda amplitude: amplitude < 250e-6, 200e-6, 300e-6)


def test_bracket_rejects_a_bad_guess():
    with pytest.raises(ValueError):
        search.bracket_threshold(lambda amplitude: True, 631e-6, 100e-6)
    with pytest.raises(ValueError):
        search.bracket_threshold(lambda amplitude: True, 0.0, 100e-6)
