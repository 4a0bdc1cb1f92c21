import math
from dataclasses import dataclass
from pathlib import Path

from matplotlib.figure import Figure

from .. import config, kit
from ..benches import cin, common, idsat
from ..wires import cells as cellruns
from ..wires import gates, geometry, render, second, table
from .fit import save, shown, signed
from .tables import describe, listing, spec_rows, stamp

PNG = "wires.png"
DPI = 100
SPEC = config.ROOT / "signoff" / "calef.wires.toml"
GATES = ("solver", "elmore", "driver")
EDGES = (common.FALL, common.RISE)
DELAY_NAME = {common.RISE: "tPLH", common.FALL: "tPHL"}
LINEAR = ((table.R_EQ, table.SOLVER), (table.R_EQ, table.NGSPICE), (table.R_EQ_LN2, table.SOLVER))
CELL_COLOURS = ("tab:blue", "tab:orange", "tab:green", "tab:red", "tab:purple", "tab:brown")
NO_WIRE = table.NO_WIRE_KEY
FIRST, MIDDLE = 0, 1
SLEW_NAME = ("first", "middle")
REL = 1e-5


class WiresReportError(Exception):
    pass


@dataclass
class Inputs:
    rows: list
    wires: dict
    drives: dict
    paths: dict
    cells: list
    delays: dict     # network + (method,) -> ps
    slews: dict      # cell -> (first, middle) slew of the kit grid, ps
    estimates: dict  # (cell, edge, wire, slew) -> second.Estimate

    def delay(self, cell, edge, wire, source, method):
        key = (cell, edge, wire, source, 0.0, method)
        if key not in self.delays:
            raise WiresReportError(f"{self.paths['wires']}: no {method} row of {cell} {edge}, source {source}, "
                                   f"{wire_name(wire)}")
        return self.delays[key]

    def run(self, cell, edge, wire, k):
        """The transistor run under the kit grid's first (k FIRST) or middle (k MIDDLE) slew."""
        slew = self.slews[cell][k]
        key = (cell, edge, wire, table.CELL, slew, table.TRANSISTOR)
        if key not in self.delays:
            raise WiresReportError(f"{self.paths['wires']}: no transistor run of {cell} {edge}, {wire_name(wire)}, "
                                   f"under the kit grid's {SLEW_NAME[k]} slew ({slew:g} ps)")
        return self.delays[key]

    def estimate(self, cell, edge, wire, k):
        return self.estimates[(cell, edge, wire, self.slews[cell][k])]

    def average(self, cell, wire, k):
        return sum(self.run(cell, e, wire, k) for e in EDGES) / 2

    def part(self, cell, wire, k):
        """The wire's part of the average: each edge less the no-wire run of that edge and slew."""
        return sum(self.run(cell, e, wire, k) - self.run(cell, e, NO_WIRE, k) for e in EDGES) / 2

    def cell_wires(self, cell):
        return sorted({r.wire for r in self.rows if r.cell == cell and r.metal != table.NO_WIRE})

    def bare(self):
        return sorted({r.wire for r in self.rows if r.source == table.STEP})

    def pin(self, cell):
        return next(r for r in self.rows if r.cell == cell)

    def drive(self, cell, edge):
        if (cell, edge) not in self.drives:
            raise WiresReportError(f"{self.paths['idsat']}: no {edge} row of {cell}; run the idsat stage on it")
        return self.drives[(cell, edge)]


def wire_name(wire):
    metal, width, length = wire
    return "no wire" if metal == table.NO_WIRE else f"{metal} {width:g} um x {length:g} um"


def ns(ps):
    return f"{ps / 1000:g}"


def same(a, b):
    return math.isclose(a, b, rel_tol=REL, abs_tol=1e-9)


