"""The hand-written decks share no code with the bench: the test gives them only the corner's
model lines and a netlist path, and compares their measures with the FO4 rows of the build."""

import csv
import re
import string
from pathlib import Path

import pytest

from calef import config, kit, logic, netlists, spice
from calef.benches import common, fanout
from calef.report import tables
from conftest import need

CASES = Path(__file__).parent / "cases"
HAND = CASES / "inv2_fo4_hand.sp"
HAND_A22OI = CASES / "a22oi1_fo4_hand.sp"
FIGS = ["tplh", "tphl", "slew_out_rise", "slew_out_fall"]


def run_hand(deck, netlist, folder, names=FIGS):
    cfg = config.load()
    text = string.Template(deck.read_text()).substitute(
        header=spice.model_header(cfg, config.corner(cfg, "tt")), netlist=netlist)
    log = spice.run(text, folder)
    return spice.parse(log, folder / "deck.sp", 1, names)[0]


@pytest.mark.parametrize("kind", netlists.KINDS)
def test_hand_deck_matches_the_bench(tmp_path, kind):
    """inv_2 at FO4 on each netlist kind, within 2 %: the pre-layout figure rests on all three."""
    table = fanout.read(need(config.BUILD / "data" / "fanout.csv", "fanout"))
    hand = run_hand(HAND, netlists.path(kind, "inv_2"), tmp_path / "hand")
    for fig in FIGS:
        bench = table.get("inv_2", "A", kind, 4, fig)
        assert hand[fig] * 1e9 == pytest.approx(bench, rel=0.02), fig
    # a swap of the edges would show: each pair differs by far more than the tolerance
    assert abs(hand["tplh"] / hand["tphl"] - 1) > 0.05
    assert abs(hand["slew_out_rise"] / hand["slew_out_fall"] - 1) > 0.05


def test_a22oi1_hand_deck_matches_the_bench(tmp_path):
    """a22oi_1 A1 at FO4 on the extracted netlist, within 2 %, in the side state the deck names."""
    table = fanout.read(need(config.BUILD / "data" / "fanout.csv", "fanout"))
    written = re.search(r"^\* side state \{(.*)\}", HAND_A22OI.read_text(), re.M).group(1)
    kept = table.kept("a22oi_1", "A1")
    if kept != [(logic.NEGATIVE, written)]:
        pytest.fail(f"{table.path} keeps {kept} for a22oi_1 A1; {HAND_A22OI} is written for {{{written}}}",
                    pytrace=False)
    hand = run_hand(HAND_A22OI, netlists.path("extracted", "a22oi_1"), tmp_path / "hand",
                    FIGS + ["q_rise", "q_fall"])
    for fig in FIGS:
        bench = table.get("a22oi_1", "A1", "extracted", 4, fig)
        assert hand[fig] * 1e9 == pytest.approx(bench, rel=0.02), fig
    assert abs(hand["tplh"] / hand["tphl"] - 1) > 0.05
    assert abs(hand["slew_out_rise"] / hand["slew_out_fall"] - 1) > 0.05
    # Cin by the loads' charge, over four loads and 1.8 V, in pF: the sign gives the edge
    assert hand["q_rise"] > 0 > hand["q_fall"]
    for edge in ("rise", "fall"):
        bench = table.get("a22oi_1", "A1", "extracted", 4, f"cin_charge_{edge}")
        assert abs(hand[f"q_{edge}"]) / 4 / 1.8 * 1e12 == pytest.approx(bench, rel=0.005), edge


def rows(cell="inv_2", pin="A", sense=logic.NEGATIVE, state="", kinds=("extracted",), fanouts=(1, 2), base=0.01):
    return [dict(cell=cell, pin=pin, timing_sense=sense, state=state, kind=kind, fanout=n, figure=f,
                 value=f"{base * n:.7g}", unit=fanout.unit(f))
            for kind in kinds for n in fanouts for f in fanout.FIGURES]


def write(path, table, fields=fanout.FIELDS):
    with open(path, "w", newline="") as f:
        w = csv.DictWriter(f, fieldnames=fields)
        w.writeheader()
        w.writerows(table)
    return path


def fails(path, reader=fanout.read, match=""):
    with pytest.raises(fanout.FanoutError, match=re.escape(str(path)) + ".*" + match):
        reader(path)


