"""A pin with several sensitising side states has, beside its default group, one timing group a
state with `when`. The tests below that need the build read build/kit/tt.json and the CI sample's
build/lib/cells/a22oi_1.lib; the rest run on inputs written here."""
import os
import string
import subprocess

import pytest

from calef import config, interp, kit, logic, netlists, spice
from calef.benches import nldm
from calef.liberty import writer
from calef.report import nldm as report
from conftest import need

ROOT = config.ROOT
CASES = ROOT / "tests" / "cases"
WHEN = ROOT / "decks" / "when_arcs.tcl"
TIED = CASES / "a22oi_tied.v"
A22 = "sky130_fd_sc_hd__a22oi_1"
# off the grid in both axes, inside the kit's interval (0.122474, 0.282311) ns and
# (0.00666394, 0.0157998) pF, where no refinement point of these tables lies either
SLEW, LOAD = 0.2, 0.01
OUT_EDGE = {"rise": "fall", "fall": "rise"}   # a22oi_1's A1 is negative_unate


@pytest.fixture(scope="module")
def cells():
    """{cell: (function of Y, inputs in the subcircuit's port order)} from the kit stage."""
    cfg = config.load()
    data = kit.load(need(config.BUILD / "kit" / "tt.json", "kit"))
    out = {}
    for cell in cfg["cells"]["mission"]:
        ports = netlists.ports(netlists.kit_subckt(config.expand(cfg["kit"]["spice"]), config.full_name(cfg, cell)))
        out[cell] = (data["cells"][cell]["pins"]["Y"]["function"],
                     [p for p in ports if p not in cfg["kit"]["supplies"] and p != "Y"])
    return out


@pytest.mark.parametrize("cell, pin, expected", [
    ("a22oi_1", "A1", {"A2&!B1&!B2", "A2&!B1&B2", "A2&B1&!B2"}),
    ("a22oi_1", "B2", {"!A1&!A2&B1", "!A1&A2&B1", "A1&!A2&B1"}),
    ("mux2i_1", "A0", {"!A1&!S", "A1&!S"}),
    ("mux2i_1", "S", {"!A0&A1", "A0&!A1"}),
])
def test_when_of_each_state_comes_from_the_function(cells, cell, pin, expected):
    fn, inputs = cells[cell]
    states = logic.side_states(fn, pin, inputs)
    assert {s["when"] for s in states} == expected
    for s in states:
        assert logic.when_of(fn, pin, s["state"], inputs) == s["when"]
        assert logic.when_state(fn, pin, s["when"], inputs) == s["state"]


@pytest.mark.parametrize("cell, pin, state", [
    ("a22oi_1", "A1", {"A2": 0, "B1": 0, "B2": 0}),   # A2 low: Y stays high
    ("a22oi_1", "A1", {"A2": 1, "B1": 1, "B2": 1}),   # B1 and B2 high: Y stays low
    ("mux2i_1", "A0", {"A1": 0, "S": 1}),             # S selects A1
])
def test_a_state_that_does_not_sensitise_is_refused(cells, cell, pin, state):
    fn, inputs = cells[cell]
    with pytest.raises(logic.LogicError, match=f"does not sensitise pin {pin}"):
        logic.when_of(fn, pin, state, inputs)
    when = "&".join(p if v else f"!{p}" for p, v in state.items())
    with pytest.raises(logic.LogicError, match=f"does not sensitise pin {pin}"):
        logic.when_state(fn, pin, when, inputs)


@pytest.mark.parametrize("when, reason", [
    ("A2&!B1", r"exactly the other pins \['A2', 'B1', 'B2'\]"),
    ("A2&!B1&!B2&!C9", "names C9, not a side input of pin A1"),
    ("A1&A2&!B1", "names A1, not a side input of pin A1"),
    ("A2&!B1&!B1", "names B1 twice"),
    ("A2&&!B1&!B2", "term '' is not P or !P"),
    ("A2|!B1&!B2", r"term 'A2\|!B1' is not P or !P"),
])
def test_a_garbled_when_is_refused(cells, when, reason):
    fn, inputs = cells["a22oi_1"]
    with pytest.raises(logic.LogicError, match=reason):
        logic.when_state(fn, "A1", when, inputs)


