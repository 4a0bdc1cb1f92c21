import re
from pathlib import Path

import numpy as np
import pytest

from calef import config, kit, netlists, spice
from calef.benches import common
from calef.rings import gates, lap, netlist, period, render, spef, table
from calef.wires import geometry
from conftest import need

CASES = Path(__file__).parent / "cases" / "rings"
CELL = "sky130_fd_sc_hd__a22oi_1"
WIRE = geometry.Wire(geometry.Geometry("metal1", 0.14, 200.0), 178.58, 16.9612e-15)
WHERE = "runs/rings/inv_2.A.none.n5.fo1.close/ngspice/deck.sp"

# synthetic ring nodes (V, s)
VDD, VTH = 1.8, 0.9
RAMP, STEP = 20e-12, 0.25e-12
T, HIGH, TPHL, TPLH = 412.5e-12, 187.5e-12, 37.5e-12, 45.25e-12
SKIP, COUNT = 3, 5
STARTUP = [1.5 * T, 1.2 * T, 0.9 * T]


def trapezoid(rises, falls, start):
    """A node at `start` volts that ramps through VTH at each rise and fall, RAMP wide."""
    corners = [(0.0, start)]
    for at, level in sorted([(t, VDD) for t in rises] + [(t, 0.0) for t in falls]):
        corners += [(at - RAMP / 2, VDD - level), (at + RAMP / 2, level)]
    return np.array([c[0] for c in corners]), np.array([c[1] for c in corners])


def crossings(times, volts, edge):
    """Where the sampled node passes VTH, by linear interpolation between the samples."""
    a, b = volts[:-1], volts[1:]
    hit = (a < VTH) & (b >= VTH) if edge == "rise" else (a > VTH) & (b <= VTH)
    i = np.nonzero(hit)[0]
    return list(times[i] + (VTH - a[i]) / (b[i] - a[i]) * (times[i + 1] - times[i]))


def measures(found, count=SKIP + COUNT + 1):
    """ngspice's `rise=k` / `fall=k` results: a crossing it did not find is None."""
    return [found[k] if k < len(found) else None for k in range(count)]


def ring_nodes(periods):
    """Crossing lists of stage 1's input and the next stage's input, inverted and delayed by
    TPHL and TPLH, for rise-to-rise periods `periods`."""
    rises = 100e-12 + np.concatenate(([0.0], np.cumsum(periods)))
    falls = rises[:-1] + HIGH
    stop = rises[-1] + T
    times = np.arange(0.0, stop, STEP)
    first = np.interp(times, *trapezoid(rises, falls, 0.0))
    second = np.interp(times, *trapezoid(falls + TPLH, rises + TPHL, VDD))
    return [measures(crossings(times, v, edge)) for v in (first, second) for edge in ("rise", "fall")]


def measure(lists, spread_pct=1.0):
    return period.measure(*lists, SKIP, COUNT, spread_pct, WHERE)


def test_period_and_stage_delays_of_a_known_waveform():
    got = measure(ring_nodes(STARTUP + [T] * (COUNT + 2)))
    assert got.period == pytest.approx(T, rel=1e-6)
    assert got.tphl == pytest.approx(TPHL, rel=1e-6)
    assert got.tplh == pytest.approx(TPLH, rel=1e-6)
    assert got.spread_pct == pytest.approx(0.0, abs=1e-6)


def test_a_ring_that_stops_early_fails_naming_the_deck():
    lists = ring_nodes(STARTUP + [T] * (COUNT - 1))
    assert sum(t is not None for t in lists[0]) == SKIP + COUNT
    with pytest.raises(period.PeriodError, match="stopped early") as e:
        measure(lists)
    assert WHERE in str(e.value)


@pytest.mark.parametrize("level", [0.4, 1.4])
def test_a_ring_that_never_crosses_did_not_oscillate(level):
    times = np.arange(0.0, 5e-9, STEP)
    flat = np.full_like(times, level)
    lists = [measures(crossings(times, flat, edge)) for _ in range(2) for edge in ("rise", "fall")]
    with pytest.raises(period.PeriodError, match="did not oscillate") as e:
        measure(lists)
    assert WHERE in str(e.value)


