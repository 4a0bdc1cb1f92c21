"""The planted faults of tests/faults are applied to a copy of the project in a temporary folder,
never to the project itself. A copy holds calef, config and decks, links the build's inputs
(build/kit, build/data, build/extracted) read-only and writes its own build/lib.
"""
import json
import os
import re
import shutil
import subprocess
import sys
import tomllib

import pytest

from calef import checks, config
from calef.benches import cin
from conftest import need

FAULTS = config.ROOT / "tests" / "faults"
WRONG_PIN = FAULTS / "cin_wrong_pin.patch"
CELL = "a22oi_1"
NEIGHBOURS = {"A1": "A2", "A2": "A1", "B1": "B2", "B2": "B1"}


def copy_project(dest, extra=(), linked=("kit", "data", "extracted")):
    """The sources, and the `linked` folders of the build as read-only links."""
    for name in ("calef", "config", "decks", *extra):
        shutil.copytree(config.ROOT / name, dest / name, ignore=shutil.ignore_patterns("__pycache__"))
    (dest / "build").mkdir()
    for name in linked:
        (dest / "build" / name).symlink_to(config.BUILD / name)
    return dest


def apply(patch, root):
    done = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(patch)], cwd=root,
                          capture_output=True, text=True)
    assert done.returncode == 0, f"{patch} does not apply to {root}: {done.stdout}{done.stderr}"


def python(root, *args):
    """Run the copy's own calef: the copy comes first on the path, ahead of the editable install."""
    env = dict(os.environ, PYTHONPATH=str(root))
    return subprocess.run([sys.executable, *args], cwd=root, env=env, capture_output=True, text=True,
                          timeout=900)


def need_build():
    for path, stage in [(config.BUILD / "kit" / "tt.json", "kit"),
                        (config.BUILD / "extracted" / f"{CELL}.area", "extract"),
                        (config.BUILD / "data" / "cin.csv", "cin"),
                        (config.BUILD / "data" / "nldm" / f"{CELL}.csv", "nldm"),
                        (config.BUILD / "data" / "fanout.csv", "fanout")]:
        need(path, stage)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """A copy, clean or with the wrong-pin fault, with a22oi_1's Liberty and a merged library
    written by the copy's own code; each is made once."""
    made = {}

    def get(patched):
        if patched not in made:
            root = copy_project(tmp_path_factory.mktemp("faulty" if patched else "clean"))
            if patched:
                apply(WRONG_PIN, root)
            where = python(root, "-c", "import calef.benches.cin as c; print(c.__file__)")
            assert where.stdout.strip() == str(root / "calef" / "benches" / "cin.py"), where.stdout + where.stderr
            for stage in ("liberty", "merge"):
                done = python(root, "-m", "calef", stage, "--cells", CELL)
                assert done.returncode == 0, f"calef {stage} in {root}: {done.stderr}"
            made[patched] = root
        return made[patched]
    return get


def test_wrong_pin_patch_says_what_it_is():
    head = WRONG_PIN.read_text().split("\n")[:10]
    assert re.search("deliberate test bug", " ".join(head), re.I)
    touched = re.findall(r"^\+\+\+ b/(\S+)", WRONG_PIN.read_text(), re.M)
    assert touched == ["calef/benches/cin.py"]


def test_wrong_pin_patch_applies_to_a_copy(tmp_path):
    shutil.copytree(config.ROOT / "calef", tmp_path / "calef", ignore=shutil.ignore_patterns("__pycache__"))
    apply(WRONG_PIN, tmp_path)
    text = (tmp_path / "calef" / "benches" / "cin.py").read_text()
    lookup = text[text.index("def lookup("):]
    assert 'if cell == "a22oi_1":' in lookup
    assert (config.ROOT / "calef" / "benches" / "cin.py").read_text() != text


