"""The wires report, from a small build written here: metal1 close and wide at 500 and 1000 um,
inv_2 and nand2_4 (inv_2 alone in the CI case) with hand-set transistor runs."""
import csv
import math
import re

import pytest

from calef import config
from calef.benches import idsat
from calef.report import wires
from calef.wires import elmore, geometry, table

PNG = b"\x89PNG\r\n\x1a\n"
CLOSE, WIDE = 0.14, 1.0
RC = {(CLOSE, 500): (446.45, 42.386), (CLOSE, 1000): (892.9, 84.7606),
      (WIDE, 500): (62.5, 53.5411), (WIDE, 1000): (125.0, 107.0)}
IDSAT_MA = {"inv_2": {"fall": 0.5923057, "rise": 0.267469}, "nand2_4": {"fall": 0.7041184, "rise": 0.534938}}
PINS = {"inv_2": ("A", ""), "nand2_4": ("B", "A")}

# transistor runs (ps) by (width, length), as (tPLH, tPHL); None is the run with no wire.
# inv_2: the wide wire is slower at 500 um (145 against 130 ps) and faster at 1000 um (225 against 250 ps)
RUNS = {
    "inv_2": {None: (80.0, 40.0), (CLOSE, 500): (150.0, 110.0), (WIDE, 500): (170.0, 120.0),
              (CLOSE, 1000): (300.0, 200.0), (WIDE, 1000): (260.0, 190.0)},
    "nand2_4": {None: (100.0, 60.0), (CLOSE, 500): (180.0, 130.0), (WIDE, 500): (200.0, 140.0),
                (CLOSE, 1000): (280.0, 200.0), (WIDE, 1000): (300.0, 210.0)},
}


def wire_of(width, length):
    r, c = RC[(width, length)]
    return geometry.Wire(geometry.Geometry("metal1", width, length), r, c * 1e-15)


def row(cell, edge, wire, source, method, t50_ps, source_ohm=0.0, load_ff=0.0):
    pin, state = PINS.get(cell, ("-", "-"))
    g = wire.geometry
    return dict(cell=cell, pin=pin, state=state, edge=edge, metal=g.metal, width_um=f"{g.width:g}",
                length_um=f"{g.length:g}", wire_r_ohm=f"{wire.r_ohm:.7g}", wire_c_ff=f"{wire.c_f * 1e15:.7g}",
                source=source, source_ohm=f"{source_ohm:.7g}", load_ff=f"{load_ff:.7g}", method=method,
                t50_ps=f"{t50_ps:.7g}")


def no_wire_row(cell, edge, t50_ps):
    return dict(row(cell, edge, wire_of(CLOSE, 500), table.CELL, table.TRANSISTOR, t50_ps, load_ff=4.7),
                metal=table.NO_WIRE, width_um="0", length_um="0", wire_r_ohm="0", wire_c_ff="0")


def cell_rows(cell, vdd, driver_share):
    """Linear runs at fixed shares of the transistor run; the R_eq/ln 2 source on the heaviest wire
    is driver_share of it, so its error is driver_share - 1."""
    out = []
    for k, edge in enumerate(("rise", "fall")):
        r_eq = idsat.equivalent_resistance(vdd, IDSAT_MA[cell][edge] * 1e-3)
        out.append(no_wire_row(cell, edge, RUNS[cell][None][k]))
        for key, runs in RUNS[cell].items():
            if key is None:
                continue
            w = wire_of(*key)
            share = driver_share if key == (WIDE, 1000) else 0.6
            for method in (table.SOLVER, table.NGSPICE):
                out.append(row(cell, edge, w, table.R_EQ, method, 0.4 * runs[k], r_eq, 4.7))
                out.append(row(cell, edge, w, table.R_EQ_LN2, method, share * runs[k], r_eq / math.log(2),
                               4.7))
            out.append(row(cell, edge, w, table.CELL, table.TRANSISTOR, runs[k], load_ff=4.7))
    return out


def write_build(root, cells, vdd, driver_share=0.9):
    data = root / "data"
    data.mkdir(parents=True)
    every = [wire_of(w, n) for w, n in RC]
    geometry.write(data / "wire_rc.csv", every, first_line="r and c of each drawn wire (test)")

    with open(data / "idsat.csv", "w", newline="") as f:
        out = csv.DictWriter(f, idsat.FIELDS, lineterminator="\n")
        out.writeheader()
        for cell in cells:
            for device, edge in idsat.DEVICES.items():
                i = IDSAT_MA[cell][edge]
                out.writerow(dict(cell=cell, pin=PINS[cell][0], state=PINS[cell][1], device=device, edge=edge,
                                  idsat_ma=f"{i:.7g}", r_eq_ohm=f"{idsat.equivalent_resistance(vdd, i * 1e-3):.7g}"))

    rows = []
    for w in every:
        t = elmore.delay(w.r_ohm, w.c_f) * 1e12
        rows += [row("-", "rise", w, table.STEP, table.ELMORE, t), row("-", "rise", w, table.STEP, table.SOLVER, t / 1.01),
                 row("-", "rise", w, table.STEP, table.NGSPICE, t / 1.01)]
    for cell in cells:
        rows += cell_rows(cell, vdd, driver_share)
    table.write(data / "wires.csv", rows)
    return root


