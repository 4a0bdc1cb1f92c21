"""Shipped tables are written here as calef.kit keeps them, in ns and pF; a hair is 0.1 % of a
limit, or 1e-9 ns where a step must fall."""
import csv
import re

import pytest

from calef.benches import fanout
from calef.findings import asymmetry, capacitance, grid, kit_tables, monotonic, prelayout, table
from calef.findings.table import Finding, FindingsError

RULE = kit_tables.bound({"arc_error_pct": 5, "arc_error_ps": 2}, 5.0)
FANOUTS = list(range(1, 9))
SLOW = "1.5 ns, 0.0005 pF"


def kit_table(kit, run, name="cell_rise", cell="inv_2", index_1=(0.01, 1.5), index_2=(0.0005, 0.01)):
    return grid.KitTable(cell, "A", name, list(index_1), list(index_2), kit, run)


def off_at(kit, i, j, run_value):
    """The run equal to the kit but at entry (i, j)."""
    run = [list(r) for r in kit]
    run[i][j] = run_value
    return run


def ranked(tables, rule=RULE):
    return table.order(kit_tables.entries(tables, rule))


def place(tables, table_name, at, rule=RULE):
    return kit_tables.place(ranked(tables, rule), "inv_2", "A", table_name, at)[0]


# ranking

def test_worst_kit_table_entry_in_both_orders():
    kit = [[0.02, 0.05], [0.3, 0.4]]
    small = kit_table(kit, off_at(kit, 0, 1, 0.053), cell="inv_2")
    large = kit_table(kit, off_at(kit, 0, 1, 0.058), cell="nor3_1")
    first, second = ranked([small, large])[0], ranked([large, small])[0]
    assert first == second
    assert (first.cell, first.point) == ("nor3_1", "0.01 ns, 0.01 pF")


def test_equal_ranks_keep_a_fixed_order():
    found = [Finding("kit-table", cell, "A", "cell_rise", "0.01 ns, 0.0005 pF", 0.1, 0.2, 2.0)
             for cell in ("a22oi_1", "inv_2", "nor3_1")]
    assert table.order(found[::-1]) == table.order(found[1:] + found[:1]) == found


def test_worst_asymmetry_in_both_orders():
    mild = asymmetry.finding("inv_2", "A", 4, "extracted", 0.05, 0.04, "w")
    below_one = asymmetry.finding("nor3_1", "A", 4, "extracted", 0.02, 0.06, "w")
    assert table.worst([mild, below_one]) == table.worst([below_one, mild]) == [below_one]


# kit-table bound

# (kit, slew, the scale): 5 % of the kit, the 2 ps floor, 5 % of the slew
TERMS = [(1.0, 0.01, 0.05), (0.01, 0.01, 0.002), (0.2, 1.5, 0.075)]


@pytest.mark.parametrize("kit, slew, scale", TERMS)
def test_scale_takes_the_largest_term(kit, slew, scale):
    assert RULE.scale(kit, slew) == pytest.approx(scale)
    assert RULE.scale(-kit, slew) == pytest.approx(scale)


@pytest.mark.parametrize("hair, found", [(1.001, True), (0.999, False)])
@pytest.mark.parametrize("kit, slew, scale", TERMS)
def test_each_term_just_past_and_just_inside(kit, slew, scale, hair, found):
    values = [[kit, kit * 1.1 + 0.01], [kit * 1.2 + 0.02, kit * 1.3 + 0.03]]
    t = kit_table(values, off_at(values, 0, 0, kit + hair * scale), index_1=(slew, 2.0))
    hits = kit_tables.findings([t], RULE)
    assert [f.point for f in hits] == ([kit_tables.point(slew, 0.0005)] if found else [])


def slow_case(fall_run):
    """inv_2 at 1.5 ns, 0.5 fF: cell_fall negative in the kit, cell_rise with a 17 % gap."""
    fall = [[0.012, 0.03], [-0.0276, 0.01]]
    rise = [[0.02, 0.05], [0.2, 0.25]]
    return [kit_table(fall, off_at(fall, 1, 0, fall_run), "cell_fall"),
            kit_table(rise, off_at(rise, 1, 0, 0.234), "cell_rise")]


@pytest.mark.parametrize("fall_run", [
    pytest.param(-0.0771, marks=pytest.mark.xfail(
        strict=True, reason="both entries take the 75 ps slew term at 1.5 ns, so the 49.5 ps gap "
                            "of the negative entry outranks the 34 ps gap")),
    -0.05274])
def test_negative_entry_leads_only_without_the_slew_term(fall_run):
    tables = slow_case(fall_run)
    assert place(tables, "cell_rise", SLOW) < place(tables, "cell_fall", SLOW)
    no_slew = kit_tables.Bound(5, 0.002, 0)
    assert place(tables, "cell_fall", SLOW, no_slew) == 1


