"""reports/nldm.md: each table's grid, the side state each entry took, and the worst direct run
between grid points.

Every run off the final grid (a centre run) is set against the bilinear reading of the written
table at that point, in units of the arc bound, max(5 % of the run, 2 ps).
"""
import csv
from collections import Counter, defaultdict
from pathlib import Path

from .. import config, interp, kit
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


def spread(rows, kitcell):
    """For each pin with state groups and each output edge: the fastest and slowest state's delay
    and transition (ns) at the centre of the kit's own index of that table (the middle entry of
    each axis, the upper middle of an even count), where every state runs. A list of (pin,
    related, edge, figure, (slew, load), fastest state, its value, slowest state, its value)."""
    states = defaultdict(dict)   # (pin, related, sense, edge) -> {when: {(slew, load): {figure: value}}}
    default = defaultdict(set)
    for r in rows:
        if r["role"] != "grid":
            continue
        key = (r["pin"], r["related_pin"], r["timing_sense"], r["output_edge"])
        pt = (float(r["slew"]), float(r["load"]))
        if r["when"]:
            states[key].setdefault(r["when"], {}).setdefault(pt, {})[r["figure"]] = float(r["value"])
        else:
            default[key].add(r["state"])
    out = []
    for key in sorted(states, key=lambda k: (k[1], k[3], k[2])):
        if key not in default:
            continue   # a `when` group with no default beside it is the pin's only group of its sense
        pin, rel, sense, edge = key
        by_state = states[key]
        if set(by_state) != default[key]:
            raise ValueError(f"{rel} -> {pin} {edge}: state groups {sorted(by_state)} are not the default's "
                             f"states {sorted(default[key])}")
        for fig in nldm_bench.FIGURES:
            i1, i2 = nldm_bench.kit_index(kitcell, pin, rel, sense, f"cell_{edge}")
            centre = (i1[len(i1) // 2], i2[len(i2) // 2])
            try:
                v = {w: by_state[w][centre][fig] for w in sorted(by_state)}
            except KeyError:
                raise ValueError(f"{rel} -> {pin} {edge}: a state group has no {fig} at the kit grid's "
                                 f"centre {centre}") from None
            fast = min(v, key=lambda w: v[w])
            slow = max(v, key=lambda w: v[w])
            out.append((pin, rel, edge, fig, centre, fast, v[fast], slow, v[slow]))
    return out


def spread_lines(cell, rows, kitcell):
    lines = []
    for pin, rel, edge, fig, (s, c), fast, vf, slow, vs in spread(rows, kitcell):
        lines.append(f"| {cell} | {rel} -> {pin} | {TABLE[(edge, fig)]} | {s:.4g}, {c:.4g} | {{{fast}}} {vf * 1000:.2f} "
                     f"| {{{slow}}} {vs * 1000:.2f} | {(vs - vf) * 1000:.2f} | {100 * (vs - vf) / vf:.1f} |")
    return lines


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
             "the number of entries each state supplied. A state group (an arc with [when]) holds its",
             "state alone: it starts on its default group's final grid, runs that state wherever it has",
             "not run yet, and gains points by its own centre runs.",
             "",
             "| cell | arc | table | grid | states (entries) | centre runs | worst error | at slew (ns), load (pF) | table / run (ps) |",
             "|---|---|---|---|---|---|---|---|---|"]
    data = kit.load(Path(build) / "kit" / "tt.json")
    spreads = []
    for cell in cells:
        path = Path(build) / "data" / "nldm" / f"{cell}.csv"
        with open(path, newline="") as f:
            rows = list(csv.DictReader(f))
        spreads += spread_lines(cell, rows, data["cells"][cell])
        by_table = grids(rows)
        for (key, n1, n2, n, e, s, c, est, v) in errors(rows, limits["arc_error_pct"], limits["arc_error_ps"]):
            _, pin, rel, when, oedge, fig = key
            arc = f"{rel}{'[' + when + ']' if when else ''} -> {pin}"
            at = f"{s:.4g}, {c:.4g}" if s is not None else "-"
            tv = f"{est * 1000:.2f} / {v * 1000:.2f}" if s is not None else "-"
            lines.append(f"| {cell} | {arc} | {TABLE[(oedge, fig)]} | {n1}x{n2} | {describe_states(by_table[key])} "
                         f"| {n} | {e:.2f} | {at} | {tv} |")
    lines += ["", "## Side states of a pin",
              "",
              "A pin with several sensitising side states has, beside its default group (the slowest",
              "state per entry), one timing group a state with `when`, from runs of that state alone. At",
              "the kit grid's centre, each row gives the fastest and slowest state of one table and the",
              "spread between them, in ps and in % of the fastest: what a default group makes of a ring",
              "tied in its fastest state.",
              "",
              "| cell | arc | table | at slew (ns), load (pF) | fastest state (ps) | slowest state (ps) | spread (ps) | spread (%) |",
              "|---|---|---|---|---|---|---|---|"]
    lines += spreads or ["| (no pin of these cells has more than one state) | | | | | | | |"]
    lines += ["", "Not run here: signoff's own points between the grid (`signoff run`, check arcs)."]
    out.write_text("\n".join(lines) + "\n")
    return out
