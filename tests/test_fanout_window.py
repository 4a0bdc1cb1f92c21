import math
from dataclasses import replace

import pytest

from calef import config, kit, logic
from calef.benches import cin, common, fanout
from conftest import need

HDR = {"time_s": 1e-9, "cap_f": 1e-12,
       "thresholds": {f"{k}_{e}": v for e in ("rise", "fall")
                      for k, v in (("output_threshold_pct", 50.0), ("input_threshold_pct", 50.0),
                                   ("slew_lower_threshold_pct", 20.0), ("slew_upper_threshold_pct", 80.0))}}
HDR["thresholds"]["slew_derate_from_library"] = 1.0
CFG = {"sim": {"settled_pct": 5.0, "ramp_start_ns": 0.02, "margin_ns": 0.05, "ramp_points": 20},
       "fanout": {"window": {"points_per_window": 400, "table_margin": 1.3}}}
SLEWS, LOADS = [0.01, 0.1, 0.5, 1.5], [0.001, 0.01, 0.05]


def plane(a, b, c):
    """A table a + b x slew + c x load (ns, pF): its corners all differ, and a bilinear reading
    anywhere, off the grid or past it, is the plane itself."""
    return SLEWS, LOADS, [[a + b * s + c * x for x in LOADS] for s in SLEWS]


# negative_unate pin A of a made-up cell: rising input (output falls) and falling input differ
RISE_IN = {"delay": plane(0.010, 0.20, 2.0), "transition": plane(0.020, 0.10, 4.0)}
FALL_IN = {"delay": plane(0.015, 0.15, 3.5), "transition": plane(0.030, 0.05, 7.0)}
TABLES = {("Y", "A", logic.NEGATIVE, "", "rise"): RISE_IN, ("Y", "A", logic.NEGATIVE, "", "fall"): FALL_IN}


def at(table, slew, load):
    a = table[2][0][0]
    b = (table[2][1][0] - a) / (SLEWS[1] - SLEWS[0])
    c = (table[2][0][1] - a) / (LOADS[1] - LOADS[0])
    return a - b * SLEWS[0] - c * LOADS[0] + b * slew + c * load


def pin(slew_ns=0.9, cin_pf=0.005):
    record = {"rise_capacitance": cin_pf, "fall_capacitance": cin_pf * 0.9, "capacitance": cin_pf * 0.95}
    return fanout.Pin("x", "A", "Y", [], slew_ns * 1e-9, {"extracted": record}, ["extracted"])


def test_tail_by_hand():
    # exponential edge: 20 % to 80 % takes tau ln 4, 50 % to the 5 % band tau ln 10
    for edge in ("rise", "fall"):
        assert fanout.tail(CFG, HDR, edge) == pytest.approx(math.log(10) / math.log(4), rel=1e-12)


def test_tail_follows_the_header():
    hdr = {"thresholds": dict(HDR["thresholds"], slew_lower_threshold_pct_rise=10.0,
                              slew_upper_threshold_pct_rise=90.0, slew_derate_from_library=0.5)}
    assert fanout.tail(CFG, hdr, "rise") == pytest.approx(0.5 * math.log(10) / math.log(9), rel=1e-12)
    assert fanout.tail(CFG, hdr, "fall") == pytest.approx(0.5 * math.log(10) / math.log(4), rel=1e-12)


@pytest.mark.parametrize("in_edge", ["rise", "fall"])
def test_edge_time_by_hand_past_the_last_interval_of_both_axes(in_edge):
    # slew 0.9 ns lies in the last interval and the shaping stage's transition past it; the load
    # 0.07 pF lies past the last index, where the reading extrapolates the last interval
    first, second = (RISE_IN, FALL_IN) if in_edge == "rise" else (FALL_IN, RISE_IN)
    load, k = 0.07, math.log(10) / math.log(4)
    d1, t1 = at(first["delay"], 0.9, load), at(first["transition"], 0.9, load)
    d2, t2 = at(second["delay"], t1, load), at(second["transition"], t1, load)
    hand = max(d1 + k * t1, d1 + d2 + k * t2)
    got = fanout.edge_time(CFG, HDR, TABLES, pin(), logic.NEGATIVE, in_edge, load)
    assert got == pytest.approx(hand, rel=1e-9)
    # the two edges differ by far more than the rounding, so a swapped edge would show
    other = fanout.edge_time(CFG, HDR, TABLES, pin(), logic.NEGATIVE, "fall" if in_edge == "rise" else "rise", load)
    assert abs(other / got - 1) > 0.05


