import math
from dataclasses import dataclass
from pathlib import Path

from .. import config, spice
from ..benches import cin, common, idsat
from . import cells as cellruns
from . import elmore, geometry, mna, table

LN2 = math.log(2)


class WiresError(Exception):
    pass


@dataclass(frozen=True)
class Network:
    """One linear network: a wire, its source and the load at its far end."""
    cell: str
    pin: str
    state: str
    edge: str
    wire: geometry.Wire
    source: str          # table.STEP, table.R_EQ or table.R_EQ_LN2
    r_source: float      # ohm
    load: float          # F

    @property
    def name(self):
        return f"{self.cell}.{self.edge}.{self.wire.geometry.name}.{self.source}"


def source_ohms(r_eq, source):
    """The linear driver: R_eq = VDD / (2 IDSAT) as specified, or R_eq / ln 2, the resistor that
    reaches VDD / 2 after R_eq C as a driver holding IDSAT does."""
    return {table.R_EQ: r_eq, table.R_EQ_LN2: r_eq / LN2}[source]


def networks(wires, drives, cins, pins):
    """Bare wires (an ideal rising step onto the near end, the far end open), then for each
    cell, edge and wire the R_eq and R_eq / ln 2 sources with the receiver's Cin at the far end."""
    out = [Network("-", "-", "-", common.RISE, w, table.STEP, 0.0, 0.0) for w in wires]
    for cell, rp in pins.items():
        record = cin.lookup(cins, cell, rp.pin)
        for edge in (common.FALL, common.RISE):
            r_eq = idsat.source_resistance(drives, cell, edge)
            load = record[f"{edge}_capacitance"] * 1e-12
            for w in wires:
                for source in (table.R_EQ, table.R_EQ_LN2):
                    out.append(Network(cell, rp.pin, rp.when, edge, w, source, source_ohms(r_eq, source), load))
    return out


def solve(cfg, net):
    ladder = mna.ladder_network(net.wire.r_ohm, net.wire.c_f, cfg["wires"]["segments"], net.r_source, net.load)
    return mna.t50(ladder, cfg["wires"]["solver_steps"])


def linear_deck(cfg, corner, net):
    """The network as an ngspice deck: the same ladder, source and load."""
    w, n, vdd = cfg["wires"], cfg["wires"]["segments"], corner["vdd"]
    near = "src" if net.r_source == 0 else "w0"
    cards = geometry.ladder_cards(net.wire, n, near=near, far="far")
    ladder = mna.ladder_network(net.wire.r_ohm, net.wire.c_f, n, net.r_source, net.load)
    stop = w["linear_window"] * mna.elmore_far(ladder)
    v_from, v_to = (0.0, vdd) if net.edge == common.RISE else (vdd, 0.0)
    nodes = geometry.ladder_nodes(n, near, "far")
    return spice.render(
        "wire_rc.sp", what=net.name, v_from=v_from, v_to=v_to, segments=n, src="src",
        source="" if net.r_source == 0 else f"rsource src w0 {net.r_source:.9g}",
        ladder="\n".join(cards), load=f"cload far 0 {net.load:.9g}" if net.load else "* far end open",
        ics=" ".join(f"v({x})={v_from}" for x in nodes if x != "src"), far="far", v_half=vdd / 2,
        edge=net.edge, step=f"{stop / w['linear_points']:.4g}", stop=f"{stop:.4g}")


def simulate_linear(cfg, corner, net, folder):
    log = spice.run(linear_deck(cfg, corner, net), folder)
    t = spice.parse(log, folder / "deck.sp", 1, ["t50"])[0]["t50"]
    if t is None:
        raise WiresError(f"{folder / 'deck.sp'}: the far end did not cross VDD/2 in the window")
    return t


def run(cfg, corner, cells, workers=None, build=config.BUILD):
    build = Path(build)
    folder = build / "runs" / "wires"
    geoms = geometry.geometries(cfg)
    drives = idsat.read(build / "data" / "idsat.csv", corner["vdd"])
    cins = cin.read(build / "data" / "cin.csv")
    pins = idsat.ring_pins(cfg, corner, cells, build)
    for cell, rp in pins.items():
        for edge in (common.FALL, common.RISE):
            if drives.get((cell, edge)) is None or drives[(cell, edge)].pin != rp.pin:
                raise WiresError(f"{build / 'data' / 'idsat.csv'}: no {edge} row of {cell}.{rp.pin}; run the idsat stage")

    wires = geometry.extract(cfg, geoms, folder / "magic")
    geometry.write(build / "data" / "wire_rc.csv", wires,
                   first_line="r and c of each drawn wire, Magic's extraction (python -m calef wires)")

    nets = networks(wires, drives, cins, pins)
    jobs = [(n.name, lambda n=n: simulate_linear(cfg, corner, n, folder / "linear" / n.name)) for n in nets]
    spiced = common.pool(jobs, spice.workers(workers, 0, cfg), "wires linear")
    rows = []
    for n in nets:
        rows.append(table.row(n, table.SOLVER, solve(cfg, n)))
        rows.append(table.row(n, table.NGSPICE, spiced[n.name]))
        if n.source == table.STEP:
            rows.append(table.row(n, table.ELMORE, elmore.delay(n.wire.r_ohm, n.wire.c_f)))

    rows += cellruns.run(cfg, corner, pins, cins, drives, wires, folder / "cells", workers, build)
    table.write(build / "data" / "wires.csv", rows,
                first_line="the 50 % delay of each wire network four ways (python -m calef wires)")
    return rows, wires, pins


def not_run(cfg, cells):
    """Mission cells outside this run's scope."""
    return [c for c in cfg["cells"]["mission"] if c not in cells]
