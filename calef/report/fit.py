"""fit.md and its two figures. A pin's g and p mean something only against the inverter's tau
of the same edge, netlist kind and method, so the report checks that every fit carries that tau
before it prints any of them. Errors are judged at the fan-outs a method does not calibrate on.
"""
import math
from pathlib import Path

from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

from .. import config
from ..fit import logical_effort as le
from ..fit import run as fit_run
from .tables import KINDS, describe, listing, stamp

ERRORS_PNG = "fit_errors.png"
LINES_PNG = "fit_lines.png"
DPI = 80
COLOURS = {"two-point": "tab:blue", "least-squares": "tab:orange"}


class FitReportError(Exception):
    pass


def shown(path):
    """A path as the report prints it: relative to the checkout where it lies inside it."""
    path = Path(path).resolve()
    try:
        return path.relative_to(config.ROOT).as_posix()
    except ValueError:
        return str(path)


def signed(value):
    """One decimal with its sign; + 0.0 turns a rounded -0.0 into +0.0."""
    return f"{round(value, 1) + 0.0:+.1f}"


def fos(fanouts):
    return listing([f"FO{n}" for n in fanouts])


def inverter_fits(cfg, table, fits):
    """The inverter's fits by (kind, edge, method); every other fit must carry its tau."""
    s = fit_run.settings(cfg)
    inv = {(f.kind, f.edge, f.method): f for f in fits if (f.cell, f.pin) == (s["inverter"], s["inverter_pin"])}
    if not inv:
        raise FitReportError(f"{table.path}: no fit of the inverter {s['inverter']}.{s['inverter_pin']} among "
                             f"the fits, whose tau every g and p takes; fit with {s['inverter']} among the cells")
    for f in fits:
        ref = inv.get((f.kind, f.edge, f.method))
        if ref is None or not math.isclose(f.tau, ref.tau, rel_tol=1e-9):
            have = "none" if ref is None else f"{ref.tau * 1000:.4f} ps"
            raise FitReportError(f"{table.path}: {f.name} ({f.kind}) takes tau {f.tau * 1000:.4f} ps, "
                                 f"the inverter's is {have}")
    return inv


def head(cfg, corner, table, fits, not_fitted, commit, ci):
    s = fit_run.settings(cfg)
    fanouts = sorted(cfg["fanout"]["fanouts"])
    cells = listing(list(dict.fromkeys(f.cell for f in fits)))
    scope = (f"Cells fitted from the CI sample (config [ci] cells, `--cells ci`): {cells}. The committed "
             f"reports/fit.md comes from the full job." if ci else f"Cells fitted: {cells}.")
    two, line = (fos(le.held_out(m, fanouts)) for m in le.METHODS)
    return [
        "# Logical-effort fits",
        "",
        f"Made by `python -m calef fit` from {shown(table.path)} of the run of {stamp(table.path)}, sources at "
        f"commit {commit}; corner {corner['name']} ({corner['vdd']} V, {corner['temp']} C).",
        f"{scope} The delay of each pin on bench FOn is fitted as t = tau·(g·h + p) with h = n, for the rise "
        f"(tPLH), fall (tPHL) and average edges, and the inverter {s['inverter']} {s['inverter_pin']} (g = 1) "
        f"gives tau. The two-point method solves the line through FO1 and FO4 (the fan-out paper, Section V.B, "
        f"equations 28 to 31), and the least-squares method fits it over {fos(le.LINE_FANOUTS)} (Section II.E, "
        f"equation 15). Each is judged at the fan-outs it holds out: {two} for the two-point line and {line} "
        f"for the least-squares line. An extracted fit whose error at FO{s['miss_fanout']} is past "
        f"{s['miss_pct']:g} % of the run is a miss, which is listed in signoff/pending as a finding and is not "
        f"a gate.",
        "",
        "Not fitted: " + ("; ".join(not_fitted) if not_fitted else "nothing of the scope") + ".",
        "",
    ]


def inverter_table(inv):
    lines = ["## Inverter", "",
             "| edge | method | " + " | ".join(f"{k} tau (ps) | {k} p" for k in KINDS) + " |",
             "|---|---|" + "---|---|" * len(KINDS)]
    for edge in le.EDGES:
        for method in le.METHODS:
            cells = []
            for kind in KINDS:
                f = inv.get((kind, edge, method))
                cells += [f"{f.tau * 1000:.2f}", f"{f.p:.3f}"] if f else ["not run", ""]
            lines.append(f"| {edge} | {method} | " + " | ".join(cells) + " |")
    return lines + [""]


