"""The kit stage: read one corner's shipped Liberty once and keep what CALEF needs.

Parsing the shipped sky130_fd_sc_hd Liberty (12.8 MB) takes about 9 s, so this
stage does it once per corner and writes build/kit/CORNER.json; every other
stage reads that file through load() and never parses the shipped file.

Attribute names and limits are Liberty's own (Liberty Reference Manual,
"library Group": the threshold, slew_derate_from_library and unit attributes;
"timing Group": the cell_rise, cell_fall, rise_transition, fall_transition
tables).  Nothing is defaulted: an attribute CALEF needs and the file lacks is
an error naming the file and the attribute.

    python -m calef.kit LIBERTY OUT_JSON CELL...    (CELL as short name: inv_2)
"""

import json
import math
import os
import re
import sys
import tempfile
import time
from pathlib import Path

from liberty.parser import ExceptionWithLineNum, parse_liberty
from liberty.tokenized import ParserError, UnexpectedEndOfFile, UnexpectedToken
from liberty.types import EscapedString

PREFIX = "sky130_fd_sc_hd__"
UNITS = ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit",
         "pulling_resistance_unit")
PCTS = tuple(f"{kind}_threshold_pct_{edge}"
             for kind in ("input", "output", "slew_lower", "slew_upper")
             for edge in ("rise", "fall"))
DERATE = "slew_derate_from_library"
NOMS = ("nom_process", "nom_temperature", "nom_voltage")
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
PIN_TEXT = ("function",)
PIN_NUMBERS = ("capacitance", "rise_capacitance", "fall_capacitance",
               "max_capacitance", "max_transition")
SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class KitError(Exception):
    """Bad or missing kit input; the message names the file and the reason."""


def _fail(path, where, reason):
    raise KitError(f"{path}: {where}: {reason}")


# --- reading -------------------------------------------------------------

def read_liberty(path):
    """Parse one Liberty file into a liberty-parser Group."""
    try:
        text = Path(path).read_text(encoding="utf-8")
    except FileNotFoundError:
        raise KitError(f"{path}: no such Liberty file") from None
    except (OSError, UnicodeDecodeError) as err:
        raise KitError(f"{path}: cannot be read: {err}") from None
    try:
        return parse_liberty(text)
    except ParserError as err:
        raise KitError(f"{path}: does not parse as Liberty: {_reason(err)}") from None


def _reason(err):
    """The parser's reason in words; its own repr drops what it expected."""
    if not isinstance(err, ExceptionWithLineNum):
        return str(err)
    inner, line = err.e, err.line_num + 1  # the parser counts lines from 0
    if isinstance(inner, UnexpectedEndOfFile):
        return f"line {line}: the file ends inside a group"
    if isinstance(inner, UnexpectedToken):
        expected = "".join(inner.expected) if isinstance(inner.expected, list) else inner.expected
        if inner.actual is None:
            return f"line {line}: the file ends inside a group (expected {expected})"
        return f"line {line}: expected {expected}, found {''.join(inner.actual)}"
    return f"line {line}: {inner!r}"


# --- attribute values ----------------------------------------------------

def _text(value):
    """A name or quoted string as str; None for anything else."""
    if isinstance(value, EscapedString):
        return value.value
    if isinstance(value, str):
        return value
    return None


def _is_number(value):
    return (isinstance(value, (int, float)) and not isinstance(value, bool)
            and math.isfinite(value))


def _one(group, name, path, where):
    values = group.get_attributes(name)
    if not values:
        _fail(path, f"{where} attribute {name}", "missing")
    if len(values) > 1:
        _fail(path, f"{where} attribute {name}", f"given {len(values)} times")
    return values[0]


def _number(group, name, path, where):
    value = _one(group, name, path, where)
    if not _is_number(value):
        _fail(path, f"{where} attribute {name}", f"{value} is not a number")
    return float(value)


def _string(group, name, path, where):
    value = _text(_one(group, name, path, where))
    if value is None:
        _fail(path, f"{where} attribute {name}", "is not a name or string")
    return value


