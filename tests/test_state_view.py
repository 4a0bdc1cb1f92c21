import copy
import os
import subprocess
import sys

import pytest

from calef import config, kit
from calef.liberty import merge, view, writer

ROOT = config.ROOT
LIB = ROOT / "liberty" / "calef_sky130hd_tt.lib"
TIED = ROOT / "tests" / "cases" / "a22oi_tied.v"
WHEN_ARCS = ROOT / "decks" / "when_arcs.tcl"
A22 = "sky130_fd_sc_hd__a22oi_1"
MUX = "sky130_fd_sc_hd__mux2i_1"
A1_STATES = ("A2&!B1&!B2", "A2&!B1&B2", "A2&B1&!B2")


@pytest.fixture(scope="module")
def lib():
    return merge.read(LIB)


def groups(lib, full):
    """{(pin, related_pin, when): timing group text} and the cell's other groups' text."""
    cellg = view.cell_group(lib, full, LIB)
    timing, rest = {}, []
    for pin in cellg.get_groups("pin"):
        for g in pin.groups:
            if g.group_name == "timing":
                when = g.get_attributes("when")
                key = (str(pin.args[0]).strip('"'), str(g["related_pin"]).strip('"'),
                       str(when[0]).strip('"') if when else None)
                assert key not in timing
                timing[key] = str(g)
            else:
                rest.append(str(g))
    return timing, rest + [str(a) for a in cellg.attributes]


def other_cells(lib, full):
    return [str(c) for c in lib.get_groups("cell") if str(c.args[0]).strip('"') != full]


def test_a22oi_1_a1_view_holds_the_state_group_alone(lib):
    got, state = view.reduced(lib, A22, "A1", "A2&!B1&!B2", LIB)
    assert state == {"A2": 1, "B1": 0, "B2": 0}
    before, before_rest = groups(lib, A22)
    after, after_rest = groups(got, A22)
    assert sorted(w for (_, rel, w) in after if rel == "A1") == ["A2&!B1&!B2"]
    assert after[("Y", "A1", "A2&!B1&!B2")] == before[("Y", "A1", "A2&!B1&!B2")]
    assert {k: v for k, v in after.items() if k[1] != "A1"} == {k: v for k, v in before.items() if k[1] != "A1"}
    assert after_rest == before_rest
    assert other_cells(got, A22) == other_cells(lib, A22)
    # the library read is left as it was
    assert len([k for k in groups(lib, A22)[0] if k[1] == "A1"]) == 4


@pytest.mark.parametrize("when, sense", [("!A0&A1", "negative_unate"), ("A0&!A1", "positive_unate")])
def test_mux2i_1_s_keeps_the_group_of_its_state_and_sense(lib, when, sense):
    got, _ = view.reduced(lib, MUX, "S", when, LIB)
    kept = [g for p in view.pins_of(view.cell_group(got, MUX, LIB), "output") for g in p.get_groups("timing")
            if str(g["related_pin"]).strip('"') == "S"]
    assert len(kept) == 1
    assert str(kept[0].get_attributes("when")[0]).strip('"') == when and str(kept[0]["timing_sense"]) == sense


@pytest.mark.parametrize("full, pin, when", [("sky130_fd_sc_hd__nand2_4", "B", "A"),
                                             ("sky130_fd_sc_hd__inv_2", "A", "")])
def test_a_pin_of_one_state_keeps_its_only_group(lib, full, pin, when):
    got, _ = view.reduced(lib, full, pin, when, LIB)
    assert str(got) == str(lib)


@pytest.mark.parametrize("full, pin, when, reason", [
    (A22, "A1", "A2&B1&B2", "state A2&B1&B2 does not sensitise pin A1"),
    (A22, "A1", "!A2&!B1&!B2", "does not sensitise pin A1"),
    (A22, "C1", "A2&!B1&!B2", r"the cell has no input C1 \(inputs A1, A2, B1, B2\)"),
    (A22, "A1", "A2&&B1&!B2", "term '' is not P or !P"),
    (A22, "A1", "A2&!B1", r"exactly the other pins \['A2', 'B1', 'B2'\]"),
    (A22, "A1", "", "no side state given, where pin A1 has the side inputs A2, B1, B2"),
    ("sky130_fd_sc_hd__inv_2", "A", "B", "names B, not a side input of pin A"),
    ("sky130_fd_sc_hd__nokit_1", "A", "", "cell sky130_fd_sc_hd__nokit_1: not in this library"),
])
def test_a_state_the_view_cannot_take_fails_naming_cell_pin_and_state(lib, full, pin, when, reason):
    with pytest.raises(writer.LibertyError, match=reason) as e:
        view.reduced(lib, full, pin, when, LIB)
    assert str(LIB) in str(e.value)
    if "not in this library" not in reason:
        assert f"{full} pin {pin} {{{when or 'no side pin'}}}" in str(e.value)


