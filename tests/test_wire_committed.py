import csv
import re
import subprocess
import sys
import tomllib

import pytest

from calef import config, kit
from calef.wires import cells, committed, gates, geometry, render, table
from conftest import need

OTHER_SUM = "0" * 64


@pytest.fixture(scope="module")
def build():
    """What committed.check reads from the build: its rows, kit, drawn wires and the sample table,
    the committed reports/wires.csv where it holds every network of this build, else the build's
    own wires.csv."""
    cfg = config.load()
    fresh_path = need(config.BUILD / "data" / "wires.csv", "wires")
    fresh = table.read(fresh_path)
    sample = gates.COMMITTED
    if not sample.is_file() or not {r.network for r in fresh} <= {r.network for r in table.read(sample)}:
        sample = fresh_path
    drawn = geometry.read(need(config.BUILD / "data" / "wire_rc.csv", "wires"))
    return dict(cfg=cfg, corner=config.corner(cfg, "tt"), fresh=fresh, sample=sample,
                data=kit.load(need(config.BUILD / "kit" / "tt.json", "kit")),
                wires=[drawn[g] for g in geometry.geometries(cfg)])


def copy(build, path, change=lambda r: r, drop=lambda r: False, extra=()):
    """The sample table written again at `path`, each row (as text) through `change`, those that
    `drop` takes left out and `extra` rows added."""
    lines = build["sample"].read_text().splitlines(keepends=True)
    head = [l for l in lines if l.startswith("#")]
    rows = [r for r in csv.DictReader(l for l in lines if not l.startswith("#")) if not drop(table.parse(r))]
    with open(path, "w", newline="") as f:
        f.writelines(head)
        w = csv.DictWriter(f, fieldnames=table.FIELDS, lineterminator="\n")
        w.writeheader()
        w.writerows([change(dict(r)) for r in rows] + list(extra))
    return path


def check(build, path, fresh=None):
    return committed.check(build["cfg"], build["corner"], table.read(path), build["fresh"] if fresh is None else fresh,
                           build["data"], build["wires"], config.BUILD, path)


def judged(build, path):
    return gates.judged(build["cfg"], build["corner"], config.BUILD, path)[0]


def bound(name):
    with open(config.ROOT / "signoff" / "calef.wires.toml", "rb") as f:
        return {s["figure"]: s["max"] for s in tomllib.load(f)["spec"]}[f"wires.{name}"]


def sample_rows(build):
    return table.read(build["sample"])


def first_slews(build):
    return gates.first_slews(build["data"], build["cfg"]["cells"]["mission"])


def heaviest(build, cell="inv_2", edge="fall"):
    """The heaviest R_eq / ln 2 network of a cell and edge in the sample and its first-slew run."""
    figures = gates.driver_figures(sample_rows(build), build["cfg"]["wires"]["driver_min_wire_ff"], first_slews(build))
    [(heavy, run)] = [(h, r) for c, e, h, r, _ in figures if (c, e) == (cell, edge)]
    return heavy, run


def is_row(r, of):
    return table.parse(r).network + (r["method"],) == of.network + (of.method,)


# the sample as it stands

def test_sample_holds_to_its_rendering(build, tmp_path):
    path = copy(build, tmp_path / "wires.csv")
    assert check(build, path) == len({r.network for r in sample_rows(build)})


# a changed figure

@pytest.mark.parametrize("pct, passes", [(4.9, True), (6.0, False)])
def test_an_elmore_row_off_ngspice_moves_the_bench_figure(build, tmp_path, pct, passes):
    [ngspice] = [r for r in sample_rows(build) if r.source == table.STEP and r.method == table.NGSPICE
                 and r.wire == ("metal1", 0.14, 1000.0)]
    elmore = f"{ngspice.t50_ps * (1 + pct / 100):.7g}"
    path = copy(build, tmp_path / "wires.csv",
                lambda r: dict(r, t50_ps=elmore) if table.parse(r).network == ngspice.network
                and r["method"] == table.ELMORE else r)
    got = judged(build, path)["elmore_worst_error_pct"]
    assert (got.value <= bound("elmore_worst_error_pct")) == passes, got
    if not passes:
        assert got.value == pytest.approx(pct, rel=1e-4)
        assert got.what.endswith(f"({path})")