@pytest.mark.parametrize("spread, fails", [(1.01, True), (0.99, False)])
def test_period_spread_just_past_and_inside_the_limit(spread, fails):
    # one long period among COUNT: spread = d / (1 + d / COUNT) of the mean
    share = spread / 100
    long = share / (1 - share / COUNT)
    lists = ring_nodes(STARTUP + [T, T, T * (1 + long), T, T, T])
    if fails:
        with pytest.raises(period.PeriodError, match="more than 1 %") as e:
            measure(lists)
        assert WHERE in str(e.value)
    else:
        assert measure(lists).spread_pct == pytest.approx(spread, rel=1e-6)


def test_failed_measures_at_the_tail_are_cut():
    lists = ring_nodes(STARTUP + [T] * (COUNT + 2))
    full = measure(lists)
    tailed = measure([l + [None, None] for l in lists])
    assert tailed == full


def test_a_failed_measure_cuts_the_crossings_after_it():
    lists = ring_nodes(STARTUP + [T] * (COUNT + 2))
    rises = list(lists[0])
    rises[SKIP + 1] = None
    with pytest.raises(period.PeriodError, match="stopped early"):
        measure([rises] + lists[1:])


def d_net(text):
    lines = text.splitlines()
    caps = lines[lines.index("*CAP") + 1:lines.index("*RES")]
    res = lines[lines.index("*RES") + 1:lines.index("*END")]
    return (float(lines[0].split()[2]), [l.split() for l in caps], [l.split() for l in res])


def test_spef_ladder_holds_the_wire_r_and_c():
    receivers = ["x2:A2", "d1_1:A2", "d1_2:A2", "d1_3:A2"]
    total, caps, res = d_net(spef.net("n1", "x1:Y", receivers, WIRE, 20, CELL))
    ladder = [r for r in res if r[2] not in receivers[1:]]

    # hand sums: 16.9612 fF and 178.58 ohm
    assert total == pytest.approx(0.0169612, rel=1e-9)
    assert sum(float(c[2]) for c in caps) == pytest.approx(0.0169612, rel=1e-9)
    assert sum(float(r[3]) for r in ladder) == pytest.approx(178.58, rel=1e-9)

    # nodes and ends
    assert len(caps) == 21 and len({c[1] for c in caps}) == 21
    assert len({n for r in ladder for n in r[1:3]}) == 21
    assert (caps[0][1], caps[-1][1]) == ("x1:Y", "x2:A2")
    assert (ladder[0][1], ladder[-1][2]) == ("x1:Y", "x2:A2")
    assert [r[1] for r in ladder[1:]] == [r[2] for r in ladder[:-1]]


def test_spef_dummies_join_the_far_pin_with_no_resistance():
    receivers = ["x2:A2", "d1_1:A2", "d1_2:A2", "d1_3:A2"]
    _, _, res = d_net(spef.net("n1", "x1:Y", receivers, WIRE, 20, CELL))
    joins = [r[1:] for r in res if r[2] in receivers[1:]]
    assert joins == [["x2:A2", p, "0"] for p in receivers[1:]]


def test_spef_of_a_ring_with_no_wire_fails():
    ring = netlist.Ring("inv_2", "A", "Y", (), 5, 1, netlist.NO_WIRE, None)
    with pytest.raises(netlist.RingError, match="no wire"):
        spef.text(config.load(), ring)


def moving(*moves):
    """Passes of the slew loop whose transition moves by each percentage in turn."""
    out, rise, fall = [], 0.12, 0.06
    for m in moves:
        out.append(lap.Pass(rise, fall, rise * (1 + m / 100), fall * (1 - m / 200)))
        rise, fall = out[-1].out_rise, out[-1].out_fall
    return out


