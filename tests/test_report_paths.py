import hashlib
import re

import pytest

from calef import config
from calef.benches import common
from calef.logic import NEGATIVE
from calef.paths import table
from calef.report import paths

PNG = b"\x89PNG\r\n\x1a\n"
PINS = {"inv_2": ("A", ""), "a22oi_1": ("A2", "A1&!B1&!B2")}


@pytest.fixture(scope="module")
def cfg():
    return config.load(config.DEFAULT)


def bench(cell, fanout, edge, error, kit=-2.0, share=1.0):
    """A row of paths.csv with an ngspice path of 1000 ps, of which the cell's share is 400 ps;
    `error`, `kit` and `share` are the STA errors (%) of the path, the kit path and the share."""
    pin, state = PINS[cell]
    spice, sta, kit_ps = 1000.0, 1000.0 * (1 + error / 100), 1000.0 * (1 + kit / 100)
    cell_spice, cell_sta = 400.0, 400.0 * (1 + share / 100)
    key = (cell, pin, state, fanout, edge)
    return dict(cell=cell, pin=pin, timing_sense=NEGATIVE, state=state, fanout=str(fanout), edge=edge,
                window_ns="4", ngspice_ps=f"{spice:.7g}", sta_ps=f"{sta:.7g}",
                error_pct=f"{table.error_pct(sta, spice):.4f}", ngspice_cell_ps=f"{cell_spice:.7g}",
                sta_cell_ps=f"{cell_sta:.7g}", cell_error_pct=f"{table.error_pct(cell_sta, cell_spice):.4f}",
                kit_ps=f"{kit_ps:.7g}", kit_error_pct=f"{table.error_pct(kit_ps, spice):.4f}",
                checksum=hashlib.sha256(repr(key).encode()).hexdigest())


def others(cfg, cells):
    return [c for c in cfg["cells"]["mission"] if c not in cells]


def write(tmp_path, rows, in_order=False):
    path = tmp_path / "paths.csv"
    if in_order:
        common.write_table(path, table.FIELDS, rows)
    else:
        table.write(path, rows)
    return path


def report(cfg, tmp_path, rows, in_order=False):
    path = write(tmp_path, rows, in_order)
    not_run = others(cfg, {r["cell"] for r in rows})
    md = paths.run(cfg, config.corner(cfg, "tt"), path, tmp_path / "out", not_run=not_run)
    return md.read_text()


def section(text, title):
    return text.split(f"## {title}\n", 1)[1].split("\n## ", 1)[0]


def table_rows(text):
    return [line for line in text.splitlines() if line.startswith("| ") and not line.startswith("| cell ")]


# FO1 rise: path -9 %, kit +1 %; FO8 fall: path +8 %, kit -6 %
FIGURES = [dict(error=-9.0, kit=1.0), dict(error=8.0, kit=-6.0)]


@pytest.mark.parametrize("values_swapped", [False, True])
@pytest.mark.parametrize("lines_swapped", [False, True])
def test_worst_named(cfg, tmp_path, values_swapped, lines_swapped):
    first, second = FIGURES[::-1] if values_swapped else FIGURES
    rows = [bench("inv_2", 1, "rise", **first), bench("inv_2", 8, "fall", **second)]
    text = report(cfg, tmp_path, rows[::-1] if lines_swapped else rows, in_order=True)
    own, kit = ("FO8, fall", "FO1, rise") if values_swapped else ("FO1, rise", "FO8, fall")
    gate = section(text, "Gate")
    assert f"The worst path error is -9.00 % on inv_2 A, no side pin, negative_unate, {own}." in gate
    assert "It is within the bound, so the gate passes." in gate
    assert f"kit's Liberty is -6.00 % on inv_2 A, no side pin, negative_unate, {kit}, within" in gate
    assert ("Not run: the mission cells nand2_4, nor3_1, a22oi_1, o21ai_2 and mux2i_1, outside the scope;"
            in text)


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("past, result", [(-0.01, "It is within the bound, so the gate passes."),
                                          (0.01, "It is past {limit:g} %, so the gate is missed.")])
def test_bound(cfg, tmp_path, sign, past, result):
    limit = paths.bound()
    error = sign * (limit + past)
    gate = section(report(cfg, tmp_path, [bench("inv_2", 4, "rise", error)]), "Gate")
    assert f"The worst path error is {error:+.2f} % on inv_2 A" in gate
    assert result.format(limit=limit) in gate