@pytest.mark.parametrize("pct", [26.0, -26.0])
def test_a_first_slew_run_moved_fails_the_driver_row(build, tmp_path, pct):
    # the R_eq / ln 2 delay stays; the run moves so that the delay is pct off it
    heavy, run = heaviest(build)
    moved = f"{heavy.t50_ps / (1 + pct / 100):.7g}"
    path = copy(build, tmp_path / "wires.csv", lambda r: dict(r, t50_ps=moved) if is_row(r, run) else r)
    got = judged(build, path)["driver_worst_error_pct"]
    assert got.value > bound("driver_worst_error_pct")
    assert got.value == pytest.approx(abs(pct), rel=1e-4)
    assert got.what.startswith("inv_2 fall, source r_eq_ln2") and got.what.endswith(f"({path})")


def test_a_middle_slew_run_moved_leaves_the_driver_row(build, tmp_path):
    heavy, run = heaviest(build)
    [middle] = [r for r in sample_rows(build) if r.source == table.CELL and r.cell == run.cell
                and r.edge == run.edge and r.wire == run.wire and r.slew_ps != run.slew_ps]
    moved = f"{heavy.t50_ps / 1.26:.7g}"
    before = judged(build, copy(build, tmp_path / "before.csv"))["driver_worst_error_pct"].value
    path = copy(build, tmp_path / "wires.csv", lambda r: dict(r, t50_ps=moved) if is_row(r, middle) else r)
    assert judged(build, path)["driver_worst_error_pct"].value == before


