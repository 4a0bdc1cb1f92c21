"""The cell under test takes its edge from a shaping stage, the same cell at the same fan-out,
driven by an ideal ramp of the kit grid's middle slew, and drives n copies of itself on the same
pin, each loaded by one copy. The benches FO1 to FO8 of a side state stand side by side in one
deck and one `.tran`, and one pulse gives both edges. The average delay is equation 4 of the
fan-out paper, Section II.A.

A pin keeps, for each timing_sense it has, the side state of that sense that is slowest at FO4
on the extracted netlist, so a binate pin such as mux2i_1 S is benched once in each sense.
"""
import csv
import math
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

from .. import config, interp, kit, logic, netlists, spice
from . import cin, common, nldm

FIELDS = ["cell", "pin", "timing_sense", "state", "kind", "fanout", "figure", "value", "unit"]
STATE_FIELDS = FIELDS + ["kept"]
SENSES = (logic.NEGATIVE, logic.POSITIVE)
# path_rise and path_fall run from the bench input `a` to the cell's output, the shaping stage
# and the cell together; both stages have the pin's sense, so the output takes a's edge
MEASURED = ("tplh", "tphl", "slew_in_rise", "slew_in_fall", "slew_out_rise", "slew_out_fall",
            "path_rise", "path_fall")
# load_rise is what tPLH sees (the loads' pins rise with the output), load_fall what tPHL
# sees; load, their mean, goes with the average delay
LOADS = ("load", "load_fall", "load_rise")
# the charge the n loads draw over each output edge, over n and VDD: Cin by a second method
CHARGES = ("cin_charge_fall", "cin_charge_rise")
FIGURES = tuple(sorted(MEASURED + ("tavg",) + LOADS + CHARGES))
PICK_FANOUT = 4


class FanoutError(Exception):
    pass


@dataclass
class Pin:
    """An input pin of a cell: its output, its side states, the ramp, its Cin records and the kinds it runs on."""
    cell: str
    pin: str
    out: str
    states: list
    slew: float      # s, the kit grid's middle slew
    cin: dict        # netlist kind -> its (cell, pin) record in pF, cin.lookup
    kinds: list
    kept: dict = field(default_factory=dict)  # timing_sense -> side state kept
    fo4: dict = field(default_factory=dict)   # side state when -> FO4 average (s), extracted

    def sense_of(self, when):
        return next(s["sense"] for s in self.states if s["when"] == when)


def unit(figure):
    return "pF" if figure in LOADS + CHARGES else "ns"


def instances(n):
    """Subcircuit instances of bench FOn: shaping stage, n-1 dummies and their loads, the cell, n loads and theirs."""
    return 4 * n


def slowest(averages):
    """The side state with the largest FO4 average; ties go to the first in sorted order."""
    if not averages:
        raise FanoutError("no FO4 average to choose a side state from")
    return max(sorted(averages), key=lambda w: averages[w])


def keep(states, averages):
    """For each timing_sense among the states, the state of that sense slowest at FO4."""
    kept = {}
    for sense in sorted({s["sense"] for s in states}):
        group = {s["when"]: s for s in states if s["sense"] == sense}
        missing = [w for w in group if w not in averages]
        if missing:
            raise FanoutError(f"no FO4 average of side state(s) {', '.join(missing)} ({sense})")
        kept[sense] = group[slowest({w: averages[w] for w in group})]
    return kept


def edges(sense):
    """The first edges of the pulse (it rises, then falls) at the cell's input, which is the
    shaping stage's output, and at the cell's output."""
    d_first = common.out_edge(common.RISE, sense)
    return d_first, common.out_edge(d_first, sense)


