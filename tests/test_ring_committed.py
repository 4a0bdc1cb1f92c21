import csv
import subprocess
import sys

import pytest

from calef import config, kit
from calef.benches import fanout
from calef.liberty import view
from calef.rings import committed, gates, netlist, render, run, table, window
from calef.wires import geometry
from conftest import need

OTHER_SUM = "0" * 64
# the ring and the FO1 fan-out bench have the same stage, load and shaping edge
SECOND_PCT = 3.0


@pytest.fixture(scope="module")
def build():
    """What committed.check reads: the kit, the drawn wires, this build's rings.csv and the
    committed reports/rings.csv."""
    cfg = config.load()
    return dict(cfg=cfg, corner=config.corner(cfg, "tt"), data=kit.load(need(config.BUILD / "kit" / "tt.json", "kit")),
                fresh=table.read(need(config.BUILD / "data" / "rings.csv", "rings")),
                sample=need(gates.COMMITTED, "rings (the full job's reports/rings.csv)"),
                wires=netlist.wires_of(cfg, geometry.read(need(config.BUILD / "data" / "wire_rc.csv", "wires"))))


def copy(build, path, change=lambda r: r, drop=lambda r: False):
    lines = build["sample"].read_text().splitlines(keepends=True)
    head = [l for l in lines if l.startswith("#")]
    rows = [r for r in csv.DictReader(l for l in lines if not l.startswith("#")) if not drop(table.parse(r))]
    with open(path, "w", newline="") as f:
        f.writelines(head)
        w = csv.DictWriter(f, fieldnames=table.FIELDS, lineterminator="\n")
        w.writeheader()
        w.writerows([change(dict(r)) for r in rows])
    return path


def check(build, path):
    return committed.check(build["cfg"], build["corner"], table.read(path), build["fresh"], build["data"],
                           build["wires"], config.BUILD, path)


def test_the_committed_table_holds_every_ring_rendered_now(build, tmp_path):
    n = check(build, copy(build, tmp_path / "rings.csv"))
    assert n == len(table.read(build["sample"])) > 0


def test_a_missing_row_is_named(build, tmp_path):
    gone = table.read(build["sample"])[-1]
    path = copy(build, tmp_path / "rings.csv", drop=lambda r: r.key == gone.key)
    with pytest.raises(committed.CommittedError, match=f"no row of the {gone.cell} ring on {gone.pin}"):
        check(build, path)


def test_a_changed_checksum_is_named(build, tmp_path):
    first = table.read(build["sample"])[0]
    path = copy(build, tmp_path / "rings.csv",
                change=lambda r: dict(r, checksum=OTHER_SUM) if table.parse(r).key == first.key else r)
    with pytest.raises(committed.CommittedError, match="checksum differs"):
        check(build, path)


def test_a_garbled_row_fails_naming_the_line(build, tmp_path):
    path = copy(build, tmp_path / "rings.csv")
    text = path.read_text().splitlines(keepends=True)
    text[-1] = text[-1].replace(",", ";", 3)
    path.write_text("".join(text))
    with pytest.raises(table.TableError, match=f"{path}: line {len(text)}"):
        table.read(path)


def every_ring(build):
    cfg = build["cfg"]
    return run.specs(cfg, build["data"], committed.pins_of(cfg, table.read(build["sample"]), build["sample"]),
                     build["wires"])


def checksums(build, specs):
    cfg, corner, data = build["cfg"], build["corner"], build["data"]
    digests = render.digests(cfg, corner, config.BUILD, render.state_views(cfg, corner, config.BUILD, specs.values()))
    facts = render.facts_of(cfg, corner, sorted({r.cell for r in specs.values()}), config.BUILD)
    hdr = render.header(data)
    return {k: render.checksum(cfg, corner, hdr, data, facts, r, digests, config.BUILD) for k, r in specs.items()}


