"""calef.interp against bilinear values worked out by hand.

The table samples v = x*y + 2x + 3y^2 (not a plane, so bilinear differs
from v off the grid) at unequal steps:

          y=0   y=2   y=3
    x=0     0    12    27
    x=1     2    16    32
    x=4     8    28    47
"""

import pytest

from calef.interp import bilinear, linear

X = [0.0, 1.0, 4.0]
Y = [0.0, 2.0, 3.0]
V = [[0.0, 12.0, 27.0],
     [2.0, 16.0, 32.0],
     [8.0, 28.0, 47.0]]


@pytest.mark.parametrize("x, y, expected", [
    (0.5, 1.0, 7.5),      # first cell, centre: (0+2+12+16)/4
    (0.25, 2.5, 20.625),  # .75*.5*12 + .25*.5*16 + .75*.5*27 + .25*.5*32
    (2.0, 2.25, 24.25),   # last interval of both axes, t=1/3, u=1/4
    (2.5, 2.5, 30.75),    # last cell, centre: (16+28+32+47)/4
])
def test_off_grid(x, y, expected):
    assert bilinear(X, Y, V, x, y) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("i, j", [(0, 0), (1, 0), (1, 1), (2, 1), (0, 2), (2, 2)])
def test_grid_points(i, j):
    assert bilinear(X, Y, V, X[i], Y[j]) == V[i][j]


@pytest.mark.parametrize("x, y, expected", [
    (5.0, 3.5, 62.0),    # t=4/3, u=3/2 on the last cell
    (-1.0, 0.0, -2.0),   # t=-1 on the first x interval
    (0.0, -1.0, -6.0),   # u=-1/2 on the first y interval
])
def test_extrapolated(x, y, expected):
    assert bilinear(X, Y, V, x, y) == pytest.approx(expected, rel=1e-12)


def test_linear():
    column = [row[0] for row in V]  # 0, 2, 8
    assert linear(X, column, 2.5) == pytest.approx(5.0)
    assert linear(X, column, 6.0) == pytest.approx(12.0)
    assert linear(X, column, 1.0) == 2.0


@pytest.mark.parametrize("index_1, values, reason", [
    ([1.0], [[1.0, 2.0, 3.0]], "at least 2"),
    ([0.0, 1.0, 1.0], V, "not increasing"),
    (X, [row[:2] for row in V], "rows of"),
])
def test_rejects(index_1, values, reason):
    with pytest.raises(ValueError, match=reason):
        bilinear(index_1, Y, values, 0.5, 0.5)
