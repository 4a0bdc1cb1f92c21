"""The grid of an arc starts at the kit's own index of its table (an index is a fact, not a
table). Direct runs at the centre of each grid cell are set against the bilinear reading of the
grid; where one misses by more than refine_share of the arc bound (5 % or 2 ps, the larger), the
cell's two intervals are split and the new rows and columns are simulated. Each output edge of
each arc keeps its own index_1 and index_2. Grid points of the kit index take every side state;
added points and centres take the state slowest on the kit grid, and that choice is confirmed at
a fixed sample of centres.

A pin with several sensitising side states also gets one arc a state, with that state's `when`:
it starts on the default arc's final grid, keeps the runs that state already has there, and is
refined by its own centre runs in the same way, so where a state needs no more points it takes
the default's grid.
"""
import csv
import itertools
from collections import defaultdict
from pathlib import Path

from .. import config, interp, kit, logic, netlists, spice
from . import common

FIGURES = ("delay", "transition")


class NldmError(Exception):
    pass


class Arc:
    """One timing arc and input edge: the states that sensitise it and the grid it grows."""

    def __init__(self, cell, pin, related, sense, when, states, in_edge, idx1, idx2):
        self.cell, self.pin, self.related, self.sense, self.when = cell, pin, related, sense, when
        self.states, self.in_edge = states, in_edge
        self.out_edge = common.out_edge(in_edge, sense)
        self.idx1, self.idx2 = list(idx1), list(idx2)
        self.runs = {}        # (state when, slew s, load F) -> {"delay": s, "transition": s}
        self.checked = set()  # grid cells (x0, x1, y0, y1) whose centre was run
        self.slowest = None
        self.misses = []      # (what, figure, slew, load, table or slowest, run, error in bound units)

    @property
    def name(self):
        w = f"[{self.when}]" if self.when else ""
        return f"{self.cell}.{self.related}{w}.{self.in_edge}"

    def table(self, figure):
        """Per entry, the figure of the state that was slowest there."""
        by_point = {}
        for (w, s, c), r in self.runs.items():
            by_point.setdefault((s, c), {})[w] = r
        taken = {pt: runs[slowest_state(runs)] for pt, runs in by_point.items()}
        return [[taken[(x, y)][figure] for y in self.idx2] for x in self.idx1]


def slowest_state(runs):
    """The state of the largest delay among {state: {"delay": .., "transition": ..}}; its
    transition goes with it, so a table entry is one real edge. A tie goes to the first
    state in sorted order."""
    return max(sorted(runs), key=lambda w: runs[w]["delay"])


def read_nldm(path):
    """Grid rows of a cell's NLDM CSV -> {(pin, related, sense, when, input_edge): {figure: (i1, i2, v)}}."""
    path = Path(path)
    if not path.is_file():
        raise NldmError(f"{path}: not found; run the nldm stage")
    runs = defaultdict(lambda: defaultdict(dict))
    with open(path, newline="") as f:
        for r in csv.DictReader(f):
            if r["role"] != "grid":
                continue
            try:
                key = (r["pin"], r["related_pin"], r["timing_sense"], r["when"], r["input_edge"])
                point = (float(r["slew"]), float(r["load"]))
                runs[(key, point)][r["state"]][r["figure"]] = float(r["value"])
            except (KeyError, ValueError):
                raise NldmError(f"{path}: garbled row {r}") from None
    acc = defaultdict(dict)
    for (key, point), by_state in runs.items():
        if any(set(v) != set(FIGURES) for v in by_state.values()):
            raise NldmError(f"{path}: {key} at {point}: a state lacks its delay or transition")
        # per entry, the slowest side state, whose transition goes with its delay
        taken = by_state[slowest_state(by_state)]
        for fig in FIGURES:
            acc[key].setdefault(fig, {})[point] = taken[fig]
    out = {}
    for key, figs in acc.items():
        out[key] = {}
        for fig, pts in figs.items():
            i1 = sorted({s for s, _ in pts})
            i2 = sorted({c for _, c in pts})
            if len(i1) < 2 or len(i2) < 2:
                raise NldmError(f"{path}: {key} {fig}: a grid needs two points an axis")
            try:
                vals = [[pts[(s, c)] for c in i2] for s in i1]
            except KeyError as e:
                raise NldmError(f"{path}: {key} {fig}: grid point {e} missing") from None
            out[key][fig] = (i1, i2, vals)
    return out