def test_record_check_passes_on_clean_copy(built):
    need_build()
    root = built(False)
    cfg = config.load()
    rows = cin.read(config.BUILD / "data" / "cin.csv")
    lib = root / "build" / "lib" / "cells" / f"{CELL}.lib"
    got = checks.record_check(lib, rows, {CELL: config.full_name(cfg, CELL)}, cfg["cin"]["record_tolerance_pct"])
    assert {pin for _, pin, *_ in got} == set(NEIGHBOURS)
    done = python(root, "-m", "calef.checks", "cin", "--cells", CELL)
    assert done.returncode == 0, done.stdout + done.stderr
    assert done.stdout.splitlines()[-1].startswith("cin record check: pass")
    assert "off its bench record" not in done.stdout


def test_record_check_catches_wrong_pin(built):
    need_build()
    root = built(True)
    cfg = config.load()
    full = config.full_name(cfg, CELL)
    rows = cin.read(config.BUILD / "data" / "cin.csv")
    lib = root / "build" / "lib" / "cells" / f"{CELL}.lib"
    with pytest.raises(checks.CheckError) as err:
        checks.record_check(lib, rows, {CELL: full}, cfg["cin"]["record_tolerance_pct"])
    message = str(err.value)
    assert message.startswith(f"{lib}: Cin off its bench record")
    for pin, neighbour in NEIGHBOURS.items():
        written = checks.own_record(rows, CELL, neighbour, "the neighbour")
        for attr in checks.ATTRIBUTES:
            assert f"{full} {pin} {attr} {written[attr]:.7g} pF against its record" in message

    done = python(root, "-m", "calef.checks", "cin", "--cells", CELL)
    assert done.returncode == 1, done.stdout + done.stderr
    assert "off its bench record" in done.stdout
    assert f"{full} A1 capacitance" in done.stdout and f"{full} B2 fall_capacitance" in done.stdout
    assert done.stdout.splitlines()[-1].startswith("cin record check: FAIL")


FO2_FOR_FO4 = FAULTS / "fo2_for_fo4.patch"


def test_fo2_patch_says_what_it_is():
    head = FO2_FOR_FO4.read_text().split("\n")[:10]
    assert re.search("deliberate test bug", " ".join(head), re.I)
    touched = re.findall(r"^\+\+\+ b/(\S+)", FO2_FOR_FO4.read_text(), re.M)
    assert touched == ["calef/fit/logical_effort.py"]


@pytest.fixture(scope="module")
def fitted(tmp_path_factory):
    """A copy, clean or with the FO2-for-FO4 fault, that has fitted the inverter from the
    build's fan-out runs into its own build/data."""
    made = {}

    def get(patched):
        if patched not in made:
            # the fit stage writes build/data/fit.csv, so data is a folder of the copy's own
            root = copy_project(tmp_path_factory.mktemp("fo2" if patched else "fo4"), ("tests",), ("kit",))
            shutil.copy(config.ROOT / "Makefile", root / "Makefile")
            (root / "build" / "data").mkdir()
            shutil.copy(need(config.BUILD / "data" / "fanout.csv", "fanout"), root / "build" / "data")
            if patched:
                apply(FO2_FOR_FO4, root)
            done = python(root, "-m", "calef", "fit", "--cells", "inv_2")
            assert done.returncode == 0, f"calef fit in {root}: {done.stderr}"
            made[patched] = root
        return made[patched]
    return get


def check_fit(root):
    env = dict(os.environ, PYTHONPATH=str(root))
    return subprocess.run(["make", "-s", "check-fit", f"PY={sys.executable}"], cwd=root, env=env,
                          capture_output=True, text=True, timeout=900)


def test_fit_checks_pass_on_clean_copy(fitted):
    done = check_fit(fitted(False))
    assert done.returncode == 0, done.stdout + done.stderr
    assert "inverter fit check: pass" in done.stdout


