"""Fan-out benches FO1 to FO8 (architecture, Section 6, fanout; Requirement 1).

For every input pin, on each netlist kind: an ideal ramp of the grid's middle slew drives a
shaping stage (the same cell at the same fan-out), which drives the cell under test, which
drives n copies of itself on the same pin, each loaded by one copy. The eight benches of a pin
have alike windows and stand side by side in one deck and one `.tran` (design review, D8); one
pulse gives both edges. Recorded: tPLH, tPHL, their average (the fan-out paper, Section II.A,
equation 4), the input and output slews, and the load n x Cin. Every pin runs in the side state
that is slowest at FO4 on the extracted netlist.
"""
import csv
import math
from dataclasses import dataclass, replace
from pathlib import Path

from .. import config, kit, netlists, spice
from . import cin, common, nldm

FIELDS = ["cell", "pin", "state", "kind", "fanout", "figure", "value", "unit"]
MEASURED = ("tplh", "tphl", "slew_in_rise", "slew_in_fall", "slew_out_rise", "slew_out_fall")
# load_rise is what tPLH sees (the loads' pins rise with the output), load_fall what tPHL
# sees; load, their mean, goes with the average delay
LOADS = ("load", "load_fall", "load_rise")
FIGURES = tuple(sorted(MEASURED + ("tavg",) + LOADS))
PICK_FANOUT = 4
STATE_FIELDS = ["cell", "pin", "state", "kind", "fanout", "figure", "value", "unit", "kept"]


class FanoutError(Exception):
    pass


@dataclass
class Pin:
    """An input pin of a cell: its output, its side states, the ramp and its Cin record."""
    cell: str
    pin: str
    out: str
    states: list
    slew: float      # s, the kit grid's middle slew
    cin: dict        # netlist kind -> its (cell, pin) record in pF, cin.lookup
    kept: dict = None
    fo4: dict = None  # state when -> FO4 average (s) on the extracted netlist


def unit(figure):
    return "pF" if figure in LOADS else "ns"


def instances(n):
    """Subcircuit instances of bench FOn: shaping stage, n-1 dummies and their loads, the cell, n loads and theirs."""
    return 4 * n


def slowest(averages):
    """The side state with the largest FO4 average; ties go to the first in sorted order."""
    if not averages:
        raise FanoutError("no FO4 average to choose a side state from")
    return max(sorted(averages), key=lambda w: averages[w])


def edges(sense):
    """The first edges of the pulse (it rises, then falls) at the cell's input, which is the
    shaping stage's output, and at the cell's output."""
    d_first = common.out_edge(common.RISE, sense)
    return d_first, common.out_edge(d_first, sense)


def bench(cfg, corner, hdr, p, state, ports, n):
    """Lines of bench FOn: its instances, its measures and its distance from the settled rails."""
    full = config.full_name(cfg, p.cell)
    sides = {q: f"side_{q.lower()}" for q in state["state"]}

    def inst(name, i, o):
        return f"x{name} {common.port_nodes(cfg, ports, dict(sides, **{p.pin: i, p.out: o}))} {full}"
    d, y = f"d{n}", f"y{n}"
    lines = [f"* FO{n}: shaping stage -> {d} -> cell under test -> {y} -> {n} load(s)",
             inst(f"s{n}", "a", d)]
    for k in range(1, n):
        lines += [inst(f"e{n}_{k}", d, f"e{n}_{k}"), inst(f"f{n}_{k}", f"e{n}_{k}", f"f{n}_{k}")]
    lines.append(inst(f"dut{n}", d, y))
    for k in range(1, n + 1):
        lines += [inst(f"l{n}_{k}", y, f"l{n}_{k}"), inst(f"m{n}_{k}", f"l{n}_{k}", f"m{n}_{k}")]
    return lines + measures(hdr, corner, state["sense"], n, d, y) + [settle_source(corner, state["sense"], n, d, y)]