def test_slew_loop_settled_at_pass_2():
    assert lap.settled(moving(40, 6, 0.9), 1.0, 5, "lap.log") == 2


def test_slew_loop_inside_the_limit_at_the_last_pass():
    assert lap.settled(moving(40, 12, 5, 3, 2, 0.99), 1.0, 5, "lap.log") == 5


def test_slew_loop_just_past_the_limit_at_the_last_pass_fails():
    with pytest.raises(lap.LapError, match="lap.log: the input transition still moved 1.01 %"):
        lap.settled(moving(40, 12, 5, 3, 2, 1.01), 1.0, 5, "lap.log")


def test_slew_loop_that_needs_a_sixth_pass_fails():
    with pytest.raises(lap.LapError, match="at pass 5 of at most 5"):
        lap.settled(moving(40, 12, 5, 3, 2, 1.5, 0.2), 1.0, 5, "lap.log")


@pytest.mark.parametrize("field", range(4))
@pytest.mark.parametrize("value", [0.0, -0.05])
def test_slew_loop_non_positive_transition_fails(field, value):
    values = [0.1, 0.05, 0.1, 0.05]
    values[field] = value
    with pytest.raises(lap.LapError, match="lap.log: pass 0: a transition that is not positive"):
        lap.settled([lap.Pass(*values)], 1.0, 5, "lap.log")


def test_lap_log_gives_the_lap_delays():
    log = CASES / "lap.log"
    passes, paths = lap.parse(log.read_text(), log, "x2/A", "xend/A")
    got = lap.figures(passes, paths, "x2/A", "xend/A", 1.0, 5, log)
    assert got == lap.Lap(0.207697, 0.225389, 0.063335, 0.081027, 0.089940, 0.051302, 1)
    assert got.period == pytest.approx(3 * (0.061234 + 0.002101 + 0.078912 + 0.002115), rel=1e-9)


def test_lap_log_with_a_warning_fails_naming_the_log():
    log = CASES / "lap.log"
    text = log.read_text().replace("lap: rise\n", "Warning: lap.spef line 20, net n1 not found.\nlap: rise\n")
    with pytest.raises(lap.LapError, match="OpenSTA said: Warning") as e:
        lap.parse(text, log, "x2/A", "xend/A")
    assert str(log) in str(e.value)


def test_lap_log_missing_the_end_pin_fails():
    log = CASES / "lap.log"
    text = "".join(l for l in log.read_text().splitlines(keepends=True) if " xend/A " not in l)
    with pytest.raises(lap.LapError, match="does not reach xend/A") as e:
        lap.parse(text, log, "x2/A", "xend/A")
    assert str(log) in str(e.value)


def kit_data():
    return kit.load(need(config.BUILD / "kit" / "tt.json", "kit"))


def ring_of(data, cell, pin, state, stages=5, fanout=1):
    out, function = kit.output(data, cell)
    ring = netlist.Ring(cell, pin, out, tuple(state.items()), stages, fanout, "close", WIRE)
    return ring, function, kit.inputs(data, cell)


@pytest.mark.parametrize("stages", [1, 2, 4])
def test_ring_of_a_bad_stage_count_is_refused(stages):
    ring, function, inputs = ring_of(kit_data(), "a22oi_1", "A2", {"A1": 1, "B1": 0, "B2": 0}, stages)
    with pytest.raises(netlist.RingError, match=rf"a22oi_1\.A2 .*a ring of {stages} stages"):
        netlist.checked(ring, function, inputs)


def test_ring_of_three_stages_is_built():
    ring, function, inputs = ring_of(kit_data(), "a22oi_1", "A2", {"A1": 1, "B1": 0, "B2": 0}, 3)
    assert netlist.checked(ring, function, inputs) == ring


def test_ring_on_mux2i_s_that_does_not_invert_is_refused():
    ring, function, inputs = ring_of(kit_data(), "mux2i_1", "S", {"A0": 1, "A1": 0})
    with pytest.raises(netlist.RingError, match="positive_unate") as e:
        netlist.checked(ring, function, inputs)
    assert "mux2i_1.S" in str(e.value) and "pin S has no ring" in str(e.value)


