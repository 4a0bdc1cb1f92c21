"""Cin = |integral of i(pin) dt| / VDD, the pin current integrated from rest to the end of the
input ramp. The charge that still flows after the ramp, while the cell's output settles, is left
out: the loads of a timed path draw it after the driver's output has crossed its threshold. The
charge from rest to rest is recorded beside it for the second method. The ramp has the middle
slew of the kit grid and a copy of the cell loads the output. Rise and fall are run separately,
in every side state. Every reader of a pin's Cin goes through lookup(), keyed by (cell, pin).
"""
import csv
import math
from pathlib import Path

from .. import config, kit, netlists, spice
from . import common, nldm

# value is the Liberty's Cin (to the end of the ramp), rest_value the charge from rest to rest
FIELDS = ["cell", "pin", "input_edge", "state", "kind", "slew", "figure", "value", "unit", "rest_value"]


class CinError(Exception):
    pass


def deck(cfg, corner, hdr, cell, pin, out, state, in_edge, kind, points, build=config.BUILD):
    if len(points) != 1:
        raise CinError(f"{cell}.{pin} {in_edge}: a Cin deck runs one slew, {len(points)} given")
    oedge = common.out_edge(in_edge, state["sense"])
    th = common.thresholds(hdr, corner, in_edge, oedge)
    v0, v1 = common.rails(in_edge, corner["vdd"])
    full = config.full_name(cfg, cell)
    ports = netlists.ports(netlists.read(kind, cell, build))
    dut, load, sides = {pin: "in", out: "out"}, {pin: "out", out: "out_load"}, []
    for p, v in state["state"].items():
        dut[p] = load[p] = f"side_{p.lower()}"
        sides.append(f"v{p.lower()} side_{p.lower()} 0 {corner['vdd'] if v else 0}")
    return spice.render(
        "cin.sp", cell=full, related_pin=pin, in_edge=in_edge, when=state["when"], kind=kind,
        header=spice.model_header(cfg, corner), netlist=common.netlist_include(kind, cell, build),
        slew0="1e-10", vdd=corner["vdd"], sides="\n".join(sides), v0=v0, v1=v1,
        t0=f"{cfg['sim']['ramp_start_ns']}n", ramp_per_slew=f"{th['ramp_per_slew']:.8g}",
        ports=common.port_nodes(cfg, ports, dut), load_ports=common.port_nodes(cfg, ports, load),
        subckt=full, v_settle=common.settle_level(cfg, corner, oedge), out_cross=oedge,
        ramp_end=f"{cfg['sim']['ramp_start_ns'] * 1e-9 + points[0].params['slew'] * th['ramp_per_slew']:.6g}",
        control=spice.control(points))


def slew_index(kitcell):
    """The kit's index_1 of the cell's first cell_rise table (ns), in rising order. A missing
    index, or one that is not at least two positive numbers, fails naming the table."""
    try:
        arc = kitcell["timing"][0]
        where = f"{kitcell['name']}: cell_rise of {arc['related_pin']} -> {arc['pin']}"
    except (KeyError, IndexError, TypeError):
        raise CinError(f"{kitcell.get('name', 'a kit cell')}: no timing group with a cell_rise table") from None
    idx = arc.get("tables", {}).get("cell_rise", {}).get("index_1")
    if not isinstance(idx, list) or len(idx) < 2:
        raise CinError(f"{where}: index_1 {idx!r} is not a list of two or more slews")
    if not all(isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v) and v > 0 for v in idx):
        raise CinError(f"{where}: index_1 {idx} holds a slew that is not a positive number")
    return sorted(idx)


