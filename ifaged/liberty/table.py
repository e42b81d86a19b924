import bisect
import math

TOLERANCE = 1e-9


class OutOfTable(ValueError):
    pass


def _check_index(index, axis):
    if index is None or len(index) < 2:
        raise ValueError(f"{axis} needs at least two points")
    for low, high in zip(index, index[1:]):
        if not (math.isfinite(low) and math.isfinite(high) and high > low):
            raise ValueError(f"{axis} is not strictly increasing at {low}, {high}")


def _locate(index, value, axis):
    # interval number and fraction along it; a point within the tolerance is pulled onto the edge
    first, last = index[0], index[-1]
    slack = TOLERANCE * (last - first)
    if not (first - slack <= value <= last + slack):
        raise OutOfTable(f"{axis} = {value} outside the table [{first}, {last}]")
    value = min(max(value, first), last)
    interval = min(max(bisect.bisect_right(index, value) - 1, 0), len(index) - 2)
    low, high = index[interval], index[interval + 1]
    return interval, (value - low) / (high - low)


def interpolate(index_1, index_2, values, x, y=None):
    _check_index(index_1, "index_1")
    if len(values) != len(index_1):
        raise ValueError(f"{len(values)} rows of values for {len(index_1)} points of index_1")
    i, u = _locate(index_1, x, "index_1")

    if index_2 is None:
        return (1 - u) * values[i] + u * values[i + 1]

    _check_index(index_2, "index_2")
    for row in values:
        if len(row) != len(index_2):
            raise ValueError(f"row of {len(row)} values for {len(index_2)} points of index_2")
    if y is None:
        raise ValueError("a 2D table needs a value for index_2")
    j, v = _locate(index_2, y, "index_2")
    return ((1 - u) * (1 - v) * values[i][j] + (1 - u) * v * values[i][j + 1]
            + u * (1 - v) * values[i + 1][j] + u * v * values[i + 1][j + 1])


def interval_middles(index):
    _check_index(index, "index")
    return [(low + high) / 2 for low, high in zip(index, index[1:])]
