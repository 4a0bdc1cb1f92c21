import re
from dataclasses import replace
from pathlib import Path

import pytest

from calef import config
from calef.benches import common
from calef.paths import bench, gates, sta, table

CASES = Path(__file__).parent / "cases" / "paths"
CHECKSUM = "0123456789abcdef" * 4
INV = bench.Bench("inv_2", "A", "Y", "negative_unate", (), (1, 2))
MUX = bench.Bench("mux2i_1", "S", "Y", "positive_unate", (("A0", 1), ("A1", 0)), (1,))

# hand-written logs in the layout of the report_checks listings of decks/path.tcl
INV_LOG = CASES / "path.log"
MUX_LOG = CASES / "path_mux2i_s.log"


def sample_row(b=INV, fanout=1, edge="rise", path_ns=0.0838, stop_s=1.25e-9):
    """A row of 80 ps on the ngspice path and 45 ps of it in the cell."""
    timed = sta.Timed(fanout, edge, 0.03618, 0.03125, path_ns, 0.05241)
    kit = sta.Timed(fanout, edge, 0.0352, 0.0309, 0.0851, 0.0519)
    return table.row(b, timed, kit, 80e-12, 45e-12, table.window_text(stop_s), 1e-9, CHECKSUM)


def test_paths_table_round_trip(tmp_path):
    rows = [sample_row(MUX, edge="fall"), sample_row(fanout=2, edge="fall"), sample_row()]
    path = table.write(tmp_path / "paths.csv", rows, first_line="paths of a test")
    got = table.read(path)
    assert [r.key for r in got] == sorted(table.parse(w).key for w in rows)
    for r in got:
        assert r == next(table.parse(w) for w in rows if table.parse(w).key == r.key)

    first = next(r for r in got if r.key == ("inv_2", "A", "negative_unate", "", 1, "rise"))
    assert first.sta_ps == pytest.approx(83.8, rel=1e-9)
    assert first.sta_cell_ps == pytest.approx(83.8 - 36.18, rel=1e-6)
    assert first.error_pct == pytest.approx((83.8 - 80) / 80 * 100, abs=1e-4)
    assert got[-1].state == "A0&!A1"


@pytest.mark.parametrize("error", [10.01, -10.01, 9.99, -9.99])
def test_errors_just_past_and_inside_10_pct_round_trip(tmp_path, error):
    path = table.write(tmp_path / "paths.csv", [sample_row(path_ns=0.08 * (1 + error / 100))])
    (got,) = table.read(path)
    assert got.error_pct == error
    assert got.sta_ps == pytest.approx(80 * (1 + error / 100), rel=1e-9)


def broken(tmp_path, last):
    """A table whose last line is `last`, a row dict or a raw line; returns its path and line."""
    path = tmp_path / "paths.csv"
    common.write_table(path, table.FIELDS, [sample_row(), sample_row(edge="fall")] +
                       ([last] if isinstance(last, dict) else []), first_line="paths of a test")
    if isinstance(last, str):
        path.write_text(path.read_text() + last + "\n")
    return path, len(path.read_text().splitlines())


def changed(**fields):
    return dict(sample_row(fanout=2, edge="fall"), **fields)


def line_of(row):
    return ",".join(row[k] for k in table.FIELDS)


@pytest.mark.parametrize("case, last, reason", [
    ("field missing", line_of(changed()).rsplit(",", 1)[0], "garbled line"),
    ("field extra", line_of(changed()) + ",1", "garbled line"),
    ("number", changed(sta_ps="83.8ps"), "garbled number"),
    ("ngspice path zero", changed(ngspice_ps="0"), "ngspice_ps not positive"),
    ("sta cell negative", changed(sta_cell_ps="-47.62"), "sta_cell_ps not positive"),
    ("kit path zero", changed(kit_ps="0"), "kit_ps not positive"),
    ("ngspice cell whole path", changed(ngspice_cell_ps="80"), "ngspice_cell_ps 80.0 is not a share of ngspice_ps"),
    ("sta cell past path", changed(sta_cell_ps="90"), "sta_cell_ps 90.0 is not a share of sta_ps"),
    ("edge", changed(edge="high"), "edge 'high'"),
    ("checksum short", changed(checksum=CHECKSUM[:63]), "not a SHA-256"),
    ("checksum not hex", changed(checksum=CHECKSUM[:63] + "g"), "not a SHA-256"),
    ("repeated", sample_row(), "a second row of the same bench and edge"),
])
def test_paths_table_bad_line_fails_naming_file_and_line(tmp_path, case, last, reason):
    path, n = broken(tmp_path, last)
    with pytest.raises(table.TableError, match=re.escape(reason)) as e:
        table.read(path)
    assert f"{path}: line {n}:" in str(e.value)