def drawn_wires(cfg):
    return netlist.wires_of(cfg, geometry.read(need(config.BUILD / "data" / "wire_rc.csv", "wires")))


A22OI_STATES = ["A1&!B1&!B2", "A1&!B1&B2", "A1&B1&!B2"]


@pytest.mark.parametrize("slowest", A22OI_STATES)
def test_a22oi_rings_on_a2_in_its_three_inverting_states(slowest):
    cfg = config.load()
    rc = cfg["rings"]
    rings = netlist.rings_of(cfg, kit_data(), "a22oi_1", "A2", slowest, drawn_wires(cfg))
    assert {r.when for r in rings} == set(A22OI_STATES)
    slow = set(rc["slowest_stages"]) - set(rc["stages"])
    assert {r.when for r in rings if r.stages in slow} == {slowest}
    for when in A22OI_STATES:
        counts = {r.stages for r in rings if r.when == when}
        assert counts == set(rc["stages"]) | (slow if when == slowest else set())


_INSTANCE = re.compile(r"^\s*(\S+) (\S+) \((\..*)\);$")


def instances(text):
    out = {}
    for line in text.splitlines():
        m = _INSTANCE.match(line)
        if m:
            out[m.group(2)] = (m.group(1), dict(re.findall(r"\.(\w+)\(([^)]*)\)", m.group(3))))
    return out


@pytest.mark.parametrize("fanout", [1, 4])
def test_lap_verilog_stages_dummies_and_ties(fanout):
    ring = netlist.Ring("a22oi_1", "A2", "Y", (("A1", 1), ("B1", 0), ("B2", 1)), 5, fanout, "close", WIRE)
    got = instances(netlist.verilog(config.load(), ring))
    stages = [f"x{k}" for k in range(1, 6)] + ["xend"]
    dummies = [f"d{k}_{j}" for k in range(1, 6) for j in range(1, fanout)]
    assert sorted(got) == sorted(stages + dummies)

    for k, name in enumerate(stages, 1):
        assert got[name][1]["A2"] == ("in" if k == 1 else f"n{k - 1}")
    for k in range(1, 6):
        assert got[f"x{k}"][1]["Y"] == f"n{k}"
        for j in range(1, fanout):
            assert got[f"d{k}_{j}"][1]["A2"] == got[stages[k]][1]["A2"]

    # side pins per the state
    for cell, pins in got.values():
        assert cell == CELL
        assert (pins["A1"], pins["B1"], pins["B2"]) == ("1'b1", "1'b0", "1'b1")


def test_receivers_of_the_last_net_name_xend_first():
    ring = netlist.Ring("a22oi_1", "A2", "Y", (("A1", 1), ("B1", 0), ("B2", 1)), 5, 4, "close", WIRE)
    assert netlist.receivers(ring, 5) == ["xend:A2", "d5_1:A2", "d5_2:A2", "d5_3:A2"]
    assert netlist.receivers(ring, 2)[0] == "x3:A2"


def sample_row(cell="inv_2", stages=5, fanout=1, width="close", lap_ns=(0.2077, 0.2254), spice_ps=420.0,
               view_ns=(0.2051, 0.2229)):
    ring = netlist.Ring(cell, "A", "Y", (), stages, fanout, width, WIRE)
    sta = lap.Lap(lap_ns[0], lap_ns[1], 0.0633, 0.0810, 0.0899, 0.0513, 1)
    view = lap.Lap(view_ns[0], view_ns[1], 0.0631, 0.0806, 0.0889, 0.0508, 1)
    measured = period.Measured(spice_ps * 1e-12, 80e-12, 62e-12, 0.2)
    kit_lap = lap.Lap(0.21, 0.22, 0.064, 0.08, 0.09, 0.05, 1)
    return table.row(ring, sta, view, measured, kit_lap, 1e-9, "0123456789abcdef" * 4)


