"""The fits on lines written by hand, the bad inputs they refuse, the miss rule at its limit, the
worst-error pick in both orders, one hand calculation a figure from the build's fan-out runs, and
the pending rows against the fits."""
import csv
import re
import shutil

import pytest

from calef import checks, cli, config, logic, pending
from calef.benches import fanout
from calef.fit import logical_effort as le
from calef.fit import run
from conftest import need

FANOUTS = list(range(1, 9))
PENDING = config.ROOT / "signoff" / "pending"
COMMITTED = config.ROOT / "reports" / "fit.csv"


def curve(n, slope, intercept, bend=0.0):
    return slope * n + intercept + bend * n * n


def rows(cell, pin, state="", kinds=("extracted",), slope=0.02, intercept=0.015, bend=0.0005,
         sense=logic.NEGATIVE):
    """fanout.csv rows whose delays lie on a slightly bent line, rise slower than fall."""
    out = []
    for kind in kinds:
        for n in FANOUTS:
            t = {"tplh": 1.2 * curve(n, slope, intercept, bend), "tphl": 0.8 * curve(n, slope, intercept, bend)}
            t["tavg"] = (t["tplh"] + t["tphl"]) / 2
            for f in fanout.FIGURES:
                out.append(dict(cell=cell, pin=pin, timing_sense=sense, state=state, kind=kind, fanout=n, figure=f,
                                value=f"{t.get(f, 0.001 * n):.9g}", unit=fanout.unit(f)))
    return out


def table_of(tmp_path, *groups):
    path = tmp_path / "fanout.csv"
    with open(path, "w", newline="") as f:
        w = csv.DictWriter(f, fieldnames=fanout.FIELDS)
        w.writeheader()
        for g in groups:
            w.writerows(g)
    return fanout.read(path, FANOUTS)


# lines by hand

def test_two_point_through_fo1_and_fo4():
    line = le.two_point({1: 1.0, 2: 9.0, 4: 2.5, 8: 9.0}, "case")
    assert line.slope == pytest.approx(0.5, abs=1e-9) and line.intercept == pytest.approx(0.5, abs=1e-9)
    assert le.inverter(line, "case") == pytest.approx((0.5, 1.0), abs=1e-9)
    assert le.effort(line, 0.25) == pytest.approx((2.0, 2.0), abs=1e-9)


def test_least_squares_on_three_points():
    # h mean 7/3, t mean 2: slope = 3 / (14/3) = 9/14, intercept = 2 - 9/14 * 7/3 = 1/2
    line = le.least_squares({1: 1.0, 2: 2.0, 4: 3.0}, "case", fanouts=(1, 2, 4))
    assert line.slope == pytest.approx(9 / 14, abs=1e-9)
    assert line.intercept == pytest.approx(0.5, abs=1e-9)
    assert le.errors(line, {3: 2.0}, [3], "case")[3] == pytest.approx(100 * (27 / 14 + 0.5 - 2) / 2, abs=1e-9)


def test_line_needs_two_distinct_fanouts():
    with pytest.raises(le.FitError, match=r"inv_2.A rise \(extracted\): a line needs two distinct fan-outs, given FO4, FO4"):
        le.least_squares({4: 1.0}, "inv_2.A rise (extracted)", fanouts=(4, 4))


@pytest.mark.parametrize("bad", [0.0, -0.01])
def test_non_positive_delay_fails(bad):
    delays = {1: 0.03, 2: bad, 4: 0.08, 8: 0.15}
    with pytest.raises(le.FitError, match=r"nor3_1.B fall \(plain\): delay at FO2 is .* a positive delay"):
        le.least_squares(delays, "nor3_1.B fall (plain)")
    delays[4], delays[2] = bad, 0.05
    with pytest.raises(le.FitError, match=r"nor3_1.B fall \(plain\): delay at FO4"):
        le.two_point(delays, "nor3_1.B fall (plain)")


def test_missing_fanout_fails():
    with pytest.raises(le.FitError, match=r"a22oi_1.A1 average \(extracted\): no delay at FO4"):
        le.two_point({1: 0.03, 2: 0.05, 8: 0.1}, "a22oi_1.A1 average (extracted)")
    with pytest.raises(le.FitError, match="no delay at FO8"):
        le.least_squares({1: 0.03, 2: 0.05, 4: 0.08}, "case")


def test_falling_line_gives_no_tau():
    with pytest.raises(le.FitError, match="tau is not positive"):
        le.inverter(le.Line(-0.001, 0.03), "inv_2.A rise (extracted)")


