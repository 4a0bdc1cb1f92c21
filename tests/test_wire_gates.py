import csv
import dataclasses
import hashlib
import re
import subprocess
import sys
import tomllib

import pytest

from calef import config
from calef.wires import gates, table
from conftest import need

LONG = dict(metal="metal1", width_um=1.0, length_um=1000.0, wire_r_ohm=125.0, wire_c_ff=107.0)
LONG_WIRE = (LONG["metal"], LONG["width_um"], LONG["length_um"])
SHORT = dict(metal="metal1", width_um=1.0, length_um=50.0, wire_r_ohm=6.25, wire_c_ff=5.42714)
NONE = dict(metal=table.NO_WIRE, width_um=0.0, length_um=0.0, wire_r_ohm=0.0, wire_c_ff=0.0)
BARE = dict(cell="-", pin="-", state="-", edge="rise", source=table.STEP, source_ohm=0.0, load_ff=0.0, slew_ps=0.0)
FIRST, MIDDLE = 10.0, 122.474    # ps, the grid's first and middle slews
FIRST_SLEWS = {"inv_2": FIRST, "nand2_4": FIRST}


def row(method, t50_ps, wire=LONG, **given):
    """One row; its checksum is made from its network, so the rows of one network share it."""
    r = table.Row(**dict(BARE, **wire, **dict(given, method=method, t50_ps=t50_ps, checksum="")))
    return dataclasses.replace(r, checksum=hashlib.sha256(repr(r.network).encode()).hexdigest())


def bare(ngspice, solver=None, elmore=None, wire=LONG):
    return [row(table.NGSPICE, ngspice, wire), row(table.SOLVER, ngspice if solver is None else solver, wire),
            row(table.ELMORE, ngspice if elmore is None else elmore, wire)]


def linear(cell, edge, solver, wire=LONG):
    """The R_eq / ln 2 source's solver and ngspice rows of one cell, edge and wire."""
    given = dict(cell=cell, pin="A", state="", edge=edge, load_ff=2.0, source=table.R_EQ_LN2, source_ohm=2000.0)
    return [row(table.SOLVER, solver, wire, **given), row(table.NGSPICE, solver, wire, **given)]


def transistor(cell, edge, run, wire=LONG, slew=FIRST):
    return row(table.TRANSISTOR, run, wire, cell=cell, pin="A", state="", edge=edge, load_ff=2.0,
               source=table.CELL, source_ohm=0.0, slew_ps=slew)


def driven(cell, edge, solver, run, wire=LONG):
    """One cell and edge: the R_eq / ln 2 source's rows and the transistor run under the first slew."""
    return linear(cell, edge, solver, wire) + [transistor(cell, edge, run, wire)]


def bound(name):
    with open(config.ROOT / "signoff" / "calef.wires.toml", "rb") as f:
        specs = {s["figure"]: s["max"] for s in tomllib.load(f)["spec"]}
    return specs[f"wires.{name}"]


def min_wire_ff():
    return config.load()["wires"]["driver_min_wire_ff"]


# 0.38 r c by hand

def bare_elmore_rows():
    return [r for r in table.read(need(config.BUILD / "data" / "wires.csv", "wires"))
            if r.source == table.STEP and r.method == table.ELMORE]


def test_elmore_row_by_hand():
    [got] = [r for r in bare_elmore_rows() if r.wire == ("metal1", 0.14, 1000.0)]
    hand = 0.38 * got.wire_r_ohm * got.wire_c_ff * 1e-15 * 1e12
    assert got.t50_ps == pytest.approx(hand, rel=1e-6)


def test_every_bare_elmore_row_by_hand():
    rows = bare_elmore_rows()
    assert rows
    for r in rows:
        hand = 0.38 * r.wire_r_ohm * r.wire_c_ff * 1e-3
        assert r.t50_ps == pytest.approx(hand, rel=1e-6), gates.describe(r)


# the worst of each figure

