"""findings.md and its figure. A worst list of asymmetry or pre-layout error would otherwise repeat
one pin at each of its fan-outs, so those lists keep the worst point of each pin, edge and netlist;
the kit-table list is of entries, as the rule ranks them."""
from pathlib import Path

from matplotlib.figure import Figure

from ..findings import asymmetry, grid, kit_tables, monotonic, prelayout
from ..findings import run as findings_run
from ..fit import run as fit_run
from ..findings.table import KINDS, FindingsError, order
from .fit import save, shown, signed
from .tables import describe, listing, stamp

PNG = "findings.png"
DPI = 72
OTHER_EDGE = {"cell_rise": "cell_fall", "cell_fall": "cell_rise", "rise_transition": "fall_transition",
              "fall_transition": "rise_transition"}
CELL_COLOURS = ("tab:blue", "tab:orange", "tab:green", "tab:red", "tab:purple", "tab:brown")


class FindingsReportError(Exception):
    pass


def ps(value_ns):
    return f"{value_ns * 1000:.2f}"


def pct(finding):
    return f"{signed(finding.delta_pct)} %"


def of_kind(result, kind):
    return order(f for f in result.findings if f.kind == kind)


def per_place(findings, key):
    """The worst finding of each key, worst first."""
    seen, out = set(), []
    for f in findings:
        if key(f) not in seen:
            seen.add(key(f))
            out.append(f)
    return out


def head(cfg, corner, result, commit, ci):
    cells = listing(result.cells)
    scope = (f"Cells from the CI sample (config [ci] cells, `--cells ci`): {cells}. The committed "
             f"reports/findings.md comes from the full job." if ci else f"Cells: {cells}.")
    data = result.paths
    return [
        "# Findings",
        "",
        f"Made by `python -m calef findings` from {shown(data['kit'])}, build/data/nldm/CELL.csv, "
        f"{shown(data['fanout'])}, {shown(data['cin'])} and {shown(data['fit'])} of the run of {stamp(data['fanout'])}, "
        f"sources at commit "
        f"{commit}; corner {corner['name']} ({corner['vdd']} V, {corner['temp']} C). {scope}",
        "Findings are reported and are not gates. Each names a cell, a pin, an edge or table, the point, the "
        f"measured number and what it is set against; build/data/findings.csv holds all {len(result.findings)} of "
        "them, with times in ps and the difference in % of the reference.",
        "",
        "Not run: " + ("; ".join(result.not_run) if result.not_run else "nothing of the scope") + ".",
        "",
    ]


def summary(result):
    lines = ["## Summary", "",
             "| kind | measured | reference | ranked by | findings | worst |",
             "|---|---|---|---|---|---|"]
    for kind, (measured, reference, rank) in KINDS.items():
        mine = of_kind(result, kind)
        worst = (f"{mine[0].cell} {mine[0].pin} {mine[0].edge} at {mine[0].point}: {mine[0].rank:.3g}"
                 if mine else "none")
        lines.append(f"| {kind} | {measured} | {reference} | {rank} | {len(mine)} | {worst} |")
    return lines + [""]


def worst_table(findings, n, ratio=False):
    lines = ["| cell | pin | edge | point | measured (ps) | reference (ps) | difference (ps) | difference | "
             + ("tPHL/tPLH | " if ratio else "") + "rank |",
             "|---|---|---|---|---|---|---|---|" + ("---|" if ratio else "") + "---|"]
    for f in findings[:n]:
        r = f"{f.measured / f.reference:.3f} | " if ratio else ""
        lines.append(f"| {f.cell} | {f.pin} | {f.edge} | {f.point} | {ps(f.measured)} | {ps(f.reference)} | "
                     f"{signed(f.delta * 1000)} | {pct(f)} | {r}{f.rank:.3f} |")
    return lines + [""]