def without(lib, full, related, when):
    """A copy of the library with one timing group of `related` left out."""
    out = copy.deepcopy(lib)
    for pin in view.pins_of(view.cell_group(out, full, LIB), "output"):
        pin.groups = [g for g in pin.groups if not (
            g.group_name == "timing" and str(g["related_pin"]).strip('"') == related
            and [str(w).strip('"') for w in g.get_attributes("when")] == ([when] if when else []))]
    return out


def test_a_state_no_group_covers_fails(lib):
    # the state's group left out, as for an arc whose model missed; the default does not stand in
    with pytest.raises(writer.LibertyError, match="no timing groups of Y from A1 cover the state, one expected"):
        view.reduced(without(lib, A22, "A1", "A2&!B1&!B2"), A22, "A1", "A2&!B1&!B2", LIB)
    # a pin of one state whose only group is gone
    with pytest.raises(writer.LibertyError, match="no timing groups of Y from B cover the state"):
        view.reduced(without(lib, "sky130_fd_sc_hd__nand2_4", "B", None), "sky130_fd_sc_hd__nand2_4", "B", "A", LIB)


def test_two_groups_of_one_state_fail(lib):
    twice = copy.deepcopy(lib)
    out = view.pins_of(view.cell_group(twice, A22, LIB), "output")[0]
    group = next(g for g in out.get_groups("timing") if g.get_attributes("when")
                 and str(g.get_attributes("when")[0]).strip('"') == "A2&!B1&!B2")
    out.groups.append(copy.deepcopy(group))
    with pytest.raises(writer.LibertyError, match="2 timing groups of Y from A1 cover the state"):
        view.reduced(twice, A22, "A1", "A2&!B1&!B2", LIB)


