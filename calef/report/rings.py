from collections import defaultdict
from pathlib import Path

from matplotlib.figure import Figure
from matplotlib.ticker import FuncFormatter, LogLocator

from .. import config
from ..rings import table
from .fit import save, shown, signed
from .tables import describe, listing, percent_bound, stamp, versions, write_report
from .tables import scope as table_scope

PNG = "rings.png"
DPI = 100
SPEC = config.ROOT / "signoff" / "calef.rings.toml"
GATE = "ring_laps"
WIRE_ORDER = {"none": 0, "close": 1, "wide": 2}


class RingsReportError(Exception):
    pass


def bound():
    """The ring gate's limit (%), from the specification's part file."""
    return percent_bound(SPEC, GATE, RingsReportError)


def order(r):
    return (r.cell, r.state, r.stages, r.fanout, WIRE_ORDER.get(r.wire, len(WIRE_ORDER)), r.wire, r.pin)


def state_name(r):
    return f"{{{r.state}}}" if r.state else "none"


def wire_name(wire):
    return "no wire" if wire == "none" else f"{wire} wire"


def short_name(r):
    state = f" {{{r.state}}}" if r.state else ""
    return f"{r.pin}{state}, N = {r.stages}, FO{r.fanout}, {wire_name(r.wire)}"


def ring_name(r):
    state = f"{{{r.state}}}" if r.state else "with no side pin"
    return f"{r.cell} ring on {r.pin} {state}, N = {r.stages}, FO{r.fanout}, {wire_name(r.wire)}"


def pct(value):
    return f"{signed(value)} %"


def scope(cfg, rows, path, not_run):
    return table_scope(cfg, rows, path, not_run, "rings", RingsReportError)


def worst(rows, figure):
    """The row of largest abs(figure); a tie goes to the first in the report's order."""
    return max(rows, key=lambda r: abs(figure(r) if callable(figure) else getattr(r, figure)))


def departure(r):
    """The lap on the project Liberty less the lap on the ring's state view, in % of the view's."""
    return table.error_pct(r.sta_period_ps, r.view_period_ps)


def head(cfg, corner, rows_path, cells, commit, ci, not_run):
    rc = cfg["rings"]
    scope_line = (f"The table holds the CI sample alone (config [ci] rings, `--cells ci`), of the cells "
                  f"{listing(cells)}. The committed reports/rings.md comes from the full job." if ci
                  else f"Cells: {listing(cells)}.")
    skipped = []
    if not_run:
        skipped.append(f"the mission {'cell' if len(not_run) == 1 else 'cells'} {listing(not_run)}")
    if ci:
        skipped.append("stage counts, fan-outs and wire widths outside config [ci] rings")
    skipped.append("pins other than each cell's ring pin")
    longer = [n for n in rc["slowest_stages"] if n not in rc["stages"]]
    if longer and not ci:
        skipped.append(f"rings of {listing([str(n) for n in longer])} stages in side states other than the "
                       f"ring pin's slowest")
    return ["# Ring oscillators", "",
            f"Made from the rings stage (`python -m calef rings`): {shown(rows_path)} of {stamp(rows_path)}, "
            f"sources at commit {commit}; corner {corner['name']} ({corner['vdd']} V, {corner['temp']} C). "
            f"{scope_line}", "",
            "Not run: " + "; ".join(skipped) + ".", ""]


