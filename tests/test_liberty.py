"""The one-cell libraries here are made by the writer's own functions around the made-up
inverter of tests/cases/small_header.lib, so their figures are not sky130 figures.
"""
import argparse
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest
from liberty.types import Attribute, EscapedString

from calef import cli, config, interp, kit
from calef.liberty import merge, writer
from conftest import need

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
SMALL = CASES / "small_header.lib"
READ = ROOT / "decks" / "read_liberty.tcl"
WHEN = ROOT / "decks" / "when_arcs.tcl"
CORNER = {"name": "tt"}
# a mission of inverters only, so that every small file is a real inverter under its own name
CFG = {"_path": "test configuration", "kit": {"name": "sky130hd", "prefix": "sky130_fd_sc_hd__"},
       "cells": {"mission": ["inv_1", "inv_2", "inv_4", "inv_8"]}, "ci": {"cells": ["inv_2", "inv_8"]}}
SAMPLE = CFG["ci"]["cells"]
SLEWS, LOADS = [0.01, 0.2, 1.5], [0.0005, 0.02, 0.3]
FRESH_AREA, COMMITTED_AREA = 1.0, 2.0
WARNING = re.compile(r"\b(warning|error)\b", re.IGNORECASE)


def inverter(cell, area=FRESH_AREA, slews=SLEWS, loads=LOADS):
    """The library group of a one-cell file: inverter A to Y under the name of `cell`."""
    small = kit.read_liberty(SMALL)
    facts = kit.cell_facts(small, "sky130_fd_sc_hd__inv_2", SMALL)
    grid = (slews, loads, [[0.01 + s + 2 * c for c in loads] for s in slews])
    tables = {("Y", "A", "negative_unate", "", edge): {"delay": grid, "transition": grid}
              for edge in ("rise", "fall")}
    rows = [{"cell": cell, "pin": "A", "kind": "extracted", "input_edge": edge, "value": 0.0045,
             "rest_value": 0.0052}
            for edge in ("rise", "fall")]
    cellg = writer.cell_group(CFG, config.full_name(CFG, cell), facts, area, rows, tables, cell)
    return writer.one_cell_library(CFG, CORNER, kit.header(small, SMALL), cellg)


def write(path, lib, cell):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(writer.library_text(lib, CORNER, [cell]))
    return path


def write_inverters(folder, cells, area):
    for cell in cells:
        write(folder / f"{cell}.lib", inverter(cell, area), cell)
    return folder


@pytest.fixture
def folders(tmp_path):
    """A build holding every cell fresh and a committed folder holding every cell, told apart by area."""
    write_inverters(tmp_path / "build" / "lib" / "cells", CFG["cells"]["mission"], FRESH_AREA)
    write_inverters(tmp_path / "committed", CFG["cells"]["mission"], COMMITTED_AREA)
    return tmp_path / "build", tmp_path / "committed"


def merged_cells(path):
    """[(cell, area)] of a merged file, in its order."""
    return [(str(c.args[0]).strip('"').removeprefix("sky130_fd_sc_hd__"), float(c["area"]))
            for c in kit.read_liberty(path).get_groups("cell")]


def tables_of(lib):
    return [g for g in writer._walk(lib) if g.group_name in writer.TABLES.values()]


def axis(group, name):
    return [float(v) for v in str(group[name][0]).strip('"').split(",")]


# templates

def test_template_names_the_shape_and_carries_an_index_of_its_size():
    t = writer.template(3, 4)
    assert str(t.args[0]) == "calef_3x4"
    assert str(t["variable_1"]) == "input_net_transition" and str(t["variable_2"]) == "total_output_net_capacitance"
    assert axis(t, "index_1") == [1, 2, 3] and axis(t, "index_2") == [1, 2, 3, 4]


