import csv
import subprocess
import sys

import pytest

from calef import config, kit
from calef.paths import bench, committed, gates, render, table
from conftest import need

OTHER_SUM = "0" * 64


@pytest.fixture(scope="module")
def build():
    """What committed.check reads: the kit, this build's paths.csv and the committed reports/paths.csv."""
    cfg = config.load()
    return dict(cfg=cfg, corner=config.corner(cfg, "tt"), data=kit.load(need(config.BUILD / "kit" / "tt.json", "kit")),
                fresh=table.read(need(config.BUILD / "data" / "paths.csv", "paths")),
                sample=need(gates.COMMITTED, "paths (the full job's reports/paths.csv)"))


def copy(build, path, change=lambda r: r, drop=lambda r: False, extra=()):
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
    return committed.check(build["cfg"], build["corner"], table.read(path),
                           build["fresh"] if fresh is None else fresh, build["data"], config.BUILD, path)


def test_the_committed_table_holds_every_deck_rendered_now(build, tmp_path):
    rows = table.read(build["sample"])
    assert check(build, copy(build, tmp_path / "paths.csv")) == len({r.deck for r in rows}) > 0


def test_a_missing_row_is_named(build, tmp_path):
    gone = table.read(build["sample"])[-1]
    path = copy(build, tmp_path / "paths.csv", drop=lambda r: r.key == gone.key)
    with pytest.raises(committed.CommittedError, match=f"{gone.cell}.{gone.pin} .*no row of FO{gone.fanout} {gone.edge}"):
        check(build, path)


def test_a_missing_deck_is_named(build, tmp_path):
    gone = table.read(build["sample"])[0]
    path = copy(build, tmp_path / "paths.csv", drop=lambda r: r.deck == gone.deck)
    with pytest.raises(committed.CommittedError, match=f"{gone.cell}.{gone.pin}"):
        check(build, path, fresh=[])


def test_a_row_the_deck_does_not_bench_is_named(build, tmp_path):
    first = table.read(build["sample"])[0]
    lines = [l for l in build["sample"].read_text().splitlines() if not l.startswith("#")]
    row = next(csv.DictReader(lines))
    path = copy(build, tmp_path / "paths.csv", extra=[dict(row, fanout="9")])
    with pytest.raises(committed.CommittedError, match=f"{first.cell}.{first.pin} .*FO9"):
        check(build, path)


def test_a_changed_checksum_is_named(build, tmp_path):
    first = table.read(build["sample"])[0]
    path = copy(build, tmp_path / "paths.csv",
                change=lambda r: dict(r, checksum=OTHER_SUM) if table.parse(r).deck == first.deck else r)
    with pytest.raises(committed.CommittedError, match="checksum differs"):
        check(build, path)


def test_a_changed_window_changes_the_rendering(build, tmp_path):
    first = table.read(build["sample"])[0]
    path = copy(build, tmp_path / "paths.csv",
                change=lambda r: dict(r, window_ns=f"{float(r['window_ns']) * 1.01:.10g}")
                if table.parse(r).deck == first.deck else r)
    with pytest.raises(committed.CommittedError, match="checksum differs from the deck rendered now"):
        check(build, path)


def test_one_deck_with_two_checksums_fails(build, tmp_path):
    first = table.read(build["sample"])[0]
    path = copy(build, tmp_path / "paths.csv",
                change=lambda r: dict(r, checksum=OTHER_SUM) if table.parse(r).key == first.key else r)
    with pytest.raises(committed.CommittedError, match="2 checksums"):
        check(build, path)


def test_a_fresh_row_the_table_lacks_is_named(build, tmp_path):
    fresh = build["fresh"][0]
    path = copy(build, tmp_path / "paths.csv")
    stranger = table.Row(**dict(vars(fresh), state="nokit"))
    with pytest.raises(committed.CommittedError, match="which this build ran"):
        check(build, path, fresh=[stranger])


def test_a_fresh_checksum_that_differs_is_named(build, tmp_path):
    fresh = build["fresh"][0]
    path = copy(build, tmp_path / "paths.csv")
    with pytest.raises(committed.CommittedError, match="this build's checksum differs"):
        check(build, path, fresh=[table.Row(**dict(vars(fresh), checksum=OTHER_SUM))])


def test_the_fresh_rows_are_the_committed_rows_of_their_decks(build):
    held = {r.key: r for r in table.read(build["sample"])}
    assert build["fresh"] and all(held[r.key].checksum == r.checksum for r in build["fresh"])


def test_a_change_to_the_verilog_alone_changes_every_checksum(build, monkeypatch):
    cfg, corner, data = build["cfg"], build["corner"], build["data"]
    decks = committed.decks_of(table.read(build["sample"]), build["sample"])
    digests = render.digests(cfg, corner, config.BUILD)
    benches = {k: bench.bench_of(cfg, data, *k, config.BUILD) for k in decks}

    def sums():
        return {k: render.checksum(cfg, corner, data, b, decks[k][0], digests, config.BUILD) for k, b in benches.items()}
    before = sums()
    original = bench.verilog
    monkeypatch.setattr(bench, "verilog", lambda cfg, b, module="paths": original(cfg, b, module) + "\n")
    after = sums()
    assert all(before[k] == decks[k][1] for k in decks)
    assert all(before[k] != after[k] for k in decks)


def test_the_bench_prints_the_worst_path_over_both_tables(build):
    proc = subprocess.run([sys.executable, "-m", "calef.paths.gates"], cwd=config.ROOT, capture_output=True, text=True)
    assert proc.returncode == 0, proc.stderr
    value = float(proc.stdout.split("=")[1])
    rows = build["fresh"] + table.read(build["sample"])
    assert value == pytest.approx(max(abs(r.error_pct) for r in rows), abs=1e-3)


def test_the_bench_fails_on_a_missing_committed_table(tmp_path):
    proc = subprocess.run([sys.executable, "-m", "calef.paths.gates", "--committed", str(tmp_path / "paths.csv")],
                          cwd=config.ROOT, capture_output=True, text=True)
    assert proc.returncode == 1
    assert f"{tmp_path / 'paths.csv'}: not found" in proc.stderr
    assert "worst_path_error_pct" not in proc.stdout