def test_table_fit_names_cell_pin_and_fanout(tmp_path):
    bad = rows("nor3_1", "A", "!B&!C")
    for r in bad:
        if r["fanout"] == 3 and r["figure"] == "tphl":
            r["value"] = "0"
    table = table_of(tmp_path, rows("inv_2", "A"), bad)
    with pytest.raises(le.FitError, match=r"nor3_1.A fall \(extracted\): delay at FO3 is 0.0 ns"):
        run.fit_table(config.load(), table, ["nor3_1"])


def test_inverter_missing_fails(tmp_path):
    table = table_of(tmp_path, rows("nor3_1", "A", "!B&!C"))
    with pytest.raises(run.FitTableError, match=r"fanout.csv: no rows of the inverter inv_2.A"):
        run.fit_table(config.load(), table, ["nor3_1"])


# the table of fits

def test_fits_take_the_inverter_tau_of_their_edge_kind_and_method(tmp_path):
    table = table_of(tmp_path, rows("inv_2", "A"), rows("inv_2", "A", kinds=("plain",), slope=0.017),
                     rows("nor3_1", "A", "!B&!C", kinds=("extracted",), slope=0.05, intercept=0.04))
    fits, skipped = run.fit_table(config.load(), table, ["inv_2", "nor3_1"])
    taus = {(f.kind, f.edge, f.method): f.tau for f in fits if f.cell == "inv_2"}
    assert len(taus) == 2 * 3 * 2 and len(set(taus.values())) == len(taus)
    for f in fits:
        assert f.tau == taus[(f.kind, f.edge, f.method)]
        assert sorted(f.errors) == le.held_out(f.method, FANOUTS)
    assert le.held_out("two-point", FANOUTS) == [2, 3, 5, 6, 7, 8]
    assert le.held_out("least-squares", FANOUTS) == [3, 5, 6, 7]
    assert skipped == []
    # rise is 1.5 times fall on the inverter and on nor3_1, so g of rise equals g of fall
    g = {(f.edge, f.method): f.g for f in fits if f.cell == "nor3_1"}
    assert g[("rise", "two-point")] == pytest.approx(g[("fall", "two-point")], rel=1e-6)


def test_binate_pin_and_ci_scope(tmp_path):
    cfg = config.load()
    table = table_of(tmp_path, rows("inv_2", "A", kinds=("extracted", "plain", "devices")),
                     rows("mux2i_1", "S", "A0&!A1", kinds=("extracted", "plain"), sense=logic.POSITIVE),
                     rows("mux2i_1", "S", "!A0&A1", kinds=("extracted",)),
                     rows("mux2i_1", "A0", "A1&!S"))
    fits, skipped = run.fit_table(cfg, table, ["inv_2", "mux2i_1"])
    assert {f.pin for f in fits if f.cell == "mux2i_1"} == {"A0", "S{A0&!A1}", "S{!A0&A1}"}
    assert "fit:mux2i_1.S{A0&!A1}.rise.two-point" in {f"fit:{f.name}" for f in fits}
    inputs = {"inv_2": ["A"], "mux2i_1": ["A0", "A1", "S"]}
    missing = run.not_run(cfg, table, ["inv_2", "mux2i_1"], inputs.get)
    assert "nor3_1: not in the scope" in missing and "inv_2: not in the scope" not in missing
    assert "mux2i_1.A1: no fan-out runs" in missing
    assert "mux2i_1.S{A0&!A1}: not run on devices" in missing
    assert "mux2i_1.S{!A0&A1}: not run on plain, devices" in missing
    assert "mux2i_1.A0: not run on plain, devices" in missing


def test_kind_without_inverter_is_not_fitted(tmp_path):
    table = table_of(tmp_path, rows("inv_2", "A"), rows("nor3_1", "A", "!B&!C", kinds=("extracted", "plain")))
    fits, skipped = run.fit_table(config.load(), table, ["nor3_1"])
    assert skipped == ["nor3_1.A (plain): the inverter did not run on plain"]
    assert {f.kind for f in fits if f.cell == "nor3_1"} == {"extracted"}


# the miss rule and the worst error

def fit(cell="nor3_1", pin="A", errors=None, kind="extracted", method="two-point"):
    return le.Fit(cell, pin, logic.NEGATIVE, "", kind, "rise", method, 0.02, 1.5, 1.0, errors or {7: 0.0})


@pytest.mark.parametrize("error,missed", [(5.0001, True), (-5.0001, True), (4.9999, False), (-4.9999, False),
                                          (5.0, False)])
def test_miss_rule_at_fo7(error, missed):
    got = le.misses([fit(errors={7: error, 8: 40.0})], 7, 5.0)
    assert bool(got) == missed


