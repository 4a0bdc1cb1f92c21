"""A lookup that answered with the neighbouring pin's record would agree with every Liberty value
and fan-out load it produced, so these checks take each pin's record from the Cin bench rows
themselves and never through benches.cin.lookup. In the same way the inverter fit check works
tau and p out again from the fan-out runs with its own equations, not through the fit's solves.
"""
import argparse
import math
import sys
from pathlib import Path

import numpy as np
from liberty.types import EscapedString

from . import config
from .benches import cin, fanout
from .fit import logical_effort as le
from .fit import run as fit_run
from .kit import KitError, read_liberty

ATTRIBUTES = ("capacitance", "rise_capacitance", "fall_capacitance")
# a fan-out load over n, and the record it stands for
LOADS = {"load_rise": "rise_capacitance", "load_fall": "fall_capacitance", "load": "capacitance"}


class CheckError(Exception):
    """A value off its record, or an input the check cannot read; names the file."""


def own_record(rows, cell, pin, where, kind="extracted", figure="value"):
    """A pin's own bench record (pF) on one netlist kind: per input edge the largest over side
    states, and their mean. `figure` is the Liberty's value or the rest-to-rest rest_value."""
    edges = {"rise": [], "fall": []}
    for r in rows:
        if r["cell"] == cell and r["pin"] == pin and r["kind"] == kind and r["input_edge"] in edges:
            edges[r["input_edge"]].append(r[figure])
    if not edges["rise"] or not edges["fall"]:
        raise CheckError(f"{where}: no rise and fall Cin record for {cell}.{pin} ({kind})")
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


def _difference(have, record):
    return 100.0 * (have - record) / record


def read_library(lib_path):
    try:
        return read_liberty(lib_path)
    except KitError as e:
        raise CheckError(str(e)) from None


def library_cells(lib):
    return {_name(c.args[0]): c for c in lib.get_groups("cell")}


def liberty_values(lib, lib_path, cin_rows, cells):
    """(cell, pin, attribute, Liberty pF, record pF, difference %) of every input pin of `cells`
    ({short name in cin.csv: cell name in the Liberty}) in a parsed library."""
    by_name = library_cells(lib)
    out = []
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
                out.append((short, pin, attr, have, rec[attr], _difference(have, rec[attr])))
    return out


def judge_liberty(lib_path, values, cells, tolerance_pct):
    misses = [f"{cells[c]} {pin} {attr} {have:.7g} pF against its record {rec:.7g} pF ({diff:+.3f} %)"
              for c, pin, attr, have, rec, diff in values if abs(diff) > tolerance_pct]
    if misses:
        raise CheckError(f"{lib_path}: Cin off its bench record by more than {tolerance_pct} %: "
                         + "; ".join(misses))


def record_check(lib_path, cin_rows, cells, tolerance_pct):
    """Hold every input pin's capacitance, rise_capacitance and fall_capacitance to its record.

    Returns liberty_values(); raises CheckError naming the file and every value past the
    tolerance, or the first unreadable input.
    """
    values = liberty_values(read_library(lib_path), lib_path, cin_rows, cells)
    judge_liberty(lib_path, values, cells, tolerance_pct)
    return values


def fanout_values(fanout_path, cin_rows, cells=None):
    """(cell, pin, bench, n, figure, load / n pF, record pF, difference %) of every load row in
    fanout.csv, or of `cells` only. The bench names the fields between pin and fan-out (the
    timing_sense and the netlist kind), and the record is that of the bench's own kind."""
    try:
        table = fanout.read(fanout_path)
    except fanout.FanoutError as e:
        raise CheckError(str(e)) from None
    out = []
    for key, value in sorted(table.values.items()):
        cell, pin, bench, n, figure = key[0], key[1], ", ".join(key[2:-2]), key[-2], key[-1]
        if figure not in LOADS or (cells is not None and cell not in cells):
            continue
        where = f"{fanout_path}: {cell} pin {pin} ({bench}) at FO{n}"
        rec = own_record(cin_rows, cell, pin, where, kind=key[-3])[LOADS[figure]]
        out.append((cell, pin, bench, n, figure, value / n, rec, _difference(value / n, rec)))
    return out