def test_state_groups_of_the_mission_come_from_the_kit(cells):
    """19 groups: a22oi_1 three on each of A1, A2, B1, B2; o21ai_2 B1 three; mux2i_1 A0 and A1 two
    each; none for a pin of one state, nor for mux2i_1's S, whose `when` groups are its only ones."""
    cfg = config.load()
    data = kit.load(config.BUILD / "kit" / "tt.json")
    groups = {}
    for cell in cfg["cells"]["mission"]:
        ports = netlists.ports(netlists.kit_subckt(config.expand(cfg["kit"]["spice"]), config.full_name(cfg, cell)))
        arcs, _ = nldm.arcs_of(cfg, data["cells"][cell], cell, ports)
        for a in arcs:
            for s in nldm.state_arcs(a):
                assert s.states == [next(x for x in a.states if x["when"] == s.when)]
                assert (s.idx1, s.idx2) == (a.idx1, a.idx2)
                groups.setdefault((cell, s.related), set()).add(s.when)
    assert {k: len(v) for k, v in groups.items()} == {
        ("a22oi_1", "A1"): 3, ("a22oi_1", "A2"): 3, ("a22oi_1", "B1"): 3, ("a22oi_1", "B2"): 3,
        ("o21ai_2", "B1"): 3, ("mux2i_1", "A0"): 2, ("mux2i_1", "A1"): 2}
    assert sum(len(v) for v in groups.values()) == 19


def test_state_arc_keeps_its_states_runs_and_the_default_grid():
    st = [{"when": w, "state": {}, "sense": "negative_unate"} for w in ("s0", "s1")]
    a = nldm.Arc("c", "Y", "A", "negative_unate", None, st, "rise", [0.1, 0.2, 0.3], [1.0, 2.0])
    for w, base in (("s0", 10.0), ("s1", 20.0)):
        for x in a.idx1:
            for y in a.idx2:
                a.runs[(w, x, y)] = {"delay": base + x, "transition": base}
    got = {s.when: s for s in nldm.state_arcs(a)}
    assert set(got) == {"s0", "s1"}
    assert got["s1"].runs == {k: v for k, v in a.runs.items() if k[0] == "s1"}
    assert got["s1"].name == "c.A[s1].rise" and got["s1"].slowest == "s1"
    got["s1"].idx1.append(0.4)   # its own grid, not the default's list
    assert a.idx1 == [0.1, 0.2, 0.3]
    # a pin of one state, or an arc with its own `when` already, has no state arcs
    assert nldm.state_arcs(nldm.Arc("c", "Y", "A", "negative_unate", None, st[:1], "rise", [0], [0])) == []
    assert nldm.state_arcs(nldm.Arc("c", "Y", "A", "negative_unate", "s0", st[:1], "rise", [0], [0])) == []


HEAD = "cell,pin,related_pin,timing_sense,when,input_edge,output_edge,kind,state,role,slew,load,figure,value,unit\n"


def nldm_rows(when, state, values, edge="rise"):
    """Grid rows of one state on a 2 x 2 grid, delay and transition alike."""
    return [f"c,Y,A,negative_unate,{when},{edge},{OUT_EDGE[edge]},extracted,{state},grid,{s},{c},{fig},{values[(s, c)]},ns\n"
            for s in (0.1, 0.2) for c in (0.01, 0.02) for fig in ("delay", "transition")]


@pytest.mark.parametrize("slow", ["s0", "s1"])
def test_default_entry_is_the_largest_over_the_state_groups(tmp_path, slow):
    # at (0.2, 0.02) the state `slow` is the slower, at every other point the other one
    fast = "s1" if slow == "s0" else "s0"
    vals = {w: {(s, c): 0.05 + s + c for s in (0.1, 0.2) for c in (0.01, 0.02)} for w in ("s0", "s1")}
    vals[slow][(0.2, 0.02)] += 0.01
    vals[fast][(0.1, 0.01)] += 0.02
    rows = []
    for w in ("s0", "s1"):
        rows += nldm_rows("", w, vals[w]) + nldm_rows(w, w, vals[w])
    p = tmp_path / "c.csv"
    p.write_text(HEAD + "".join(rows))
    tables = nldm.read_nldm(p)
    default = tables[("Y", "A", "negative_unate", "", "rise")]["delay"][2]
    mine = {w: tables[("Y", "A", "negative_unate", w, "rise")]["delay"][2] for w in ("s0", "s1")}
    assert default[1][1] == pytest.approx(max(mine["s0"][1][1], mine["s1"][1][1])) == pytest.approx(vals[slow][(0.2, 0.02)])
    assert default[0][0] == pytest.approx(vals[fast][(0.1, 0.01)])
    for w in ("s0", "s1"):
        assert mine[w] == [[vals[w][(s, c)] for c in (0.01, 0.02)] for s in (0.1, 0.2)]
    # the kit's tables and the fan-out windows take the default group alone
    assert set(nldm.default_groups(tables)) == {("Y", "A", "negative_unate", "", "rise")}