def load(cfg, corner, build, not_run):
    build = Path(build)
    data = build / "data"
    paths = {"wires": data / "wires.csv", "wire_rc": data / "wire_rc.csv", "idsat": data / "idsat.csv",
             "kit": build / "kit" / f"{corner['name']}.json"}
    try:
        rows = table.read(paths["wires"])
        wires = geometry.read(paths["wire_rc"])
        drives = idsat.read(paths["idsat"], corner["vdd"])
        grid = kit.load(paths["kit"])
    except (table.TableError, geometry.GeometryError, idsat.IdsatError, kit.KitError) as e:
        raise WiresReportError(str(e)) from None
    cells = scope(cfg, rows, paths["wires"], not_run)
    delays = {r.network + (r.method,): r.t50_ps for r in rows}
    inputs = Inputs(rows, wires, drives, paths, cells, delays, slews(grid, cells, paths["kit"]), {})
    check_wires(inputs)
    check_sources(inputs)
    check_runs(inputs)
    try:
        inputs.estimates = {(e.cell, e.edge, e.wire, e.slew_ps): e for e in second.estimates(rows)}
    except second.SecondModelError as e:
        raise WiresReportError(f"{paths['wires']}: {e}") from None
    return inputs


def slews(grid, cells, path):
    """The kit grid's first and middle slew of each cell (ps), as the wires stage ran them."""
    absent = [c for c in cells if c not in grid["cells"]]
    if absent:
        raise WiresReportError(f"{path}: no cell {listing(absent)}; run the kit stage on the wires' cells")
    time_s = grid["header"].get("units", {}).get("time_s")
    if not isinstance(time_s, (int, float)) or not time_s > 0:
        raise WiresReportError(f"{path}: header units time_s {time_s!r} is not a positive number")
    try:
        pairs = cellruns.slews(grid, cells)
    except cin.CinError as e:
        raise WiresReportError(f"{path}: {e}") from None
    return {c: tuple(render.slew_key(s) for s in pair) for c, pair in pairs.items()}


def scope(cfg, rows, path, not_run):
    """The cells of the table, mission order first. A cell said not to have run that has rows, or
    a mission cell that ran and has none, means the file is of another run."""
    have = {r.cell for r in rows if r.source != table.STEP}
    stale = [c for c in not_run if c in have]
    if stale:
        raise WiresReportError(f"{path}: holds rows of {listing(stale)}, which this scope did not run; "
                               f"the file is of another run")
    mission = cfg["cells"]["mission"]
    absent = [c for c in mission if c not in have and c not in not_run]
    if absent:
        raise WiresReportError(f"{path}: no rows of {listing(absent)}; run the wires stage on "
                               f"{'it' if len(absent) == 1 else 'them'}")
    if not any(r.source == table.STEP for r in rows):
        raise WiresReportError(f"{path}: no bare wire (source step)")
    return [c for c in mission if c in have] + sorted(have - set(mission))


def check_wires(inputs):
    """A report of stale files must fail rather than mix two runs: every network of wires.csv
    must carry the r and c of wire_rc.csv."""
    for r in inputs.rows:
        if r.metal == table.NO_WIRE:
            continue
        w = inputs.wires.get(geometry.Geometry(r.metal, r.width_um, r.length_um))
        if w is None:
            raise WiresReportError(f"{inputs.paths['wire_rc']}: no {wire_name(r.wire)}, which "
                                   f"{inputs.paths['wires']} holds")
        if not (same(w.r_ohm, r.wire_r_ohm) and same(w.c_f * 1e15, r.wire_c_ff)):
            raise WiresReportError(f"{inputs.paths['wires']}: {wire_name(r.wire)} has {r.wire_r_ohm:g} ohm and "
                                   f"{r.wire_c_ff:g} fF, {inputs.paths['wire_rc']} {w.r_ohm:g} ohm and "
                                   f"{w.c_f * 1e15:g} fF; the files are of two runs")


