import sys
from dataclasses import dataclass

from .. import arcs, config, kit, netlists, spice
from ..benches import cin, common
from . import geometry, linear, mna, table


@dataclass(frozen=True)
class Driver:
    """What every network of one cell is built from: its ring pin and state, R_eq of each output
    edge (ohm) and the receiver's input capacitance of each edge (F)."""
    ring: arcs.RingPin
    r_eq: dict
    cin: dict


@dataclass(frozen=True)
class Run:
    """One transistor deck: a cell's ring pin driving a wire (None for no wire) under a ramp of
    `slew` seconds; it gives both output edges."""
    driver: Driver
    wire: geometry.Wire
    slew: float

    @property
    def name(self):
        wire = "nowire" if self.wire is None else self.wire.geometry.name
        return f"{self.driver.ring.cell}.{wire}.slew{self.slew * 1e12:g}ps"


def slews(data, cells):
    """The input slews (s) of the transistor runs of each cell: the kit grid's first slew, which
    the driver check takes, and its middle one."""
    time_s = data["header"]["units"]["time_s"]
    return {c: (cin.first_slew(data["cells"][c]) * time_s, cin.middle_slew(data["cells"][c]) * time_s)
            for c in cells}


def runs(drivers, wires, slews):
    """Every cell, slew and wire, and each cell with no wire."""
    return [Run(d, w, s) for cell, d in drivers.items() for s in slews[cell] for w in [None] + list(wires)]


def ports_of(cfg, ports, rp, pin_node, out_node):
    sides = {p: f"side_{p.lower()}" for p in rp.state}
    return common.port_nodes(cfg, ports, dict(sides, **{rp.pin: pin_node, rp.out: out_node}))


def half_window(cfg, wire, r_driver, load, ramp):
    """The ramp, the margins and settle_elmore times the far end's Elmore delay with the
    linear R_eq / ln 2 driver."""
    if wire is None:
        elmore = r_driver * load
    else:
        elmore = mna.elmore_far(mna.ladder_network(wire.r_ohm, wire.c_f, cfg["wires"]["segments"], r_driver, load))
    s = cfg["sim"]
    return (s["ramp_start_ns"] + s["margin_ns"]) * 1e-9 + ramp + cfg["wires"]["settle_elmore"] * elmore


def first_point(cfg, corner, hdr, run):
    """The run's first window. The step is a share of the window alone and not of the ramp:
    ngspice cuts its step at each corner of the input's pwl, so a short ramp is resolved without
    holding a fine step over the whole window."""
    ramp = run.slew * max(common.thresholds(hdr, corner, e, e)["ramp_per_slew"] for e in (common.RISE, common.FALL))
    r_driver = linear.source_ohms(max(run.driver.r_eq.values()), table.R_EQ_LN2)
    half = half_window(cfg, run.wire, r_driver, max(run.driver.cin.values()), ramp)
    return spice.Point({"slew": run.slew, "tfall": half}, 2 * half, 2 * half / cfg["sim"]["points_per_window"])


def deck(cfg, corner, hdr, run, points, build):
    rp = run.driver.ring
    ports = netlists.ports(netlists.read("extracted", rp.cell, build))
    full = config.full_name(cfg, rp.cell)
    vdd = corner["vdd"]
    rise = common.thresholds(hdr, corner, common.RISE, common.FALL)
    fall = common.thresholds(hdr, corner, common.FALL, common.RISE)
    n = cfg["wires"]["segments"]
    if run.wire is None:
        what = "no wire"
    else:
        g = run.wire.geometry
        what = f"{g.metal} {g.width:g} um wide, {g.length:g} um long, {n} pi sections"
    return spice.render(
        "wire_cell.sp", cell=full, pin=rp.pin, when=rp.when, wire=what, header=spice.model_header(cfg, corner),
        netlist=common.netlist_include("extracted", rp.cell, build), slew0=f"{run.slew:.6g}",
        tfall0=f"{points[0].params['tfall']:.6g}", vdd=vdd, t0=f"{cfg['sim']['ramp_start_ns']}n",
        sides="\n".join(f"v{p.lower()} side_{p.lower()} 0 {vdd if v else 0}" for p, v in rp.state.items()),
        ramp_rise=f"{rise['ramp_per_slew']:.8g}", ramp_fall=f"{fall['ramp_per_slew']:.8g}",
        driver_ports=ports_of(cfg, ports, rp, "in", "near"),
        ladder="\n".join(geometry.ladder_cards(run.wire, n, near="near", far="far")),
        receiver_ports=ports_of(cfg, ports, rp, "far", "rout"),
        load_ports=ports_of(cfg, ports, rp, "rout", "lout"), subckt=full,
        vin_rise=f"{rise['vin_th']:.6g}", vout_fall=f"{rise['vout_th']:.6g}",
        vin_fall=f"{fall['vin_th']:.6g}", vout_rise=f"{fall['vout_th']:.6g}",
        v_settle=f"{cfg['sim']['settled_pct'] / 100 * vdd:.6g}", control=spice.control(points))


def simulate(cfg, corner, hdr, run, folder, build):
    """tPHL and tPLH (s) from the input's threshold to the far end's, and the doublings of the window."""
    def deck_of(pts):
        return deck(cfg, corner, hdr, run, [spice.Point(dict(q.params, tfall=q.stop / 2), q.stop, q.step)
                                            for q in pts], build)
    doublings = {}
    res = common.run_points(cfg, deck_of, [first_point(cfg, corner, hdr, run)], folder,
                            ["tphl", "tplh", "settle_first"], doublings=doublings)[0]
    return res["tphl"], res["tplh"], doublings[0]


def run(cfg, corner, drivers, wires, slews, folder, workers, build):
    hdr = common.header_si(kit.load(build / "kit" / f"{corner['name']}.json")["header"])
    todo = runs(drivers, wires, slews)
    jobs = [(r.name, lambda r=r: simulate(cfg, corner, hdr, r, folder / r.name, build)) for r in todo]
    n_tr = max(netlists.transistors(netlists.read("extracted", c, build)) for c in drivers)
    got = common.pool(jobs, spice.workers(workers, 3 * n_tr, cfg), "wires cells")
    again = sorted(name for name, res in got.items() if res[2])
    print(f"[wires] {len(again)} of {len(got)} transistor decks ran again with a doubled window"
          + (f": {', '.join(again)}" if again else ""), file=sys.stderr)
    rows = []
    for r in todo:
        tphl, tplh, _ = got[r.name]
        rp = r.driver.ring
        for edge, t in ((common.FALL, tphl), (common.RISE, tplh)):
            rows.append(table.cell_row(rp.cell, rp.pin, rp.when, edge, r.wire, r.driver.cin[edge], r.slew, t))
    return rows
