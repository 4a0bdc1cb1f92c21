"""The wires report, from a small build written here: metal1 close and wide at 500 and 1000 um,
inv_2 and nand2_4 (inv_2 alone in the CI case) with hand-set transistor runs under the kit
grid's first slew (10 ps) and middle slew (122.474 ps)."""
import csv
import hashlib
import json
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
# the kit grid's index_1 (ns): first 0.01, middle 0.122474
INDEX_NS = [0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5]
FIRST_PS, MIDDLE_PS = 10.0, 122.474

# transistor runs (ps) by (width, length), as (tPLH, tPHL); None is the run with no wire.
# under the middle slew, inv_2's wide wire is slower at 500 um (145 against 130 ps) and faster
# at 1000 um (225 against 250 ps)
RUNS = {
    "inv_2": {None: (80.0, 40.0), (CLOSE, 500): (150.0, 110.0), (WIDE, 500): (170.0, 120.0),
              (CLOSE, 1000): (300.0, 200.0), (WIDE, 1000): (260.0, 190.0)},
    "nand2_4": {None: (100.0, 60.0), (CLOSE, 500): (180.0, 130.0), (WIDE, 500): (200.0, 140.0),
                (CLOSE, 1000): (280.0, 200.0), (WIDE, 1000): (300.0, 210.0)},
}
# under the first slew; on the heaviest wire (WIDE, 1000) each is 0.75 of the middle-slew run
FIRST_RUNS = {
    "inv_2": {None: (50.0, 25.0), (CLOSE, 500): (120.0, 90.0), (WIDE, 500): (135.0, 95.0),
              (CLOSE, 1000): (250.0, 170.0), (WIDE, 1000): (195.0, 142.5)},
    "nand2_4": {None: (70.0, 40.0), (CLOSE, 500): (150.0, 110.0), (WIDE, 500): (165.0, 115.0),
                (CLOSE, 1000): (240.0, 170.0), (WIDE, 1000): (225.0, 157.5)},
}
SLEWS = {FIRST_PS: FIRST_RUNS, MIDDLE_PS: RUNS}


def wire_of(width, length):
    r, c = RC[(width, length)]
    return geometry.Wire(geometry.Geometry("metal1", width, length), r, c * 1e-15)


def row(cell, edge, wire, source, method, t50_ps, source_ohm=0.0, load_ff=0.0, slew_ps=0.0):
    pin, state = PINS.get(cell, ("-", "-"))
    g = wire.geometry
    out = dict(cell=cell, pin=pin, state=state, edge=edge, metal=g.metal, width_um=f"{g.width:g}",
               length_um=f"{g.length:g}", wire_r_ohm=f"{wire.r_ohm:.7g}", wire_c_ff=f"{wire.c_f * 1e15:.7g}",
               source=source, source_ohm=f"{source_ohm:.7g}", load_ff=f"{load_ff:.7g}",
               slew_ps=f"{slew_ps:.7g}", method=method, t50_ps=f"{t50_ps:.7g}")
    return stamped(out)


def stamped(r):
    """Any SHA-256 in hex that the rows of one network share."""
    network = [r[k] for k in ("cell", "edge", "metal", "width_um", "length_um", "source", "slew_ps")]
    return dict(r, checksum=hashlib.sha256(repr(network).encode()).hexdigest())


def no_wire(r):
    return stamped(dict(r, metal=table.NO_WIRE, width_um="0", length_um="0", wire_r_ohm="0", wire_c_ff="0"))