def bench(cfg, corner, hdr, p, state, ports, n, tfall):
    """Lines of bench FOn: its instances, its measures and its distance from the settled rails."""
    full = config.full_name(cfg, p.cell)
    sides = {q: f"side_{q.lower()}" for q in state["state"]}

    def inst(name, i, o):
        return f"x{name} {common.port_nodes(cfg, ports, dict(sides, **{p.pin: i, p.out: o}))} {full}"
    d, y, q = f"d{n}", f"y{n}", f"q{n}"
    lines = [f"* fo{n}", inst(f"s{n}", "a", d)]
    for k in range(1, n):
        lines += [inst(f"e{n}_{k}", d, f"e{n}_{k}"), inst(f"f{n}_{k}", f"e{n}_{k}", f"f{n}_{k}")]
    lines.append(inst(f"dut{n}", d, y))
    lines.append(f"vq{n} {y} {q} 0")
    for k in range(1, n + 1):
        lines += [inst(f"l{n}_{k}", q, f"l{n}_{k}"), inst(f"m{n}_{k}", f"l{n}_{k}", f"m{n}_{k}")]
    return lines + measures(hdr, corner, state["sense"], n, d, y) + charges(n, tfall) \
        + [settle_source(corner, state["sense"], n, d, y)]


def measures(hdr, corner, sense, n, d, y):
    lines = []
    for oedge, name in ((common.RISE, "tplh"), (common.FALL, "tphl")):
        ie = oedge if sense == logic.POSITIVE else common.other(oedge)
        th = common.thresholds(hdr, corner, ie, oedge)
        lines.append(f".measure tran {name}{n} trig v({d}) val={th['vin_th']:.6g} {ie}=1 "
                     f"targ v({y}) val={th['vout_th']:.6g} {oedge}=1")
    for edge in (common.RISE, common.FALL):
        th = common.thresholds(hdr, corner, edge, edge)
        lines.append(f".measure tran path_{edge}{n} trig v(a) val={th['vin_th']:.6g} {edge}=1 "
                     f"targ v({y}) val={th['vout_th']:.6g} {edge}=1")
    for node, where in ((d, "in"), (y, "out")):
        for e in (common.RISE, common.FALL):
            th = common.thresholds(hdr, corner, e, e)
            lines.append(f".measure tran slew_{where}_{e}{n} trig v({node}) val={th['vs_first']:.6g} {e}=1 "
                         f"targ v({node}) val={th['vs_second']:.6g} {e}=1")
    return lines


def charges(n, tfall):
    """The charge into the loads' pins over each half of the window, one output edge each."""
    return [f".measure tran q_first{n} integ i(vq{n}) from=0 to={tfall:.6g}",
            f".measure tran q_second{n} integ i(vq{n}) from={tfall:.6g}"]


def settle_source(corner, sense, n, d, y):
    """The bench's worst distance from the rails its input and output reach in each half."""
    d_first, y_first = edges(sense)

    def rail(edge):
        return corner["vdd"] if edge == common.RISE else 0

    def dist(d_edge, y_edge):
        return f"max(abs(v({d})-{rail(d_edge)}), abs(v({y})-{rail(y_edge)}))"
    first, second = dist(d_first, y_first), dist(common.other(d_first), common.other(y_first))
    return f"bu{n} u{n} 0 v='time < tfall ? {first} : {second}'"


def nested_max(terms):
    out = terms[0]
    for t in terms[1:]:
        out = f"max({out}, {t})"
    return out


def deck(cfg, corner, hdr, p, state, kind, fanouts, points, build=config.BUILD):
    ports = netlists.ports(netlists.read(kind, p.cell, build))
    vdd = corner["vdd"]
    sides = [f"v{q.lower()} side_{q.lower()} 0 {vdd if v else 0}" for q, v in state["state"].items()]
    benches = []
    for n in fanouts:
        benches += bench(cfg, corner, hdr, p, state, ports, n, points[0].params["tfall"])
    rise = common.thresholds(hdr, corner, common.RISE, common.RISE)["ramp_per_slew"]
    fall = common.thresholds(hdr, corner, common.FALL, common.FALL)["ramp_per_slew"]
    return spice.render(
        "fanout.sp", cell=config.full_name(cfg, p.cell), related_pin=p.pin, when=state["when"],
        timing_sense=state["sense"], kind=kind, fanouts=" ".join(str(n) for n in fanouts),
        header=spice.model_header(cfg, corner), netlist=common.netlist_include(kind, p.cell, build),
        slew0=f"{p.slew:.6g}", tfall0=f"{points[0].params['tfall']:.6g}", vdd=vdd, sides="\n".join(sides),
        v0=0.0, v1=vdd, t0=f"{cfg['sim']['ramp_start_ns']}n", ramp_first=f"{rise:.8g}",
        ramp_second=f"{fall:.8g}", benches="\n".join(benches),
        worst=nested_max([f"v(u{n})" for n in fanouts]),
        v_settle=f"{cfg['sim']['settled_pct'] / 100 * vdd:.6g}", control=spice.control(points))