def judge_fanout(fanout_path, values, tolerance_pct):
    misses = [f"{cell} {pin} ({bench}) FO{n} {figure}/{n} {have:.7g} pF against its record "
              f"{LOADS[figure]} {rec:.7g} pF ({diff:+.3f} %)"
              for cell, pin, bench, n, figure, have, rec, diff in values if abs(diff) > tolerance_pct]
    if misses:
        raise CheckError(f"{fanout_path}: fan-out load over n off its bench record by more than "
                         f"{tolerance_pct} %: " + "; ".join(misses))


def fanout_check(fanout_path, cin_rows, tolerance_pct, cells=None):
    """Hold load_rise/n, load_fall/n and load/n at every fan-out n to the rise, fall and mean
    record of the bench's own kind. Returns fanout_values(); raises CheckError naming the file."""
    values = fanout_values(fanout_path, cin_rows, cells)
    judge_fanout(fanout_path, values, tolerance_pct)
    return values


def second_method(fanout_path, cin_rows, point, where):
    """Cin by the loads' charge in one fan-out bench beside the pin's Cin bench record, both from
    rest to rest, in the same side state and edge: [(edge, charge pF, record pF, difference %,
    nearest other pin, its gap %)]. The bound must lie below the gap to every other pin of the cell and below a
    factor of 2, or the comparison could not tell them apart; a point that breaks this fails."""
    try:
        table = fanout.read(fanout_path)
    except fanout.FanoutError as e:
        raise CheckError(str(e)) from None
    cell, pin, n, kind, bound = point["cell"], point["pin"], point["fanout"], "extracted", point["bound_pct"]
    try:
        sense = table.sense(cell, pin)
    except fanout.FanoutError as e:
        raise CheckError(f"{e} ({where})") from None
    state = table.states[(cell, pin, sense)]
    pins = sorted({r["pin"] for r in cin_rows if (r["cell"], r["kind"]) == (cell, kind)} - {pin})
    out = []
    for edge in ("rise", "fall"):
        try:
            charge = table.get(cell, pin, kind, n, f"cin_charge_{edge}")
        except fanout.FanoutError as e:
            raise CheckError(str(e)) from None
        mine = [r["rest_value"] for r in cin_rows
                if (r["cell"], r["pin"], r["input_edge"], r["state"], r["kind"]) == (cell, pin, edge, state, kind)]
        if len(mine) != 1:
            raise CheckError(f"{where}: {len(mine)} Cin bench records of {cell}.{pin} {edge} in side state "
                             f"{{{state}}} ({kind}), expected 1")
        record = mine[0]
        others = {p: abs(_difference(own_record(cin_rows, cell, p, where, kind, "rest_value")[f"{edge}_capacitance"],
                                     record))
                  for p in pins}
        nearest = min(others, key=others.get) if others else None
        if bound >= 50.0 or (nearest and bound >= others[nearest]):
            raise CheckError(f"{where}: bound {bound} % would pass "
                             + (f"{cell}.{nearest}, {others[nearest]:.3f} % away" if nearest and bound < 50.0
                                else "a factor of 2"))
        out.append((edge, charge, record, _difference(charge, record), nearest, others.get(nearest)))
    return out


def judge_second_method(fanout_path, point, values):
    misses = [f"cin_charge_{edge} {charge:.7g} pF against its record {record:.7g} pF ({diff:+.3f} %)"
              for edge, charge, record, diff, _, _ in values if abs(diff) > point["bound_pct"]]
    if misses:
        raise CheckError(f"{fanout_path}: {point['cell']}.{point['pin']} at FO{point['fanout']}: Cin by the loads' "
                         f"charge off its bench record by more than {point['bound_pct']} %: " + "; ".join(misses))


