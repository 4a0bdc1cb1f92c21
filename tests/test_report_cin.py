import pytest

from calef.report import cin


def rec(rise, fall):
    return {"rise_capacitance": rise, "fall_capacitance": fall, "capacitance": (rise + fall) / 2}


@pytest.mark.parametrize("order", [1, -1])
def test_closest_pair_takes_the_largest_figure_of_each_pair(order):
    # A and B agree in the mean (0 %) but differ by 2 % rise and fall; A and C differ by 1 % in
    # each: a swap of A and B still fails the check, so A and C are the closer pair
    records = dict(list({"A": rec(1.00, 1.00), "B": rec(1.02, 0.98), "C": rec(1.01, 1.01)}.items())[::order])
    gap, p, q, fig = cin.closest_pair(records)
    assert (p, q) == ("A", "C")
    assert gap == pytest.approx(100 * 0.01 / 1.01)


def test_one_input_has_no_pair():
    assert cin.closest_pair({"A": rec(1.0, 1.0)}) is None