def test_edge_time_off_the_grid_inside():
    load, k = 0.03, math.log(10) / math.log(4)
    d1, t1 = at(RISE_IN["delay"], 0.3, load), at(RISE_IN["transition"], 0.3, load)
    d2, t2 = at(FALL_IN["delay"], t1, load), at(FALL_IN["transition"], t1, load)
    got = fanout.edge_time(CFG, HDR, TABLES, pin(0.3), logic.NEGATIVE, "rise", load)
    assert got == pytest.approx(max(d1 + k * t1, d1 + d2 + k * t2), rel=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_edge_time_takes_the_slowest_table_of_the_sense(order):
    slow = {k: plane(0.5, 0.2, 2.0) for k in ("delay", "transition")}
    items = list({**TABLES, ("Y", "A", logic.NEGATIVE, "B", "rise"): slow}.items())
    tables = dict(items[::order])
    load, k = 0.03, math.log(10) / math.log(4)
    d1, t1 = at(slow["delay"], 0.9, load), at(slow["transition"], 0.9, load)
    d2, t2 = at(FALL_IN["delay"], t1, load), at(FALL_IN["transition"], t1, load)
    got = fanout.edge_time(CFG, HDR, tables, pin(), logic.NEGATIVE, "rise", load)
    assert got == pytest.approx(max(d1 + k * t1, d1 + d2 + k * t2), rel=1e-9)
    assert got > fanout.edge_time(CFG, HDR, TABLES, pin(), logic.NEGATIVE, "rise", load)


def test_edge_time_without_a_table_fails():
    with pytest.raises(fanout.FanoutError, match="x.A: no positive_unate table for an input rise edge"):
        fanout.edge_time(CFG, HDR, TABLES, pin(), logic.POSITIVE, "rise", 0.03)


def test_window_by_hand():
    # FO8 of a 5 fF rise, 4.5 fF fall pin: the heaviest load is 40 fF
    state = {"sense": logic.NEGATIVE, "when": "", "state": {}}
    corner = {"vdd": 1.8}
    ramp = 0.9 / 0.6
    edges = max(fanout.edge_time(CFG, HDR, TABLES, pin(), logic.NEGATIVE, e, 0.04) for e in ("rise", "fall"))
    half = 0.02 + 0.05 + 1.3 * (ramp / 2 + edges)
    p = fanout.point(CFG, HDR, corner, pin(), state, [1, 8], TABLES, "extracted")
    assert p.params["tfall"] * 1e9 == pytest.approx(half, rel=1e-9)
    assert p.stop == pytest.approx(2 * p.params["tfall"], rel=1e-12)
    assert p.step * 1e9 == pytest.approx(min(half / 400, ramp / 20), rel=1e-9)


# the rule on a22oi_1 A1 at FO8, whose rising output through two series pull-ups is slow

@pytest.fixture(scope="module")
def a22oi_a1():
    cfg = config.load()
    corner = config.corner(cfg, "tt")
    build = config.BUILD
    data = kit.load(need(build / "kit" / "tt.json", "kit"))
    hdr = common.header_si(data["header"])
    cins = cin.read(need(build / "data" / "cin.csv", "cin"))
    table = fanout.read(need(build / "data" / "fanout.csv", "fanout"))
    [(sense, when)] = table.kept("a22oi_1", "A1")
    p = next(q for q in fanout.pins_of(cfg, data, hdr, cins, "a22oi_1", lambda c, q: ["extracted"], build)
             if q.pin == "A1")
    state = next(s for s in p.states if s["when"] == when)
    return cfg, corner, hdr, p, state, fanout.own_tables(build, "a22oi_1")


@pytest.fixture(scope="module")
def rule_run(a22oi_a1, tmp_path_factory):
    """The FO8 deck in the rule's own first window, run once for the tests below."""
    cfg, corner, hdr, p, state, tables = a22oi_a1
    return fanout.simulate(cfg, corner, hdr, p, state, "extracted", [8], tmp_path_factory.mktemp("rule"), tables)[1]


def test_first_window_holds_the_fo8_edge(rule_run):
    assert rule_run.doublings == 0
    assert rule_run.first < rule_run.half and rule_run.second < rule_run.half


def test_a_window_one_step_short_doubles(tmp_path, a22oi_a1, rule_run):
    cfg, corner, hdr, p, state, tables = a22oi_a1
    rule = fanout.point(cfg, hdr, corner, p, state, [8], tables, "extracted")
    # the first half ends one step before the first edge has settled
    half = rule_run.first - rule.step
    short = replace(rule, params=dict(rule.params, tfall=half), stop=2 * half)
    _, again = fanout.simulate(cfg, corner, hdr, p, state, "extracted", [8], tmp_path / "short", tables, first=short)
    assert again.doublings == 1
    assert (tmp_path / "short" / "doubled1" / "deck.sp").is_file()


@pytest.mark.parametrize("order", [1, -1])
def test_window_takes_the_cin_of_the_decks_own_kind(order):
    """A pin that also runs on a kind of twice its Cin keeps the window of its own kind's load."""
    state = {"sense": logic.NEGATIVE, "when": "", "state": {}}
    corner = {"vdd": 1.8}
    own = pin()
    heavy = {k: 2 * v for k, v in own.cin["extracted"].items()}
    kinds = dict(list({"extracted": own.cin["extracted"], "plain": heavy}.items())[::order])
    both = fanout.Pin("x", "A", "Y", [], own.slew, kinds, list(kinds))
    alone = fanout.point(CFG, HDR, corner, own, state, [1, 8], TABLES, "extracted")
    assert fanout.point(CFG, HDR, corner, both, state, [1, 8], TABLES, "extracted") == alone
    assert fanout.point(CFG, HDR, corner, both, state, [1, 8], TABLES, "plain").stop > alone.stop
