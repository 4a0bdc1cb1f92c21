"""The shipped tables are judged on the extracted runs alone; plain and devices serve the
asymmetry and pre-layout findings. In CI the scope is the [ci] sample, whose fan-out benches ran
on plain and devices for one pin a cell, and what the scope lacks is listed as not run."""
from dataclasses import dataclass, field
from pathlib import Path

from .. import config, kit
from ..benches import cin, fanout, nldm
from ..fit import logical_effort as le
from ..fit import run as fit_run
from . import asymmetry, capacitance, grid, kit_tables, monotonic, prelayout, table
from .table import FindingsError


@dataclass
class Result:
    cells: list
    rule: kit_tables.Bound
    tables: list          # grid.KitTable
    entries: list         # every shipped entry, ranked by the rule
    findings: list
    shared: dict          # figure -> falls along slew that the runs share
    capacitances: list    # (cell, pin, figure, own pF, kit pF)
    fit_misses: list
    not_run: list
    fanouts: fanout.Table
    paths: dict = field(default_factory=dict)


def settings(cfg):
    f = cfg.get("findings")
    if not isinstance(f, dict) or not {"slew_pct", "worst", "example"} <= set(f):
        raise FindingsError(f"{cfg['_path']}: [findings] needs slew_pct, worst and example")
    if not {"cell", "table", "slew", "load"} <= set(f["example"]):
        raise FindingsError(f"{cfg['_path']}: [findings] example needs cell, table, slew and load")
    return f


def misses(cfg, path):
    fits = fit_run.read(path, sorted(cfg["fanout"]["fanouts"]))
    s = fit_run.settings(cfg)
    return le.misses(fits, s["miss_fanout"], s["miss_pct"])


def run(cfg, corner, cells, build=None):
    """Every finding of the cells; writes build/data/findings.csv."""
    build = Path(build or config.BUILD)
    s = settings(cfg)
    paths = {"kit": build / "kit" / f"{corner['name']}.json", "fanout": build / "data" / "fanout.csv",
             "cin": build / "data" / "cin.csv", "fit": build / "data" / "fit.csv",
             "findings": build / "data" / "findings.csv"}
    facts = kit.load(paths["kit"])
    rule = kit_tables.bound(nldm.limits(cfg), s["slew_pct"])
    tables = grid.load(cells, facts, paths["kit"], build)
    entries = table.order(kit_tables.entries(tables, rule))
    mono, shared = monotonic.scan(tables)

    fanouts = sorted(cfg["fanout"]["fanouts"])
    benches = fanout.read(paths["fanout"], fanouts)
    found = [e for e in entries if e.rank > 1] + mono
    found += asymmetry.scan(benches, cells, fanouts) + prelayout.scan(benches, cells, fanouts)

    caps = capacitance.compare(cells, facts, paths["kit"], cin.read(paths["cin"]), paths["cin"])
    fit_misses = [f for f in misses(cfg, paths["fit"]) if f.cell in cells]
    not_run = fit_run.not_run(cfg, benches, cells, lambda c: kit.inputs(facts, c))
    table.write(paths["findings"], found)
    return Result(cells, rule, tables, entries, found, shared, caps, fit_misses, not_run, benches, paths)
