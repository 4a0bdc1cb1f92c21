"""The written Liberty flags use outside its characterised range (review R3).

OpenSTA 3.1 runs decks/limits.tcl on tests/cases/limits_inv.v (one inv_2) with the project's
Liberty: an output load and an input transition 1 % past the pin's max_capacitance and
max_transition are reported by report_check_types as violators, and 1 % inside nothing is.
"""
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from calef import config, kit
from conftest import need

ROOT = Path(__file__).parent.parent
SCRIPT = ROOT / "decks" / "limits.tcl"
NETLIST = Path(__file__).parent / "cases" / "limits_inv.v"
SLEW, CAP = "max slew", "max capacitance"




@pytest.fixture(scope="module")
def lib():
    """The Liberty and inv_2's limits in it: max_transition of A, max_capacitance of Y."""
    path = need(config.BUILD / "lib" / "calef_sky130hd_tt.lib")
    if not shutil.which("sta"):
        pytest.fail("sta (OpenSTA) not found on PATH", pytrace=False)
    pins = inv2_pins(path)
    return path, float(pins["A"]["max_transition"]), float(pins["Y"]["max_capacitance"])


def inv2_pins(path):
    full = config.full_name(config.load(), "inv_2")
    cell = next(c for c in kit.read_liberty(path).get_groups("cell") if str(c.args[0]).strip('"') == full)
    return {str(p.args[0]).strip('"'): p for p in cell.get_groups("pin")}


def inputs(lib, slew, load):
    return {"CALEF_LIB": str(lib[0]), "CALEF_VERILOG": str(NETLIST), "CALEF_TOP": "limits_inv",
            "CALEF_LOAD": repr(load), "CALEF_SLEW": repr(slew)}


def sta(env):
    """Run decks/limits.tcl with exactly these CALEF_ variables set."""
    clean = {k: v for k, v in os.environ.items() if not k.startswith("CALEF_")}
    proc = subprocess.run(["sta", "-no_init", "-exit", str(SCRIPT)], cwd=ROOT, env=dict(clean, **env),
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    return proc.returncode, proc.stdout


def violators(lib, slew, load):
    """{(check, pin)} of report_check_types -violators at this input transition and load."""
    rc, out = sta(inputs(lib, slew, load))
    assert rc == 0 and "Error" not in out and "Warning" not in out, out
    found, check = set(), None
    for line in out.splitlines():
        if line.strip() in (SLEW, CAP):
            check = line.strip()
        elif line.rstrip().endswith("(VIOLATED)"):
            assert check, out
            found.add((check, line.split()[0]))
    return found


def test_both_inside_reports_nothing(lib):
    _, max_tr, max_cap = lib
    assert violators(lib, 0.99 * max_tr, 0.99 * max_cap) == set()


def test_transition_past_is_flagged_at_the_input(lib):
    _, max_tr, max_cap = lib
    assert violators(lib, 1.01 * max_tr, 0.99 * max_cap) == {(SLEW, "u1/A")}


def test_load_past_is_flagged_at_the_output(lib):
    _, max_tr, max_cap = lib
    got = violators(lib, 0.99 * max_tr, 1.01 * max_cap)
    # the case is the load; an output slew past a limit would follow from it, and is not asked
    assert got - {(SLEW, "u1/Y")} == {(CAP, "u1/Y")}


def test_both_past_are_both_flagged(lib):
    _, max_tr, max_cap = lib
    got = violators(lib, 1.01 * max_tr, 1.01 * max_cap)
    assert got - {(SLEW, "u1/Y")} == {(SLEW, "u1/A"), (CAP, "u1/Y")}


def test_limits_are_the_table_ends(lib):
    # what the cases lean on: max_transition of A is the last input_net_transition and
    # max_capacitance of Y the last total_output_net_capacitance that Y's tables share
    path, max_tr, max_cap = lib
    y = inv2_pins(path)["Y"]
    ends = [(float(str(t["index_1"][0]).strip('"').split(",")[-1]),
             float(str(t["index_2"][0]).strip('"').split(",")[-1]))
            for g in y.get_groups("timing") for t in g.groups]
    assert len(ends) == 4
    assert max_tr == min(e[0] for e in ends)
    assert max_cap == min(e[1] for e in ends)


@pytest.mark.parametrize("change, reason", [
    ({"CALEF_LOAD": None}, "CALEF_LOAD is not set"),
    ({"CALEF_LOAD": "abc"}, "'abc' is not a positive float"),
    ({"CALEF_LIB": "nokit.lib"}, "cannot read file nokit.lib"),
])
def test_missing_or_garbled_input_fails(lib, change, reason):
    env = inputs(lib, 0.99 * lib[1], 0.99 * lib[2])
    for k, v in change.items():
        if v is None:
            del env[k]
        else:
            env[k] = v
    rc, out = sta(env)
    assert reason in out
    assert rc != 0, out