@pytest.mark.parametrize("field", ["error_pct", "cell_error_pct", "kit_error_pct"])
@pytest.mark.parametrize("shift", [0.01, -0.01])
def test_an_error_column_edited_by_a_hundredth_fails(tmp_path, field, shift):
    row = changed()
    path, n = broken(tmp_path, dict(row, **{field: f"{float(row[field]) + shift:.4f}"}))
    with pytest.raises(table.TableError, match=f"line {n}: {field} .* does not follow"):
        table.read(path)


def test_paths_table_missing_fails_naming_the_file(tmp_path):
    with pytest.raises(table.TableError, match=re.escape(f"{tmp_path / 'paths.csv'}: not found")):
        table.read(tmp_path / "paths.csv")


def test_paths_table_with_no_rows_fails(tmp_path):
    path = table.write(tmp_path / "paths.csv", [], first_line="paths of a test")
    with pytest.raises(table.TableError, match=re.escape(f"{path}: no rows")):
        table.read(path)


@pytest.mark.parametrize("stop_s", [1.25e-9, 2e-9, 1e-8 / 3, 0.7e-9, 12.345678901e-9])
def test_window_read_back_is_the_text_written(tmp_path, stop_s):
    path = table.write(tmp_path / "paths.csv", [sample_row(stop_s=stop_s)])
    (got,) = table.read(path)
    assert table.window_of(got) == table.window_text(stop_s)


def timed(b, log, text=None):
    return sta.figures(b, sta.parse(log.read_text() if text is None else text, log), log)


def test_path_log_gives_arrivals_and_slews_of_each_bench():
    got = timed(INV, INV_LOG)
    assert got == {(1, "rise"): sta.Timed(1, "rise", 0.03618, 0.03125, 0.0838, 0.05241),
                   (1, "fall"): sta.Timed(1, "fall", 0.04482, 0.04893, 0.07839, 0.02984),
                   (2, "rise"): sta.Timed(2, "rise", 0.04396, 0.04217, 0.1065, 0.07183),
                   (2, "fall"): sta.Timed(2, "fall", 0.05639, 0.06724, 0.10112, 0.04056)}
    assert got[(1, "rise")].cell == pytest.approx(0.04762, rel=1e-9)
    assert got[(2, "fall")].cell == pytest.approx(0.04473, rel=1e-9)


def test_path_log_with_a_warning_fails_naming_the_log():
    text = INV_LOG.read_text().replace("path: fo1 rise\n", "Warning: paths.v line 3, a9 is not a port.\n"
                                                           "path: fo1 rise\n")
    with pytest.raises(sta.StaError, match="OpenSTA said: Warning") as e:
        sta.parse(text, INV_LOG)
    assert str(INV_LOG) in str(e.value)


def test_path_log_missing_a_path_fails():
    text = INV_LOG.read_text().split("path: fo2 fall")[0]
    with pytest.raises(sta.StaError, match=re.escape(f"{INV_LOG}: no path from a fall at a2")):
        timed(INV, INV_LOG, text)


def test_path_log_with_a_wrong_edge_at_the_cell_output_fails():
    text = INV_LOG.read_text()
    assert text.count("^ dut1/Y") == 1
    with pytest.raises(sta.StaError, match=re.escape("a rise at a1 arrives at dut1/Y as v, a rise")):
        timed(INV, INV_LOG, text.replace("^ dut1/Y", "v dut1/Y"))


def test_path_log_missing_the_shaping_pin_fails():
    text = "".join(l for l in INV_LOG.read_text().splitlines(keepends=True) if " s2/Y " not in l)
    with pytest.raises(sta.StaError, match=re.escape(f"{INV_LOG}: the path from a rise at a2 does not reach s2/Y")):
        timed(INV, INV_LOG, text)