def _optional(read, group, name, path, where):
    return read(group, name, path, where) if name in group else None


# --- units ---------------------------------------------------------------

def _scale(text, base, name, path):
    """Seconds or farads per unit from '1ns', '10ps', '1pf', ..."""
    match = re.fullmatch(r"\s*(\d+(?:\.\d*)?(?:[eE][+-]?\d+)?)\s*([a-zA-Z]+)\s*", text)
    if not match:
        _fail(path, f"library attribute {name}", f"{text!r} is not a number and unit")
    number, unit = float(match.group(1)), match.group(2).lower()
    if not unit.endswith(base) or unit[:-len(base)] not in SI:
        _fail(path, f"library attribute {name}", f"unknown unit {match.group(2)!r}")
    return number * SI[unit[:-len(base)]]


def time_s(text, path):
    """Seconds per Liberty time unit, e.g. '1ns' -> 1e-9."""
    return _scale(text, "s", "time_unit", path)


def cap_f(pair, path):
    """Farads per Liberty capacitance unit, e.g. (1, 'pf') -> 1e-12."""
    if len(pair) != 2 or not _is_number(pair[0]) or _text(pair[1]) is None:
        _fail(path, "library attribute capacitive_load_unit", f"{pair} is not (number, unit)")
    return _scale(f"{pair[0]}{_text(pair[1])}", "f", "capacitive_load_unit", path)


def _units(lib, path):
    units = {name: _string(lib, name, path, "library") for name in UNITS}
    pair = _one(lib, "capacitive_load_unit", path, "library")
    if not isinstance(pair, list):
        _fail(path, "library attribute capacitive_load_unit", f"{pair} is not (number, unit)")
    units["time_s"] = time_s(units["time_unit"], path)
    units["cap_f"] = cap_f(pair, path)
    units["capacitive_load_unit"] = [float(pair[0]), _text(pair[1])]
    return units


# --- header --------------------------------------------------------------

def _thresholds(lib, path):
    """Measurement thresholds, held to Liberty's limits (percent of supply)."""
    found = {name: _number(lib, name, path, "library") for name in PCTS + (DERATE,)}
    for name in PCTS:
        if not 0.0 < found[name] < 100.0:
            _fail(path, f"library attribute {name}", f"{found[name]} % is outside 0 < pct < 100")
    for edge in ("rise", "fall"):
        low, high = f"slew_lower_threshold_pct_{edge}", f"slew_upper_threshold_pct_{edge}"
        if not found[low] < found[high]:
            _fail(path, f"library attribute {low}",
                  f"{found[low]} % is not below {high} {found[high]} %")
    if not 0.0 < found[DERATE] <= 1.0:
        _fail(path, f"library attribute {DERATE}", f"{found[DERATE]} is outside 0 < derate <= 1")
    return found


def _operating_conditions(lib, path):
    name = _string(lib, "default_operating_conditions", path, "library")
    groups = [g for g in lib.get_groups("operating_conditions")
              if g.args and _text(g.args[0]) == name]
    if len(groups) != 1:
        _fail(path, f"operating_conditions {name}",
              f"named by default_operating_conditions but defined {len(groups)} times")
    where = f"operating_conditions {name}"
    group = groups[0]
    facts = {key: _number(group, key, path, where) for key in ("voltage", "process", "temperature")}
    facts["tree_type"] = _string(group, "tree_type", path, where)
    facts["name"] = name
    return facts


def _voltage_map(lib, path):
    """voltage_map("VPWR", 1.8) is a complex attribute: a [name, volts] list."""
    found = {}
    for pair in lib.get_attributes("voltage_map"):
        if not (isinstance(pair, list) and len(pair) == 2
                and _text(pair[0]) is not None and _is_number(pair[1])):
            _fail(path, "library attribute voltage_map", f"{pair} is not (name, volts)")
        name = _text(pair[0])
        if name in found:
            _fail(path, "library attribute voltage_map", f"{name} is mapped twice")
        found[name] = float(pair[1])
    return found


