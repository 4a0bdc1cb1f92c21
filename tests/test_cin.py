"""a22oi_1's neighbouring pins differ in Cin by a few per cent, far inside the factor of 1.35
that signoff allows on capacitance, so the cases here sit at the record tolerance itself
(config [cin] record_tolerance_pct) and swap neighbouring pins in both orders.
"""
import csv
import re
from pathlib import Path

import pytest

from calef import checks, config, kit, logic, netlists, spice
from calef.benches import cin, common, fanout
from conftest import need

CASE = Path(__file__).parent / "cases" / "cin_a22oi_like.lib"
CELLS = {"a22oi_1": "test__a22oi_1"}
TOL = 0.1  # config [cin] record_tolerance_pct; the build test reads it from config


REST = 1.15  # rest_value over value; the cin run gives 1.00 to 1.29


def row(cell, pin, edge, state, value, rest=None):
    rest = round(REST * value, 9) if rest is None else rest
    return {"cell": cell, "pin": pin, "input_edge": edge, "state": state, "kind": "extracted",
            "slew": 0.1224740, "figure": "cin", "value": value, "unit": "pF", "rest_value": rest}


# the case's bench record (pF): A1 and A2, two or three side states an edge
ROWS = [
    row("a22oi_1", "A1", "rise", "A2&!B1&!B2", 0.002360),
    row("a22oi_1", "A1", "rise", "A2&!B1&B2", 0.002355),
    row("a22oi_1", "A1", "rise", "A2&B1&!B2", 0.002349),
    row("a22oi_1", "A1", "fall", "A2&!B1&!B2", 0.002336),
    row("a22oi_1", "A1", "fall", "A2&!B1&B2", 0.002341),
    row("a22oi_1", "A1", "fall", "A2&B1&!B2", 0.002338),
    row("a22oi_1", "A2", "rise", "A1&!B1&!B2", 0.002371),
    row("a22oi_1", "A2", "rise", "A1&!B1&B2", 0.002377),
    row("a22oi_1", "A2", "fall", "A1&!B1&!B2", 0.002366),
    row("a22oi_1", "A2", "fall", "A1&B1&!B2", 0.002359),
]
A1 = {"capacitance": 0.0023505, "rise_capacitance": 0.002360, "fall_capacitance": 0.002341}
A2 = {"capacitance": 0.0023715, "rise_capacitance": 0.002377, "fall_capacitance": 0.002366}


def with_pin(tmp_path, pin, values):
    """The case Liberty with `pin`'s attributes set to `values` (None removes one)."""
    text = CASE.read_text()
    start = text.index(f'pin ("{pin}")')
    end = text.index("}", start)
    block = text[start:end]
    for attr, v in values.items():
        line = re.compile(rf"^\s*{attr}\s*:.*;\n", re.M)
        block, n = line.subn("" if v is None else f"            {attr} : {v};\n", block)
        assert n == 1
    out = tmp_path / "variant.lib"
    out.write_text(text[:start] + block + text[end:])
    return out


def check_error(path, rows=ROWS, cells=CELLS):
    with pytest.raises(checks.CheckError) as err:
        checks.record_check(path, rows, cells, TOL)
    assert str(path) in str(err.value)
    return str(err.value)


# record_check on the case

def test_case_holds_its_record():
    got = checks.record_check(CASE, ROWS, CELLS, TOL)
    assert len(got) == 6
    assert all(abs(d) < 1e-9 for *_, d in got)


@pytest.mark.parametrize("attr", ["capacitance", "rise_capacitance", "fall_capacitance"])
@pytest.mark.parametrize("factor", [1.00101, 0.99899])
def test_just_past_tolerance_fails(tmp_path, attr, factor):
    path = with_pin(tmp_path, "A1", {attr: f"{A1[attr] * factor:.9g}"})
    message = check_error(path)
    assert f"A1 {attr} " in message


@pytest.mark.parametrize("attr", ["capacitance", "rise_capacitance", "fall_capacitance"])
@pytest.mark.parametrize("factor", [1.00099, 0.99901])
def test_just_inside_tolerance_passes(tmp_path, attr, factor):
    path = with_pin(tmp_path, "A1", {attr: f"{A1[attr] * factor:.9g}"})
    checks.record_check(path, ROWS, CELLS, TOL)


