"""reports/nldm.md: each table's grid, the side state each entry took, and the worst direct run
between grid points.

Every run off the final grid (a centre run) is set against the bilinear reading of the written
table at that point, in units of the arc bound, max(5 % of the run, 2 ps).
"""
import csv
from collections import Counter, defaultdict
from pathlib import Path

from .. import config, interp
from ..benches import nldm as nldm_bench
from .tables import describe, stamp

TABLE = {("rise", "delay"): "cell_rise", ("fall", "delay"): "cell_fall",
         ("rise", "transition"): "rise_transition", ("fall", "transition"): "fall_transition"}


def table_key(r):
    return (r["cell"], r["pin"], r["related_pin"], r["when"], r["output_edge"], r["figure"])


def grids(rows):
    """{table key: {(slew, load): {state: {figure: value}}}} of the grid rows: each table's points
    carry both figures of every state, because the state slowest in delay supplies both."""
    runs = defaultdict(lambda: defaultdict(dict))
    for r in rows:
        if r["role"] == "grid":
            arc = table_key(r)[:-1]
            runs[arc][(float(r["slew"]), float(r["load"]), r["state"])][r["figure"]] = float(r["value"])
    out = {}
    for arc, by_point in runs.items():
        points = defaultdict(dict)
        for (s, c, w), figs in by_point.items():
            points[(s, c)][w] = figs
        for fig in nldm_bench.FIGURES:
            out[arc + (fig,)] = points
    return out


def slowest(by_state):
    return nldm_bench.slowest_state(by_state)


def states_taken(points):
    """Entries a state gave the table, and the state of the points where only one state ran
    (the added points), or None where every point ran every state."""
    states = {w for v in points.values() for w in v}
    taken = Counter(slowest(v) for v in points.values())
    single = {w for v in points.values() if len(v) == 1 and len(states) > 1 for w in v}
    if len(single) > 1:
        raise ValueError(f"added points ran in several states: {sorted(single)}")
    return {w: taken.get(w, 0) for w in sorted(states)}, (single.pop() if single else None)


def describe_states(points):
    counts, added = states_taken(points)
    if len(counts) == 1:
        return f"{next(iter(counts)) or 'no side input'} (its only state)"
    text = ", ".join(f"{w} {n}" for w, n in sorted(counts.items(), key=lambda kv: (-kv[1], kv[0])))
    return text + (f"; added points: {added}" if added else "")


def centre_state(runs):
    """The state that ran at every centre; the others ran only at the confirmation sample."""
    count = Counter(w for *_, w in runs)
    return max(sorted(count), key=lambda w: count[w]) if count else None


def errors(rows, pct, ps):
    """[(table key, n1, n2, centre runs, worst error in bound units, slew, load, table ns, run ns)]."""
    grid, off = {}, defaultdict(list)
    for key, points in grids(rows).items():
        grid[key] = {pt: v[slowest(v)][key[-1]] for pt, v in points.items()}
    for r in rows:
        if r["role"] != "grid":
            off[table_key(r)].append(((float(r["slew"]), float(r["load"])), float(r["value"]), r["state"]))
    out = []
    for key, pts in sorted(grid.items()):
        i1, i2 = sorted({s for s, _ in pts}), sorted({c for _, c in pts})
        tab = [[pts[(s, c)] for c in i2] for s in i1]
        runs = [(pt, v) for pt, v, w in off[key] if w == centre_state(off[key])]
        judged = []
        for (s, c), v in runs:
            est = interp.bilinear(i1, i2, tab, s, c)
            judged.append((abs(est - v) / max(pct / 100 * abs(v), ps / 1000), s, c, est, v))
        worst = max(judged, key=lambda w: w[0]) if judged else (0.0, None, None, None, None)
        out.append((key, len(i1), len(i2), len(runs)) + worst)
    return out


def run(cfg, cells, limits, build=config.BUILD, out=config.ROOT / "reports" / "nldm.md"):
    made = max((Path(build) / "data" / "nldm" / f"{c}.csv" for c in cells), key=lambda p: p.stat().st_mtime)
    lines = ["# NLDM grids and direct runs between points",
             "",
             f"Made by `python -m calef report` from build/data/nldm/CELL.csv of the run of "
             f"{stamp(made)}, reported with the sources at commit {describe()}, "
             f"cells {', '.join(cells)}, extracted netlists, corner tt.",
             "Each table starts at the kit's index and gains rows and columns where a direct run at a",
             "grid cell's centre misses the bilinear reading by more than half the arc bound",
             f"(max({limits['arc_error_pct']} % of the run, {limits['arc_error_ps']} ps)). "
             "Error: the worst centre run against the written table, in units of that bound "
             "(1.0 is the bound).",
             "Each entry of a table is the slowest side state that ran there. On the kit's own grid every",
             "state runs; added points and centre runs take the state slowest over the kit grid, and every",
             "state also runs at a fixed sample of centres to confirm that choice. The states column gives",
             "the number of entries each state supplied.",
             "",
             "| cell | arc | table | grid | states (entries) | centre runs | worst error | at slew (ns), load (pF) | table / run (ps) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for cell in cells:
        path = Path(build) / "data" / "nldm" / f"{cell}.csv"
        with open(path, newline="") as f:
            rows = list(csv.DictReader(f))
        by_table = grids(rows)
        for (key, n1, n2, n, e, s, c, est, v) in errors(rows, limits["arc_error_pct"], limits["arc_error_ps"]):
            _, pin, rel, when, oedge, fig = key
            arc = f"{rel}{'[' + when + ']' if when else ''} -> {pin}"
            at = f"{s:.4g}, {c:.4g}" if s is not None else "-"
            tv = f"{est * 1000:.2f} / {v * 1000:.2f}" if s is not None else "-"
            lines.append(f"| {cell} | {arc} | {TABLE[(oedge, fig)]} | {n1}x{n2} | {describe_states(by_table[key])} "
                         f"| {n} | {e:.2f} | {at} | {tv} |")
    lines += ["", "Not run here: signoff's own points between the grid (`signoff run`, check arcs)."]
    out.write_text("\n".join(lines) + "\n")
    return out