def header(lib, path):
    """Library name, units, thresholds, nominal and operating conditions."""
    if lib.group_name != "library" or len(lib.args) != 1 or _text(lib.args[0]) is None:
        _fail(path, "top group", f"{lib.group_name} {lib.args} is not library(name)")
    facts = {
        "library": _text(lib.args[0]),
        "units": _units(lib, path),
        "thresholds": _thresholds(lib, path),
        "nom": {name: _number(lib, name, path, "library") for name in NOMS},
        "operating_conditions": _operating_conditions(lib, path),
        "voltage_map": _voltage_map(lib, path),
    }
    if "default_max_transition" in lib:
        facts["default_max_transition"] = _number(lib, "default_max_transition", path, "library")
    return facts


# --- cells ---------------------------------------------------------------

def _floats(strings, path, where):
    """'0.01, 0.02' strings, as the tables write them, to one list of floats."""
    try:
        return [float(x) for s in strings for x in _text(s).split(",")]
    except (AttributeError, TypeError, ValueError):
        _fail(path, where, f"{strings} is not a list of numbers")


def _templates(lib):
    return {_text(g.args[0]): g for g in lib.get_groups("lu_table_template") if g.args}


def _scalar(group, path, where):
    """{"scalar": value}; the shipped three_state_disable arcs use it for transitions."""
    values = _one(group, "values", path, where)
    values = _floats(values if isinstance(values, list) else [values], path, f"{where} values")
    if len(values) != 1:
        _fail(path, f"{where} values", f"a scalar table holds {len(values)} values, not 1")
    return {"scalar": values[0]}


def _table(group, templates, path, where):
    """One two-dimensional NLDM table, its axes named by its template.

    The index must be in the table: sky130's templates carry placeholder
    indices (1, 2, ... 7), so taking a missing index from the template would
    read a table against made-up points.
    """
    name = _text(group.args[0]) if group.args else None
    if name == "scalar":  # Liberty's built-in template: one value, no index
        return _scalar(group, path, where)
    if name not in templates:
        _fail(path, where, f"template {name} is not defined")
    template, table = templates[name], {}
    for key in ("index_1", "index_2"):
        table[key] = _floats(_one(group, key, path, where), path, f"{where} {key}")
    for key in ("variable_1", "variable_2"):
        table[key] = _string(template, key, path, f"lu_table_template {name}")
    rows = _one(group, "values", path, where)
    if not isinstance(rows, list):
        _fail(path, f"{where} values", f"{rows} is not a list of rows")
    table["values"] = [_floats([row], path, f"{where} values") for row in rows]
    shape = (len(rows), {len(r) for r in table["values"]})
    if shape != (len(table["index_1"]), {len(table["index_2"])}):
        _fail(path, where, f"values are not {len(table['index_1'])} rows of "
                           f"{len(table['index_2'])}")
    return table


def _arc(pin, group, templates, path, where):
    related = _string(group, "related_pin", path, f"{where} timing")
    where = f"{where} timing {related}"
    arc = {"pin": pin, "related_pin": related}
    for key in ("timing_sense", "timing_type", "when"):
        arc[key] = _optional(_string, group, key, path, where)  # null where Liberty omits it
    arc["tables"] = {}
    for kind in TABLES:  # those the arc has; clear, preset and constraint arcs lack some
        tables = group.get_groups(kind)
        if len(tables) > 1:
            _fail(path, f"{where} {kind}", f"given {len(tables)} times")
        if tables:
            arc["tables"][kind] = _table(tables[0], templates, path, f"{where} {kind}")
    return arc


def _pins(cell, path, where):
    pins = {}
    for group in cell.get_groups("pin"):
        for arg in group.args:
            here = f"{where} pin {_text(arg)}"
            pin = {"direction": _string(group, "direction", path, here)}
            for key in PIN_TEXT:
                if key in group:
                    pin[key] = _string(group, key, path, here)
            for key in PIN_NUMBERS:
                if key in group:
                    pin[key] = _number(group, key, path, here)
            pins[_text(arg)] = pin
    return pins