def test_near_zero_entry_does_not_lead():
    fall = [[0.0001, 0.03], [0.05, 0.07]]
    rise = [[0.2, 0.25], [0.3, 0.35]]
    tables = [kit_table(fall, off_at(fall, 0, 0, 0.0011), "cell_fall"),
              kit_table(rise, off_at(rise, 0, 0, 0.234), "cell_rise")]
    first = ranked(tables)[0]
    assert (first.edge, first.rank) == ("cell_rise", pytest.approx(3.4))


def test_delta_pct_keeps_the_sign_for_a_negative_reference():
    f = Finding("kit-table", "inv_2", "A", "cell_fall", SLOW, -0.0771, -0.0276, 0.66)
    assert f.delta == pytest.approx(-0.0495)
    assert f.delta_pct == pytest.approx(-179.348, abs=1e-3)
    assert f.row()["delta_pct"].startswith("-")


# monotonic

@pytest.mark.parametrize("second, found", [(0.05 - 1e-9, True), (0.05, False)])
def test_falls_by_a_hair(second, found):
    assert monotonic.falls([0.05, second, 0.07]) == ([(0, 0.05, second)] if found else [])


@pytest.mark.parametrize("name", ["cell_rise", "rise_transition"])
def test_fall_along_load(name):
    kit = [[0.05, 0.08, 0.075], [0.06, 0.09, 0.1]]
    t = kit_table(kit, kit, name, index_2=(0.0005, 0.005, 0.01))
    found, shared = monotonic.scan([t])
    assert [(f.point, f.measured, f.reference) for f in found] == [
        ("slew 0.01 ns, load 0.005 -> 0.01 pF", 0.075, 0.08)]
    assert found[0].rank == pytest.approx(5.0)
    assert shared == {"delay": 0, "transition": 0}


# (table, the run falls too, a finding, shared by figure)
ALONG_SLEW = [("cell_rise", False, True, {"delay": 0, "transition": 0}),
              ("cell_rise", True, False, {"delay": 1, "transition": 0}),
              ("rise_transition", False, True, {"delay": 0, "transition": 0}),
              ("rise_transition", True, True, {"delay": 0, "transition": 1})]


@pytest.mark.parametrize("name, run_falls, found, shared", ALONG_SLEW)
def test_fall_along_slew(name, run_falls, found, shared):
    kit = [[0.05, 0.08], [0.04, 0.09]]
    run = [[0.052, 0.081], [0.049 if run_falls else 0.053, 0.092]]
    hits, counted = monotonic.scan([kit_table(kit, run, name)])
    assert counted == shared
    assert [(f.point, f.measured, f.reference) for f in hits] == (
        [("slew 0.01 -> 1.5 ns, load 0.0005 pF", 0.04, 0.05)] if found else [])
    if found:
        assert hits[0].rank == pytest.approx(10.0)


# asymmetry

def test_ratio_and_its_inverse_rank_alike():
    low = asymmetry.finding("inv_2", "A", 4, "extracted", 0.04, 0.05, "w")
    high = asymmetry.finding("inv_2", "A", 4, "extracted", 0.05, 0.04, "w")
    assert low.rank == pytest.approx(high.rank)
    assert high.rank == pytest.approx(1.25)
    assert (low.edge, high.edge) == ("tplh", "tphl")
    assert asymmetry.finding("inv_2", "A", 4, "extracted", 0.04, 0.04, "w").edge == "neither"


@pytest.mark.parametrize("tphl, tplh", [(0.0, 0.05), (0.05, -0.01)])
def test_ratio_needs_positive_delays(tphl, tplh):
    where = "fanout.csv: inv_2.A FO4 (plain)"
    with pytest.raises(FindingsError, match=re.escape(where)):
        asymmetry.ratio(tphl, tplh, where)


DELAY = {"extracted": 0.060, "plain": 0.040, "devices": 0.050}
# (cell, pin, timing_sense, side state) -> kinds it ran on
BENCHED = {("inv_2", "A", "negative_unate", ""): ["extracted", "plain", "devices"],
           ("nand2_4", "B", "negative_unate", ""): ["extracted"],
           ("mux2i_1", "S", "negative_unate", "!A0&A1"): ["extracted", "plain"],
           ("mux2i_1", "S", "positive_unate", "A0&!A1"): ["extracted", "plain"]}


