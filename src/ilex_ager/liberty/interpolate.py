# ==============================================================================
# interpolate.py: table lookup as a static timing tool does it
# ==============================================================================

import numpy as np

from ilex_ager.errors import InputError


def _axis(index, name):
    axis = np.asarray(index, dtype=float).reshape(-1)
    if axis.size == 0:
        raise InputError(f"{name} is empty")
    if np.any(np.diff(axis) <= 0):
        raise InputError(f"{name} does not increase: {axis.tolist()}")
    return axis


def _interval(axis, point):
    """Lower grid position and fraction along the interval from it.

    Points off the grid use the first or last interval, so the fraction falls
    outside 0..1 and the lookup extrapolates linearly.
    """
    if axis.size == 1:
        return 0, 0.0
    lower = int(np.searchsorted(axis, point, side="right")) - 1
    lower = min(max(lower, 0), axis.size - 2)
    return lower, (point - axis[lower]) / (axis[lower + 1] - axis[lower])


def interpolate(index_1, index_2, values, x, y=None):
    """Value of a 1-D or 2-D Liberty table at (x, y)."""
    axis_1 = _axis(index_1, "index_1")
    table = np.asarray(values, dtype=float)

    # one-dimensional table
    if index_2 is None:
        if table.shape != (axis_1.size,):
            raise InputError(f"values shape {table.shape} does not fit index_1 of {axis_1.size}")
        i, fraction = _interval(axis_1, x)
        if axis_1.size == 1:
            return float(table[0])
        return float((1 - fraction) * table[i] + fraction * table[i + 1])

    # two-dimensional table
    if y is None:
        raise InputError("a two-dimensional table needs a second coordinate")
    axis_2 = _axis(index_2, "index_2")
    if table.shape != (axis_1.size, axis_2.size):
        raise InputError(f"values shape {table.shape} does not fit indices of "
                         f"{axis_1.size} and {axis_2.size}")

    i, fraction_1 = _interval(axis_1, x)
    j, fraction_2 = _interval(axis_2, y)
    i_next = min(i + 1, axis_1.size - 1)
    j_next = min(j + 1, axis_2.size - 1)
    return float((1 - fraction_1) * (1 - fraction_2) * table[i, j]
                 + fraction_1 * (1 - fraction_2) * table[i_next, j]
                 + (1 - fraction_1) * fraction_2 * table[i, j_next]
                 + fraction_1 * fraction_2 * table[i_next, j_next])