def test_one_shape_with_two_indexes_merges_to_one_template(tmp_path):
    build = tmp_path / "build"
    other = [0.02, 0.3, 1.2], [0.001, 0.04, 0.25]
    write(build / "lib" / "cells" / "inv_1.lib", inverter("inv_1"), "inv_1")
    write(build / "lib" / "cells" / "inv_2.lib", inverter("inv_2", slews=other[0], loads=other[1]), "inv_2")
    lib = kit.read_liberty(merge.merge(CFG, CORNER, ["inv_1", "inv_2"], build=build))
    templates = lib.get_groups("lu_table_template")
    assert [str(t.args[0]) for t in templates] == ["calef_3x3"]
    assert axis(templates[0], "index_1") == [1, 2, 3] and axis(templates[0], "index_2") == [1, 2, 3]
    first, second = lib.get_groups("cell")
    assert {(tuple(axis(t, "index_1")), tuple(axis(t, "index_2"))) for t in tables_of(first)} == \
        {(tuple(SLEWS), tuple(LOADS))}
    assert {(tuple(axis(t, "index_1")), tuple(axis(t, "index_2"))) for t in tables_of(second)} == \
        {tuple(map(tuple, other))}


def with_template_index(lib, name, values):
    """The same library with its templates' index `name` replaced (as a hand-made file might),
    or taken out where `values` is None."""
    for t in lib.get_groups("lu_table_template"):
        t.attributes = [a for a in t.attributes if a.name != name]
        if values is not None:
            t.attributes.append(Attribute(name, [EscapedString(", ".join(map(str, values)))]))
    return lib


@pytest.mark.parametrize("indexed", ["inv_1", "inv_2"])
def test_one_template_name_with_two_contents_fails_naming_the_later_file(tmp_path, indexed):
    cells = tmp_path / "build" / "lib" / "cells"
    for cell in ("inv_1", "inv_2"):
        lib = inverter(cell)
        write(cells / f"{cell}.lib", with_template_index(lib, "index_1", SLEWS) if cell == indexed else lib, cell)
    with pytest.raises(writer.LibertyError, match=re.escape(f"{cells / 'inv_2.lib'}: template calef_3x3 differs")):
        merge.merge(CFG, CORNER, ["inv_1", "inv_2"], build=tmp_path / "build")


def test_template_index_of_the_tables_size_is_kept_whatever_its_values(tmp_path):
    build = tmp_path / "build"
    write(build / "lib" / "cells" / "inv_1.lib", with_template_index(inverter("inv_1"), "index_1", SLEWS), "inv_1")
    lib = kit.read_liberty(merge.merge(CFG, CORNER, ["inv_1"], build=build))
    assert axis(lib.get_groups("lu_table_template")[0], "index_1") == SLEWS


@pytest.mark.parametrize("name, size", [("index_1", 2), ("index_1", 4), ("index_2", 2), ("index_2", 4)])
def test_template_index_of_another_size_fails(tmp_path, name, size):
    build = tmp_path / "build"
    lib = with_template_index(inverter("inv_1"), name, writer.placeholder(size))
    path = write(build / "lib" / "cells" / "inv_1.lib", lib, "inv_1")
    with pytest.raises(writer.LibertyError, match=re.escape(f"{path}: template calef_3x3 {name} has {size} points")):
        merge.merge(CFG, CORNER, ["inv_1"], build=build)


@pytest.mark.parametrize("name", ["index_1", "index_2"])
def test_template_without_an_index_fails(tmp_path, name):
    build = tmp_path / "build"
    path = write(build / "lib" / "cells" / "inv_1.lib", with_template_index(inverter("inv_1"), name, None), "inv_1")
    with pytest.raises(writer.LibertyError, match=re.escape(f"{path}: template calef_3x3 has no {name}")):
        merge.merge(CFG, CORNER, ["inv_1"], build=build)


def test_table_naming_an_absent_template_fails(tmp_path):
    build = tmp_path / "build"
    lib = inverter("inv_1")
    lib.groups = [g for g in lib.groups if g.group_name != "lu_table_template"]
    path = write(build / "lib" / "cells" / "inv_1.lib", lib, "inv_1")
    with pytest.raises(writer.LibertyError, match=re.escape(f"{path}: cell_rise names template calef_3x3")):
        merge.merge(CFG, CORNER, ["inv_1"], build=build)


# read by OpenSTA and Yosys

def tool(name):
    if not shutil.which(name):
        pytest.fail(f"{name} not found on PATH", pytrace=False)