def test_worst_ten(cfg, tmp_path):
    # twelve benches; FO2 fall and FO5 rise tie at 5 % in size and keep the table's order
    errors = {(1, "rise"): 0.5, (1, "fall"): -7.0, (2, "rise"): 3.0, (2, "fall"): 5.0, (3, "rise"): -1.0,
              (3, "fall"): 9.5, (4, "rise"): -2.0, (4, "fall"): 6.0, (5, "rise"): -5.0, (5, "fall"): 1.5,
              (6, "rise"): 4.0, (6, "fall"): -8.0}
    text = section(report(cfg, tmp_path, [bench("inv_2", n, e, v) for (n, e), v in errors.items()]),
                   "Worst paths")
    assert text.startswith("\nThe 10 rows of the table by the size of the path error, largest first.")
    got = [tuple(cell.strip() for cell in line.split("|")[5:7]) + (line.split("|")[9].strip(),)
           for line in table_rows(text)]
    assert got == [("3", "fall", "+9.5"), ("6", "fall", "-8.0"), ("1", "fall", "-7.0"), ("4", "fall", "+6.0"),
                   ("2", "fall", "+5.0"), ("5", "rise", "-5.0"), ("6", "rise", "+4.0"), ("2", "rise", "+3.0"),
                   ("4", "rise", "-2.0"), ("5", "fall", "+1.5")]
    first = table_rows(text)[0]
    assert first == "| inv_2 | A | no side pin | negative_unate | 3 | fall | 1000.0 | 1095.0 | +9.5 | +1.0 | -2.0 |"


def test_cells(cfg, tmp_path):
    # inv_2 rise from FO1 to FO8: worst at FO7, least at FO3
    rise = [1.0, -1.0, -3.0, 0.0, 2.0, 4.0, 7.5, 6.0]
    rows = [bench("inv_2", n, "rise", v) for n, v in enumerate(rise, 1)]
    rows += [bench("inv_2", n, "fall", 0.5) for n in range(1, 9)]
    rows += [bench("a22oi_1", n, e, v) for n, e, v in ((1, "rise", -4.0), (1, "fall", 2.0), (4, "fall", -6.5))]
    text = section(report(cfg, tmp_path, rows), "Cells")
    assert table_rows(text) == [
        "| a22oi_1 | A2, {A1&!B1&!B2}, negative_unate, FO4, fall | -6.5 | FO1 to FO4 | +2.0 | -6.5 | -6.5 to +2.0 |",
        "| inv_2 | A, no side pin, negative_unate, FO7, rise | +7.5 | FO1 to FO8 | +1.0 | +6.0 | -3.0 to +7.5 |"]


def test_figure(cfg, tmp_path):
    rows = [bench(c, n, e, 1.0) for c in PINS for n in (1, 4) for e in ("rise", "fall")]
    text = report(cfg, tmp_path, rows)
    assert "![Path error against fan-out](paths.png)" in section(text, "Figure")
    assert (tmp_path / "out" / "paths.png").read_bytes().startswith(PNG)
    assert not list((tmp_path / "out").glob("*.tmp"))


def test_mission_cell_missing(cfg, tmp_path):
    path = write(tmp_path, [bench("inv_2", 1, "rise", 1.0)])
    not_run = [c for c in others(cfg, {"inv_2"}) if c != "nor3_1"]
    with pytest.raises(paths.PathsReportError, match=re.escape(f"{path}: no paths of nor3_1; run the paths stage")):
        paths.run(cfg, config.corner(cfg, "tt"), path, tmp_path / "out", not_run=not_run)


def test_not_run_with_rows(cfg, tmp_path):
    path = write(tmp_path, [bench("inv_2", 1, "rise", 1.0), bench("a22oi_1", 1, "rise", 1.0)])
    not_run = others(cfg, {"inv_2"})
    with pytest.raises(paths.PathsReportError,
                       match=re.escape(f"{path}: holds paths of a22oi_1, which this scope did not run")):
        paths.run(cfg, config.corner(cfg, "tt"), path, tmp_path / "out", not_run=not_run)


def test_missing_table(cfg, tmp_path):
    out = tmp_path / "out"
    out.mkdir()
    (out / "paths.md").write_text("old report\n")
    path = tmp_path / "paths.csv"
    with pytest.raises(table.TableError, match=re.escape(f"{path}: not found")):
        paths.run(cfg, config.corner(cfg, "tt"), path, out)
    assert (out / "paths.md").read_text() == "old report\n"


def test_garbled_table(cfg, tmp_path):
    path = write(tmp_path, [dict(bench("inv_2", 1, "rise", 1.0), sta_ps="10l0")])
    with pytest.raises(table.TableError, match=re.escape(f"{path}: line 2: garbled number")):
        paths.run(cfg, config.corner(cfg, "tt"), path, tmp_path / "out")


@pytest.mark.parametrize("spec, reason", [(None, "not found"), ('name = "timed_paths"\nmax = 10\nunit = "ps"\n',
                                                                  "[[spec]] timed_paths is not in %")])
def test_bad_spec(cfg, tmp_path, monkeypatch, spec, reason):
    part = tmp_path / "calef.paths.toml"
    if spec:
        part.write_text("[[spec]]\n" + spec)
    monkeypatch.setattr(paths, "SPEC", part)
    with pytest.raises(paths.PathsReportError, match=re.escape(f"{part}: {reason}")):
        report(cfg, tmp_path, [bench("inv_2", 1, "rise", 1.0)])


def test_missing_tool(cfg, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(paths.PathsReportError, match="sta \\(OpenSTA\\) not found on PATH"):
        report(cfg, tmp_path, [bench("inv_2", 1, "rise", 1.0)])