def cell_rows(cell, vdd, driver_share):
    """Linear runs at fixed shares of the middle-slew run; the R_eq/ln 2 source on the heaviest
    wire is driver_share of the first-slew run, so its driver error is driver_share - 1. With no
    wire, R_eq is 0.25 and R_eq/ln 2 0.5 of the middle-slew run."""
    out = []
    for k, edge in enumerate(("rise", "fall")):
        r_eq = idsat.equivalent_resistance(vdd, IDSAT_MA[cell][edge] * 1e-3)
        sources = ((table.R_EQ, r_eq), (table.R_EQ_LN2, r_eq / math.log(2)))
        for slew, runs in SLEWS.items():
            out.append(no_wire(row(cell, edge, wire_of(CLOSE, 500), table.CELL, table.TRANSISTOR, runs[cell][None][k],
                                   load_ff=4.7, slew_ps=slew)))
        for (source, ohm), share in zip(sources, (0.25, 0.5)):
            for method in (table.SOLVER, table.NGSPICE):
                out.append(no_wire(row(cell, edge, wire_of(CLOSE, 500), source, method,
                                       share * RUNS[cell][None][k], ohm, 4.7)))
        for key in RC:
            w = wire_of(*key)
            ln2 = driver_share * FIRST_RUNS[cell][key][k] if key == (WIDE, 1000) else 0.6 * RUNS[cell][key][k]
            for method in (table.SOLVER, table.NGSPICE):
                out.append(row(cell, edge, w, table.R_EQ, method, 0.4 * RUNS[cell][key][k], r_eq, 4.7))
                out.append(row(cell, edge, w, table.R_EQ_LN2, method, ln2, r_eq / math.log(2), 4.7))
            for slew, runs in SLEWS.items():
                out.append(row(cell, edge, w, table.CELL, table.TRANSISTOR, runs[cell][key][k], load_ff=4.7,
                               slew_ps=slew))
    return out


def write_kit(path, cells):
    out = {"source": "test", "header": {"units": {"time_s": 1e-9}}, "cells": {}}
    for cell in cells:
        arc = {"pin": "Y", "related_pin": PINS[cell][0], "tables": {"cell_rise": {"index_1": INDEX_NS}}}
        out["cells"][cell] = {"name": f"sky130_fd_sc_hd__{cell}", "timing": [arc]}
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(out))


def write_build(root, cells, vdd, driver_share=0.9, edit=lambda rows: rows):
    data = root / "data"
    data.mkdir(parents=True)
    every = [wire_of(w, n) for w, n in RC]
    geometry.write(data / "wire_rc.csv", every, first_line="r and c of each drawn wire (test)")
    write_kit(root / "kit" / "tt.json", cells)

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
    table.write(data / "wires.csv", edit(rows))
    return root


def report(tmp_path, cells=("inv_2", "nand2_4"), ci=False, driver_share=0.9, build=None):
    cfg = config.load()
    corner = config.corner(cfg, "tt")
    if build is None:
        build = write_build(tmp_path / "build", cells, corner["vdd"], driver_share)
    not_run = [c for c in cfg["cells"]["mission"] if c not in cells]
    path = wires.run(cfg, corner, tmp_path / "out", ci=ci, not_run=not_run, build=build)
    return path.read_text()


def edited(tmp_path, edit):
    cfg = config.load()
    return write_build(tmp_path / "build", ("inv_2", "nand2_4"), config.corner(cfg, "tt")["vdd"], edit=edit)


def section(text, title, level=2):
    """A section up to the next heading of its level or above."""
    body = text.split(f"{'#' * level} {title}\n", 1)[1]
    return re.split(r"\n#{2,%d} " % level, body, maxsplit=1)[0]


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
    assert "Transistor runs under the middle slew (0.122474 ns)" in text


def test_missed_gate_is_written_as_missed(tmp_path):
    # R_eq/ln 2 at half the first-slew transistor run on the heaviest wire: -50 %, past the 25 % bound
    text = report(tmp_path, driver_share=0.5)
    gates_rows = table_rows(section(text, "Gates"), 1)
    assert gates_rows[("driver",)][1] == "50.00 %"
    assert gates_rows[("driver",)][-1] == "missed"
    assert gates_rows[("solver",)][-1] == "pass"
    assert gates_rows[("elmore",)][-1] == "pass"
    assert "The driver gate is missed: its worst figure is 50.00 % against a bound of 25.00 %" in text
    assert "Every gate passes." not in text
    figures = table_rows(section(text, "Driver check"), 2)
    assert figures[("inv_2", "fall")][4:6] == ["-50.0 %", "missed"]