def absent(table, fit, kind):
    """Why a pin has no fit on a kind: no runs there, or no inverter fit to take tau from."""
    return "not fitted" if kind in table.kinds(fit.cell, fit.input, fit.sense) else "not run"


def effort_table(cfg, table, fits):
    s = fit_run.settings(cfg)
    inverter = (s["inverter"], s["inverter_pin"])
    by = {(f.cell, f.pin, f.edge, f.method, f.kind): f for f in fits}
    pins = {(f.cell, f.pin): f for f in fits if (f.cell, f.pin) != inverter}
    lines = ["## Effort and parasitic delay", "",
             "Each pin's g and p take the inverter's tau of the same edge, netlist kind and method.", ""]
    if not pins:
        return lines + ["No pin other than the inverter was fitted.", ""]
    lines += ["| cell | pin | edge | method | " + " | ".join(f"{k} g | {k} p" for k in KINDS) + " |",
              "|---|---|---|---|" + "---|---|" * len(KINDS)]
    for (cell, pin), first in pins.items():
        for edge in le.EDGES:
            for method in le.METHODS:
                cells = []
                for kind in KINDS:
                    f = by.get((cell, pin, edge, method, kind))
                    cells += [f"{f.g:.3f}", f"{f.p:.3f}"] if f else [absent(table, first, kind), ""]
                lines.append(f"| {cell} | {pin} | {edge} | {method} | " + " | ".join(cells) + " |")
    return lines + [""]


def errors_table(cfg, extracted):
    fanouts = sorted(cfg["fanout"]["fanouts"])
    columns = le.held_out_by_any(fanouts)
    lines = ["## Errors at held-out fan-outs", "",
             "Extracted netlists. An error is the line's delay less the run's, in % of the run; a blank is a "
             "fan-out the method calibrates on. The two-point error at FO8 sets the FO8 prediction of the "
             "fan-out paper, Section VI.A, equation 32, against the run.", "",
             "| cell | pin | edge | method | " + " | ".join(f"FO{n} (%)" for n in columns) + " |",
             "|---|---|---|---|" + "---|" * len(columns)]
    for f in extracted:
        errs = [signed(f.errors[n]) if n in f.errors else "" for n in columns]
        lines.append(f"| {f.cell} | {f.pin} | {f.edge} | {f.method} | " + " | ".join(errs) + " |")
    lines += ["", "The worst held-out error of each cell, largest in magnitude over its pins, edges and methods:", "",
              "| cell | fit | fan-out | error |", "|---|---|---|---|"]
    for cell, (f, n, e) in le.worst_per_cell(extracted).items():
        lines.append(f"| {cell} | {f.pin}, {f.edge}, {f.method} | FO{n} | {signed(e)} % |")
    return lines + [""]


def misses_section(cfg, misses):
    s = fit_run.settings(cfg)
    n, pct = s["miss_fanout"], s["miss_pct"]
    lines = ["## Misses", ""]
    if not misses:
        return lines + [f"None: every extracted fit is within {pct:g} % at FO{n}.", ""]
    lines += [f"Extracted fits whose error at FO{n} is past {pct:g} %. Each stands in signoff/pending as "
              f"fit:CELL.PIN.EDGE.METHOD, a finding and not a gate.", "",
              f"| pending row | error at FO{n} |", "|---|---|"]
    for f in misses:
        key, _ = fit_run.pending_row(f, n, pct)
        lines.append(f"| {key} | {signed(f.errors[n])} % |")
    return lines + [""]


def figures_section(run_name):
    return ["## Figures", "",
            f"Both figures were written by `python -m calef fit` with the run named above ({run_name}).", "",
            f"![held-out errors]({ERRORS_PNG})", "",
            "The held-out errors of every extracted fit, in % of the run, as one histogram for each method.", "",
            f"![delay lines]({LINES_PNG})", "",
            "The average delay of each pin on the extracted netlist against h = n: the runs FO1 to FO8 as "
            "points, with the two-point and least-squares lines of the average edge.", ""]


