"""No value here is taken from a shipped table.

The header takes the shipped header's units, thresholds, slew_derate_from_library, nom_* and
operating conditions (build/kit/CORNER.json); pins, capacitances and tables come from
build/data (cin.csv, nldm/CELL.csv). Each table carries its own index_1 and index_2, which
override its template's. A lu_table_template still carries an index of its own size, 1 to n as
in the kit's own templates, because ABC's Liberty reader takes the index sizes from the template
and fails on one without them; templates of one shape are then equal in every cell.
max_transition and max_capacitance are the last index values that all of a pin's own tables
share, so STA flags use past the characterised range.
"""
from collections import defaultdict
from pathlib import Path

from liberty.types import Attribute, EscapedString, Group

from .. import config, kit, logic, netlists
from ..benches import cin, nldm

GENERATOR = "calef.liberty.writer"
TABLES = {("rise", "delay"): "cell_rise", ("fall", "delay"): "cell_fall",
          ("rise", "transition"): "rise_transition", ("fall", "transition"): "fall_transition"}


class LibertyError(Exception):
    pass


def _q(s):
    return EscapedString(s)


def _nums(values):
    return ", ".join(f"{v:.7g}" for v in values)


def header(hdr, corner, name):
    """The library group with the shipped header's units, thresholds and conditions."""
    u, t, oc = hdr["units"], hdr["thresholds"], hdr["operating_conditions"]
    lib = Group("library", [name])
    for k in ("delay_model",):
        lib.attributes.append(Attribute(k, "table_lookup"))
    for k in ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit", "pulling_resistance_unit"):
        lib.attributes.append(Attribute(k, _q(u[k])))
    lib.attributes.append(Attribute("capacitive_load_unit", [u["capacitive_load_unit"][0],
                                                             _q(u["capacitive_load_unit"][1])]))
    for k in sorted(t):
        lib.attributes.append(Attribute(k, t[k]))
    for k in ("nom_process", "nom_temperature", "nom_voltage"):
        lib.attributes.append(Attribute(k, hdr["nom"][k]))
    lib.attributes.append(Attribute("default_operating_conditions", _q(oc["name"])))
    for name_, volts in sorted(hdr["voltage_map"].items()):
        if name_ in ("VPWR", "VGND", "VPB", "VNB"):
            lib.attributes.append(Attribute("voltage_map", [_q(name_), volts]))
    ocg = Group("operating_conditions", [_q(oc["name"])])
    for k in ("voltage", "process", "temperature"):
        ocg.attributes.append(Attribute(k, oc[k]))
    if oc.get("tree_type"):
        ocg.attributes.append(Attribute("tree_type", _q(oc["tree_type"])))
    lib.groups.append(ocg)
    return lib


def template_name(n1, n2):
    return f"calef_{n1}x{n2}"


def placeholder(n):
    return list(range(1, n + 1))


def template(n1, n2):
    g = Group("lu_table_template", [template_name(n1, n2)])
    g.attributes += [Attribute("variable_1", "input_net_transition"),
                     Attribute("variable_2", "total_output_net_capacitance"),
                     Attribute("index_1", [_q(_nums(placeholder(n1)))]),
                     Attribute("index_2", [_q(_nums(placeholder(n2)))])]
    return g


def table(kind, i1, i2, vals):
    g = Group(kind, [template_name(len(i1), len(i2))])
    g.attributes += [Attribute("index_1", [_q(_nums(i1))]), Attribute("index_2", [_q(_nums(i2))]),
                     Attribute("values", [_q(_nums(row)) for row in vals])]
    return g


