import os
import shutil
from pathlib import Path

from .. import config, kit
from ..benches import common, fanout
from . import bench as bench_mod
from . import render, sta, table

# the cell's own figure of each output edge in fanout.csv
CELL_FIGURE = {common.RISE: "tplh", common.FALL: "tphl"}


def benches(cfg, data, kept, cells, build):
    """The deck of every kept state of the cells' pins; `kept` gives (cell, pin) -> [(timing_sense,
    side state)]. A pin of a cell with no kept state fails."""
    out = {}
    for cell in cells:
        _, inputs, _ = bench_mod.states_of(data, cfg, cell, build)
        for pin in inputs:
            states = kept(cell, pin)
            if not states:
                raise bench_mod.PathError(f"{cell}.{pin}: no fan-out bench kept; run the fanout stage on {cell}")
            for sense, when in states:
                b = bench_mod.bench_of(cfg, data, cell, pin, sense, when, build)
                out[b.key] = b
    return out


def kept_of(fan):
    """(cell, pin) -> [(timing_sense, side state)] of the extracted benches in a read fanout.csv."""
    def kept(cell, pin):
        if pin not in fan.pins(cell):
            return []
        return [(s, w) for s, w in fan.kept(cell, pin) if "extracted" in fan.kinds(cell, pin, s)]
    return kept


def spice_figures(fan, bench, n, edge, time_s):
    """ngspice's path and the cell's own delay (s) of a bench and edge, from fanout.csv."""
    got = [fan.get(bench.cell, bench.pin, "extracted", n, f, state=bench.when)
           for f in (f"path_{edge}", CELL_FIGURE[edge])]
    return tuple(v * time_s for v in got)


def one(cfg, corner, data, fan, bench, libs, digests, folder, build):
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "paths.v").write_text(bench_mod.verilog(cfg, bench))
    slew = render.slew(data, bench)
    timed = {}
    for label in ("project", "kit"):
        sub = folder / label
        sub.mkdir()
        shutil.copy(folder / "paths.v", sub / "paths.v")
        timed[label] = sta.run(bench, libs[label], slew, sub)
    stop_text = table.window_text(bench_mod.first_stop(cfg, corner, data, bench, build))
    checksum = render.checksum(cfg, corner, data, bench, stop_text, digests, build)
    time_s = common.header_si(data["header"])["time_s"]
    rows = []
    for key, t in sorted(timed["project"].items()):
        path, cell = spice_figures(fan, bench, t.fanout, t.edge, time_s)
        rows.append(table.row(bench, t, timed["kit"][key], path, cell, stop_text, time_s, checksum))
    return rows


def run(cfg, corner, cells, workers=None, build=config.BUILD):
    """Every extracted fan-out bench of the cells timed in OpenSTA on the project and kit Liberty,
    beside ngspice's path delays of the fan-out stage; the rows and the benches by key."""
    build = Path(build)
    data = kit.load(build / "kit" / f"{corner['name']}.json")
    fan = fanout.read(build / "data" / "fanout.csv", cfg["fanout"]["fanouts"])
    missing = [c for c in cells if c not in fan.cells()]
    if missing:
        raise bench_mod.PathError(f"{fan.path}: no rows of {', '.join(missing)}; run the fanout stage on them")
    decks = benches(cfg, data, kept_of(fan), cells, build)
    libs = render.libraries(cfg, corner, build)
    digests = render.digests(cfg, corner, build)
    folder = build / "runs" / "paths"
    jobs = [(b.name, lambda b=b: one(cfg, corner, data, fan, b, libs, digests, folder / b.name, build))
            for b in decks.values()]
    got = common.pool(jobs, workers or os.cpu_count() or 1, "paths")
    rows = [r for b in decks.values() for r in got[b.name]]
    table.write(build / "data" / "paths.csv", rows,
                first_line="each fan-out bench's path by OpenSTA and by ngspice (python -m calef paths)")
    return rows, decks, not_run(cfg, cells)


def not_run(cfg, cells):
    return [f"{c} (outside the scope)" for c in cfg["cells"]["mission"] if c not in cells]


def commit(path, out, run_name):
    """The full job's table, copied to the committed reports/paths.csv with its run named."""
    return common.commit_table(path, out, f"each fan-out bench's path by OpenSTA and by ngspice, full job, "
                                          f"{run_name} (python -m calef paths); each row's checksum is of its "
                                          f"deck's rendered inputs")