def deck(script, inputs):
    """OpenSTA on a deck with exactly these CALEF_ variables set: (return code, output)."""
    tool("sta")
    env = {k: v for k, v in os.environ.items() if not k.startswith("CALEF_")}
    proc = subprocess.run(["sta", "-no_init", "-exit", str(script)], cwd=ROOT, env=dict(env, **inputs),
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    return proc.returncode, proc.stdout


def sta_read(lib, netlist, top):
    return deck(READ, {"CALEF_LIB": str(lib), "CALEF_VERILOG": str(netlist), "CALEF_TOP": top})


def yosys_read(lib, netlist, top):
    tool("yosys")
    script = f"read_liberty -lib {lib}; read_verilog {netlist}; hierarchy -check -top {top}"
    proc = subprocess.run(["yosys", "-p", script], cwd=ROOT,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    return proc.returncode, proc.stdout


def warnings(out):
    return [line for line in out.splitlines() if WARNING.search(line)]


def assert_read_cleanly(lib, netlist, top, cells):
    rc, out = sta_read(lib, netlist, top)
    assert rc == 0 and not warnings(out), out
    assert f"read: {cells} cells in {lib}" in out, out
    assert "data arrival time" in out, out
    rc, out = yosys_read(lib, netlist, top)
    assert rc == 0 and not warnings(out), out
    assert f"Imported {cells} cell types from liberty file." in out, out


def test_small_case_reads_without_warning(folders):
    build, committed = folders
    lib = merge.merge(CFG, CORNER, SAMPLE, build=build, committed=committed)
    assert_read_cleanly(lib, CASES / "limits_inv.v", "limits_inv", len(CFG["cells"]["mission"]))


def test_a_warning_of_the_reader_is_seen(folders):
    # the check above is only as good as its net: a table naming an absent template must show
    build, committed = folders
    lib = merge.merge(CFG, CORNER, SAMPLE, build=build, committed=committed)
    bad = lib.with_name("bad.lib")
    bad.write_text(lib.read_text().replace("cell_rise (calef_3x3)", "cell_rise (calef_9x9)", 1))
    rc, out = sta_read(bad, CASES / "limits_inv.v", "limits_inv")
    assert [w for w in warnings(out) if "table template calef_9x9 not found" in w], out


def test_built_library_reads_without_warning():
    lib = need(config.BUILD / "lib" / "calef_sky130hd_tt.lib")
    assert_read_cleanly(lib, CASES / "mission_cells.v", "mission_cells", len(config.load()["cells"]["mission"]))


def test_built_library_templates_carry_an_index_of_their_size():
    lib = kit.read_liberty(need(config.BUILD / "lib" / "calef_sky130hd_tt.lib"))
    templates = {str(t.args[0]): t for t in lib.get_groups("lu_table_template")}
    assert templates
    for name, t in templates.items():
        assert name == writer.template_name(len(axis(t, "index_1")), len(axis(t, "index_2")))
    for t in tables_of(lib):
        assert str(t.args[0]) == writer.template_name(len(axis(t, "index_1")), len(axis(t, "index_2")))
        assert str(t.args[0]) in templates


# merge in CI mode

@pytest.mark.parametrize("sample", [SAMPLE, SAMPLE[::-1]])
def test_ci_merge_takes_the_sample_fresh_and_the_rest_committed(folders, sample):
    build, committed = folders
    out = merge.merge(CFG, CORNER, sample, build=build, committed=committed)
    assert merged_cells(out) == [(c, FRESH_AREA if c in SAMPLE else COMMITTED_AREA)
                                 for c in CFG["cells"]["mission"]]
    first = out.read_text().splitlines()[0]
    assert "built in this run: inv_2, inv_8;" in first
    assert f"taken from the committed {committed.resolve()}/CELL.lib: inv_1, inv_4." in first


@pytest.mark.parametrize("cells", [["inv_4", "inv_1"], ["inv_1", "inv_4"]])
def test_merge_without_committed_takes_the_given_cells_in_mission_order(folders, cells):
    build, _ = folders
    out = merge.merge(CFG, CORNER, cells, build=build)
    assert merged_cells(out) == [("inv_1", FRESH_AREA), ("inv_4", FRESH_AREA)]
    first = out.read_text().splitlines()[0]
    assert "built in this run: inv_1, inv_4." in first and "committed" not in first


def test_missing_committed_file_fails_naming_the_cell_and_the_path(folders):
    build, committed = folders
    (committed / "inv_4.lib").unlink()
    with pytest.raises(writer.LibertyError, match=re.escape(f"{committed / 'inv_4.lib'}: committed Liberty of inv_4 not found")):
        merge.merge(CFG, CORNER, SAMPLE, build=build, committed=committed)


def test_missing_fresh_file_fails_naming_the_path(folders):
    build, committed = folders
    path = build / "lib" / "cells" / "inv_8.lib"
    path.unlink()
    with pytest.raises(writer.LibertyError, match=re.escape(f"{path}: not found")):
        merge.merge(CFG, CORNER, SAMPLE, build=build, committed=committed)


@pytest.mark.parametrize("garble", [lambda t: t[:-40], lambda t: t.replace("{", "(", 3), lambda t: "no Liberty here\n"])
def test_garbled_committed_file_fails_naming_the_file(folders, garble):
    build, committed = folders
    path = committed / "inv_1.lib"
    path.write_text(garble(path.read_text()))
    with pytest.raises(writer.LibertyError, match=re.escape(f"{path}: does not parse as Liberty")):
        merge.merge(CFG, CORNER, SAMPLE, build=build, committed=committed)


def test_committed_file_of_another_cell_fails(folders):
    build, committed = folders
    shutil.copy(committed / "inv_1.lib", committed / "inv_4.lib")
    with pytest.raises(writer.LibertyError, match=re.escape(f"{committed / 'inv_4.lib'}: holds cells") + ".*inv_1"):
        merge.merge(CFG, CORNER, SAMPLE, build=build, committed=committed)


def test_committed_file_with_another_header_fails(folders):
    build, committed = folders
    path = committed / "inv_4.lib"
    path.write_text(path.read_text().replace('time_unit : "1ns"', 'time_unit : "1ps"'))
    with pytest.raises(writer.LibertyError, match=re.escape(f"{path}: library header differs")):
        merge.merge(CFG, CORNER, SAMPLE, build=build, committed=committed)


def test_cell_outside_the_mission_fails(folders):
    build, _ = folders
    with pytest.raises(writer.LibertyError, match="nokit_1 not in \\[cells\\] mission"):
        merge.merge(CFG, CORNER, ["inv_1", "nokit_1"], build=build)


@pytest.mark.parametrize("which, committed", [("ci", config.ROOT / "liberty" / "cells"), ("inv_2", None)])
def test_stage_merge_takes_committed_files_in_ci_mode_only(monkeypatch, which, committed):
    seen = {}
    monkeypatch.setattr(merge, "merge", lambda cfg, corner, cells, committed=None: seen.update(
        cells=cells, committed=committed) or "merged.lib")
    cfg = config.load()
    cli.stage_merge(cfg, CORNER, cli.cells_of(cfg, which), argparse.Namespace(cells=which))
    assert seen == {"cells": cli.cells_of(cfg, which), "committed": committed}


# mux2i_1: S read back by OpenSTA

MUX = "sky130_fd_sc_hd__mux2i_1"
# side inputs of each S arc, as ports of tests/cases/mux2i_s.v
STATES = {"A0&!A1": ("positive_unate", "a0=1 a1=0"), "!A0&A1": ("negative_unate", "a0=0 a1=1")}
# an input transition (ns) and a load (pF) between index points of every S table
MUX_SLEW, MUX_LOAD = 0.137, 0.0123
# S rising: Y follows S on the positive arc and opposes it on the negative one
OUT_EDGE = {("positive_unate", "rise"): "rise", ("positive_unate", "fall"): "fall",
            ("negative_unate", "rise"): "fall", ("negative_unate", "fall"): "rise"}


@pytest.fixture(scope="module")
def mux():
    """mux2i_1's file and its S to Y arcs as kit.cell_facts reads them, by when."""
    path = need(config.BUILD / "lib" / "cells" / "mux2i_1.lib", "liberty --cells mux2i_1")
    arcs = [a for a in kit.cell_facts(kit.read_liberty(path), MUX, path)["timing"] if a["related_pin"] == "S"]
    return path, {a["when"]: a for a in arcs}


def mux_inputs(lib, case, slew, load):
    return {"CALEF_LIB": str(lib), "CALEF_VERILOG": str(CASES / "mux2i_s.v"), "CALEF_TOP": "mux2i_s",
            "CALEF_FROM": "u1/S", "CALEF_TO": "u1/Y", "CALEF_CASE": case,
            "CALEF_LOAD": repr(load), "CALEF_SLEW": repr(slew)}


def when_arcs(lib, case):
    """decks/when_arcs.tcl from u1/S to u1/Y: (arc rows, {S edge: (Y edge, slew, delay)})."""
    rc, out = deck(WHEN, mux_inputs(lib, case, MUX_SLEW, MUX_LOAD))
    assert rc == 0 and not warnings(out), out
    arcs, paths, edge = set(), {}, None
    for line in out.splitlines():
        words = line.split()
        if line.startswith("arc: "):
            # OpenSTA prints a when in its own syntax, with * for Liberty's &
            when = line[line.index("{") + 1:line.index("}")].replace("*", "&").replace(" ", "")
            arcs.add((words[3], when, words[-1]))
        elif line.startswith("path: "):
            edge = words[1]
        elif line.rstrip().endswith(f"u1/Y ({MUX})"):
            assert edge and edge not in paths, out
            slew, delay, _, mark = words[:4]
            paths[edge] = ({"^": "rise", "v": "fall"}[mark], float(slew), float(delay))
    assert set(paths) == {"rise", "fall"}, out
    return arcs, paths


def test_mux_s_has_one_arc_for_each_side_state(mux):
    _, arcs = mux
    assert {w: a["timing_sense"] for w, a in arcs.items()} == {w: s for w, (s, _) in STATES.items()}
    got, _ = when_arcs(mux[0], "")
    assert got == {(sense, when, "enabled") for when, (sense, _) in STATES.items()}


@pytest.mark.parametrize("when", STATES)
def test_mux_case_analysis_leaves_that_states_arc(mux, when):
    sense, case = STATES[when]
    got, _ = when_arcs(mux[0], case)
    assert got == {(s, w, "enabled" if w == when else "disabled") for w, (s, _) in STATES.items()}


def test_mux_load_and_transition_are_off_every_grid(mux):
    for arc in mux[1].values():
        for t in arc["tables"].values():
            assert t["index_1"][0] < MUX_SLEW < t["index_1"][-1] and MUX_SLEW not in t["index_1"]
            assert t["index_2"][0] < MUX_LOAD < t["index_2"][-1] and MUX_LOAD not in t["index_2"]


@pytest.mark.parametrize("when", STATES)
@pytest.mark.parametrize("s_edge", ["rise", "fall"])
def test_mux_path_through_s_reads_that_states_table(mux, when, s_edge):
    sense, case = STATES[when]
    tables = mux[1][when]["tables"]
    _, paths = when_arcs(mux[0], case)
    y_edge, _, delay = paths[s_edge]
    assert y_edge == OUT_EDGE[(sense, s_edge)]
    t = tables[f"cell_{y_edge}"]
    # the report prints six decimals in ns. Its slew at u1/Y is not compared: OpenSTA keeps one
    # slew a pin, the worst over every arc into it, held inputs' arcs included.
    assert delay == pytest.approx(interp.bilinear(t["index_1"], t["index_2"], t["values"], MUX_SLEW, MUX_LOAD),
                                  abs=1e-6)
    # and not the other state's table, or the test could not tell them apart
    other = next(w for w in STATES if w != when)
    t = mux[1][other]["tables"][f"cell_{OUT_EDGE[(STATES[other][0], s_edge)]}"]
    assert abs(delay - interp.bilinear(t["index_1"], t["index_2"], t["values"], MUX_SLEW, MUX_LOAD)) > 1e-5


@pytest.mark.parametrize("change, reason", [
    ({"CALEF_CASE": None}, "CALEF_CASE is not set"),
    ({"CALEF_CASE": "a0=2"}, "CALEF_CASE holds 'a0=2', not port=0 or port=1"),
    ({"CALEF_LIB": "nokit.lib"}, "cannot read file nokit.lib"),
])
def test_when_arcs_deck_fails_on_a_missing_or_garbled_input(change, reason):
    env = mux_inputs(SMALL, "", 0.1, 0.01)
    for k, v in change.items():
        if v is None:
            del env[k]
        else:
            env[k] = v
    rc, out = deck(WHEN, env)
    assert reason in out and rc != 0, out