def check_second_method(build=None):
    """The second method at the configured point. Returns (printed lines, errors, edges checked)."""
    cfg = config.load()
    build = Path(build or config.BUILD)
    where = f"{cfg['_path']} [cin] second_method"
    point = cfg.get("cin", {}).get("second_method")
    keys = {"cell": str, "pin": str, "fanout": int, "bound_pct": (int, float)}
    if not isinstance(point, dict) or any(not isinstance(point.get(k), t) or isinstance(point.get(k), bool)
                                          for k, t in keys.items()):
        raise CheckError(f"{where}: needs {', '.join(keys)}")
    path = build / "data" / "fanout.csv"
    values = second_method(path, cin.read(build / "data" / "cin.csv"), point, where)
    lines = [f"{path}: {point['cell']}.{point['pin']} FO{point['fanout']} {edge}: {charge * 1000:.4f} fF by the loads' "
             f"charge, {record * 1000:.4f} fF by the Cin bench ({diff:+.3f} %, bound {point['bound_pct']} %; "
             f"nearest other pin {nearest}, {gap:.3f} % away)"
             for edge, charge, record, diff, nearest, gap in values]
    try:
        judge_second_method(path, point, values)
    except CheckError as e:
        return lines, [str(e)], len(values)
    return lines, [], len(values)


def _pin_lines(path, values, key, what, tolerance_pct):
    """One line a pin: its values' verdict and the largest difference."""
    by_pin = {}
    for v in values:
        by_pin.setdefault(key(v), []).append(v[-1])
    lines = []
    for k, diffs in by_pin.items():
        worst = max(diffs, key=abs)
        verdict = "within" if abs(worst) <= tolerance_pct else "past"
        # + 0.0 turns a rounded -0.0 into 0.0
        lines.append(f"{path}: {' '.join(k)}: {what} {verdict} {tolerance_pct} % of the record "
                     f"(largest {round(worst, 4) + 0.0:+.4f} %)")
    return lines


class _Run:
    """Lines and errors of a build check; every file is checked even after an error."""

    def __init__(self, rows, tolerance_pct):
        self.rows, self.tolerance_pct = rows, tolerance_pct
        self.lines, self.errors, self.pins = [], [], 0

    def step(self, check, *args):
        try:
            check(*args)
        except (CheckError, cin.CinError) as e:
            self.errors.append(str(e))

    def add(self, pins):
        self.lines += pins
        self.pins += len(pins)

    def liberty(self, path, cells, held_only=False):
        lib = read_library(path)
        if held_only:
            held = library_cells(lib)
            cells = {c: f for c, f in cells.items() if f in held}
            if not cells:
                self.lines.append(f"{path}: holds none of the cells checked")
        values = liberty_values(lib, path, self.rows, cells)
        self.add(_pin_lines(path, values, lambda v: (cells[v[0]], v[1]),
                            "capacitance, rise_capacitance and fall_capacitance", self.tolerance_pct))
        judge_liberty(path, values, cells, self.tolerance_pct)

    def loads(self, path, cells):
        values = fanout_values(path, self.rows, cells)
        if not values:
            self.lines.append(f"{path}: no load rows" + (f" for {', '.join(sorted(cells))}" if cells else ""))
        self.add(_pin_lines(path, values, lambda v: (v[0], v[1], f"({v[2]})"),
                            "load_rise, load_fall and load over n at every fan-out", self.tolerance_pct))
        judge_fanout(path, values, self.tolerance_pct)


def check_cin(cells=None, corner="tt", build=None):
    """The record check of a build: each per-cell Liberty, the merged library for the cells it
    holds that were built here, and the loads in fanout.csv.

    Returns (printed lines, errors, pins checked).
    """
    cfg = config.load()
    build = Path(build or config.BUILD)
    run = _Run(cin.read(build / "data" / "cin.csv"), cfg["cin"]["record_tolerance_pct"])
    per_cell = build / "lib" / "cells"
    names = cells or sorted(p.stem for p in per_cell.glob("*.lib"))
    if not names:
        raise CheckError(f"{per_cell}: no per-cell Liberty; run the liberty stage")
    full = {c: config.full_name(cfg, c) for c in names}
    for c in names:
        run.step(run.liberty, per_cell / f"{c}.lib", {c: full[c]})
    run.step(run.liberty, build / "lib" / f"calef_{cfg['kit']['name']}_{corner}.lib", full, True)
    run.step(run.loads, build / "data" / "fanout.csv", set(cells) if cells else None)
    return run.lines, run.errors, run.pins


def paper_solve(runs):
    """tau and p of the inverter by the fan-out paper's equations 30 and 31, worked here from the
    FO1 and FO4 runs: tau = (t4 - t1) / 3, p = t1 / tau - 1."""
    tau = (runs[4] - runs[1]) / 3
    return tau, runs[1] / tau - 1


