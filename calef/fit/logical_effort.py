"""The delay of a pin against its electrical effort h is the line t = tau·(g·h + p) (the fan-out
paper, Sections II.C and II.E). On the FO-n benches the load is n copies of the same pin, so
h = n. For the inverter g = 1, and the line's slope is tau and its intercept tau·p; any other pin
takes the inverter's tau of the same output edge and netlist kind, so g is its slope over tau and
p its intercept over tau.
"""
from dataclasses import dataclass, field

import numpy as np

# output edge -> fanout.csv figure
EDGES = {"rise": "tplh", "fall": "tphl", "average": "tavg"}
METHODS = ("two-point", "least-squares")
# the least-squares line's fan-outs (the paper's FO1, FO2, FO4 and FO8 benches)
LINE_FANOUTS = (1, 2, 4, 8)
CALIBRATION = {"two-point": (1, 4), "least-squares": LINE_FANOUTS}


class FitError(Exception):
    """A fit that cannot be made; names the cell, pin, edge and fan-out."""


@dataclass(frozen=True)
class Line:
    slope: float      # ns per unit of h
    intercept: float  # ns

    def at(self, h):
        return self.slope * h + self.intercept


@dataclass
class Fit:
    cell: str
    pin: str
    sense: str
    state: str
    kind: str
    edge: str
    method: str
    tau: float        # ns, the inverter's
    g: float
    p: float
    errors: dict = field(default_factory=dict)   # held-out fan-out -> % of the run

    @property
    def name(self):
        return f"{self.cell}.{self.pin}.{self.edge}.{self.method}"

    @property
    def input(self):
        """The pin of the fan-out table, without the side state that label() adds."""
        return self.pin.partition("{")[0]


def label(pin, when, binate):
    """A pin's name in fits and pending rows; a binate pin carries its side state."""
    return f"{pin}{{{when}}}" if binate else pin


def _delays(delays, fanouts, where):
    out = []
    for n in fanouts:
        if n not in delays:
            raise FitError(f"{where}: no delay at FO{n}")
        t = delays[n]
        if not t > 0:
            raise FitError(f"{where}: delay at FO{n} is {t} ns; a fit needs a positive delay")
        out.append(t)
    return out


def two_point(delays, where):
    """The line through FO1 and FO4, equations 28 to 30: tau·3 = t(FO4) - t(FO1) for the inverter."""
    t1, t4 = _delays(delays, (1, 4), where)
    slope = (t4 - t1) / 3
    return Line(slope, t1 - slope)


def least_squares(delays, where, fanouts=LINE_FANOUTS):
    """The least-squares line of delay against fan-out (equation 15)."""
    if len(set(fanouts)) < 2:
        raise FitError(f"{where}: a line needs two distinct fan-outs, given "
                       + ", ".join(f"FO{n}" for n in fanouts))
    h = np.array(fanouts, dtype=float)
    t = np.array(_delays(delays, fanouts, where))
    dh = h - h.mean()
    slope = float(dh @ (t - t.mean()) / (dh @ dh))
    return Line(slope, float(t.mean() - slope * h.mean()))


SOLVES = {"two-point": two_point, "least-squares": least_squares}


def inverter(line, where):
    """tau and p of the inverter (g = 1): equations 30 and 31."""
    if not line.slope > 0:
        raise FitError(f"{where}: delay does not rise with fan-out (slope {line.slope} ns), so tau is not positive")
    return line.slope, line.intercept / line.slope


def effort(line, tau):
    """g and p of a pin with the inverter's tau."""
    return line.slope / tau, line.intercept / tau


def held_out(method, fanouts):
    return [n for n in fanouts if n not in CALIBRATION[method]]


def held_out_by_any(fanouts):
    """The fan-outs that at least one method does not calibrate on."""
    return sorted({n for m in METHODS for n in held_out(m, fanouts)})


def errors(line, delays, fanouts, where):
    """The line's prediction at each fan-out in % of the run there."""
    runs = _delays(delays, fanouts, where)
    return {n: 100.0 * (line.at(n) - t) / t for n, t in zip(fanouts, runs)}


def worst(fits):
    """The fit and fan-out of the largest held-out error in magnitude; the first on a tie."""
    best = None
    for f in fits:
        for n, e in f.errors.items():
            if best is None or abs(e) > abs(best[2]):
                best = (f, n, e)
    return best


def worst_per_cell(fits):
    """{cell: (fit, fan-out, error %)} over the fits of each cell."""
    cells = {}
    for f in fits:
        cells.setdefault(f.cell, []).append(f)
    return {c: worst(fs) for c, fs in cells.items()}


def misses(fits, fanout, limit_pct, kind="extracted"):
    """Fits of `kind` whose error at `fanout` is past the limit in magnitude."""
    out = []
    for f in fits:
        if f.kind != kind:
            continue
        if fanout not in f.errors:
            raise FitError(f"{f.name} ({f.kind}): no held-out error at FO{fanout}")
        if abs(f.errors[fanout]) > limit_pct:
            out.append(f)
    return out