def tail(cfg, hdr, edge):
    """Time from an exponential edge's output threshold to the settled share of its rail, in
    units of its library transition."""
    t = hdr["thresholds"]
    out = t[f"output_threshold_pct_{edge}"] / 100
    lo, hi = t[f"slew_lower_threshold_pct_{edge}"] / 100, t[f"slew_upper_threshold_pct_{edge}"] / 100
    share = cfg["sim"]["settled_pct"] / 100
    if edge == common.RISE:
        out, lo, hi = 1 - out, 1 - hi, 1 - lo
    return t["slew_derate_from_library"] * math.log(out / share) / math.log(hi / lo)


def edge_time(cfg, hdr, tables, p, sense, in_edge, load):
    """From the input ramp's 50 % point until the shaping stage's and the cell's outputs have
    settled after one edge: delay and transition of both stages read from the cell's own
    tables at the bench's load (library units, ns and pF)."""
    def arc(edge):
        keys = [k for k in tables if k[1] == p.pin and k[2] == sense and k[4] == edge]
        if not keys:
            raise FanoutError(f"{p.cell}.{p.pin}: no {sense} table for an input {edge} edge in the nldm runs")
        return [tables[k] for k in keys]

    def lookup(edge, figure, slew):
        return max(interp.bilinear(*t[figure], slew, load) for t in arc(edge))
    slew = p.slew / hdr["time_s"]
    d_edge = common.out_edge(in_edge, sense)
    y_edge = common.out_edge(d_edge, sense)
    d_delay, d_slew = lookup(in_edge, "delay", slew), lookup(in_edge, "transition", slew)
    y_delay, y_slew = lookup(d_edge, "delay", d_slew), lookup(d_edge, "transition", d_slew)
    return max(d_delay + tail(cfg, hdr, d_edge) * d_slew, d_delay + y_delay + tail(cfg, hdr, y_edge) * y_slew)


def point(cfg, hdr, corner, p, state, fanouts, tables, kind):
    """One tran: each half of the window holds one edge of the largest bench. Its length is read
    from the cell's own tables at that bench's load n x Cin of the deck's own kind, times the
    configured margin; an edge that has still not finished doubles the window."""
    rps = max(common.thresholds(hdr, corner, e, e)["ramp_per_slew"] for e in (common.RISE, common.FALL))
    c = p.cin[kind]
    load = max(fanouts) * max(c["rise_capacitance"], c["fall_capacitance"])
    w = cfg["fanout"]["window"]
    ramp = p.slew * rps
    settle = max(edge_time(cfg, hdr, tables, p, state["sense"], e, load) for e in (common.RISE, common.FALL))
    stop = (cfg["sim"]["ramp_start_ns"] + cfg["sim"]["margin_ns"]) * 1e-9 \
        + w["table_margin"] * (ramp / 2 + settle * hdr["time_s"])
    return spice.Point({"slew": p.slew, "tfall": stop}, 2 * stop, common.step(cfg, stop, ramp, "fanout"))


@dataclass
class Window:
    """The first window of a deck and what its edges took: seconds from the start for the first
    edge, from tfall for the second."""
    half: float
    first: float
    second: float
    doublings: int