def check_sources(inputs):
    for r in inputs.rows:
        if r.source == table.STEP:
            continue
        d = inputs.drives.get((r.cell, r.edge))
        if d is None or d.pin != r.pin:
            raise WiresReportError(f"{inputs.paths['idsat']}: no {r.edge} row of {r.cell}.{r.pin}, which "
                                   f"{inputs.paths['wires']} holds")
        want = {table.R_EQ: d.r_eq, table.R_EQ_LN2: d.r_eq / math.log(2)}.get(r.source)
        if want is not None and not same(r.source_ohm, want):
            raise WiresReportError(f"{inputs.paths['wires']}: {r.cell} {r.edge} source {r.source} is "
                                   f"{r.source_ohm:g} ohm, {inputs.paths['idsat']} gives {want:g} ohm; "
                                   f"the files are of two runs")


def check_runs(inputs):
    """Every cell, edge and wire, and each cell and edge with no wire, must have its transistor
    run under both slews. A run under a slew that is neither is of another kit."""
    for r in inputs.rows:
        if r.source == table.CELL and r.slew_ps not in inputs.slews[r.cell]:
            first, middle = inputs.slews[r.cell]
            raise WiresReportError(f"{inputs.paths['wires']}: {r.cell} {r.edge}, {wire_name(r.wire)}: a transistor "
                                   f"run under {r.slew_ps:g} ps, which is neither the first slew ({first:g} ps) "
                                   f"nor the middle one ({middle:g} ps) of {inputs.paths['kit']}; the files are "
                                   f"of two runs")
    for cell in inputs.cells:
        for e in EDGES:
            for wire in [NO_WIRE] + inputs.cell_wires(cell):
                for k in (FIRST, MIDDLE):
                    inputs.run(cell, e, wire, k)


def bounds():
    """The gates' limits, from the specification's part file."""
    return spec_rows(SPEC, GATES, WiresReportError)


def common_slew(inputs, k):
    """The first or middle slew in ns where every cell shares it, or None."""
    values = {inputs.slews[c][k] for c in inputs.cells}
    return ns(values.pop()) if len(values) == 1 else None


def slew_said(inputs, k):
    """The slew's value in brackets, for a sentence that names it."""
    value = common_slew(inputs, k)
    return f" ({value} ns)" if value else ""


def head(cfg, corner, inputs, commit, ci, not_run):
    paths = inputs.paths
    cells = listing(inputs.cells)
    scope_line = (f"Cells from the CI sample (config [ci] cells, `--cells ci`): {cells}. The committed "
                  f"reports/wires.md comes from the full job." if ci else f"Cells: {cells}.")
    skipped = [f"the mission cells {listing(list(not_run))}"] if not_run else []
    skipped.append("pins other than each cell's ring pin, and side states other than its ring state")
    skipped.append("input slews other than the kit grid's first and middle")
    shared = common_slew(inputs, FIRST) and common_slew(inputs, MIDDLE)
    return [
        "# Wire delays",
        "",
        f"Made from the wires stage (`python -m calef wires`): {shown(paths['wires'])} of {stamp(paths['wires'])}, "
        f"{shown(paths['wire_rc'])} of {stamp(paths['wire_rc'])} and {shown(paths['idsat'])} of "
        f"{stamp(paths['idsat'])}, with the slews of {shown(paths['kit'])}, sources at commit {commit}; corner "
        f"{corner['name']} ({corner['vdd']} V, {corner['temp']} C). {scope_line}",
        "",
        f"Each wire is drawn alone in Magic, checked against the kit's DRC and extracted, and it is simulated "
        f"as a ladder of {cfg['wires']['segments']} pi sections. A bare wire is driven by an ideal step at its "
        f"near end with its far end open. Each cell drives the wire from its ring pin in its ring state, and "
        f"the far end carries a receiver, a copy of the cell loaded by one more copy. The linear runs replace "
        f"the cell by a resistor, R_eq or R_eq/ln 2, and the receiver by its input capacitance from the Cin "
        f"bench, on every wire and with no wire, where the resistor drives the capacitance alone. They are "
        f"solved by modified nodal analysis (the solver) and by ngspice on the same network. The bare wires "
        f"and the linear runs take an ideal step, and their delay is the far end's 50 % crossing after it. "
        f"The transistor runs simulate the extracted cell on every wire and with no wire, driven once by a "
        f"ramp of the kit grid's first slew{slew_said(inputs, FIRST)} and once by a ramp of its middle "
        f"slew{slew_said(inputs, MIDDLE)}, and their delay is taken from the input's threshold to the far "
        f"end's." + ("" if shared else " The slews differ by cell, and the Drivers table gives each cell's."),
        "",
        "The driver check takes the first-slew runs, the grid's nearest to the step of the linear runs. The "
        "driver finding sets the linear runs against the middle-slew runs, and the close and wide comparison "
        "and the figure take the middle-slew runs too. The second model is given under both slews.",
        "",
        "Not run: " + "; ".join(skipped) + ".",
        "",
    ]