def test_rings_table_round_trip(tmp_path):
    rows = [sample_row(width="wide", spice_ps=431.0), sample_row(stages=11, fanout=4), sample_row()]
    path = table.write(tmp_path / "rings.csv", rows, first_line="rings of a test")
    got = table.read(path)
    assert len(got) == 3
    for r in got:
        written = next(w for w in rows if table.parse(w).key == r.key)
        assert r == table.parse(written)
    first = got[0]
    assert first.sta_period_ps == pytest.approx(433.1, rel=1e-6)
    assert first.error_pct == pytest.approx((433.1 - 420.0) / 420.0 * 100, abs=1e-4)
    # the view's lap of 205.1 + 222.9 ps against the same ngspice period
    assert first.view_period_ps == pytest.approx(428.0, rel=1e-6)
    assert first.view_freq_mhz == pytest.approx(1e6 / 428.0, rel=1e-6)
    assert first.view_error_pct == pytest.approx((428.0 - 420.0) / 420.0 * 100, abs=1e-4)


def broken(tmp_path, last):
    """A table whose last line is `last`, a row dict or a raw line; returns its path and line."""
    path = tmp_path / "rings.csv"
    common.write_table(path, table.FIELDS, [sample_row(), sample_row(width="wide")] +
                       ([last] if isinstance(last, dict) else []), first_line="rings of a test")
    if isinstance(last, str):
        path.write_text(path.read_text() + last + "\n")
    return path, len(path.read_text().splitlines())


def changed(**fields):
    return dict(sample_row(stages=7), **fields)


def line_of(row):
    return ",".join(row[k] for k in table.FIELDS)


@pytest.mark.parametrize("case, last, reason", [
    ("field missing", line_of(sample_row(stages=7)).rsplit(",", 1)[0], "garbled line"),
    ("number", changed(width_um="0.14um"), "garbled number"),
    ("repeated", sample_row(), "a second row of the same ring"),
    ("even stages", changed(stages="4"), "4 stages"),
    ("ngspice period zero", changed(ngspice_period_ps="0"), "ngspice_period_ps not positive"),
    ("sta period negative", changed(sta_period_ps="-431.2"), "sta_period_ps not positive"),
    ("view period zero", changed(view_period_ps="0"), "view_period_ps not positive"),
    ("view error missing", changed(view_error_pct=""), "garbled number"),
    ("checksum short", changed(checksum="0123456789abcdef" * 3 + "0123456789abcde"), "not a SHA-256"),
    ("checksum not hex", changed(checksum="0123456789abcdeg" * 4), "not a SHA-256"),
])
def test_rings_table_bad_line_fails_naming_file_and_line(tmp_path, case, last, reason):
    path, n = broken(tmp_path, last)
    with pytest.raises(table.TableError, match=re.escape(reason)) as e:
        table.read(path)
    assert f"{path}: line {n}:" in str(e.value)


@pytest.mark.parametrize("shift, fails", [(0.0011, True), (-0.0011, True), (0.0009, False)])
def test_an_error_column_edited_alone_fails(tmp_path, shift, fails):
    row = sample_row(stages=7)
    path, n = broken(tmp_path, dict(row, error_pct=f"{float(row['error_pct']) + shift:.4f}"))
    if not fails:
        assert len(table.read(path)) == 3
        return
    with pytest.raises(table.TableError, match=f"line {n}: error_pct .* does not follow"):
        table.read(path)


@pytest.mark.parametrize("field", ["view_error_pct", "kit_error_pct", "worst_stage_error_pct"])
def test_the_other_error_columns_follow_their_figures(tmp_path, field):
    row = sample_row(stages=7)
    path, n = broken(tmp_path, dict(row, **{field: f"{float(row[field]) + 0.5:.4f}"}))
    with pytest.raises(table.TableError, match=f"line {n}: {field} .* does not follow"):
        table.read(path)


