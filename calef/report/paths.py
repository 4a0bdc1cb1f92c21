import math
from collections import defaultdict
from pathlib import Path

from matplotlib.figure import Figure
from matplotlib.ticker import MaxNLocator

from .. import config
from ..paths import table
from .fit import save, shown, signed
from .tables import TOOLS, describe, listing, percent_bound, stamp, versions, write_report
from .tables import scope as table_scope

PNG = "paths.png"
DPI = 100
SPEC = config.ROOT / "signoff" / "calef.paths.toml"
GATE = "timed_paths"
WORST = 10
PANEL_COLUMNS = 3
EDGE_STYLES = {"rise": "-", "fall": "--"}


class PathsReportError(Exception):
    pass


def bound():
    """The timed-paths gate's limit (%), from the specification's part file."""
    return percent_bound(SPEC, GATE, PathsReportError)


def fine(value):
    """Two decimals with their sign, for the figure that the gate judges."""
    return f"{round(value, 2) + 0.0:+.2f} %"


def state_name(r):
    return f"{{{r.state}}}" if r.state else "no side pin"


def bench_name(r):
    return f"{r.cell} {r.pin}, {state_name(r)}, {r.timing_sense}, FO{r.fanout}, {r.edge}"


def line_key(r):
    return (r.pin, r.timing_sense, r.state, r.edge)


def scope(cfg, rows, path, not_run):
    return table_scope(cfg, rows, path, not_run, "paths", PathsReportError)


def worst(rows, figure="error_pct"):
    """The row of largest abs(figure); a tie goes to the first in the table's order."""
    return max(rows, key=lambda r: abs(getattr(r, figure)))


def ranked(rows):
    """The rows by abs(error_pct), largest first; ties keep the table's order."""
    return sorted(rows, key=lambda r: -abs(r.error_pct))


def head(corner, path, rows, cells, commit, found, ci, not_run):
    decks = len({r.deck for r in rows})
    scope_line = (f"The table holds the CI sample alone (`--cells ci`), of the cells {listing(cells)}. "
                  f"The committed reports/paths.md comes from the full job." if ci
                  else f"Cells: {listing(cells)}.")
    skipped = []
    if not_run:
        skipped.append(f"the mission {'cell' if len(not_run) == 1 else 'cells'} {listing(not_run)}, "
                       f"outside the scope")
    skipped += ["side states other than the one the fan-out stage kept for each pin and timing_sense",
                "the plain and devices netlists"]
    commands = {name: " ".join(command) for name, command, _ in TOOLS}
    return ["# Timed paths", "",
            f"Made from the paths stage (`python -m calef paths`): {shown(path)} of {stamp(path)}, sources at "
            f"commit {commit}; corner {corner['name']} ({corner['vdd']} V, {corner['temp']} C). {scope_line} "
            f"The table holds {len(rows)} rows from {decks} decks.", "",
            f"The tools found on PATH when this report was written are OpenSTA {found['OpenSTA']} "
            f"(`{commands['OpenSTA']}`) and ngspice {found['ngspice']} (`{commands['ngspice']}`).", "",
            "Not run: " + "; ".join(skipped) + ".", ""]


def design_section(rows):
    fanouts = sorted({r.fanout for r in rows})
    return ["## Benches", "",
            "A fan-out bench FOn is an ideal ramp of the kit grid's middle slew into a shaping stage, which "
            "is the same cell at FOn, driving the cell under test. The cell drives n copies of itself, each "
            "loaded by one copy. Every side pin is tied to a rail in the side state of the row, given as its "
            "Liberty `when`. The benches of one pin, timing_sense and side state stand in one ngspice deck "
            f"on the extracted netlist. The table's benches run from FO{fanouts[0]} to FO{fanouts[-1]}.", "",
            "The path runs from the bench input through the shaping stage and the cell to the cell's output. "
            "The edge of a row is the edge at the bench input, which is also the edge at the cell's output. "
            "The cell's own share of the path runs from the shaping stage's output to the cell's output.", "",
            "The ngspice path and the cell's share are the `.measure` figures of the fan-out stage's run of "
            "the deck. OpenSTA times the same benches from a Verilog netlist with the input transition of the "
            "deck's ramp, on the project Liberty (CALEF) and on the kit's shipped Liberty (kit). The benches "
            "have no wire, so no SPEF is read.", "",
            "An error is the STA figure less the ngspice one, in % of ngspice. A positive error means that "
            "STA is slower than ngspice.", ""]


def gate_section(rows, limit):
    own, kit = worst(rows), worst(rows, "kit_error_pct")
    met = abs(own.error_pct) <= limit
    kit_met = abs(kit.kit_error_pct) <= limit
    return ["## Gate", "",
            f"The timed-paths gate holds abs(STA path - ngspice path), in % of ngspice, on the project Liberty "
            f"to at most {limit:g} %, the specification's limit, over every row.", "",
            f"The worst path error is {fine(own.error_pct)} on {bench_name(own)}. "
            + ("It is within the bound, so the gate passes." if met
               else f"It is past {limit:g} %, so the gate is missed."), "",
            f"The worst path error on the kit's Liberty is {fine(kit.kit_error_pct)} on {bench_name(kit)}, "
            f"{'within' if kit_met else 'past'} the same bound. The kit's figure is given for comparison and "
            f"is not a gate.", ""]