def design_section(cfg, rows, tools):
    rc = cfg["rings"]
    lines = ["## Rings", "",
             f"A ring is N stages of one cell, N odd, closed through the cell's ring pin, with every side pin "
             f"tied to a rail in the side state given by the ring's Liberty `when`. At FOn each stage drives the "
             f"next stage and n - 1 dummy copies of the cell at the far end of its wire, whose outputs are left "
             f"open. The stages are joined by wires of one metal and one length, drawn at the close or the wide "
             f"width, and each wire is a ladder of {cfg['wires']['segments']} pi sections.", "",
             "| wire | metal | width (um) | length (um) |", "|---|---|---|---|"]
    drawn = sorted({(r.wire, r.metal, r.width_um, r.length_um) for r in rows},
                   key=lambda w: (WIRE_ORDER.get(w[0], len(WIRE_ORDER)),) + w)
    lines += [f"| {wire} | {metal} | {width:g} | {length:g} |" for wire, metal, width, length in drawn]
    lines += ["",
              f"ngspice simulates the extracted netlists of the ring. The period is the mean of "
              f"{rc['periods']} periods between successive rises of stage 1's input, after the first "
              f"{rc['skip']}, and a ring whose periods spread by more than {rc['spread_pct']:g} % of their "
              f"mean fails. Over the same periods, tPLH and tPHL of one stage are taken from stage 1's input "
              f"to stage 2's input, so each includes the wire.", "",
              f"OpenSTA times the cut lap: stages 1 to N driven from a port, with a copy of stage 1 and its "
              f"dummies as the load of stage N, and a SPEF of the same ladders. The lap's input transition "
              f"starts at the kit grid's middle slew and is set to the lap's own output transition until it "
              f"moves less than {rc['slew_settle_pct']:g} %, at most {rc['slew_passes']} times. The STA period "
              f"is the lap delay for a rising start plus the lap delay for a falling start. The STA stage arcs "
              f"are the arrival at stage 2's input. Each lap is timed on the project Liberty (CALEF) and on the "
              f"kit's shipped Liberty (kit), and its SDF read back with no SPEF must give the same period within "
              f"{rc['sdf_tolerance_ns']:g} ns.", "",
              "An error is the STA figure less the ngspice one, in % of ngspice. The worst stage error of a ring "
              "is the larger in size of its tPLH and tPHL errors, with its sign. A positive error means that "
              "STA is slower than ngspice.", "",
              f"The tools found on PATH when this report was written are OpenSTA {tools['OpenSTA']} "
              f"(`sta -version`) and ngspice {tools['ngspice']} (`ngspice --version`).", ""]
    return lines