@pytest.mark.parametrize("field", ["ngspice_freq_mhz", "view_freq_mhz"])
def test_a_frequency_not_one_over_its_period_fails(tmp_path, field):
    row = sample_row(stages=7)
    path, n = broken(tmp_path, dict(row, **{field: f"{float(row[field]) * 2:.7g}"}))
    with pytest.raises(table.TableError, match=f"line {n}: {field} .* is not 1 /"):
        table.read(path)


@pytest.mark.parametrize("lh, hl, worst", [(2.0, -3.0, -3.0), (-3.0, 2.0, -3.0), (3.0, -2.0, 3.0), (-2.0, 3.0, 3.0)])
def test_worst_stage_takes_the_larger_error_in_size(lh, hl, worst):
    got = table.worst_stage(100 * (1 + lh / 100), 50 * (1 + hl / 100), 100.0, 50.0)
    assert got == pytest.approx(worst, rel=1e-9)


def lap_row(error, view_error, **where):
    return table.parse(dict(sample_row(**where), error_pct=f"{error}", view_error_pct=f"{view_error}"))


def test_worst_lap_in_either_order():
    small = lap_row(1.5, 1.0)
    large = lap_row(-2.0, 0.5, width="wide")
    orders = [([("this build", [small, large])], "this build"), ([("this build", [large, small])], "this build"),
              ([("this build", [small]), ("committed", [large])], "committed"),
              ([("committed", [large]), ("this build", [small])], "committed")]
    for tables, label in orders:
        got = gates.worst_lap(tables)
        assert got.value == 2.0
        assert got.what == f"{gates.describe(large)} ({label})"


@pytest.mark.parametrize("swapped", [False, True])
def test_worst_lap_over_both_libraries(swapped):
    # the state view's lap is the worst in one row, the project Liberty's in the other
    by_view = lap_row(1.0, -3.5)
    by_project = lap_row(2.5, 0.5, width="wide")
    rows = [by_project, by_view][::-1 if swapped else 1]
    got = gates.worst_lap([("this build", rows)])
    assert got.value == 3.5
    assert got.what == f"{gates.describe(by_view, 'state view')} (this build)"
    assert "STA on the state view" in got.what and "(-3.50 %)" in got.what
    got = gates.worst_lap([("this build", [lap_row(1.0, -3.5), lap_row(4.0, 0.5, width="wide")][::-1 if swapped else 1])])
    assert got.value == 4.0 and "STA on the project Liberty" in got.what and "(+4.00 %)" in got.what


@pytest.mark.parametrize("project, view", [(2.0, -2.0), (-2.0, 2.0)])
def test_a_tie_between_the_laps_of_a_row_goes_to_the_project_liberty(project, view):
    got = gates.worst_lap([("this build", [lap_row(project, view)])])
    assert got.value == 2.0 and "STA on the project Liberty" in got.what


def test_ring_deck_names_every_stage_and_dummy():
    cfg = config.load()
    corner = config.corner(cfg, "tt")
    data = kit_data()
    need(netlists.path("extracted", "a22oi_1"), "extract")
    ring, _, _ = ring_of(data, "a22oi_1", "A2", {"A1": 1, "B1": 0, "B2": 0}, 5, 4)
    text = netlist.deck(cfg, corner, render.header(data), ring, spice.Point({}, 5e-9, 1e-12), config.BUILD)
    cards = {l.split()[0]: l.split()[1:-1] for l in text.splitlines() if l.startswith("x")}
    ports = netlists.ports(netlists.read("extracted", "a22oi_1"))
    pin = ports.index("A2")

    stages = [f"xs{k}" for k in range(5)]
    dummies = [f"xd{k}_{j}" for k in range(5) for j in range(1, 4)]
    assert sorted(cards) == sorted(stages + dummies)

    # .ic on every stage input
    ic = next(l for l in text.splitlines() if l.startswith(".ic "))
    levels = dict(re.findall(r"v\((\w+)\)=(\S+)", ic))
    assert {cards[s][pin] for s in stages} == set(levels) == {f"n{k}" for k in range(5)}
