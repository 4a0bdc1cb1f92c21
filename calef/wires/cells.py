import math
import sys

from .. import config, kit, netlists, spice
from ..benches import cin, common
from . import geometry, mna, table

LN2 = math.log(2)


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


def deck(cfg, corner, hdr, rp, wire, slew, points, build):
    ports = netlists.ports(netlists.read("extracted", rp.cell, build))
    full = config.full_name(cfg, rp.cell)
    vdd = corner["vdd"]
    rise = common.thresholds(hdr, corner, common.RISE, common.FALL)
    fall = common.thresholds(hdr, corner, common.FALL, common.RISE)
    if wire is None:
        ladder, what = "vnowire near far 0", "no wire"
    else:
        g = wire.geometry
        ladder = "\n".join(geometry.ladder_cards(wire, cfg["wires"]["segments"], near="near", far="far"))
        what = f"{g.metal} {g.width:g} um wide, {g.length:g} um long, {cfg['wires']['segments']} pi sections"
    return spice.render(
        "wire_cell.sp", cell=full, pin=rp.pin, when=rp.when, wire=what, header=spice.model_header(cfg, corner),
        netlist=common.netlist_include("extracted", rp.cell, build), slew0=f"{slew:.6g}",
        tfall0=f"{points[0].params['tfall']:.6g}", vdd=vdd, t0=f"{cfg['sim']['ramp_start_ns']}n",
        sides="\n".join(f"v{p.lower()} side_{p.lower()} 0 {vdd if v else 0}" for p, v in rp.state.items()),
        ramp_rise=f"{rise['ramp_per_slew']:.8g}", ramp_fall=f"{fall['ramp_per_slew']:.8g}",
        driver_ports=ports_of(cfg, ports, rp, "in", "near"), ladder=ladder,
        receiver_ports=ports_of(cfg, ports, rp, "far", "rout"),
        load_ports=ports_of(cfg, ports, rp, "rout", "lout"), subckt=full,
        vin_rise=f"{rise['vin_th']:.6g}", vout_fall=f"{rise['vout_th']:.6g}",
        vin_fall=f"{fall['vin_th']:.6g}", vout_rise=f"{fall['vout_th']:.6g}",
        v_settle=f"{cfg['sim']['settled_pct'] / 100 * vdd:.6g}", control=spice.control(points))


def simulate(cfg, corner, hdr, rp, wire, slew, r_driver, load, folder, build):
    """tPHL and tPLH (s) from the input's threshold to the far end's, and the doublings of the window."""
    ramp = slew * max(common.thresholds(hdr, corner, e, e)["ramp_per_slew"] for e in (common.RISE, common.FALL))
    half = half_window(cfg, wire, r_driver, load, ramp)
    first = spice.Point({"slew": slew, "tfall": half}, 2 * half, common.step(cfg, 2 * half, ramp))

    def deck_of(pts):
        return deck(cfg, corner, hdr, rp, wire,
                    slew, [spice.Point(dict(q.params, tfall=q.stop / 2), q.stop, q.step) for q in pts], build)
    doublings = {}
    res = common.run_points(cfg, deck_of, [first], folder, ["tphl", "tplh", "settle_first"], doublings=doublings)[0]
    return res["tphl"], res["tplh"], doublings[0]


def run(cfg, corner, pins, cins, drives, wires, folder, workers, build):
    data = kit.load(build / "kit" / f"{corner['name']}.json")
    hdr = common.header_si(data["header"])
    jobs, meta = [], {}
    for cell, rp in pins.items():
        kc = data["cells"][cell]
        slew = cin.middle_slew(kc) * hdr["time_s"]
        record = cin.lookup(cins, cell, rp.pin)
        load = max(record["rise_capacitance"], record["fall_capacitance"]) * 1e-12
        r_driver = max(drives[(cell, e)].r_eq for e in (common.RISE, common.FALL)) / LN2
        for wire in [None] + list(wires):
            name = f"{cell}.{'nowire' if wire is None else wire.geometry.name}"
            meta[name] = (cell, rp, wire, record)
            jobs.append((name, lambda rp=rp, wire=wire, slew=slew, r=r_driver, load=load, name=name:
                         simulate(cfg, corner, hdr, rp, wire, slew, r, load, folder / name, build)))
    n_tr = max(netlists.transistors(netlists.read("extracted", c, build)) for c in pins)
    got = common.pool(jobs, spice.workers(workers, 3 * n_tr, cfg), "wires cells")
    again = sorted(name for name, res in got.items() if res[2])
    print(f"[wires] {len(again)} of {len(got)} transistor decks ran again with a doubled window"
          + (f": {', '.join(again)}" if again else ""), file=sys.stderr)
    rows = []
    for name, (cell, rp, wire, record) in meta.items():
        tphl, tplh, _ = got[name]
        rows.append(table.cell_row(cell, rp.pin, rp.when, common.FALL, wire, record["fall_capacitance"] * 1e-12, tphl))
        rows.append(table.cell_row(cell, rp.pin, rp.when, common.RISE, wire, record["rise_capacitance"] * 1e-12, tplh))
    return rows