@pytest.mark.parametrize("arrival", ["0.036180", "0.030000"])
def test_path_log_with_the_output_not_after_the_input_fails(arrival):
    text = INV_LOG.read_text()
    line = "0.047620    0.083800 ^ dut1/Y"
    assert text.count(line) == 1
    with pytest.raises(sta.StaError, match=f"FO1 rise: arrivals 0.03618 at the cell's input and {float(arrival)} "):
        timed(INV, INV_LOG, text.replace(line, f"0.047620    {arrival} ^ dut1/Y"))


def test_positive_unate_path_log_rises_at_both_pins():
    got = timed(MUX, MUX_LOG)
    assert got == {(1, "rise"): sta.Timed(1, "rise", 0.09864, 0.05812, 0.20291, 0.05746),
                   (1, "fall"): sta.Timed(1, "fall", 0.11257, 0.04638, 0.23099, 0.04691)}


def test_positive_unate_path_log_read_as_negative_unate_fails():
    inverting = replace(MUX, sense="negative_unate")
    with pytest.raises(sta.StaError, match=re.escape("a rise at a1 arrives at s1/Y as ^, a fall (negative_unate)")):
        timed(inverting, MUX_LOG)


def judged(error, **where):
    return table.parse(dict(sample_row(**where), error_pct=f"{error}"))


def test_worst_path_in_either_order():
    small, large = judged(1.5), judged(2.5, edge="fall")
    for rows in ([small, large], [large, small]):
        got = gates.worst_path([("this build", rows)])
        assert (got.value, got.what) == (2.5, f"{gates.describe(large)} (this build)")


def test_worst_path_takes_a_negative_error_larger_in_size():
    positive, negative = judged(2.0), judged(-3.0, edge="fall")
    got = gates.worst_path([("this build", [positive]), ("committed", [negative])])
    assert (got.value, got.what) == (3.0, f"{gates.describe(negative)} (committed)")


def test_worst_path_tie_keeps_the_first_row():
    first, second = judged(-2.0), judged(2.0, edge="fall")
    assert gates.worst_path([("this build", [first, second])]).what == f"{gates.describe(first)} (this build)"
    assert gates.worst_path([("this build", [second]), ("committed", [first])]).what == \
        f"{gates.describe(second)} (this build)"


@pytest.mark.parametrize("tables", [[], [("this build", []), ("committed", [])]])
def test_worst_path_of_no_rows_fails(tables):
    with pytest.raises(gates.GateError, match="no path"):
        gates.worst_path(tables)


_INSTANCE = re.compile(r"^\s*(\S+) (\S+) \((\..*)\);$")


def instances(text):
    out = {}
    for line in text.splitlines():
        m = _INSTANCE.match(line)
        if m:
            out[m.group(2)] = (m.group(1), dict(re.findall(r"\.(\w+)\(([^)]*)\)", m.group(3))))
    return out


def test_path_verilog_of_fo1_and_fo3():
    b = bench.Bench("a22oi_1", "A2", "Y", "negative_unate", (("A1", 1), ("B1", 0), ("B2", 0)), (1, 3))
    text = bench.verilog(config.load(), b)
    got = instances(text)
    names = ["s1", "dut1", "l1_1", "m1_1", "s3", "e3_1", "f3_1", "e3_2", "f3_2", "dut3"]
    assert sorted(got) == sorted(names + [f"{x}3_{k}" for x in "lm" for k in (1, 2, 3)])
    assert text.splitlines()[:2] == ["module paths (a1, a3);", "  input a1, a3;"]

    # side pins per the state
    for cell, pins in got.values():
        assert cell == "sky130_fd_sc_hd__a22oi_1"
        assert (pins["A1"], pins["B1"], pins["B2"]) == ("1'b1", "1'b0", "1'b0")

    # the chain of FO3
    assert (got["s3"][1]["A2"], got["s3"][1]["Y"]) == ("a3", "d3")
    assert (got["dut3"][1]["A2"], got["dut3"][1]["Y"]) == ("d3", "y3")
    assert {got[f"e3_{k}"][1]["A2"] for k in (1, 2)} == {"d3"}
    assert {got[f"l3_{k}"][1]["A2"] for k in (1, 2, 3)} == {"y3"}
    assert (bench.shaping_pin(b, 3), bench.end_pin(b, 3)) == ("s3/Y", "dut3/Y")
