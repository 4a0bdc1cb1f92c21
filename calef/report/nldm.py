"""reports/nldm.md: each table's grid and its worst direct run between grid points.

Every run off the final grid (a centre run) is set against the bilinear reading of the
written table at that point, in units of the arc bound, max(5 % of the run, 2 ps).
"""
import csv
from collections import defaultdict
from pathlib import Path

from .. import config, interp
from .tables import describe, stamp

TABLE = {("rise", "delay"): "cell_rise", ("fall", "delay"): "cell_fall",
         ("rise", "transition"): "rise_transition", ("fall", "transition"): "fall_transition"}


def errors(rows, pct, ps):
    """[(table key, n1, n2, worst error in bound units, slew, load, table ns, run ns)]."""
    grid, off = defaultdict(dict), defaultdict(list)
    for r in rows:
        key = (r["cell"], r["pin"], r["related_pin"], r["when"], r["output_edge"], r["figure"])
        pt, v = (float(r["slew"]), float(r["load"])), float(r["value"])
        if r["role"] == "grid":
            grid[key][pt] = max(v, grid[key].get(pt, v))
        else:
            off[key].append((pt, v))
    out = []
    for key, pts in sorted(grid.items()):
        i1, i2 = sorted({s for s, _ in pts}), sorted({c for _, c in pts})
        tab = [[pts[(s, c)] for c in i2] for s in i1]
        worst = (0.0, None, None, None, None)
        for (s, c), v in off[key]:
            est = interp.bilinear(i1, i2, tab, s, c)
            e = abs(est - v) / max(pct / 100 * abs(v), ps / 1000)
            worst = max(worst, (e, s, c, est, v), key=lambda w: w[0])
        out.append((key, len(i1), len(i2), len(off[key])) + worst)
    return out


def run(cfg, cells, limits, build=config.BUILD, out=config.ROOT / "reports" / "nldm.md"):
    made = max((Path(build) / "data" / "nldm" / f"{c}.csv" for c in cells), key=lambda p: p.stat().st_mtime)
    lines = ["# NLDM grids and direct runs between points",
             "",
             f"Made by `python -m calef report` from build/data/nldm/CELL.csv of the run of "
             f"{stamp(made)}, reported at `git describe --always --dirty` {describe()}, "
             f"cells {', '.join(cells)}, extracted netlists, corner tt.",
             "Each table starts at the kit's index and gains rows and columns where a direct run at a",
             "grid cell's centre misses the bilinear reading by more than half the arc bound",
             f"(max({limits['arc_error_pct']} % of the run, {limits['arc_error_ps']} ps)). "
             "Error: the worst centre run against the written table, in units of that bound "
             "(1.0 is the bound).",
             "",
             "| cell | arc | table | grid | centre runs | worst error | at slew (ns), load (pF) | table / run (ps) |",
             "|---|---|---|---|---|---|---|---|"]
    for cell in cells:
        path = Path(build) / "data" / "nldm" / f"{cell}.csv"
        with open(path, newline="") as f:
            rows = list(csv.DictReader(f))
        for (key, n1, n2, n, e, s, c, est, v) in errors(rows, limits["arc_error_pct"], limits["arc_error_ps"]):
            _, pin, rel, when, oedge, fig = key
            arc = f"{rel}{'[' + when + ']' if when else ''} -> {pin}"
            at = f"{s:.4g}, {c:.4g}" if s is not None else "-"
            tv = f"{est * 1000:.2f} / {v * 1000:.2f}" if s is not None else "-"
            lines.append(f"| {cell} | {arc} | {TABLE[(oedge, fig)]} | {n1}x{n2} | {n} | {e:.2f} | {at} | {tv} |")
    lines += ["", "Not run here: signoff's own points between the grid (`signoff run`, check arcs)."]
    out.write_text("\n".join(lines) + "\n")
    return out