def example(cfg, result):
    """Where the configured entry, and the other edge's table at the same point, rank with the slew
    term and without it."""
    ex = findings_run.settings(cfg)["example"]
    at = kit_tables.point(ex["slew"], ex["load"])
    mine = [t for t in result.tables if (t.cell, t.table) == (ex["cell"], ex["table"])]
    if len(mine) != 1:
        return [f"The entry {ex['cell']} {ex['table']} at {at} is not in the scope, so its place was not worked "
                f"out.", ""]
    pin = mine[0].pin
    plain_rule = kit_tables.Bound(result.rule.pct, result.rule.floor, 0.0)
    without = order(kit_tables.entries(result.tables, plain_rule))
    n, past = len(result.entries), sum(f.rank > 1 for f in without)
    lines = [f"The slew term at work, at {ex['cell']} {pin} {at} ({n} entries in all; {sum(f.rank > 1 for f in result.entries)} "
             f"pass 1 with the slew term, {past} without it):", "",
             "| table | kit (ps) | run (ps) | difference | rank, place with the slew term | rank, place without it |",
             "|---|---|---|---|---|---|"]
    other = OTHER_EDGE.get(ex["table"])
    for name in [ex["table"]] + ([other] if other else []):
        try:
            k1, f1 = kit_tables.place(result.entries, ex["cell"], pin, name, at)
            k0, f0 = kit_tables.place(without, ex["cell"], pin, name, at)
        except FindingsError as err:
            raise FindingsError(f"{cfg['_path']}: [findings] example: {err}") from None
        lines.append(f"| {name} | {ps(f1.reference)} | {ps(f1.measured)} | {signed(f1.delta * 1000)} ps, {pct(f1)} | "
                     f"{f1.rank:.2f}, {k1} | {f0.rank:.2f}, {k0} |")
    lead = without[0]
    return lines + ["", f"Without the slew term the first place would go to {lead.cell} {lead.pin} {lead.edge} at "
                        f"{lead.point} ({ps(lead.reference)} ps in the kit, {ps(lead.measured)} ps in the run, rank "
                        f"{lead.rank:.2f}).", ""]


def capacitance_table(result):
    lines = ["Input pin capacitance from the Cin bench (the largest over the pin's side states) against the "
             "shipped rise_capacitance and fall_capacitance, in fF:", "",
             "| cell | pin | rise, run | rise, kit | rise difference | fall, run | fall, kit | fall difference |",
             "|---|---|---|---|---|---|---|---|"]
    by = {}
    for cell, pin, figure, own, shipped in result.capacitances:
        by.setdefault((cell, pin), {})[figure] = (own, shipped)
    for (cell, pin), figs in by.items():
        cols = []
        for figure in ("rise_capacitance", "fall_capacitance"):
            own, shipped = figs[figure]
            cols += [f"{own * 1000:.3f}", f"{shipped * 1000:.3f}", f"{signed(100 * (own - shipped) / shipped)} %"]
        lines.append(f"| {cell} | {pin} | " + " | ".join(cols) + " |")
    return lines + [""]


def kit_section(cfg, result, n):
    mine = of_kind(result, "kit-table")
    r = result.rule
    lines = ["## Kit tables", "",
             f"Every entry of the shipped cell_rise, cell_fall, rise_transition and fall_transition tables "
             f"({len(result.entries)} entries) is set against the extracted run at the same input_net_transition "
             f"and total_output_net_capacitance, the run's entry being the slowest side state there, as in the "
             f"written Liberty. A difference d is scaled by max({r.pct:g} % of abs(t_kit), {r.floor * 1000:g} ps, "
             f"{r.slew_pct:g} % of the input transition); an entry whose scaled difference exceeds 1 is a finding "
             f"({len(mine)}). The kit median error is signoff's own figure and is not worked out here.", ""]
    lines += [f"The worst {min(n, len(mine))}:", ""] + worst_table(mine, n) if mine else ["No entry exceeds 1.", ""]
    by_table = {name: sum(f.edge == name for f in mine) for name in grid.TABLES}
    lines += ["Findings by table: " + ", ".join(f"{name} {k}" for name, k in by_table.items()) + ".", ""]
    return lines + example(cfg, result) + capacitance_table(result)


