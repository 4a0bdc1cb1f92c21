"""calef.wires.elmore at one wire worked out by hand.

A met1-like wire of r = 0.8929 ohm/um and c = 0.08476 fF/um, 1000 um long, has
R = 892.9 ohm and C = 84.76 fF, so R*C = 892.9 * 84.76e-15 = 75682.204e-15 s and
0.38 * R * C = 28759.23752e-15 s, about 28.76 ps.
"""
import math

import pytest

from calef.wires.elmore import ElmoreError, delay, delay_per_um

HAND = 2.875923752e-11


def test_wire():
    assert delay(892.9, 84.76e-15) == pytest.approx(HAND, rel=1e-12)


def test_wire_per_um():
    assert delay_per_um(0.8929, 0.08476e-15, 1000.0) == pytest.approx(HAND, rel=1e-12)


def test_length_squared():
    assert delay_per_um(0.8929, 0.08476e-15, 500.0) == pytest.approx(HAND / 4.0, rel=1e-12)


@pytest.mark.parametrize("r, c, reason", [
    (0.0, 84.76e-15, "r_wire = 0.0"),
    (-892.9, 84.76e-15, "r_wire = -892.9"),
    (892.9, 0.0, "c_wire = 0.0"),
    (892.9, -84.76e-15, "c_wire = -8.476e-14"),
    (math.nan, 84.76e-15, "r_wire = nan"),
    (892.9, math.inf, "c_wire = inf"),
    ("892.9", 84.76e-15, "not a number"),
    (1e300, 1e300, "overflow"),
])
def test_wire_rejects(r, c, reason):
    with pytest.raises(ElmoreError, match=reason):
        delay(r, c)


@pytest.mark.parametrize("r, c, length, reason", [
    (0.8929, 0.08476e-15, 0.0, "length_um = 0.0"),
    (0.8929, 0.08476e-15, -1000.0, "length_um = -1000.0"),
    (0.8929, 0.08476e-15, math.nan, "length_um = nan"),
    (0.0, 0.08476e-15, 1000.0, "r_per_um = 0.0"),
    (0.8929, -0.08476e-15, 1000.0, "c_per_um = -8.476e-17"),
])
def test_per_um_rejects(r, c, length, reason):
    with pytest.raises(ElmoreError, match=reason):
        delay_per_um(r, c, length)


def test_is_a_value_error():
    assert issubclass(ElmoreError, ValueError)