def test_miss_rule_judges_fo7_of_extracted_only():
    assert le.misses([fit(errors={6: 9.0, 7: 1.0, 8: 9.0}), fit(errors={7: 9.0}, kind="plain")], 7, 5.0) == []
    with pytest.raises(le.FitError, match="no held-out error at FO7"):
        le.misses([fit(errors={6: 9.0})], 7, 5.0)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_per_cell_in_both_orders(order):
    fits = [fit("nor3_1", "A", {3: 2.0, 7: -3.5}), fit("nor3_1", "B", {3: 3.0, 7: 1.0}),
            fit("a22oi_1", "A1", {5: 0.5, 8: 0.7}), fit("a22oi_1", "A2", {5: -0.6, 8: 0.1})][::order]
    worst = le.worst_per_cell(fits)
    assert (worst["nor3_1"][0].pin, worst["nor3_1"][1], worst["nor3_1"][2]) == ("A", 7, -3.5)
    assert (worst["a22oi_1"][0].pin, worst["a22oi_1"][1], worst["a22oi_1"][2]) == ("A1", 8, 0.7)


# the fit table file

def test_fit_table_round_trip_and_bad_files(tmp_path):
    cfg = config.load()
    table = table_of(tmp_path, rows("inv_2", "A"), rows("nor3_1", "A", "!B&!C"))
    fits, _ = run.fit_table(cfg, table, ["inv_2", "nor3_1"])
    path = run.write(tmp_path / "fit.csv", fits, FANOUTS, first_line="written by a test")
    back = run.read(path, FANOUTS)
    assert [f.name for f in back] == [f.name for f in fits]
    for a, b in zip(back, fits):
        assert (a.tau, a.g, a.p) == pytest.approx((b.tau, b.g, b.p), rel=1e-5)
        assert a.errors == pytest.approx(b.errors, abs=1e-4)
    lines = path.read_text().splitlines()
    assert ",two-point," in lines[2] and ",1," in lines[3]
    for bad in (lines[:2] + [lines[2].replace(",two-point,", ",three-point,")] + lines[3:],
                lines[:3] + [lines[3].replace(",1,", ",1x,", 1)] + lines[4:],
                lines[:3] + [lines[3] + ",7"] + lines[4:],
                lines[:1] + [lines[1].replace(",error_fo8_pct", "")] + lines[2:]):
        path.write_text("\n".join(bad) + "\n")
        with pytest.raises(run.FitTableError, match=re.escape(str(path))):
            run.read(path, FANOUTS)
    with pytest.raises(run.FitTableError, match="not found"):
        run.read(tmp_path / "none.csv", FANOUTS)


# the inverter fit check on a build of its own

def check_build(tmp_path, factor):
    cfg = config.load()
    build = tmp_path / "build"
    (build / "data").mkdir(parents=True)
    table = table_of(build / "data", rows("inv_2", "A"))
    fits, _ = run.fit_table(cfg, table, ["inv_2"])
    fits[0].tau *= factor
    run.write(build / "data" / "fit.csv", fits, FANOUTS)
    return checks.check_fit(build)


def test_inverter_fit_check_at_its_limit(tmp_path):
    lines, errors, count = check_build(tmp_path / "in", 1.0009)
    assert errors == [] and len(lines) == count == 6
    lines, errors, _ = check_build(tmp_path / "past", 1.0011)
    assert len(errors) == 1 and "inv_2.A rise (extracted) two-point is off its runs by equations 30 and 31" in errors[0]


def test_inverter_fit_check_fails_on_missing_input(tmp_path):
    lines, errors, count = checks.check_fit(tmp_path)
    assert lines == [] and count == 0 and "fit.csv: not found" in errors[0]
    assert checks.verdict("inverter fit check", lines, errors, count, "fits", tmp_path) == 1
    # nothing checked is no pass
    assert checks.verdict("inverter fit check", [], [], 0, "fits", tmp_path) == 1
    assert checks.verdict("inverter fit check", ["a line"], [], 1, "fits", tmp_path) == 0


# hand calculations on the build's own runs

def fanout_rows():
    path = need(config.BUILD / "data" / "fanout.csv", "fanout")
    with open(path, newline="") as f:
        return {(r["cell"], r["pin"], r["kind"], int(r["fanout"]), r["figure"]): float(r["value"])
                for r in csv.DictReader(f)}


def build_fits():
    cfg = config.load()
    table = fanout.read(need(config.BUILD / "data" / "fanout.csv", "fanout"), cfg["fanout"]["fanouts"])
    fits, _ = run.fit_table(cfg, table, [c for c in cfg["ci"]["cells"] if c in table.cells()])
    return {(f.cell, f.pin, f.kind, f.edge, f.method): f for f in fits}