def test_the_bench_prints_the_worst_over_both_tables(build, tmp_path):
    heavy, run = heaviest(build)
    moved = f"{heavy.t50_ps / 1.26:.7g}"
    path = copy(build, tmp_path / "wires.csv", lambda r: dict(r, t50_ps=moved) if is_row(r, run) else r)
    done = subprocess.run([sys.executable, "-m", "calef.wires.gates", "--committed", str(path)], cwd=config.ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    got = dict(re.fullmatch(r"(\w+) = (\S+)", line).groups() for line in done.stdout.splitlines())
    assert sorted(got) == ["driver_worst_error_pct", "elmore_worst_error_pct", "solver_worst_ratio"]
    assert float(got["driver_worst_error_pct"]) == pytest.approx(26.0, rel=1e-3)
    assert float(got["driver_worst_error_pct"]) > bound("driver_worst_error_pct")


# a missing, extra or changed network

def test_a_missing_transistor_run_is_named(build, tmp_path):
    key = heaviest(build)[1].network
    path = copy(build, tmp_path / "wires.csv", drop=lambda r: r.network == key)
    with pytest.raises(committed.CommittedError, match=re.escape(f"{path}: no row of {render.name(key)}")):
        check(build, path)
    assert "input slew 10 ps" in render.name(key)


def test_a_missing_linear_network_is_named(build, tmp_path):
    heavy, _ = heaviest(build)
    path = copy(build, tmp_path / "wires.csv", drop=lambda r: r.network == heavy.network)
    with pytest.raises(committed.CommittedError, match=re.escape(f"{path}: no row of {render.name(heavy.network)}")):
        check(build, path)


def test_a_network_missing_one_method_fails_the_bench(build, tmp_path):
    heavy, _ = heaviest(build)
    path = copy(build, tmp_path / "wires.csv", drop=lambda r: r.network == heavy.network and r.method == table.NGSPICE)
    with pytest.raises(gates.GateError, match=re.escape(f"network {gates.describe(heavy)} lacks its solver or ngspice")):
        judged(build, path)


def test_an_extra_network_is_named(build, tmp_path):
    _, run = heaviest(build)
    extra = {k: (f"{v:g}" if isinstance(v, float) else v) for k, v in vars(run).items()}
    extra["slew_ps"] = "50"
    key = run.network[:4] + (50.0,)
    path = copy(build, tmp_path / "wires.csv", extra=[extra])
    with pytest.raises(committed.CommittedError, match=re.escape(
            f"{path}: a row of {render.name(key)}, which the full job does not build")):
        check(build, path)


def test_a_changed_checksum_is_named(build, tmp_path):
    heavy, _ = heaviest(build)
    path = copy(build, tmp_path / "wires.csv",
                lambda r: dict(r, checksum=OTHER_SUM) if table.parse(r).network == heavy.network else r)
    with pytest.raises(committed.CommittedError, match=re.escape(
            f"{path}: {render.name(heavy.network)}: the committed row's checksum differs from its network "
            f"rendered now")):
        check(build, path)


def test_a_fresh_checksum_unlike_the_committed_one_is_named(build, tmp_path):
    _, run = heaviest(build)
    path = copy(build, tmp_path / "wires.csv")
    fresh = [table.Row(**dict(vars(r), checksum=OTHER_SUM)) if r == run else r for r in build["fresh"]]
    with pytest.raises(committed.CommittedError, match=re.escape(
            f"{path}: {render.name(run.network)}: this build's checksum differs from the committed row's")):
        check(build, path, fresh)


# the ladder writer alone

LADDER = geometry.ladder_cards


def capacitors_first(wire, segments, near, far):
    cards = LADDER(wire, segments, near, far)
    return cards if wire is None else [c for c in cards if c.startswith("c")] + [c for c in cards if not c.startswith("c")]


def resistors_in_exponent_form(wire, segments, near, far):
    cards = LADDER(wire, segments, near, far)
    if wire is None:
        return cards
    return [f"{c.rsplit(' ', 1)[0]} {float(c.rsplit(' ', 1)[1]):.9e}" if c.startswith("r") else c for c in cards]


def rendered(build):
    rows = sample_rows(build)
    drivers = {c: render.driver_of(build["data"], c, rows, build["sample"]) for c in build["cfg"]["cells"]["mission"]}
    specs = render.specs(build["wires"], drivers, cells.slews(build["data"], drivers))
    return render.checksums(build["cfg"], build["corner"], specs, build["data"], config.BUILD)


@pytest.mark.parametrize("variant", [capacitors_first, resistors_in_exponent_form])
def test_the_ladder_writer_alone_moves_every_wire_checksum(build, tmp_path, monkeypatch, variant):
    before = rendered(build)
    monkeypatch.setattr(geometry, "ladder_cards", variant)
    after = rendered(build)
    assert sorted(before) == sorted(after)
    with_wire = [k for k in before if k[2] != render.NO_WIRE]
    no_wire = [k for k in before if k[2] == render.NO_WIRE]
    assert with_wire and no_wire
    assert [render.name(k) for k in with_wire if before[k] == after[k]] == []
    assert [render.name(k) for k in no_wire if before[k] != after[k]] == []
    with pytest.raises(committed.CommittedError, match="the committed row's checksum differs from its network rendered now"):
        check(build, copy(build, tmp_path / "wires.csv"))


# the rows' own inputs against the rendering

@pytest.mark.parametrize("field, text, picked", [
    ("wire_c_ff", "500", lambda r: r.wire == ("metal2", 0.14, 50.0)),
    ("source_ohm", "99999", lambda r: r.cell == "inv_2" and r.edge == "fall" and r.source == table.R_EQ_LN2),
])
def test_a_committed_input_unlike_its_rendering_is_named(build, tmp_path, field, text, picked):
    # the checksum stands for the inputs, so a row that states others (a wire's capacitance that
    # would make it the driver check's heaviest, a source that is not R_eq / ln 2) must fail
    path = copy(build, tmp_path / "wires.csv", lambda r: dict(r, **{field: text}) if picked(table.parse(r)) else r)
    with pytest.raises(committed.CommittedError, match=re.escape(str(path))):
        check(build, path)
