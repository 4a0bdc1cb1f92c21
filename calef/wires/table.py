import math
import re
from dataclasses import dataclass
from pathlib import Path

from ..benches import common

FIELDS = ["cell", "pin", "state", "edge", "metal", "width_um", "length_um", "wire_r_ohm", "wire_c_ff",
          "source", "source_ohm", "load_ff", "slew_ps", "method", "t50_ps", "checksum"]
STEP, R_EQ, R_EQ_LN2, CELL = "step", "r_eq", "r_eq_ln2", "cell"
SOLVER, NGSPICE, ELMORE, TRANSISTOR = "solver", "ngspice", "elmore", "transistor"
METHODS = {STEP: (SOLVER, NGSPICE, ELMORE), R_EQ: (SOLVER, NGSPICE), R_EQ_LN2: (SOLVER, NGSPICE), CELL: (TRANSISTOR,)}
NO_WIRE = "none"
NO_WIRE_KEY = (NO_WIRE, 0.0, 0.0)   # Row.wire of a network with no wire
_CHECKSUM = re.compile(r"[0-9a-f]{64}")
NUMBERS = ("width_um", "length_um", "wire_r_ohm", "wire_c_ff", "source_ohm", "load_ff", "slew_ps", "t50_ps")
LINEAR = (R_EQ, R_EQ_LN2)


class TableError(Exception):
    pass


@dataclass(frozen=True)
class Row:
    cell: str
    pin: str
    state: str
    edge: str
    metal: str
    width_um: float
    length_um: float
    wire_r_ohm: float
    wire_c_ff: float
    source: str
    source_ohm: float
    load_ff: float
    slew_ps: float
    method: str
    t50_ps: float
    checksum: str

    @property
    def wire(self):
        return (self.metal, self.width_um, self.length_um)

    @property
    def network(self):
        """Everything but the method: the rows of one network share it."""
        return (self.cell, self.edge, self.wire, self.source, self.slew_ps)


def wire_of(wire):
    """(metal, width, length, r, c) of a Wire, zeros where there is none."""
    if wire is None:
        return NO_WIRE, 0, 0, 0, 0
    g = wire.geometry
    return g.metal, g.width, g.length, wire.r_ohm, wire.c_f


def row(net, method, t50_s, checksum=""):
    return _format(net.cell, net.pin, net.state, net.edge, *wire_of(net.wire), net.source, net.r_source,
                   net.load, 0.0, method, t50_s, checksum)


def cell_row(cell, pin, state, edge, wire, load_f, slew_s, t50_s, checksum=""):
    """A transistor run under a ramp of slew_s; `wire` None for the driver straight into the receiver."""
    return _format(cell, pin, state, edge, *wire_of(wire), CELL, 0, load_f, slew_s, TRANSISTOR, t50_s, checksum)


def _format(cell, pin, state, edge, metal, width, length, r, c, source, r_source, load, slew, method, t50,
            checksum):
    return dict(cell=cell, pin=pin, state=state, edge=edge, metal=metal, width_um=f"{width:g}",
                length_um=f"{length:g}", wire_r_ohm=f"{r:.7g}", wire_c_ff=f"{c * 1e15:.7g}", source=source,
                source_ohm=f"{r_source:.7g}", load_ff=f"{load * 1e15:.7g}", slew_ps=f"{slew * 1e12:.7g}",
                method=method, t50_ps=f"{t50 * 1e12:.7g}", checksum=checksum)


def sort_key(r):
    return (r["cell"], r["edge"], r["metal"], float(r["width_um"]), float(r["length_um"]), r["source"],
            float(r["slew_ps"]), r["method"])


def write(path, rows, first_line=None):
    return common.write_table(path, FIELDS, sorted(rows, key=sort_key), first_line=first_line)


def parse(r):
    """A row as written (strings) as a Row; a number that does not parse raises ValueError."""
    return Row(**dict(r, **{k: float(r[k]) for k in NUMBERS}))


def read(path):
    """wires.csv as Rows. A missing file, a garbled or duplicated line, a delay that is not a
    positive finite number, a wire of zero or negative length, a source and method that do not
    go together, or a checksum that is not one or not its network's each fail, naming the file
    and the line."""
    path = Path(path)
    out, seen, sums = [], set(), {}
    for n, r in common.read_table(path, FIELDS, TableError, "wires"):
        if None in r or None in r.values():
            raise TableError(f"{path}: line {n}: garbled line, {len(FIELDS)} fields expected")
        try:
            x = parse(r)
        except ValueError:
            raise TableError(f"{path}: line {n}: garbled number in {dict(r)}") from None
        _check(path, n, x)
        key = x.network + (x.method,)
        if key in seen:
            raise TableError(f"{path}: line {n}: a second {x.method} row of the same network")
        seen.add(key)
        if sums.setdefault(x.network, x.checksum) != x.checksum:
            raise TableError(f"{path}: line {n}: a checksum that the other rows of its network do not carry")
        out.append(x)
    if not out:
        raise TableError(f"{path}: no rows")
    return out


def _check(path, n, x):
    where = f"{path}: line {n}:"
    bad = [k for k in NUMBERS if not math.isfinite(getattr(x, k))]
    if bad:
        raise TableError(f"{where} {', '.join(bad)} not finite")
    if not _CHECKSUM.fullmatch(x.checksum):
        raise TableError(f"{where} checksum {x.checksum!r} is not a SHA-256 in hex")
    if x.t50_ps <= 0:
        raise TableError(f"{where} delay {x.t50_ps} ps is not positive")
    if x.method not in METHODS.get(x.source, ()):
        raise TableError(f"{where} source {x.source!r} and method {x.method!r} do not go together")
    if x.edge not in (common.RISE, common.FALL):
        raise TableError(f"{where} edge {x.edge!r}")
    if (x.source == CELL) != (x.slew_ps > 0) or x.slew_ps < 0:
        raise TableError(f"{where} input slew {x.slew_ps} ps: a transistor run needs one, a linear network none")
    if x.source in LINEAR and x.source_ohm <= 0:
        raise TableError(f"{where} source resistance {x.source_ohm} ohm is not positive")
    if x.metal == NO_WIRE:
        if x.source == STEP or any(getattr(x, k) != 0 for k in ("width_um", "length_um", "wire_r_ohm", "wire_c_ff")):
            raise TableError(f"{where} a network with no wire needs a cell's source and zero geometry")
        return
    if x.length_um <= 0 or x.width_um <= 0:
        raise TableError(f"{where} wire {x.width_um} um wide and {x.length_um} um long: a size must be positive")
    if x.wire_r_ohm <= 0 or x.wire_c_ff <= 0:
        raise TableError(f"{where} wire resistance and capacitance must be positive")
