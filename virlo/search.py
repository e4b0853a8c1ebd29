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


def walk_threshold(wakes, centre, resolution_db=0.5, known=(), limit=12):
    """Lowest amplitude that wakes, to resolution_db, searched outwards from a predicted centre.

    The first trial is at the centre. While the answer stays the same the search steps on in
    that direction, by the resolution twice and then by twice the last step, and once a silent and a
    waking amplitude are known it bisects them in dB until they lie within resolution_db. A
    prediction within one step costs two trials, and a poor one costs trials, never accuracy.
    known holds (amplitude, woke) pairs from earlier trials at the same code and conditions.
    The search gives up after limit trials of its own.
    """
    if not centre > 0:
        raise ValueError("the centre must be positive")
    silent = max((a for a, woke in known if not woke), default=None)
    wake = min((a for a, woke in known if woke), default=None)
    if silent is not None and wake is not None and silent >= wake:
        raise ValueError("the known trials are not monotonic in amplitude")
    trials = []
    step = resolution_db
    while True:
        if silent is not None and wake is not None and step_db(silent, wake) <= resolution_db + 1e-9:
            return wake, trials
        if len(trials) >= limit:
            raise RuntimeError(f"no threshold within {limit} trials (silent {silent}, wake {wake})")
        if silent is not None and wake is not None:
            amplitude = math.sqrt(silent * wake)
        elif not trials and (silent is None or centre > silent) and (wake is None or centre < wake):
            amplitude = centre
        elif wake is None:
            amplitude = silent * 10 ** (step / 20)
            step *= 2 if len(trials) >= 2 else 1
        else:
            amplitude = wake / 10 ** (step / 20)
            step *= 2 if len(trials) >= 2 else 1
        woke = bool(wakes(amplitude))
        trials.append((amplitude, woke))
        if woke:
            wake = amplitude if wake is None else min(wake, amplitude)
        else:
            silent = amplitude if silent is None else max(silent, amplitude)
        if silent is not None and wake is not None and silent >= wake:
            raise RuntimeError(f"the part woke at {wake:.4g} but not at {silent:.4g}")