@pytest.mark.parametrize("pin, neighbour", [("A1", A2), ("A2", A1)])
def test_neighbouring_pin_fails(tmp_path, pin, neighbour):
    # the case's pins are 0.72 % apart in rise (2.360 against 2.377 fF), closer than a22oi_1's own
    message = check_error(with_pin(tmp_path, pin, neighbour))
    for attr in neighbour:
        assert f"{pin} {attr} " in message


def test_missing_pin_fails(tmp_path):
    text = CASE.read_text()
    start = text.index('pin ("A2")')
    path = tmp_path / "no_a2.lib"
    path.write_text(text[:start] + text[text.index("}", start) + 1:])
    assert "input pin A2 of the Cin record is missing" in check_error(path)


def test_pin_without_record_fails():
    rows = [r for r in ROWS if r["pin"] != "A2"]
    assert "no rise and fall Cin record for a22oi_1.A2" in check_error(CASE, rows)


def test_missing_attribute_fails(tmp_path):
    message = check_error(with_pin(tmp_path, "A1", {"fall_capacitance": None}))
    assert "pin A1 attribute fall_capacitance: missing" in message


@pytest.mark.parametrize("value", ["0.0023505x", "abc", '"0.0023505"'])
def test_garbled_capacitance_fails(tmp_path, value):
    message = check_error(with_pin(tmp_path, "A1", {"capacitance": value}))
    assert "pin A1 attribute capacitance" in message and "not a number" in message


def test_missing_cell_fails():
    assert "cell test__a22oi_2 not in the library" in check_error(CASE, cells={"a22oi_1": "test__a22oi_2"})


def test_garbled_or_missing_liberty_fails(tmp_path):
    cut = tmp_path / "cut.lib"
    cut.write_text(CASE.read_text()[:-40])
    check_error(cut)
    check_error(tmp_path / "none.lib")


@pytest.mark.parametrize("order", [1, -1])
def test_record_takes_largest_state(order):
    assert checks.own_record(ROWS[::order], "a22oi_1", "A1", "case") == pytest.approx(A1, rel=1e-12)
    assert checks.own_record(ROWS[::order], "a22oi_1", "A2", "case") == pytest.approx(A2, rel=1e-12)


# fan-out loads against the record of their own kind

PLAIN = [dict(r, kind="plain", value=round(0.8 * r["value"], 9), rest_value=round(0.8 * r["rest_value"], 9))
         for r in ROWS]
FANOUTS = (1, 4)


def fanout_rows(records, factors=None):
    """fanout.csv rows of the case: every figure at FO1 and FO4; the loads n x the record in
    `records` ({(pin, kind): record}), times factors[(pin, kind, n, figure)] where given."""
    factors = factors or {}
    out = []
    for (pin, kind), rec in sorted(records.items()):
        for n in FANOUTS:
            for figure in fanout.FIGURES:
                if figure in checks.LOADS:
                    value = n * rec[checks.LOADS[figure]] * factors.get((pin, kind, n, figure), 1.0)
                else:
                    value = 0.05 * n
                out.append(dict(cell="a22oi_1", pin=pin, timing_sense="negative_unate",
                                state="A2&!B1&!B2" if pin == "A1" else "A1&!B1&!B2", kind=kind, fanout=n,
                                figure=figure, value=f"{value:.9g}", unit=fanout.unit(figure)))
    return out


def records(kinds=("extracted", "plain")):
    rows = ROWS + PLAIN
    return {(pin, kind): checks.own_record(rows, "a22oi_1", pin, "case", kind) for pin in ("A1", "A2") for kind in kinds}


def write_csv(path, rows, fields=cin.FIELDS):
    with open(path, "w", newline="") as f:
        w = csv.DictWriter(f, fieldnames=fields)
        w.writeheader()
        w.writerows(rows)
    return path


def fanout_error(path, rows=ROWS + PLAIN):
    with pytest.raises(checks.CheckError) as err:
        checks.fanout_check(path, rows, TOL)
    assert str(path) in str(err.value)
    return str(err.value)


