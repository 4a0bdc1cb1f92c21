"""The rings report, from a small rings.csv written here with hand-set periods and stage delays."""
import hashlib
import re

import pytest

from calef import config
from calef.benches import common
from calef.report import rings
from calef.rings import table

PNG = b"\x89PNG\r\n\x1a\n"
PINS = {"inv_2": "A", "a22oi_1": "A2"}
WIDTH = {"close": 0.14, "wide": 1.0}


@pytest.fixture(scope="module")
def cfg():
    return config.load(config.DEFAULT)


def ring(cell, state, fanout, spice, sta, kit, stages=5, wire="close", arcs=(40.0, 30.0, 42.0, 30.0), view=None):
    """A row of rings.csv; `arcs` are ngspice tPLH and tPHL, then STA tPLH and tPHL (ps); the
    view's period is the STA period unless given."""
    tplh, tphl, sta_tplh, sta_tphl = arcs
    view = sta if view is None else view
    key = (cell, state, stages, fanout, wire)
    return dict(cell=cell, pin=PINS[cell], state=state, stages=str(stages), fanout=str(fanout), wire=wire,
                metal="metal1", width_um=f"{WIDTH[wire]:g}", length_um="200", sta_period_ps=f"{sta:.7g}",
                sta_freq_mhz=f"{1e6 / sta:.7g}", ngspice_period_ps=f"{spice:.7g}",
                ngspice_freq_mhz=f"{1e6 / spice:.7g}", error_pct=f"{table.error_pct(sta, spice):.4f}",
                view_period_ps=f"{view:.7g}", view_freq_mhz=f"{1e6 / view:.7g}",
                view_error_pct=f"{table.error_pct(view, spice):.4f}",
                ngspice_tplh_ps=f"{tplh:g}", ngspice_tphl_ps=f"{tphl:g}", sta_tplh_ps=f"{sta_tplh:g}",
                sta_tphl_ps=f"{sta_tphl:g}",
                worst_stage_error_pct=f"{table.worst_stage(sta_tplh, sta_tphl, tplh, tphl):.4f}",
                kit_period_ps=f"{kit:.7g}", kit_error_pct=f"{table.error_pct(kit, spice):.4f}",
                checksum=hashlib.sha256(repr(key).encode()).hexdigest())


def others(cfg, cells):
    return [c for c in cfg["cells"]["mission"] if c not in cells]


def report(cfg, tmp_path, rows, ci=False, in_order=False):
    """rings.md from `rows`, written sorted or, with in_order, in the order given."""
    path = tmp_path / "rings.csv"
    if in_order:
        common.write_table(path, table.FIELDS, rows)
    else:
        table.write(path, rows)
    cells = sorted({r["cell"] for r in rows})
    md = rings.run(cfg, config.corner(cfg, "tt"), path, tmp_path / "out", ci=ci, not_run=others(cfg, cells))
    return md.read_text()


def section(text, title):
    return text.split(f"## {title}\n", 1)[1].split("\n## ", 1)[0]


# FO1: lap +8 %, kit -6 %, tPHL 20 % slow; FO4: lap -3 %, kit +15 %, tPLH 10 % fast
FIGURES = [dict(spice=500.0, sta=540.0, kit=470.0, arcs=(40.0, 30.0, 42.0, 36.0)),
           dict(spice=1000.0, sta=970.0, kit=1150.0, arcs=(90.0, 80.0, 81.0, 82.0))]


@pytest.mark.parametrize("values_swapped", [False, True])
@pytest.mark.parametrize("lines_swapped", [False, True])
def test_worst_picks(cfg, tmp_path, values_swapped, lines_swapped):
    first, second = FIGURES[::-1] if values_swapped else FIGURES
    rows = [ring("inv_2", "", 1, **first), ring("inv_2", "", 4, **second)]
    text = report(cfg, tmp_path, rows[::-1] if lines_swapped else rows, in_order=True)
    own, kit = ("FO4", "FO1") if values_swapped else ("FO1", "FO4")
    gate = section(text, "Gate")
    assert f"project Liberty is +8.0 % on the inv_2 ring on A with no side pin, N = 5, {own}, close wire." in gate
    assert f"kit's Liberty is +15.0 % on the inv_2 ring on A with no side pin, N = 5, {kit}, close wire, past" in gate
    assert "The gate passes." in gate
    arcs = section(text, "Stage arcs")
    assert f"| inv_2 | A, N = 5, {own}, close wire | 40.0 | 42.0 | +5.0 | 30.0 | 36.0 | +20.0 |" in arcs
    assert "No cell has rings in more than one side state in this table." in text
    assert (tmp_path / "out" / "rings.png").read_bytes().startswith(PNG)


@pytest.mark.parametrize("past, result", [(0.0, "The gate passes."), (0.01, "The gate is missed")])
def test_bound(cfg, tmp_path, past, result):
    limit = rings.bound()
    rows = [ring("inv_2", "", 1, spice=1000.0, sta=1000.0 + 10 * (limit + past), kit=1000.0)]
    gate = section(report(cfg, tmp_path, rows), "Gate")
    assert f"{limit + past:+.1f} % on the inv_2 ring" in gate and result in gate


