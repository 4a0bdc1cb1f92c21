"""A difference from a shipped entry is scaled by max(5 % of abs(t_kit), 2 ps, 5 % of the input
transition). Without the 2 ps floor a near-zero kit entry would lead the ranking on a fraction of
a picosecond; abs(t_kit) keeps a negative entry from flipping the sign. Without the slew term
the slow-input, light-load entries lead: there a small shift of the switching threshold moves the
50 % crossing by a share of the whole ramp.
"""
from dataclasses import dataclass

from .table import Finding, FindingsError


@dataclass(frozen=True)
class Bound:
    pct: float       # of abs(t_kit)
    floor: float     # ns
    slew_pct: float  # of the input transition

    def scale(self, kit, slew):
        return max(self.pct / 100 * abs(kit), self.floor, self.slew_pct / 100 * slew)


def bound(limits, slew_pct):
    """The arc bound of the locked limits (5 % or 2 ps) with the slew term."""
    return Bound(float(limits["arc_error_pct"]), float(limits["arc_error_ps"]) / 1000, float(slew_pct))


def point(slew, load):
    return f"{slew:.7g} ns, {load:.7g} pF"


def entries(tables, rule):
    """Every entry of every shipped table as a kit-table Finding, ranked by `rule`; the finding
    proper is the entry whose rank exceeds 1."""
    out = []
    for t in tables:
        for i, slew in enumerate(t.index_1):
            for j, load in enumerate(t.index_2):
                kit, run = t.kit[i][j], t.run[i][j]
                out.append(Finding("kit-table", t.cell, t.pin, t.table, point(slew, load), run, kit,
                                   abs(run - kit) / rule.scale(kit, slew)))
    return out


def findings(tables, rule):
    return [f for f in entries(tables, rule) if f.rank > 1]


def place(ranked, cell, pin, table, at):
    """The 1-based place of one entry in a list ranked worst first, and the entry."""
    for k, f in enumerate(ranked, 1):
        if (f.cell, f.pin, f.edge, f.point) == (cell, pin, table, at):
            return k, f
    raise FindingsError(f"cell {cell} table {table} of {pin} has no entry at {at}")