def test_default_groups_keep_a_when_group_that_stands_alone():
    # mux2i_1's S: one `when` group of each sense and no default beside either
    t = {("Y", "S", "positive_unate", "A0&!A1", "rise"): 1, ("Y", "S", "negative_unate", "!A0&A1", "rise"): 2,
         ("Y", "A0", "negative_unate", "", "rise"): 3, ("Y", "A0", "negative_unate", "A1&!S", "rise"): 4}
    assert nldm.default_groups(t) == {k: v for k, v in t.items() if v != 4}


def a22_case(whens):
    kitcell = {"pg_pins": {"VGND": {"pg_type": "primary_ground"}, "VPWR": {"pg_type": "primary_power"}},
               "pins": {**{p: {"direction": "input"} for p in ("A1", "A2", "B1", "B2")},
                        "Y": {"direction": "output", "function": "(!A1&!B1) | (!A1&!B2) | (!A2&!B1) | (!A2&!B2)"}}}
    cin_rows = [{"cell": "a22", "pin": p, "input_edge": e, "state": "", "kind": "extracted", "value": 0.002,
                 "rest_value": 0.0023}
                for p in ("A1", "A2", "B1", "B2") for e in ("rise", "fall")]
    grid = ([0.01, 0.1], [0.001, 0.01], [[0.02, 0.04], [0.03, 0.05]])
    tables = {("Y", p, "negative_unate", "", e): {"delay": grid, "transition": grid}
              for p in ("A1", "A2", "B1", "B2") for e in ("rise", "fall")}
    for w in whens:
        for e in ("rise", "fall"):
            tables[("Y", "A1", "negative_unate", w, e)] = {"delay": grid, "transition": grid}
    return kitcell, cin_rows, tables


def test_writer_takes_a_sensitising_when():
    kitcell, cin_rows, tables = a22_case(["A2&!B1&!B2"])
    cell = writer.cell_group({}, "a22", kitcell, 1.0, cin_rows, tables, "a22")
    y = next(p for p in cell.get_groups("pin") if str(p.args[0]).strip('"') == "Y")
    whens = [str(t["when"]).strip('"') for t in y.get_groups("timing") if t.get_attributes("when")]
    assert whens == ["A2&!B1&!B2"]


@pytest.mark.parametrize("when, reason", [
    ("A2&!B1&!C9", "names C9, not a side input of pin A1"),
    ("!A2&!B1&!B2", "does not sensitise pin A1"),
])
def test_writer_refuses_a_when_naming_the_cell_and_pin(when, reason):
    kitcell, cin_rows, tables = a22_case([when])
    with pytest.raises(writer.LibertyError, match=f"a22: Y from A1: when \"{when}\": .*{reason}"):
        writer.cell_group({}, "a22", kitcell, 1.0, cin_rows, tables, "a22")


# the kit's index of the one arc below: its centre is (0.2, 0.02)
KITCELL = {"timing": [{"pin": "Y", "related_pin": "A", "timing_sense": "negative_unate",
                       "tables": {"cell_fall": {"index_1": [0.1, 0.2, 0.4], "index_2": [0.01, 0.02, 0.04]}}}]}


def spread_rows(delays):
    """Default and state groups of one pin at a 3 x 3 kit grid, every state at every point."""
    out = []
    for w, d in delays.items():
        for s in (0.1, 0.2, 0.4):
            for c in (0.01, 0.02, 0.04):
                at_centre = (s, c) == (0.2, 0.02)
                for when in ("", w):
                    for fig in ("delay", "transition"):
                        v = d if at_centre else 1.0
                        out.append(dict(cell="c", pin="Y", related_pin="A", timing_sense="negative_unate",
                                        when=when, output_edge="fall", state=w, role="grid", slew=str(s),
                                        load=str(c), figure=fig, value=str(v if fig == "delay" else 2 * v)))
    return out


