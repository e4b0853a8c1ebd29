"""Edge and tone measurements on sampled waveforms."""

import math


def edges(times, values, level):
    """Return (time, direction) for every crossing of level, +1 rising, -1 falling."""
    if len(times) != len(values):
        raise ValueError("times and values differ in length")
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1] - level, values[index] - level
        if before < 0 <= after or before >= 0 > after:
            span = values[index] - values[index - 1]
            share = (level - values[index - 1]) / span if span else 0.0
            time = times[index - 1] + share * (times[index] - times[index - 1])
            found.append((time, 1 if after >= 0 else -1))
    return found


def rises(found):
    return [time for time, direction in found if direction > 0]


def falls(found):
    return [time for time, direction in found if direction < 0]


def first_after(instants, start, stop=math.inf):
    for time in instants:
        if start <= time < stop:
            return time
    return None


def resample(times, values, start, stop, step):
    """Linear interpolation onto a uniform grid, so that dense time steps carry no extra weight."""
    grid, found = [], []
    index = 1
    t = start
    while t <= stop:
        while index < len(times) - 1 and times[index] < t:
            index += 1
        t0, t1 = times[index - 1], times[index]
        v0, v1 = values[index - 1], values[index]
        share = (t - t0) / (t1 - t0) if t1 > t0 else 0.0
        grid.append(t)
        found.append(v0 + share * (v1 - v0))
        t += step
    return grid, found


def tone_amplitude(times, values, frequency, start, stop, steps=(), sample=2e-6):
    """Peak amplitude of a tone by least squares on sine, cosine, offset, slope and steps.

    steps are instants where the node may jump (a mode change of the follower moves
    the MEMS node through its gate capacitance); each gets a step term of its own.
    """
    if len(times) != len(values):
        raise ValueError("times and values differ in length")
    inside = [t for t in times if start <= t <= stop]
    if len(inside) < 8 or not times[0] <= start < stop <= times[-1]:
        raise ValueError("too few samples in the tone window")
    grid, samples = resample(times, values, start, stop, sample)
    omega = 2 * math.pi * frequency
    basis = [lambda t: math.sin(omega * t), lambda t: math.cos(omega * t),
             lambda t: 1.0, lambda t: t - start]
    for instant in steps:
        if start < instant < stop:
            basis.append(lambda t, instant=instant: 1.0 if t >= instant else 0.0)
    size = len(basis)
    normal = [[0.0] * size for _ in range(size)]
    right = [0.0] * size
    for t, v in zip(grid, samples):
        terms = [function(t) for function in basis]
        for i in range(size):
            right[i] += terms[i] * v
            for j in range(size):
                normal[i][j] += terms[i] * terms[j]
    solution = _solve(normal, right)
    return math.hypot(solution[0], solution[1])


def _solve(matrix, vector):
    size = len(vector)
    rows = [list(matrix[i]) + [vector[i]] for i in range(size)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda r: abs(rows[r][column]))
        if abs(rows[pivot][column]) < 1e-300:
            raise ValueError("singular fit")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for r in range(size):
            if r != column:
                factor = rows[r][column] / rows[column][column]
                rows[r] = [a - factor * b for a, b in zip(rows[r], rows[column])]
    return [rows[i][size] / rows[i][i] for i in range(size)]


def onset_amplitude(times, values, frequency, onset, stop, start, sample=2e-6):
    """Peak of a tone that starts at onset with zero phase, by least squares from start to stop.

    The node is taken as an offset and a slope throughout, plus the tone from its onset. The
    silence between start and onset fixes the offset, so a window that ends a fraction of a
    period after the onset still gives the peak.
    """
    if len(times) != len(values):
        raise ValueError("times and values differ in length")
    if not times[0] <= start < onset < stop <= times[-1]:
        raise ValueError("the fit window lies outside the data or is out of order")
    grid, samples = resample(times, values, start, stop, sample)
    if len(grid) < 8:
        raise ValueError("too few samples in the tone window")
    omega = 2 * math.pi * frequency
    basis = [lambda t: 1.0, lambda t: (t - onset) / (stop - start),
             lambda t: math.sin(omega * (t - onset)) if t >= onset else 0.0]
    normal = [[0.0] * 3 for _ in range(3)]
    right = [0.0] * 3
    for t, v in zip(grid, samples):
        terms = [function(t) for function in basis]
        for i in range(3):
            right[i] += terms[i] * v
            for j in range(3):
                normal[i][j] += terms[i] * terms[j]
    return abs(_solve(normal, right)[2])