def fanout_table(path):
    rows = []
    for (cell, pin, sense, state), kinds in BENCHED.items():
        for kind in kinds:
            for n in FANOUTS:
                value = {"tphl": DELAY[kind] * n, "tplh": 1.2 * DELAY[kind] * n, "tavg": 1.1 * DELAY[kind] * n}
                for figure in fanout.FIGURES:
                    v = 0.002 * n if fanout.unit(figure) == "pF" else value.get(figure, 0.05)
                    rows.append(dict(cell=cell, pin=pin, timing_sense=sense, state=state, kind=kind,
                                     fanout=n, figure=figure, value=v, unit=fanout.unit(figure)))
    with open(path, "w", newline="") as f:
        w = csv.DictWriter(f, fanout.FIELDS)
        w.writeheader()
        w.writerows(rows)
    return fanout.read(path, FANOUTS)


def test_asymmetry_scan_one_finding_a_pin_fanout_and_kind(tmp_path):
    benches = fanout_table(tmp_path / "fanout.csv")
    found = asymmetry.scan(benches, ["inv_2", "nand2_4", "mux2i_1"], FANOUTS)
    pins = [("inv_2", "A", ("extracted", "plain")), ("nand2_4", "B", ("extracted",)),
            ("mux2i_1", "S{!A0&A1}", ("extracted", "plain")), ("mux2i_1", "S{A0&!A1}", ("extracted", "plain"))]
    want = {(c, p, f"FO{n}, {k}") for c, p, kinds in pins for k in kinds for n in FANOUTS}
    assert len(found) == len(want)
    assert {(f.cell, f.pin, f.point) for f in found} == want


# pre-layout

def test_split_by_hand():
    found = {f.kind: f for f in prelayout.split("inv_2", "A", "tphl", 4, DELAY, "w")}
    # checked by hand: 60, 40 and 50 ps
    assert found["pre-layout"].delta == pytest.approx(0.020)
    assert found["pre-layout"].delta_pct == pytest.approx(50.0)
    assert found["pre-layout-junction"].delta == pytest.approx(0.010)
    assert found["pre-layout-junction"].delta_pct == pytest.approx(25.0)
    assert found["pre-layout-wiring"].delta == pytest.approx(0.010)
    assert found["pre-layout-wiring"].delta_pct == pytest.approx(20.0)
    parts = found["pre-layout-junction"].delta + found["pre-layout-wiring"].delta
    assert parts == pytest.approx(found["pre-layout"].delta)
    assert [f.rank for f in found.values()] == pytest.approx([50.0, 25.0, 20.0])


@pytest.mark.parametrize("kind", ["extracted", "plain", "devices"])
def test_split_needs_positive_delays(kind):
    with pytest.raises(FindingsError, match=f"inv_2.A: tphl at FO4 is not positive on {kind}"):
        prelayout.split("inv_2", "A", "tphl", 4, dict(DELAY, **{kind: 0.0}), "fanout.csv: inv_2.A")


def test_prelayout_scan_takes_pins_of_all_three_kinds(tmp_path):
    found = prelayout.scan(fanout_table(tmp_path / "fanout.csv"), ["inv_2", "nand2_4", "mux2i_1"], FANOUTS)
    assert {(f.cell, f.pin) for f in found} == {("inv_2", "A")}
    assert len(found) == 3 * 2 * len(FANOUTS)


# kit grid against the runs

KIT_I1, KIT_I2 = [0.01, 1.5], [0.0005, 0.05]
RUN_I1, RUN_I2 = [0.01, 0.1, 1.5], [0.0005, 0.005, 0.05]
# shipped table -> (input edge of a negative_unate arc, figure)
NEGATIVE = {"cell_rise": ("fall", "delay"), "cell_fall": ("rise", "delay"),
            "rise_transition": ("fall", "transition"), "fall_transition": ("rise", "transition")}


def kit_arc(related, sense):
    tables = {name: {"index_1": list(KIT_I1), "index_2": list(KIT_I2), "variable_1": grid.VARIABLES[0],
                     "variable_2": grid.VARIABLES[1],
                     "values": [[0.1 * k + 0.01 * i + 0.001 * j for j in range(2)] for i in range(2)]}
              for k, name in enumerate(grid.TABLES, 1)}
    return {"pin": "Y", "related_pin": related, "timing_sense": sense, "timing_type": "combinational",
            "when": None, "tables": tables}


def run_arc(base):
    return {figure: (RUN_I1, RUN_I2, [[base + k + i + 0.1 * j for j in range(3)] for i in range(3)])
            for k, figure in ((0, "delay"), (10, "transition"))}


def inv():
    kitcell = {"timing": [kit_arc("A", "negative_unate")], "pins": {}}
    runs = {("Y", "A", "negative_unate", "", edge): run_arc(base) for base, edge in ((100, "rise"), (200, "fall"))}
    return kitcell, runs