def test_fanout_loads_hold_their_record(tmp_path):
    path = write_csv(tmp_path / "fanout.csv", fields=fanout.FIELDS, rows=fanout_rows(records()))
    got = checks.fanout_check(path, ROWS + PLAIN, TOL)
    assert len(got) == 2 * 2 * len(FANOUTS) * 3
    assert all(abs(d) < 1e-6 for *_, d in got)


@pytest.mark.parametrize("figure", ["load_rise", "load_fall", "load"])
@pytest.mark.parametrize("factor", [1.00101, 0.99899])
def test_fanout_just_past_tolerance_fails(tmp_path, figure, factor):
    rows = fanout_rows(records(), {("A1", "plain", 4, figure): factor})
    message = fanout_error(write_csv(tmp_path / "fanout.csv", fields=fanout.FIELDS, rows=rows))
    assert f"a22oi_1 A1 (negative_unate, plain) FO4 {figure}/4 " in message
    assert message.count(" FO") == 1


@pytest.mark.parametrize("figure", ["load_rise", "load_fall", "load"])
@pytest.mark.parametrize("factor", [1.00099, 0.99901])
def test_fanout_just_inside_tolerance_passes(tmp_path, figure, factor):
    rows = fanout_rows(records(), {("A1", "plain", 4, figure): factor})
    checks.fanout_check(write_csv(tmp_path / "fanout.csv", fields=fanout.FIELDS, rows=rows), ROWS + PLAIN, TOL)


@pytest.mark.parametrize("pin, neighbour", [("A1", "A2"), ("A2", "A1")])
def test_fanout_neighbouring_pin_fails(tmp_path, pin, neighbour):
    recs = records()
    recs[(pin, "extracted")] = recs[(neighbour, "extracted")]
    message = fanout_error(write_csv(tmp_path / "fanout.csv", fields=fanout.FIELDS, rows=fanout_rows(recs)))
    for figure in checks.LOADS:
        for n in FANOUTS:
            assert f"a22oi_1 {pin} (negative_unate, extracted) FO{n} {figure}/{n} " in message
    assert f"a22oi_1 {neighbour} " not in message


def test_fanout_load_of_another_kind_fails(tmp_path):
    # the plain benches loaded with the extracted Cin
    recs = records()
    recs[("A1", "plain")] = recs[("A1", "extracted")]
    message = fanout_error(write_csv(tmp_path / "fanout.csv", fields=fanout.FIELDS, rows=fanout_rows(recs)))
    assert "a22oi_1 A1 (negative_unate, plain) FO1 load/1 " in message and "extracted)" not in message


def test_fanout_without_record_of_its_kind_fails(tmp_path):
    path = write_csv(tmp_path / "fanout.csv", fields=fanout.FIELDS, rows=fanout_rows(records()))
    assert "no rise and fall Cin record for a22oi_1.A1 (plain)" in fanout_error(path, ROWS)


def test_fanout_missing_file_fails(tmp_path):
    assert "not found" in fanout_error(tmp_path / "fanout.csv")


@pytest.mark.parametrize("value", ["abc", "", "nan"])
def test_fanout_garbled_row_fails(tmp_path, value):
    rows = fanout_rows(records())
    rows[3]["value"] = value
    assert "garbled row" in fanout_error(write_csv(tmp_path / "fanout.csv", fields=fanout.FIELDS, rows=rows))


def test_fanout_missing_load_row_fails(tmp_path):
    rows = [r for r in fanout_rows(records()) if not (r["pin"] == "A2" and r["figure"] == "load_fall"
                                                      and r["fanout"] == 4 and r["kind"] == "plain")]
    assert "a22oi_1.A2 (negative_unate, plain): no row for load_fall at FO4" in fanout_error(write_csv(tmp_path / "fanout.csv", fields=fanout.FIELDS, rows=rows))


def test_fanout_other_cells_left_out(tmp_path):
    path = write_csv(tmp_path / "fanout.csv", fields=fanout.FIELDS, rows=fanout_rows(records()))
    assert checks.fanout_check(path, [], TOL, cells={"nor3_1"}) == []


# the record check of a build, as `python -m calef.checks cin` runs it

