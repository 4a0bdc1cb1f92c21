from dataclasses import dataclass

from .. import config, kit, logic, netlists, spice
from ..benches import common
from ..wires import geometry

NO_WIRE = "none"


class RingError(Exception):
    pass


@dataclass(frozen=True)
class Ring:
    """N stages of one cell closed through its ring pin, the side pins tied to `state`, each
    stage driving the next and fanout - 1 dummy copies at the far end of its wire."""
    cell: str
    pin: str
    out: str
    state: tuple     # ((side pin, 0 or 1), ...) in the cell's pin order
    stages: int
    fanout: int
    width: str       # "close", "wide" or NO_WIRE
    wire: geometry.Wire = None

    @property
    def when(self):
        return logic.when_text(self.state)

    @property
    def key(self):
        return (self.cell, self.pin, self.when, self.stages, self.fanout, self.width)

    @property
    def state_key(self):
        """The key of the ring's state view: cell, ring pin and side state."""
        return (self.cell, self.pin, self.when)

    @property
    def name(self):
        state = "_".join(f"{p}-{v}" for p, v in self.state) or "none"
        return f"{self.cell}.{self.pin}.{state}.n{self.stages}.fo{self.fanout}.{self.width}"

    def describe(self):
        wire = "no wire" if self.wire is None else \
            f"{self.width} wire ({self.wire.geometry.metal}, {self.wire.geometry.width:g} um x {self.wire.geometry.length:g} um)"
        return f"{self.cell} ring on {self.pin} {{{self.when}}}, N = {self.stages}, FO{self.fanout}, {wire}"


def checked(ring, function, inputs):
    """A ring that cannot oscillate is refused by name: an even or short stage count, a fan-out
    below 1, or a side state under which the output does not fall as the pin rises."""
    where = f"{ring.cell}.{ring.pin} {{{ring.when}}}"
    if ring.stages < 3 or ring.stages % 2 == 0:
        raise RingError(f"{where}: a ring of {ring.stages} stages; the count must be odd and at least 3")
    if ring.fanout < 1:
        raise RingError(f"{where}: fan-out {ring.fanout}; each stage drives at least the next")
    states = {s["when"]: s for s in logic.side_states(function, ring.pin, inputs)}
    found = states.get(ring.when)
    if found is None or found["sense"] != logic.NEGATIVE:
        sense = "does not sensitise it" if found is None else f"makes it {found['sense']}"
        raise RingError(f"{where}: the state {sense} by the function {function}, so the ring would not invert; "
                        f"pin {ring.pin} has no ring in it")
    return ring


def wires_of(cfg, drawn):
    """The close and wide wires between stages, taken from the wires stage's drawn ones."""
    rc = cfg["rings"]
    out = {}
    for width, um in rc["widths_um"].items():
        g = geometry.Geometry(rc["metal"], float(um), float(rc["length_um"]))
        if g not in drawn:
            raise RingError(f"[rings] {width} wire {g.name}: not a wire of config [wires], so not drawn")
        out[width] = drawn[g]
    return out


def rings_of(cfg, data, cell, pin, slowest, wires, sample=None):
    """Every ring of a cell on its ring pin: config's stages in each inverting state, and the
    slowest stages as well in the slowest one. `sample`, where given, is a config [ci] rings
    entry that narrows the stages, fan-outs and widths."""
    rc = cfg["rings"]
    try:
        out, function = kit.output(data, cell)
    except kit.KitError as e:
        raise RingError(str(e)) from None
    inputs = kit.inputs(data, cell)
    states = logic.inverting_states(function, pin, inputs)
    if slowest not in {s["when"] for s in states}:
        raise RingError(f"{cell}.{pin}: its slowest state {{{slowest}}} does not invert, so no ring is built on it")
    found = []
    for s in states:
        counts = list(rc["stages"]) + (list(rc["slowest_stages"]) if s["when"] == slowest else [])
        for n in dict.fromkeys(counts):
            for fo in rc["fanouts"]:
                for width in rc["widths_um"]:
                    if sample and (n != sample["stages"] or fo not in sample["fanouts"]
                                   or width not in sample["widths"]):
                        continue
                    ring = Ring(cell, pin, out, tuple(s["state"].items()), n, fo, width, wires[width])
                    found.append(checked(ring, function, inputs))
    return found


