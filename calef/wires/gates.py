import sys
from pathlib import Path

from .. import config, gate, kit, netlists, spice
from ..gate import Worst
from ..benches import cin
from . import cells as cellruns
from . import committed, geometry, render, table

COMMITTED = config.ROOT / "reports" / "wires.csv"

SOLVER_PCT, SOLVER_PS = 3.0, 1.0


class GateError(Exception):
    pass


def worst(items):
    """The (value, what) of largest value; a tie goes to the first given."""
    items = list(items)
    if not items:
        raise GateError("nothing to judge")
    return Worst(*max(items, key=lambda item: item[0]))


def pairs(rows, source_in, a, b):
    """(network, row a, row b) of every network of these sources that has both methods."""
    by = {}
    for r in rows:
        if r.source in source_in:
            by.setdefault(r.network, {})[r.method] = r
    out = []
    for net, methods in sorted(by.items()):
        if a not in methods or b not in methods:
            raise GateError(f"network {describe(methods[next(iter(methods))])} lacks its {a} or {b} row")
        out.append((net, methods[a], methods[b]))
    return out


def describe(r):
    wire = "no wire" if r.metal == table.NO_WIRE else f"{r.metal} {r.width_um:g} um x {r.length_um:g} um"
    who = "bare wire" if r.source == table.STEP else f"{r.cell} {r.edge}, source {r.source}"
    return f"{who}, {wire}"


def solver_ratio(solver_ps, ngspice_ps):
    """abs(solver - ngspice) over the larger of 3 % of ngspice and 1 ps."""
    return abs(solver_ps - ngspice_ps) / max(SOLVER_PCT / 100 * ngspice_ps, SOLVER_PS)


def error_pct(model_ps, reference_ps):
    return (model_ps - reference_ps) / reference_ps * 100


def solver_gate(rows):
    items = [(solver_ratio(s.t50_ps, n.t50_ps), describe(s))
             for _, s, n in pairs(rows, (table.STEP, table.R_EQ, table.R_EQ_LN2), table.SOLVER, table.NGSPICE)]
    return worst(items)


def elmore_gate(rows):
    items = [(abs(error_pct(e.t50_ps, n.t50_ps)), describe(e))
             for _, e, n in pairs(rows, (table.STEP,), table.ELMORE, table.NGSPICE)]
    return worst(items)


def driver_figures(rows, min_wire_ff, first_slew_ps):
    """For each cell and edge: the network of most wire capacitance, its R_eq / ln 2 solver
    delay, its transistor run under the kit grid's first slew (first_slew_ps, by cell) and the
    error (%). A cell and edge whose heaviest wire holds less than min_wire_ff, or that has no
    transistor run of that wire under that slew, fails."""
    linear = {}
    runs = {}
    for r in rows:
        if r.source == table.R_EQ_LN2 and r.method == table.SOLVER and r.metal != table.NO_WIRE:
            linear.setdefault((r.cell, r.edge), []).append(r)
        if r.source == table.CELL:
            runs[(r.cell, r.edge, r.wire, r.slew_ps)] = r
    if not linear:
        raise GateError("no R_eq / ln 2 solver rows")
    out = []
    for (cell, edge), group in sorted(linear.items()):
        heavy = worst([(r.wire_c_ff, r) for r in group]).what
        if heavy.wire_c_ff < min_wire_ff:
            raise GateError(f"{cell} {edge}: the heaviest wire holds {heavy.wire_c_ff:.7g} fF, "
                            f"less than the {min_wire_ff:g} fF the driver check needs")
        if cell not in first_slew_ps:
            raise GateError(f"{cell}: no first slew of the kit grid")
        run = runs.get((cell, edge, heavy.wire, first_slew_ps[cell]))
        if run is None:
            raise GateError(f"{cell} {edge}: no transistor run of {describe(heavy)} under the first slew, "
                            f"{first_slew_ps[cell]:g} ps")
        out.append((cell, edge, heavy, run, error_pct(heavy.t50_ps, run.t50_ps)))
    return out


def driver_gate(rows, min_wire_ff, first_slew_ps):
    return worst([(abs(e), f"{describe(h)}: {h.t50_ps:.4g} ps against {run.t50_ps:.4g} ps ({e:+.1f} %)")
                  for _, _, h, run, e in driver_figures(rows, min_wire_ff, first_slew_ps)])


def figures(rows, min_wire_ff, first_slew_ps):
    return {"solver_worst_ratio": solver_gate(rows), "elmore_worst_error_pct": elmore_gate(rows),
            "driver_worst_error_pct": driver_gate(rows, min_wire_ff, first_slew_ps)}


def first_slews(data, cells):
    """The kit grid's first slew of each cell, in ps as wires.csv writes it."""
    return {c: render.slew_key(first) for c, (first, _) in cellruns.slews(data, cells).items()}


def judged(cfg, corner, build, committed_path):
    """The worst of each figure over this build's rows and every committed row, once the
    committed table has been held to the networks rendered now."""
    build = Path(build)
    data = kit.load(build / "kit" / f"{corner['name']}.json")
    fresh = table.read(build / "data" / "wires.csv")
    held = table.read(committed_path)
    drawn = geometry.read(build / "data" / "wire_rc.csv")
    try:
        wires = [drawn[g] for g in geometry.geometries(cfg)]
    except KeyError as e:
        raise GateError(f"{build / 'data' / 'wire_rc.csv'}: wire {e} of config [wires] not drawn") from None
    count = committed.check(cfg, corner, held, fresh, data, wires, build, committed_path)
    first = first_slews(data, cfg["cells"]["mission"])
    return over((("this build", fresh), (str(committed_path), held)), cfg["wires"]["driver_min_wire_ff"], first), count


def over(tables, min_wire_ff, first_slew_ps):
    """Each figure's worst over several (label, rows) tables, the label added to what it names;
    a tie goes to the first table given."""
    out = {}
    for label, rows in tables:
        for name, w in figures(rows, min_wire_ff, first_slew_ps).items():
            w = Worst(w.value, f"{w.what} ({label})")
            out[name] = w if name not in out else worst([(out[name].value, out[name]), (w.value, w)]).what
    return out


def main(argv=None):
    return gate.main(argv, "wires", "the wire gates' figures over build/data/wires.csv and the committed "
                                    "reports/wires.csv", COMMITTED, judged,
                     (GateError, table.TableError, committed.CommittedError, geometry.GeometryError, kit.KitError,
                      cin.CinError, spice.RunError, netlists.NetlistError), "networks")


if __name__ == "__main__":
    sys.exit(main())