def small_build(tmp_path):
    """A build holding the case as a22oi_1: its Liberty, a merged library, cin.csv, fanout.csv."""
    build = tmp_path / "build"
    (build / "lib" / "cells").mkdir(parents=True)
    (build / "data").mkdir()
    text = CASE.read_text().replace("test__a22oi_1", config.full_name(config.load(), "a22oi_1"))
    (build / "lib" / "cells" / "a22oi_1.lib").write_text(text)
    (build / "lib" / "calef_sky130hd_tt.lib").write_text(text)
    write_csv(build / "data" / "cin.csv", ROWS + PLAIN)
    write_csv(build / "data" / "fanout.csv", fields=fanout.FIELDS, rows=fanout_rows(records()))
    return build


def test_build_check_passes(tmp_path):
    lines, errors, count = checks.check_cin(build=small_build(tmp_path))
    assert errors == []
    # A1 and A2 in the cell's Liberty and in the merged one, and in fanout.csv on two kinds
    assert count == 8 == len(lines)
    assert all(" within 0.1 % of the record" in line for line in lines)


def test_build_check_wrong_pin_fails(tmp_path):
    build = small_build(tmp_path)
    path = build / "lib" / "cells" / "a22oi_1.lib"
    path.write_text(with_pin(tmp_path, "A2", A1).read_text().replace("test__a22oi_1", "sky130_fd_sc_hd__a22oi_1"))
    lines, errors, count = checks.check_cin(build=build)
    assert len(errors) == 1 and errors[0].startswith(f"{path}: Cin off its bench record")
    assert "sky130_fd_sc_hd__a22oi_1 A2 rise_capacitance 0.00236 pF against its record 0.002377 pF" in errors[0]
    assert count == 8 and sum(" past 0.1 % " in line for line in lines) == 1


@pytest.mark.parametrize("missing", ["lib/calef_sky130hd_tt.lib", "data/fanout.csv", "lib/cells/a22oi_1.lib"])
def test_build_check_missing_input_fails(tmp_path, missing):
    build = small_build(tmp_path)
    (build / missing).unlink()
    if missing.startswith("lib/cells"):
        with pytest.raises(checks.CheckError, match="no per-cell Liberty"):
            checks.check_cin(build=build)
        lines, errors, _ = checks.check_cin(["a22oi_1"], build=build)
    else:
        lines, errors, _ = checks.check_cin(build=build)
    assert len(errors) == 1 and str(build / missing) in errors[0]


def test_build_check_missing_cin_fails(tmp_path):
    build = small_build(tmp_path)
    (build / "data" / "cin.csv").unlink()
    with pytest.raises(cin.CinError, match="cin.csv: not found"):
        checks.check_cin(build=build)


def test_merged_cells_not_built_here_left_out(tmp_path):
    build = small_build(tmp_path)
    merged = build / "lib" / "calef_sky130hd_tt.lib"
    merged.write_text(merged.read_text().replace("sky130_fd_sc_hd__a22oi_1", "sky130_fd_sc_hd__nor3_1"))
    lines, errors, count = checks.check_cin(build=build)
    assert errors == [] and count == 6
    assert f"{merged}: holds none of the cells checked" in lines


@pytest.mark.parametrize("broken, code", [(False, 0), (True, 1)])
def test_command_exit_code(tmp_path, monkeypatch, capsys, broken, code):
    build = small_build(tmp_path)
    if broken:
        (build / "data" / "fanout.csv").write_text("cell,pin\n")
    monkeypatch.setattr(config, "BUILD", build)
    assert checks.main(["cin", "--cells", "a22oi_1"]) == code
    out = capsys.readouterr().out.splitlines()
    assert out[-1].startswith("cin record check: " + ("FAIL" if broken else "pass"))
    if broken:
        assert f"{build / 'data' / 'fanout.csv'}: header" in "\n".join(out)


# the written Liberty against build/data/cin.csv

def test_written_liberty_holds_cin_records():
    cfg = config.load()
    lib = need(config.BUILD / "lib" / "calef_sky130hd_tt.lib", "merge")
    rows = cin.read(need(config.BUILD / "data" / "cin.csv", "cin"))
    tol = cfg["cin"]["record_tolerance_pct"]
    # cells merged from their committed files (CI) have no bench record in this build
    here = {r["cell"] for r in rows}
    assert set(cfg["ci"]["cells"]) <= here
    cells = {c: config.full_name(cfg, c) for c in cfg["cells"]["built"] if c in here}
    got = checks.record_check(lib, rows, cells, tol)
    assert {(c, p) for c, p, *_ in got} == {(r["cell"], r["pin"]) for r in rows if r["cell"] in cells}
    for cell, pin, attr, have, record, _ in got:
        # the one lookup the benches use answers with the pin's own record
        used = cin.lookup(rows, cell, pin)[attr]
        assert used == pytest.approx(record, rel=1e-12)
        assert abs(have - used) <= tol / 100 * used, (cell, pin, attr, have, used)


