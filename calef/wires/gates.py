import argparse
import sys
from dataclasses import dataclass

from .. import config
from . import table

SOLVER_PCT, SOLVER_PS = 3.0, 1.0


class GateError(Exception):
    pass


@dataclass(frozen=True)
class Worst:
    value: float
    what: str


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


def driver_figures(rows, min_wire_ff):
    """For each cell and edge: the network of most wire capacitance, its R_eq / ln 2 solver
    delay, its transistor run and the error (%). A cell and edge whose heaviest wire holds less
    than min_wire_ff, or that has no transistor run of that wire, fails."""
    linear = {}
    runs = {}
    for r in rows:
        if r.source == table.R_EQ_LN2 and r.method == table.SOLVER:
            linear.setdefault((r.cell, r.edge), []).append(r)
        if r.source == table.CELL:
            runs[(r.cell, r.edge, r.wire)] = r
    if not linear:
        raise GateError("no R_eq / ln 2 solver rows")
    out = []
    for (cell, edge), group in sorted(linear.items()):
        heavy = worst([(r.wire_c_ff, r) for r in group]).what
        if heavy.wire_c_ff < min_wire_ff:
            raise GateError(f"{cell} {edge}: the heaviest wire holds {heavy.wire_c_ff:.4g} fF, "
                            f"less than the {min_wire_ff:g} fF the driver check needs")
        run = runs.get((cell, edge, heavy.wire))
        if run is None:
            raise GateError(f"{cell} {edge}: no transistor run of {describe(heavy)}")
        out.append((cell, edge, heavy, run, error_pct(heavy.t50_ps, run.t50_ps)))
    return out


def driver_gate(rows, min_wire_ff):
    return worst([(abs(e), f"{describe(h)}: {h.t50_ps:.4g} ps against {run.t50_ps:.4g} ps ({e:+.1f} %)")
                  for _, _, h, run, e in driver_figures(rows, min_wire_ff)])


def figures(path, min_wire_ff):
    rows = table.read(path)
    return {"solver_worst_ratio": solver_gate(rows), "elmore_worst_error_pct": elmore_gate(rows),
            "driver_worst_error_pct": driver_gate(rows, min_wire_ff)}


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m calef.wires.gates",
                                 description="the wire gates' figures from build/data/wires.csv")
    ap.add_argument("--build", default=str(config.BUILD))
    ap.add_argument("--config", default=str(config.DEFAULT))
    args = ap.parse_args(argv)
    try:
        cfg = config.load(args.config)
        got = figures(f"{args.build}/data/wires.csv", cfg["wires"]["driver_min_wire_ff"])
    except (GateError, table.TableError, config.ConfigError, KeyError) as e:
        print(f"wires: error: {e}", file=sys.stderr)
        return 1
    for name, w in got.items():
        print(f"{name} = {w.value:.4g}")
        print(f"# {name}: {w.what}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
