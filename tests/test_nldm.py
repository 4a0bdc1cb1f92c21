"""The NLDM grid's own checks: centre misses, the slowest-state pick and its confirmation."""
import pytest

from calef.benches import nldm
from calef.liberty import writer

CFG = {"limits": {"arc_error_pct": 5, "arc_error_ps": 2}, "nldm": {"refine_share": 0.5, "confirm_points": 2}}
PS = 1e-12


def arc(states=("",)):
    st = [{"when": w, "state": {}, "sense": "negative_unate"} for w in states]
    a = nldm.Arc("c", "Y", "A", "negative_unate", None, st, "rise", [0.0, 2.0], [0.0, 2.0])
    a.slowest = states[0]
    return a


def fill(a, when, base):
    # a plane in ps: the bilinear reading is exact, so a centre run is judged by its offset alone
    for x in a.idx1:
        for y in a.idx2:
            v = (base + 100 * x + 10 * y) * PS
            a.runs[(when, x, y)] = {"delay": v, "transition": v}


@pytest.mark.parametrize("share", [0.99, 1.01])
def test_centre_miss_just_past_half_the_bound(share):
    # at the centre the reading is 20 + 100 + 10 = 130 ps; a run d above it is judged against
    # half of max(5 % of the run, 2 ps): d = 3.25 f / (1 - 0.025 f) puts it at f of that
    a = arc()
    fill(a, "", 20)
    d = 3.25 * share / (1 - 0.025 * share)
    run = {"delay": (130 + d) * PS, "transition": 130 * PS}
    m = nldm.centre_misses(CFG, a, [((0, 2, 0, 2), (1.0, 1.0), run)])
    assert [x[1] for x in m] == (["delay"] if share > 1 else [])
    if m:
        assert m[0][-1] == pytest.approx(0.5 * share)


@pytest.mark.parametrize("order", [("s0", "s1"), ("s1", "s0")])
def test_table_takes_the_slowest_state_in_either_order(order):
    a = arc(order)
    fill(a, order[0], 20)
    fill(a, order[1], 30)
    assert a.table("delay")[0][0] == pytest.approx(30 * PS)


@pytest.mark.parametrize("gap_ps, flagged", [(1.9, False), (2.1, True)])
def test_slowest_state_confirmation_just_past_the_bound(gap_ps, flagged):
    a = arc(("s0", "s1"))
    for w, v in (("s0", 20.0), ("s1", 20.0 + gap_ps)):
        a.runs[(w, 1.0, 1.0)] = {"delay": v * PS, "transition": 20.0 * PS}
    out = nldm.unconfirmed(CFG, a, [(1.0, 1.0)])
    assert bool(out) == flagged
    a.slowest = "s1"  # the other order: the slower state was picked, nothing to flag
    assert nldm.unconfirmed(CFG, a, [(1.0, 1.0)]) == []


def test_confirm_sample_is_fixed():
    probes = [((i,), (float(i), 0.0)) for i in range(10)]
    first = nldm.confirm_sample(probes, CFG)
    assert first == nldm.confirm_sample(list(reversed(probes)), CFG)
    assert len(first) == 2


def test_nldm_csv_garbled_or_holed_fails(tmp_path):
    head = "cell,pin,related_pin,timing_sense,when,input_edge,output_edge,kind,state,role,slew,load,figure,value,unit\n"
    p = tmp_path / "c.csv"
    p.write_text(head + "c,Y,A,negative_unate,,rise,fall,extracted,,grid,0.1,abc,delay,0.01,ns\n")
    with pytest.raises(writer.LibertyError, match="garbled"):
        writer.read_nldm(p)
    rows = [f"c,Y,A,negative_unate,,rise,fall,extracted,,grid,{s},{c},delay,0.01,ns\n"
            for s, c in ((0.1, 0.1), (0.1, 0.2), (0.2, 0.1))]
    p.write_text(head + "".join(rows))
    with pytest.raises(writer.LibertyError, match="missing"):
        writer.read_nldm(p)
    with pytest.raises(writer.LibertyError, match="not found"):
        writer.read_nldm(tmp_path / "none.csv")
