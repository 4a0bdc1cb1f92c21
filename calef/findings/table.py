"""Times are written in ps, and delta_pct is the difference in % of abs(reference), so a negative
reference keeps the sign of the difference. What rank means depends on the kind (KINDS); within a
kind the rows are written worst first."""
import math
from dataclasses import dataclass

from ..benches import common

FIELDS = ["kind", "cell", "pin", "edge", "point", "measured_ps", "reference_ps", "delta_ps", "delta_pct", "rank"]

# kind -> what its measured and reference are, and what it is ranked by
KINDS = {
    "kit-table": ("the extracted run", "the shipped table", "abs(d) / max(5 % of abs(t_kit), 2 ps, 5 % of the input transition)"),
    "asymmetry": ("tPHL", "tPLH", "max(r, 1/r), r = tPHL/tPLH"),
    "monotonic": ("the shipped entry after the step", "the entry before it", "the fall (ps)"),
    "pre-layout": ("extracted", "plain", "abs(delta_pct)"),
    "pre-layout-junction": ("devices", "plain", "abs(delta_pct)"),
    "pre-layout-wiring": ("extracted", "devices", "abs(delta_pct)"),
}


class FindingsError(Exception):
    """Bad or missing input of the findings stage; the message names the file, cell and table."""


@dataclass(frozen=True)
class Finding:
    kind: str
    cell: str
    pin: str
    edge: str
    point: str
    measured: float   # ns
    reference: float  # ns
    rank: float

    @property
    def delta(self):
        return self.measured - self.reference

    @property
    def delta_pct(self):
        return 100 * self.delta / abs(self.reference) if self.reference else math.inf

    def row(self):
        return dict(kind=self.kind, cell=self.cell, pin=self.pin, edge=self.edge, point=self.point,
                    measured_ps=f"{self.measured * 1000:.4f}", reference_ps=f"{self.reference * 1000:.4f}",
                    delta_ps=f"{self.delta * 1000:.4f}", delta_pct=f"{self.delta_pct:.3f}", rank=f"{self.rank:.4f}")


def order(findings):
    """Worst first; equal ranks keep a fixed order by cell, pin, edge and point."""
    return sorted(findings, key=lambda f: (-f.rank, f.cell, f.pin, f.edge, f.point))


def worst(findings, n=1):
    return order(findings)[:n]


def write(path, findings):
    rows = [x.row() for kind in KINDS for x in order(x for x in findings if x.kind == kind)]
    return common.write_table(path, FIELDS, rows)
