import argparse
import sys
import time

from . import config


def cells_of(cfg, which):
    if which == "ci":
        return cfg["ci"]["cells"]
    if which == "built":
        return cfg["cells"]["built"]
    return which.split(",")


def stage_kit(cfg, corner, cells, args):
    from . import kit
    path = config.expand(cfg["kit"]["liberty"], lib_corner=corner["lib_corner"])
    kit.build(path, cfg["cells"]["mission"], config.BUILD / "kit" / f"{corner['name']}.json",
              prefix=cfg["kit"]["prefix"])


def stage_extract(cfg, corner, cells, args):
    from . import netlists
    for c in cells:
        a = netlists.extract(cfg, c)
        print(f"[extract] {c}: area {a:.4f} um^2", file=sys.stderr)


def stage_cin(cfg, corner, cells, args):
    from .benches import cin
    # every kind the fan-out benches load with; the Liberty reads the extracted record
    for kind in dict.fromkeys(["extracted"] + cfg["fanout"]["kinds"]):
        cin.run(cfg, corner, cells, args.jobs, kind=kind)


def stage_nldm(cfg, corner, cells, args):
    from .benches import nldm
    nldm.run(cfg, corner, cells, args.jobs)


def stage_fanout(cfg, corner, cells, args):
    from .benches import fanout
    # in ci, every pin of the sample on extracted and one pin a cell on the other kinds
    full_pins = fanout.ci_pins(cfg) if args.cells == "ci" else None
    fanout.run(cfg, corner, cells, args.jobs, full_pins=full_pins)


def stage_idsat(cfg, corner, cells, args):
    from .benches import idsat
    for r in idsat.run(cfg, corner, cells, args.jobs):
        print(f"[idsat] {r['cell']}.{r['pin']} {{{r['state']}}} {r['device']}: IDSAT {r['idsat_ma']} mA, "
              f"R_eq {r['r_eq_ohm']} ohm", file=sys.stderr)


def stage_wires(cfg, corner, cells, args):
    from . import kit
    from .report import tables
    from .report import wires as wires_report
    from .wires import gates, run, table
    rows, wires, drivers = run.run(cfg, corner, cells, args.jobs)
    not_run = run.not_run(cfg, cells)
    if not_run:
        print(f"[wires] not run: {', '.join(not_run)} (outside the scope {args.cells})", file=sys.stderr)
    path = config.BUILD / "data" / "wires.csv"
    print(f"[wires] {len(wires)} wires, ring pins {', '.join(f'{c}.{d.ring.pin}' for c, d in drivers.items())}; "
          f"{len(rows)} delays in {path}", file=sys.stderr)
    # the committed report and table come from the full job alone; any other scope writes into the build
    full = args.cells == "built"
    out = config.ROOT / "reports" if full else config.BUILD / "reports"
    if full:
        committed = run.commit(path, config.ROOT / "reports" / "wires.csv",
                               f"run of {tables.stamp(path)}, sources at commit {tables.describe()}")
        print(f"[wires] {committed}", file=sys.stderr)
    print(f"[wires] {wires_report.run(cfg, corner, out, ci=args.cells == 'ci', not_run=not_run)}", file=sys.stderr)
    first = gates.first_slews(kit.load(config.BUILD / "kit" / f"{corner['name']}.json"), list(drivers))
    got = gates.figures(table.read(path), cfg["wires"]["driver_min_wire_ff"], first)
    for name, worst in got.items():
        print(f"[wires] {name} = {worst.value:.4g}: {worst.what}", file=sys.stderr)


def stage_rings(cfg, corner, cells, args):
    from .report import rings as rings_report
    from .report import tables
    from .rings import gates, run, table
    rows, rings, not_run = run.run(cfg, corner, cells, args.jobs, ci=args.cells == "ci")
    for line in not_run:
        print(f"[rings] not run: {line}", file=sys.stderr)
    path = config.BUILD / "data" / "rings.csv"
    print(f"[rings] {len(rings)} rings; {path}", file=sys.stderr)
    # the committed table and report come from the full job alone; any other scope writes into the build
    full = args.cells == "built"
    if full:
        out = run.commit(path, config.ROOT / "reports" / "rings.csv",
                         f"run of {tables.stamp(path)}, sources at commit {tables.describe()}")
        print(f"[rings] {out}", file=sys.stderr)
    outside = [c for c in cfg["cells"]["mission"] if c not in cells]
    folder = config.ROOT / "reports" if full else config.BUILD / "reports"
    print(f"[rings] {rings_report.run(cfg, corner, path, folder, ci=args.cells == 'ci', not_run=outside)}",
          file=sys.stderr)
    worst = gates.worst_lap((("this build", table.read(path)),))
    print(f"[rings] worst_lap_error_pct = {worst.value:.4g}: {worst.what}", file=sys.stderr)