def report(tmp_path, cells=("inv_2", "nand2_4"), ci=False, driver_share=0.9, build=None):
    cfg = config.load()
    corner = config.corner(cfg, "tt")
    if build is None:
        build = write_build(tmp_path / "build", cells, corner["vdd"], driver_share)
    not_run = [c for c in cfg["cells"]["mission"] if c not in cells]
    path = wires.run(cfg, corner, tmp_path / "out", ci=ci, not_run=not_run, build=build)
    return path.read_text()


def section(text, title):
    return text.split(f"## {title}\n", 1)[1].split("\n## ", 1)[0]


def table_rows(text, keys):
    """Table lines of a section by their first `keys` columns."""
    out = {}
    for line in text.splitlines():
        cols = [c.strip() for c in line.strip("|").split("|")]
        if line.startswith("| ") and not line.startswith("|---"):
            out[tuple(cols[:keys])] = cols[keys:]
    return out


def test_close_against_wide_in_both_orders_and_the_wire_part(tmp_path):
    text = report(tmp_path)
    rows = table_rows(section(text, "Close and wide wires"), 3)

    # inv_2 at 500 um: close (150 + 110)/2 = 130, wide (170 + 120)/2 = 145, +15/130 = +11.5 %;
    # the wire's part less inv_2's own no-wire runs (80, 40): close (70 + 70)/2, wide (90 + 80)/2
    assert rows[("inv_2", "metal1", "500")] == ["150.0", "110.0", "130.0", "170.0", "120.0", "145.0",
                                                "70.0", "85.0", "+11.5 %"]
    # inv_2 at 1000 um: close 250, wide 225, -25/250 = -10.0 %; parts (220 + 160)/2 and (180 + 150)/2
    assert rows[("inv_2", "metal1", "1000")] == ["300.0", "200.0", "250.0", "260.0", "190.0", "225.0",
                                                 "190.0", "165.0", "-10.0 %"]
    # nand2_4 takes its own no-wire runs (100, 60): close (80 + 70)/2
    assert rows[("nand2_4", "metal1", "500")][6] == "75.0"
    assert "The wide wire is slower than the close one on 3 of the 4 rows." in text


def test_missed_gate_is_written_as_missed(tmp_path):
    # R_eq/ln 2 at half the transistor run on the heaviest wire: -50 %, past the 25 % bound
    text = report(tmp_path, driver_share=0.5)
    gates_rows = table_rows(section(text, "Gates"), 1)
    assert gates_rows[("driver",)][1] == "50.00 %"
    assert gates_rows[("driver",)][-1] == "missed"
    assert gates_rows[("solver",)][-1] == "pass"
    assert gates_rows[("elmore",)][-1] == "pass"
    assert "The driver gate is missed: its worst figure is 50.00 % against a bound of 25.00 %" in text
    assert "Every gate passes." not in text
    figures = table_rows(section(text, "Driver finding"), 2)
    assert figures[("inv_2", "fall")][4:6] == ["-50.0 %", "missed"]


def test_gates_pass_within_their_bounds(tmp_path):
    text = report(tmp_path, driver_share=0.9)
    assert "Every gate passes." in text
    assert [cols[-1] for cols in table_rows(section(text, "Gates"), 1).values()][1:] == ["pass"] * 3


def test_ci_scope_names_the_cells_not_run(tmp_path):
    text = report(tmp_path, cells=("inv_2",), ci=True)
    assert "Cells from the CI sample (config [ci] cells, `--cells ci`): inv_2." in text
    assert "Not run: the mission cells nand2_4, nor3_1, a22oi_1, o21ai_2 and mux2i_1;" in text


def test_figure_is_written_without_a_time(tmp_path):
    report(tmp_path)
    first = (tmp_path / "out" / wires.PNG).read_bytes()
    assert first.startswith(PNG)
    assert b"Software" not in first
    report(tmp_path, build=tmp_path / "build")
    assert (tmp_path / "out" / wires.PNG).read_bytes() == first


@pytest.mark.parametrize("name", ["wires.csv", "wire_rc.csv", "idsat.csv"])
def test_missing_input_fails_naming_the_file(tmp_path, name):
    cfg = config.load()
    build = write_build(tmp_path / "build", ("inv_2", "nand2_4"), config.corner(cfg, "tt")["vdd"])
    (build / "data" / name).unlink()
    with pytest.raises(wires.WiresReportError, match=re.escape(str(build / "data" / name))):
        report(tmp_path, build=build)
    assert not (tmp_path / "out" / "wires.md").exists()