def wires_section(cfg, inputs):
    lines = ["## Wires", "",
             f"r is read from one wire {cfg['wires']['r_length_um']:g} um long of each metal and width, "
             f"because Magic writes a node's lumped resistance in whole ohms, and R is r times the length. "
             f"C is taken from each wire's own extraction. Metals carry Magic's layer names.", "",
             "| metal | width (um) | length (um) | R (ohm) | C (fF) | r (ohm/um) | c (fF/um) |",
             "|---|---|---|---|---|---|---|"]
    for g in sorted(inputs.wires, key=lambda g: (g.metal, g.width, g.length)):
        w = inputs.wires[g]
        lines.append(f"| {g.metal} | {g.width:g} | {g.length:g} | {w.r_ohm:.2f} | {w.c_f * 1e15:.2f} | "
                     f"{w.r_per_um:.4f} | {w.c_per_um * 1e15:.4f} |")
    return lines + [""]


def drivers_section(inputs):
    lines = ["## Drivers", "",
             "R_eq = VDD/(2 IDSAT) (the fan-out paper, Section II.B, equations 5 to 7). The pull-down's R_n "
             "drives the falling output and the pull-up's R_p the rising one. Each is measured on the ring pin "
             "with the other inputs in the ring state. The slews are the first and middle of the kit grid "
             "(index_1 of the cell's cell_rise).", "",
             "| cell | ring pin | side state | IDSAT_n (mA) | IDSAT_p (mA) | R_n (ohm) | R_p (ohm) | "
             "first slew (ns) | middle slew (ns) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for cell in inputs.cells:
        n, p = inputs.drive(cell, common.FALL), inputs.drive(cell, common.RISE)
        state = f"{{{n.state}}}" if n.state else "none"
        first, middle = inputs.slews[cell]
        lines.append(f"| {cell} | {n.pin} | {state} | {n.idsat * 1e3:.4f} | {p.idsat * 1e3:.4f} | "
                     f"{n.r_eq:.0f} | {p.r_eq:.0f} | {ns(first)} | {ns(middle)} |")
    return lines + [""]


def load_ff(inputs, cell, edge):
    loads = {r.load_ff for r in inputs.rows if (r.cell, r.edge) == (cell, edge) and r.source != table.CELL}
    if len(loads) != 1:
        raise WiresReportError(f"{inputs.paths['wires']}: {cell} {edge} has {len(loads)} receiver loads "
                               f"on its linear runs, one expected")
    return loads.pop()


def delays_section(inputs):
    lines = ["## Delays", "",
             "Bare wires, in ps. The Elmore estimate is 0.38 r c L^2 (the fan-out paper, Section II.D, "
             "equation 14), and its error is in % of ngspice.", "",
             "| metal | width (um) | length (um) | ngspice (ps) | solver (ps) | Elmore (ps) | Elmore error |",
             "|---|---|---|---|---|---|---|"]
    for wire in inputs.bare():
        d = {m: inputs.delay("-", common.RISE, wire, table.STEP, m) for m in table.METHODS[table.STEP]}
        lines.append(f"| {wire[0]} | {wire[1]:g} | {wire[2]:g} | {d[table.NGSPICE]:.3f} | {d[table.SOLVER]:.3f} | "
                     f"{d[table.ELMORE]:.3f} | {signed(gates.error_pct(d[table.ELMORE], d[table.NGSPICE]))} % |")
    lines += ["", "In each cell's table, the columns of an edge are the solver and ngspice with the R_eq "
                  "source, the solver with R_eq/ln 2, and the transistor runs under the first and the middle "
                  "slew, all in ps. The first row is the network with no wire.", ""]
    heads = [f"{DELAY_NAME[e]} {name} (ps)" for e in EDGES
             for name in ("solver R_eq", "ngspice R_eq", "solver R_eq/ln 2", "transistor first slew",
                          "transistor middle slew")]
    for cell in inputs.cells:
        rp = inputs.pin(cell)
        loads = " and ".join(f"{load_ff(inputs, cell, e):.2f} fF on the {e}" for e in EDGES)
        first, middle = inputs.slews[cell]
        lines += [f"### {cell} {rp.pin}", "",
                  f"The receiver's input capacitance at the far end is {loads}. The first slew is "
                  f"{ns(first)} ns and the middle slew {ns(middle)} ns.", "",
                  "| metal | width (um) | length (um) | " + " | ".join(heads) + " |",
                  "|---|---|---|" + "---|" * len(heads)]
        for wire in [NO_WIRE] + inputs.cell_wires(cell):
            cols = []
            for e in EDGES:
                cols += [f"{inputs.delay(cell, e, wire, s, m):.1f}" for s, m in LINEAR]
                cols += [f"{inputs.run(cell, e, wire, k):.1f}" for k in (FIRST, MIDDLE)]
            metal = "no wire" if wire == NO_WIRE else wire[0]
            lines.append(f"| {metal} | {wire[1]:g} | {wire[2]:g} | " + " | ".join(cols) + " |")
        lines.append("")
    return lines


def first_slews(inputs):
    return {c: inputs.slews[c][FIRST] for c in inputs.cells}


def judge(cfg, inputs):
    """The worst figure of each gate, as gates.py works it out."""
    minimum = cfg["wires"]["driver_min_wire_ff"]
    try:
        return {"solver": gates.solver_gate(inputs.rows), "elmore": gates.elmore_gate(inputs.rows),
                "driver": gates.driver_gate(inputs.rows, minimum, first_slews(inputs))}
    except gates.GateError as e:
        raise WiresReportError(f"{inputs.paths['wires']}: {e}") from None


def gate_value(name, value):
    return f"{value:.3g}" if name == "solver" else f"{value:.2f} %"


def gates_section(cfg, inputs):
    spec = bounds()
    got = judge(cfg, inputs)
    about = {
        "solver": f"abs(solver - ngspice) / max({gates.SOLVER_PCT:g} % of ngspice, {gates.SOLVER_PS:g} ps), "
                  f"every linear network",
        "elmore": "abs(Elmore - ngspice) in % of ngspice, bare wires",
        "driver": "abs(R_eq/ln 2 solver - transistor) in % of the transistor run under the first slew, "
                  "heaviest network of each cell and edge",
    }
    lines = ["## Gates", "",
             "A gate passes when its worst figure is at most its bound, the specification's limit. A gate "
             "whose worst figure is past its bound is missed.", "",
             "| gate | figure | worst | bound | worst network | result |",
             "|---|---|---|---|---|---|"]
    missed = []
    for name in GATES:
        w, bound = got[name], spec[name]["max"]
        result = "pass" if w.value <= bound else "missed"
        if result == "missed":
            missed.append((name, w, bound))
        lines.append(f"| {name} | {about[name]} | {gate_value(name, w.value)} | {gate_value(name, bound)} | "
                     f"{w.what} | {result} |")
    lines.append("")
    if not missed:
        return lines + ["Every gate passes.", ""]
    for name, w, bound in missed:
        lines += [f"The {name} gate is missed: its worst figure is {gate_value(name, w.value)} against a bound "
                  f"of {gate_value(name, bound)}, on {w.what}.", ""]
    return lines


def check_section(cfg, inputs):
    bound = bounds()["driver"]["max"]
    try:
        figures = gates.driver_figures(inputs.rows, cfg["wires"]["driver_min_wire_ff"], first_slews(inputs))
    except gates.GateError as e:
        raise WiresReportError(f"{inputs.paths['wires']}: {e}") from None
    lines = ["## Driver check", "",
             f"The driver figure of each cell and edge is the R_eq/ln 2 solver delay set against the transistor "
             f"run under the first slew{slew_said(inputs, FIRST)}, in % of the run, on its heaviest network, the "
             f"wire of most capacitance, which must hold at least {cfg['wires']['driver_min_wire_ff']:g} fF. Its "
             f"error is held to the driver gate's bound of {bound:g} %. The last column is the cell's own delay "
             f"under the same slew, its transistor run with no wire.", "",
             "| cell | edge | heaviest wire | wire C (fF) | R_eq/ln 2 solver (ps) | transistor, first slew (ps) | "
             "error | result | no wire, transistor, first slew (ps) |",
             "|---|---|---|---|---|---|---|---|---|"]
    by = {(cell, edge): (heavy, run, err) for cell, edge, heavy, run, err in figures}
    past = 0
    for cell in inputs.cells:
        for e in EDGES:
            if (cell, e) not in by:
                raise WiresReportError(f"{inputs.paths['wires']}: no R_eq/ln 2 solver row of {cell} {e}")
            heavy, run, err = by[(cell, e)]
            result = "pass" if abs(err) <= bound else "missed"
            past += result == "missed"
            lines.append(f"| {cell} | {e} | {wire_name(heavy.wire)} | {heavy.wire_c_ff:.2f} | {heavy.t50_ps:.1f} | "
                         f"{run.t50_ps:.1f} | {signed(err)} % | {result} | "
                         f"{inputs.run(cell, e, NO_WIRE, FIRST):.1f} |")
    return lines + ["", f"{past} of the {2 * len(inputs.cells)} cells and edges miss the bound.", ""]


def span(values):
    values = sorted(values)
    low, high = signed(values[0]), signed(values[-1])
    return f"is {low} % on every network" if low == high else f"runs from {low} % to {high} %"


def networks(inputs):
    """(cell, edge, wire) of every network with a wire, in the report's order."""
    return [(cell, e, wire) for cell in inputs.cells for e in EDGES for wire in inputs.cell_wires(cell)]


def worst_estimate(inputs, k):
    """The estimate of largest abs error under one slew; a tie goes to the first in the report's order."""
    found = [inputs.estimate(cell, e, wire, k) for cell, e, wire in networks(inputs)]
    return max(found, key=lambda x: abs(x.error_pct))


def worst_said(x):
    return f"{signed(x.error_pct)} % on {x.cell} {x.edge}, {wire_name(x.wire)}, under {ns(x.slew_ps)} ns"


def matrix(inputs, heads, cols_of):
    """A table of one row a cell, edge, metal and width, and `heads` columns for each length."""
    lengths = sorted({w[2] for c in inputs.cells for w in inputs.cell_wires(c)})
    lines = ["| cell | edge | metal | width (um) | " + " | ".join(f"{n:g} um{h}" for n in lengths for h in heads)
             + " |", "|---|---|---|---|" + "---|" * len(heads) * len(lengths)]
    for cell in inputs.cells:
        for e in EDGES:
            wires = inputs.cell_wires(cell)
            for metal, width in sorted({w[:2] for w in wires}):
                cols = []
                for n in lengths:
                    wire = (metal, width, n)
                    cols += cols_of(cell, e, wire) if wire in wires else ["not run"] * len(heads)
                lines.append(f"| {cell} | {e} | {metal} | {width:g} | " + " | ".join(cols) + " |")
    return lines


def finding_section(inputs):
    linear = {}
    for cell, e, wire in networks(inputs):
        run = inputs.run(cell, e, wire, MIDDLE)
        linear[(cell, e, wire)] = tuple(gates.error_pct(inputs.delay(cell, e, wire, s, table.SOLVER), run)
                                        for s in (table.R_EQ, table.R_EQ_LN2))
    middle = {n: inputs.estimate(*n, MIDDLE).error_pct for n in networks(inputs)}
    first = {n: inputs.estimate(*n, FIRST).error_pct for n in networks(inputs)}
    lines = ["## Driver finding", "",
             f"The solver with the R_eq source is set against the transistor run of the same cell, edge and wire "
             f"under the middle slew{slew_said(inputs, MIDDLE)}, in % of the run, with the R_eq/ln 2 source and "
             f"the second model beside it. The R_eq error {span(v[0] for v in linear.values())}, the R_eq/ln 2 "
             f"error {span(v[1] for v in linear.values())}, and the second model's error {span(middle.values())}. "
             f"The R_eq error is a finding and not a gate.", "",
             "A linear source carries none of the driver's own delay under its input edge, because it steps at "
             "once while the cell's output moves only after its input ramp has turned the devices on. That delay "
             "is the transistor run with no wire, given in each cell's delay table, and it weighs most on short "
             "wires.", "",
             "The second model adds it back. Its delay is the transistor run with no wire of the same cell, edge "
             "and slew, plus the wire's part of the R_eq/ln 2 solver delay, which is that network's delay less "
             "the delay of the same source into the receiver alone. Its error is in % of the transistor run of "
             "the wire under the same slew. It is given under both slews and is not a gate.", "",
             "### Middle slew", ""]
    lines += matrix(inputs, (", R_eq", ", R_eq/ln 2", ", second model"),
                    lambda *n: [f"{signed(v)} %" for v in linear[n] + (middle[n],)])
    lines += ["", "### First slew", "",
              f"The second model is set against the transistor run of the same cell, edge and wire under the "
              f"first slew{slew_said(inputs, FIRST)}, in % of the run. Its error {span(first.values())}.", ""]
    lines += matrix(inputs, ("",), lambda *n: [f"{signed(first[n])} %"])
    return lines + ["",
                    f"The second model's worst error under the first slew is "
                    f"{worst_said(worst_estimate(inputs, FIRST))}, and under the middle slew "
                    f"{worst_said(worst_estimate(inputs, MIDDLE))}.", ""]


def widths(inputs):
    found = sorted({w[1] for c in inputs.cells for w in inputs.cell_wires(c)})
    if len(found) != 2:
        raise WiresReportError(f"{inputs.paths['wires']}: transistor runs of {len(found)} wire widths "
                               f"({', '.join(f'{w:g} um' for w in found)}); close and wide need two")
    return found


def change_pct(wide, close):
    return 100 * (wide - close) / close


def width_section(inputs):
    close, wide = widths(inputs)
    lines = ["## Close and wide wires", "",
             f"Transistor runs under the middle slew{slew_said(inputs, MIDDLE)} of the close ({close:g} um) and "
             f"wide ({wide:g} um) wire of each metal and length, set out as in the fan-out paper, Section VIII, "
             f"Table V. The average is (tPLH + tPHL)/2. The wire's part is each edge less the no-wire run of the "
             f"same cell, edge and slew, averaged the same way. The change is the wide average against the close "
             f"one, in % of the close one. A positive change means that the wide wire is slower, which happens "
             f"when its added capacitance outweighs its lower resistance behind a driver whose resistance "
             f"dominates.", "",
             "| cell | metal | length (um) | close tPLH (ps) | close tPHL (ps) | close average (ps) | "
             "wide tPLH (ps) | wide tPHL (ps) | wide average (ps) | close wire's part (ps) | "
             "wide wire's part (ps) | change |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    slower = total = 0
    for cell in inputs.cells:
        for metal, length in sorted({(w[0], w[2]) for w in inputs.cell_wires(cell)}):
            a, b = (metal, close, length), (metal, wide, length)
            cols = []
            for wire in (a, b):
                cols += [f"{inputs.run(cell, e, wire, MIDDLE):.1f}" for e in (common.RISE, common.FALL)]
                cols.append(f"{inputs.average(cell, wire, MIDDLE):.1f}")
            cols += [f"{inputs.part(cell, a, MIDDLE):.1f}", f"{inputs.part(cell, b, MIDDLE):.1f}"]
            change = change_pct(inputs.average(cell, b, MIDDLE), inputs.average(cell, a, MIDDLE))
            slower += change > 0
            total += 1
            lines.append(f"| {cell} | {metal} | {length:g} | " + " | ".join(cols) + f" | {signed(change)} % |")
    return lines + ["", f"The wide wire is slower than the close one on {slower} of the {total} rows.", ""]


def figure_section(inputs, run_name):
    return ["## Figure", "", f"![transistor-run delay against wire length]({PNG})", "",
            f"The average delay of the transistor runs under the middle slew{slew_said(inputs, MIDDLE)} against "
            f"wire length, one panel a metal, one line a cell and width (solid close, dashed wide); length 0 is "
            f"the run with no wire. Written with the report ({run_name}).", ""]


def plot(inputs, run_name, path):
    close, wide = widths(inputs)
    metals = sorted({w[0] for c in inputs.cells for w in inputs.cell_wires(c)})
    colour = {c: CELL_COLOURS[k % len(CELL_COLOURS)] for k, c in enumerate(inputs.cells)}
    fig = Figure(figsize=(4.2 * len(metals) + 1.6, 4.0), dpi=DPI, layout="constrained")
    axes = fig.subplots(1, len(metals), sharey=True, squeeze=False)[0]
    for ax, metal in zip(axes, metals):
        for cell in inputs.cells:
            start = inputs.average(cell, NO_WIRE, MIDDLE)
            for width, style in ((close, "-"), (wide, "--")):
                wires = [w for w in inputs.cell_wires(cell) if w[:2] == (metal, width)]
                ax.plot([0] + [w[2] for w in wires], [start] + [inputs.average(cell, w, MIDDLE) for w in wires],
                        style, color=colour[cell], linewidth=1.2, marker="o", markersize=3,
                        label=f"{cell}, {width:g} um")
        ax.set_title(metal, fontsize=9)
        ax.set_xlabel("wire length (um)", fontsize=8)
        ax.set_xlim(left=0)
        ax.set_ylim(bottom=0)
        ax.tick_params(labelsize=7)
    axes[0].set_ylabel("average delay (ps)", fontsize=8)
    ax.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.02, 1.0))
    fig.suptitle(f"Transistor runs under the middle slew, close and wide wires\n{run_name}", fontsize=8)
    save(fig, path)


def run(cfg, corner, out_dir, ci=False, not_run=(), build=config.BUILD) -> Path:
    """Write out_dir/wires.md and its PNG from the wires stage's three tables and the kit's slews;
    return the report's path."""
    not_run = list(not_run)
    inputs = load(cfg, corner, build, not_run)
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    commit = describe()
    run_name = f"{shown(inputs.paths['wires'])} of {stamp(inputs.paths['wires'])}, commit {commit}"

    lines = head(cfg, corner, inputs, commit, ci, not_run) + wires_section(cfg, inputs) + drivers_section(inputs)
    lines += delays_section(inputs) + gates_section(cfg, inputs) + check_section(cfg, inputs)
    lines += finding_section(inputs) + width_section(inputs) + figure_section(inputs, run_name)
    plot(inputs, run_name, out_dir / PNG)

    path = out_dir / "wires.md"
    path.write_text("\n".join(lines).rstrip("\n") + "\n")
    return path