@pytest.mark.parametrize("items, what", [([(1.0, "a"), (2.0, "b")], "b"), ([(2.0, "b"), (1.0, "a")], "b"),
                                         ([(2.0, "a"), (2.0, "b")], "a")])
def test_worst_takes_the_largest_and_the_first_of_a_tie(items, what):
    assert gates.worst(items).what == what


def test_worst_of_nothing_fails():
    with pytest.raises(gates.GateError, match="nothing to judge"):
        gates.worst([])


@pytest.mark.parametrize("long_delta, short_delta, worst_length", [(1.5, 0.25, 1000), (0.6, 0.75, 50)])
def test_solver_gate_takes_the_worse_network(long_delta, short_delta, worst_length):
    # 100 ps allows 3 ps and 10 ps allows 1 ps
    rows = bare(100.0, 100.0 + long_delta) + bare(10.0, 10.0 - short_delta, wire=SHORT)
    got = gates.solver_gate(rows)
    assert got.value == pytest.approx(max(long_delta / 3.0, short_delta / 1.0))
    assert got.what.endswith(f"1 um x {worst_length} um")


@pytest.mark.parametrize("long_pct, short_pct, worst_length", [
    (3.0, 4.0, 50), (4.0, 3.0, 1000), (3.0, -4.0, 50), (-4.0, 3.0, 1000), (-3.0, 2.0, 1000)])
def test_elmore_gate_takes_the_larger_magnitude(long_pct, short_pct, worst_length):
    rows = bare(100.0, elmore=100.0 * (1 + long_pct / 100)) + bare(10.0, elmore=10.0 * (1 + short_pct / 100), wire=SHORT)
    got = gates.elmore_gate(rows)
    assert got.value == pytest.approx(max(abs(long_pct), abs(short_pct)))
    assert got.what == f"bare wire, metal1 1 um x {worst_length} um"


@pytest.mark.parametrize("inv_pct, nand_pct, winner", [
    (10.0, 20.0, "nand2_4 rise"), (20.0, 10.0, "inv_2 fall"), (10.0, -20.0, "nand2_4 rise"),
    (-20.0, 10.0, "inv_2 fall"), (-10.0, 5.0, "inv_2 fall")])
def test_driver_gate_takes_the_larger_magnitude(inv_pct, nand_pct, winner):
    rows = driven("inv_2", "fall", 100.0 * (1 + inv_pct / 100), 100.0) + \
        driven("nand2_4", "rise", 200.0 * (1 + nand_pct / 100), 200.0)
    got = gates.driver_gate(rows, min_wire_ff(), FIRST_SLEWS)
    assert got.value == pytest.approx(max(abs(inv_pct), abs(nand_pct)))
    assert got.what.startswith(f"{winner}, source r_eq_ln2")


@pytest.mark.parametrize("order", [1, -1])
def test_driver_judges_the_heaviest_wire_not_the_worst(order):
    rows = driven("inv_2", "fall", 110.0, 100.0) + driven("inv_2", "fall", 300.0, 100.0, wire=SHORT)
    [(cell, edge, heavy, run, error)] = gates.driver_figures(rows[::order], min_wire_ff(), FIRST_SLEWS)
    assert (cell, edge, heavy.wire, run.t50_ps) == ("inv_2", "fall", LONG_WIRE, 100.0)
    assert error == pytest.approx(10.0)


@pytest.mark.parametrize("order", [1, -1])
def test_driver_takes_the_heavier_of_two_long_wires(order):
    # two wires past the least capacitance, the heavier one 1 fF more; each in turn the heavier
    lighter = dict(LONG, metal="metal2", wire_c_ff=106.0)
    rows = driven("inv_2", "fall", 110.0, 100.0) + driven("inv_2", "fall", 150.0, 100.0, wire=lighter)
    [figure] = gates.driver_figures(rows[::order], min_wire_ff(), FIRST_SLEWS)
    assert figure[2].wire == LONG_WIRE and figure[4] == pytest.approx(10.0)
    heavier = dict(lighter, wire_c_ff=108.0)
    rows = driven("inv_2", "fall", 110.0, 100.0) + driven("inv_2", "fall", 150.0, 100.0, wire=heavier)
    [figure] = gates.driver_figures(rows[::order], min_wire_ff(), FIRST_SLEWS)
    assert figure[2].wire == ("metal2", 1.0, 1000.0) and figure[4] == pytest.approx(50.0)