def polyfit_solve(runs):
    """tau and p of the inverter from numpy's straight-line fit over FO1, FO2, FO4 and FO8."""
    slope, intercept = np.polyfit(le.LINE_FANOUTS, [runs[n] for n in le.LINE_FANOUTS], 1)
    return slope, intercept / slope


SECOND = {"two-point": ("equations 30 and 31", paper_solve), "least-squares": ("numpy.polyfit", polyfit_solve)}


def check_fit(build=None):
    """The inverter's tau and p in fit.csv against a second working from its own fan-out runs.

    Returns (printed lines, errors, fits checked)."""
    cfg = config.load()
    build = Path(build or config.BUILD)
    s = fit_run.settings(cfg)
    fanouts = sorted(cfg["fanout"]["fanouts"])
    fit_path, fanout_path = build / "data" / "fit.csv", build / "data" / "fanout.csv"
    try:
        fits = fit_run.read(fit_path, fanouts)
        table = fanout.read(fanout_path, fanouts)
    except (fit_run.FitTableError, fanout.FanoutError) as e:
        return [], [str(e)], 0
    inv, pin, tol = s["inverter"], s["inverter_pin"], s["check_pct"]
    mine = {(f.kind, f.edge, f.method): f for f in fits if (f.cell, f.pin) == (inv, pin)}
    lines, errors = [], []
    if inv not in table.cells() or pin not in table.pins(inv):
        return [], [f"{fanout_path}: no runs of the inverter {inv}.{pin}"], 0
    sense = table.sense(inv, pin)
    for kind in table.kinds(inv, pin, sense):
        for edge, figure in le.EDGES.items():
            runs = {n: table.get(inv, pin, kind, n, figure) for n in fanouts}
            for method, (how, solve) in SECOND.items():
                at = f"{inv}.{pin} {edge} ({kind}) {method}"
                if (kind, edge, method) not in mine:
                    errors.append(f"{fit_path}: no fit {at}")
                    continue
                f = mine[(kind, edge, method)]
                tau, p = solve(runs)
                diffs = (_difference(f.tau, tau), _difference(f.p, p))
                verdict = "within" if max(map(abs, diffs)) <= tol else "off"
                lines.append(f"{at}: tau {f.tau * 1000:.4f} ps, p {f.p:.4f}; by {how} {tau * 1000:.4f} ps, "
                             f"{p:.4f}: {verdict} {tol} %")
                if verdict == "off":
                    errors.append(f"{fit_path}: {at} is off its runs by {how}: tau {f.tau * 1000:.4f} ps against "
                                  f"{tau * 1000:.4f} ps, p {f.p:.4f} against {p:.4f} (limit {tol} %)")
    return lines, errors, len(lines)


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m calef.checks")
    ap.add_argument("check", choices=["cin", "cin-second", "fit"])
    ap.add_argument("--cells", default=None, help="a comma list (default: every per-cell Liberty in the build)")
    ap.add_argument("--corner", default="tt")
    args = ap.parse_args(argv)
    if args.check == "fit":
        name, what, against = "inverter fit check", "fits", config.BUILD / "data" / "fanout.csv"
    elif args.check == "cin-second":
        name, what, against = "cin second method", "edges", config.BUILD / "data" / "cin.csv"
    else:
        name, what, against = "cin record check", "pins", config.BUILD / "data" / "cin.csv"
    try:
        if args.check == "fit":
            lines, errors, count = check_fit()
        elif args.check == "cin-second":
            lines, errors, count = check_second_method()
        else:
            lines, errors, count = check_cin([c for c in (args.cells or "").split(",") if c] or None, args.corner)
    except (CheckError, cin.CinError, config.ConfigError, fit_run.FitTableError) as e:
        errors, lines, count = [str(e)], [], 0
    return verdict(name, lines, errors, count, what, against)


def verdict(name, lines, errors, count, what, against):
    """Print a check's lines and errors and its last line; 1 on an error or nothing checked."""
    for line in lines:
        print(line)
    for e in errors:
        print(f"{name}: error: {e}")
    if errors or not count:
        print(f"{name}: FAIL, {len(errors)} error(s) in {count} {what} checked")
        return 1
    print(f"{name}: pass, {count} {what} checked against {against}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