def test_reader_names_the_file(tmp_path):
    path = tmp_path / "fanout.csv"
    fanout.write(path, rows(), ["inv_2"], fanout.FIELDS)
    assert fanout.read(path).get("inv_2", "A", "extracted", 2, "tphl") == 0.02
    lines = path.read_text().splitlines()
    for bad in (lines[:5] + lines[6:],                                           # a row missing
                lines[:5] + [lines[5].replace(",0.01,", ",0.0x1,")] + lines[6:],  # a value garbled
                lines[:5] + [lines[5].replace("negative_unate", "non_unate")] + lines[6:],
                lines[:5] + [lines[5] + ",1"] + lines[6:],                        # a field too many
                [lines[0].replace("timing_sense,", "")] + lines[1:]):            # the old header
        path.write_text("\n".join(bad) + "\n")
        fails(path)
    fails(tmp_path / "none.csv", match="not found")


def test_writer_refuses_another_layout(tmp_path):
    path = tmp_path / "fanout.csv"
    path.write_text("cell,pin,state,kind,fanout,figure,value,unit\n")
    with pytest.raises(fanout.FanoutError, match=re.escape(str(path)) + ": header"):
        fanout.write(path, rows(), ["inv_2"], fanout.FIELDS)


def binate():
    return (rows("mux2i_1", "S", logic.NEGATIVE, "!A0&A1", base=0.03)
            + rows("mux2i_1", "S", logic.POSITIVE, "A0&!A1", base=0.02)
            + rows("mux2i_1", "A0", logic.NEGATIVE, "A1&!S", base=0.01))


def test_reader_binate_pin(tmp_path):
    path = write(tmp_path / "fanout.csv", binate())
    table = fanout.read(path)
    assert table.kept("mux2i_1", "S") == [(logic.NEGATIVE, "!A0&A1"), (logic.POSITIVE, "A0&!A1")]
    assert table.get("mux2i_1", "S", "extracted", 2, "tavg", "A0&!A1") == 0.04
    assert table.get("mux2i_1", "S", "extracted", 2, "tavg", logic.POSITIVE) == 0.04
    assert table.get("mux2i_1", "S", "extracted", 2, "tavg", "!A0&A1") == 0.06
    assert table.get("mux2i_1", "A0", "extracted", 2, "tavg") == 0.02
    with pytest.raises(fanout.FanoutError, match=re.escape(str(path)) + ": mux2i_1.S is binate"):
        table.get("mux2i_1", "S", "extracted", 2, "tavg")
    with pytest.raises(fanout.FanoutError, match="mux2i_1.S has no kept state 'A0&A1'"):
        table.get("mux2i_1", "S", "extracted", 2, "tavg", "A0&A1")


def test_reader_refuses_two_states_of_one_sense(tmp_path):
    path = write(tmp_path / "fanout.csv", binate() + rows("mux2i_1", "A0", logic.NEGATIVE, "!A1&!S", fanouts=(3,)))
    fails(path, match=r"mux2i_1.A0 has two negative_unate side states, \{A1&!S\} and \{!A1&!S\}")


def states(*pairs):
    return [{"when": w, "sense": s, "state": {}} for w, s in pairs]


def test_slowest_state_is_kept_in_either_order():
    assert fanout.slowest({"A0&!A1": 0.05, "!A0&A1": 0.07}) == "!A0&A1"
    assert fanout.slowest({"!A0&A1": 0.07, "A0&!A1": 0.05}) == "!A0&A1"
    assert fanout.slowest({"!A0&A1": 0.05, "A0&!A1": 0.07}) == "A0&!A1"


@pytest.mark.parametrize("order", [(0.05, 0.07, 0.09, 0.08), (0.07, 0.05, 0.08, 0.09)])
def test_one_state_kept_per_sense_in_either_order(order):
    """Two senses of two states each: the slower of each sense is kept, and a slower state of
    the other sense takes nothing from it."""
    st = states(("n1", logic.NEGATIVE), ("n2", logic.NEGATIVE), ("p1", logic.POSITIVE), ("p2", logic.POSITIVE))
    averages = dict(zip(["n1", "n2", "p1", "p2"], order))
    kept = {s: v["when"] for s, v in fanout.keep(st, averages).items()}
    n_slow = "n2" if order[1] > order[0] else "n1"
    p_slow = "p1" if order[2] > order[3] else "p2"
    assert kept == {logic.NEGATIVE: n_slow, logic.POSITIVE: p_slow}


