"""signoff/pending holds no accuracy gate, and every unbuilt mission cell stands there."""
import pytest

from calef import config, kit, netlists, pending
from calef.benches import nldm
from conftest import need

PENDING = config.ROOT / "signoff" / "pending"


def test_no_accuracy_gate_on_the_list():
    assert pending.accuracy_rows(pending.read(PENDING)) == []


def test_unbuilt_cells_listed_and_built_cells_not():
    cfg = config.load()
    rows = pending.read(PENDING)
    for corner in cfg["corner"]:
        for cell in cfg["cells"]["mission"]:
            key = pending.present_row(config.full_name(cfg, cell), corner["name"])
            assert (key in rows) == (cell not in cfg["cells"]["built"]), key


@pytest.mark.parametrize("key", ["calef:arcs", "calef:arcs:sky130_fd_sc_hd__inv_2/tt/delay/A-Y/fall",
                                 "calef:reference:tt/extracted", "calef:spec:paths", "gate:solver"])
def test_accuracy_keys_are_caught(key):
    assert pending.accuracy_rows({key: "x"}) == [key]


@pytest.mark.parametrize("key", ["calef:liberty:sky130_fd_sc_hd__nor3_1/tt/present", "part:wires",
                                 "calef:arcsx", "fault:elmore_factor"])
def test_other_keys_pass(key):
    assert pending.accuracy_rows({key: "x"}) == []


def test_garbled_and_missing_lists_fail(tmp_path):
    bad = tmp_path / "pending"
    bad.write_text("part:fit\n")
    with pytest.raises(pending.PendingError, match="pending:1"):
        pending.read(bad)
    bad.write_text("part:fit a\npart:fit b\n")
    with pytest.raises(pending.PendingError, match="twice"):
        pending.read(bad)
    with pytest.raises(pending.PendingError, match="not found"):
        pending.read(tmp_path / "none")


def test_no_bound_is_widened_in_the_signoff_configuration():
    # a second review, case 1: the project's configuration adds no wider bound and no limits
    text = (config.ROOT / "signoff" / "calef.toml").read_text()
    assert "wider" not in text and "[limits]" not in text
    assert 'include = "signoff/calef.limits.toml"' in text


def test_every_arc_left_out_stands_on_the_list():
    # an arc whose direct runs miss the arc bound is left out of the Liberty and listed by name;
    # cells outside the CI sample come from their committed files, so the library is read too
    cfg = config.load()
    rows = pending.read(PENDING)
    for cell in cfg["ci"]["cells"]:
        assert (config.BUILD / "data" / "nldm" / f"{cell}.misses").is_file(), f"{cell}: run the nldm stage"
    for path in sorted((config.BUILD / "data" / "nldm").glob("*.misses")):
        for line in path.read_text().splitlines():
            if line.strip() and not line.startswith("#"):
                assert f"arc:{line.split()[0]}" in rows, f"{path}: {line} is not in signoff/pending"
    lib = kit.read_liberty(need(config.BUILD / "lib" / "calef_sky130hd_tt.lib", "merge"))
    written = {}
    for cellg in lib.get_groups("cell"):
        for pin in cellg.get_groups("pin"):
            for tg in pin.get_groups("timing"):
                when = tg.get_attributes("when")
                written.setdefault(str(cellg.args[0]).strip('"'), set()).add(
                    (str(tg["related_pin"]).strip('"'), str(tg["timing_sense"]),
                     str(when[0]).strip('"') if when else None))
    data = kit.load(need(config.BUILD / "kit" / "tt.json", "kit"))
    spice = config.expand(cfg["kit"]["spice"])
    for cell in cfg["cells"]["built"]:
        full = config.full_name(cfg, cell)
        arcs, _ = nldm.arcs_of(cfg, data["cells"][cell], cell, netlists.ports(netlists.kit_subckt(spice, full)))
        for a in arcs:
            if (a.related, a.sense, a.when) not in written.get(full, set()):
                assert f"arc:{a.name}" in rows, f"{a.name} is missing from the library and from signoff/pending"