@pytest.mark.parametrize("order", [1, -1])
def test_spread_names_the_fastest_and_slowest_state_in_either_order(order):
    delays = dict(list({"s0": 0.100, "s1": 0.125, "s2": 0.110}.items())[::order])
    got = report.spread(spread_rows(delays), KITCELL)
    assert [(g[3], g[4], g[5], g[6], g[7], g[8]) for g in got] == [
        ("delay", (0.2, 0.02), "s0", 0.100, "s1", 0.125),
        ("transition", (0.2, 0.02), "s0", 0.200, "s1", 0.250)]
    line = report.spread_lines("c", spread_rows(delays), KITCELL)[0]
    assert "| 25.00 | 25.0 |" in line   # 25 ps, 25 % of the fastest state's 100 ps


def test_spread_fails_on_a_state_group_without_the_centre():
    rows = [r for r in spread_rows({"s0": 0.1, "s1": 0.2})
            if not (r["when"] == "s1" and r["slew"] == "0.2" and r["load"] == "0.02")]
    with pytest.raises(ValueError, match="no delay at the kit grid's centre"):
        report.spread(rows, KITCELL)


# OpenSTA and a direct run, on the CI sample's a22oi_1

@pytest.fixture(scope="module")
def a22():
    """a22oi_1's file and its A1 to Y arcs as kit.cell_facts reads them, by when ('' the default)."""
    path = need(config.BUILD / "lib" / "cells" / "a22oi_1.lib", "liberty --cells a22oi_1")
    arcs = [a for a in kit.cell_facts(kit.read_liberty(path), A22, path)["timing"] if a["related_pin"] == "A1"]
    return path, {a["when"] or "": a for a in arcs}