def stage_paths(cfg, corner, cells, args):
    from .paths import gates, run, table
    from .report import paths as paths_report
    from .report import tables
    rows, decks, not_run = run.run(cfg, corner, cells, args.jobs)
    for line in not_run:
        print(f"[paths] not run: {line}", file=sys.stderr)
    path = config.BUILD / "data" / "paths.csv"
    print(f"[paths] {len(decks)} decks, {len(rows)} paths; {path}", file=sys.stderr)
    # the committed table and report come from the full job alone; any other scope writes into the build
    full = args.cells == "built"
    if full:
        out = run.commit(path, config.ROOT / "reports" / "paths.csv",
                         f"run of {tables.stamp(path)}, sources at commit {tables.describe()}")
        print(f"[paths] {out}", file=sys.stderr)
    outside = [c for c in cfg["cells"]["mission"] if c not in cells]
    folder = config.ROOT / "reports" if full else config.BUILD / "reports"
    print(f"[paths] {paths_report.run(cfg, corner, path, folder, ci=args.cells == 'ci', not_run=outside)}",
          file=sys.stderr)
    worst = gates.worst_path((("this build", table.read(path)),))
    print(f"[paths] worst_path_error_pct = {worst.value:.4g}: {worst.what}", file=sys.stderr)


def stage_liberty(cfg, corner, cells, args):
    from .liberty import writer
    for c in cells:
        print(f"[liberty] {writer.write_cell(cfg, corner, c)}", file=sys.stderr)


def stage_merge(cfg, corner, cells, args):
    from .liberty import merge
    # the CI sample is built afresh; every other mission cell comes from the committed files
    committed = config.ROOT / "liberty" / "cells" if args.cells == "ci" else None
    print(f"[merge] {merge.merge(cfg, corner, cells, committed=committed)}", file=sys.stderr)


def stage_fit(cfg, corner, cells, args):
    from . import kit
    from .fit import run
    from .report import fit as fit_report
    table, fits, skipped, misses = run.run(cfg, cells)
    facts = kit.load(config.BUILD / "kit" / f"{corner['name']}.json")
    not_run = run.not_run(cfg, table, cells, lambda cell: kit.inputs(facts, cell))
    for line in not_run + skipped:
        print(f"[fit] not fitted: {line}", file=sys.stderr)
    s = run.settings(cfg)
    for f in misses:
        key, reason = run.pending_row(f, s["miss_fanout"], s["miss_pct"])
        print(f"[fit] miss: {key} {reason}", file=sys.stderr)
    # the committed report comes from the full job alone; any other scope writes into the build
    full = args.cells == "built"
    out = config.ROOT / "reports" if full else config.BUILD / "reports"
    if full:
        from .report.tables import describe, stamp
        run.write(out / "fit.csv", fits, sorted(cfg["fanout"]["fanouts"]),
                  first_line=f"written by `python -m calef fit` from build/data/fanout.csv of the full job "
                             f"run of {stamp(table.path)}, sources at commit {describe()}")
    path = fit_report.run(cfg, corner, table, fits, not_run + skipped, misses, out, ci=args.cells == "ci")
    print(f"[fit] {len(fits)} fits, {len(misses)} misses; {path}", file=sys.stderr)


def stage_findings(cfg, corner, cells, args):
    from .findings import run
    from .report import findings as findings_report
    result = run.run(cfg, corner, cells)
    for line in result.not_run:
        print(f"[findings] not run: {line}", file=sys.stderr)
    # the committed report comes from the full job alone; any other scope writes into the build
    out = config.ROOT / "reports" if args.cells == "built" else config.BUILD / "reports"
    path = findings_report.run(cfg, corner, result, out, ci=args.cells == "ci")
    print(f"[findings] {len(result.findings)} findings; {path}", file=sys.stderr)


def stage_map(cfg, corner, cells, args):
    from . import mapping
    # the merged library of the corner holds every mission cell, whatever --cells says
    lines, path = mapping.run(cfg, corner)
    for line in lines:
        print(f"[map] {line}", file=sys.stderr)
    print(f"[map] {path}", file=sys.stderr)


def stage_report(cfg, corner, cells, args):
    from .benches import nldm as nldm_bench
    from .report import cin, nldm, tables
    tables.run(cfg, corner, cells, ci=args.cells == "ci")
    nldm.run(cfg, cells, nldm_bench.limits(cfg))
    cin.run(cfg, cells)


STAGES = {name[6:]: fn for name, fn in globals().items() if name.startswith("stage_")}


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m calef")
    ap.add_argument("stage", choices=sorted(STAGES))
    ap.add_argument("-j", "--jobs", type=int, default=None, help="workers (default: the cores)")
    ap.add_argument("--cells", default="built", help="'built', 'ci' or a comma list")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--config", default=str(config.DEFAULT))
    args = ap.parse_args(argv)
    t = time.time()
    try:
        cfg = config.load(args.config)
        corner = config.corner(cfg, args.corner)
        STAGES[args.stage](cfg, corner, cells_of(cfg, args.cells), args)
    except Exception as e:  # every stage error names its file and reason
        print(f"calef {args.stage}: error: {e}", file=sys.stderr)
        return 1
    print(f"[{args.stage}] done in {time.time() - t:.1f} s", file=sys.stderr)
    return 0