def save(fig, path):
    # no Software key, so the same fits give the same bytes
    FigureCanvasAgg(fig).print_png(path, metadata={"Software": None})
    fig.clf()


def plot_errors(extracted, run_name, path):
    values = {m: [e for f in extracted if f.method == m for e in f.errors.values()] for m in le.METHODS}
    every = [e for v in values.values() for e in v]
    low, high = math.floor(min(every) * 2) / 2, math.ceil(max(every) * 2) / 2
    bins = [low + 0.5 * i for i in range(int(round((high - low) / 0.5)) + 1)] if high > low else [low - 0.5, low + 0.5]
    fig = Figure(figsize=(6.4, 4.0), dpi=DPI)
    ax = fig.add_subplot()
    for m in le.METHODS:
        ax.hist(values[m], bins=bins, histtype="step", linewidth=1.6, color=COLOURS[m],
                label=f"{m} ({len(values[m])} errors)")
    ax.axvline(0, color="grey", linewidth=0.8)
    ax.set_xlabel("held-out error (% of the run)")
    ax.set_ylabel("fits and fan-outs")
    ax.set_title("Held-out errors of the extracted fits", fontsize=11)
    ax.legend(fontsize=9)
    fig.text(0.01, 0.01, run_name, fontsize=7, color="dimgrey")
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    save(fig, path)


def plot_lines(table, extracted, fanouts, run_name, path):
    lines = {(f.cell, f.pin, f.method): f for f in extracted if f.edge == "average"}
    pins = list(dict.fromkeys((f.cell, f.pin) for f in extracted if f.edge == "average"))
    first = {(f.cell, f.pin): f for f in reversed(extracted)}
    columns = min(6, len(pins))
    rows = math.ceil(len(pins) / columns)
    fig = Figure(figsize=(1.9 * columns + 0.4, 1.7 * rows + 0.7), dpi=DPI, layout="constrained")
    h = [0, max(fanouts)]
    for i, (cell, pin) in enumerate(pins):
        ax = fig.add_subplot(rows, columns, i + 1)
        f0 = first[(cell, pin)]
        runs = [table.get(cell, f0.input, "extracted", n, "tavg", f0.sense) * 1000 for n in fanouts]
        ax.plot(fanouts, runs, "o", color="black", markersize=3.5, label="runs")
        for m in le.METHODS:
            f = lines[(cell, pin, m)]
            ax.plot(h, [f.tau * 1000 * (f.g * x + f.p) for x in h], color=COLOURS[m], linewidth=1.2, label=m)
        ax.set_title(f"{cell} {pin}", fontsize=7)
        ax.tick_params(labelsize=7)
        ax.set_xlim(0, max(fanouts) + 0.5)
        ax.set_ylim(bottom=0)
        if i == 0:
            ax.legend(fontsize=6, loc="lower right")
    fig.supxlabel("electrical effort h = n (fan-out)", fontsize=9)
    fig.supylabel("average delay tavg (ps)", fontsize=9)
    fig.suptitle(f"Average delay against h, extracted\n{run_name}", fontsize=8)
    save(fig, path)


def run(cfg, corner, table, fits, not_fitted, misses, out_dir, ci=False):
    """Write out_dir/fit.md and its two PNGs; return the report's path."""
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    fanouts = sorted(cfg["fanout"]["fanouts"])
    inv = inverter_fits(cfg, table, fits)
    extracted = [f for f in fits if f.kind == "extracted"]
    if not extracted:
        raise FitReportError(f"{table.path}: no fit on the extracted netlist, which the errors and misses are of")
    commit = describe()
    run_name = f"`python -m calef fit`, {shown(table.path)} of {stamp(table.path)}, commit {commit}"
    plain_name = run_name.replace("`", "")

    lines = head(cfg, corner, table, fits, not_fitted, commit, ci) + inverter_table(inv)
    lines += effort_table(cfg, table, fits) + errors_table(cfg, extracted) + misses_section(cfg, misses)
    lines += figures_section(f"{shown(table.path)} of {stamp(table.path)}, commit {commit}")
    plot_errors(extracted, plain_name, out_dir / ERRORS_PNG)
    plot_lines(table, extracted, fanouts, plain_name, out_dir / LINES_PNG)

    path = out_dir / "fit.md"
    path.write_text("\n".join(lines).rstrip("\n") + "\n")
    return path