# the driver check takes the first slew's transistor run

@pytest.mark.parametrize("first, middle, value", [(100.0, 150.0, 0.0), (150.0, 100.0, 100 / 3)])
@pytest.mark.parametrize("order", [1, -1])
def test_driver_takes_the_first_slew_run(first, middle, value, order):
    # the R_eq / ln 2 source gives 100 ps; a run of 150 ps is 33 % past it, one of 100 ps on it
    rows = linear("inv_2", "fall", 100.0) + [transistor("inv_2", "fall", first),
                                             transistor("inv_2", "fall", middle, slew=MIDDLE)]
    [(_, _, _, run, error)] = gates.driver_figures(rows[::order], min_wire_ff(), FIRST_SLEWS)
    assert (run.slew_ps, run.t50_ps) == (FIRST, first)
    got = gates.driver_gate(rows[::order], min_wire_ff(), FIRST_SLEWS).value
    assert got == pytest.approx(value)
    assert (got <= bound("driver_worst_error_pct")) == (first == 100.0)


def test_driver_without_its_first_slew_run_names_it():
    rows = linear("inv_2", "fall", 110.0) + [transistor("inv_2", "fall", 100.0, slew=MIDDLE)]
    with pytest.raises(gates.GateError, match=re.escape(
            "inv_2 fall: no transistor run of inv_2 fall, source r_eq_ln2, metal1 1 um x 1000 um "
            "under the first slew, 10 ps")):
        gates.driver_figures(rows, min_wire_ff(), FIRST_SLEWS)


def test_driver_without_a_first_slew_of_the_cell_names_it():
    with pytest.raises(gates.GateError, match="nand2_4: no first slew of the kit grid"):
        gates.driver_figures(driven("nand2_4", "rise", 110.0, 100.0), min_wire_ff(), {"inv_2": FIRST})


def test_driver_leaves_out_the_network_with_no_wire():
    rows = driven("inv_2", "fall", 110.0, 100.0) + driven("inv_2", "fall", 300.0, 20.0, wire=NONE)
    [figure] = gates.driver_figures(rows, min_wire_ff(), FIRST_SLEWS)
    assert figure[2].wire == LONG_WIRE


# each gate just inside and just past its bound

@pytest.mark.parametrize("ngspice, delta, passes", [
    (100.0, 2.99, True), (100.0, 3.01, False), (100.0, -2.99, True), (100.0, -3.01, False),
    (10.0, 0.99, True), (10.0, 1.01, False), (10.0, -0.99, True), (10.0, -1.01, False)])
def test_solver_bound(ngspice, delta, passes):
    # at 100 ps 3 % of ngspice governs (3 ps); at 10 ps the 1 ps floor does
    value = gates.solver_gate(bare(ngspice, ngspice + delta)).value
    assert (value <= bound("solver_worst_ratio")) == passes, value


@pytest.mark.parametrize("pct, passes", [(4.99, True), (5.01, False), (-4.99, True), (-5.01, False)])
def test_elmore_bound(pct, passes):
    value = gates.elmore_gate(bare(100.0, elmore=100.0 * (1 + pct / 100))).value
    assert (value <= bound("elmore_worst_error_pct")) == passes, value


@pytest.mark.parametrize("pct, passes", [(24.9, True), (25.1, False), (-24.9, True), (-25.1, False)])
def test_driver_bound(pct, passes):
    value = gates.driver_gate(driven("inv_2", "fall", 300.0 * (1 + pct / 100), 300.0), min_wire_ff(),
                              FIRST_SLEWS).value
    assert (value <= bound("driver_worst_error_pct")) == passes, value


