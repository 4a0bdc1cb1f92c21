from dataclasses import dataclass
from pathlib import Path

from ..benches import common

FIELDS = ["cell", "pin", "state", "stages", "fanout", "wire", "metal", "width_um", "length_um",
          "sta_period_ps", "sta_freq_mhz", "ngspice_period_ps", "ngspice_freq_mhz", "error_pct",
          "view_period_ps", "view_freq_mhz", "view_error_pct", "ngspice_tplh_ps", "ngspice_tphl_ps",
          "sta_tplh_ps", "sta_tphl_ps", "worst_stage_error_pct", "kit_period_ps", "kit_error_pct", "checksum"]
INTEGERS = ("stages", "fanout")
NUMBERS = ("width_um", "length_um", "sta_period_ps", "sta_freq_mhz", "ngspice_period_ps", "ngspice_freq_mhz",
           "error_pct", "view_period_ps", "view_freq_mhz", "view_error_pct", "ngspice_tplh_ps", "ngspice_tphl_ps",
           "sta_tplh_ps", "sta_tphl_ps", "worst_stage_error_pct", "kit_period_ps", "kit_error_pct")
POSITIVE = ("sta_period_ps", "sta_freq_mhz", "ngspice_period_ps", "ngspice_freq_mhz", "view_period_ps",
            "view_freq_mhz", "ngspice_tplh_ps", "ngspice_tphl_ps", "sta_tplh_ps", "sta_tphl_ps", "kit_period_ps")


class TableError(Exception):
    pass


@dataclass(frozen=True)
class Row:
    cell: str
    pin: str
    state: str
    stages: int
    fanout: int
    wire: str
    metal: str
    width_um: float
    length_um: float
    sta_period_ps: float
    sta_freq_mhz: float
    ngspice_period_ps: float
    ngspice_freq_mhz: float
    error_pct: float
    view_period_ps: float
    view_freq_mhz: float
    view_error_pct: float
    ngspice_tplh_ps: float
    ngspice_tphl_ps: float
    sta_tplh_ps: float
    sta_tphl_ps: float
    worst_stage_error_pct: float
    kit_period_ps: float
    kit_error_pct: float
    checksum: str

    @property
    def key(self):
        return (self.cell, self.pin, self.state, self.stages, self.fanout, self.wire)


def error_pct(model, reference):
    return (model - reference) / reference * 100


def worst_stage(sta_tplh, sta_tphl, tplh, tphl):
    """The stage arc error (%) of larger size, its sign kept; a tie goes to tPLH."""
    errors = [error_pct(sta_tplh, tplh), error_pct(sta_tphl, tphl)]
    return max(errors, key=abs)


def row(ring, sta, view, measured, kit, time_s, checksum):
    """A ring's row: `sta`, `view` and `kit` are the laps on the project Liberty, on the ring's
    state view of it and on the kit Liberty (library time units), `measured` ngspice's period and
    stage delays (s)."""
    ps = time_s / 1e-12
    sta_period, view_period, kit_period = sta.period * ps, view.period * ps, kit.period * ps
    spice_period = measured.period / 1e-12
    tplh, tphl = measured.tplh / 1e-12, measured.tphl / 1e-12
    # a rise at `in` reaches the second stage as a fall
    sta_tphl, sta_tplh = sta.stage_rise * ps, sta.stage_fall * ps
    g = None if ring.wire is None else ring.wire.geometry
    return dict(
        cell=ring.cell, pin=ring.pin, state=ring.when, stages=str(ring.stages), fanout=str(ring.fanout),
        wire=ring.width, metal=g.metal if g else "none", width_um=f"{g.width:g}" if g else "0",
        length_um=f"{g.length:g}" if g else "0", sta_period_ps=f"{sta_period:.7g}",
        sta_freq_mhz=f"{1e6 / sta_period:.7g}", ngspice_period_ps=f"{spice_period:.7g}",
        ngspice_freq_mhz=f"{1e6 / spice_period:.7g}", error_pct=f"{error_pct(sta_period, spice_period):.4f}",
        view_period_ps=f"{view_period:.7g}", view_freq_mhz=f"{1e6 / view_period:.7g}",
        view_error_pct=f"{error_pct(view_period, spice_period):.4f}",
        ngspice_tplh_ps=f"{tplh:.7g}", ngspice_tphl_ps=f"{tphl:.7g}", sta_tplh_ps=f"{sta_tplh:.7g}",
        sta_tphl_ps=f"{sta_tphl:.7g}", worst_stage_error_pct=f"{worst_stage(sta_tplh, sta_tphl, tplh, tphl):.4f}",
        kit_period_ps=f"{kit_period:.7g}", kit_error_pct=f"{error_pct(kit_period, spice_period):.4f}",
        checksum=checksum)


def derived(where, x):
    """The errors and frequencies of a row follow from its periods and delays, as written (the
    errors to 4 decimals, the rest to 7 digits); a row edited in one column alone fails."""
    expected = {"error_pct": error_pct(x.sta_period_ps, x.ngspice_period_ps),
                "view_error_pct": error_pct(x.view_period_ps, x.ngspice_period_ps),
                "kit_error_pct": error_pct(x.kit_period_ps, x.ngspice_period_ps),
                "worst_stage_error_pct": worst_stage(x.sta_tplh_ps, x.sta_tphl_ps, x.ngspice_tplh_ps, x.ngspice_tphl_ps)}
    for k, v in expected.items():
        if abs(getattr(x, k) - v) > 1e-3:
            raise TableError(f"{where} {k} {getattr(x, k)} does not follow from the row's periods and delays ({v:.4f})")
    for k, period in (("sta_freq_mhz", x.sta_period_ps), ("view_freq_mhz", x.view_period_ps),
                      ("ngspice_freq_mhz", x.ngspice_period_ps)):
        if abs(getattr(x, k) * period / 1e6 - 1) > 1e-5:
            raise TableError(f"{where} {k} {getattr(x, k)} is not 1 / {period} ps")


def sort_key(r):
    return (r["cell"], r["pin"], r["state"], int(r["stages"]), int(r["fanout"]), r["wire"])


def write(path, rows, first_line=None):
    return common.write_table(path, FIELDS, sorted(rows, key=sort_key), first_line=first_line)


def parse(r):
    return Row(**dict(r, **{k: int(r[k]) for k in INTEGERS}, **{k: float(r[k]) for k in NUMBERS}))


def checked(where, x):
    """A ring has an odd count of at least three stages and a fan-out of one or more, and its errors
    and frequencies follow from its periods and delays."""
    if x.stages < 3 or x.stages % 2 == 0 or x.fanout < 1:
        raise TableError(f"{where} {x.stages} stages at FO{x.fanout}: a ring has an odd count of at least 3")
    derived(where, x)


def read(path):
    """rings.csv as Rows. A missing file, a garbled or repeated line, a figure that is not finite,
    a period or delay that is not positive, or a checksum that is not a SHA-256 fails, naming the
    file and the line."""
    return common.read_checked(Path(path), FIELDS, TableError, "rings", parse, NUMBERS, POSITIVE, checked, "ring")
