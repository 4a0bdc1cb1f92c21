import csv
import re
import string

import pytest

from calef import arcs, config, logic, netlists, spice
from calef.benches import fanout, idsat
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