def stage_nodes(ring):
    """Stage k's input is n{k} and its output o{k}; its wire runs from o{k} to n{k+1}, the last
    one back to n0."""
    n = ring.stages
    return [(f"n{k}", f"o{k}", f"n{(k + 1) % n}") for k in range(n)]


def ports_of(cfg, ports, ring, pin_node, out_node):
    sides = {p: ("vdd" if v else "0") for p, v in ring.state}
    return common.port_nodes(cfg, ports, dict(sides, **{ring.pin: pin_node, ring.out: out_node}))


def cards(cfg, ring, ports, full):
    segments = cfg["wires"]["segments"]
    out = []
    for k, (inp, outp, far) in enumerate(stage_nodes(ring)):
        out.append(f"xs{k} {ports_of(cfg, ports, ring, inp, outp)} {full}")
        for j in range(1, ring.fanout):
            out.append(f"xd{k}_{j} {ports_of(cfg, ports, ring, far, f'open{k}_{j}')} {full}")
        out += geometry.ladder_cards(ring.wire, segments, near=outp, far=far, tag=f"_{k}")
    return out


def measures(hdr, corner, count):
    """Crossing times of stage 1's input (n0) and stage 2's input (n1), each edge, `count` each."""
    rise_in = common.thresholds(hdr, corner, common.RISE, common.RISE)
    fall_in = common.thresholds(hdr, corner, common.FALL, common.FALL)
    out = []
    for node, key in (("n0", "vin_th"), ("n1", "vout_th")):
        for edge, th in ((common.RISE, rise_in), (common.FALL, fall_in)):
            for k in range(1, count + 1):
                out.append(f".measure tran {crossing(node, edge, k)} when v({node})={th[key]:.6g} {edge}={k}")
    return out


def crossing(node, edge, k):
    return f"{node}_{edge}{k}"


def deck(cfg, corner, hdr, ring, point, build):
    ports = netlists.ports(netlists.read("extracted", ring.cell, build))
    full = config.full_name(cfg, ring.cell)
    vdd = corner["vdd"]
    rc = cfg["rings"]
    wire = "no wire" if ring.wire is None else (
        f"{ring.wire.geometry.metal} {ring.wire.geometry.width:g} um wide, {ring.wire.geometry.length:g} um long, "
        f"{cfg['wires']['segments']} pi sections")
    ic = " ".join(f"v({inp})={vdd if k % 2 == 0 else 0}" for k, (inp, _, _) in enumerate(stage_nodes(ring)))
    return spice.render(
        "ring.sp", cell=full, pin=ring.pin, when=ring.when, stages=ring.stages, fanout=ring.fanout,
        dummies=ring.fanout - 1, wire=wire, header=spice.model_header(cfg, corner),
        netlist=common.netlist_include("extracted", ring.cell, build), vdd=vdd,
        body="\n".join(cards(cfg, ring, ports, full)), ic=ic,
        measures="\n".join(measures(hdr, corner, rc["skip"] + rc["periods"] + 1)), control=spice.control([point]))


def verilog(cfg, ring, module="lap"):
    """The cut lap: stages 1 ... N from the port `in`, and a copy of stage 1 with its dummies as
    the last stage's load. Net n{k} is stage k's output; the side pins are tied to constants."""
    full = config.full_name(cfg, ring.cell)
    ties = "".join(f", .{p}(1'b{v})" for p, v in ring.state)
    n = ring.stages
    nets = [f"n{k}" for k in range(1, n + 1)] + ["nend"] + \
        [f"open{k}_{j}" for k in range(1, n + 1) for j in range(1, ring.fanout)]
    lines = [f"module {module} (in);", "  input in;", f"  wire {', '.join(nets)};"]
    for k in range(1, n + 1):
        source = "in" if k == 1 else f"n{k - 1}"
        lines.append(f"  {full} x{k} (.{ring.pin}({source}), .{ring.out}(n{k}){ties});")
        for j in range(1, ring.fanout):
            lines.append(f"  {full} d{k}_{j} (.{ring.pin}(n{k}), .{ring.out}(open{k}_{j}){ties});")
    lines.append(f"  {full} xend (.{ring.pin}(n{n}), .{ring.out}(nend){ties});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def receivers(ring, k):
    """The input pins that net n{k} of the lap drives: the next stage first, then the dummies."""
    nxt = "xend" if k == ring.stages else f"x{k + 1}"
    return [f"{nxt}:{ring.pin}"] + [f"d{k}_{j}:{ring.pin}" for j in range(1, ring.fanout)]
