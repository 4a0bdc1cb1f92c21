"""The NLDM report: the state each entry took, and centre runs judged in the refining state."""
import pytest

from calef.report import nldm


def rows(state, role, slew, load, delay, transition=None):
    base = dict(cell="c", pin="Y", related_pin="A", when="", output_edge="fall", state=state,
                role=role, slew=str(slew), load=str(load))
    return [dict(base, figure="delay", value=str(delay)),
            dict(base, figure="transition", value=str(delay if transition is None else transition))]


@pytest.mark.parametrize("order", [1, -1])
def test_slowest_state_in_either_order(order):
    runs = list({"s0": {"delay": 0.020, "transition": 0.05},
                 "s1": {"delay": 0.021, "transition": 0.03}}.items())[::order]
    assert nldm.slowest(dict(runs)) == "s1"


def test_states_taken_counts_entries_and_names_the_added_state():
    grid = [r for w, s, c, v in (
        ("s0", 0.1, 0.01, 0.030), ("s1", 0.1, 0.01, 0.020),
        ("s0", 0.1, 0.02, 0.040), ("s1", 0.1, 0.02, 0.045),
        ("s0", 0.2, 0.01, 0.050), ("s1", 0.2, 0.01, 0.040),
        ("s0", 0.2, 0.02, 0.060), ("s1", 0.2, 0.02, 0.050),
        ("s0", 0.3, 0.01, 0.070), ("s0", 0.3, 0.02, 0.080)) for r in rows(w, "grid", s, c, v)]
    tables = nldm.grids(grid)
    assert len(tables) == 2
    for points in tables.values():
        assert nldm.states_taken(points) == ({"s0": 5, "s1": 1}, "s0")
        assert nldm.describe_states(points) == "s0 5, s1 1; added points: s0"


def test_transition_goes_with_the_slowest_delay():
    # s1 is slower in delay, s0 in transition: the table's transition is s1's
    grid = []
    for s in (0.1, 0.2):
        for c in (0.01, 0.02):
            grid += rows("s0", "grid", s, c, 0.030, 0.090) + rows("s1", "grid", s, c, 0.031, 0.060)
    centres = rows("s1", "centre", 0.15, 0.015, 0.031, 0.060)
    got = {key[-1]: (worst, est) for key, *_, worst, s, c, est, v in nldm.errors(grid + centres, 5, 2)}
    assert got["transition"] == (pytest.approx(0.0), pytest.approx(0.060))
    assert got["delay"] == (pytest.approx(0.0), pytest.approx(0.031))


def test_errors_leave_out_the_confirmation_runs():
    # a plane: the bilinear reading at the centre (0.15, 0.015) is 0.030 ns exactly
    grid = [r for s in (0.1, 0.2) for c in (0.01, 0.02) for r in rows("s0", "grid", s, c, 0.1 * s + c)]
    grid += [r for s in (0.1, 0.2) for c in (0.01, 0.02) for r in rows("s1", "grid", s, c, 0.1 * s + c - 0.005)]
    centres = (rows("s0", "centre", 0.15, 0.015, 0.0301) + rows("s0", "centre", 0.12, 0.012, 0.024)
               + rows("s1", "centre", 0.15, 0.015, 0.025))
    out = nldm.errors(grid + centres, 5, 2)
    assert len(out) == 2
    for _, n1, n2, runs, worst, s, c, est, v in out:
        assert (n1, n2, runs) == (2, 2, 2)
        # 0.1 ps off against max(5 % of 30.1 ps, 2 ps) = 2 ps; the s1 run, 5 ps below, is not judged
        assert worst == pytest.approx(0.05, rel=1e-6)
        assert (s, c) == (0.15, 0.015)


def test_added_points_in_two_states_fail():
    grid = (rows("s0", "grid", 0.1, 0.01, 0.03) + rows("s1", "grid", 0.2, 0.01, 0.03)
            + rows("s0", "grid", 0.3, 0.01, 0.03) + rows("s1", "grid", 0.3, 0.01, 0.02))
    points = next(iter(nldm.grids(grid).values()))
    with pytest.raises(ValueError, match="several states"):
        nldm.states_taken(points)


# a 4 x 4 kit index: its centre is index 2 of each axis, (0.4, 0.04), not the lower middle (0.2, 0.02)
SLEWS, LOADS = [0.1, 0.2, 0.4, 0.8], [0.01, 0.02, 0.04, 0.08]
EVEN = {"timing": [{"pin": "Y", "related_pin": "A", "timing_sense": "negative_unate",
                    "tables": {"cell_fall": {"index_1": SLEWS, "index_2": LOADS}}}]}


def state_rows(delays):
    """Default and state groups of pin A, from {state: {(slew, load): delay ns}}; each transition
    is twice its delay."""
    out = []
    for w, points in delays.items():
        for (s, c), d in points.items():
            for when in ("", w):
                base = dict(cell="c", pin="Y", related_pin="A", timing_sense="negative_unate", when=when,
                            output_edge="fall", state=w, role="grid", slew=str(s), load=str(c))
                out += [dict(base, figure="delay", value=str(d)), dict(base, figure="transition", value=str(2 * d))]
    return out


@pytest.mark.parametrize("faster", ["s0", "s1"])
def test_spread_takes_the_upper_middle_of_an_even_index(faster):
    # `faster` is the faster state at the centre alone; every point has its own values
    slower = "s1" if faster == "s0" else "s0"
    quick = {(s, c): 0.01 + s + c for s in SLEWS for c in LOADS}
    delays = {faster: {pt: v + 0.005 for pt, v in quick.items()}, slower: dict(quick)}
    delays[faster][(0.4, 0.04)], delays[slower][(0.4, 0.04)] = 0.45, 0.455
    got = nldm.spread(state_rows(dict(sorted(delays.items()))), EVEN)
    assert [g[3:] for g in got] == [
        ("delay", (0.4, 0.04), faster, pytest.approx(0.45), slower, pytest.approx(0.455)),
        ("transition", (0.4, 0.04), faster, pytest.approx(0.90), slower, pytest.approx(0.91))]