def asymmetry_section(result, fanouts, n):
    mine = of_kind(result, "asymmetry")
    lines = ["## Rise and fall asymmetry", "",
             "tPHL/tPLH of each pin on the fan-out benches, set out as the fan-out paper's Table III "
             "(Section VII.C). The rank is max(r, 1/r), so a ratio below 1 ranks as its inverse, and the edge "
             "named is the slower one.", ""]
    if not mine:
        return lines + ["No pin ran on the extracted or plain netlist.", ""]
    worst = per_place(mine, lambda f: (f.cell, f.pin, asymmetry.fanout_and_kind(f.point)[1]))
    lines += [f"The worst {min(n, len(worst))} pins and netlists, each at its worst fan-out:", ""]
    lines += worst_table(worst, n, ratio=True)
    for kind in asymmetry.KINDS:
        rows = {}
        for f in mine:
            n, netlist = asymmetry.fanout_and_kind(f.point)
            if netlist == kind:
                rows.setdefault((f.cell, f.pin), {})[n] = f.measured / f.reference
        if not rows:
            continue
        lines += [f"tPHL/tPLH, {kind}:", "",
                  "| cell | pin | " + " | ".join(f"FO{k}" for k in fanouts) + " |",
                  "|---|---|" + "---|" * len(fanouts)]
        for (cell, pin), ratios in sorted(rows.items()):
            lines.append(f"| {cell} | {pin} | " + " | ".join(f"{ratios[k]:.3f}" for k in fanouts) + " |")
        lines.append("")
    return lines


def monotonic_section(result, n):
    mine = of_kind(result, "monotonic")
    along_load = sum(monotonic.along_load(f) for f in mine)
    shared = result.shared
    lines = ["## Non-monotonic shipped tables", "",
             "Along load, every delay and transition of a shipped table must rise; along slew, a transition "
             "must. An equal step does not fall, and a fall however small is a finding. A delay that falls "
             "along slew is physics at light load, where the output crosses 50 % before a slow input does, so it "
             f"is a finding only where the extracted run at the same two entries does not fall: "
             f"{shared['delay']} such falls are shared by the run and are not findings. Of the transitions "
             f"that fall along slew, the run shares {shared['transition']}.", "",
             f"Findings: {len(mine)}, of which {along_load} along load. The rank is the fall in ps.", ""]
    if mine:
        lines += [f"The worst {min(n, len(mine))}:", ""] + worst_table(mine, n)
    return lines


def prelayout_section(result, n):
    total = of_kind(result, "pre-layout")
    lines = ["## Pre-layout error", "",
             "The FO-n delay of each pin and edge on the kit's plain subcircuit (a pre-layout deck) against the "
             "extracted netlist, split by the devices netlist (extracted, capacitor cards removed) into the "
             "devices' junction capacitance (devices against plain) and wiring (extracted against devices), as "
             "the interconnect study's Section IV and Figure 12 take the increase of delay due to interconnect "
             "capacitance. Each difference is in % of its own reference; the picoseconds of junction and "
             "wiring add up to the whole.", ""]
    if not total:
        return lines + ["No pin ran on all three netlist kinds, so the split was not made.", ""]
    parts = {(f.kind, f.cell, f.pin, f.edge, f.point): f for f in result.findings if f.kind in prelayout.SPLIT}
    worst = per_place(total, lambda f: (f.cell, f.pin, f.edge))
    lines += [f"The worst {min(n, len(worst))} pins and edges, each at its worst fan-out:", "",
              "| cell | pin | edge | point | extracted (ps) | plain (ps) | devices (ps) | extracted against plain | "
              "junction | wiring |", "|---|---|---|---|---|---|---|---|---|---|"]
    for f in worst[:n]:
        j = parts[("pre-layout-junction", f.cell, f.pin, f.edge, f.point)]
        w = parts[("pre-layout-wiring", f.cell, f.pin, f.edge, f.point)]
        lines.append(f"| {f.cell} | {f.pin} | {f.edge} | {f.point} | {ps(f.measured)} | {ps(f.reference)} | "
                     f"{ps(j.measured)} | {signed(f.delta * 1000)} ps, {pct(f)} | {signed(j.delta * 1000)} ps, "
                     f"{pct(j)} | {signed(w.delta * 1000)} ps, {pct(w)} |")
    for kind in ("pre-layout-junction", "pre-layout-wiring"):
        f = of_kind(result, kind)[0]
        lines += ["", f"The largest {kind[len('pre-layout-'):]} part: {f.cell} {f.pin} {f.edge} at {f.point}, "
                      f"{signed(f.delta * 1000)} ps, {pct(f)}."]
    return lines + [""]


