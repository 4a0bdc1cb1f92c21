import shutil
import sys
from dataclasses import replace
from pathlib import Path

from .. import config, kit, netlists, spice
from ..benches import common, idsat
from ..liberty import merge
from ..wires import geometry
from . import lap, netlist, period, render, spef, table, window


def ring_pins(cfg, corner, cells, build):
    """(pin, slowest state) of each cell, the wires' ring pin."""
    return {c: (rp.pin, rp.when) for c, rp in idsat.ring_pins(cfg, corner, cells, build).items()}


def specs(cfg, data, pins, wires, ci=False):
    """Every ring of these cells by key; in CI only config [ci] rings."""
    samples = {s["cell"]: s for s in cfg["ci"]["rings"]} if ci else {}
    out = {}
    for cell, (pin, slowest) in pins.items():
        if ci and cell not in samples:
            continue
        for ring in netlist.rings_of(cfg, data, cell, pin, slowest, wires, samples.get(cell)):
            out[ring.key] = ring
    return out


def simulate(cfg, corner, hdr, ring, point, folder, build):
    """The ring's period and stage delays in ngspice; a ring short of its crossings runs again with
    its window doubled, at most window_doublings times, and then fails with its deck's path."""
    rc = cfg["rings"]
    count = rc["skip"] + rc["periods"] + 1
    names = [netlist.crossing(node, edge, k) for node in ("n0", "n1") for edge in (common.RISE, common.FALL)
             for k in range(1, count + 1)]
    last = netlist.crossing("n0", common.RISE, count)
    for attempt in range(cfg["sim"]["window_doublings"] + 1):
        sub = folder if attempt == 0 else folder / f"doubled{attempt}"
        log = spice.run(netlist.deck(cfg, corner, hdr, ring, point, build), sub)
        got = spice.parse(log, sub / "deck.sp", 1, names)[0]
        if got[last] is not None:
            break
        point = replace(point, stop=2 * point.stop)
    series = {(node, edge): [got[netlist.crossing(node, edge, k)] for k in range(1, count + 1)]
              for node in ("n0", "n1") for edge in (common.RISE, common.FALL)}
    return period.measure(series[("n0", common.RISE)], series[("n0", common.FALL)], series[("n1", common.RISE)],
                          series[("n1", common.FALL)], rc["skip"], rc["periods"], rc["spread_pct"],
                          sub / "deck.sp"), attempt


def timed(cfg, ring, liberty, folder, slew, label, time_s=1e-9):
    """One lap on one Liberty (`slew` and the lap in its time unit of time_s seconds), then its
    SDF read back by a fresh OpenSTA with no SPEF; the annotated lap must give the same period."""
    rc = cfg["rings"]
    spef_path = "lap.spef" if ring.wire is not None else ""
    sub = folder / label
    sub.mkdir(parents=True, exist_ok=True)
    for name in ("lap.v", "lap.spef"):
        if (folder / name).is_file():
            shutil.copy(folder / name, sub / name)
    got = lap.run(render.lap_env(cfg, ring, liberty, spef_path, (slew, slew), sdf_out="lap.sdf"), sub,
                  render.stage_pin(ring), render.end_pin(ring), rc["slew_settle_pct"], rc["slew_passes"])
    back = sub / "sdf"
    back.mkdir(exist_ok=True)
    shutil.copy(sub / "lap.v", back / "lap.v")
    env = render.lap_env(cfg, ring, liberty, "", (got.slew_rise, got.slew_fall), sdf_in=sub / "lap.sdf", passes=0)
    again = lap.run(env, back, render.stage_pin(ring), render.end_pin(ring), float("inf"), 0)
    if abs(again.period - got.period) * time_s > rc["sdf_tolerance_ns"] * 1e-9:
        raise lap.LapError(f"{back / 'lap.log'}: the lap annotated by its SDF gives a period of {again.period:.6f}, "
                           f"its own {got.period:.6f} (library time units)")
    return got


