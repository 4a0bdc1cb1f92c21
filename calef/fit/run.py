"""Every pin and kept side state of the fan-out table, on every netlist kind, with the inverter's
tau of the same output edge, kind and method. A pin the table lacks, or a kind on which the
inverter did not run, is listed as not fitted.
"""
import csv
from pathlib import Path

from .. import config
from ..benches import common, fanout
from . import logical_effort as le

FIELDS_HEAD = ["cell", "pin", "timing_sense", "state", "kind", "edge", "method", "tau_ps", "g", "p"]


class FitTableError(Exception):
    pass


def fields(fanouts):
    """The header: an error column for every fan-out that some method holds out."""
    return FIELDS_HEAD + [f"error_fo{n}_pct" for n in le.held_out_by_any(fanouts)]


def settings(cfg):
    f = cfg.get("fit")
    if not isinstance(f, dict) or not {"inverter", "inverter_pin", "miss_fanout", "miss_pct", "check_pct"} <= set(f):
        raise FitTableError(f"{cfg['_path']}: [fit] needs inverter, inverter_pin, miss_fanout, miss_pct and check_pct")
    return f


def delays(table, cell, pin, sense, kind, edge, fanouts):
    return {n: table.get(cell, pin, kind, n, le.EDGES[edge], sense) for n in fanouts}


def where(cell, pin, edge, kind):
    return f"{cell}.{pin} {edge} ({kind})"


def fit_pin(table, cell, pin, sense, when, kind, taus, fanouts, binate):
    """The fits of one pin and kind, each edge and method; taus[(edge, method)] is the
    inverter's, or None where this pin is the inverter."""
    out = []
    for edge in le.EDGES:
        d = delays(table, cell, pin, sense, kind, edge, fanouts)
        at = where(cell, le.label(pin, when, binate), edge, kind)
        for method in le.METHODS:
            line = le.SOLVES[method](d, at)
            if taus is None:
                tau, p = le.inverter(line, at)
                g = 1.0
            else:
                tau = taus[(edge, method)]
                g, p = le.effort(line, tau)
            errors = le.errors(line, d, le.held_out(method, fanouts), at)
            out.append(le.Fit(cell, le.label(pin, when, binate), sense, when, kind, edge, method, tau, g, p, errors))
    return out


def fit_table(cfg, table, cells):
    """(fits, not fitted) for `cells` from a read fanout.csv. The inverter's fits come first,
    whether or not it is among the cells, because every other fit takes its tau."""
    s = settings(cfg)
    fanouts = sorted(cfg["fanout"]["fanouts"])
    inv, inv_pin = s["inverter"], s["inverter_pin"]
    if inv not in table.cells() or inv_pin not in table.pins(inv):
        raise FitTableError(f"{table.path}: no rows of the inverter {inv}.{inv_pin}, whose tau every fit takes; "
                            f"run `python -m calef fanout --cells {inv}`")
    inv_sense = table.sense(inv, inv_pin)
    inv_fits, taus = [], {}
    for kind in table.kinds(inv, inv_pin, inv_sense):
        fits = fit_pin(table, inv, inv_pin, inv_sense, "", kind, None, fanouts, False)
        inv_fits += fits
        taus[kind] = {(f.edge, f.method): f.tau for f in fits}

    fits, skipped = list(inv_fits), []
    for cell in cells:
        if cell not in table.cells():
            skipped.append(f"{cell}: no fan-out runs")
            continue
        for pin in table.pins(cell):
            kept = table.kept(cell, pin)
            for sense, when in kept:
                name = le.label(pin, when, len(kept) > 1)
                for kind in table.kinds(cell, pin, sense):
                    if (cell, pin) == (inv, inv_pin):
                        continue
                    if kind not in taus:
                        skipped.append(f"{cell}.{name} ({kind}): the inverter did not run on {kind}")
                    else:
                        fits += fit_pin(table, cell, pin, sense, when, kind, taus[kind], fanouts, len(kept) > 1)
    return fits, skipped


def not_run(cfg, table, cells, inputs):
    """Cells, pins and netlist kinds of the mission that the table holds no runs of."""
    out = [f"{c}: not in the scope" for c in cfg["cells"]["mission"] if c not in cells]
    kinds = cfg["fanout"]["kinds"]
    for cell in cells:
        if cell not in table.cells():
            continue
        for pin in inputs(cell):
            if pin not in table.pins(cell):
                out.append(f"{cell}.{pin}: no fan-out runs")
                continue
            kept = table.kept(cell, pin)
            for sense, when in kept:
                absent = [k for k in kinds if k not in table.kinds(cell, pin, sense)]
                if absent:
                    out.append(f"{cell}.{le.label(pin, when, len(kept) > 1)}: not run on {', '.join(absent)}")
    return out


def row(fit, fanouts):
    r = dict(cell=fit.cell, pin=fit.pin, timing_sense=fit.sense, state=fit.state, kind=fit.kind, edge=fit.edge,
             method=fit.method, tau_ps=f"{fit.tau * 1000:.6g}", g=f"{fit.g:.6g}", p=f"{fit.p:.6g}")
    for n in le.held_out_by_any(fanouts):
        r[f"error_fo{n}_pct"] = f"{fit.errors[n]:.4f}" if n in fit.errors else ""
    return r


def write(path, fits, fanouts, first_line=None):
    """One row a fit; `first_line`, where given, is written first as a # comment."""
    return common.write_table(path, fields(fanouts), (row(fit, fanouts) for fit in fits), first_line)


def read(path, fanouts):
    """Fits of a fit table; a garbled row or a header of another layout fails, naming the file and line."""
    path = Path(path)
    if not path.is_file():
        raise FitTableError(f"{path}: not found; run `python -m calef fit`")
    with open(path, newline="") as f:
        lines = [line for line in f if not line.startswith("#")]
    reader = csv.DictReader(lines)
    if reader.fieldnames != fields(fanouts):
        raise FitTableError(f"{path}: header {reader.fieldnames}, expected {fields(fanouts)}")
    fits = []
    for n, r in enumerate(reader, 2):
        if None in r or None in r.values() or r["edge"] not in le.EDGES or r["method"] not in le.METHODS:
            raise FitTableError(f"{path}: line {n}: garbled row {dict(r)}")
        try:
            errors = {k: float(r[f"error_fo{k}_pct"]) for k in le.held_out(r["method"], fanouts)}
            fits.append(le.Fit(r["cell"], r["pin"], r["timing_sense"], r["state"], r["kind"], r["edge"],
                               r["method"], float(r["tau_ps"]) / 1000, float(r["g"]), float(r["p"]), errors))
        except ValueError:
            raise FitTableError(f"{path}: line {n}: garbled row {dict(r)}") from None
    return fits


def pending_row(fit, fanout, limit_pct):
    return (f"fit:{fit.name}", f"error at FO{fanout} {fit.errors[fanout]:+.1f} %, past {limit_pct:g} % "
                               f"(extracted; a finding, not a gate)")


def run(cfg, cells, build=None):
    """Fit, write build/data/fit.csv and return (fan-out table, fits, not fitted, misses)."""
    build = Path(build or config.BUILD)
    s = settings(cfg)
    fanouts = sorted(cfg["fanout"]["fanouts"])
    table = fanout.read(build / "data" / "fanout.csv", fanouts)
    fits, skipped = fit_table(cfg, table, cells)
    write(build / "data" / "fit.csv", fits, fanouts)
    return table, fits, skipped, le.misses(fits, s["miss_fanout"], s["miss_pct"])