def measures(hdr, corner, sense, n, d, y):
    lines = []
    for oedge, name in ((common.RISE, "tplh"), (common.FALL, "tphl")):
        ie = oedge if sense == "positive_unate" else common.other(oedge)
        th = common.thresholds(hdr, corner, ie, oedge)
        lines.append(f".measure tran {name}{n} trig v({d}) val={th['vin_th']:.6g} {ie}=1 "
                     f"targ v({y}) val={th['vout_th']:.6g} {oedge}=1")
    for node, where in ((d, "in"), (y, "out")):
        for e in (common.RISE, common.FALL):
            th = common.thresholds(hdr, corner, e, e)
            lines.append(f".measure tran slew_{where}_{e}{n} trig v({node}) val={th['vs_first']:.6g} {e}=1 "
                         f"targ v({node}) val={th['vs_second']:.6g} {e}=1")
    return lines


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


def deck(cfg, corner, hdr, p, state, kind, fanouts, points):
    ports = netlists.ports(netlists.read(kind, p.cell))
    vdd = corner["vdd"]
    sides = [f"v{q.lower()} side_{q.lower()} 0 {vdd if v else 0}" for q, v in state["state"].items()]
    benches = []
    for n in fanouts:
        benches += bench(cfg, corner, hdr, p, state, ports, n)
    rise = common.thresholds(hdr, corner, common.RISE, common.RISE)["ramp_per_slew"]
    fall = common.thresholds(hdr, corner, common.FALL, common.FALL)["ramp_per_slew"]
    return spice.render(
        "fanout.sp", cell=config.full_name(cfg, p.cell), related_pin=p.pin, when=state["when"], kind=kind,
        fanouts=" ".join(str(n) for n in fanouts), header=spice.model_header(cfg, corner),
        netlist=common.netlist_include(kind, p.cell), slew0=f"{p.slew:.6g}",
        tfall0=f"{points[0].params['tfall']:.6g}", vdd=vdd, sides="\n".join(sides), v0=0.0, v1=vdd,
        t0=f"{cfg['sim']['ramp_start_ns']}n", ramp_first=f"{rise:.8g}", ramp_second=f"{fall:.8g}",
        benches="\n".join(benches), worst=nested_max([f"v(u{n})" for n in fanouts]),
        v_settle=f"{cfg['sim']['settled_pct'] / 100 * vdd:.6g}", control=spice.control(points))


def point(cfg, hdr, corner, p, fanouts):
    """One tran: each half of the window holds one edge of the largest bench, sized from its
    load n x Cin (the estimate's resistance is deliberately high; an unfinished edge doubles it)."""
    rps = max(common.thresholds(hdr, corner, e, e)["ramp_per_slew"] for e in (common.RISE, common.FALL))
    load = max(fanouts) * max(max(c["rise_capacitance"], c["fall_capacitance"]) for c in p.cin.values()) \
        * hdr["cap_f"]
    stop, step = common.window(cfg, p.slew, rps, load, bench="fanout")
    return spice.Point({"slew": p.slew, "tfall": stop}, 2 * stop, step)


def simulate(cfg, corner, hdr, p, state, kind, fanouts, folder):
    """Run one deck; figures by bench, in seconds."""
    def deck_of(pts):
        # the falling edge starts half-way, also in a doubled window
        return deck(cfg, corner, hdr, p, state, kind, fanouts,
                    [replace(q, params=dict(q.params, tfall=q.stop / 2)) for q in pts])
    names = [f"{m}{n}" for n in fanouts for m in MEASURED]
    res = common.run_points(cfg, deck_of, [point(cfg, hdr, corner, p, fanouts)], folder, names)[0]
    derate = hdr["thresholds"]["slew_derate_from_library"]
    out = {}
    for n in fanouts:
        f = {m: res[f"{m}{n}"] for m in MEASURED}
        # a library slew is the measured threshold-to-threshold time over the derate
        f.update({m: f[m] / derate for m in MEASURED if m.startswith("slew")})
        f["tavg"] = (f["tplh"] + f["tphl"]) / 2  # the fan-out paper, Section II.A, equation 4
        out[n] = f
    return out