def default_groups(tables):
    """The tables of read_nldm less the state groups: a `when` group that stands beside a group
    without one for the same pin, sense and edge. mux2i_1's S, whose two `when` groups are the
    only ones of their sense, keeps them."""
    plain = {k[:3] + k[4:] for k in tables if not k[3]}
    return {k: v for k, v in tables.items() if not k[3] or k[:3] + k[4:] not in plain}


def state_arcs(arc):
    """One arc a sensitising state of a default arc that has several, on the default's grid,
    with the runs of that state the default arc made."""
    if arc.when is not None or len(arc.states) < 2:
        return []
    out = []
    for st in arc.states:
        a = Arc(arc.cell, arc.pin, arc.related, arc.sense, st["when"], [st], arc.in_edge, arc.idx1, arc.idx2)
        a.runs = {k: v for k, v in arc.runs.items() if k[0] == st["when"]}
        a.slowest = st["when"]
        out.append(a)
    return out


def arcs_of(cfg, kitcell, cell, subckt_ports):
    supplies = cfg["kit"]["supplies"]
    signals = [p for p in subckt_ports if p not in supplies]
    outputs = [p for p, f in kitcell["pins"].items() if f["direction"] == "output"]
    inputs = [p for p in signals if p not in outputs]
    arcs = []
    for out in outputs:
        fn = kitcell["pins"][out]["function"]
        for pin in inputs:
            states = logic.side_states(fn, pin, inputs)
            for sense in ("negative_unate", "positive_unate"):
                group = [s for s in states if s["sense"] == sense]
                if not group:
                    continue
                when = group[0]["when"] if len(group) < len(states) and len(group) == 1 else None
                if len(group) < len(states) and len(group) > 1:
                    raise logic.LogicError(fn, f"pin {pin}: a {sense} arc of several states needs a when")
                for in_edge in (common.RISE, common.FALL):
                    oedge = common.out_edge(in_edge, sense)
                    i1, i2 = kit_index(kitcell, out, pin, sense, f"cell_{oedge}")
                    arcs.append(Arc(cell, out, pin, sense, when, group, in_edge, i1, i2))
    return arcs, inputs


def kit_index(kitcell, out, related, sense, table):
    """The kit's own index of an arc's table (the kit tells mux2i_1's S arcs apart by sense)."""
    for t in kitcell["timing"]:
        if t["pin"] == out and t["related_pin"] == related and t["timing_sense"] in (sense, "non_unate"):
            tab = t["tables"][table]
            return tab["index_1"], tab["index_2"]
    raise kit.KitError(f"kit has no {table} table for {out} from {related} ({sense})")


def deck(cfg, corner, hdr, arc, state, points, build=config.BUILD):
    th = common.thresholds(hdr, corner, arc.in_edge, arc.out_edge)
    v0, v1 = common.rails(arc.in_edge, corner["vdd"])
    full = config.full_name(cfg, arc.cell)
    pins = {arc.related: "in", arc.pin: "out"}
    sides = []
    for p, v in state["state"].items():
        pins[p] = f"side_{p.lower()}"
        sides.append(f"v{p.lower()} side_{p.lower()} 0 {corner['vdd'] if v else 0}")
    ports = netlists.ports(netlists.read("extracted", arc.cell, build))
    return spice.render(
        "nldm.sp", cell=full, related_pin=arc.related, pin=arc.pin, in_edge=arc.in_edge,
        out_edge=arc.out_edge, when=state["when"], kind="extracted",
        header=spice.model_header(cfg, corner),
        netlist=common.netlist_include("extracted", arc.cell, build),
        slew0="1e-10", cload0="1e-14", vdd=corner["vdd"], sides="\n".join(sides),
        v0=v0, v1=v1, t0=f"{cfg['sim']['ramp_start_ns']}n",
        ramp_per_slew=f"{th['ramp_per_slew']:.8g}", ports=common.port_nodes(cfg, ports, pins),
        subckt=full, vin_th=th["vin_th"], vout_th=th["vout_th"], in_cross=th["in_cross"],
        out_cross=th["out_cross"], vs_first=th["vs_first"], vs_second=th["vs_second"],
        v_settle=common.settle_level(cfg, corner, arc.out_edge), control=spice.control(points))


