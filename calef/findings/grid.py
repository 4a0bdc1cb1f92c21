"""A shipped table is set against the project's own runs only at the kit's own grid points. The
nldm stage starts every table at the kit's index, so each index value of a shipped table must be
a grid point of the runs; one that is not means the runs were made on another index, and the
comparison stops rather than read the runs between their points."""
import math
from dataclasses import dataclass
from pathlib import Path

from ..benches import common, nldm
from ..fit import logical_effort as le
from .table import FindingsError

# shipped table -> (figure of the runs, output edge)
TABLES = {"cell_rise": ("delay", "rise"), "cell_fall": ("delay", "fall"),
          "rise_transition": ("transition", "rise"), "fall_transition": ("transition", "fall")}
VARIABLES = ("input_net_transition", "total_output_net_capacitance")


@dataclass
class KitTable:
    """One shipped table and the runs at its entries, both in ns, rows along index_1 (slew, ns)
    and columns along index_2 (load, pF)."""
    cell: str
    pin: str      # the related pin, with its side state where the pin has arcs of both senses
    table: str
    index_1: list
    index_2: list
    kit: list
    run: list

    @property
    def figure(self):
        return TABLES[self.table][0]


def read_runs(path):
    """A cell's NLDM runs on their grid, as the written Liberty's groups without a state of their
    own take them: the kit's tables have none."""
    try:
        return nldm.default_groups(nldm.read_nldm(path))
    except nldm.NldmError as err:
        raise FindingsError(str(err)) from None


def _shipped(cell, arc, name, where):
    table = arc["tables"].get(name)
    if table is None:
        raise FindingsError(f"{where}: cell {cell} arc {arc['related_pin']} -> {arc['pin']} "
                            f"({arc['timing_sense']}) has no shipped {name} table")
    here = f"{where}: cell {cell} table {name} of {arc['related_pin']} -> {arc['pin']}"
    if "scalar" in table or (table.get("variable_1"), table.get("variable_2")) != VARIABLES:
        raise FindingsError(f"{here}: its variables are not {VARIABLES[0]} and {VARIABLES[1]}")
    i1, i2, values = table["index_1"], table["index_2"], table["values"]
    rows_ok = isinstance(values, list) and len(values) == len(i1)
    if not rows_ok or any(not isinstance(r, list) or len(r) != len(i2) for r in values):
        raise FindingsError(f"{here}: garbled values, not {len(i1)} rows of {len(i2)}")
    if any(isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v) for r in values for v in r):
        raise FindingsError(f"{here}: garbled values, an entry is not a finite number")
    return table


def _position(axis, value, here, name):
    for k, x in enumerate(axis):
        if math.isclose(x, value, rel_tol=1e-6):
            return k
    raise FindingsError(f"{here}: the shipped {name} value {value:g} is not a grid point of the runs "
                        f"({', '.join(f'{x:g}' for x in axis)}); the runs used another index")


def _runs_of(cell, arc, runs, in_edge, here):
    keys = [k for k in runs if k[:3] == (arc["pin"], arc["related_pin"], arc["timing_sense"]) and k[4] == in_edge
            and (arc.get("when") is None or k[3] == arc["when"])]
    if len(keys) != 1:
        found = "no runs" if not keys else f"{len(keys)} run arcs"
        raise FindingsError(f"{here}: {found} of {arc['related_pin']} -> {arc['pin']} ({arc['timing_sense']}, "
                            f"input {in_edge})")
    return keys[0]


def match(cell, kitcell, runs, kit_path, runs_path):
    """Every shipped delay and transition table of a cell with the runs at its entries."""
    out = []
    arcs = [a for a in kitcell["timing"] if a.get("timing_type") in (None, "combinational")]
    if not arcs:
        raise FindingsError(f"{kit_path}: cell {cell} has no combinational timing arc")
    for arc in arcs:
        sense = arc["timing_sense"]
        binate = sum(a["related_pin"] == arc["related_pin"] for a in arcs) > 1
        for name, (figure, out_edge) in TABLES.items():
            shipped = _shipped(cell, arc, name, kit_path)
            here = f"{runs_path}: cell {cell} table {name} of {arc['related_pin']} -> {arc['pin']}"
            in_edge = out_edge if sense == "positive_unate" else common.other(out_edge)
            key = _runs_of(cell, arc, runs, in_edge, here)
            r1, r2, values = runs[key][figure]
            rows = [_position(r1, x, here, "index_1") for x in shipped["index_1"]]
            cols = [_position(r2, y, here, "index_2") for y in shipped["index_2"]]
            run = [[values[i][j] for j in cols] for i in rows]
            pin = le.label(arc["related_pin"], key[3], binate)
            out.append(KitTable(cell, pin, name, list(shipped["index_1"]), list(shipped["index_2"]),
                                [list(map(float, r)) for r in shipped["values"]], run))
    return out


def load(cells, kit, kit_path, build):
    """KitTables of every cell, from the kit JSON and build/data/nldm/CELL.csv."""
    out = []
    for cell in cells:
        if cell not in kit["cells"]:
            raise FindingsError(f"{kit_path}: cell {cell} is not in the kit file")
        path = Path(build) / "data" / "nldm" / f"{cell}.csv"
        out += match(cell, kit["cells"][cell], read_runs(path), kit_path, path)
    return out