def pins_of(cfg, data, hdr, cins, cell):
    kc = data["cells"][cell]
    arcs, inputs = nldm.arcs_of(cfg, kc, cell, netlists.ports(netlists.read("extracted", cell)))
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
        pins.append(Pin(cell, pin, outs[0], [states[w] for w in sorted(states)], slew,
                        {k: cin.lookup(cins, cell, pin, k) for k in cfg["fanout"]["kinds"]}))
    return pins


def job_name(p, state, tail):
    return f"{p.cell}.{p.pin}.{state['when'] or 'all'}.{tail}".replace("&", "_").replace("!", "n")


def run(cfg, corner, cells, workers=None, build=config.BUILD):
    data = kit.load(build / "kit" / f"{corner['name']}.json")
    hdr = common.header_si(data["header"])
    cins = cin.read(build / "data" / "cin.csv")
    fanouts, kinds = sorted(cfg["fanout"]["fanouts"]), cfg["fanout"]["kinds"]
    if PICK_FANOUT not in fanouts or "extracted" not in kinds:
        raise FanoutError(f"{cfg['_path']}: [fanout] needs FO{PICK_FANOUT} and the extracted kind (the side state pick)")
    pins = [p for c in cells for p in pins_of(cfg, data, hdr, cins, c)]
    n_tr = max(netlists.transistors(netlists.read(k, c)) for c in cells for k in kinds)
    w = spice.workers(workers, n_tr * sum(instances(n) for n in fanouts), cfg)
    folder = build / "runs" / "fanout"
    # the side state slowest at FO4, on the extracted netlist, where a pin has several
    jobs = [(job_name(p, st, "fo4"), lambda p=p, st=st: simulate(
        cfg, corner, hdr, p, st, "extracted", [PICK_FANOUT], folder / job_name(p, st, "fo4")))
        for p in pins if len(p.states) > 1 for st in p.states]
    picked = common.pool(jobs, w, "fanout FO4 states") if jobs else {}
    for p in pins:
        p.fo4 = {st["when"]: picked[job_name(p, st, "fo4")][PICK_FANOUT]["tavg"]
                 for st in p.states if len(p.states) > 1}
        p.kept = next(st for st in p.states if st["when"] == slowest(p.fo4)) if p.fo4 else p.states[0]
    jobs = [(job_name(p, p.kept, kind), lambda p=p, kind=kind: simulate(
        cfg, corner, hdr, p, p.kept, kind, fanouts, folder / job_name(p, p.kept, kind)))
        for p in pins for kind in kinds]
    out = common.pool(jobs, w, "fanout")
    rows = []
    for p in pins:
        for kind in kinds:
            rows += figures_of(p, kind, out[job_name(p, p.kept, kind)], hdr)
        if not p.fo4:
            p.fo4 = {p.kept["when"]: out[job_name(p, p.kept, "extracted")][PICK_FANOUT]["tavg"]}
    write(build / "data" / "fanout.csv", rows, cells, FIELDS)
    write(build / "data" / "fanout_states.csv", state_rows(pins, hdr), cells, STATE_FIELDS)
    return rows


def figures_of(p, kind, res, hdr):
    rows = []
    base = dict(cell=p.cell, pin=p.pin, state=p.kept["when"], kind=kind)
    for n, f in res.items():
        vals = {m: v / hdr["time_s"] for m, v in f.items()}
        c = p.cin[kind]  # the loads are this kind's own cells
        vals.update(load_rise=n * c["rise_capacitance"], load_fall=n * c["fall_capacitance"],
                    load=n * c["capacitance"])
        rows += [dict(base, fanout=n, figure=m, value=float(f"{v:.7g}"), unit=unit(m)) for m, v in vals.items()]
    return rows


