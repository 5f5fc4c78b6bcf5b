import math

import numpy


class GridError(Exception):
    pass


# INDEXES
def geometric(first, last, count):
    if not (0 < first < last) or count < 2:
        raise GridError(f"bad index span {first} to {last} in {count} points")
    values = numpy.geomspace(first, last, count)
    return [round(float(v), 6) for v in values]


def midpoints(index):
    return [round((a + b) / 2.0, 6) for a, b in zip(index, index[1:])]


# INTERPOLATION
def _bracket(index, x):
    index = numpy.asarray(index, dtype=float)
    if len(index) < 2:
        raise GridError("an index needs two points")
    if numpy.any(numpy.diff(index) <= 0):
        raise GridError(f"index is not increasing: {index.tolist()}")
    if x < index[0] or x > index[-1]:
        raise GridError(f"{x} lies outside the index {index[0]} to {index[-1]}")
    k = int(numpy.searchsorted(index, x, side="right")) - 1
    return min(k, len(index) - 2)


def bilinear(index_1, index_2, values, x, y):
    """Value of a table at (x, y) as OpenSTA takes it between grid points."""
    if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
        raise GridError("table shape does not match its indexes")
    i = _bracket(index_1, x)
    j = _bracket(index_2, y)
    u = (x - index_1[i]) / (index_1[i + 1] - index_1[i])
    v = (y - index_2[j]) / (index_2[j + 1] - index_2[j])
    return ((1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j]
            + (1 - u) * v * values[i][j + 1] + u * v * values[i + 1][j + 1])


# REFINEMENT
BOUND_PCT = 5.0  # the arc bound, against ngspice at points the grid does not hold
BOUND_PS = 2.0
MISS_PCT = 2.5  # half the arc bound
MISS_PS = 1.0
ROUNDS = 3
MAX_POINTS = 13


def miss(interpolated, simulated, share_pct=MISS_PCT, floor_ps=MISS_PS):
    """A midpoint misses when it is off by more than both the share and the floor."""
    error = abs(interpolated - simulated)
    return error > floor_ps and error > share_pct / 100.0 * abs(simulated)


def refine(index_1, index_2, failing):
    """New indexes after splitting the intervals of failing midpoints, worst first, to the point cap.

    failing holds (error, i, j) for the midpoint between index_1[i], index_1[i+1] and index_2[j], index_2[j+1].
    """
    new_1, new_2 = set(index_1), set(index_2)
    for _, i, j in sorted(failing, key=lambda item: -item[0]):
        for axis, index, k in ((new_1, index_1, i), (new_2, index_2, j)):
            middle = round((index[k] + index[k + 1]) / 2.0, 6)
            if middle not in axis and len(axis) < MAX_POINTS:
                axis.add(middle)
    return sorted(new_1), sorted(new_2)


def relative_error(interpolated, simulated):
    if simulated == 0:
        return math.inf if interpolated else 0.0
    return abs(interpolated - simulated) / abs(simulated)
