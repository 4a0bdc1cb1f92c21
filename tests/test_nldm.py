import ast
import re

import pytest

from calef import config, kit, netlists
from calef.benches import nldm
from calef.liberty import writer
from conftest import need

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


@pytest.mark.parametrize("order", [1, -1])
def test_transition_comes_from_the_state_of_the_slowest_delay(order):
    # s1 has the longer delay, s0 the longer transition: the entry is s1's edge, in either order
    runs = {"s0": {"delay": 20 * PS, "transition": 50 * PS}, "s1": {"delay": 21 * PS, "transition": 30 * PS}}
    a = arc(("s0", "s1")[::order])
    for w in a.states:
        a.runs[(w["when"], 0.0, 0.0)] = runs[w["when"]]
    a.idx1, a.idx2 = [0.0], [0.0]
    assert nldm.slowest_state(dict(list(runs.items())[::order])) == "s1"
    assert a.table("transition") == [[30 * PS]]
    assert a.table("delay") == [[21 * PS]]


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
    with pytest.raises(nldm.NldmError, match="garbled"):
        nldm.read_nldm(p)
    rows = [f"c,Y,A,negative_unate,,rise,fall,extracted,,grid,{s},{c},{fig},0.01,ns\n"
            for s, c in ((0.1, 0.1), (0.1, 0.2), (0.2, 0.1)) for fig in ("delay", "transition")]
    p.write_text(head + "".join(rows))
    with pytest.raises(nldm.NldmError, match="missing"):
        nldm.read_nldm(p)
    p.write_text(head + "".join(rows[:-1]))
    with pytest.raises(nldm.NldmError, match="lacks its delay or transition"):
        nldm.read_nldm(p)
    with pytest.raises(nldm.NldmError, match="not found"):
        nldm.read_nldm(tmp_path / "none.csv")


def test_writer_gives_a_reader_failure_as_its_own(tmp_path, monkeypatch):
    monkeypatch.setattr(kit, "load", lambda path: {"cells": {"inv_1": {}}})
    cfg = {"kit": {"prefix": "nokit__"}}
    want = f"{tmp_path / 'data' / 'nldm' / 'inv_1.csv'}: not found; run the nldm stage"
    with pytest.raises(writer.LibertyError, match=re.escape(want)):
        writer.write_cell(cfg, {"name": "tt"}, "inv_1", tmp_path)


def imported(path, package):
    """The modules a file imports, its relative imports made absolute from its package."""
    for node in ast.walk(ast.parse(path.read_text(), str(path))):
        if isinstance(node, ast.Import):
            yield from (a.name for a in node.names)
        elif isinstance(node, ast.ImportFrom):
            base = package.split(".")[:len(package.split(".")) + 1 - node.level] if node.level else []
            module = ".".join(base + ([node.module] if node.module else []))
            yield module
            yield from (f"{module}.{a.name}" for a in node.names)


def test_no_bench_imports_the_liberty_package():
    # the writer imports the benches, so a bench that read through it would close a cycle
    found = [(path.name, name) for path in sorted((config.ROOT / "calef" / "benches").glob("*.py"))
             for name in imported(path, "calef.benches")
             if name == "calef.liberty" or name.startswith("calef.liberty.")]
    assert found == []


def nand_case():
    kitcell = {"pg_pins": {"VGND": {"pg_type": "primary_ground"}, "VPWR": {"pg_type": "primary_power"}},
               "pins": {"A": {"direction": "input"}, "B": {"direction": "input"},
                        "Y": {"direction": "output", "function": "(!A) | (!B)"}}}
    cin_rows = [{"cell": "nand", "pin": p, "input_edge": e, "state": "", "kind": "extracted", "value": 0.002,
                 "rest_value": 0.0023}
                for p in "AB" for e in ("rise", "fall")]
    grid = ([0.01, 0.1], [0.001, 0.01], [[0.02, 0.04], [0.03, 0.05]])
    tables = {("Y", p, "negative_unate", "", e): {"delay": grid, "transition": grid}
              for p in "AB" for e in ("rise", "fall")}
    return kitcell, cin_rows, tables


def test_input_whose_arcs_were_left_out_is_written_without_max_transition():
    kitcell, cin_rows, tables = nand_case()
    kept = {k: v for k, v in tables.items() if k[1] != "B"}
    cell = writer.cell_group({}, "nand", kitcell, 1.0, cin_rows, kept, "nand", left_out_pins={"B"})
    pins = {str(p.args[0]).strip('"'): p for p in cell.get_groups("pin")}
    assert pins["A"].get_attributes("max_transition") == [0.1]
    assert pins["B"].get_attributes("max_transition") == []
    # an input with no table that was not left out is an error, naming the pin
    with pytest.raises(writer.LibertyError, match="input B has no table"):
        writer.cell_group({}, "nand", kitcell, 1.0, cin_rows, kept, "nand")


def test_mux2i_s_gives_one_arc_of_each_sense_with_its_when():
    cfg = config.load()
    data = kit.load(need(config.BUILD / "kit" / "tt.json", "kit"))
    full = config.full_name(cfg, "mux2i_1")
    ports = netlists.ports(netlists.kit_subckt(config.expand(cfg["kit"]["spice"]), full))
    arcs, inputs = nldm.arcs_of(cfg, data["cells"]["mux2i_1"], "mux2i_1", ports)
    s = {(a.sense, a.when, a.in_edge): a.out_edge for a in arcs if a.related == "S"}
    assert s == {("positive_unate", "A0&!A1", "rise"): "rise", ("positive_unate", "A0&!A1", "fall"): "fall",
                 ("negative_unate", "!A0&A1", "rise"): "fall", ("negative_unate", "!A0&A1", "fall"): "rise"}
    # the data pins stay unate with two states each and no when
    for pin in ("A0", "A1"):
        mine = [a for a in arcs if a.related == pin]
        assert {(a.sense, a.when) for a in mine} == {("negative_unate", None)}
        assert all(len(a.states) == 2 for a in mine)