def state_rows(pins, hdr):
    """The FO4 average of each side state tried, and the one kept."""
    return [dict(cell=p.cell, pin=p.pin, state=w, kind="extracted", fanout=PICK_FANOUT, figure="tavg",
                 value=float(f"{t / hdr['time_s']:.7g}"), unit="ns", kept=int(w == p.kept["when"]))
            for p in pins for w, t in p.fo4.items()]


def write(path, rows, cells, fields):
    """Merge this run's rows for these cells into the table; other cells' rows stay. Sorted."""
    common.write_csv(path, rows, fields,
                     key=lambda r: (r["cell"], r["pin"], r["state"], r["kind"], int(r["fanout"]), r["figure"]),
                     replaced=lambda r: r["cell"] in cells)


@dataclass
class Table:
    """fanout.csv read and checked: values by (cell, pin, kind, fanout, figure); the state of each pin."""
    path: Path
    values: dict
    states: dict

    def get(self, cell, pin, kind, n, figure):
        try:
            return self.values[(cell, pin, kind, n, figure)]
        except KeyError:
            raise FanoutError(f"{self.path}: no {figure} of {cell}.{pin} at FO{n} ({kind})") from None

    def cells(self):
        return sorted({k[0] for k in self.values})

    def pins(self, cell):
        return sorted({k[1] for k in self.values if k[0] == cell})


def read(path, fanouts=None):
    """Read fanout.csv; a garbled, duplicated or missing row fails, naming the file."""
    path = Path(path)
    if not path.is_file():
        raise FanoutError(f"{path}: not found; run `python -m calef fanout`")
    with open(path, newline="") as f:
        reader = csv.DictReader(f)
        if reader.fieldnames != FIELDS:
            raise FanoutError(f"{path}: header {reader.fieldnames}, expected {FIELDS}")
        rows = list(reader)
    values, states = {}, {}
    for line, r in enumerate(rows, 2):
        cell, pin, kind, n, figure, value = _row(path, line, r)
        if (cell, pin, kind, n, figure) in values:
            raise FanoutError(f"{path}: line {line}: a second {figure} of {cell}.{pin} at FO{n} ({kind})")
        if states.setdefault((cell, pin), r["state"]) != r["state"]:
            raise FanoutError(f"{path}: line {line}: {cell}.{pin} has two side states")
        values[(cell, pin, kind, n, figure)] = value
    want = sorted(fanouts or {k[3] for k in values})
    for g in sorted({k[:3] for k in values}):
        missing = [f"{fig} at FO{n}" for n in want for fig in FIGURES if g + (n, fig) not in values]
        if missing:
            raise FanoutError(f"{path}: {g[0]}.{g[1]} ({g[2]}): no row for {', '.join(missing)}")
    return Table(path, values, states)


def _row(path, line, r):
    try:
        if None in r or None in r.values():
            raise ValueError
        n, value = int(r["fanout"]), float(r["value"])
    except (TypeError, ValueError):
        raise FanoutError(f"{path}: line {line}: garbled row {dict(r)}") from None
    fig = r["figure"]
    bad = (fig not in FIGURES or r["unit"] != unit(fig) or r["kind"] not in netlists.KINDS
           or n < 1 or not math.isfinite(value) or (fig not in ("tplh", "tphl", "tavg") and value <= 0))
    if bad:
        raise FanoutError(f"{path}: line {line}: garbled row {dict(r)}")
    return r["cell"], r["pin"], r["kind"], n, fig, value


def read_states(path):
    """fanout_states.csv: {(cell, pin): [(state, FO4 average ns, kept)]}."""
    path = Path(path)
    if not path.is_file():
        raise FanoutError(f"{path}: not found; run `python -m calef fanout`")
    out = {}
    with open(path, newline="") as f:
        for line, r in enumerate(csv.DictReader(f), 2):
            try:
                out.setdefault((r["cell"], r["pin"]), []).append((r["state"], float(r["value"]), r["kept"] == "1"))
            except (KeyError, TypeError, ValueError):
                raise FanoutError(f"{path}: line {line}: garbled row {r}") from None
    return out