def test_gates_pass_within_their_bounds(tmp_path):
    text = report(tmp_path, driver_share=0.9)
    assert "Every gate passes." in text
    assert [cols[-1] for cols in table_rows(section(text, "Gates"), 1).values()][1:] == ["pass"] * 3


# the heaviest wire's first-slew run is 0.75 of its middle-slew run, so a share s of the first
# run is 0.75 s of the middle one: 1.251 is +25.1 % at the first slew (missed) and -6.2 % at
# the middle (would pass); 0.751 is -24.9 % at the first (pass) and -43.7 % at the middle (would miss)
@pytest.mark.parametrize("share, solver, error, result, gate", [(1.251, "243.9", "+25.1 %", "missed", "25.10 %"),
                                                                (0.751, "146.4", "-24.9 %", "pass", "24.90 %")])
def test_driver_check_takes_the_first_slew_run(tmp_path, share, solver, error, result, gate):
    text = report(tmp_path, driver_share=share)
    figures = table_rows(section(text, "Driver check"), 2)
    # inv_2 rise on metal1 1 um x 1000 um: R_eq/ln 2 share x 195 ps against the first-slew 195 ps,
    # and the no-wire first-slew run 50 ps
    assert figures[("inv_2", "rise")] == ["metal1 1 um x 1000 um", "107.00", solver, "195.0", error, result, "50.0"]
    assert figures[("nand2_4", "fall")][3:6] == ["157.5", error, result]
    gates_rows = table_rows(section(text, "Gates"), 1)
    assert gates_rows[("driver",)][1] == gate
    assert gates_rows[("driver",)][-1] == result
    assert "under the first slew (0.01 ns)" in section(text, "Driver check")


def test_second_model_at_one_network_by_hand(tmp_path):
    text = report(tmp_path)
    finding = section(text, "Driver finding")
    middle = table_rows(section(finding, "Middle slew", 3), 4)[("inv_2", "rise", "metal1", "0.14")]
    first = table_rows(section(finding, "First slew", 3), 4)[("inv_2", "rise", "metal1", "0.14")]

    # inv_2 rise, metal1 0.14 um x 500 um. R_eq/ln 2 solver with the wire 0.6 x 150 = 90 ps and
    # into the receiver alone 0.5 x 80 = 40 ps, so the wire's part is 50 ps.
    # middle slew: no-wire run 80 ps, model 80 + 50 = 130 ps against the run 150 ps, -13.3 %;
    # beside it R_eq 0.4 x 150 (-60.0 %) and R_eq/ln 2 90 ps (-40.0 %)
    assert middle[0:3] == ["-60.0 %", "-40.0 %", "-13.3 %"]
    # first slew: no-wire run 50 ps, model 50 + 50 = 100 ps against the run 120 ps, -16.7 %
    assert first[0] == "-16.7 %"


def worst_sentence(text):
    return re.search(r"The second model's worst error under the first slew is (.*), and under the middle "
                     r"slew (.*)\.", text).groups()


def retimed(cell, edge, width, length, slew, t50_ps):
    """An edit of the build that sets one transistor run to t50_ps."""
    def edit(rows):
        key = (cell, edge, f"{width:g}", f"{length:g}", table.CELL, slew)
        return [dict(r, t50_ps=f"{t50_ps:g}") if (r["cell"], r["edge"], r["width_um"], r["length_um"], r["source"],
                                                    r["slew_ps"]) == key else r for r in rows]
    return edit


def test_second_model_worst_of_each_slew_as_built(tmp_path):
    # the worst are the first networks of the report, inv_2 fall on metal1 0.14 um x 1000 um, both
    # negative: first slew 25 + (120 - 20) = 125 ps against 170 ps, -26.5 %;
    # middle slew 40 + (120 - 20) = 140 ps against 200 ps, -30.0 %
    first, middle = worst_sentence(report(tmp_path))
    assert first == "-26.5 % on inv_2 fall, metal1 0.14 um x 1000 um, under 0.01 ns"
    assert middle == "-30.0 % on inv_2 fall, metal1 0.14 um x 1000 um, under 0.122474 ns"