def test_the_command_writes_the_view_and_refuses_a_bad_state(tmp_path):
    out = tmp_path / "a22oi_1_A1.lib"
    done = subprocess.run([sys.executable, "-m", "calef.liberty.view", "--cell", "a22oi_1", "--pin", "A1",
                           "--when", "A2&!B1&!B2", "--lib", str(LIB), "--out", str(out)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert done.stdout.strip() == str(out)
    text = out.read_text()
    assert text.startswith("/* Generated by calef.liberty.view")
    assert text.count('when : "') == LIB.read_text().count('when : "') - 2
    kit.read_liberty(out)
    bad = subprocess.run([sys.executable, "-m", "calef.liberty.view", "--cell", "a22oi_1", "--pin", "A1",
                          "--when", "A2&B1&B2", "--lib", str(LIB), "--out", str(tmp_path / "bad.lib")],
                         cwd=ROOT, capture_output=True, text=True)
    assert bad.returncode == 1 and "sky130_fd_sc_hd__a22oi_1 pin A1 {A2&B1&B2}" in bad.stderr
    assert not (tmp_path / "bad.lib").exists()
    missing = subprocess.run([sys.executable, "-m", "calef.liberty.view", "--cell", "a22oi_1", "--pin", "A1",
                              "--when", "A2&!B1&!B2", "--lib", str(tmp_path / "none.lib")],
                             cwd=ROOT, capture_output=True, text=True)
    assert missing.returncode == 1 and f"{tmp_path / 'none.lib'}: not found" in missing.stderr


# OpenSTA on the tied a22oi_1 of tests/cases: A1 driven, A2 = 1 and B1 = B2 = 0 by constants

def hand_bilinear(table, x, y):
    """The table read by hand at (x, y) from the four entries around it."""
    i1, i2, v = table["index_1"], table["index_2"], table["values"]
    i = max(k for k in range(len(i1) - 1) if i1[k] <= x)
    j = max(k for k in range(len(i2) - 1) if i2[k] <= y)
    corners = (v[i][j], v[i + 1][j], v[i][j + 1], v[i + 1][j + 1])
    assert len(set(corners)) == 4
    t = (x - i1[i]) / (i1[i + 1] - i1[i])
    u = (y - i2[j]) / (i2[j + 1] - i2[j])
    return (1 - t) * (1 - u) * v[i][j] + t * (1 - u) * v[i + 1][j] + (1 - t) * u * v[i][j + 1] + t * u * v[i + 1][j + 1]


def slews_at_y(lib, slew, load):
    """decks/when_arcs.tcl from u_low/A1 to u_low/Y: {Y edge: slew (ns)} that report_checks prints."""
    env = {k: v for k, v in os.environ.items() if not k.startswith("CALEF_")}
    env.update({"CALEF_LIB": str(lib), "CALEF_VERILOG": str(TIED), "CALEF_TOP": "a22oi_tied",
                "CALEF_FROM": "u_low/A1", "CALEF_TO": "u_low/Y", "CALEF_CASE": "",
                "CALEF_LOAD": repr(load), "CALEF_SLEW": repr(slew)})
    proc = subprocess.run(["sta", "-no_init", "-exit", str(WHEN_ARCS)], cwd=ROOT, env=env,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    assert proc.returncode == 0 and "Warning" not in proc.stdout and "Error" not in proc.stdout, proc.stdout
    got = {}
    for line in proc.stdout.splitlines():
        if line.rstrip().endswith(f"u_low/Y ({A22})"):
            words = line.split()
            edge = {"^": "rise", "v": "fall"}[words[3]]
            assert edge not in got, proc.stdout
            got[edge] = float(words[0])
    assert set(got) == {"rise", "fall"}, proc.stdout
    return got


def a1_tables(path):
    arcs = kit.cell_facts(kit.read_liberty(path), A22, path)["timing"]
    return {a["when"] or "": a["tables"] for a in arcs if a["related_pin"] == "A1"}


# the point of the case (0.3155 ns at A1, 11.8 fF on Y), off the grid in both axes, and one in the
# last interval of both
POINTS = [(0.3155, 0.0118), (1.2, 0.07)]


@pytest.mark.parametrize("slew, load", POINTS)
def test_opensta_on_the_view_passes_on_the_state_groups_slew(lib, tmp_path, slew, load):
    path = merge.write_text(tmp_path / "view.lib", view.text(lib, A22, "A1", "A2&!B1&!B2", LIB))
    merged, alone = a1_tables(LIB), a1_tables(path)
    assert set(alone) == {"A2&!B1&!B2"} and set(merged) == {""} | set(A1_STATES)
    on_view, on_merged = slews_at_y(path, slew, load), slews_at_y(LIB, slew, load)
    for edge in ("rise", "fall"):
        table = alone["A2&!B1&!B2"][f"{edge}_transition"]
        last = (slew > table["index_1"][-2], load > table["index_2"][-2])
        assert all(last) if slew > 1 else not any(last)
        for axis, x in (("index_1", slew), ("index_2", load)):
            assert table[axis][0] < x < table[axis][-1] and x not in table[axis]
        # report_checks prints six decimals
        assert on_view[edge] == pytest.approx(hand_bilinear(table, slew, load), abs=1e-6)
        # OpenSTA 3.1.0 on the merged library: the largest over every A1 group, the disabled ones
        # and the default included
        every = {w: hand_bilinear(t[f"{edge}_transition"], slew, load) for w, t in merged.items()}
        assert on_merged[edge] == pytest.approx(max(every.values()), abs=1e-6)
        assert on_merged[edge] > on_view[edge] + 1e-3


def test_the_merged_librarys_slews_at_the_case_point_as_recorded():
    # OpenSTA 3.1.0 on liberty/calef_sky130hd_tt.lib with 0.3155 ns at A1 and 11.8 fF on Y, where
    # the view gives 0.254421 ns rise and 0.152636 ns fall; a change in OpenSTA or in the committed
    # library shows here
    assert slews_at_y(LIB, *POINTS[0]) == {"rise": pytest.approx(0.335147, abs=1e-6),
                                           "fall": pytest.approx(0.159927, abs=1e-6)}