def simulate(cfg, corner, hdr, p, state, kind, fanouts, folder, tables, build=config.BUILD, first=None):
    """Run one deck; figures by bench, in seconds and farads, and its Window. `first`, where
    given, replaces the rule's first window."""
    def deck_of(pts):
        # the falling edge starts half-way, also in a doubled window
        return deck(cfg, corner, hdr, p, state, kind, fanouts,
                    [replace(q, params=dict(q.params, tfall=q.stop / 2)) for q in pts], build)
    names = [f"{m}{n}" for n in fanouts for m in MEASURED + ("q_first", "q_second")] + ["settle_first"]
    first = first or point(cfg, hdr, corner, p, state, fanouts, tables, kind)
    doublings = {}
    res = common.run_points(cfg, deck_of, [first], folder, names, doublings=doublings)[0]
    tfall = first.stop / 2 * 2 ** doublings[0]
    window = Window(first.stop / 2, res["settle_first"], res["settle"] - tfall, doublings[0])
    derate = hdr["thresholds"]["slew_derate_from_library"]
    d_first, y_first = edges(state["sense"])
    out = {}
    for n in fanouts:
        f = {m: res[f"{m}{n}"] for m in MEASURED}
        # a library slew is the measured threshold-to-threshold time over the derate
        f.update({m: f[m] / derate for m in MEASURED if m.startswith("slew")})
        f["tavg"] = (f["tplh"] + f["tphl"]) / 2
        f.update(load_charges(folder, n, y_first, res[f"q_first{n}"], res[f"q_second{n}"], corner["vdd"]))
        out[n] = f
    return out, window


def load_charges(folder, n, y_first, q_first, q_second, vdd):
    """cin_charge_rise and _fall (F) from the loads' charge over the output's rising and falling
    halves; a charge of the wrong sign fails, because it means the halves or edges are swapped."""
    by_edge = {y_first: q_first, common.other(y_first): q_second}
    for edge, q in by_edge.items():
        if (q > 0) != (edge == common.RISE):
            raise FanoutError(f"{folder / 'deck.sp'}: FO{n}: the loads drew {q:.4g} C over the output's "
                              f"{edge} edge; a {edge} edge charges them {'positively' if edge == common.RISE else 'negatively'}")
    return {f"cin_charge_{edge}": abs(q) / n / vdd for edge, q in by_edge.items()}


def ci_pins(cfg):
    """[ci] fanout_pins: the one pin of each sample cell that also runs on the other kinds."""
    pins = cfg.get("ci", {}).get("fanout_pins")
    cells = cfg.get("ci", {}).get("cells", [])
    if not isinstance(pins, dict) or not all(isinstance(v, str) for v in pins.values()):
        raise FanoutError(f"{cfg['_path']}: [ci] fanout_pins must map each sample cell to one pin")
    missing = [c for c in cells if c not in pins]
    if missing:
        raise FanoutError(f"{cfg['_path']}: [ci] fanout_pins names no pin of {', '.join(missing)}")
    return dict(pins)


def pins_of(cfg, data, hdr, cins, cell, kinds_of, build=config.BUILD):
    kc = data["cells"][cell]
    arcs, inputs = nldm.arcs_of(cfg, kc, cell, netlists.ports(netlists.read("extracted", cell, build)))
    outs = sorted({a.pin for a in arcs})
    if len(outs) != 1:
        raise FanoutError(f"{cell}: the fan-out bench needs one output, the kit lists {outs}")
    slew = cin.middle_slew(kc) * hdr["time_s"]
    pins = []
    for pin in inputs:
        states = {}
        for a in arcs:
            if a.related == pin:
                states.update({s["when"]: s for s in a.states})
        kinds = kinds_of(cell, pin)
        pins.append(Pin(cell, pin, outs[0], [states[w] for w in sorted(states)], slew,
                        {k: cin.lookup(cins, cell, pin, k) for k in kinds}, kinds))
    return pins


def plan(cfg, cells, inputs, full_pins=None):
    """Kinds by (cell, pin): every kind, or, where full_pins names a cell's pin, extracted
    alone on the cell's other pins."""
    kinds = list(cfg["fanout"]["kinds"])
    if full_pins is None:
        return lambda cell, pin: kinds
    for c in cells:
        if c not in full_pins:
            raise FanoutError(f"{cfg['_path']}: [ci] fanout_pins names no pin of {c}")
        if full_pins[c] not in inputs(c):
            raise FanoutError(f"{cfg['_path']}: [ci] fanout_pins: {c} has no input pin {full_pins[c]}")
    return lambda cell, pin: kinds if full_pins[cell] == pin else ["extracted"]


def job_name(p, state, tail):
    return f"{p.cell}.{p.pin}.{state['when'] or 'all'}.{tail}".replace("&", "_").replace("!", "n")


