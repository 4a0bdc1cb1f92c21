from dataclasses import dataclass
from pathlib import Path

from .. import logic
from ..benches import common

FIELDS = ["cell", "pin", "timing_sense", "state", "fanout", "edge", "window_ns", "ngspice_ps", "sta_ps",
          "error_pct", "ngspice_cell_ps", "sta_cell_ps", "cell_error_pct", "kit_ps", "kit_error_pct", "checksum"]
NUMBERS = ("window_ns", "ngspice_ps", "sta_ps", "error_pct", "ngspice_cell_ps", "sta_cell_ps", "cell_error_pct",
           "kit_ps", "kit_error_pct")
POSITIVE = ("window_ns", "ngspice_ps", "sta_ps", "ngspice_cell_ps", "sta_cell_ps", "kit_ps")
EDGES = (common.RISE, common.FALL)
SENSES = (logic.NEGATIVE, logic.POSITIVE)


class TableError(Exception):
    pass


@dataclass(frozen=True)
class Row:
    """A bench and edge: `edge` is the edge at the bench input and at the cell's output; the path
    runs from the bench input through the shaping stage and the cell to the cell's output, and
    the cell's share from the shaping stage's output."""
    cell: str
    pin: str
    timing_sense: str
    state: str
    fanout: int
    edge: str
    window_ns: float
    ngspice_ps: float
    sta_ps: float
    error_pct: float
    ngspice_cell_ps: float
    sta_cell_ps: float
    cell_error_pct: float
    kit_ps: float
    kit_error_pct: float
    checksum: str

    @property
    def key(self):
        return (self.cell, self.pin, self.timing_sense, self.state, self.fanout, self.edge)

    @property
    def deck(self):
        return (self.cell, self.pin, self.timing_sense, self.state)


def error_pct(model, reference):
    return (model - reference) / reference * 100


def window_text(stop_s):
    """The first window as paths.csv writes it (ns); the checksum renders the deck from this text."""
    return f"{stop_s / 1e-9:.10g}"


def window_of(row):
    """A read row's window as it was written."""
    return f"{row.window_ns:.10g}"


def row(bench, timed, kit, spice_path, spice_cell, stop_text, time_s, checksum):
    """A bench and edge's row: `timed` and `kit` are OpenSTA's Timed on the project and the kit
    Liberty (library time units), spice_path and spice_cell ngspice's path and the cell's own
    delay (s)."""
    ps = time_s / 1e-12
    sta, sta_cell, kit_path = timed.path * ps, timed.cell * ps, kit.path * ps
    path, cell = spice_path / 1e-12, spice_cell / 1e-12
    return dict(
        cell=bench.cell, pin=bench.pin, timing_sense=bench.sense, state=bench.when, fanout=str(timed.fanout),
        edge=timed.edge, window_ns=stop_text, ngspice_ps=f"{path:.7g}", sta_ps=f"{sta:.7g}",
        error_pct=f"{error_pct(sta, path):.4f}", ngspice_cell_ps=f"{cell:.7g}", sta_cell_ps=f"{sta_cell:.7g}",
        cell_error_pct=f"{error_pct(sta_cell, cell):.4f}", kit_ps=f"{kit_path:.7g}",
        kit_error_pct=f"{error_pct(kit_path, path):.4f}", checksum=checksum)


def derived(where, x):
    """The errors of a row follow from its delays, as written (to 4 decimals from 7 digits); a row
    edited in one column alone fails."""
    expected = {"error_pct": error_pct(x.sta_ps, x.ngspice_ps),
                "cell_error_pct": error_pct(x.sta_cell_ps, x.ngspice_cell_ps),
                "kit_error_pct": error_pct(x.kit_ps, x.ngspice_ps)}
    for k, v in expected.items():
        if abs(getattr(x, k) - v) > 1e-3:
            raise TableError(f"{where} {k} {getattr(x, k)} does not follow from the row's delays ({v:.4f})")


def sort_key(r):
    return (r["cell"], r["pin"], r["timing_sense"], r["state"], int(r["fanout"]), r["edge"])


def write(path, rows, first_line=None):
    return common.write_table(path, FIELDS, sorted(rows, key=sort_key), first_line=first_line)


def parse(r):
    return Row(**dict(r, fanout=int(r["fanout"]), **{k: float(r[k]) for k in NUMBERS}))


def checked(where, x):
    """A row's edge, sense and fan-out are known ones, each cell's share lies inside its path, and
    its errors follow from its delays."""
    if x.edge not in EDGES or x.timing_sense not in SENSES or x.fanout < 1:
        raise TableError(f"{where} edge {x.edge!r}, timing_sense {x.timing_sense!r}, FO{x.fanout}: "
                         f"an edge of {'/'.join(EDGES)}, a sense of {'/'.join(SENSES)} and a fan-out of 1 or more")
    for k, whole in (("ngspice_cell_ps", "ngspice_ps"), ("sta_cell_ps", "sta_ps")):
        if getattr(x, k) >= getattr(x, whole):
            raise TableError(f"{where} {k} {getattr(x, k)} is not a share of {whole} {getattr(x, whole)}")
    derived(where, x)


def read(path):
    """paths.csv as Rows. A missing file, a garbled or repeated line, a figure that is not finite,
    a delay or window that is not positive, a cell's share not inside its path, an unknown edge
    or sense, or a checksum that is not a SHA-256 fails, naming the file and the line."""
    return common.read_checked(Path(path), FIELDS, TableError, "paths", parse, NUMBERS, POSITIVE, checked,
                               "bench and edge")
