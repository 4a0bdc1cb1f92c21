import csv
import dataclasses
import math
import re
import string
import tomllib

import pytest

from calef import arcs, config, kit, logic, netlists, spice
from calef.benches import fanout, idsat
from calef.wires import cells, gates, geometry, linear, table
from conftest import need

CASES = config.ROOT / "tests" / "cases"
FIELDS = "cell,pin,state,device,edge,idsat_ma,r_eq_ohm"
INV_FALL = "inv_2,A,,pull_down,fall,0.6,1500"
INV_RISE = "inv_2,A,,pull_up,rise,0.25,3600"
MUX = "(!A0&!S) | (!A1&S)"
MUX_PINS = ["A0", "A1", "S"]


def printed(log, name):
    m = re.search(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", log, re.MULTILINE)
    assert m, f"{name} not printed by the hand deck"
    return float(m.group(1))


def build_r_eq(cell, edge):
    with open(need(config.BUILD / "data" / "idsat.csv", "idsat"), newline="") as f:
        rows = [r for r in csv.DictReader(f) if r["cell"] == cell and r["edge"] == edge]
    assert len(rows) == 1, f"idsat.csv: {len(rows)} {edge} rows of {cell}"
    return float(rows[0]["r_eq_ohm"])


@pytest.fixture(scope="module")
def hand_log(tmp_path_factory):
    cfg = config.load()
    corner = config.corner(cfg, "tt")
    deck = string.Template((CASES / "idsat_inv2_hand.sp").read_text()).substitute(
        header=spice.model_header(cfg, corner),
        netlist=need(netlists.path("extracted", "inv_2"), "extract"))
    return spice.run(deck, tmp_path_factory.mktemp("idsat") / "hand")


# R_eq by hand at one point

@pytest.mark.parametrize("source, edge, sign", [("vyn", "fall", -1), ("vyp", "rise", 1)])
def test_r_eq_at_one_point_matches_the_sweep(hand_log, source, edge, sign):
    # the pull-down sinks the current of vyn, the pull-up sources that of vyp
    current = printed(hand_log, f"i({source})")
    assert current * sign > 0, f"i({source}) = {current} A has the wrong sign"
    hand = 1.8 / (2 * abs(current))
    table = build_r_eq("inv_2", edge)
    assert abs(table / hand - 1) < 1e-3, f"inv_2 {edge}: idsat.csv {table} ohm, by hand {hand:.7g} ohm"


def test_r_n_lies_below_r_p_for_inv_2(hand_log):
    # two 0.65 um nfets against two 1 um pfets: the pull-down is the stronger side
    assert abs(printed(hand_log, "i(vyn)")) > abs(printed(hand_log, "i(vyp)"))


def test_equivalent_resistance_by_hand():
    assert idsat.equivalent_resistance(1.8, 0.6e-3) == pytest.approx(1500.0, rel=1e-12)
    for bad in (0.0, -1e-3, float("nan"), float("inf")):
        with pytest.raises(idsat.IdsatError, match="not a positive current"):
            idsat.equivalent_resistance(1.8, bad)


# the edge picks the device

def drives(r_n, r_p):
    return {("inv_2", "fall"): idsat.Drive("inv_2", "A", "", "fall", 1.8 / (2 * r_n), r_n),
            ("inv_2", "rise"): idsat.Drive("inv_2", "A", "", "rise", 1.8 / (2 * r_p), r_p)}


@pytest.mark.parametrize("r_n, r_p", [(1500.0, 3400.0), (3400.0, 1500.0)])
def test_source_resistance_takes_r_n_falling_and_r_p_rising(r_n, r_p):
    given = drives(r_n, r_p)
    assert idsat.source_resistance(given, "inv_2", "fall") == r_n
    assert idsat.source_resistance(given, "inv_2", "rise") == r_p


def test_source_resistance_without_the_row_names_the_file_and_edge():
    given = drives(1500.0, 3400.0)
    del given[("inv_2", "rise")]
    with pytest.raises(idsat.IdsatError, match=r"idsat\.csv: no rise row of inv_2"):
        idsat.source_resistance(given, "inv_2", "rise")
    with pytest.raises(idsat.IdsatError, match=r"idsat\.csv: no fall row of nor3_1"):
        idsat.source_resistance(given, "nor3_1", "fall")


# ring pin from the FO4 averages

def tried(*rows):
    out = {}
    for pin, sense, when, value in rows:
        out.setdefault(("mux2i_1", pin), []).append((sense, when, value, True))
    return out


@pytest.mark.parametrize("a0, a1, picked", [(0.20, 0.30, "A1"), (0.30, 0.20, "A0")])
def test_ring_pin_takes_the_largest_fo4_average(a0, a1, picked):
    got = arcs.ring_pin(tried(("A0", logic.NEGATIVE, "A1&!S", a0), ("A1", logic.NEGATIVE, "A0&S", a1)),
                        "mux2i_1", "Y", MUX, MUX_PINS, "fanout_states.csv")
    assert (got.pin, got.fo4) == (picked, max(a0, a1))


@pytest.mark.parametrize("first, second, when", [(0.20, 0.25, "A1&!S"), (0.25, 0.20, "!A1&!S")])
def test_ring_pin_takes_the_largest_state_of_one_pin(first, second, when):
    got = arcs.ring_pin(tried(("A0", logic.NEGATIVE, "!A1&!S", first), ("A0", logic.NEGATIVE, "A1&!S", second)),
                        "mux2i_1", "Y", MUX, MUX_PINS, "fanout_states.csv")
    assert (got.pin, got.when) == ("A0", when)
    assert got.state == {"A1": int(when == "A1&!S"), "S": 0}


def test_ring_pin_passes_over_a_larger_positive_unate_state():
    got = arcs.ring_pin(tried(("S", logic.POSITIVE, "A0&!A1", 0.90), ("S", logic.NEGATIVE, "!A0&A1", 0.30),
                              ("A0", logic.NEGATIVE, "A1&!S", 0.20)),
                        "mux2i_1", "Y", MUX, MUX_PINS, "fanout_states.csv")
    assert (got.pin, got.when, got.fo4) == ("S", "!A0&A1", 0.30)


def test_ring_pin_ties_go_to_the_first_in_sorted_order():
    got = arcs.ring_pin(tried(("A1", logic.NEGATIVE, "A0&S", 0.25), ("A0", logic.NEGATIVE, "A1&!S", 0.25)),
                        "mux2i_1", "Y", MUX, MUX_PINS, "fanout_states.csv")
    assert got.pin == "A0"


def test_ring_pin_without_a_negative_unate_row_names_the_file(tmp_path):
    path = tmp_path / "fanout_states.csv"
    with open(path, "w", newline="") as f:
        w = csv.DictWriter(f, fieldnames=fanout.STATE_FIELDS)
        w.writeheader()
        w.writerow(dict(cell="mux2i_1", pin="S", timing_sense=logic.POSITIVE, state="A0&!A1", kind="extracted",
                        fanout=fanout.PICK_FANOUT, figure="tavg", value="0.36", unit="ns", kept=1))
    with pytest.raises(arcs.ArcError, match=rf"{re.escape(str(path))}: no negative_unate FO4 average of mux2i_1"):
        arcs.ring_pin(fanout.read_states(path), "mux2i_1", "Y", MUX, MUX_PINS, path)


# idsat.csv read

def idsat_csv(path, *lines):
    path.write_text("\n".join((FIELDS,) + lines) + "\n")
    return path


def test_read_keeps_each_edge_of_a_good_file(tmp_path):
    got = idsat.read(idsat_csv(tmp_path / "idsat.csv", INV_FALL, INV_RISE), 1.8)
    assert got[("inv_2", "fall")].r_eq == 1500.0
    assert got[("inv_2", "rise")].idsat == pytest.approx(0.25e-3, rel=1e-12)


def test_a_file_lacking_the_rise_row_fails_at_the_source(tmp_path):
    path = idsat_csv(tmp_path / "idsat.csv", INV_FALL)
    given = idsat.read(path, 1.8)
    assert idsat.source_resistance(given, "inv_2", "fall") == 1500.0
    with pytest.raises(idsat.IdsatError, match=r"idsat\.csv: no rise row of inv_2"):
        idsat.source_resistance(given, "inv_2", "rise")


@pytest.mark.parametrize("line, reason", [
    ("inv_2,A,,pull_up,rise,0.25", "garbled row"),
    ("inv_2,A,,pull_up,rise,0.25,3600,9", "garbled row"),
    ("inv_2,A,,pull_up,rise,abc,3600", "garbled row"),
    ("inv_2,A,,pull_up,rise,0.25,ohms", "garbled row"),
    ("inv_2,A,,pull_up,fall,0.25,3600", "garbled row"),
    ("inv_2,A,,pull_up,rise,-0.25,-3600", "garbled row"),
    ("inv_2,A,,pull_up,rise,nan,3600", "garbled row"),
    ("inv_2,A,,pull_up,rise,0.25,1800", r"R_eq 1800.0 ohm is not VDD / \(2 IDSAT\)"),
    ("inv_2,A,,pull_down,fall,0.6,1500", "a second fall row of inv_2"),
])
def test_a_garbled_line_names_the_file_and_the_line(tmp_path, line, reason):
    path = idsat_csv(tmp_path / "idsat.csv", INV_FALL, line)
    with pytest.raises(idsat.IdsatError, match=rf"{re.escape(str(path))}: line 3: {reason}"):
        idsat.read(path, 1.8)


def test_a_wrong_header_names_the_file(tmp_path):
    path = tmp_path / "idsat.csv"
    path.write_text(FIELDS.replace("r_eq_ohm", "r_ohm") + "\n" + INV_FALL + "\n")
    with pytest.raises(idsat.IdsatError, match=rf"{re.escape(str(path))}: header"):
        idsat.read(path, 1.8)


def test_a_missing_file_is_named(tmp_path):
    path = tmp_path / "idsat.csv"
    with pytest.raises(idsat.IdsatError, match=rf"{re.escape(str(path))}: not found"):
        idsat.read(path, 1.8)


# R_eq as the source of the linear wire networks

def test_r_eq_ln2_source_by_hand():
    # 1000 ohm / ln 2; a source of R_eq ln 2 in its place would be 693.147 ohm
    assert linear.source_ohms(1000.0, table.R_EQ_LN2) == pytest.approx(1442.695, abs=1e-3)
    assert linear.source_ohms(1000.0, table.R_EQ) == 1000.0


@pytest.mark.parametrize("r_n, r_p", [(1500.0, 3600.0), (3600.0, 1500.0)])
def test_each_edge_drives_its_networks_with_its_own_r_eq(r_n, r_p):
    ring = arcs.RingPin("inv_2", "A", "Y", "", {}, 0.0)
    driver = cells.Driver(ring, {"fall": r_n, "rise": r_p}, {"fall": 2.1e-15, "rise": 2.3e-15})
    wire = geometry.Wire(geometry.Geometry("metal1", 1.0, 1000.0), 125.0, 107e-15)
    nets = [n for n in linear.networks([wire], {"inv_2": driver}) if n.source != table.STEP]
    assert sorted((n.edge, n.wire is None, n.source) for n in nets) == sorted(
        (e, w, s) for e in ("fall", "rise") for w in (True, False) for s in (table.R_EQ, table.R_EQ_LN2))
    for n in nets:
        r_eq = {"fall": r_n, "rise": r_p}[n.edge]
        assert n.r_source == pytest.approx(r_eq * (1.442695 if n.source == table.R_EQ_LN2 else 1), rel=1e-6)
        assert n.load == {"fall": 2.1e-15, "rise": 2.3e-15}[n.edge]


def built_wire_rows():
    return table.read(need(config.BUILD / "data" / "wires.csv", "wires"))


def test_every_linear_source_of_the_build_is_its_r_eq():
    cfg = config.load()
    drives = idsat.read(need(config.BUILD / "data" / "idsat.csv", "idsat"), config.corner(cfg, "tt")["vdd"])
    rows = [r for r in built_wire_rows() if r.source in table.LINEAR]
    assert {(r.source, r.edge) for r in rows} == {(s, e) for s in table.LINEAR for e in ("fall", "rise")}
    for r in rows:
        r_eq = drives[(r.cell, r.edge)].r_eq
        want = r_eq if r.source == table.R_EQ else r_eq / math.log(2)
        assert r.source_ohm == pytest.approx(want, rel=1e-6), gates.describe(r)


def first_slews(rows):
    return gates.first_slews(kit.load(need(config.BUILD / "kit" / "tt.json", "kit")),
                             sorted({r.cell for r in rows if r.source == table.CELL}))


def solved_again(rows, scale=1.0, swapped=False):
    """{row: row solved again} of each cell and edge's heaviest R_eq / ln 2 network of the build,
    its source times `scale`, or the other edge's source in its place."""
    cfg = config.load()
    drawn = geometry.read(need(config.BUILD / "data" / "wire_rc.csv", "wires"))
    figures = gates.driver_figures(rows, cfg["wires"]["driver_min_wire_ff"], first_slews(rows))
    heaviest = {(cell, edge): heavy for cell, edge, heavy, _, _ in figures}
    out = {}
    for (cell, edge), heavy in heaviest.items():
        other = heaviest[(cell, "rise" if edge == "fall" else "fall")]
        source = (other if swapped else heavy).source_ohm * scale
        net = linear.Network(cell, heavy.pin, heavy.state, edge, drawn[geometry.Geometry(*heavy.wire)],
                             table.R_EQ_LN2, source, heavy.load_ff * 1e-15)
        out[heavy] = dataclasses.replace(heavy, source_ohm=source, t50_ps=linear.solve(cfg, net) * 1e12)
    return out


def driver_figure(rows, **change):
    again = solved_again(rows, **change)
    return gates.driver_gate([again.get(r, r) for r in rows], config.load()["wires"]["driver_min_wire_ff"],
                             first_slews(rows)).value


def test_heaviest_network_solved_again_is_its_row():
    again = solved_again(built_wire_rows())
    assert again
    for row, new in again.items():
        assert new.t50_ps == pytest.approx(row.t50_ps, rel=1e-5), gates.describe(row)


def driver_bound():
    with open(config.ROOT / "signoff" / "calef.wires.toml", "rb") as f:
        return {s["figure"]: s["max"] for s in tomllib.load(f)["spec"]}["wires.driver_worst_error_pct"]


def test_true_r_eq_meets_the_driver_row():
    assert driver_figure(built_wire_rows()) <= driver_bound()


@pytest.mark.parametrize("scale", [2.0, 0.5])
def test_r_eq_off_by_two_fails_the_driver_row(scale):
    assert driver_figure(built_wire_rows(), scale=scale) > driver_bound()


def test_r_n_and_r_p_swapped_fail_the_driver_row():
    assert driver_figure(built_wire_rows(), swapped=True) > driver_bound()