def test_driver_refuses_a_heaviest_wire_just_under_its_least():
    least = min_wire_ff()
    light = dict(LONG, wire_c_ff=least - 0.001)
    with pytest.raises(gates.GateError, match=rf"inv_2 fall: the heaviest wire holds .* fF, "
                                              rf"less than the {least:g} fF the driver check needs"):
        gates.driver_figures(driven("inv_2", "fall", 110.0, 100.0, wire=light), least, FIRST_SLEWS)
    enough = dict(LONG, wire_c_ff=least)
    [figure] = gates.driver_figures(driven("inv_2", "fall", 110.0, 100.0, wire=enough), least, FIRST_SLEWS)
    assert figure[2].wire_c_ff == least


def test_driver_refusal_names_the_capacitance_held():
    # 79.999 fF as wires.csv holds it, not rounded up to the least it falls short of
    least = min_wire_ff()
    light = dict(LONG, wire_c_ff=least - 0.001)
    with pytest.raises(gates.GateError, match=rf"the heaviest wire holds {least - 0.001:g} fF, less than"):
        gates.driver_figures(driven("inv_2", "fall", 110.0, 100.0, wire=light), least, FIRST_SLEWS)


def test_a_network_lacking_a_method_fails():
    rows = bare(100.0)[1:]
    with pytest.raises(gates.GateError, match="bare wire, metal1 1 um x 1000 um lacks its solver or ngspice row"):
        gates.solver_gate(rows)


def test_driver_without_its_transistor_run_fails():
    rows = driven("inv_2", "fall", 110.0, 100.0)[:2]
    with pytest.raises(gates.GateError, match="inv_2 fall: no transistor run"):
        gates.driver_figures(rows, min_wire_ff(), FIRST_SLEWS)


def test_figures_gives_the_three_figures():
    got = gates.figures(bare(100.0, 101.5, 102.0) + driven("inv_2", "fall", 120.0, 100.0), min_wire_ff(), FIRST_SLEWS)
    assert {k: w.value for k, w in got.items()} == {
        "solver_worst_ratio": pytest.approx(0.5), "elmore_worst_error_pct": pytest.approx(2.0),
        "driver_worst_error_pct": pytest.approx(20.0)}


# wires.csv read

def wires_csv(path, rows, change=None):
    """wires.csv of these rows; `change` (line index, field, text) spoils one field of one line."""
    lines = [{k: (f"{v:g}" if isinstance(v, float) else v) for k, v in dataclasses.asdict(r).items()} for r in rows]
    if change:
        k, field, text = change
        lines[k][field] = text
    with open(path, "w", newline="") as f:
        f.write("# test input written for CALEF\n")
        w = csv.DictWriter(f, fieldnames=table.FIELDS, lineterminator="\n")
        w.writeheader()
        w.writerows(lines)
    return path


def good_rows():
    return bare(100.0, 101.5, 102.0) + driven("inv_2", "fall", 120.0, 100.0)


def test_read_of_a_good_file_keeps_every_row(tmp_path):
    rows = good_rows()
    assert table.read(wires_csv(tmp_path / "wires.csv", rows)) == rows


def test_a_missing_wires_csv_is_named(tmp_path):
    path = tmp_path / "wires.csv"
    with pytest.raises(table.TableError, match=rf"{re.escape(str(path))}: not found; run the wires stage"):
        table.read(path)


SLEW_REASON = "input slew {} ps: a transistor run needs one, a linear network none"