def run(cfg, corner, cells, workers=None, build=config.BUILD, full_pins=None):
    """Bench every pin of the cells; full_pins ({cell: pin}) limits the kinds other than
    extracted to one pin a cell, as in CI."""
    build = Path(build)
    data = kit.load(build / "kit" / f"{corner['name']}.json")
    hdr = common.header_si(data["header"])
    cins = cin.read(build / "data" / "cin.csv")
    fanouts, kinds = sorted(cfg["fanout"]["fanouts"]), cfg["fanout"]["kinds"]
    if PICK_FANOUT not in fanouts or "extracted" not in kinds:
        raise FanoutError(f"{cfg['_path']}: [fanout] needs FO{PICK_FANOUT} and the extracted kind (the side state pick)")

    def inputs(cell):
        return nldm.arcs_of(cfg, data["cells"][cell], cell,
                            netlists.ports(netlists.read("extracted", cell, build)))[1]
    kinds_of = plan(cfg, cells, inputs, full_pins)
    pins = [p for c in cells for p in pins_of(cfg, data, hdr, cins, c, kinds_of, build)]
    n_tr = max(netlists.transistors(netlists.read(k, p.cell, build)) for p in pins for k in p.kinds)
    w = spice.workers(workers, n_tr * sum(instances(n) for n in fanouts), cfg)
    folder = build / "runs" / "fanout"
    tables = {c: own_tables(build, c) for c in cells}

    # side state pick at fo4, extracted, where a sense has several
    contested = [(p, st) for p in pins for st in p.states
                 if sum(s["sense"] == st["sense"] for s in p.states) > 1]
    jobs = [(job_name(p, st, "fo4"), lambda p=p, st=st: simulate(
        cfg, corner, hdr, p, st, "extracted", [PICK_FANOUT], folder / job_name(p, st, "fo4"), tables[p.cell], build))
        for p, st in contested]
    picked = common.pool(jobs, w, "fanout FO4 states") if jobs else {}
    for p, st in contested:
        p.fo4[st["when"]] = picked[job_name(p, st, "fo4")][0][PICK_FANOUT]["tavg"]
    for p in pins:
        lone = [s for s in p.states if s["when"] not in p.fo4]
        p.kept = keep(p.states, dict(p.fo4, **{s["when"]: 0.0 for s in lone}))

    # fo1 to fo8 in each kept state
    jobs = [(job_name(p, st, kind), lambda p=p, st=st, kind=kind: simulate(
        cfg, corner, hdr, p, st, kind, fanouts, folder / job_name(p, st, kind), tables[p.cell], build))
        for p in pins for st in p.kept.values() for kind in p.kinds]
    out = common.pool(jobs, w, "fanout")
    rows = []
    for p in pins:
        for st in p.kept.values():
            for kind in p.kinds:
                rows += figures_of(p, st, kind, out[job_name(p, st, kind)][0], hdr)
            p.fo4.setdefault(st["when"], out[job_name(p, st, "extracted")][0][PICK_FANOUT]["tavg"])
    write(build / "data" / "fanout.csv", rows, cells, FIELDS)
    write(build / "data" / "fanout_states.csv", state_rows(pins, hdr), cells, STATE_FIELDS)
    windows = {name: res[1] for name, res in dict(picked, **out).items()}
    write_windows(build / "data" / "fanout_windows.csv", windows, hdr)
    again = sorted(name for name, wd in windows.items() if wd.doublings)
    print(f"[fanout] {len(again)} of {len(windows)} decks ran again with a doubled window"
          + (f": {', '.join(again)}" if again else ""), file=sys.stderr)
    return rows


def own_tables(build, cell):
    """The cell's own NLDM tables, slowest side state per entry, which size the windows."""
    try:
        return nldm.default_groups(nldm.read_nldm(Path(build) / "data" / "nldm" / f"{cell}.csv"))
    except nldm.NldmError as e:
        raise FanoutError(f"{e} (the fan-out windows are sized from the cell's own tables)") from None


