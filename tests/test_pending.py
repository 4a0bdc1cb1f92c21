import tomllib
from pathlib import Path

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
    assert "calef.limits.toml" in included(config.ROOT / "signoff" / "calef.toml")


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


# locked part files

SIGNOFF = config.ROOT / "signoff"
# each locked part file and the pending row that stands for it until calef.toml includes it
PARTS = {"calef.wires.toml": "part:wires", "calef.rings.toml": "part:rings", "calef.paths.toml": "part:timed-paths",
         "calef.ss.toml": "corner:ss", "calef.ff.toml": "corner:ff"}
SPEC_LIMITS = {"calef.wires.toml": {"solver": 1, "elmore": 5, "driver": 25},
               "calef.rings.toml": {"ring_laps": 10}, "calef.paths.toml": {"timed_paths": 10}}


def included(path):
    with open(path, "rb") as f:
        value = tomllib.load(f).get("include", [])
    return {Path(p).name for p in ([value] if isinstance(value, str) else value)}


def part_files(folder):
    return sorted(p.name for p in Path(folder).glob("calef.*.toml") if p.name not in ("calef.toml", "calef.limits.toml"))


def parts_not_standing(folder, rows):
    """Locked part files that calef.toml does not include and whose part row is not in `rows`."""
    taken = included(Path(folder) / "calef.toml")
    unknown = [name for name in part_files(folder) if name not in PARTS]
    if unknown:
        raise AssertionError(f"{folder}: locked part file(s) {', '.join(unknown)} name no part row")
    return [name for name in part_files(folder) if name not in taken and PARTS[name] not in rows]


def test_every_locked_part_file_is_included_or_stands_as_a_part():
    assert part_files(SIGNOFF) == sorted(PARTS), \
        "a locked part file is missing or unknown; copy the lock again (signoff lock compares it)"
    assert parts_not_standing(SIGNOFF, pending.read(PENDING)) == []


@pytest.mark.parametrize("name", sorted(PARTS))
def test_a_part_file_neither_included_nor_listed_is_caught(tmp_path, name):
    for p in part_files(SIGNOFF) + ["calef.toml"]:
        (tmp_path / p).write_text((SIGNOFF / p).read_text())
    rows = {k: v for k, v in pending.read(PENDING).items() if k != PARTS[name]}
    assert parts_not_standing(tmp_path, rows) == ([] if name in included(SIGNOFF / "calef.toml") else [name])
    taken = sorted(included(SIGNOFF / "calef.toml") | {name})
    (tmp_path / "calef.toml").write_text(f"include = {['signoff/' + p for p in taken]!r}\n".replace("'", '"'))
    assert parts_not_standing(tmp_path, rows) == []


def test_an_unknown_part_file_fails(tmp_path):
    (tmp_path / "calef.toml").write_text('include = "signoff/calef.limits.toml"\n')
    (tmp_path / "calef.noise.toml").write_text("")
    with pytest.raises(AssertionError, match="calef.noise.toml name no part row"):
        parts_not_standing(tmp_path, {})


@pytest.mark.parametrize("name", sorted(SPEC_LIMITS))
def test_spec_rows_keep_their_limits(name):
    with open(SIGNOFF / name, "rb") as f:
        rows = tomllib.load(f)["spec"]
    assert {r["name"]: r["max"] for r in rows} == SPEC_LIMITS[name]
    assert all("min" not in r for r in rows)
