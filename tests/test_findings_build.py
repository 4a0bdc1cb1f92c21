"""Only the CI sample cells are used, and plain and devices only on the pins of [ci] fanout_pins,
so these tests hold on the CI build as on the full one. Every run of the stage writes into a copy
of the build in tmp_path."""
import csv
import json
import shutil

import pytest

from calef import cli, config
from calef.benches import cin
from calef.findings import kit_tables, run
from conftest import need

BUILD = config.BUILD            # the real build, read by the hand calculations
REPORTS = config.ROOT / "reports"
REL = 1e-6


@pytest.fixture
def build(tmp_path, monkeypatch):
    """A copy of build/kit and build/data (the CI sample's NLDM runs, no findings.csv) in
    tmp_path/build, which config.BUILD points at for the test."""
    cfg = config.load()
    need(BUILD / "kit" / "tt.json", "kit")
    for name, stage in (("fanout.csv", "fanout"), ("cin.csv", "cin"), ("fit.csv", "fit")):
        need(BUILD / "data" / name, stage)
    for cell in cfg["ci"]["cells"]:
        need(BUILD / "data" / "nldm" / f"{cell}.csv", "nldm")
    out = tmp_path / "build"
    shutil.copytree(BUILD / "kit", out / "kit")
    shutil.copytree(BUILD / "data", out / "data", ignore=shutil.ignore_patterns("nldm", "findings.csv"))
    (out / "data" / "nldm").mkdir()
    for cell in cfg["ci"]["cells"]:
        shutil.copy2(BUILD / "data" / "nldm" / f"{cell}.csv", out / "data" / "nldm")
    monkeypatch.setattr(config, "BUILD", out)
    return out


def stage(build, cells):
    cfg = config.load()
    return run.run(cfg, config.corner(cfg, "tt"), cells, build=build)


def fanout_rows():
    with open(need(BUILD / "data" / "fanout.csv", "fanout"), newline="") as f:
        return {(r["cell"], r["pin"], r["kind"], int(r["fanout"]), r["figure"]): float(r["value"])
                for r in csv.DictReader(f)}


def findings_rows(path):
    with open(path, newline="") as f:
        return list(csv.DictReader(line for line in f if not line.startswith("#")))


def one(found, **key):
    mine = [f for f in found if all(getattr(f, k) == v for k, v in key.items())]
    assert len(mine) == 1, (key, mine)
    return mine[0]


# hand calculations on the build's own runs

def test_hand_kit_table_entry_of_inv_2(build):
    kit = json.loads(need(BUILD / "kit" / "tt.json", "kit").read_text())
    arc, = kit["cells"]["inv_2"]["timing"]
    shipped = arc["tables"]["cell_fall"]
    i = next(k for k, x in enumerate(shipped["index_1"]) if x == pytest.approx(1.5, rel=REL))
    j = next(k for k, x in enumerate(shipped["index_2"]) if x == pytest.approx(0.0005, rel=REL))
    t_kit = shipped["values"][i][j]
    # cell_fall of the negative_unate inverter: the input rises; inv_2 has the one side state ""
    with open(need(BUILD / "data" / "nldm" / "inv_2.csv", "nldm"), newline="") as f:
        runs = [float(r["value"]) for r in csv.DictReader(f)
                if (r["role"], r["input_edge"], r["output_edge"], r["figure"], r["kind"], r["state"])
                == ("grid", "rise", "fall", "delay", "extracted", "")
                and float(r["slew"]) == pytest.approx(1.5, rel=REL) and float(r["load"]) == pytest.approx(0.0005, rel=REL)]
    t_run, = runs
    with_slew = abs(t_run - t_kit) / max(0.05 * abs(t_kit), 0.002, 0.05 * 1.5)
    without = abs(t_run - t_kit) / max(0.05 * abs(t_kit), 0.002)
    assert with_slew < 1 < without

    result = stage(build, ["inv_2"])
    got = one(result.entries, kind="kit-table", cell="inv_2", edge="cell_fall", point="1.5 ns, 0.0005 pF")
    assert got.measured == pytest.approx(t_run, rel=REL)
    assert got.reference == pytest.approx(t_kit, rel=REL)
    assert got.rank == pytest.approx(with_slew, rel=REL)
    r = result.rule
    plain, = [f for f in kit_tables.entries(result.tables, kit_tables.Bound(r.pct, r.floor, 0.0))
              if (f.edge, f.point) == ("cell_fall", "1.5 ns, 0.0005 pF")]
    assert plain.rank == pytest.approx(without, rel=REL)
    # a swapped rise/fall table would show: cell_rise there is far from cell_fall, run and kit alike
    rise = one(result.entries, kind="kit-table", cell="inv_2", edge="cell_rise", point="1.5 ns, 0.0005 pF")
    assert abs(rise.measured - got.measured) > 0.1 * abs(got.measured)
    assert abs(rise.reference - got.reference) > 0.1 * abs(got.reference)