def _pg_pins(cell, path, where):
    return {_text(g.args[0]): {key: _string(g, key, path, f"{where} pg_pin {_text(g.args[0])}")
                               for key in ("pg_type", "voltage_name")}
            for g in cell.get_groups("pg_pin")}


def cell_group(lib, cell_name, path):
    """The one cell group of that name; none or several fail."""
    cells = [g for g in lib.get_groups("cell") if g.args and _text(g.args[0]) == cell_name]
    if len(cells) != 1:
        _fail(path, f"cell {cell_name}", "not in this library" if not cells else f"defined {len(cells)} times")
    return cells[0]


def cell_facts(lib, cell_name, path):
    """Area, pins and the delay and transition tables of one cell."""
    where = f"cell {cell_name}"
    cell, templates = cell_group(lib, cell_name, path), _templates(lib)
    timing = [_arc(_text(arg), t, templates, path, f"{where} pin {_text(arg)}")
              for pin in cell.get_groups("pin") for arg in pin.args
              for t in pin.get_groups("timing")]
    return {"name": cell_name, "area": _number(cell, "area", path, where),
            "pg_pins": _pg_pins(cell, path, where), "pins": _pins(cell, path, where),
            "timing": timing}


# --- the stage -----------------------------------------------------------

def _write_atomic(out_json, text):
    """Temp file then rename, so a failed build leaves no half-written kit."""
    out = Path(out_json)
    out.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(dir=out.parent, prefix=f".{out.name}.", suffix=".tmp")
    try:
        with os.fdopen(fd, "w", encoding="utf-8") as f:
            f.write(text)
        os.chmod(tmp, 0o644)
        os.replace(tmp, out)
    except BaseException:
        os.unlink(tmp)
        raise


def build(path, cells, out_json, prefix=PREFIX):
    """Parse `path` once and write the kit JSON for `cells` (short names)."""
    lib = read_liberty(path)
    kit = {"source": str(path), "header": header(lib, path),
           "cells": {short: cell_facts(lib, prefix + short, path) for short in cells}}
    _write_atomic(out_json, json.dumps(kit, sort_keys=True, indent=1) + "\n")
    return kit


def inputs(kit, cell):
    """A cell's input pins, sorted, from the kit JSON."""
    return sorted(p for p, f in kit["cells"][cell]["pins"].items() if f["direction"] == "input")


def output(kit, cell):
    """A cell's one output pin and its function, from the kit JSON; a cell the JSON lacks, or one
    with no output or several, fails."""
    facts = kit["cells"].get(cell)
    if facts is None:
        raise KitError(f"{cell} is not a cell of the kit JSON (made from {kit.get('source')})")
    outputs = [p for p, f in facts["pins"].items() if f["direction"] == "output"]
    if len(outputs) != 1:
        raise KitError(f"{cell} has outputs {outputs} in the kit JSON, one expected")
    return outputs[0], facts["pins"][outputs[0]]["function"]


def load(json_path):
    """The kit JSON that build() wrote."""
    try:
        kit = json.loads(Path(json_path).read_text(encoding="utf-8"))
    except FileNotFoundError:
        raise KitError(f"{json_path}: no kit file; run the kit stage for this corner first") from None
    except (OSError, ValueError) as err:
        raise KitError(f"{json_path}: not a kit file ({err}); run the kit stage again") from None
    missing = {"source", "header", "cells"} - set(kit if isinstance(kit, dict) else ())
    if missing:
        raise KitError(f"{json_path}: not a kit file, lacks {sorted(missing)}; run the kit stage again")
    return kit


def main(argv):
    if len(argv) < 3:
        sys.exit("usage: python -m calef.kit LIBERTY OUT_JSON CELL...")
    start = time.monotonic()
    try:
        kit = build(argv[0], argv[2:], argv[1])
    except KitError as err:
        sys.exit(f"kit: {err}")
    arcs = sum(len(c["timing"]) for c in kit["cells"].values())
    print(f"kit: {argv[0]} -> {argv[1]}: {len(kit['cells'])} cells, {arcs} timing arcs, "
          f"{time.monotonic() - start:.1f} s")


if __name__ == "__main__":
    main(sys.argv[1:])