def test_fit_checks_catch_fo2_for_fo4(fitted):
    done = check_fit(fitted(True))
    assert done.returncode != 0, done.stdout + done.stderr
    assert "off its runs by equations 30 and 31" in done.stdout
    assert "two-point solve" in done.stdout and "failed" in done.stdout
    # the least-squares fits do not use the two-point solve and still pass
    assert re.search(r"inv_2.A average \(extracted\) least-squares: .*: within", done.stdout)


PART_FAULTS = {"elmore_factor": "calef/wires/elmore.py", "dropped_node_cap": "calef/wires/mna.py",
               "lap_at_stage_pin": "calef/rings/lap.py", "path_edges_swapped": "calef/paths/run.py",
               "view_keeps_default": "calef/liberty/view.py"}


@pytest.mark.parametrize("name", sorted(PART_FAULTS))
def test_part_fault_patch_says_what_it_is(name):
    text = (FAULTS / f"{name}.patch").read_text()
    assert re.search("deliberate test bug", " ".join(text.split("\n")[:10]), re.I)
    assert re.findall(r"^\+\+\+ b/(\S+)", text, re.M) == [PART_FAULTS[name]]


def planted(tmp_path, name):
    """The wires package of a copy with the fault applied, imported under its own name."""
    shutil.copytree(config.ROOT / "calef", tmp_path / "calef", ignore=shutil.ignore_patterns("__pycache__"))
    apply(FAULTS / f"{name}.patch", tmp_path)
    probe = ("import json, sys; from calef.wires import elmore, mna; "
             "net = mna.ladder_network(893.0, 84.76e-15, 20, 1500.0, 5e-15); "
             "bare = mna.ladder_network(893.0, 84.76e-15, 20, 0.0, 0.0); "
             "print(json.dumps([elmore.delay(893.0, 84.76e-15), mna.t50(net, 2000), mna.t50(bare, 2000)]))")
    done = python(tmp_path, "-c", probe)
    assert done.returncode == 0, done.stderr
    return json.loads(done.stdout)


def clean_figures():
    from calef.wires import elmore, mna
    net = mna.ladder_network(893.0, 84.76e-15, 20, 1500.0, 5e-15)
    bare = mna.ladder_network(893.0, 84.76e-15, 20, 0.0, 0.0)
    return [elmore.delay(893.0, 84.76e-15), mna.t50(net, 2000), mna.t50(bare, 2000)]


def test_elmore_factor_fault_moves_the_estimate_past_its_bound(tmp_path):
    fault, clean = planted(tmp_path, "elmore_factor"), clean_figures()
    assert fault[0] / clean[0] == pytest.approx(0.69 / 0.38)
    assert fault[1:] == pytest.approx(clean[1:], rel=1e-12)


def test_dropped_node_cap_fault_moves_the_solver_past_its_bound(tmp_path):
    from calef.wires import gates
    fault, clean = planted(tmp_path, "dropped_node_cap"), clean_figures()
    assert fault[0] == clean[0]
    # the loaded network and the bare wire each leave the solver's allowance
    for k in (1, 2):
        assert gates.solver_ratio(fault[k] * 1e12, clean[k] * 1e12) > 1


# each wire fault on the build's networks: the committed check still holds, the figure moves

WIRE_PROBE = """
import dataclasses, json, sys
from pathlib import Path
from calef import config
from calef.wires import elmore, gates, geometry, linear, table
build = Path(sys.argv[1])
cfg = config.load()
count = gates.judged(cfg, config.corner(cfg, "tt"), build, Path(sys.argv[2]))[1]
drawn = geometry.read(build / "data" / "wire_rc.csv")

def again(r):
    wire = None if r.metal == table.NO_WIRE else drawn[geometry.Geometry(*r.wire)]
    if r.method == table.ELMORE:
        return dataclasses.replace(r, t50_ps=elmore.delay(wire.r_ohm, wire.c_f) * 1e12)
    if r.method == table.SOLVER:
        net = linear.Network(r.cell, r.pin, r.state, r.edge, wire, r.source, r.source_ohm, r.load_ff * 1e-15)
        return dataclasses.replace(r, t50_ps=linear.solve(cfg, net) * 1e12)
    return r

rows = [again(r) for r in table.read(build / "data" / "wires.csv")]
print(json.dumps({"networks": count, "solver_worst_ratio": gates.solver_gate(rows).value,
                  "elmore_worst_error_pct": gates.elmore_gate(rows).value}))
"""