def periods_section(rows):
    lines = ["## Periods", "",
             "One row a ring, by cell, side state, N, FO and wire. The side state is none for a cell of one "
             "input.", "",
             "| cell | pin | side state | N | FO | wire | ngspice period (ps) | STA period (ps) | error (%) | "
             "view period (ps) | view error (%) | STA less view (%) | worst stage error (%) | kit period (ps) | "
             "kit error (%) |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in rows:
        lines.append(f"| {r.cell} | {r.pin} | {state_name(r)} | {r.stages} | {r.fanout} | {r.wire} | "
                     f"{r.ngspice_period_ps:.1f} | {r.sta_period_ps:.1f} | {signed(r.error_pct)} | "
                     f"{r.view_period_ps:.1f} | {signed(r.view_error_pct)} | {signed(departure(r))} | "
                     f"{signed(r.worst_stage_error_pct)} | {r.kit_period_ps:.1f} | {signed(r.kit_error_pct)} |")
    return lines + [""]


def gate_section(rows, limit):
    own, view, kit = worst(rows, "error_pct"), worst(rows, "view_error_pct"), worst(rows, "kit_error_pct")
    met = abs(own.error_pct) <= limit and abs(view.view_error_pct) <= limit
    kit_met = abs(kit.kit_error_pct) <= limit
    return ["## Gate", "",
            f"The ring gate holds abs(STA period - ngspice period), in % of ngspice, to at most {limit:g} %, the "
            f"specification's limit, on both laps of every ring: on the project Liberty and on the ring's state "
            f"view. The signoff gate also takes every committed row, while this report judges the rows of its "
            f"own table.", "",
            f"The worst lap error on the project Liberty is {pct(own.error_pct)} on the {ring_name(own)}. "
            f"The worst on the state views is {pct(view.view_error_pct)} on the {ring_name(view)}. "
            + ("The gate passes." if met else f"The gate is missed, because an error is past {limit:g} %."), "",
            f"The worst lap error on the kit's Liberty is {pct(kit.kit_error_pct)} on the {ring_name(kit)}, "
            f"{'within' if kit_met else 'past'} the same bound. The kit's figure is given for comparison and "
            f"is not a gate.", ""]


def views_section(rows, tools, corner, cfg):
    same = [r for r in rows if r.sta_period_ps == r.view_period_ps]
    apart = [r for r in rows if r.sta_period_ps != r.view_period_ps]
    lines = ["## State views", "",
             f"The lap's Verilog ties every side pin to a constant, so one timing group of the ring pin is "
             f"enabled: the one whose `when` holds, or the pin's only group where it has one side state. "
             f"OpenSTA {tools['OpenSTA']} takes that group's delay, but "
             f"passes on from the output the largest slew over every timing group of the driven pin, the disabled "
             f"ones included, so the next stage is timed with another state's edge. Each lap is therefore timed a "
             f"second time on the ring's state view: the project Liberty in which the ring cell's timing groups "
             f"from the ring pin are reduced to the one whose `when` holds under the ring's ties, or to the pin's "
             f"only group where it has one state. Every other cell and pin is left as it is.", ""]
    if apart:
        far = worst(apart, departure)
        lines += [f"The lap on the project Liberty departs from the lap on the view in {len(apart)} of "
                  f"{len(rows)} rings, by {pct(departure(far))} at most, on the {ring_name(far)}. The column "
                  f"STA less view of the periods table gives each ring's figure, in % of the view's period.", ""]
    else:
        lines += ["The lap on the project Liberty equals the lap on the view in every ring of this table.", ""]
    if same:
        cells = sorted({r.cell for r in same})
        lines += [f"The two laps give the same period in {len(same)} ring{'' if len(same) == 1 else 's'}, of the "
                  f"cell{'' if len(cells) == 1 else 's'} {listing(cells)}.", ""]
    lib = f"liberty/calef_{cfg['kit']['name']}_{corner['name']}.lib"
    lines += ["A team whose own ring or path ties the side pins of a cell writes the view for it with the "
              "command below, here for a22oi_1 driven on A1 with A2 = 1 and B1 = B2 = 0, and reads the view in "
              "place of the project Liberty. The command refuses a pin the cell lacks, a garbled state, a state "
              "under which the output does not follow the pin, and a state that no timing group covers.", "",
              f"    python -m calef.liberty.view --cell a22oi_1 --pin A1 --when 'A2&!B1&!B2' --lib {lib} "
              f"--out a22oi_1_A1.lib", ""]
    return lines


def arcs_section(rows):
    lines = ["## Stage arcs", "",
             "For each cell, one stage of the ring with the largest worst stage error in size, so that the "
             "edge the project Liberty misses can be seen.", "",
             "| cell | ring | ngspice tPLH (ps) | STA tPLH (ps) | tPLH error (%) | ngspice tPHL (ps) | "
             "STA tPHL (ps) | tPHL error (%) |",
             "|---|---|---|---|---|---|---|---|"]
    for cell in sorted({r.cell for r in rows}):
        r = worst([x for x in rows if x.cell == cell], "worst_stage_error_pct")
        rise = table.error_pct(r.sta_tplh_ps, r.ngspice_tplh_ps)
        fall = table.error_pct(r.sta_tphl_ps, r.ngspice_tphl_ps)
        lines.append(f"| {cell} | {short_name(r)} | "
                     f"{r.ngspice_tplh_ps:.1f} | {r.sta_tplh_ps:.1f} | {signed(rise)} | "
                     f"{r.ngspice_tphl_ps:.1f} | {r.sta_tphl_ps:.1f} | {signed(fall)} |")
    return lines + [""]


def spread(group):
    """The least and the largest ngspice period of a group and the spread in % of the least; a tie
    goes to the first in the report's order."""
    least = min(group, key=lambda r: r.ngspice_period_ps)
    largest = max(group, key=lambda r: r.ngspice_period_ps)
    return least, largest, (largest.ngspice_period_ps - least.ngspice_period_ps) / least.ngspice_period_ps * 100


def states_section(rows):
    groups = defaultdict(list)
    for r in rows:
        groups[(r.cell, r.pin, r.stages, r.fanout, r.wire)].append(r)
    several = {k: g for k, g in groups.items() if len({r.state for r in g}) > 1}
    lines = ["## Side states", ""]
    if not several:
        return lines + ["No cell has rings in more than one side state in this table.", ""]
    lines += ["The ngspice period of the rings of one cell, N, FO and wire built in more than one side state. "
              "The spread is the largest period less the least, in % of the least.", "",
              "| cell | pin | N | FO | wire | states | least period (ps) | its state | largest period (ps) | "
              "its state | spread (%) |",
              "|---|---|---|---|---|---|---|---|---|---|---|"]
    for (cell, pin, stages, fanout, wire), group in several.items():
        least, largest, pct_of_least = spread(group)
        lines.append(f"| {cell} | {pin} | {stages} | {fanout} | {wire} | {len(group)} | "
                     f"{least.ngspice_period_ps:.1f} | {state_name(least)} | {largest.ngspice_period_ps:.1f} | "
                     f"{state_name(largest)} | {pct_of_least:.2f} |")
    flat = sum(len({r.kit_period_ps for r in g}) == 1 for g in several.values())
    return lines + ["", f"The kit's lap gives one period over the side states of {flat} of these "
                        f"{len(several)} groups.", ""]


def figure_section(limit, run_name):
    return ["## Figure", "", f"![STA period against ngspice period]({PNG})", "",
            f"The STA period of every ring against its ngspice period, in ps on log scales, on the project "
            f"Liberty (CALEF), on the ring's state view (view) and on the kit's Liberty (kit), with the line "
            f"y = x and the lines {limit:g} % above and below it. Written with the report ({run_name}).", ""]


def plot(rows, limit, run_name, path):
    spice = [r.ngspice_period_ps for r in rows]
    own = [r.sta_period_ps for r in rows]
    views = [r.view_period_ps for r in rows]
    kit = [r.kit_period_ps for r in rows]
    every = spice + own + views + kit
    low, high = min(every) / 1.25, max(every) * 1.25
    fig = Figure(figsize=(7, 5), dpi=DPI, layout="constrained")
    ax = fig.add_subplot()
    ax.set_xscale("log")
    ax.set_yscale("log")
    ax.plot([low, high], [low, high], color="black", linewidth=0.8, label="y = x")
    label = f"y = x ± {limit:g} %"
    for k in (1 + limit / 100, 1 - limit / 100):
        if k > 0:
            ax.plot([low, high], [k * low, k * high], "--", color="grey", linewidth=0.8, label=label)
            label = None
    ax.plot(spice, own, "o", color="tab:blue", markersize=5, label="CALEF Liberty")
    ax.plot(spice, views, "+", color="tab:green", markersize=7, label="CALEF state view")
    ax.plot(spice, kit, "x", color="tab:red", markersize=6, label="kit Liberty")
    ax.set_xlim(low, high)
    ax.set_ylim(low, high)
    for axis in (ax.xaxis, ax.yaxis):
        axis.set_major_locator(LogLocator(subs=(1, 2, 5)))
        axis.set_major_formatter(FuncFormatter(lambda v, _: f"{v:g}"))
        axis.set_minor_formatter(FuncFormatter(lambda v, _: ""))
    ax.set_xlabel("ngspice period (ps)", fontsize=9)
    ax.set_ylabel("STA period (ps)", fontsize=9)
    ax.tick_params(labelsize=8)
    ax.legend(fontsize=8, loc="upper left")
    ax.set_title(f"Ring periods, STA lap against ngspice\n{run_name}", fontsize=8)
    save(fig, path)


def run(cfg, corner, rows_path, out_dir, ci=False, not_run=()) -> Path:
    """Write out_dir/rings.md and its PNG from the rings stage's table; return the report's path.
    Both are written beside their old copies first, so a failure leaves the old report whole."""
    not_run = list(not_run)
    rows_path = Path(rows_path)
    rows = sorted(table.read(rows_path), key=order)
    limit = bound()
    cells = scope(cfg, rows, rows_path, not_run)
    tools = versions(RingsReportError)
    commit = describe()
    run_name = f"{shown(rows_path)} of {stamp(rows_path)}, commit {commit}"

    lines = head(cfg, corner, rows_path, cells, commit, ci, not_run) + design_section(cfg, rows, tools)
    lines += periods_section(rows) + gate_section(rows, limit) + views_section(rows, tools, corner, cfg)
    lines += arcs_section(rows) + states_section(rows)
    lines += figure_section(limit, run_name)

    out_dir = Path(out_dir)
    return write_report(out_dir / "rings.md", out_dir / PNG, lines,
                        lambda png: plot(rows, limit, run_name, png))