def sta_arcs(lib, inst):
    """decks/when_arcs.tcl from inst/A1 to inst/Y with nothing held by case analysis: the side
    inputs are the netlist's own. (arc rows {(when, state)}, {A1 edge: (Y edge, delay ns)})."""
    env = {k: v for k, v in os.environ.items() if not k.startswith("CALEF_")}
    env.update({"CALEF_LIB": str(lib), "CALEF_VERILOG": str(TIED), "CALEF_TOP": "a22oi_tied",
                "CALEF_FROM": f"{inst}/A1", "CALEF_TO": f"{inst}/Y", "CALEF_CASE": "",
                "CALEF_LOAD": repr(LOAD), "CALEF_SLEW": repr(SLEW)})
    proc = subprocess.run(["sta", "-no_init", "-exit", str(WHEN)], cwd=ROOT, env=env,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    out = proc.stdout
    assert proc.returncode == 0 and "Warning" not in out and "Error" not in out, out
    arcs, paths, edge = set(), {}, None
    for line in out.splitlines():
        words = line.split()
        if line.startswith("arc: "):
            # OpenSTA prints a when in its own syntax: * for Liberty's &, with parentheses
            when = line[line.index("{") + 1:line.index("}")]
            when = when.replace("*", "&").replace(" ", "").replace("(", "").replace(")", "")
            arcs.add((when, words[-1]))
        elif line.startswith("path: "):
            edge = words[1]
        elif line.rstrip().endswith(f"{inst}/Y ({A22})"):
            assert edge and edge not in paths, out
            slew, delay, _, mark = words[:4]
            paths[edge] = ({"^": "rise", "v": "fall"}[mark], float(delay))
    assert set(paths) == {"rise", "fall"}, out
    return arcs, paths


def reading(arc, y_edge):
    t = arc["tables"][f"cell_{y_edge}"]
    assert t["index_1"][0] < SLEW < t["index_1"][-1] and SLEW not in t["index_1"]
    assert t["index_2"][0] < LOAD < t["index_2"][-1] and LOAD not in t["index_2"]
    return interp.bilinear(t["index_1"], t["index_2"], t["values"], SLEW, LOAD)


@pytest.mark.parametrize("inst, when", [("u_low", "A2&!B1&!B2"), ("u_high", "A2&B1&!B2"), ("u_free", "")])
def test_opensta_takes_the_tied_states_group_and_the_default_when_free(a22, inst, when):
    lib, arcs = a22
    assert set(arcs) == {"", "A2&!B1&!B2", "A2&!B1&B2", "A2&B1&!B2"}
    got, paths = sta_arcs(lib, inst)
    # tied: that state's group alone is enabled; free: every group, and the path takes the default
    assert got == {(w, "enabled" if (w == when or not when) else "disabled") for w in arcs}
    for a1_edge, (y_edge, delay) in paths.items():
        assert y_edge == OUT_EDGE[a1_edge]
        # report_checks prints six decimals in ns
        assert delay == pytest.approx(reading(arcs[when], y_edge), abs=1e-6)
        others = [w for w in arcs if w != when and abs(reading(arcs[w], y_edge) - reading(arcs[when], y_edge)) > 1e-5]
        # the other groups read apart from this one, or the test could not tell them apart
        assert len(others) >= 2, (inst, y_edge)


def test_state_group_entry_against_a_direct_run_of_that_state(a22, tmp_path):
    # tests/cases/a22oi1_state_hand.sp: A1 with B1 = B2 = 0, at the kit grid's centre, against the
    # written group `A2&!B1&!B2` at the same entry (a point of the kit's own index)
    cfg = config.load()
    corner = config.corner(cfg, "tt")
    deck = string.Template((CASES / "a22oi1_state_hand.sp").read_text()).substitute(
        header=spice.model_header(cfg, corner), netlist=netlists.path("extracted", "a22oi_1"))
    names = ["cell_fall", "cell_rise", "fall_transition", "rise_transition"]
    m = spice.parse(spice.run(deck, tmp_path / "hand"), "a22oi1_state_hand.sp", 1, names)[0]
    tables = a22[1]["A2&!B1&!B2"]["tables"]
    for name in names:
        t = tables[name]
        i, j = t["index_1"].index(0.122474), t["index_2"].index(0.00666394)
        assert t["values"][i][j] * 1e-9 == pytest.approx(m[name], rel=0.01), name
    # tied low, B1 and B2 make the fastest rise of A1's three states: the default group's entry
    # (the slowest state) lies far from this run, so the run tells the two groups apart
    for name in ("cell_rise", "rise_transition"):
        t = a22[1][""]["tables"][name]
        i, j = t["index_1"].index(0.122474), t["index_2"].index(0.00666394)
        assert t["values"][i][j] * 1e-9 > 1.1 * m[name], name


def test_state_on_a_plane_takes_the_default_grid_and_reruns_nothing_it_has(monkeypatch, tmp_path):
    # a plane needs no point past the default's grid. The slowest state has every centre of the
    # default's grid already, so it runs nothing; the other state runs the added point of that
    # grid and the centres it lacks, and each state keeps the default's grid.
    st = [{"when": w, "state": {}, "sense": "negative_unate"} for w in ("s0", "s1")]
    a = nldm.Arc("c", "Y", "A", "negative_unate", None, st, "rise", [0.1, 0.2, 0.4], [0.01, 0.02])
    a.slowest = "s1"

    def value(w, x, y):
        v = (20.0 + (5 if w == "s1" else 0) + 100 * x + 1000 * y) * 1e-12
        return {"delay": v, "transition": v}
    kit_grid = [(x, y) for x in (0.1, 0.4) for y in (0.01, 0.02)]
    for w in ("s0", "s1"):
        for x, y in kit_grid:
            a.runs[(w, x, y)] = value(w, x, y)
    # the added points, and the centres as the refinement computes them
    centres = [((0.1 + 0.2) / 2, (0.01 + 0.02) / 2), ((0.2 + 0.4) / 2, (0.01 + 0.02) / 2)]
    for x, y in [(0.2, 0.01), (0.2, 0.02)] + centres:
        a.runs[("s1", x, y)] = value("s1", x, y)
    asked = []

    def fake(cfg, corner, hdr, requests, folder, workers, label, build=None):
        for (arc, w), pts in requests.items():
            asked.append((arc.when, w, sorted(pts)))
            for x, y in pts:
                arc.runs[(w, x, y)] = value(w, x, y)
    monkeypatch.setattr(nldm, "simulate", fake)
    states = nldm.refine_states(CFG_REFINE, None, None, [a], tmp_path, 1)
    assert [(s.when, len(s.runs)) for s in states] == [("s0", 8), ("s1", 8)]
    # first the points of the default's grid that s0 lacks, then the centres it lacks
    assert asked == [("s0", "s0", [(0.2, 0.01), (0.2, 0.02)]), ("s0", "s0", centres)]
    for s in states:
        assert (s.idx1, s.idx2) == (a.idx1, a.idx2) and s.misses == []


CFG_REFINE = {"limits": {"arc_error_pct": 5, "arc_error_ps": 2},
              "nldm": {"refine_share": 0.5, "confirm_points": 2, "refine_rounds": 3}}