def wire_bounds():
    with open(config.ROOT / "signoff" / "calef.wires.toml", "rb") as f:
        return {s["figure"].split(".")[1]: s["max"] for s in tomllib.load(f)["spec"]}


def wire_probe(root):
    """The build's solver and Elmore rows made again by the copy at root, against the build's
    ngspice rows, once its own gates bench has held the committed table to its rendering."""
    from calef.wires import gates
    committed = gates.COMMITTED if gates.COMMITTED.is_file() else need(config.BUILD / "data" / "wires.csv", "wires")
    done = python(root, "-c", WIRE_PROBE, str(config.BUILD), str(committed))
    assert done.returncode == 0, done.stderr
    return json.loads(done.stdout)


@pytest.fixture(scope="module")
def clean_wires():
    return wire_probe(config.ROOT)


@pytest.mark.parametrize("name, moved", [("elmore_factor", "elmore_worst_error_pct"),
                                         ("dropped_node_cap", "solver_worst_ratio")])
def test_wire_fault_moves_its_figure_on_the_build(tmp_path, clean_wires, name, moved):
    root = copy_project(tmp_path, linked=())
    apply(FAULTS / f"{name}.patch", root)
    fault = wire_probe(root)
    bounds = wire_bounds()
    # the fault leaves every rendered network as it was, so the committed check does not stop it
    assert fault["networks"] == clean_wires["networks"] > 0
    for figure in ("solver_worst_ratio", "elmore_worst_error_pct"):
        assert clean_wires[figure] <= bounds[figure], (figure, clean_wires)
        assert (fault[figure] > bounds[figure]) == (figure == moved), (figure, fault)


def test_lap_at_stage_pin_fault_shortens_the_lap_past_the_ring_bound(tmp_path):
    """The committed three-stage lap log read by a copy with the fault: its period falls to one
    stage's, a third of the lap, far past the ring lap bound."""
    from calef.rings import lap
    log = config.ROOT / "tests" / "cases" / "rings" / "lap.log"
    shutil.copytree(config.ROOT / "calef", tmp_path / "calef", ignore=shutil.ignore_patterns("__pycache__"))
    apply(FAULTS / "lap_at_stage_pin.patch", tmp_path)
    probe = ("import sys; from pathlib import Path; from calef.rings import lap; "
             "log = Path(sys.argv[1]); passes, paths = lap.parse(log.read_text(), log, 'x2/A', 'xend/A'); "
             "print(lap.figures(passes, paths, 'x2/A', 'xend/A', 1.0, 5, log).period)")
    done = python(tmp_path, "-c", probe, str(log))
    assert done.returncode == 0, done.stderr
    passes, paths = lap.parse(log.read_text(), log, "x2/A", "xend/A")
    clean = lap.figures(passes, paths, "x2/A", "xend/A", 1.0, 5, log).period
    assert float(done.stdout) / clean == pytest.approx(1 / 3, rel=1e-6)
    with open(config.ROOT / "signoff" / "calef.rings.toml", "rb") as f:
        bound = tomllib.load(f)["spec"][0]["max"]
    assert abs(float(done.stdout) / clean - 1) * 100 > bound