def test_hand_asymmetry_of_inv_2(build):
    t = fanout_rows()
    tphl, tplh = t[("inv_2", "A", "extracted", 4, "tphl")], t[("inv_2", "A", "extracted", 4, "tplh")]
    r = tphl / tplh
    rank, edge = max(r, 1 / r), "tphl" if r > 1 else "tplh"

    result = stage(build, ["inv_2"])
    got = one(result.findings, kind="asymmetry", cell="inv_2", pin="A", point="FO4, extracted")
    assert (got.edge, got.rank) == (edge, pytest.approx(rank, rel=REL))
    row, = [x for x in findings_rows(build / "data" / "findings.csv")
            if (x["kind"], x["cell"], x["pin"], x["point"]) == ("asymmetry", "inv_2", "A", "FO4, extracted")]
    assert row["edge"] == edge
    assert float(row["measured_ps"]) == pytest.approx(tphl * 1000, abs=1e-4)
    assert float(row["reference_ps"]) == pytest.approx(tplh * 1000, abs=1e-4)
    assert float(row["measured_ps"]) / float(row["reference_ps"]) == pytest.approx(r, rel=1e-5)
    assert float(row["rank"]) == pytest.approx(rank, abs=1e-4)


def test_hand_prelayout_split_of_a22oi_1_a1(build):
    t = fanout_rows()
    e, p, d = (t[("a22oi_1", "A1", kind, 4, "tphl")] for kind in ("extracted", "plain", "devices"))
    want = {"pre-layout": (e, p, 100 * (e - p) / p), "pre-layout-junction": (d, p, 100 * (d - p) / p),
            "pre-layout-wiring": (e, d, 100 * (e - d) / d)}

    result = stage(build, ["a22oi_1"])
    got = {kind: one(result.findings, kind=kind, cell="a22oi_1", pin="A1", edge="tphl", point="FO4")
           for kind in want}
    for kind, (measured, reference, pct) in want.items():
        f = got[kind]
        assert (f.measured, f.reference) == (pytest.approx(measured, rel=REL), pytest.approx(reference, rel=REL))
        assert f.delta_pct == pytest.approx(pct, rel=REL) and f.rank == pytest.approx(abs(pct), rel=REL)
    parts = got["pre-layout-junction"].delta + got["pre-layout-wiring"].delta
    assert parts * 1000 == pytest.approx(got["pre-layout"].delta * 1000, abs=1e-9)


def test_pin_capacitance_of_inv_2(build):
    own = cin.lookup(cin.read(need(BUILD / "data" / "cin.csv", "cin")), "inv_2", "A")
    pin = json.loads(need(BUILD / "kit" / "tt.json", "kit").read_text())["cells"]["inv_2"]["pins"]["A"]
    caps = {(c, p, fig): (mine, kit) for c, p, fig, mine, kit in stage(build, ["inv_2"]).capacitances}
    assert sorted(caps) == [("inv_2", "A", "fall_capacitance"), ("inv_2", "A", "rise_capacitance")]
    for fig in ("rise_capacitance", "fall_capacitance"):
        assert caps[("inv_2", "A", fig)] == (own[fig], pin[fig])


# the stage in the CI scope

