"""A pre-layout deck is the kit's plain subcircuit, which has neither wiring nor junction
capacitance. The devices netlist (extracted, its capacitor cards removed) sits between the two,
as the interconnect study's deck without interconnect capacitance does (Section IV, Figure 12),
so extracted against plain splits into junction (devices against plain) and wiring (extracted
against devices); the picoseconds of the two parts add up to the whole."""
from ..fit import logical_effort as le
from .table import Finding, FindingsError

KINDS = ("extracted", "plain", "devices")
EDGES = ("tplh", "tphl")
# finding kind -> (measured, reference)
SPLIT = {"pre-layout": ("extracted", "plain"), "pre-layout-junction": ("devices", "plain"),
         "pre-layout-wiring": ("extracted", "devices")}


def split(cell, pin, edge, n, delays, where):
    """The three findings of one pin, edge and fan-out from {kind: delay (ns)}."""
    bad = [k for k in KINDS if delays[k] <= 0]
    if bad:
        raise FindingsError(f"{where}: {edge} at FO{n} is not positive on {', '.join(bad)}")
    return [Finding(kind, cell, pin, edge, f"FO{n}", delays[m], delays[r],
                    abs(100 * (delays[m] - delays[r]) / delays[r]))
            for kind, (m, r) in SPLIT.items()]


def scan(table, cells, fanouts):
    """Every pin whose kept state ran on all three kinds, each edge and fan-out."""
    out = []
    for cell, pin, sense, when, binate in table.kept_pins(cells):
        if not all(k in table.kinds(cell, pin, sense) for k in KINDS):
            continue
        name = le.label(pin, when, binate)
        for edge in EDGES:
            for n in fanouts:
                delays = {k: table.get(cell, pin, k, n, edge, sense) for k in KINDS}
                out += split(cell, name, edge, n, delays, f"{table.path}: {cell}.{name}")
    return out