def fit_section(cfg, result):
    lines = ["## Logical-effort misses", ""]
    if not result.fit_misses:
        n = fit_run.settings(cfg)["miss_fanout"]
        return lines + [f"No extracted fit of the scope misses at FO{n} (reports/fit.md).", ""]
    names = ", ".join(f"{f.name}" for f in result.fit_misses)
    return lines + [f"Fits that miss, each in signoff/pending with its error (reports/fit.md): {names}.", ""]


def plot(result, fanouts, run_name, path):
    """Kit error against load at the middle slew of each table, and the asymmetry across fan-out."""
    cells = list(dict.fromkeys(t.cell for t in result.tables))
    colour = {c: CELL_COLOURS[k % len(CELL_COLOURS)] for k, c in enumerate(cells)}
    fig = Figure(figsize=(9.0, 5.6), dpi=DPI, layout="constrained")
    for k, name in enumerate(grid.TABLES):
        ax = fig.add_subplot(2, 3, k + 1)
        for t in (t for t in result.tables if t.table == name):
            i = len(t.index_1) // 2
            errors = [100 * (r - s) / abs(s) for r, s in zip(t.run[i], t.kit[i])]
            ax.plot([c * 1000 for c in t.index_2], errors, color=colour[t.cell], linewidth=1.0)
        ax.axhline(0, color="grey", linewidth=0.8)
        ax.set_xscale("log")
        ax.set_title(f"{name}, middle slew of the kit index", fontsize=8)
        ax.set_xlabel("load (fF)", fontsize=8)
        ax.set_ylabel("run against kit (%)", fontsize=8)
        ax.tick_params(labelsize=7)
    ax = fig.add_subplot(2, 3, 5)
    lines = {}
    for f in result.findings:
        if f.kind == "asymmetry":
            n, netlist = asymmetry.fanout_and_kind(f.point)
            if netlist == "extracted":
                lines.setdefault((f.cell, f.pin), []).append((n, f.measured / f.reference))
    for (cell, pin), pts in lines.items():
        pts.sort()
        ax.plot([p[0] for p in pts], [p[1] for p in pts], color=colour.get(cell, "black"), linewidth=1.0)
    ax.axhline(1, color="grey", linewidth=0.8)
    ax.set_title("tPHL/tPLH of each pin, extracted", fontsize=8)
    ax.set_xlabel("fan-out", fontsize=8)
    ax.set_xticks(fanouts)
    ax.tick_params(labelsize=7)
    legend = fig.add_subplot(2, 3, 6)
    legend.axis("off")
    for c in cells:
        legend.plot([], [], color=colour[c], label=c)
    legend.legend(loc="center", fontsize=9, title="cell", title_fontsize=9)
    fig.suptitle(f"Kit tables and asymmetry\n{run_name}", fontsize=8)
    save(fig, path)


def run(cfg, corner, result, out_dir, ci=False):
    """Write out_dir/findings.md and its PNG; return the report's path."""
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    if not result.tables:
        raise FindingsReportError("no shipped table in the scope; name at least one cell")
    n = findings_run.settings(cfg)["worst"]
    fanouts = sorted(cfg["fanout"]["fanouts"])
    commit = describe()
    run_name = f"python -m calef findings, {shown(result.paths['fanout'])} of {stamp(result.paths['fanout'])}, commit {commit}"
    lines = head(cfg, corner, result, commit, ci) + summary(result) + kit_section(cfg, result, n)
    lines += asymmetry_section(result, fanouts, n) + monotonic_section(result, n) + prelayout_section(result, n)
    lines += fit_section(cfg, result)
    lines += ["## Figure", "", f"![kit error and asymmetry]({PNG})", "",
              "The first four panels: the extracted run against the shipped table, in % "
              "of the kit entry, along load at the middle slew of the kit's index, one line an arc. The fifth: "
              f"tPHL/tPLH of each pin on the extracted benches across fan-out. Written with the report ({run_name}).", ""]
    plot(result, fanouts, run_name, out_dir / PNG)
    path = out_dir / "findings.md"
    path.write_text("\n".join(lines).rstrip("\n") + "\n")
    return path
