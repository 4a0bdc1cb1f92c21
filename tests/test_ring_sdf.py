import re

import pytest

from calef import config, kit
from calef.liberty import writer
from calef.rings import lap, netlist, render, run, spef
from calef.wires import geometry
from conftest import need

STATES = [(("A1", 1), ("B1", 0), ("B2", 0)), (("A1", 1), ("B1", 0), ("B2", 1)), (("A1", 1), ("B1", 1), ("B2", 0))]


def ring_in(state):
    cfg = config.load()
    wires = netlist.wires_of(cfg, geometry.read(need(config.BUILD / "data" / "wire_rc.csv", "wires")))
    return cfg, netlist.Ring("a22oi_1", "A2", "Y", state, 3, 1, "close", wires["close"])


def lap_folder(cfg, ring, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "lap.v").write_text(netlist.verilog(cfg, ring))
    (folder / "lap.spef").write_text(spef.text(cfg, ring))
    return folder


def test_sdf_cond_of_a_when():
    assert writer.sdf_cond("A1&!B1&!B2") == "A1 == 1'b1 && B1 == 1'b0 && B2 == 1'b0"
    assert writer.sdf_cond("!A0&A1") == "A0 == 1'b0 && A1 == 1'b1"


def test_every_state_group_carries_its_sdf_cond_and_comes_before_the_default():
    data = kit.load(need(config.BUILD / "kit" / "tt.json", "kit"))
    lib = config.ROOT / "liberty" / "cells" / "a22oi_1.lib"
    facts = kit.cell_facts(kit.read_liberty(lib), "sky130_fd_sc_hd__a22oi_1", lib)
    text = lib.read_text()
    for when in re.findall(r'when : "([^"]+)";', text):
        assert f'sdf_cond : "{writer.sdf_cond(when)}";' in text
    for pin in kit.inputs(data, "a22oi_1"):
        order = [a["when"] for a in facts["timing"] if a["related_pin"] == pin]
        assert order[-1] is None and None not in order[:-1], (pin, order)


@pytest.mark.parametrize("state", STATES)
def test_the_lap_of_a_state_ring_reads_back_from_its_sdf(state, tmp_path):
    """The lap on the project Liberty, its SDF written and read by a fresh OpenSTA: the same period."""
    cfg, r = ring_in(state)
    folder = lap_folder(cfg, r, tmp_path)
    got = run.timed(cfg, r, need(render.project_liberty(cfg, config.corner(cfg, "tt"), config.BUILD)).resolve(),
                    folder, 0.122474, "calef")
    assert got.period > 0
    assert f"COND {writer.sdf_cond(r.when)}" in (folder / "calef" / "lap.sdf").read_text()


def test_without_sdf_cond_the_state_groups_read_back_as_one(tmp_path):
    """The same Liberty less its sdf_cond lines: write_sdf gives the state groups' IOPATHs no
    COND, each annotates every group and the last one written wins, so the lap of a state other
    than that one reads back from its SDF with another period."""
    cfg, r = ring_in(STATES[2])
    merged = need(render.project_liberty(cfg, config.corner(cfg, "tt"), config.BUILD))
    bare = tmp_path / "no_sdf_cond.lib"
    bare.write_text("".join(l for l in merged.read_text().splitlines(keepends=True) if "sdf_cond" not in l))
    with pytest.raises(lap.LapError, match="annotated by its SDF gives a period"):
        run.timed(cfg, r, bare, lap_folder(cfg, r, tmp_path / "lap"), 0.122474, "calef")