def worst_section(rows):
    top = ranked(rows)[:WORST]
    which = f"The {WORST} rows" if len(rows) > WORST else f"All {len(rows)} rows"
    lines = ["## Worst paths", "",
             f"{which} of the table by the size of the path error, largest first. The cell error is that of "
             f"the cell's own share, and the kit error that of the path on the kit's Liberty.", "",
             "| cell | pin | side state | timing_sense | FO | edge | ngspice path (ps) | STA path (ps) | "
             "error (%) | cell error (%) | kit error (%) |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in top:
        lines.append(f"| {r.cell} | {r.pin} | {state_name(r)} | {r.timing_sense} | {r.fanout} | {r.edge} | "
                     f"{r.ngspice_ps:.1f} | {r.sta_ps:.1f} | {signed(r.error_pct)} | "
                     f"{signed(r.cell_error_pct)} | {signed(r.kit_error_pct)} |")
    return lines + [""]


def cells_section(rows):
    lines = ["## Cells", "",
             "For each cell, its worst path and the error of the same pin, side state and edge over fan-out: "
             "at the least and the largest fan-out run, and its range over every fan-out run.", "",
             "| cell | worst path | error (%) | fan-outs | error at the least (%) | error at the largest (%) | "
             "range (%) |",
             "|---|---|---|---|---|---|---|"]
    for cell in sorted({r.cell for r in rows}):
        own = [r for r in rows if r.cell == cell]
        w = worst(own)
        line = sorted((r for r in own if line_key(r) == line_key(w)), key=lambda r: r.fanout)
        errors = [r.error_pct for r in line]
        lines.append(f"| {cell} | {w.pin}, {state_name(w)}, {w.timing_sense}, FO{w.fanout}, {w.edge} | "
                     f"{signed(w.error_pct)} | FO{line[0].fanout} to FO{line[-1].fanout} | "
                     f"{signed(line[0].error_pct)} | {signed(line[-1].error_pct)} | "
                     f"{signed(min(errors))} to {signed(max(errors))} |")
    return lines + [""]


def figure_section(limit, run_name):
    return ["## Figure", "", f"![Path error against fan-out]({PNG})", "",
            f"The path error on the project Liberty against fan-out, in %, one panel a cell and one line a "
            f"pin, side state and edge (rise solid, fall dashed), with the bound of ±{limit:g} % dotted. "
            f"Written with the report ({run_name}).", ""]


def plot(rows, limit, run_name, path):
    cells = sorted({r.cell for r in rows})
    columns = min(PANEL_COLUMNS, len(cells))
    panels = math.ceil(len(cells) / columns)
    fig = Figure(figsize=(4 * columns, 3.2 * panels + 0.6), dpi=DPI, layout="constrained")
    axes = list(fig.subplots(panels, columns, squeeze=False).flat)
    for ax, cell in zip(axes, cells):
        lines = defaultdict(list)
        for r in rows:
            if r.cell == cell:
                lines[line_key(r)].append(r)
        decks = list(dict.fromkeys(key[:3] for key in lines))
        for (pin, sense, state, edge), group in lines.items():
            group.sort(key=lambda r: r.fanout)
            colour = f"C{decks.index((pin, sense, state)) % 10}"
            label = f"{pin} {{{state}}} {edge}" if state else f"{pin} {edge}"
            ax.plot([r.fanout for r in group], [r.error_pct for r in group], EDGE_STYLES[edge], marker="o",
                    markersize=3, color=colour, linewidth=1, label=label)
        for level in (limit, -limit):
            ax.axhline(level, linestyle=":", color="grey", linewidth=0.8)
        high = max([limit] + [abs(r.error_pct) for r in rows if r.cell == cell]) * 1.15
        ax.set_ylim(-high, high)
        ax.xaxis.set_major_locator(MaxNLocator(integer=True))
        ax.set_title(cell, fontsize=9)
        ax.set_xlabel("fan-out", fontsize=8)
        ax.set_ylabel("path error (%)", fontsize=8)
        ax.tick_params(labelsize=7)
        ax.legend(fontsize=6)
    for ax in axes[len(cells):]:
        ax.set_visible(False)
    fig.suptitle(f"Path error, STA on the CALEF Liberty against ngspice, bound ±{limit:g} %\n{run_name}",
                 fontsize=8)
    save(fig, path)


def run(cfg, corner, path, folder, ci=False, not_run=()) -> Path:
    """Write folder/paths.md and its PNG from the paths stage's table; return the report's path.
    Both are written beside their old copies first, so a failure leaves the old report whole."""
    not_run = list(not_run)
    path = Path(path)
    rows = table.read(path)
    limit = bound()
    cells = scope(cfg, rows, path, not_run)
    found = versions(PathsReportError)
    commit = describe()
    run_name = f"{shown(path)} of {stamp(path)}, commit {commit}"

    lines = head(corner, path, rows, cells, commit, found, ci, not_run) + design_section(rows)
    lines += gate_section(rows, limit) + worst_section(rows) + cells_section(rows)
    lines += figure_section(limit, run_name)

    folder = Path(folder)
    return write_report(folder / "paths.md", folder / PNG, lines, lambda png: plot(rows, limit, run_name, png))