@pytest.mark.parametrize("least, largest", [("A1&!B1&B2", "A1&B1&!B2"), ("A1&B1&!B2", "A1&!B1&!B2")])
def test_spread_over_states(cfg, tmp_path, least, largest):
    # a22oi_1 A2 in three states at 600, 630 and 648 ps: least 600, largest 648, spread 48/600 = 8.00 %
    middle = ({"A1&!B1&!B2", "A1&!B1&B2", "A1&B1&!B2"} - {least, largest}).pop()
    periods = {least: 600.0, middle: 630.0, largest: 648.0}
    rows = [ring("a22oi_1", s, 1, spice=p, sta=p, kit=p) for s, p in periods.items()]
    rows += [ring("inv_2", "", 1, spice=500.0, sta=510.0, kit=490.0)]
    states = section(report(cfg, tmp_path, rows), "Side states")
    assert f"| a22oi_1 | A2 | 5 | 1 | close | 3 | 600.0 | {{{least}}} | 648.0 | {{{largest}}} | 8.00 |" in states
    assert "inv_2" not in states
    assert "The kit's lap gives one period over the side states of 0 of these 1 groups." in states


@pytest.mark.parametrize("swapped", [False, True])
def test_views_name_the_largest_departure_in_either_order(cfg, tmp_path, swapped):
    # a22oi_1 FO1: project 660 ps against the view's 600 ps, +10.00 %; FO4: 1030 against 1000, +3.00 %
    rows = [ring("a22oi_1", "A1&!B1&!B2", 1, spice=590.0, sta=660.0, kit=700.0, view=600.0),
            ring("a22oi_1", "A1&!B1&!B2", 4, spice=1010.0, sta=1030.0, kit=1100.0, view=1000.0),
            ring("inv_2", "", 1, spice=500.0, sta=510.0, kit=490.0)]
    text = report(cfg, tmp_path, rows[::-1] if swapped else rows, in_order=True)
    views = section(text, "State views")
    assert ("departs from the lap on the view in 2 of 3 rings, by +10.0 % at most, on the a22oi_1 ring on A2 "
            "{A1&!B1&!B2}, N = 5, FO1, close wire.") in views
    assert "The two laps give the same period in 1 ring, of the cell inv_2." in views
    assert "python -m calef.liberty.view --cell a22oi_1 --pin A1 --when 'A2&!B1&!B2'" in views
    assert "OpenSTA " in views and "passes on from the output the largest slew" in views
    periods = section(text, "Periods")
    assert "| 590.0 | 660.0 | +11.9 | 600.0 | +1.7 | +10.0 |" in periods
    assert "| 1010.0 | 1030.0 | +2.0 | 1000.0 | -1.0 | +3.0 |" in periods


@pytest.mark.parametrize("past, result", [(0.0, "The gate passes."), (0.01, "The gate is missed")])
def test_the_gate_takes_the_view_lap(cfg, tmp_path, past, result):
    limit = rings.bound()
    rows = [ring("a22oi_1", "A1&!B1&!B2", 1, spice=1000.0, sta=1000.0, kit=1000.0, view=1000.0 - 10 * (limit + past))]
    gate = section(report(cfg, tmp_path, rows), "Gate")
    assert f"The worst on the state views is {-(limit + past):+.1f} % on the a22oi_1 ring" in gate
    assert result in gate


def test_missing_table(cfg, tmp_path):
    out = tmp_path / "out"
    out.mkdir()
    (out / "rings.md").write_text("old report\n")
    path = tmp_path / "rings.csv"
    with pytest.raises(table.TableError, match=re.escape(f"{path}: not found")):
        rings.run(cfg, config.corner(cfg, "tt"), path, out)
    assert (out / "rings.md").read_text() == "old report\n"


def test_garbled_table(cfg, tmp_path):
    path = tmp_path / "rings.csv"
    table.write(path, [dict(ring("inv_2", "", 1, spice=500.0, sta=510.0, kit=490.0), sta_period_ps="5l0")])
    with pytest.raises(table.TableError, match=re.escape(f"{path}: line 2: garbled number")):
        rings.run(cfg, config.corner(cfg, "tt"), path, tmp_path / "out")


def test_ci_scope(cfg, tmp_path):
    text = report(cfg, tmp_path, [ring("inv_2", "", 1, spice=500.0, sta=510.0, kit=490.0)], ci=True)
    assert "The table holds the CI sample alone (config [ci] rings, `--cells ci`), of the cells inv_2." in text
    assert ("Not run: the mission cells nand2_4, nor3_1, a22oi_1, o21ai_2 and mux2i_1; stage counts, fan-outs "
            "and wire widths outside config [ci] rings;") in text


def test_missing_tool(cfg, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(rings.RingsReportError, match="sta \\(OpenSTA\\) not found on PATH"):
        report(cfg, tmp_path, [ring("inv_2", "", 1, spice=500.0, sta=510.0, kit=490.0)])
