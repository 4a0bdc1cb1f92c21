"""The fit report, from a small fanout.csv written here: inv_2 A on extracted and plain, nand2_4 A
on extracted alone."""
import csv
import re

import pytest

from calef import config
from calef.benches import fanout
from calef.fit import logical_effort as le
from calef.fit import run as fit_run
from calef.report import fit, tables

CELLS = ["inv_2", "nand2_4"]
PNG = b"\x89PNG\r\n\x1a\n"


def delay(cell, edge, n):
    """ns; a slight bend so that no held-out error is zero"""
    slope, offset = {("inv_2", "tplh"): (0.020, 0.021), ("inv_2", "tphl"): (0.016, 0.012),
                     ("nand2_4", "tplh"): (0.024, 0.030), ("nand2_4", "tphl"): (0.020, 0.025)}[(cell, edge)]
    return slope * n + offset - 0.0002 * n * n


def write_table(path, bump):
    """fanout.csv with every figure at FO1 to FO8; nand2_4's delays at FO7 times `bump`."""
    pins = [("inv_2", "A", "", ["extracted", "plain"]), ("nand2_4", "A", "B", ["extracted"])]
    with open(path, "w", newline="") as f:
        w = csv.DictWriter(f, fanout.FIELDS, lineterminator="\n")
        w.writeheader()
        for cell, pin, state, kinds in pins:
            for kind in kinds:
                for n in range(1, 9):
                    scale = bump if (cell, n) == ("nand2_4", 7) else 1.0
                    t = {e: delay(cell, e, n) * scale for e in ("tplh", "tphl")}
                    values = dict(t, tavg=(t["tplh"] + t["tphl"]) / 2, load=0.005 * n, load_rise=0.005 * n,
                                  load_fall=0.005 * n, slew_in_rise=0.05, slew_in_fall=0.04,
                                  slew_out_rise=0.06, slew_out_fall=0.05, cin_charge_rise=0.005,
                                  cin_charge_fall=0.005, path_rise=t["tplh"] + 0.03, path_fall=t["tphl"] + 0.04)
                    for figure in fanout.FIGURES:
                        w.writerow(dict(cell=cell, pin=pin, timing_sense="negative_unate", state=state, kind=kind,
                                        fanout=n, figure=figure, value=f"{values[figure]:.7g}",
                                        unit=fanout.unit(figure)))
    return path


def report(tmp_path, bump=1.0, ci=False, out="reports"):
    cfg = config.load()
    s = fit_run.settings(cfg)
    table = fanout.read(write_table(tmp_path / "fanout.csv", bump), cfg["fanout"]["fanouts"])
    fits, skipped = fit_run.fit_table(cfg, table, CELLS)
    misses = le.misses(fits, s["miss_fanout"], s["miss_pct"])
    path = fit.run(cfg, config.corner(cfg, "tt"), table, fits, skipped, misses, tmp_path / out, ci=ci)
    return path.read_text(), fits, misses


def section(text, title):
    return text.split(f"## {title}\n", 1)[1].split("\n## ", 1)[0]


def test_sections_in_order_and_the_inverter_tau_as_fitted(tmp_path):
    text, fits, misses = report(tmp_path)
    heads = ["# Logical-effort fits", "## Inverter", "## Effort and parasitic delay",
             "## Errors at held-out fan-outs", "## Misses", "## Figures"]
    assert [text.index(h) for h in heads] == sorted(text.index(h) for h in heads)
    assert "Not fitted: nothing of the scope." in text
    assert misses == []
    assert "None: every extracted fit is within 5 % at FO7." in text

    rows = {tuple(c.strip() for c in line.split("|")[1:3]): [c.strip() for c in line.split("|")[3:-1]]
            for line in section(text, "Inverter").splitlines() if line.startswith("| rise") or
            line.startswith("| fall") or line.startswith("| average")}
    assert len(rows) == 6
    for f in fits:
        if f.cell == "inv_2":
            column = 2 * ["extracted", "plain", "devices"].index(f.kind)
            assert rows[(f.edge, f.method)][column] == f"{f.tau * 1000:.2f}"
    assert rows[("rise", "two-point")][4] == "not run"


def test_a_planted_miss_is_listed(tmp_path):
    text, fits, misses = report(tmp_path, bump=1.10)
    assert {f.name for f in misses} >= {"nand2_4.A.rise.two-point", "nand2_4.A.average.least-squares"}
    found = section(text, "Misses")
    for f in misses:
        assert f"| fit:{f.name} | {f.errors[7]:+.1f} % |" in found
    assert "None:" not in found


def test_ci_wording(tmp_path):
    text, _, _ = report(tmp_path, ci=True)
    assert "from the CI sample" in text
    assert "The committed reports/fit.md comes from the full job." in text
    assert "CI sample" not in report(tmp_path, out="full")[0]


def test_both_figures_are_png_and_repeat_byte_for_byte(tmp_path):
    report(tmp_path, out="a")
    report(tmp_path, out="b")
    for name in (fit.ERRORS_PNG, fit.LINES_PNG):
        first = (tmp_path / "a" / name).read_bytes()
        assert first.startswith(PNG)
        assert first == (tmp_path / "b" / name).read_bytes()


def test_no_inverter_fit_fails_naming_the_inverter(tmp_path):
    cfg = config.load()
    table = fanout.read(write_table(tmp_path / "fanout.csv", 1.0), cfg["fanout"]["fanouts"])
    fits, skipped = fit_run.fit_table(cfg, table, CELLS)
    others = [f for f in fits if f.cell != "inv_2"]
    with pytest.raises(fit.FitReportError, match=r"fanout\.csv: no fit of the inverter inv_2\.A"):
        fit.run(cfg, config.corner(cfg, "tt"), table, others, skipped, [], tmp_path / "reports")


def test_describe_names_the_commit_or_says_there_is_none(tmp_path, monkeypatch):
    assert re.fullmatch(r"[0-9a-f]{7,}(-dirty)?|v?\S+-\d+-g[0-9a-f]+(-dirty)?", tables.describe())
    monkeypatch.setattr(config, "ROOT", tmp_path)
    assert tables.describe() == "unknown (the sources are not a git checkout)"