def cell_group(cfg, full, kitcell, area, cin_rows, tables, short, left_out_pins=frozenset()):
    """The cell: area, pg_pins, pins with capacitance and limits, timing groups."""
    c = Group("cell", [_q(full)])
    c.attributes.append(Attribute("area", round(area, 6)))
    for pg, facts in sorted(kitcell["pg_pins"].items()):
        g = Group("pg_pin", [_q(pg)])
        g.attributes += [Attribute("pg_type", _q(facts["pg_type"])), Attribute("voltage_name", _q(pg))]
        c.groups.append(g)
    by_out = defaultdict(list)
    for key, figs in sorted(tables.items()):
        by_out[key[0]].append((key, figs))
    max_tr = {}   # an input: the last slew index that all its tables share
    max_cap = {}  # an output: the last load index that all its tables share
    for key, figs in tables.items():
        for i1, i2, _ in figs.values():
            max_tr[key[1]] = min(max_tr.get(key[1], i1[-1]), i1[-1])
            max_cap[key[0]] = min(max_cap.get(key[0], i2[-1]), i2[-1])
    for pin, facts in kitcell["pins"].items():
        if facts["direction"] != "input":
            continue
        g = Group("pin", [_q(pin)])
        capv = cin.lookup(cin_rows, short, pin)
        g.attributes += [Attribute("direction", _q("input")),
                         Attribute("capacitance", float(f"{capv['capacitance']:.7g}")),
                         Attribute("rise_capacitance", float(f"{capv['rise_capacitance']:.7g}")),
                         Attribute("fall_capacitance", float(f"{capv['fall_capacitance']:.7g}"))]
        # an input whose every arc was left out has no characterised range to bound
        if pin in max_tr:
            g.attributes.append(Attribute("max_transition", max_tr[pin]))
        elif pin not in left_out_pins:
            raise LibertyError(f"{full}: input {pin} has no table")
        g.attributes += [Attribute("related_power_pin", _q("VPWR")),
                         Attribute("related_ground_pin", _q("VGND"))]
        c.groups.append(g)
    for pin, facts in kitcell["pins"].items():
        if facts["direction"] != "output":
            continue
        g = Group("pin", [_q(pin)])
        # an output's slowest characterised edge: anything slower lies past the tables
        slowest = max(v for _, figs in by_out[pin] for row in figs["transition"][2] for v in row)
        g.attributes += [Attribute("direction", _q("output")), Attribute("function", _q(facts["function"])),
                         Attribute("max_capacitance", max_cap[pin]),
                         Attribute("max_transition", slowest),
                         Attribute("related_power_pin", _q("VPWR")),
                         Attribute("related_ground_pin", _q("VGND"))]
        arcs = defaultdict(dict)
        for (out, rel, sense, when, in_edge), figs in by_out[pin]:
            oedge = in_edge if sense == "positive_unate" else ("fall" if in_edge == "rise" else "rise")
            for fig, t in figs.items():
                arcs[(rel, sense, when)][TABLES[(oedge, fig)]] = t
        inputs = [p for p, f in kitcell["pins"].items() if f["direction"] == "input"]
        # A pin's `when` groups come before its default group. OpenSTA 3.1.0 writes an
        # instance's IOPATHs in the reverse order of the Liberty's groups, and its SDF reader
        # lets a later IOPATH override an earlier one, so the default's unconditional IOPATH
        # must come first for an SDF to annotate every state group with its own delays.
        order = sorted(arcs, key=lambda k: (k[0], k[1], not k[2], k[2]))
        for (rel, sense, when), tabs in ((k, arcs[k]) for k in order):
            if when:
                try:
                    logic.when_state(facts["function"], rel, when, inputs)
                except logic.LogicError as e:
                    raise LibertyError(f"{full}: {pin} from {rel}: when \"{when}\": {e.reason}") from None
            tg = Group("timing", [])
            tg.attributes.append(Attribute("related_pin", _q(rel)))
            tg.attributes.append(Attribute("timing_sense", sense))
            tg.attributes.append(Attribute("timing_type", "combinational"))
            if when:
                tg.attributes.append(Attribute("when", _q(when)))
                tg.attributes.append(Attribute("sdf_cond", _q(sdf_cond(when))))
            for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                if kind not in tabs:
                    raise LibertyError(f"{full}: {pin} from {rel}: no {kind} table")
                tg.groups.append(table(kind, *tabs[kind]))
            g.groups.append(tg)
        c.groups.append(g)
    return c


def sdf_cond(when):
    """The SDF condition of a `when` of terms P and !P joined by &, which write_sdf gives as COND."""
    terms = []
    for term in when.split("&"):
        term = term.strip()
        terms.append(f"{term[1:]} == 1'b0" if term.startswith("!") else f"{term} == 1'b1")
    return " && ".join(terms)


def sizes(cellg):
    out = set()
    for g in _walk(cellg):
        if g.group_name in TABLES.values():
            i1 = g["index_1"]
            i2 = g["index_2"]
            out.add((len(str(i1[0]).split(",")), len(str(i2[0]).split(","))))
    return out


def _walk(g):
    yield g
    for s in g.groups:
        yield from _walk(s)


def banner(corner, cells):
    return (f"/* Generated by {GENERATOR} (make liberty): CALEF's own ngspice runs, corner "
            f"{corner['name']}, cells {', '.join(cells)}. Do not edit; rebuild. */\n")


def library_text(lib_group, corner, cells):
    return banner(corner, cells) + str(lib_group) + "\n"


def one_cell_library(cfg, corner, hdr, cellg):
    """The library group: the header, a template for each table shape of the cell, the cell."""
    lib = header(hdr, corner, f"calef_{cfg['kit']['name']}_{corner['name']}")
    for n1, n2 in sorted(sizes(cellg)):
        lib.groups.append(template(n1, n2))
    lib.groups.append(cellg)
    return lib


def write_cell(cfg, corner, cell, build=config.BUILD):
    data = kit.load(build / "kit" / f"{corner['name']}.json")
    full = config.full_name(cfg, cell)
    kc = data["cells"][cell]
    try:
        tables = nldm.read_nldm(build / "data" / "nldm" / f"{cell}.csv")
    except nldm.NldmError as e:
        raise LibertyError(str(e)) from None
    left_out = omitted(build, cell)
    # a timing group whose either edge misses is left out whole (it stands in signoff/pending)
    dropped = {k for k in tables if any(arc_key(cell, k[:4] + (e,)) in left_out for e in ("rise", "fall"))}
    tables = {k: v for k, v in tables.items() if k not in dropped}
    cg = cell_group(cfg, full, kc, netlists.area(cell, build), cin.read(build / "data" / "cin.csv"),
                    tables, cell, left_out_pins={k[1] for k in dropped})
    lib = one_cell_library(cfg, corner, data["header"], cg)
    out = Path(build) / "lib" / "cells" / f"{cell}.lib"
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_suffix(".tmp")
    tmp.write_text(library_text(lib, corner, [cell]))
    tmp.replace(out)
    return out


def arc_key(cell, key):
    pin, rel, sense, when, in_edge = key
    return f"{cell}.{rel}{'[' + when + ']' if when else ''}.{in_edge}"


def omitted(build, cell):
    """Arcs whose model misses a gate (build/data/nldm/CELL.misses): left out of the library."""
    p = Path(build) / "data" / "nldm" / f"{cell}.misses"
    if not p.is_file():
        return set()
    return {line.split()[0] for line in p.read_text().splitlines() if line.strip() and not line.startswith("#")}