def as_in_ci(build, cfg):
    """Keep of fanout.csv what the CI build holds: the sample, plain and devices on fanout_pins alone."""
    path = build / "data" / "fanout.csv"
    with open(path, newline="") as f:
        reader = csv.DictReader(f)
        fields, rows = reader.fieldnames, list(reader)
    pins = cfg["ci"]["fanout_pins"]
    with open(path, "w", newline="") as f:
        w = csv.DictWriter(f, fields, lineterminator="\n")
        w.writeheader()
        w.writerows(r for r in rows if r["cell"] in cfg["ci"]["cells"]
                    and (r["kind"] == "extracted" or r["pin"] == pins[r["cell"]]))


def mark(path):
    return path.stat().st_mtime_ns if path.exists() else None


def test_stage_in_ci_scope(build, capsys):
    cfg = config.load()
    as_in_ci(build, cfg)
    before = {name: mark(REPORTS / name) for name in ("findings.md", "findings.png")}
    assert cli.main(["findings", "--cells", "ci"]) == 0
    err = capsys.readouterr().err
    sample, pins = cfg["ci"]["cells"], cfg["ci"]["fanout_pins"]
    kit = json.loads((build / "kit" / "tt.json").read_text())
    missing = [f"{c}: not in the scope" for c in cfg["cells"]["mission"] if c not in sample]
    missing += [f"{c}.{p}: not run on plain, devices" for c in sample
                for p, facts in sorted(kit["cells"][c]["pins"].items()) if facts["direction"] == "input" and p != pins[c]]
    assert "a22oi_1.A2: not run on plain, devices" in missing
    report = build / "reports" / "findings.md"
    assert report.is_file() and (build / "reports" / "findings.png").is_file()
    not_run, = [line for line in report.read_text().splitlines() if line.startswith("Not run:")]
    for line in missing:
        assert f"[findings] not run: {line}" in err
        assert line in not_run
    assert {name: mark(REPORTS / name) for name in before} == before

    rows = findings_rows(build / "data" / "findings.csv")
    assert {r["cell"] for r in rows} == set(sample)
    pre = [r for r in rows if r["kind"].startswith("pre-layout")]
    plain = [r for r in rows if r["kind"] == "asymmetry" and r["point"].endswith(", plain")]
    for kept in (pre, plain):
        assert {r["cell"] for r in kept} == set(sample)
        assert all(r["pin"].split("{")[0] == pins[r["cell"]] for r in kept)


# bad input through the stage

def garble_nldm(build):
    path = build / "data" / "nldm" / "inv_2.csv"
    with open(path, newline="") as f:
        reader = csv.DictReader(f)
        fields, rows = reader.fieldnames, list(reader)
    next(r for r in rows if r["role"] == "grid")["value"] = "abc"
    with open(path, "w", newline="") as f:
        w = csv.DictWriter(f, fields, lineterminator="\n")
        w.writeheader()
        w.writerows(rows)
    return [str(path)]


def drop_fit(build):
    (build / "data" / "fit.csv").unlink()
    return [str(build / "data" / "fit.csv")]


def edit_kit(build, change):
    path = build / "kit" / "tt.json"
    kit = json.loads(path.read_text())
    arc, = kit["cells"]["inv_2"]["timing"]
    change(arc["tables"])
    path.write_text(json.dumps(kit))
    return ["inv_2", "cell_fall"]


def drop_cell_fall(build):
    return edit_kit(build, lambda tables: tables.pop("cell_fall"))


def move_index_2(build):
    def change(tables):
        i2 = tables["cell_fall"]["index_2"]
        i2[i2.index(0.0005)] = 0.0006
    return edit_kit(build, change)


@pytest.mark.parametrize("spoil", [garble_nldm, drop_fit, drop_cell_fall, move_index_2])
def test_bad_input_fails_and_keeps_what_was_written(build, capsys, spoil):
    kept = build / "data" / "findings.csv"
    kept.write_text("written before\n")
    names = spoil(build)
    assert cli.main(["findings", "--cells", "inv_2"]) == 1
    err = capsys.readouterr().err
    assert "calef findings: error:" in err
    for name in names:
        assert name in err
    assert kept.read_text() == "written before\n"