def test_second_model_worst_of_each_slew_later_and_positive(tmp_path):
    # two runs of nand2_4 rise set fast, so that the worst of each slew lies in the later cell and is
    # positive, past the -26.5 % and -30.0 % of inv_2: first slew on metal1 1 um x 500 um,
    # 70 + (120 - 50) = 140 ps against 100 ps, +40.0 %; middle slew on metal1 0.14 um x 500 um,
    # 100 + (108 - 50) = 158 ps against 110 ps, +43.6 %
    def edit(rows):
        rows = retimed("nand2_4", "rise", WIDE, 500, "10", 100.0)(rows)
        return retimed("nand2_4", "rise", CLOSE, 500, "122.474", 110.0)(rows)
    first, middle = worst_sentence(report(tmp_path, build=edited(tmp_path, edit)))
    assert first == "+40.0 % on nand2_4 rise, metal1 1 um x 500 um, under 0.01 ns"
    assert middle == "+43.6 % on nand2_4 rise, metal1 0.14 um x 500 um, under 0.122474 ns"


def test_ci_scope_names_the_cells_not_run(tmp_path):
    text = report(tmp_path, cells=("inv_2",), ci=True)
    assert "Cells from the CI sample (config [ci] cells, `--cells ci`): inv_2." in text
    assert "Not run: the mission cells nand2_4, nor3_1, a22oi_1, o21ai_2 and mux2i_1;" in text
    assert "input slews other than the kit grid's first and middle." in text


def test_input_edges_are_named(tmp_path):
    text = report(tmp_path)
    assert "The bare wires and the linear runs take an ideal step" in text
    assert ("driven once by a ramp of the kit grid's first slew (0.01 ns) and once by a ramp of its middle "
            "slew (0.122474 ns)") in text
    assert "The driver check takes the first-slew runs" in text
    drivers = table_rows(section(text, "Drivers"), 1)
    assert drivers[("inv_2",)][-2:] == ["0.01", "0.122474"]


def test_delay_tables_give_both_runs_and_the_no_wire_networks(tmp_path):
    text = report(tmp_path)
    # tPHL then tPLH: solver R_eq, ngspice R_eq, solver R_eq/ln 2, transistor first and middle slew;
    # with no wire R_eq is 0.25 and R_eq/ln 2 0.5 of inv_2's middle-slew runs (40, 80 ps)
    inv = table_rows(section(text, "inv_2 A", 3), 3)
    assert inv[("no wire", "0", "0")] == ["10.0", "10.0", "20.0", "25.0", "40.0",
                                          "20.0", "20.0", "40.0", "50.0", "80.0"]
    assert inv[("metal1", "0.14", "500")][3:5] == ["90.0", "110.0"]
    nand = table_rows(section(text, "nand2_4 B", 3), 3)
    assert nand[("metal1", "1", "1000")][8:10] == ["225.0", "300.0"]


def drop(cell, edge, metal, slew):
    def edit(rows):
        return [r for r in rows if not (r["cell"], r["edge"], r["metal"], r["source"], r["slew_ps"])
                == (cell, edge, metal, table.CELL, slew)]
    return edit


@pytest.mark.parametrize("edit, named", [
    (drop("inv_2", "fall", table.NO_WIRE, "10"), "no transistor run of inv_2 fall, no wire, under the kit grid's "
                                                 "first slew (10 ps)"),
    (drop("nand2_4", "rise", "metal1", "10"), "no transistor run of nand2_4 rise, metal1 0.14 um x 500 um, under "
                                              "the kit grid's first slew (10 ps)"),
    (drop("nand2_4", "rise", "metal1", "122.474"), "no transistor run of nand2_4 rise, metal1 0.14 um x 500 um, "
                                                   "under the kit grid's middle slew (122.474 ps)"),
])
def test_missing_run_of_either_slew_fails_naming_the_file(tmp_path, edit, named):
    build = edited(tmp_path, edit)
    with pytest.raises(wires.WiresReportError, match=re.escape(f"{build / 'data' / 'wires.csv'}: {named}")):
        report(tmp_path, build=build)
    assert not (tmp_path / "out" / "wires.md").exists()


