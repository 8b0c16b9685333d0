import bisect

import numpy as np


class TableError(Exception):
    pass


def _axis(name: str, index) -> list[float]:
    values = [float(value) for value in index]
    if not values:
        raise TableError(f"{name} is empty")
    if not all(np.isfinite(values)):
        raise TableError(f"{name} holds a value that is not finite")
    if any(upper <= lower for lower, upper in zip(values, values[1:])):
        raise TableError(f"{name} does not rise strictly: {values}")
    return values


def _interval(axis: list[float], value: float) -> tuple[int, float]:
    if len(axis) == 1:
        return 0, 0.0
    # Below the axis the first interval is used and above it the last, with
    # the position taken from the actual value, so the table is extended
    # linearly and never clamped.
    lower = min(max(bisect.bisect_right(axis, value) - 1, 0), len(axis) - 2)
    return lower, (value - axis[lower]) / (axis[lower + 1] - axis[lower])


def bilinear(index_1, index_2, table, x: float, y: float) -> float:
    axis_1 = _axis("index_1", index_1)
    axis_2 = _axis("index_2", index_2)
    values = np.asarray(table, dtype=float)
    if values.shape != (len(axis_1), len(axis_2)):
        raise TableError(f"table has shape {values.shape}, the index lists give ({len(axis_1)}, {len(axis_2)})")
    if not np.all(np.isfinite(values)):
        raise TableError("table holds a value that is not finite")
    if not (np.isfinite(x) and np.isfinite(y)):
        raise TableError(f"lookup point ({x}, {y}) is not finite")

    i, dx = _interval(axis_1, float(x))
    j, dy = _interval(axis_2, float(y))
    i_next = min(i + 1, len(axis_1) - 1)
    j_next = min(j + 1, len(axis_2) - 1)
    return float(
        (1 - dx) * (1 - dy) * values[i, j]
        + dx * (1 - dy) * values[i_next, j]
        + dx * dy * values[i_next, j_next]
        + (1 - dx) * dy * values[i, j_next]
    )
