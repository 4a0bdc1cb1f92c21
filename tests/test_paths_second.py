import re

import pytest

from calef import config, interp, kit, spice
from calef.benches import cin, common, fanout
from calef.paths import run, table
from conftest import need

CELL, PIN, FO = "inv_2", "A", 4
# OpenSTA prints 6 decimals of a ns
STA_NS = 2e-6
# the path's own bound: a factor of 2 or a swapped edge lies far past it
SHAPING_PCT = 10.0


@pytest.fixture(scope="module")
def inv2():
    cfg = config.load()
    data = kit.load(need(config.BUILD / "kit" / "tt.json", "kit"))
    lib = need(config.BUILD / "lib" / "calef_sky130hd_tt.lib")
    facts = kit.cell_facts(kit.read_liberty(lib), config.full_name(cfg, CELL), lib)
    rows = {(r.fanout, r.edge): r for r in table.read(need(config.BUILD / "data" / "paths.csv", "paths"))
            if (r.cell, r.pin) == (CELL, PIN)}
    fan = fanout.read(need(config.BUILD / "data" / "fanout.csv", "fanout"))
    return dict(facts=facts, rows=rows, fan=fan, ramp=cin.middle_slew(data["cells"][CELL]))


def lookup(facts, name, slew, load):
    [arc] = [a for a in facts["timing"] if a["related_pin"] == PIN]
    t = arc["tables"][name]
    return interp.bilinear(t["index_1"], t["index_2"], t["values"], slew, load)


def by_hand(facts, ramp, edge):
    """The path of a bench edge from the project Liberty: the shaping stage under the ramp into
    FO4 pins of the edge it drives, then the cell under the shaping stage's transition."""
    mid = common.other(edge)
    pin = facts["pins"][PIN]
    mid_load, end_load = FO * pin[f"{mid}_capacitance"], FO * pin[f"{edge}_capacitance"]
    shaping = lookup(facts, f"cell_{mid}", ramp, mid_load)
    slew = lookup(facts, f"{mid}_transition", ramp, mid_load)
    return shaping, shaping + lookup(facts, f"cell_{edge}", slew, end_load)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_sta_path_is_the_sum_of_the_two_stages_by_hand(inv2, edge):
    row = inv2["rows"][(FO, edge)]
    shaping, path = by_hand(inv2["facts"], inv2["ramp"], edge)
    assert row.sta_ps / 1000 == pytest.approx(path, abs=STA_NS)
    assert (row.sta_ps - row.sta_cell_ps) / 1000 == pytest.approx(shaping, abs=STA_NS)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_ngspice_path_less_the_cell_is_the_shaping_stage(inv2, edge):
    """The fan-out table's path less the cell's own delay of the same edge leaves the shaping
    stage, which the Liberty gives under the ramp it was characterised with."""
    fan, cell = inv2["fan"], run.CELL_FIGURE[edge]
    spice_path = fan.get(CELL, PIN, "extracted", FO, f"path_{edge}")
    spice_cell = fan.get(CELL, PIN, "extracted", FO, cell)
    shaping, _ = by_hand(inv2["facts"], inv2["ramp"], edge)
    assert spice_path - spice_cell == pytest.approx(shaping, rel=SHAPING_PCT / 100)
    row = inv2["rows"][(FO, edge)]
    assert row.ngspice_ps / 1000 == pytest.approx(spice_path, rel=1e-6)
    assert row.ngspice_cell_ps / 1000 == pytest.approx(spice_cell, rel=1e-6)


def test_the_two_edges_of_the_bench_differ_past_the_bound(inv2):
    """A swapped edge would show: the shaping stage's rise under the ramp is much slower than its fall."""
    rise, fall = (by_hand(inv2["facts"], inv2["ramp"], e)[0] for e in ("rise", "fall"))
    assert abs(rise / fall - 1) * 100 > 2 * SHAPING_PCT


def test_a_failed_path_measure_fails_the_deck_naming_it(tmp_path, monkeypatch):
    """The path's trigger set above VDD: the edges finish, the path measure never triggers, and
    the fan-out deck fails with its path rather than giving a zero."""
    cfg = config.load()
    corner = config.corner(cfg, "tt")
    data = kit.load(need(config.BUILD / "kit" / "tt.json", "kit"))
    hdr = common.header_si(data["header"])
    cins = cin.read(need(config.BUILD / "data" / "cin.csv", "cin"))
    p = next(q for q in fanout.pins_of(cfg, data, hdr, cins, CELL, lambda c, q: ["extracted"]) if q.pin == PIN)
    real = fanout.deck
    monkeypatch.setattr(fanout, "deck", lambda *a, **k: re.sub(r"(\.measure tran path_rise1 trig v\(a\) val=)\S+",
                                                               r"\g<1>2.5", real(*a, **k)))
    with pytest.raises(spice.RunError) as err:
        fanout.simulate(cfg, corner, hdr, p, p.states[0], "extracted", [1], tmp_path / "fo1",
                        fanout.own_tables(config.BUILD, CELL))
    assert str(tmp_path / "fo1" / "deck.sp") in str(err.value)
    assert "measure path_rise1 failed on a finished edge" in str(err.value)
