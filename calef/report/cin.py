"""reports/cin.md: each input pin's Cin on the extracted netlist, and how far apart a cell's own
pins lie, which is the margin the 0.1 % record check has against a Cin read from the wrong pin."""
from itertools import combinations
from pathlib import Path

from .. import config
from ..benches import cin, fanout
from .tables import describe, stamp

FIGURES = ("rise_capacitance", "fall_capacitance", "capacitance")


def closest_pair(records):
    """The two pins a wrong-pin lookup would most nearly get away with: a swap shows on every
    attribute past the tolerance, so a pair's gap is its largest over rise, fall and mean, in %
    of the larger value, and the closest pair has the least such gap. Returns (gap %, pin, pin,
    figure) or None for a cell of one input."""
    pairs = []
    for (p, a), (q, b) in combinations(sorted(records.items()), 2):
        gaps = [(100 * abs(a[f] - b[f]) / max(a[f], b[f]), f) for f in FIGURES]
        gap, fig = max(gaps)
        pairs.append((gap, p, q, fig))
    return min(pairs) if pairs else None


def run(cfg, cells, build=config.BUILD, out=config.ROOT / "reports" / "cin.md"):
    path = Path(build) / "data" / "cin.csv"
    rows = cin.read(path)
    tolerance = cfg["cin"]["record_tolerance_pct"]
    lines = ["# Input capacitance",
             "",
             f"Made by `python -m calef report` from build/data/cin.csv of the run of {stamp(path)}, "
             f"sources at commit {describe()}; extracted netlists, corner tt.",
             "Cin is the charge drawn through the pin from rest to the end of the input ramp divided by VDD, "
             "the largest over the pin's side states; the Liberty capacitance is the mean of rise and fall. "
             "The charge that flows after the ramp, while the cell's output settles, is left out. The record check "
             f"holds every Liberty capacitance and fan-out load to its pin's own record within {tolerance} %, "
             "so a Cin read from another pin of the same cell is caught where the closest pair lies "
             "further apart than that.",
             "",
             "| cell | pin | rise (fF) | fall (fF) | mean (fF) |",
             "|---|---|---|---|---|"]
    closest = []
    for cell in cells:
        pins = sorted({r["pin"] for r in rows if r["cell"] == cell and r["kind"] == "extracted"})
        records = {p: cin.lookup(rows, cell, p) for p in pins}
        for p, rec in records.items():
            lines.append(f"| {cell} | {p} | " + " | ".join(f"{rec[f] * 1000:.4f}" for f in FIGURES) + " |")
        pair = closest_pair(records)
        if pair:
            closest.append((cell, pair))
    lines += ["", "The closest pair of each cell: a pair's gap is the largest of its rise, fall and mean gaps, "
              "because a swapped pin fails the check on any one of them.",
              "", "| cell | closest pins | figure | gap | gap over the check's tolerance |", "|---|---|---|---|---|"]
    for cell, (gap, p, q, fig) in closest:
        lines.append(f"| {cell} | {p}, {q} | {fig} | {gap:.2f} % | {gap / tolerance:.0f} |")
    lines += ["", "Cells with one input have no pair and are not listed in the second table."]
    lines += second_method(cfg, cells, rows, Path(build) / "data" / "fanout.csv")
    out = Path(out)
    out.write_text("\n".join(lines) + "\n")
    return out


def second_method(cfg, cells, rows, path):
    """Lines of the second method: the charge the FO-n bench's loads draw over each edge, over n
    and VDD, beside the Cin bench record of the same pin, side state and edge."""
    table = fanout.read(path)
    point = cfg["cin"]["second_method"]
    fanouts = sorted(cfg["fanout"]["fanouts"])
    lines = ["", "## Second method", "",
             f"The loads of each extracted fan-out bench hang behind a 0 V source; the charge they draw "
             f"over an output edge, divided by n and VDD, is set beside the Cin bench's charge from rest to "
             f"rest of the same pin, side state and edge (from build/data/fanout.csv of the run of {stamp(path)}). "
             f"`python -m calef.checks cin-second` holds {point['cell']} {point['pin']} at "
             f"FO{point['fanout']} to its record within {point['bound_pct']} %.",
             "", f"| cell | pin | side state | edge | FO{point['fanout']} (fF) | record (fF) | difference "
             f"| largest difference, FO{fanouts[0]} to FO{fanouts[-1]} |", "|---|---|---|---|---|---|---|---|"]
    records = {(r["cell"], r["pin"], r["input_edge"], r["state"]): r["rest_value"] for r in rows
               if r["kind"] == "extracted"}
    for cell, pin, sense, when, _ in table.kept_pins([c for c in cells if c in table.cells()]):
        for edge in ("rise", "fall"):
            record = records[(cell, pin, edge, when)]
            diffs = [100 * (table.get(cell, pin, "extracted", n, f"cin_charge_{edge}", when) / record - 1)
                     for n in fanouts]
            at = table.get(cell, pin, "extracted", point["fanout"], f"cin_charge_{edge}", when)
            lines.append(f"| {cell} | {pin} | {when or '(none)'} | {edge} | {at * 1000:.4f} | {record * 1000:.4f} | "
                         f"{100 * (at / record - 1):+.3f} % | {max(diffs, key=abs):+.3f} % |")
    return lines
