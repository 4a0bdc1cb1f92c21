"""Record checks of the written Liberty (architecture, Section 6, cin; design review, D12).

record_check holds each input pin's capacitance, rise_capacitance and fall_capacitance in a
Liberty file to that pin's own Cin bench record within a tolerance. The record is taken from
the bench rows here, not through benches.cin.lookup: a lookup that answers with the
neighbouring pin would otherwise agree with the Liberty it wrote.
"""
import math

from liberty.types import EscapedString

from .kit import KitError, read_liberty

ATTRIBUTES = ("capacitance", "rise_capacitance", "fall_capacitance")


class CheckError(Exception):
    """A Liberty value off its record, or an input the check cannot read; names the file."""


def own_record(rows, cell, pin, where, kind="extracted"):
    """A pin's own bench record (pF) on the netlist the Liberty is characterised on: per input
    edge the largest over side states, and their mean."""
    edges = {"rise": [], "fall": []}
    for r in rows:
        if r["cell"] == cell and r["pin"] == pin and r["kind"] == kind and r["input_edge"] in edges:
            edges[r["input_edge"]].append(r["value"])
    if not edges["rise"] or not edges["fall"]:
        raise CheckError(f"{where}: no rise and fall Cin record for {cell}.{pin}")
    rise, fall = max(edges["rise"]), max(edges["fall"])
    return {"capacitance": (rise + fall) / 2, "rise_capacitance": rise, "fall_capacitance": fall}


def _name(value):
    return value.value if isinstance(value, EscapedString) else str(value)


def _number(group, name, where):
    values = group.get_attributes(name)
    if len(values) != 1:
        raise CheckError(f"{where} attribute {name}: " + ("missing" if not values else f"given {len(values)} times"))
    v = values[0]
    if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
        raise CheckError(f"{where} attribute {name}: {v} is not a number")
    return float(v)


def _inputs(cellg):
    return {_name(p.args[0]): p for p in cellg.get_groups("pin")
            if p.get_attributes("direction") and _name(p["direction"]) == "input"}


def record_check(lib_path, cin_rows, cells, tolerance_pct):
    """Check every input pin of `cells` ({short name in cin.csv: cell name in the Liberty}).

    Returns (cell, pin, attribute, Liberty pF, record pF, difference %) for every value; raises
    CheckError naming the file and every value past the tolerance, or the first unreadable input.
    """
    try:
        lib = read_liberty(lib_path)
    except KitError as e:
        raise CheckError(str(e)) from None
    by_name = {_name(c.args[0]): c for c in lib.get_groups("cell")}
    out, misses = [], []
    for short, full in cells.items():
        if full not in by_name:
            raise CheckError(f"{lib_path}: cell {full} not in the library")
        pins = _inputs(by_name[full])
        recorded = sorted({r["pin"] for r in cin_rows if r["cell"] == short})
        for pin in recorded:
            if pin not in pins:
                raise CheckError(f"{lib_path}: cell {full}: input pin {pin} of the Cin record is missing")
        for pin, pg in sorted(pins.items()):
            where = f"{lib_path}: cell {full} pin {pin}"
            rec = own_record(cin_rows, short, pin, where)
            for attr in ATTRIBUTES:
                have = _number(pg, attr, where)
                diff = 100.0 * (have - rec[attr]) / rec[attr]
                out.append((short, pin, attr, have, rec[attr], diff))
                if abs(diff) > tolerance_pct:
                    misses.append(f"{full} {pin} {attr} {have:.7g} pF against its record "
                                  f"{rec[attr]:.7g} pF ({diff:+.3f} %)")
    if misses:
        raise CheckError(f"{lib_path}: Cin off its bench record by more than {tolerance_pct} %: "
                         + "; ".join(misses))
    return out
