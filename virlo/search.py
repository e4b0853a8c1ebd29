"""Trim code search and amplitude bisection, as run on the production tester."""

import math


def search_code(wakes, bits=4):
    """Binary search for the highest code whose threshold still wakes on the test tone.

    A higher code gives a higher threshold. Each trial sets the next bit and keeps
    it only if the part still wakes, so the search takes one trial a bit.
    """
    code = 0
    trials = []
    for bit in reversed(range(bits)):
        candidate = code | (1 << bit)
        woke = bool(wakes(candidate))
        trials.append((candidate, woke))
        if woke:
            code = candidate
    return code, trials


def bisect_threshold(wakes, low, high, steps=5):
    """Bisect in dB between an amplitude assumed silent and one assumed to wake.

    Returns the lowest amplitude seen to wake (or high, if none did) and the trials.
    """
    if not 0 < low < high:
        raise ValueError("the bracket must be positive and ordered")
    trials = []
    for _ in range(steps):
        middle = math.sqrt(low * high)
        woke = bool(wakes(middle))
        trials.append((middle, woke))
        if woke:
            high = middle
        else:
            low = middle
    return high, trials


def step_db(low, high):
    return 20 * math.log10(high / low)