def point(cfg, hdr, arc, slew, load):
    th = common.thresholds(hdr, {"vdd": 1.0}, arc.in_edge, arc.out_edge)
    stop, step = common.window(cfg, slew, th["ramp_per_slew"], load)
    return spice.Point({"slew": slew, "cload": load}, stop, step)


def simulate(cfg, corner, hdr, requests, folder, workers, label, build=config.BUILD):
    """requests: {(arc, state when): [(slew, load), ...]} -> runs stored on each arc."""
    jobs, index = [], {}
    for (arc, when), sl in sorted(requests.items(), key=lambda kv: (kv[0][0].name, kv[0][1])):
        state = next(s for s in arc.states if s["when"] == when)
        pts = [point(cfg, hdr, arc, s, c) for s, c in sl]
        d = folder / f"{arc.name}.{when or 'all'}".replace("[", "_").replace("]", "_").replace("&", "_").replace("!", "n")
        index[d.name] = (arc, when, sl)

        def job(arc=arc, state=state, pts=pts, d=d):
            scale = hdr["thresholds"]["slew_derate_from_library"]
            res = common.run_points(cfg, lambda p: deck(cfg, corner, hdr, arc, state, p, build),
                                    pts, d, FIGURES)
            # a library transition is the measured threshold-to-threshold time over the derate
            return [{"delay": r["delay"], "transition": r["transition"] / scale} for r in res]
        jobs.append((d.name, job))
    out = common.pool(jobs, workers, label)
    for name, res in out.items():
        arc, when, sl = index[name]
        for (s, c), r in zip(sl, res):
            arc.runs[(when, s, c)] = r