def test_build_holds_cin_records():
    need(config.BUILD / "lib" / "calef_sky130hd_tt.lib", "merge")
    need(config.BUILD / "data" / "fanout.csv", "fanout")
    lines, errors, count = checks.check_cin()
    assert errors == []
    assert count > 0 and all(" within " in line for line in lines if "(largest" in line)


# cin.read and lookup

def test_read_keeps_values(tmp_path):
    path = write_csv(tmp_path / "cin.csv", ROWS[:2])
    assert [r["value"] for r in cin.read(path)] == [0.002360, 0.002355]


@pytest.mark.parametrize("value", ["abc", "", "nan", "inf"])
def test_read_garbled_value_fails(tmp_path, value):
    path = write_csv(tmp_path / "cin.csv", [row("inv_2", "A", "rise", "", value, 0.0047)])
    with pytest.raises(cin.CinError, match=re.escape(str(path))):
        cin.read(path)


def test_read_short_row_fails(tmp_path):
    path = write_csv(tmp_path / "cin.csv", ROWS[:1])
    with open(path, "a") as f:
        f.write("inv_2,A,fall\n")
    with pytest.raises(cin.CinError, match=re.escape(str(path))):
        cin.read(path)


@pytest.mark.parametrize("value", [0.0, -0.0, -1e-7])
def test_read_zero_or_negative_fails(tmp_path, value):
    path = write_csv(tmp_path / "cin.csv", [row("inv_2", "A", "rise", "", value, 0.0047)])
    with pytest.raises(cin.CinError, match=re.escape(str(path)) + ": capacitance value .*not positive"):
        cin.read(path)


def test_read_just_positive_passes(tmp_path):
    path = write_csv(tmp_path / "cin.csv", [row("inv_2", "A", "rise", "", 1e-7, 0.0047)])
    assert cin.read(path)[0]["value"] == 1e-7


def test_read_header_without_rest_value_fails(tmp_path):
    fields = [f for f in cin.FIELDS if f != "rest_value"]
    rows = [{k: v for k, v in r.items() if k in fields} for r in ROWS[:2]]
    path = write_csv(tmp_path / "cin.csv", rows, fields)
    with pytest.raises(cin.CinError, match=re.escape(str(path)) + ": header .*run the cin stage"):
        cin.read(path)


@pytest.mark.parametrize("rest", [0.0, -0.0, -1e-7])
def test_read_zero_or_negative_rest_value_fails(tmp_path, rest):
    path = write_csv(tmp_path / "cin.csv", [row("inv_2", "A", "rise", "", 0.0047, rest)])
    with pytest.raises(cin.CinError, match=re.escape(str(path)) + ": capacitance rest_value .*not positive"):
        cin.read(path)


@pytest.mark.parametrize("rest", ["abc", "", "nan", "inf"])
def test_read_garbled_rest_value_fails(tmp_path, rest):
    path = write_csv(tmp_path / "cin.csv", [row("inv_2", "A", "rise", "", 0.0047, rest)])
    with pytest.raises(cin.CinError, match=re.escape(str(path))):
        cin.read(path)


def test_read_just_positive_rest_value_passes(tmp_path):
    path = write_csv(tmp_path / "cin.csv", [row("inv_2", "A", "rise", "", 0.0047, 1e-7)])
    got = cin.read(path)[0]
    assert (got["value"], got["rest_value"]) == (0.0047, 1e-7)


def test_read_missing_file_fails(tmp_path):
    with pytest.raises(cin.CinError, match="cin.csv: not found"):
        cin.read(tmp_path / "cin.csv")


