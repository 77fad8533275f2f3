"""NLDM table interpolation."""

import math
from bisect import bisect_right


def _check_axis(index, name: str) -> list[float]:
    axis = [float(value) for value in index]
    if not axis:
        raise ValueError(f"{name} is empty")
    for value in axis:
        if not math.isfinite(value):
            raise ValueError(f"{name} holds a value that is not finite: {axis}")
    for low, high in zip(axis, axis[1:]):
        if not high > low:
            raise ValueError(f"{name} is not strictly increasing: {axis}")
    return axis


def _check_point(value, name: str) -> float:
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name} {value} is not finite")
    return value


def _interval(axis: list[float], x: float) -> tuple[int, float]:
    """Interval and position in it, with the first or last interval serving beyond the ends."""
    # keep a one-point axis constant
    if len(axis) == 1:
        return 0, 0.0

    k = min(max(bisect_right(axis, x) - 1, 0), len(axis) - 2)
    return k, (x - axis[k]) / (axis[k + 1] - axis[k])


def interpolate_1d(index, values, x) -> float:
    axis = _check_axis(index, "index")
    column = [float(value) for value in values]
    if len(column) != len(axis):
        raise ValueError(f"{len(column)} values for an index of {len(axis)} points")
    if not all(math.isfinite(value) for value in column):
        raise ValueError(f"values hold a value that is not finite: {column}")
    x = _check_point(x, "x")

    k, t = _interval(axis, x)
    if len(axis) == 1:
        return column[0]
    return (1 - t) * column[k] + t * column[k + 1]


def interpolate(index_1, index_2, values, x, y) -> float:
    axis_1 = _check_axis(index_1, "index_1")
    axis_2 = _check_axis(index_2, "index_2")

    # check the table shape and entries
    rows = [[float(value) for value in row] for row in values]
    if len(rows) != len(axis_1):
        raise ValueError(f"{len(rows)} rows for an index_1 of {len(axis_1)} points")
    for i, row in enumerate(rows):
        if len(row) != len(axis_2):
            raise ValueError(f"row {i} has {len(row)} values for an index_2 of {len(axis_2)} points")
        if not all(math.isfinite(value) for value in row):
            raise ValueError(f"row {i} holds a value that is not finite: {row}")
    x = _check_point(x, "x")
    y = _check_point(y, "y")

    # weigh the four corners of the cell
    i, s = _interval(axis_1, x)
    j, t = _interval(axis_2, y)
    i_next = min(i + 1, len(axis_1) - 1)
    j_next = min(j + 1, len(axis_2) - 1)
    return ((1 - s) * (1 - t) * rows[i][j]
            + s * (1 - t) * rows[i_next][j]
            + (1 - s) * t * rows[i][j_next]
            + s * t * rows[i_next][j_next])