def write_windows(path, windows, hdr):
    """Each deck's first half-window and the time its first and second edges took to settle (ns)."""
    rows = [dict(deck=name, half_window=_ns(wd.half, hdr), first_edge=_ns(wd.first, hdr),
                 second_edge=_ns(wd.second, hdr), doublings=wd.doublings)
            for name, wd in sorted(windows.items())]
    common.write_table(path, ["deck", "half_window", "first_edge", "second_edge", "doublings"], rows)


def _ns(seconds, hdr):
    return float(f"{seconds / hdr['time_s']:.6g}")


def figures_of(p, state, kind, res, hdr):
    rows = []
    base = dict(cell=p.cell, pin=p.pin, timing_sense=state["sense"], state=state["when"], kind=kind)
    for n, f in res.items():
        vals = {m: v / (hdr["cap_f"] if m in CHARGES else hdr["time_s"]) for m, v in f.items()}
        c = p.cin[kind]  # the loads are this kind's own cells
        vals.update(load_rise=n * c["rise_capacitance"], load_fall=n * c["fall_capacitance"],
                    load=n * c["capacitance"])
        rows += [dict(base, fanout=n, figure=m, value=float(f"{v:.7g}"), unit=unit(m)) for m, v in vals.items()]
    return rows


def state_rows(pins, hdr):
    """The FO4 average of each side state tried, and whether it was kept for its sense."""
    rows = []
    for p in pins:
        for w, t in p.fo4.items():
            sense = p.sense_of(w)
            rows.append(dict(cell=p.cell, pin=p.pin, timing_sense=sense, state=w, kind="extracted",
                             fanout=PICK_FANOUT, figure="tavg", value=float(f"{t / hdr['time_s']:.7g}"),
                             unit="ns", kept=int(p.kept[sense]["when"] == w)))
    return rows


def write(path, rows, cells, fields):
    """Merge this run's rows for these cells into the table; other cells' rows stay. Sorted."""
    path = Path(path)
    if path.is_file():
        with open(path, newline="") as f:
            header = next(csv.reader(f), None)
        # rows of another layout would be carried over with empty fields
        if header != fields:
            raise FanoutError(f"{path}: header {header}, expected {fields}; remove the file and run every cell")
    common.write_csv(path, rows, fields,
                     key=lambda r: (r["cell"], r["pin"], r["timing_sense"], r["state"], r["kind"],
                                    int(r["fanout"]), r["figure"]),
                     replaced=lambda r: r["cell"] in cells)


@dataclass
class Table:
    """fanout.csv read and checked: values by (cell, pin, timing_sense, kind, fanout, figure)
    and the side state kept for each (cell, pin, timing_sense)."""
    path: Path
    values: dict
    states: dict

    def sense(self, cell, pin, state=None):
        """The timing_sense of a pin's kept state; `state` (a side state or a sense) must be given
        where the pin has a kept state of each sense."""
        mine = {s: w for (c, p, s), w in self.states.items() if (c, p) == (cell, pin)}
        if not mine:
            raise FanoutError(f"{self.path}: no rows of {cell}.{pin}")
        named = ", ".join(f"{{{w}}} ({s})" for s, w in sorted(mine.items()))
        if state is None:
            if len(mine) > 1:
                raise FanoutError(f"{self.path}: {cell}.{pin} is binate, kept {named}: name the state or sense")
            return next(iter(mine))
        hits = [s for s, w in mine.items() if state in (s, w)]
        if not hits:
            raise FanoutError(f"{self.path}: {cell}.{pin} has no kept state {state!r}; kept {named}")
        return hits[0]

    def get(self, cell, pin, kind, n, figure, state=None):
        sense = self.sense(cell, pin, state)
        try:
            return self.values[(cell, pin, sense, kind, n, figure)]
        except KeyError:
            raise FanoutError(f"{self.path}: no {figure} of {cell}.{pin} ({sense}) at FO{n} ({kind})") from None

    def cells(self):
        return sorted({k[0] for k in self.values})

    def pins(self, cell):
        return sorted({k[1] for k in self.values if k[0] == cell})

    def kept(self, cell, pin):
        """[(timing_sense, side state)] kept for the pin."""
        return sorted((s, w) for (c, p, s), w in self.states.items() if (c, p) == (cell, pin))

    def kept_pins(self, cells):
        """(cell, pin, timing_sense, side state, binate) of each kept state of the cells' pins."""
        for cell in cells:
            for pin in self.pins(cell):
                kept = self.kept(cell, pin)
                for sense, when in kept:
                    yield cell, pin, sense, when, len(kept) > 1

    def kinds(self, cell, pin, sense):
        return [k for k in netlists.KINDS if any(v[:4] == (cell, pin, sense, k) for v in self.values)]

    def fanouts(self, cell, pin, sense, kind):
        return sorted({v[4] for v in self.values if v[:4] == (cell, pin, sense, kind)})


