"""A stage given a build folder must read every netlist from that folder: a sign-off fault runs
in a copied project with its own build. The stages run here on inv_2 in a tmp build holding a
copy of the kit data and a fresh extraction.
"""
import shutil
from pathlib import Path

import pytest

from calef import config, kit, netlists, spice
from calef.benches import cin, common, nldm
from conftest import need


class Stop(Exception):
    pass


@pytest.fixture
def build(tmp_path):
    cfg = config.load()
    build = tmp_path / "build"
    (build / "kit").mkdir(parents=True)
    shutil.copy(need(config.BUILD / "kit" / "tt.json", "kit"), build / "kit" / "tt.json")
    netlists.extract(cfg, "inv_2", build=build)
    return build


@pytest.fixture
def folders(monkeypatch):
    """The build folder of every netlist path asked for; None where a call left it out."""
    asked, real = [], netlists.path

    def path(kind, cell, build=None):
        asked.append(None if build is None else Path(build))
        return real(kind, cell, config.BUILD if build is None else build)
    monkeypatch.setattr(netlists, "path", path)
    return asked


def netlist_includes(cfg, corner, deck):
    """The `.include` lines of a deck other than the corner's model files."""
    header = spice.model_header(cfg, corner).splitlines()
    models = {line for line in header if line.startswith(".include")}
    return [line.split(None, 1)[1] for line in deck.read_text().splitlines()
            if line.startswith(".include") and line not in models]


def check_decks(cfg, corner, build, folder, count):
    decks = sorted(folder.rglob("*.sp"))
    assert len(decks) == count, decks
    for deck in decks:
        assert netlist_includes(cfg, corner, deck) == [str(build / "extracted" / "inv_2.spice")], deck
        assert str(config.BUILD) not in deck.read_text(), deck


def test_cin_reads_its_own_build(build, folders):
    cfg = config.load()
    corner = config.corner(cfg, "tt")
    cin.run(cfg, corner, ["inv_2"], workers=2, build=build, kind="extracted")
    check_decks(cfg, corner, build, build / "runs", 2)
    assert folders and set(folders) == {build}
    rows = cin.read(build / "data" / "cin.csv")
    assert sorted((r["cell"], r["pin"], r["input_edge"]) for r in rows) == \
        [("inv_2", "A", "fall"), ("inv_2", "A", "rise")]


def test_nldm_simulate_reads_its_own_build(build, folders):
    cfg = config.load()
    corner = config.corner(cfg, "tt")
    data = kit.load(build / "kit" / "tt.json")
    hdr = common.header_si(data["header"])
    ports = netlists.ports(netlists.read("extracted", "inv_2", build))
    arc = nldm.arcs_of(cfg, data["cells"]["inv_2"], "inv_2", ports)[0][0]
    folder = build / "runs" / "nldm_one"
    when = arc.states[0]["when"]
    nldm.simulate(cfg, corner, hdr, {(arc, when): [(0.1e-9, 5e-15)]}, folder, 1, "nldm", build)
    check_decks(cfg, corner, build, folder, 1)
    assert set(folders) == {build}
    assert arc.runs[(when, 0.1e-9, 5e-15)]["delay"] > 0


def test_nldm_run_passes_its_build_on(build, folders, monkeypatch):
    # stops at the first simulation: the reads before it and the folder handed on are the point
    handed = []

    def simulate(cfg, corner, hdr, requests, folder, workers, label, build=None):
        handed.append((Path(folder), build))
        raise Stop
    monkeypatch.setattr(nldm, "simulate", simulate)
    cfg = config.load()
    with pytest.raises(Stop):
        nldm.run(cfg, config.corner(cfg, "tt"), ["inv_2"], workers=1, build=build)
    assert handed == [(build / "runs" / "nldm" / "r0", build)]
    assert folders and set(folders) == {build}
