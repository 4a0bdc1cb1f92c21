import hashlib
import os
from pathlib import Path

from .. import arcs, config, kit, logic, netlists
from ..benches import common
from . import cells, linear, table

NO_WIRE = table.NO_WIRE_KEY
INPUTS = ("pin", "state", "metal", "width_um", "length_um", "wire_r_ohm", "wire_c_ff", "source", "source_ohm",
          "load_ff", "slew_ps")


class RenderError(Exception):
    pass


def wire_key(wire):
    if wire is None:
        return NO_WIRE
    g = wire.geometry
    return (g.metal, float(f"{g.width:g}"), float(f"{g.length:g}"))


def slew_key(slew_s):
    return float(f"{slew_s * 1e12:.7g}")


def name(key):
    cell, edge, wire, source, slew = key
    where = "no wire" if wire == NO_WIRE else f"{wire[0]} {wire[1]:g} um x {wire[2]:g} um"
    who = "bare wire" if source == table.STEP else f"{cell} {edge}, source {source}"
    return f"{who}, {where}" + (f", input slew {slew:g} ps" if source == table.CELL else "")


def specs(wires, drivers, slews):
    """Every network of the wires stage by its key: a linear Network, or a transistor Run, whose
    one deck gives both edges."""
    out = {}
    for net in linear.networks(wires, drivers):
        out[(net.cell, net.edge, wire_key(net.wire), net.source, 0.0)] = net
    for run in cells.runs(drivers, wires, slews):
        for edge in linear.EDGES:
            out[(run.driver.ring.cell, edge, wire_key(run.wire), table.CELL, slew_key(run.slew))] = run
    return out


def inputs_of(spec, edge):
    """The row a network's spec writes, less its figure: what a row of that network must hold."""
    if isinstance(spec, linear.Network):
        return table.parse(table.row(spec, table.SOLVER, 0.0))
    rp = spec.driver.ring
    return table.parse(table.cell_row(rp.cell, rp.pin, rp.when, edge, spec.wire, spec.driver.cin[edge], spec.slew, 0.0))


def driver_of(data, cell, rows, where):
    """A cell's ring pin, state, R_eq and receiver Cin as its rows of a wires table hold them."""
    mine = [r for r in rows if r.cell == cell]
    if not mine:
        raise RenderError(f"{where}: no rows of {cell}")
    pins = {(r.pin, r.state) for r in mine}
    if len(pins) != 1:
        raise RenderError(f"{where}: {cell} has rows of {len(pins)} ring pins or states, one expected")
    pin, when = pins.pop()
    try:
        out, function = kit.output(data, cell)
        state = logic.when_state(function, pin, when, kit.inputs(data, cell)) if when else {}
    except kit.KitError as e:
        raise RenderError(f"{where}: {e}") from None
    except logic.LogicError as e:
        raise RenderError(f"{where}: {cell}.{pin} state {{{when}}}: {e}") from None
    r_eq, cin = {}, {}
    for edge in linear.EDGES:
        sources = {r.source_ohm for r in mine if r.edge == edge and r.source == table.R_EQ}
        loads = {r.load_ff for r in mine if r.edge == edge and r.source in table.LINEAR}
        if len(sources) != 1 or len(loads) != 1:
            raise RenderError(f"{where}: {cell} {edge}: {len(sources)} R_eq values and {len(loads)} receiver loads "
                              f"on its linear rows, one of each expected")
        r_eq[edge], cin[edge] = sources.pop(), loads.pop() * 1e-15
    return cells.Driver(arcs.RingPin(cell, pin, out, when, state, 0.0), r_eq, cin)


def normalise(text, build):
    """The deck without the machine's paths: the kit root and the build folder by name."""
    root = os.environ.get("PDK_ROOT")
    if root:
        text = text.replace(root.rstrip("/"), "$PDK_ROOT")
    for folder in {str(Path(build)), str(Path(build).resolve())}:
        text = text.replace(folder, "build")
    return text


def text(cfg, corner, hdr, spec, build):
    """What a network's figures are made from: its deck, and for a transistor run the extracted
    netlist that the deck includes."""
    if isinstance(spec, linear.Network):
        return linear.deck(cfg, corner, spec)
    deck = cells.deck(cfg, corner, hdr, spec, [cells.first_point(cfg, corner, hdr, spec)], build)
    path = netlists.path("extracted", spec.driver.ring.cell, build)
    if not path.is_file():
        raise RenderError(f"{path}: not found; extract {spec.driver.ring.cell} (python -m calef extract)")
    return deck + "\n" + path.read_text()


def checksums(cfg, corner, specs_by_key, data, build):
    hdr = common.header_si(data["header"])
    done = {}
    out = {}
    for key, spec in specs_by_key.items():
        if id(spec) not in done:
            done[id(spec)] = hashlib.sha256(normalise(text(cfg, corner, hdr, spec, build), build).encode()).hexdigest()
        out[key] = done[id(spec)]
    return out


def stamp(cfg, corner, rows, wires, data, build):
    """The stage's rows, each with the checksum of its network's rendered inputs. The drivers are
    read back from the rows, as a check of a committed table reads them, so both render alike."""
    parsed = [table.parse(r) for r in rows]
    names = sorted({p.cell for p in parsed if p.source != table.STEP})
    drivers = {c: driver_of(data, c, parsed, "the wires stage's rows") for c in names}
    sums = checksums(cfg, corner, specs(wires, drivers, cells.slews(data, drivers)), data, build)
    missing = sorted(set(sums) - {p.network for p in parsed})
    if missing:
        raise RenderError(f"the wires stage built no row of {name(missing[0])}")
    out = []
    for r, p in zip(rows, parsed):
        if p.network not in sums:
            raise RenderError(f"the wires stage wrote a row of {name(p.network)}, which is not one of its networks")
        out.append(dict(r, checksum=sums[p.network]))
    return out
