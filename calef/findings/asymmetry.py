"""The fan-out paper sets out tPHL/tPLH (Section VII.C, Table III), where every ratio is above 1.
On sky130 the pull-up is the slower network and every ratio is below 1, so the worst asymmetry
is ranked by max(r, 1/r) and named by its slower edge; the ratio itself is kept."""
from ..fit import logical_effort as le
from .table import Finding, FindingsError

KINDS = ("extracted", "plain")


def ratio(tphl, tplh, where):
    if tphl <= 0 or tplh <= 0:
        raise FindingsError(f"{where}: tPHL {tphl * 1000:.3f} ps and tPLH {tplh * 1000:.3f} ps; a ratio "
                            f"needs both delays positive")
    return tphl / tplh


def slower(r):
    return "tphl" if r > 1 else "tplh" if r < 1 else "neither"


def severity(r):
    return max(r, 1 / r)


def point(n, kind):
    return f"FO{n}, {kind}"


def fanout_and_kind(finding_point):
    """(n, netlist kind) back from a point that point() wrote."""
    fo, kind = finding_point.split(", ")
    return int(fo[2:]), kind


def finding(cell, pin, n, kind, tphl, tplh, where):
    r = ratio(tphl, tplh, where)
    return Finding("asymmetry", cell, pin, slower(r), point(n, kind), tphl, tplh, severity(r))


def scan(table, cells, fanouts):
    """A finding a pin, fan-out and netlist kind, on the kinds of KINDS that ran."""
    out = []
    for cell, pin, sense, when, binate in table.kept_pins(cells):
        name = le.label(pin, when, binate)
        for kind in (k for k in KINDS if k in table.kinds(cell, pin, sense)):
            for n in fanouts:
                tphl = table.get(cell, pin, kind, n, "tphl", sense)
                tplh = table.get(cell, pin, kind, n, "tplh", sense)
                out.append(finding(cell, name, n, kind, tphl, tplh, f"{table.path}: {cell}.{name} FO{n} ({kind})"))
    return out
