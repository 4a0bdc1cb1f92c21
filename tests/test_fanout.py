"""calef.benches.fanout: a second simulation of inv_2 at FO4, the reader, the side-state pick."""

import re
import string
from pathlib import Path

import pytest

from calef import config, netlists, spice
from calef.benches import fanout

HAND = Path(__file__).parent / "cases" / "inv2_fo4_hand.sp"


@pytest.mark.parametrize("kind", netlists.KINDS)
def test_hand_deck_matches_the_bench(tmp_path, kind):
    """The hand-written FO4 deck against the FO4 rows of the build, within 2 %, on each netlist
    kind: the pre-layout figure (extracted, plain, devices) rests on all three."""
    table = fanout.read(config.BUILD / "data" / "fanout.csv")  # fails, named, without the build
    cfg = config.load()
    deck = string.Template(HAND.read_text()).substitute(
        header=spice.model_header(cfg, config.corner(cfg, "tt")),
        netlist=netlists.path(kind, "inv_2"))
    log = spice.run(deck, tmp_path / "hand")
    figs = ["tplh", "tphl", "slew_out_rise", "slew_out_fall"]
    hand = spice.parse(log, tmp_path / "hand" / "deck.sp", 1, figs)[0]
    for fig in figs:
        bench = table.get("inv_2", "A", kind, 4, fig)
        assert hand[fig] * 1e9 == pytest.approx(bench, rel=0.02), fig
    # a swap of the edges would show: each pair differs by far more than the tolerance
    assert abs(hand["tplh"] / hand["tphl"] - 1) > 0.05
    assert abs(hand["slew_out_rise"] / hand["slew_out_fall"] - 1) > 0.05


def rows():
    return [dict(cell="inv_2", pin="A", state="", kind="extracted", fanout=n, figure=f,
                 value=0.01 * n, unit=fanout.unit(f)) for n in (1, 2) for f in fanout.FIGURES]


def test_reader_names_the_file(tmp_path):
    path = tmp_path / "fanout.csv"
    fanout.write(path, rows(), ["inv_2"], fanout.FIELDS)
    assert fanout.read(path).get("inv_2", "A", "extracted", 2, "tphl") == 0.02
    lines = path.read_text().splitlines()
    for bad in (lines[:5] + lines[6:],                                    # a row missing
                lines[:5] + [lines[5].replace(",0.01,", ",0.0x1,")] + lines[6:]):  # a value garbled
        path.write_text("\n".join(bad) + "\n")
        with pytest.raises(fanout.FanoutError, match=re.escape(str(path))):
            fanout.read(path)


def test_slowest_state_is_kept_in_either_order():
    assert fanout.slowest({"A0&!A1": 0.05, "!A0&A1": 0.07}) == "!A0&A1"
    assert fanout.slowest({"!A0&A1": 0.07, "A0&!A1": 0.05}) == "!A0&A1"
    assert fanout.slowest({"!A0&A1": 0.05, "A0&!A1": 0.07}) == "A0&!A1"