def one(cfg, corner, hdr, data, facts, ring, digests, folder, build, libs):
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "lap.v").write_text(netlist.verilog(cfg, ring))
    if ring.wire is not None:
        (folder / "lap.spef").write_text(spef.text(cfg, ring))
    slew = render.first_slew(data, ring.cell)
    sta = timed(cfg, ring, libs["project"], folder, slew, "calef", hdr["time_s"])
    view_lap = timed(cfg, ring, libs["views"][ring.state_key], folder, slew, "view", hdr["time_s"])
    kit_lap = timed(cfg, ring, libs["kit"], folder, slew, "kit", hdr["time_s"])
    full = config.full_name(cfg, ring.cell)
    point = window.first_point(cfg, facts[full], hdr, ring, libs["project"])
    measured, doublings = simulate(cfg, corner, hdr, ring, point, folder / "ngspice", build)
    checksum = render.checksum(cfg, corner, hdr, data, facts, ring, digests, build)
    return table.row(ring, sta, view_lap, measured, kit_lap, hdr["time_s"], checksum), doublings


def write_views(cfg, corner, build, rings, views):
    """Each state view's text (state_views' answer) written once before the laps run;
    {state key: path}."""
    out = {}
    for key, text in views.items():
        ring = next(r for r in rings if r.state_key == key)
        out[key] = merge.write_text(render.view_path(cfg, corner, build, ring), text).resolve()
    return out


def run(cfg, corner, cells, workers=None, build=config.BUILD, ci=False):
    build = Path(build)
    data = kit.load(build / "kit" / f"{corner['name']}.json")
    hdr = render.header(data)
    drawn = geometry.read(build / "data" / "wire_rc.csv")
    wires = netlist.wires_of(cfg, drawn)
    pins = ring_pins(cfg, corner, cells, build)
    rings = specs(cfg, data, pins, wires, ci=ci)
    if not rings:
        raise netlist.RingError(f"no ring in the scope {', '.join(cells)}")
    views = render.state_views(cfg, corner, build, rings.values())
    libs = {"project": render.project_liberty(cfg, corner, build).resolve(),
            "kit": render.kit_liberty(cfg, corner),
            "views": write_views(cfg, corner, build, rings.values(), views)}
    digests = render.digests(cfg, corner, build, views)
    facts = render.facts_of(cfg, corner, sorted({r.cell for r in rings.values()}), build)
    folder = build / "runs" / "rings"
    jobs = [(r.name, lambda r=r: one(cfg, corner, hdr, data, facts, r, digests, folder / r.name, build, libs))
            for r in rings.values()]
    n_tr = max(netlists.transistors(netlists.read("extracted", r.cell, build)) * r.stages * (r.fanout + 1)
               for r in rings.values())
    got = common.pool(jobs, spice.workers(workers, n_tr, cfg), "rings")
    again = sorted(name for name, (_, d) in got.items() if d)
    print(f"[rings] {len(again)} of {len(got)} rings ran again with a doubled window"
          + (f": {', '.join(again)}" if again else ""), file=sys.stderr)
    rows = [got[r.name][0] for r in rings.values()]
    table.write(build / "data" / "rings.csv", rows,
                first_line="each ring's period by OpenSTA's lap and by ngspice (python -m calef rings)")
    return rows, rings, not_run(cfg, cells, specs(cfg, data, pins, wires), rings)


def not_run(cfg, cells, every, built):
    """The mission cells outside the scope, and the rings of the scope's cells left out of it."""
    out = [f"{c} (outside the scope)" for c in cfg["cells"]["mission"] if c not in cells]
    left = [r for k, r in every.items() if k not in built]
    for cell in sorted({r.cell for r in left}):
        mine = [r for r in left if r.cell == cell]
        out.append(f"{cell}: {len(mine)} of {sum(1 for r in every.values() if r.cell == cell)} rings "
                   f"(outside config [ci] rings)")
    return out


def commit(path, out, run_name):
    """The full job's table, copied to the committed reports/rings.csv with its run named."""
    return common.commit_table(path, out, f"each ring's period by OpenSTA's lap and by ngspice, full job, "
                                          f"{run_name} (python -m calef rings); each row's checksum is of its "
                                          f"ring's rendered inputs")