def confirm_sample(probes, cfg):
    """A fixed sample of the first round's centres: evenly spaced in their sorted order."""
    n = cfg["nldm"]["confirm_points"]
    pr = sorted(probes, key=lambda p: p[1])
    return pr[:: max(1, len(pr) // n)][:n] if pr else []


def unconfirmed(cfg, arc, points):
    """Points where a state other than the slowest has a longer delay by more than the arc bound.
    Transitions are not compared: an entry's transition is that of its slowest state's edge."""
    lim, out = cfg["limits"], []
    for x, y in points:
        mine = arc.runs[(arc.slowest, x, y)]["delay"]
        for st in arc.states:
            other = arc.runs.get((st["when"], x, y))
            if other is None or st["when"] == arc.slowest:
                continue
            bound = max(lim["arc_error_pct"] / 100 * abs(other["delay"]), lim["arc_error_ps"] * 1e-12)
            if other["delay"] - mine > bound:
                out.append((f"state {st['when']}", "delay", x, y, mine, other["delay"],
                            (other["delay"] - mine) / bound))
    return out


def unchecked(arc):
    return [(x0, x1, y0, y1) for x0, x1 in zip(arc.idx1, arc.idx1[1:])
            for y0, y1 in zip(arc.idx2, arc.idx2[1:]) if (x0, x1, y0, y1) not in arc.checked]


def between(arc, cfg):
    """Each direct run off the final grid against the bilinear reading, in units of the arc bound."""
    lim, out = cfg["limits"], []
    tabs = {fig: arc.table(fig) for fig in FIGURES}
    for (w, x, y), r in arc.runs.items():
        if w != arc.slowest or (x in arc.idx1 and y in arc.idx2):
            continue
        for fig in FIGURES:
            est = interp.bilinear(arc.idx1, arc.idx2, tabs[fig], x, y)
            bound = max(lim["arc_error_pct"] / 100 * abs(r[fig]), lim["arc_error_ps"] * 1e-12)
            out.append((abs(est - r[fig]) / bound, fig, x, y, est, r[fig]))
    return sorted(out, reverse=True)


def centre_misses(cfg, arc, probe_runs):
    """Centres whose bilinear reading misses the direct run by more than the refine share."""
    lim = cfg["limits"]
    misses = []
    tables = {fig: arc.table(fig) for fig in FIGURES}
    for cellbox, (x, y), r in probe_runs:
        for fig in FIGURES:
            est = interp.bilinear(arc.idx1, arc.idx2, tables[fig], x, y)
            bound = max(lim["arc_error_pct"] / 100 * abs(r[fig]), lim["arc_error_ps"] * 1e-12)
            err = abs(est - r[fig]) / bound
            if err > cfg["nldm"]["refine_share"]:
                misses.append((cellbox, fig, x, y, est, r[fig], err))
    return misses


def run(cfg, corner, cells, workers=None, build=config.BUILD):
    build = Path(build)
    data = kit.load(build / "kit" / f"{corner['name']}.json")
    hdr = common.header_si(data["header"])
    cfg["limits"] = limits(cfg)
    arcs = []
    for cell in cells:
        ports = netlists.ports(netlists.read("extracted", cell, build))
        a, _ = arcs_of(cfg, data["cells"][cell], cell, ports)
        for x in a:  # the kit's index in library units, the runs in seconds and farads
            x.idx1 = [v * hdr["time_s"] for v in x.idx1]
            x.idx2 = [v * hdr["cap_f"] for v in x.idx2]
        arcs += a
    n_tr = max(netlists.transistors(netlists.read("extracted", c, build)) for c in cells)
    workers = spice.workers(workers, n_tr, cfg)
    folder = build / "runs" / "nldm"
    # the kit grid, every state
    req = {(a, s["when"]): list(itertools.product(a.idx1, a.idx2)) for a in arcs for s in a.states}
    simulate(cfg, corner, hdr, req, folder / "r0", workers, "nldm grid", build)
    for a in arcs:
        a.slowest = max(a.states, key=lambda s: sum(
            r["delay"] for (w, _, _), r in a.runs.items() if w == s["when"]))["when"]
    refine(cfg, corner, hdr, arcs, folder, workers, build)
    states = refine_states(cfg, corner, hdr, arcs, folder / "states", workers, build)
    write(build, arcs + states, hdr)
    return arcs + states


def refine_states(cfg, corner, hdr, arcs, folder, workers, build=config.BUILD):
    """The state arcs of refined default arcs: each runs its state at the points of the default's
    final grid that lack it, then is refined as the defaults were."""
    states = [s for a in arcs for s in state_arcs(a)]
    req = {(s, s.slowest): [(x, y) for x in s.idx1 for y in s.idx2 if (s.slowest, x, y) not in s.runs]
           for s in states}
    simulate(cfg, corner, hdr, {k: v for k, v in req.items() if v}, folder / "g0", workers,
             "nldm state grid", build)
    refine(cfg, corner, hdr, states, folder, workers, build)
    return states


def refine(cfg, corner, hdr, arcs, folder, workers, build=config.BUILD):
    """Centre runs, grid splits where they miss, for at most nldm.refine_rounds rounds."""
    for k in range(1, cfg["nldm"]["refine_rounds"] + 2):
        # direct runs at the centre of every grid cell not yet checked
        probes = {a: [(b, ((b[0] + b[1]) / 2, (b[2] + b[3]) / 2)) for b in unchecked(a)] for a in arcs}
        probes = {a: pr for a, pr in probes.items() if pr}
        if not probes:
            break
        req = {}
        for a, pr in probes.items():
            req[(a, a.slowest)] = [c for _, c in pr]
            if k == 1:
                # the slowest state is confirmed at a fixed sample of centres: every state is run there
                for st in a.states:
                    if st["when"] != a.slowest:
                        req[(a, st["when"])] = [c for _, c in confirm_sample(pr, cfg)]
        # a point this state already ran (a state arc's, from its default arc) is not run again
        req = {(a, w): [c for c in pts if (w,) + c not in a.runs] for (a, w), pts in req.items()}
        req = {key: pts for key, pts in req.items() if pts}
        simulate(cfg, corner, hdr, req, folder / f"c{k}", workers, f"nldm centres {k}", build)
        if k == 1:
            for a, pr in probes.items():
                a.misses += unconfirmed(cfg, a, [c for _, c in confirm_sample(pr, cfg)])
        req = {}
        for a, pr in probes.items():
            runs = [(b, c, a.runs[(a.slowest,) + c]) for b, c in pr]
            a.checked.update(b for b, _ in pr)
            m = centre_misses(cfg, a, runs)
            if not m:
                continue
            if k > cfg["nldm"]["refine_rounds"]:
                a.misses += [x for x in m if x[-1] > 1.0]   # past the arc bound itself
                continue
            # split both intervals of each missed cell; a centre run becomes a grid point
            a.idx1 = sorted(set(a.idx1) | {(b[0] + b[1]) / 2 for b, *_ in m})
            a.idx2 = sorted(set(a.idx2) | {(b[2] + b[3]) / 2 for b, *_ in m})
            todo = [(x, y) for x in a.idx1 for y in a.idx2 if not any(
                (w, x, y) in a.runs for w in (s["when"] for s in a.states))]
            if todo:
                req[(a, a.slowest)] = todo
        if req:
            simulate(cfg, corner, hdr, req, folder / f"g{k}", workers, f"nldm grid {k}", build)


def limits(cfg):
    import tomllib
    p = config.ROOT / "signoff" / "calef.limits.toml"
    if not p.is_file():
        raise config.ConfigError(f"{p}: locked limits not found")
    with open(p, "rb") as f:
        return tomllib.load(f)["limits"]


def write(build, arcs, hdr):
    """build/data/nldm/CELL.csv: one row a figure of a run, in library units (ns, pF)."""
    by_cell = {}
    for a in arcs:
        by_cell.setdefault(a.cell, []).append(a)
    for cell, cell_arcs in by_cell.items():
        rows = []
        for a in cell_arcs:
            base = dict(cell=cell, pin=a.pin, related_pin=a.related, timing_sense=a.sense,
                        when=a.when or "", input_edge=a.in_edge, output_edge=a.out_edge, kind="extracted")
            for (w, s, c), r in a.runs.items():
                on_grid = s in a.idx1 and c in a.idx2
                for fig in FIGURES:
                    rows.append(dict(base, state=w, role="grid" if on_grid else "centre",
                                     slew=_ns(s, hdr), load=_pf(c, hdr), figure=fig,
                                     value=_ns(r[fig], hdr), unit="ns"))
        common.write_csv(Path(build) / "data" / "nldm" / f"{cell}.csv", rows, list(rows[0]),
                         key=lambda r: tuple(str(r[k]) for k in ("pin", "related_pin", "when", "input_edge", "role",
                                                                 "state", "figure")) + (r["slew"], r["load"]))
        misses = Path(build) / "data" / "nldm" / f"{cell}.misses"
        lines = [f"{a.name} {max(m[-1] for m in a.misses):.3f}" for a in cell_arcs if a.misses]
        misses.write_text("# arcs whose direct runs between points still miss the arc bound after the last "
                          "round: name, worst error in units of the bound\n" + "".join(l + "\n" for l in lines))


def _ns(v, hdr):
    return float(f"{v / hdr['time_s']:.7g}")


def _pf(v, hdr):
    return float(f"{v / hdr['cap_f']:.7g}")