def test_binate_pin_keeps_both_states():
    st = states(("!A0&A1", logic.NEGATIVE), ("A0&!A1", logic.POSITIVE))
    for averages in ({"!A0&A1": 0.05, "A0&!A1": 0.07}, {"!A0&A1": 0.07, "A0&!A1": 0.05}):
        kept = fanout.keep(st, averages)
        assert {s: v["when"] for s, v in kept.items()} == {logic.NEGATIVE: "!A0&A1", logic.POSITIVE: "A0&!A1"}


def test_keep_without_an_average_fails():
    with pytest.raises(fanout.FanoutError, match="A1&!S"):
        fanout.keep(states(("!A1&!S", logic.NEGATIVE), ("A1&!S", logic.NEGATIVE)), {"!A1&!S": 0.05})


def state_rows(kept=("1", "0", "1")):
    return [dict(cell="mux2i_1", pin="S", timing_sense=logic.NEGATIVE, state="!A0&A1", kind="extracted",
                 fanout=4, figure="tavg", value="0.3", unit="ns", kept=kept[0]),
            dict(cell="mux2i_1", pin="A0", timing_sense=logic.NEGATIVE, state="!A1&!S", kind="extracted",
                 fanout=4, figure="tavg", value="0.1", unit="ns", kept=kept[1]),
            dict(cell="mux2i_1", pin="A0", timing_sense=logic.NEGATIVE, state="A1&!S", kind="extracted",
                 fanout=4, figure="tavg", value="0.2", unit="ns", kept=kept[2]),
            dict(cell="mux2i_1", pin="S", timing_sense=logic.POSITIVE, state="A0&!A1", kind="extracted",
                 fanout=4, figure="tavg", value="0.2", unit="ns", kept="1")]


def test_states_reader(tmp_path):
    path = write(tmp_path / "fanout_states.csv", state_rows(), fanout.STATE_FIELDS)
    got = fanout.read_states(path)
    assert sorted(got[("mux2i_1", "A0")]) == [(logic.NEGATIVE, "!A1&!S", 0.1, False),
                                              (logic.NEGATIVE, "A1&!S", 0.2, True)]
    for kept in (("1", "1", "1"), ("1", "0", "0")):
        fails(write(path, state_rows(kept), fanout.STATE_FIELDS), fanout.read_states,
              r"mux2i_1.A0 \(negative_unate\): [02] side states kept")
    bad = state_rows()
    bad[1]["value"] = "x"
    fails(write(path, bad, fanout.STATE_FIELDS), fanout.read_states, "garbled row")
    path.write_text(path.read_text().replace(",kept", ""))
    fails(path, fanout.read_states, "header")
    fails(tmp_path / "none.csv", fanout.read_states, "not found")


def test_ci_kinds():
    cfg = config.load()
    full = fanout.ci_pins(cfg)
    kinds_of = fanout.plan(cfg, ["mux2i_1"], lambda cell: ["A0", "A1", "S"], full)
    assert kinds_of("mux2i_1", "S") == cfg["fanout"]["kinds"]
    assert kinds_of("mux2i_1", "A0") == ["extracted"]
    assert fanout.plan(cfg, ["mux2i_1"], lambda cell: ["A0", "A1", "S"])("mux2i_1", "A0") == cfg["fanout"]["kinds"]
    with pytest.raises(fanout.FanoutError, match=re.escape(cfg["_path"]) + ".*names no pin of nor3_1"):
        fanout.plan(cfg, ["nor3_1"], lambda cell: ["A", "B", "C"], full)
    with pytest.raises(fanout.FanoutError, match=re.escape(cfg["_path"]) + ".*mux2i_1 has no input pin S"):
        fanout.plan(cfg, ["mux2i_1"], lambda cell: ["A0", "A1"], full)
    with pytest.raises(fanout.FanoutError, match=re.escape(cfg["_path"]) + r".*\[ci\] fanout_pins"):
        fanout.ci_pins(dict(cfg, ci={"cells": ["inv_2"]}))