def test_runs_land_at_the_kit_entries():
    kitcell, runs = inv()
    tables = {t.table: t for t in grid.match("inv_2", kitcell, runs, "kit.json", "inv_2.csv")}
    assert sorted(tables) == sorted(grid.TABLES)
    for name, (edge, figure) in NEGATIVE.items():
        values = runs[("Y", "A", "negative_unate", "", edge)][figure][2]
        assert tables[name].run == [[values[0][0], values[0][2]], [values[2][0], values[2][2]]]
        assert tables[name].kit == kitcell["timing"][0]["tables"][name]["values"]
        assert (tables[name].pin, tables[name].index_1, tables[name].index_2) == ("A", KIT_I1, KIT_I2)


def drop(t):
    del t["cell_fall"]


def index_1_off(t):
    t["cell_fall"]["index_1"][1] = 0.7


def index_2_off(t):
    t["cell_fall"]["index_2"][0] = 0.001


def short_row(t):
    t["cell_fall"]["values"][1] = t["cell_fall"]["values"][1][:1]


def text_entry(t):
    t["cell_fall"]["values"][0][1] = "0.02"


@pytest.mark.parametrize("garble, named", [(drop, "kit.json"), (index_1_off, "inv_2.csv"), (index_2_off, "inv_2.csv"),
                                           (short_row, "kit.json"), (text_entry, "kit.json")])
def test_match_fails_naming_cell_and_table(garble, named):
    kitcell, runs = inv()
    garble(kitcell["timing"][0]["tables"])
    with pytest.raises(FindingsError, match=rf"^{re.escape(named)}: cell inv_2 .*cell_fall"):
        grid.match("inv_2", kitcell, runs, "kit.json", "inv_2.csv")


def test_garbled_runs_name_the_file(tmp_path):
    path = tmp_path / "inv_2.csv"
    path.write_text("cell,pin,related_pin,timing_sense,when,input_edge,output_edge,kind,state,role,slew,load,"
                    "figure,value,unit\ninv_2,Y,A,negative_unate,,rise,fall,extracted,,grid,0.01,0.0005,delay,abc,ns\n")
    with pytest.raises(FindingsError, match=re.escape(str(path))):
        grid.read_runs(path)


def test_binate_pin_carries_its_side_state():
    kitcell = {"timing": [kit_arc("S", "negative_unate"), kit_arc("S", "positive_unate")], "pins": {}}
    runs = {("Y", "S", sense, when, edge): run_arc(base)
            for base, (sense, when, edge) in enumerate(
                [("negative_unate", "!A0&A1", "rise"), ("negative_unate", "!A0&A1", "fall"),
                 ("positive_unate", "A0&!A1", "rise"), ("positive_unate", "A0&!A1", "fall")])}
    tables = grid.match("mux2i_1", kitcell, runs, "kit.json", "mux2i_1.csv")
    assert sorted({t.pin for t in tables}) == ["S{!A0&A1}", "S{A0&!A1}"]
    rise = next(t for t in tables if (t.pin, t.table) == ("S{A0&!A1}", "cell_rise"))
    values = runs[("Y", "S", "positive_unate", "A0&!A1", "rise")]["delay"][2]
    assert rise.run == [[values[0][0], values[0][2]], [values[2][0], values[2][2]]]


# capacitance

def cin_rows(pin):
    return [{"cell": "inv_2", "pin": pin, "kind": "extracted", "input_edge": e, "value": 0.0047,
             "rest_value": 0.0054}
            for e in ("rise", "fall")]


def cap_kit(pin_facts):
    pins = {"A": dict({"direction": "input"}, **pin_facts), "Y": {"direction": "output"}}
    return {"cells": {"inv_2": {"pins": pins}}}


def test_capacitance_missing_cin_row_names_the_cin_file():
    kit = cap_kit({"rise_capacitance": 0.0046, "fall_capacitance": 0.0043})
    with pytest.raises(FindingsError, match=r"^build/data/cin\.csv: .*inv_2\.A"):
        capacitance.compare(["inv_2"], kit, "tt.json", cin_rows("B"), "build/data/cin.csv")


def test_capacitance_missing_shipped_value_names_kit_and_cell():
    kit = cap_kit({"fall_capacitance": 0.0043})
    with pytest.raises(FindingsError, match=r"^tt\.json: cell inv_2 pin A has no shipped rise_capacitance"):
        capacitance.compare(["inv_2"], kit, "tt.json", cin_rows("A"), "build/data/cin.csv")


def test_asymmetry_point_reads_back():
    assert asymmetry.fanout_and_kind(asymmetry.point(7, "plain")) == (7, "plain")


def test_monotonic_step_direction():
    kit = [[0.05, 0.04], [0.03, 0.06]]
    found, _ = monotonic.scan([kit_table(kit, kit, "rise_transition")])
    assert sorted(monotonic.along_load(f) for f in found) == [False, True]