def test_missing_no_wire_network_fails_naming_the_file(tmp_path):
    def edit(rows):
        return [r for r in rows if (r["cell"], r["edge"], r["metal"], r["source"])
                != ("inv_2", "fall", table.NO_WIRE, table.R_EQ_LN2)]
    build = edited(tmp_path, edit)
    with pytest.raises(wires.WiresReportError, match=re.escape(f"{build / 'data' / 'wires.csv'}: inv_2 fall") +
                       ".*no row of the R_eq / ln 2 source into the receiver alone"):
        report(tmp_path, build=build)


def no_index(kit):
    del kit["cells"]["nand2_4"]["timing"][0]["tables"]["cell_rise"]["index_1"]


def no_cell(kit):
    del kit["cells"]["nand2_4"]


def no_unit(kit):
    del kit["header"]["units"]["time_s"]


@pytest.mark.parametrize("garble, reason", [(no_index, "sky130_fd_sc_hd__nand2_4: cell_rise of B -> Y: index_1 None"),
                                            (no_cell, "no cell nand2_4"),
                                            (no_unit, "header units time_s None is not a positive number")])
def test_garbled_kit_fails_naming_the_file(tmp_path, garble, reason):
    build = edited(tmp_path, lambda rows: rows)
    path = build / "kit" / "tt.json"
    kit = json.loads(path.read_text())
    garble(kit)
    path.write_text(json.dumps(kit))
    with pytest.raises(wires.WiresReportError, match=re.escape(f"{path}: {reason}")):
        report(tmp_path, build=build)


def test_run_under_a_slew_not_of_the_kit_fails(tmp_path):
    def edit(rows):
        return [stamped(dict(r, slew_ps="20")) if r["slew_ps"] == "10" and r["cell"] == "inv_2" else r for r in rows]
    build = edited(tmp_path, edit)
    with pytest.raises(wires.WiresReportError, match=re.escape(str(build / "data" / "wires.csv")) +
                       ".*under 20 ps, which is neither the first slew .10 ps. nor the middle one .122.474 ps.") as e:
        report(tmp_path, build=build)
    assert str(build / "kit" / "tt.json") in str(e.value)


def test_stale_source_of_a_no_wire_network_fails(tmp_path):
    def edit(rows):
        return [dict(r, source_ohm="1000") if (r["cell"], r["metal"], r["source"]) == ("inv_2", table.NO_WIRE, table.R_EQ)
                else r for r in rows]
    build = edited(tmp_path, edit)
    with pytest.raises(wires.WiresReportError, match=re.escape(f"{build / 'data' / 'wires.csv'}: inv_2 ") +
                       ".* source r_eq is 1000 ohm, .*the files are of two runs"):
        report(tmp_path, build=build)


def test_stale_wire_fails(tmp_path):
    def edit(rows):
        return [dict(r, wire_r_ohm="460") if r["width_um"] == "0.14" and r["length_um"] == "500" else r for r in rows]
    build = edited(tmp_path, edit)
    with pytest.raises(wires.WiresReportError, match=re.escape(f"{build / 'data' / 'wires.csv'}: metal1 0.14 um x "
                                                               f"500 um has 460 ohm")):
        report(tmp_path, build=build)


def test_figure_is_written_without_a_time(tmp_path):
    report(tmp_path)
    first = (tmp_path / "out" / wires.PNG).read_bytes()
    assert first.startswith(PNG)
    assert b"Software" not in first
    report(tmp_path, build=tmp_path / "build")
    assert (tmp_path / "out" / wires.PNG).read_bytes() == first


@pytest.mark.parametrize("name", ["data/wires.csv", "data/wire_rc.csv", "data/idsat.csv", "kit/tt.json"])
def test_missing_input_fails_naming_the_file(tmp_path, name):
    cfg = config.load()
    build = write_build(tmp_path / "build", ("inv_2", "nand2_4"), config.corner(cfg, "tt")["vdd"])
    (build / name).unlink()
    with pytest.raises(wires.WiresReportError, match=re.escape(str(build / name))):
        report(tmp_path, build=build)
    assert not (tmp_path / "out" / "wires.md").exists()