def _records(path, fields, what):
    path = Path(path)
    if not path.is_file():
        raise FanoutError(f"{path}: not found; run `python -m calef fanout`")
    with open(path, newline="") as f:
        reader = csv.DictReader(f)
        if reader.fieldnames != fields:
            raise FanoutError(f"{path}: header {reader.fieldnames}, expected {fields} ({what})")
        return path, list(reader)


def read(path, fanouts=None):
    """Read fanout.csv; a garbled, duplicated or missing row fails, naming the file."""
    path, rows = _records(path, FIELDS, "fan-out figures")
    values, states = {}, {}
    for line, r in enumerate(rows, 2):
        cell, pin, sense, kind, n, figure, value = _row(path, line, r)
        if (cell, pin, sense, kind, n, figure) in values:
            raise FanoutError(f"{path}: line {line}: a second {figure} of {cell}.{pin} ({sense}) at FO{n} ({kind})")
        before = states.setdefault((cell, pin, sense), r["state"])
        if before != r["state"]:
            raise FanoutError(f"{path}: line {line}: {cell}.{pin} has two {sense} side states, "
                              f"{{{before}}} and {{{r['state']}}}")
        values[(cell, pin, sense, kind, n, figure)] = value
    want = sorted(fanouts or {k[4] for k in values})
    for g in sorted({k[:4] for k in values}):
        missing = [f"{fig} at FO{n}" for n in want for fig in FIGURES if g + (n, fig) not in values]
        if missing:
            raise FanoutError(f"{path}: {g[0]}.{g[1]} ({g[2]}, {g[3]}): no row for {', '.join(missing)}")
    return Table(path, values, states)


def _fields(path, line, r):
    if None in r or None in r.values():
        raise FanoutError(f"{path}: line {line}: garbled row {dict(r)}")
    try:
        return int(r["fanout"]), float(r["value"])
    except ValueError:
        raise FanoutError(f"{path}: line {line}: garbled row {dict(r)}") from None


def _row(path, line, r):
    n, value = _fields(path, line, r)
    fig = r["figure"]
    bad = (fig not in FIGURES or r["unit"] != unit(fig) or r["kind"] not in netlists.KINDS
           or r["timing_sense"] not in SENSES or n < 1 or not math.isfinite(value)
           or (fig not in ("tplh", "tphl", "tavg") and value <= 0))
    if bad:
        raise FanoutError(f"{path}: line {line}: garbled row {dict(r)}")
    return r["cell"], r["pin"], r["timing_sense"], r["kind"], n, fig, value


def read_states(path):
    """fanout_states.csv: {(cell, pin): [(timing_sense, state, FO4 average ns, kept)]}, one kept
    state for each sense."""
    path, rows = _records(path, STATE_FIELDS, "side states tried at FO4")
    out = {}
    for line, r in enumerate(rows, 2):
        n, value = _fields(path, line, r)
        if (r["timing_sense"] not in SENSES or r["kept"] not in ("0", "1") or n != PICK_FANOUT
                or r["figure"] != "tavg" or r["unit"] != "ns" or not math.isfinite(value)):
            raise FanoutError(f"{path}: line {line}: garbled row {dict(r)}")
        out.setdefault((r["cell"], r["pin"]), []).append((r["timing_sense"], r["state"], value, r["kept"] == "1"))
    for (cell, pin), tried in out.items():
        for sense in sorted({t[0] for t in tried}):
            kept = [t[1] for t in tried if t[0] == sense and t[3]]
            if len(kept) != 1:
                raise FanoutError(f"{path}: {cell}.{pin} ({sense}): {len(kept)} side states kept, expected 1")
    return out
