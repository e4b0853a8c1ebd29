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


@pytest.mark.parametrize("true_threshold", [120e-6, 240e-6, 290e-6, 333e-6, 600e-6])
@pytest.mark.parametrize("centre", [100e-6, 250e-6, 300e-6, 450e-6])
def test_walk_lands_within_half_a_db_above(true_threshold, centre):
    found, trials = search.walk_threshold(lambda amplitude: amplitude >= true_threshold, centre)
    assert true_threshold <= found
    assert search.step_db(true_threshold, found) <= 0.51
    silent = max(amplitude for amplitude, woke in trials if not woke)
    assert search.step_db(silent, found) <= 0.51


@pytest.mark.parametrize("error_db, count", [(-0.3, 2), (0.3, 2), (-0.8, 3), (0.8, 3), (1.3, 5)])
def test_a_close_prediction_costs_few_trials(error_db, count):
    true_threshold = 300e-6 * 10 ** (error_db / 20)
    _, trials = search.walk_threshold(lambda amplitude: amplitude >= true_threshold, 300e-6)
    assert len(trials) == count


def test_walk_steps_by_the_resolution_twice_then_doubles():
    _, trials = search.walk_threshold(lambda amplitude: amplitude >= 200e-6, 100e-6)
    steps = [round(search.step_db(a, b), 6) for (a, _), (b, _) in zip(trials, trials[1:4])]
    assert steps == [0.5, 0.5, 1.0]


def test_known_trials_are_not_played_again():
    known = [(300e-6, True)]
    played = []
    search.walk_threshold(lambda amplitude: played.append(amplitude) or amplitude >= 260e-6,
                          275e-6, known=known)
    assert 300e-6 not in played
    assert played[0] == pytest.approx(275e-6)


def test_a_centre_outside_the_known_bracket_is_not_played():
    played = []
    found, _ = search.walk_threshold(lambda amplitude: played.append(amplitude) or amplitude >= 260e-6,
                                     400e-6, known=[(300e-6, True)])
    assert 400e-6 not in played
    assert 260e-6 <= found <= 260e-6 * 10 ** (0.5 / 20)


def test_walk_gives_up_by_count():
    with pytest.raises(RuntimeError):
        search.walk_threshold(lambda amplitude: False, 100e-6, limit=6)


def test_walk_refuses_a_part_that_is_not_monotonic():
    with pytest.raises(RuntimeError):
        search.walk_threshold(lambda amplitude: amplitude < 250e-6, 300e-6)


def test_walk_rejects_a_bad_centre_or_known_trials():
    with pytest.raises(ValueError):
        search.walk_threshold(lambda amplitude: True, 0.0)
    with pytest.raises(ValueError):
        search.walk_threshold(lambda amplitude: True, 300e-6, known=[(300e-6, True), (310e-6, False)])
