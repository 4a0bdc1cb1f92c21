import math
from dataclasses import dataclass

from .. import spice
from ..benches import common
from . import geometry, mna, table

LN2 = math.log(2)
EDGES = (common.FALL, common.RISE)


class LinearError(Exception):
    pass


@dataclass(frozen=True)
class Network:
    """One linear network: a wire (None for the source straight into the load), its source and
    the load at its far end."""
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
        wire = "nowire" if self.wire is None else self.wire.geometry.name
        return f"{self.cell}.{self.edge}.{wire}.{self.source}"


def source_ohms(r_eq, source):
    """The linear driver: R_eq = VDD / (2 IDSAT) as specified, or R_eq / ln 2, the resistor that
    reaches VDD / 2 after R_eq C as a driver holding IDSAT does."""
    return {table.R_EQ: r_eq, table.R_EQ_LN2: r_eq / LN2}[source]


def networks(wires, drivers):
    """Bare wires (an ideal rising step onto the near end, the far end open), then for each
    cell, edge and wire, and with no wire, the R_eq and R_eq / ln 2 sources with the receiver's
    Cin at the far end."""
    out = [Network("-", "-", "-", common.RISE, w, table.STEP, 0.0, 0.0) for w in wires]
    for cell, d in drivers.items():
        for edge in EDGES:
            for w in [None] + list(wires):
                for source in table.LINEAR:
                    out.append(Network(cell, d.ring.pin, d.ring.when, edge, w, source,
                                       source_ohms(d.r_eq[edge], source), d.cin[edge]))
    return out


def network(cfg, net):
    if net.wire is None:
        return mna.Network(net.r_source, [], [net.load], 0)
    return mna.ladder_network(net.wire.r_ohm, net.wire.c_f, cfg["wires"]["segments"], net.r_source, net.load)


def solve(cfg, net):
    return mna.t50(network(cfg, net), cfg["wires"]["solver_steps"])


def deck(cfg, corner, net):
    """The network as an ngspice deck: the same ladder, source and load."""
    w, n, vdd = cfg["wires"], cfg["wires"]["segments"], corner["vdd"]
    near = "src" if net.r_source == 0 else "w0"
    cards = geometry.ladder_cards(net.wire, n, near=near, far="far")
    stop = w["linear_window"] * mna.elmore_far(network(cfg, net))
    v_from, v_to = (0.0, vdd) if net.edge == common.RISE else (vdd, 0.0)
    nodes = geometry.ladder_nodes(n, near, "far", wire=net.wire is not None)
    return spice.render(
        "wire_rc.sp", what=net.name, v_from=v_from, v_to=v_to, src="src",
        sections=f"{n} pi sections, node capacitances summed" if net.wire else "no wire: the source drives the load",
        source="" if net.r_source == 0 else f"rsource src w0 {net.r_source:.9g}",
        ladder="\n".join(cards), load=f"cload far 0 {net.load:.9g}" if net.load else "* far end open",
        ics=" ".join(f"v({x})={v_from}" for x in nodes if x != "src"), far="far", v_half=vdd / 2,
        edge=net.edge, step=f"{stop / w['linear_points']:.4g}", stop=f"{stop:.4g}")


def simulate(cfg, corner, net, folder):
    log = spice.run(deck(cfg, corner, net), folder)
    t = spice.parse(log, folder / "deck.sp", 1, ["t50"])[0]["t50"]
    if t is None:
        raise LinearError(f"{folder / 'deck.sp'}: the far end did not cross VDD/2 in the window")
    return t