@pytest.mark.parametrize("order", [1, -1])
def test_lookup_takes_largest_state(order):
    rows = [row("nand2_4", "A", "rise", "B", 0.009403), row("nand2_4", "A", "rise", "C", 0.009491),
            row("nand2_4", "A", "fall", "B", 0.009337), row("nand2_4", "A", "fall", "C", 0.009303)]
    rows = rows[::order]
    got = cin.lookup(rows, "nand2_4", "A")
    assert got["rise_capacitance"] == 0.009491
    assert got["fall_capacitance"] == 0.009337
    assert got["capacitance"] == pytest.approx((0.009491 + 0.009337) / 2, rel=1e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_lookup_keeps_to_its_pin(order):
    got = cin.lookup(ROWS[::order], "a22oi_1", "A1")
    assert got == pytest.approx(A1, rel=1e-12)
    assert cin.lookup(ROWS[::order], "a22oi_1", "A2") == pytest.approx(A2, rel=1e-12)


def test_lookup_without_both_edges_fails():
    rows = [r for r in ROWS if not (r["pin"] == "A1" and r["input_edge"] == "fall")]
    with pytest.raises(cin.CinError, match="a22oi_1.A1"):
        cin.lookup(rows, "a22oi_1", "A1")


# the deck's two charges

SLEW = 0.122474e-9
# (lower, upper) slew thresholds (%) of each input edge, derate, and the 0-to-VDD ramp (ns) at SLEW
SKY130 = ({"rise": (20.0, 80.0), "fall": (20.0, 80.0)}, 1.0, {"rise": 0.20412333, "fall": 0.20412333})
ASYMMETRIC = ({"rise": (30.0, 70.0), "fall": (10.0, 90.0)}, 0.5, {"rise": 0.1530925, "fall": 0.07654625})


def inv2_deck(in_edge, slews, edges=SKY130[0], derate=1.0):
    """The Cin deck of inv_2 A on the extracted netlist, with the kit header's slew thresholds
    and derate replaced by those given."""
    cfg = config.load()
    hdr = common.header_si(kit.load(need(config.BUILD / "kit" / "tt.json", "kit"))["header"])
    need(netlists.path("extracted", "inv_2"), "extract")
    hdr["thresholds"] = dict(hdr["thresholds"], slew_derate_from_library=derate)
    for edge, (lower, upper) in edges.items():
        hdr["thresholds"][f"slew_lower_threshold_pct_{edge}"] = lower
        hdr["thresholds"][f"slew_upper_threshold_pct_{edge}"] = upper
    state = {"when": "", "sense": logic.NEGATIVE, "state": {}}
    points = [spice.Point({"slew": s}, 2e-9, 1e-12) for s in slews]
    return cin.deck(cfg, config.corner(cfg, "tt"), hdr, "inv_2", "A", "Y", state, in_edge, "extracted", points)


@pytest.mark.parametrize("header", [SKY130, ASYMMETRIC], ids=["sky130", "asymmetric"])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_deck_takes_the_charge_to_the_end_of_the_ramp(edge, header):
    edges, derate, ramp_ns = header
    text = inv2_deck(edge, [SLEW], edges, derate)
    # e.g. 0.122474 ns x 1.0 x 100 / (80 - 20) = 0.20412333 ns after the quiet time
    lower, upper = edges[edge]
    assert SLEW * 1e9 * derate * 100 / (upper - lower) == pytest.approx(ramp_ns[edge], rel=1e-7)
    end = (config.load()["sim"]["ramp_start_ns"] + ramp_ns[edge]) * 1e-9
    charge = re.findall(r"^\.measure tran charge integ i\(vin\) from=0 to=(\S+)$", text, re.M)
    assert len(charge) == 1 and float(charge[0]) == pytest.approx(end, rel=1e-5)
    assert re.findall(r"^\.measure tran charge_rest\b.*$", text, re.M) == [".measure tran charge_rest integ i(vin)"]


@pytest.mark.parametrize("count", [0, 2])
def test_deck_of_other_than_one_slew_fails(count):
    with pytest.raises(cin.CinError, match=rf"^inv_2\.A rise: a Cin deck runs one slew, {count} given"):
        inv2_deck("rise", [SLEW * (k + 1) for k in range(count)])


# the second method holds the loads' charge to rest_value

SECOND = {"cell": "a22oi_1", "pin": "A1", "fanout": 4, "bound_pct": 0.5}
# value, the Liberty's Cin, 10 % below the charge from rest to rest
SECOND_ROWS = [dict(r, value=round(0.9 * r["rest_value"], 9)) for r in ROWS]


def kept(figure):
    """A1's `figure` in its kept side state of fanout_rows, by input edge."""
    return {r["input_edge"]: r[figure] for r in SECOND_ROWS if (r["pin"], r["state"]) == ("A1", "A2&!B1&!B2")}


def charge_csv(path, charges):
    """fanout.csv of the case with the loads' charge of A1 (extracted) over n and VDD as given."""
    rows = fanout_rows(records())
    for r in rows:
        edge = r["figure"].removeprefix("cin_charge_")
        if (r["pin"], r["kind"]) == ("A1", "extracted") and edge in charges:
            r["value"] = f"{charges[edge]:.9g}"
    return write_csv(path, rows, fanout.FIELDS)


def test_second_method_charge_equal_to_rest_value_passes(tmp_path):
    path = charge_csv(tmp_path / "fanout.csv", kept("rest_value"))
    values = checks.second_method(path, SECOND_ROWS, SECOND, "case")
    checks.judge_second_method(path, SECOND, values)
    assert [(v[0], v[2], v[3]) for v in values] == [("rise", kept("rest_value")["rise"], 0.0),
                                                    ("fall", kept("rest_value")["fall"], 0.0)]


def test_second_method_charge_equal_to_value_fails(tmp_path):
    path = charge_csv(tmp_path / "fanout.csv", kept("value"))
    values = checks.second_method(path, SECOND_ROWS, SECOND, "case")
    with pytest.raises(checks.CheckError, match=re.escape(str(path)) + ".*off its bench record by more than 0.5 %"):
        checks.judge_second_method(path, SECOND, values)


# a hand calculation: Cin of inv_2 against Cox x W x L

EPS_OX = 3.9 * 8.854e-12  # F/m


def toxe(models, subckt):
    """The one toxe (m) of every bin of a model subcircuit."""
    text = models.read_text()
    start = text.index(f".subckt  {subckt} ")
    block = text[start:text.index(".ends", start)]
    values = {float(v) for v in re.findall(r"\btoxe\s*=\s*([0-9.eE+-]+)", block)}
    assert len(values) == 1, f"{models}: {subckt} has toxe {sorted(values)}"
    return values.pop()


def gates(netlist, pin):
    """(model, W um, L um) of each device whose gate is `pin` (ngspice scale 1e-6)."""
    out = []
    for line in netlist.read_text().splitlines():
        w = line.split()
        if w[:1] and w[0][0] in "Xx" and w[2] == pin:
            p = dict(kv.split("=") for kv in w[6:])
            out.append((w[5], float(p["w"]), float(p["l"])))
    return out


def test_inv2_cin_against_gate_area():
    cfg = config.load()
    netlist = need(config.BUILD / "extracted" / "inv_2.spice", "extract")
    rows = cin.read(need(config.BUILD / "data" / "cin.csv", "cin"))
    try:
        models = Path(config.expand(cfg["kit"]["models"])) / "continuous" / "models_fet.spice"
    except config.ConfigError as e:
        pytest.fail(str(e), pytrace=False)
    need(models, "kit")
    devices = gates(netlist, "A")
    assert sorted(m for m, _, _ in devices) == ["sky130_fd_pr__nfet_01v8"] * 2 + ["sky130_fd_pr__pfet_01v8_hvt"] * 2
    # toxe read from the sky130A models (libs.tech/combined/continuous/models_fet.spice), one
    # value in all bins of each: nfet_01v8 4.148e-9 m, pfet_01v8_hvt 4.23e-9 m, so
    # Cox = 8.325 and 8.163 fF/um^2. Gate areas: nfet 2 x 0.65 x 0.15 = 0.195 um^2 (1.623 fF),
    # pfet 2 x 1.00 x 0.15 = 0.300 um^2 (2.449 fF): estimate 4.072 fF.
    estimate = sum(EPS_OX / toxe(models, m) * w * l * 1e-12 for m, w, l in devices)
    assert estimate == pytest.approx(4.072e-15, rel=1e-3)
    measured = cin.lookup(rows, "inv_2", "A")["capacitance"] * 1e-12  # pF -> F, the cin run
    ratio = measured / estimate
    # Expected ratio, from the models' own figures for these bins and the extracted netlist:
    # - channel: over a rail-to-rail edge the gate charge moves by less than Cox W L VDD (below
    #   threshold only depletion charge moves; the nfet's dlc of 9.9 nm shortens its charge
    #   length by 13 %): about 0.70 to 0.85 of the estimate;
    # - overlap: cgso = cgdo = 0.245 fF/um (nfet), 0.059 fF/um (pfet); the drain side sees Y
    #   swing the other way, so it counts twice (Miller): 3 x (0.245 x 1.3 + 0.059 x 2.0) =
    #   1.31 fF, +0.32; fringe (cf) is below 0.01 fF a device;
    # - wiring on A in the extracted netlist: 0.50 fF, 0.59 fF with the A-Y card counted
    #   twice, +0.14.
    # So 1.15 to 1.3; the cin run gives 4.701 fF, 1.154. The bounds 0.8 and 1.6 leave room for
    # bias dependence not integrated here, and still catch a factor of 2 either way (2.31,
    # 0.58) or a bench that lost one device type's charge (the nfets' share alone would give
    # about 0.46, the pfets' about 0.69).
    assert 0.8 <= ratio <= 1.6, f"Cin of inv_2 A {measured * 1e15:.3f} fF, Cox W L " \
                                f"{estimate * 1e15:.3f} fF, ratio {ratio:.3f}"


def test_record_is_the_extracted_kind_only():
    # cin.csv also holds the plain and devices benches; the Liberty is characterised on the
    # extracted netlist, so another kind's larger Cin must not enter the record
    other = [dict(r, kind="plain", value=2 * r["value"]) for r in ROWS]
    assert checks.record_check(CASE, ROWS + other, CELLS, TOL) == checks.record_check(CASE, ROWS, CELLS, TOL)


# the kit grid's first and middle slews

GRID = [0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5]
ARC = "sky130_fd_sc_hd__inv_2: cell_rise of A -> Y"


def kit_cell(index="absent", tables=None):
    """A kit JSON cell of inv_2 whose first arc's cell_rise has this index_1."""
    rise = {} if index == "absent" else {"index_1": index}
    arc = {"pin": "Y", "related_pin": "A", "tables": {"cell_rise": rise} if tables is None else tables}
    return {"name": "sky130_fd_sc_hd__inv_2", "timing": [arc]}


@pytest.mark.parametrize("index", [GRID, GRID[::-1]])
def test_first_slew_is_the_least_of_the_index(index):
    assert cin.first_slew(kit_cell(index)) == 0.01
    assert cin.middle_slew(kit_cell(index)) == 0.122474
    assert cin.slew_index(kit_cell(index)) == GRID


@pytest.mark.parametrize("index, reason", [
    ("absent", "index_1 None is not a list of two or more slews"),
    ([0.01], "index_1 [0.01] is not a list of two or more slews"),
    ([0.01, "0.05", 1.5], "holds a slew that is not a positive number"),
    ([0.01, None, 1.5], "holds a slew that is not a positive number"),
    ([0.01, float("nan"), 1.5], "holds a slew that is not a positive number"),
    ([0.0, 0.05, 1.5], "holds a slew that is not a positive number"),
    ([-0.01, 0.05, 1.5], "holds a slew that is not a positive number"),
])
@pytest.mark.parametrize("pick", [cin.first_slew, cin.middle_slew])
def test_a_bad_slew_index_names_the_cell_and_the_table(pick, index, reason):
    with pytest.raises(cin.CinError, match=rf"^{re.escape(ARC)}: .*{re.escape(reason)}"):
        pick(kit_cell(index))


def test_an_arc_without_cell_rise_names_the_table():
    with pytest.raises(cin.CinError, match=rf"^{re.escape(ARC)}: index_1 None"):
        cin.first_slew(kit_cell(tables={"cell_fall": {"index_1": GRID}}))


def test_a_cell_without_timing_is_named():
    with pytest.raises(cin.CinError, match=r"^sky130_fd_sc_hd__inv_2: no timing group with a cell_rise table"):
        cin.first_slew({"name": "sky130_fd_sc_hd__inv_2", "timing": []})