def test_a_change_to_the_ladder_writer_alone_changes_every_ring_with_a_wire(build, monkeypatch):
    specs = every_ring(build)

    def sums():
        return checksums(build, specs)
    before = sums()
    original = geometry.ladder_cards

    def one_more_digit(wire, segments, near, far, tag=""):
        return [c + "0" if c.startswith("cw") else c for c in original(wire, segments, near, far, tag)]
    monkeypatch.setattr(geometry, "ladder_cards", one_more_digit)
    after = sums()
    assert all(r.wire is not None for r in specs.values())
    assert all(before[k] != after[k] for k in specs)


def test_a_change_to_the_state_view_alone_changes_the_rings_of_pins_with_several_groups(build, monkeypatch):
    # a view that keeps every group of the ring pin differs from the true view only where the pin
    # has a group a state, here a22oi_1 A2 and mux2i_1 S
    specs = every_ring(build)
    before = checksums(build, specs)
    original = view.reduced
    monkeypatch.setattr(view, "reduced", lambda lib, full, pin, when, where:
                        (lib, original(lib, full, pin, when, where)[1]))
    after = checksums(build, specs)
    changed = {r.cell for k, r in specs.items() if before[k] != after[k]}
    kept = {r.cell for k, r in specs.items() if before[k] == after[k]}
    assert changed == {"a22oi_1", "mux2i_1"}
    assert kept == {"inv_2", "nand2_4", "nor3_1", "o21ai_2"}


def test_the_bench_prints_the_worst_lap_over_both_tables(build):
    proc = subprocess.run([sys.executable, "-m", "calef.rings.gates"], cwd=config.ROOT, capture_output=True, text=True)
    assert proc.returncode == 0, proc.stderr
    value = float(proc.stdout.split("=")[1])
    rows = build["fresh"] + table.read(build["sample"])
    assert value == pytest.approx(max(max(abs(r.error_pct), abs(r.view_error_pct)) for r in rows), abs=1e-3)


@pytest.fixture(scope="module")
def bare_inv_2(build, tmp_path_factory):
    """The FO1 ring of five inv_2 with no wire, simulated once."""
    cfg, corner, data = build["cfg"], build["corner"], build["data"]
    ring = netlist.Ring("inv_2", "A", "Y", (), 5, 1, netlist.NO_WIRE, None)
    facts = render.facts_of(cfg, corner, ["inv_2"], config.BUILD)
    hdr = render.header(data)
    point = window.first_point(cfg, facts[config.full_name(cfg, "inv_2")], hdr, ring, "test")
    return run.simulate(cfg, corner, hdr, ring, point, tmp_path_factory.mktemp("ring"), config.BUILD)[0]


@pytest.mark.xfail(strict=True, reason="the bench's shaping stage is driven by a ramp of the grid's middle slew, so "
                                       "the cell under test sees 49 ps rise and 33 ps fall edges, slower than its own "
                                       "output edges (36 ps, 20 ps) that a ring stage sees; the ring's tPLH and tPHL "
                                       "are 10.7 % and 4.1 % shorter than the bench's")
def test_the_inv_2_ring_without_wires_against_its_fo1_bench(bare_inv_2):
    """A second simulation: the ring's period against five times tPLH + tPHL of the FO1 fan-out
    bench, whose stage drives the same load."""
    bench = fanout.read(need(config.BUILD / "data" / "fanout.csv", "fanout"))
    tplh = bench.get("inv_2", "A", "extracted", 1, "tplh") * 1e-9
    tphl = bench.get("inv_2", "A", "extracted", 1, "tphl") * 1e-9
    assert bare_inv_2.period == pytest.approx(5 * (tplh + tphl), rel=SECOND_PCT / 100)
    assert bare_inv_2.tplh == pytest.approx(tplh, rel=SECOND_PCT / 100)
    assert bare_inv_2.tphl == pytest.approx(tphl, rel=SECOND_PCT / 100)


def test_the_ring_period_is_n_stage_delays_of_each_edge(bare_inv_2):
    """By hand: an edge goes round an odd ring twice a period, once rising and once falling at
    each stage, so the period is N (tPLH + tPHL) of one stage; the two come from other crossings."""
    assert bare_inv_2.period == pytest.approx(5 * (bare_inv_2.tplh + bare_inv_2.tphl), rel=0.005)
    assert bare_inv_2.tplh > 1.2 * bare_inv_2.tphl