def test_hand_tau_and_p_of_inv_2():
    # equations 30 and 31 of the fan-out paper on the FO1 and FO4 average delays
    t = fanout_rows()
    t1, t4 = t[("inv_2", "A", "extracted", 1, "tavg")], t[("inv_2", "A", "extracted", 4, "tavg")]
    tau = (t4 - t1) / 3
    p = t1 / tau - 1
    f = build_fits()[("inv_2", "A", "extracted", "average", "two-point")]
    assert f.tau == pytest.approx(tau, rel=1e-3) and f.p == pytest.approx(p, rel=1e-3)
    # rise and fall differ by far more than the tolerance, so a swapped edge would show
    rise = build_fits()[("inv_2", "A", "extracted", "rise", "two-point")]
    assert abs(rise.tau / f.tau - 1) > 0.05


def test_hand_g_p_and_error_of_a22oi_1_a1():
    t = fanout_rows()
    fits = build_fits()
    tau = fits[("inv_2", "A", "extracted", "fall", "two-point")].tau
    t1, t4, t7 = (t[("a22oi_1", "A1", "extracted", n, "tphl")] for n in (1, 4, 7))
    g = (t4 - t1) / (3 * tau)
    p = t1 / tau - g
    f = fits[("a22oi_1", "A1", "extracted", "fall", "two-point")]
    assert f.g == pytest.approx(g, rel=1e-3) and f.p == pytest.approx(p, rel=1e-3)
    assert f.errors[7] == pytest.approx(100 * (tau * (7 * g + p) - t7) / t7, abs=1e-3)


# the pending list and the committed table

def miss_rows():
    return {k: v for k, v in pending.read(PENDING).items() if k.startswith("fit:")}


def fresh_and_committed():
    """The build's fits for the cells fitted here, the committed full-job table for the others."""
    cfg = config.load()
    fresh = run.read(need(config.BUILD / "data" / "fit.csv", "fit"), cfg["fanout"]["fanouts"])
    committed = run.read(COMMITTED, cfg["fanout"]["fanouts"])
    here = {f.cell for f in fresh}
    return cfg, fresh, [f for f in committed if f.cell not in here], committed


def test_every_miss_stands_on_the_list_with_its_error():
    cfg, fresh, others, _ = fresh_and_committed()
    s = run.settings(cfg)
    misses = le.misses(fresh + others, s["miss_fanout"], s["miss_pct"])
    listed = miss_rows()
    assert sorted(f"fit:{f.name}" for f in misses) == sorted(listed)
    for f in misses:
        got = re.search(r"error at FO(\d+) ([+-]\d+\.\d) %", listed[f"fit:{f.name}"])
        assert got and int(got.group(1)) == s["miss_fanout"]
        assert float(got.group(2)) == round(f.errors[s["miss_fanout"]], 1), f.name


def test_committed_fits_agree_with_this_build():
    _, fresh, _, committed = fresh_and_committed()
    kept = {(f.cell, f.pin, f.kind, f.edge, f.method): f for f in committed}
    for f in fresh:
        key = (f.cell, f.pin, f.kind, f.edge, f.method)
        assert key in kept, f"{COMMITTED} lacks {key}: rerun the full job"
        c = kept[key]
        assert (f.tau, f.g, f.p) == pytest.approx((c.tau, c.g, c.p), rel=1e-5), key
        assert f.errors == pytest.approx(c.errors, abs=1e-4), key


def test_miss_limit_is_the_specification():
    s = run.settings(config.load())
    assert (s["miss_fanout"], s["miss_pct"]) == (7, 5.0)


def test_stage_in_ci_scope(tmp_path, capsys, monkeypatch):
    need(config.BUILD / "data" / "fanout.csv", "fanout")
    monkeypatch.setattr(config, "BUILD", tmp_path / "build")
    shutil.copytree(config.ROOT / "build" / "data", tmp_path / "build" / "data",
                    ignore=shutil.ignore_patterns("nldm"))
    shutil.copytree(config.ROOT / "build" / "kit", tmp_path / "build" / "kit")
    assert cli.main(["fit", "--cells", "ci"]) == 0
    err = capsys.readouterr().err
    cfg = config.load()
    for cell in cfg["cells"]["mission"]:
        if cell not in cfg["ci"]["cells"]:
            assert f"[fit] not fitted: {cell}: not in the scope" in err
    assert (tmp_path / "build" / "reports" / "fit.md").is_file()
    fits = run.read(tmp_path / "build" / "data" / "fit.csv", cfg["fanout"]["fanouts"])
    assert {f.cell for f in fits} == set(cfg["ci"]["cells"])