def middle_slew(kitcell):
    idx = slew_index(kitcell)
    return idx[len(idx) // 2]


def first_slew(kitcell):
    """The least slew of the kit's index, the grid's nearest to an ideal step."""
    return slew_index(kitcell)[0]


def run(cfg, corner, cells, workers=None, build=config.BUILD, kind="extracted"):
    build = Path(build)
    data = kit.load(build / "kit" / f"{corner['name']}.json")
    hdr = common.header_si(data["header"])
    jobs, rows = [], []
    for cell in cells:
        kc = data["cells"][cell]
        arcs, inputs = nldm.arcs_of(cfg, kc, cell, netlists.ports(netlists.read(kind, cell, build)))
        slew = middle_slew(kc) * hdr["time_s"]
        seen = set()
        for a in arcs:
            for st in a.states:
                key = (a.related, st["when"], a.in_edge)
                if key in seen:
                    continue
                seen.add(key)
                th = common.thresholds(hdr, corner, a.in_edge, a.out_edge)
                stop, step = common.window(cfg, slew, th["ramp_per_slew"], 0.0)
                pt = [spice.Point({"slew": slew}, stop, step)]
                name = f"{cell}.{kind}.{a.related}.{st['when'] or 'all'}.{a.in_edge}".replace("&", "_").replace("!", "n")
                d = build / "runs" / "cin" / name

                def job(cell=cell, a=a, st=st, pt=pt, d=d):
                    res = common.run_points(cfg, lambda p: deck(cfg, corner, hdr, cell, a.related, a.pin, st,
                                                                a.in_edge, kind, p, build), pt, d, ["charge", "charge_rest"])
                    return res[0]["charge"], res[0]["charge_rest"]
                jobs.append((name, job))
                rows.append((name, dict(cell=cell, pin=a.related, input_edge=a.in_edge, state=st["when"],
                                        kind=kind, slew=float(f"{slew / hdr['time_s']:.7g}"), figure="cin", unit="pF")))
    n_tr = max(netlists.transistors(netlists.read(kind, c, build)) for c in cells)
    out = common.pool(jobs, spice.workers(workers, n_tr, cfg), "cin")
    table = []
    for name, row in rows:
        q, q_rest = out[name]
        cin, rest = (abs(v) / corner["vdd"] / hdr["cap_f"] for v in (q, q_rest))
        if cin <= 0 or rest <= 0:
            raise CinError(f"{build / 'runs' / 'cin' / name / 'deck.sp'}: zero input charge")
        table.append(dict(row, value=float(f"{cin:.7g}"), rest_value=float(f"{rest:.7g}")))
    write(build / "data" / "cin.csv", table, cells)


def write(path, table, cells):
    """Merge this run's rows (its cells, its netlist kind) into cin.csv; other rows stay."""
    kinds = {r["kind"] for r in table}
    common.write_csv(path, table, FIELDS, key=lambda r: (r["cell"], r["pin"], r["input_edge"], r["state"], r["kind"]),
                     replaced=lambda r: r["cell"] in cells and r["kind"] in kinds)


def read(path):
    path = Path(path)
    if not path.is_file():
        raise CinError(f"{path}: not found; run the cin stage")
    with open(path, newline="") as f:
        reader = csv.DictReader(f)
        if reader.fieldnames != FIELDS:
            raise CinError(f"{path}: header {reader.fieldnames}, expected {FIELDS}; run the cin stage")
        rows = list(reader)
    for r in rows:
        try:
            r["value"], r["rest_value"] = float(r["value"]), float(r["rest_value"])
        except (KeyError, TypeError, ValueError):
            raise CinError(f"{path}: garbled row {r}") from None
        if None in r.values() or None in r:
            raise CinError(f"{path}: row with a wrong number of fields: {r}")
        for k in ("value", "rest_value"):
            if not math.isfinite(r[k]) or r[k] <= 0:
                raise CinError(f"{path}: capacitance {k} {r[k]} of {r['cell']}.{r['pin']} is not positive")
    return rows


def lookup(rows, cell, pin, kind="extracted"):
    """The one (cell, pin) Cin record: rise and fall (pF, the largest over side states) and their mean."""
    mine = [r for r in rows if r["cell"] == cell and r["pin"] == pin and r["kind"] == kind]
    rise = [r["value"] for r in mine if r["input_edge"] == "rise"]
    fall = [r["value"] for r in mine if r["input_edge"] == "fall"]
    if not rise or not fall:
        raise CinError(f"cin.csv: no rise and fall record for {cell}.{pin} ({kind})")
    r, f = max(rise), max(fall)
    return {"rise_capacitance": r, "fall_capacitance": f, "capacitance": (r + f) / 2}