def report_build(tmp_path, figures, tried):
    build = tmp_path / "build"
    (build / "data").mkdir(parents=True)
    (build / "kit").mkdir()
    (build / "kit" / "tt.json").symlink_to(need(config.BUILD / "kit" / "tt.json", "kit"))
    write(build / "data" / "fanout.csv", figures)
    write(build / "data" / "fanout_states.csv", tried, fanout.STATE_FIELDS)
    return build


def report(tmp_path, build, cells):
    cfg = config.load()
    cfg = dict(cfg, fanout=dict(cfg["fanout"], fanouts=[1, 2, 3, 4]))
    out = tables.run(cfg, config.corner(cfg, "tt"), cells, build=build, out=tmp_path / "fanout.md", ci=True)
    return out.read_text()


def sample_figures():
    kinds = ("extracted", "plain", "devices")
    n = (1, 2, 3, 4)
    return (rows("mux2i_1", "S", logic.NEGATIVE, "!A0&A1", kinds, n, 0.03)
            + rows("mux2i_1", "S", logic.POSITIVE, "A0&!A1", kinds, n, 0.02)
            + rows("mux2i_1", "A0", logic.NEGATIVE, "A1&!S", ("extracted",), n, 0.01))


def test_report_says_what_did_not_run(tmp_path):
    text = report(tmp_path, report_build(tmp_path, sample_figures(), state_rows()), ["inv_2", "mux2i_1"])
    not_run = next(line for line in text.splitlines() if line.startswith("Not run:"))
    assert "the cells inv_2, nand2_4, nor3_1, a22oi_1 and o21ai_2" in not_run
    assert "mux2i_1 pin A1 on any netlist" in not_run
    assert "mux2i_1 A0 on the plain and devices netlists" in not_run
    assert "## mux2i_1 S, negative_unate {!A0&A1}, extracted" in text
    assert "## mux2i_1 S, positive_unate {A0&!A1}, extracted" in text
    split = text[text.index("## Pre-layout"):]
    assert "| mux2i_1 | S | negative_unate |" in split and "| mux2i_1 | S | positive_unate |" in split
    assert "| mux2i_1 | A0 |" not in split
    assert "| mux2i_1 | A0 | negative_unate | {!A1&!S} | 100.0 | no |" in text


def test_report_without_a_full_pin_makes_no_split(tmp_path):
    figures = [r for r in sample_figures() if r["kind"] == "extracted"]
    text = report(tmp_path, report_build(tmp_path, figures, state_rows()), ["mux2i_1"])
    assert "No pin ran on all three netlist kinds" in text
    assert "mux2i_1 A0, S (negative_unate) and S (positive_unate) on the plain and devices netlists" in text


def test_report_refuses_states_that_disagree(tmp_path):
    tried = state_rows(("1", "1", "0"))
    build = report_build(tmp_path, sample_figures(), tried)
    with pytest.raises(fanout.FanoutError, match=re.escape(str(build / "data" / "fanout_states.csv"))
                       + r": mux2i_1.A0 \(negative_unate\) marks \['!A1&!S'\] kept"):
        report(tmp_path, build, ["mux2i_1"])


def test_deck_reads_the_given_build(tmp_path):
    """A deck of another build folder includes that folder's netlist and takes its ports."""
    cfg = config.load()
    corner = config.corner(cfg, "tt")
    hdr = common.header_si(kit.load(need(config.BUILD / "kit" / "tt.json", "kit"))["header"])
    netlist = tmp_path / "extracted" / "inv_2.spice"
    netlist.parent.mkdir()
    netlist.write_text(need(netlists.path("extracted", "inv_2"), "extract").read_text())
    state = {"when": "", "sense": logic.NEGATIVE, "state": {}}
    pin = fanout.Pin("inv_2", "A", "Y", [state], 1.2e-10, {}, ["extracted"])
    point = spice.Point({"slew": 1.2e-10, "tfall": 1e-9}, 2e-9, 1e-12)
    text = fanout.deck(cfg, corner, hdr, pin, state, "extracted", [1], [point], tmp_path)
    assert f".include {netlist}\n" in text
    with pytest.raises(netlists.NetlistError, match=re.escape(str(tmp_path / "netlists" / "plain"))):
        fanout.deck(cfg, corner, hdr, pin, state, "plain", [1], [point], tmp_path)
