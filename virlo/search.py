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


def step_db(low, high):
    return 20 * math.log10(high / low)


def bracket_threshold(wakes, low, high, resolution_db=0.5, known=(), limit=10, reach_db=3.0):
    """Lowest amplitude that wakes, bisected in dB until a silent amplitude lies within resolution_db.

    low and high are a guess, not a promise: both ends of the final bracket are always seen,
    so a guess that misses the threshold costs trials, never accuracy. known holds
    (amplitude, woke) pairs from earlier trials at the same code and conditions. The search
    gives up after limit trials of its own.
    """
    if not 0 < low < high:
        raise ValueError("the guess must be positive and ordered")
    silent = max((a for a, woke in known if not woke), default=None)
    wake = min((a for a, woke in known if woke), default=None)
    if silent is not None and wake is not None and silent >= wake:
        raise ValueError("the known trials are not monotonic in amplitude")
    trials = []
    while True:
        if silent is not None and wake is not None and step_db(silent, wake) <= resolution_db + 1e-9:
            return wake, trials
        if len(trials) >= limit:
            raise RuntimeError(f"no threshold within {limit} trials (silent {silent}, wake {wake})")
        if silent is not None and wake is not None:
            amplitude = math.sqrt(silent * wake)
        elif silent is None and wake is None:
            amplitude = math.sqrt(low * high)
        elif wake is None:
            amplitude = high if high > silent else silent * 10 ** (reach_db / 20)
        else:
            amplitude = low if low < wake else wake / 10 ** (reach_db / 20)
        woke = bool(wakes(amplitude))
        trials.append((amplitude, woke))
        if woke:
            wake = amplitude if wake is None else min(wake, amplitude)
        else:
            silent = amplitude if silent is None else max(silent, amplitude)
        if silent is not None and wake is not None and silent >= wake:
            raise RuntimeError(f"the part woke at {wake:.4g} but not at {silent:.4g}")
