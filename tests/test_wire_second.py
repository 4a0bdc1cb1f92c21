import re

import pytest

from calef.wires import second, table
from test_wire_gates import LONG, LONG_WIRE, NONE, FIRST, MIDDLE, linear, transistor

# inv_2 on metal1 1 um x 1000 um, the first slew (ps). Rise and fall lie apart: any one term
# taken from the other edge moves the model by 30 ps or more, and the receiver-alone run left
# out by 25 ps (fall) or 40 ps (rise), against a tolerance of 1e-9 ps.
RUNS = {"fall": 300.0, "rise": 520.0}
NO_WIRE_RUNS = {"fall": 40.0, "rise": 70.0}
WIRE_NETWORKS = {"fall": 280.0, "rise": 600.0}
ALONE = {"fall": 25.0, "rise": 40.0}
MODEL = {"fall": 40.0 + 280.0 - 25.0, "rise": 70.0 + 600.0 - 40.0}   # 295 ps and 630 ps
TOL_PS = 1e-9


def rows(slew=FIRST, runs=RUNS, no_wire=NO_WIRE_RUNS):
    out = []
    for edge in ("fall", "rise"):
        out += [transistor("inv_2", edge, runs[edge], slew=slew),
                transistor("inv_2", edge, no_wire[edge], wire=NONE, slew=slew)]
        out += linear("inv_2", edge, WIRE_NETWORKS[edge]) + linear("inv_2", edge, ALONE[edge], wire=NONE)
    return out


@pytest.mark.parametrize("order", [1, -1])
def test_second_model_by_hand(order):
    got = {e.edge: e for e in second.estimates(rows()[::order])}
    assert sorted(got) == ["fall", "rise"]
    for edge, e in got.items():
        assert (e.cell, e.wire, e.slew_ps) == ("inv_2", LONG_WIRE, FIRST)
        assert e.model_ps == pytest.approx(MODEL[edge], abs=TOL_PS)
        assert e.run_ps == RUNS[edge]
        assert e.error_pct == pytest.approx((MODEL[edge] - RUNS[edge]) / RUNS[edge] * 100, abs=1e-9)
    assert got["fall"].error_pct == pytest.approx(-5 / 3, abs=1e-9)
    assert got["rise"].error_pct == pytest.approx(110 / 5.2, abs=1e-9)


def test_second_model_takes_the_no_wire_run_of_its_own_slew():
    # the middle slew's run with no wire is 30 ps longer than the first slew's
    middle = rows(MIDDLE, {"fall": 360.0, "rise": 590.0}, {"fall": 70.0, "rise": 100.0})
    got = {(e.edge, e.slew_ps): e.model_ps for e in second.estimates(rows() + middle)}
    assert got == {("fall", FIRST): pytest.approx(295.0, abs=TOL_PS), ("rise", FIRST): pytest.approx(630.0, abs=TOL_PS),
                   ("fall", MIDDLE): pytest.approx(325.0, abs=TOL_PS), ("rise", MIDDLE): pytest.approx(660.0, abs=TOL_PS)}


def test_second_model_leaves_out_the_runs_with_no_wire():
    assert all(e.wire == LONG_WIRE for e in second.estimates(rows()))


@pytest.mark.parametrize("dropped, named", [
    (lambda r: r.source == table.CELL and r.metal == table.NO_WIRE, "the transistor run with no wire"),
    (lambda r: r.source == table.R_EQ_LN2 and r.metal != table.NO_WIRE and r.method == table.SOLVER,
     "the R_eq / ln 2 network of the wire"),
    (lambda r: r.source == table.R_EQ_LN2 and r.metal == table.NO_WIRE and r.method == table.SOLVER,
     "the R_eq / ln 2 source into the receiver alone"),
])
def test_second_model_without_a_delay_names_it(dropped, named):
    kept = [r for r in rows() if not (r.edge == "rise" and dropped(r))]
    with pytest.raises(second.SecondModelError, match=re.escape(
            f"inv_2 rise, metal1 1 um x 1000 um, input slew 10 ps: no row of {named}")):
        second.estimates(kept)
