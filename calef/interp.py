"""Read an NLDM table between and beyond its points, as OpenSTA does.

OpenSTA's table_lookup model (TableModel, Table1::findValue and
Table2::findValue) takes, on each axis, the interval that holds the point,
or the first or last interval for a point outside the index, and
interpolates linearly within it; outside the index that is linear
extrapolation from the edge interval.  A point on an index value falls in
the interval that starts there, so grid points return their table value.
"""

import math
from bisect import bisect_right


def _axis(index, name):
    """An index as floats: at least two points, strictly increasing."""
    axis = [float(v) for v in index]
    if len(axis) < 2:
        raise ValueError(f"{name} has {len(axis)} point(s); interpolation needs at least 2")
    if not all(math.isfinite(v) for v in axis):
        raise ValueError(f"{name} holds a value that is not finite: {axis}")
    for a, b in zip(axis, axis[1:]):
        if not a < b:
            raise ValueError(f"{name} is not increasing: {a} is followed by {b}")
    return axis


def _where(axis, x):
    """Interval k and the fraction t along it; t < 0 or t > 1 extrapolates."""
    if not math.isfinite(x):
        raise ValueError(f"lookup point {x} is not finite")
    k = min(max(bisect_right(axis, x) - 1, 0), len(axis) - 2)
    return k, (x - axis[k]) / (axis[k + 1] - axis[k])


def linear(index, values, x):
    """Value of a one-dimensional table at x."""
    axis = _axis(index, "index")
    if len(values) != len(axis):
        raise ValueError(f"values has {len(values)} entries for an index of {len(axis)}")
    k, t = _where(axis, x)
    return (1.0 - t) * float(values[k]) + t * float(values[k + 1])


def bilinear(index_1, index_2, values, x, y):
    """Value of values[i][j] (at index_1[i], index_2[j]) at (x, y)."""
    axis_1, axis_2 = _axis(index_1, "index_1"), _axis(index_2, "index_2")
    if len(values) != len(axis_1) or any(len(row) != len(axis_2) for row in values):
        raise ValueError(f"values is {len(values)} rows of {sorted({len(r) for r in values})}; "
                         f"the index asks for {len(axis_1)} rows of {len(axis_2)}")
    i, t = _where(axis_1, x)
    j, u = _where(axis_2, y)
    return ((1.0 - t) * (1.0 - u) * float(values[i][j])
            + t * (1.0 - u) * float(values[i + 1][j])
            + (1.0 - t) * u * float(values[i][j + 1])
            + t * u * float(values[i + 1][j + 1]))