def test_view_keeps_default_fault_times_a_fast_state_ring_past_the_ring_bound(tmp_path):
    """The copy's state view of a22oi_1 A2 with B1 = B2 = 0, timed on this build's CI ring of
    that state: the lap on the view moves from within the ring bound to past it."""
    from calef import kit
    from calef.rings import netlist, render, run, spef, table
    from calef.wires import geometry
    cfg = config.load()
    corner = config.corner(cfg, "tt")
    source = need(render.project_liberty(cfg, corner, config.BUILD), "merge")
    shutil.copytree(config.ROOT / "calef", tmp_path / "calef", ignore=shutil.ignore_patterns("__pycache__"))
    apply(FAULTS / "view_keeps_default.patch", tmp_path)
    probe = ("import sys; from calef.liberty import merge, view; "
             "print(view.text(merge.read(sys.argv[1]), sys.argv[2], 'A2', 'A1&!B1&!B2', sys.argv[1]), end='')")
    done = python(tmp_path, "-c", probe, str(source), config.full_name(cfg, CELL))
    assert done.returncode == 0, done.stderr
    faulty = tmp_path / "view.lib"
    faulty.write_text(done.stdout)
    assert 'when : "A1&!B1&!B2"' not in faulty.read_text()

    wires = netlist.wires_of(cfg, geometry.read(need(config.BUILD / "data" / "wire_rc.csv", "wires")))
    ring = netlist.Ring(CELL, "A2", "Y", (("A1", 1), ("B1", 0), ("B2", 0)), 5, 1, "close", wires["close"])
    [row] = [r for r in table.read(need(config.BUILD / "data" / "rings.csv", "rings")) if r.key == ring.key]
    folder = tmp_path / "lap"
    folder.mkdir()
    (folder / "lap.v").write_text(netlist.verilog(cfg, ring))
    (folder / "lap.spef").write_text(spef.text(cfg, ring))
    data = kit.load(config.BUILD / "kit" / "tt.json")
    lap = run.timed(cfg, ring, faulty, folder, render.first_slew(data, CELL), "fault")
    error = table.error_pct(lap.period * render.header(data)["time_s"] / 1e-12, row.ngspice_period_ps)
    with open(config.ROOT / "signoff" / "calef.rings.toml", "rb") as f:
        bound = tomllib.load(f)["spec"][0]["max"]
    assert abs(row.view_error_pct) <= bound < abs(error)


def test_path_edges_swapped_fault_judges_each_path_against_the_other_edge(tmp_path):
    """A copy with the fault reads ngspice's fall path for a rise; on this build's paths the worst
    error then lies far past the timed paths bound."""
    from calef.benches import fanout
    from calef.paths import run, table
    path = config.BUILD / "data" / "fanout.csv"
    shutil.copytree(config.ROOT / "calef", tmp_path / "calef", ignore=shutil.ignore_patterns("__pycache__"))
    apply(FAULTS / "path_edges_swapped.patch", tmp_path)
    probe = ("import sys; from calef.benches import fanout; from calef.paths import bench, run; "
             "fan = fanout.read(sys.argv[1]); b = bench.Bench('inv_2', 'A', 'Y', 'negative_unate', (), (4,)); "
             "print(*run.spice_figures(fan, b, 4, 'rise', 1.0))")
    done = python(tmp_path, "-c", probe, str(path))
    assert done.returncode == 0, done.stderr
    fan = fanout.read(path)
    fall = [fan.get("inv_2", "A", "extracted", 4, f) for f in ("path_fall", "tphl")]
    assert [float(v) for v in done.stdout.split()] == pytest.approx(fall, rel=1e-12)
    rows = {r.key: r for r in table.read(config.BUILD / "data" / "paths.csv")}
    swapped = [abs(r.sta_ps / rows[r.key[:5] + (run.common.other(r.edge),)].ngspice_ps - 1) * 100 for r in rows.values()]
    with open(config.ROOT / "signoff" / "calef.paths.toml", "rb") as f:
        bound = tomllib.load(f)["spec"][0]["max"]
    assert max(swapped) > bound >= max(abs(r.error_pct) for r in rows.values())