@pytest.mark.parametrize("line, field, text, reason", [
    (1, "t50_ps", "fast", "garbled number"),
    (1, "wire_c_ff", "1e-3x", "garbled number"),
    (1, "slew_ps", "quick", "garbled number"),
    (1, "t50_ps", "nan", "t50_ps not finite"),
    (1, "t50_ps", "inf", "t50_ps not finite"),
    (1, "t50_ps", "-inf", "t50_ps not finite"),
    (1, "wire_r_ohm", "nan", "wire_r_ohm not finite"),
    (1, "t50_ps", "0", "delay 0.0 ps is not positive"),
    (1, "t50_ps", "-5", "delay -5.0 ps is not positive"),
    (1, "length_um", "0", "wire 1.0 um wide and 0.0 um long: a size must be positive"),
    (1, "length_um", "-50", "wire 1.0 um wide and -50.0 um long: a size must be positive"),
    (1, "edge", "up", "edge 'up'"),
    (1, "method", "transistor", "source 'step' and method 'transistor' do not go together"),
    (1, "checksum", "", "checksum '' is not a SHA-256 in hex"),
    (1, "checksum", "0" * 63, f"checksum '{'0' * 63}' is not a SHA-256 in hex"),
    (1, "checksum", "0" * 65, f"checksum '{'0' * 65}' is not a SHA-256 in hex"),
    (1, "checksum", "0" * 63 + "g", f"checksum '{'0' * 63}g' is not a SHA-256 in hex"),
    (5, "slew_ps", "0", SLEW_REASON.format(0.0)),
    (5, "slew_ps", "-10", SLEW_REASON.format(-10.0)),
    (3, "slew_ps", "10", SLEW_REASON.format(10.0)),
    (1, "slew_ps", "10", SLEW_REASON.format(10.0)),
])
def test_a_bad_field_names_the_file_and_the_line(tmp_path, line, field, text, reason):
    # lines 0 to 2 are the bare wire's, 3 and 4 the R_eq / ln 2 network's, 5 the transistor run
    path = wires_csv(tmp_path / "wires.csv", good_rows(), (line, field, text))
    with pytest.raises(table.TableError, match=rf"{re.escape(str(path))}: line {line + 3}: {re.escape(reason)}"):
        table.read(path)


def test_a_checksum_its_network_does_not_share_names_the_line(tmp_path):
    path = wires_csv(tmp_path / "wires.csv", good_rows(), (1, "checksum", "0" * 64))
    with pytest.raises(table.TableError, match=rf"{re.escape(str(path))}: line 4: a checksum that the other rows "
                                               rf"of its network do not carry"):
        table.read(path)


def no_wire_rows():
    return linear("inv_2", "fall", 20.0, wire=NONE) + [transistor("inv_2", "fall", 30.0, wire=NONE)]


def test_a_network_with_no_wire_is_read(tmp_path):
    rows = good_rows() + no_wire_rows()
    assert table.read(wires_csv(tmp_path / "wires.csv", rows)) == rows


@pytest.mark.parametrize("rows, field, text", [
    (lambda: bare(100.0, wire=NONE), None, None),
    (no_wire_rows, "width_um", "1"),
    (no_wire_rows, "wire_c_ff", "107"),
])
def test_a_network_with_no_wire_needs_a_source_and_no_geometry(tmp_path, rows, field, text):
    path = wires_csv(tmp_path / "wires.csv", rows(), (0, field, text) if field else None)
    with pytest.raises(table.TableError, match=rf"{re.escape(str(path))}: line 3: a network with no wire needs a "
                                               rf"cell's source and zero geometry"):
        table.read(path)


@pytest.mark.parametrize("spoil", [lambda l: l.rsplit(",", 1)[0], lambda l: l + ",7"])
def test_a_line_of_the_wrong_field_count_names_the_file(tmp_path, spoil):
    path = wires_csv(tmp_path / "wires.csv", good_rows())
    lines = path.read_text().splitlines()
    lines[3] = spoil(lines[3])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(table.TableError, match=rf"{re.escape(str(path))}: line 4: garbled line, 16 fields expected"):
        table.read(path)


def test_a_second_row_of_a_network_names_the_line(tmp_path):
    rows = good_rows()
    path = wires_csv(tmp_path / "wires.csv", rows + rows[:1])
    with pytest.raises(table.TableError, match=rf"{re.escape(str(path))}: line {len(rows) + 3}: a second ngspice row"):
        table.read(path)


def test_one_run_under_two_slews_is_two_networks(tmp_path):
    rows = good_rows() + [transistor("inv_2", "fall", 130.0, slew=MIDDLE)]
    assert table.read(wires_csv(tmp_path / "wires.csv", rows)) == rows


# the command line; it reads the build's kit before either table

def gates_command(build, committed=None):
    extra = ["--committed", str(committed)] if committed else []
    return subprocess.run([sys.executable, "-m", "calef.wires.gates", "--build", str(build), *extra], cwd=config.ROOT,
                          stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)


def build_with_kit(tmp_path):
    (tmp_path / "kit").mkdir()
    (tmp_path / "kit" / "tt.json").symlink_to(need(config.BUILD / "kit" / "tt.json", "kit"))
    (tmp_path / "data").mkdir()
    return tmp_path


@pytest.mark.parametrize("field, text", [("t50_ps", "fast"), ("length_um", "0")])
def test_command_fails_on_a_garbled_file(tmp_path, field, text):
    build = build_with_kit(tmp_path)
    path = wires_csv(build / "data" / "wires.csv", good_rows(), (0, field, text))
    proc = gates_command(build)
    assert proc.returncode != 0
    assert proc.stdout == ""
    assert f"{path}: line 3:" in proc.stderr


def test_command_fails_on_a_missing_file(tmp_path):
    build = build_with_kit(tmp_path)
    proc = gates_command(build)
    assert proc.returncode != 0
    assert proc.stdout == ""
    assert f"{build / 'data' / 'wires.csv'}: not found" in proc.stderr


def test_command_fails_on_a_missing_committed_file(tmp_path):
    build = build_with_kit(tmp_path)
    wires_csv(build / "data" / "wires.csv", good_rows())
    proc = gates_command(build, tmp_path / "committed.csv")
    assert proc.returncode != 0
    assert proc.stdout == ""
    assert f"{tmp_path / 'committed.csv'}: not found" in proc.stderr


def test_command_fails_on_a_missing_kit(tmp_path):
    proc = gates_command(tmp_path)
    assert proc.returncode != 0
    assert proc.stdout == ""
    assert str(tmp_path / "kit" / "tt.json") in proc.stderr


# the build's own rows against the locked bounds

def test_built_networks_meet_the_solver_row():
    rows = table.read(need(config.BUILD / "data" / "wires.csv", "wires"))
    assert gates.solver_gate(rows).value <= bound("solver_worst_ratio")


def test_built_bare_wires_meet_the_elmore_row():
    rows = table.read(need(config.BUILD / "data" / "wires.csv", "wires"))
    assert gates.elmore_gate(rows).value <= bound("elmore_worst_error_pct")


# the worst over this build and the committed table

def table_with_driver(pct):
    """A whole table whose driver figure is pct (%), inv_2 fall on the long wire."""
    return bare(100.0) + driven("inv_2", "fall", 100.0 * (1 + pct / 100), 100.0)


@pytest.mark.parametrize("fresh_pct, committed_pct, label", [(-12.0, -21.0, "committed"), (-21.0, -12.0, "fresh")])
def test_the_worst_over_both_tables_in_either_order(fresh_pct, committed_pct, label):
    got = gates.over((("fresh", table_with_driver(fresh_pct)), ("committed", table_with_driver(committed_pct))),
                     min_wire_ff(), FIRST_SLEWS)["driver_worst_error_pct"]
    assert got.value == pytest.approx(21.0)
    assert got.what.endswith(f"({label})")


def test_a_tie_over_both_tables_names_the_first():
    got = gates.over((("fresh", table_with_driver(-15.0)), ("committed", table_with_driver(-15.0))),
                     min_wire_ff(), FIRST_SLEWS)["driver_worst_error_pct"]
    assert got.what.endswith("(fresh)")
