import os
import re
import shutil

import pytest

from calef import cli, config, mapping
from conftest import need

CASES = config.ROOT / "tests" / "cases"
LIB = config.BUILD / "lib" / "calef_sky130hd_tt.lib"
PREFIX = "sky130_fd_sc_hd__"
NOTICE = list(mapping.BUFFER_NOTICE)
INVERTER_NOTICE = ["ABC: Warnings: genlib library reader cannot detect the invertor gate.", NOTICE[1]]


@pytest.fixture
def library(tmp_path):
    """A copy of the built library of tt."""
    path = tmp_path / "lib" / "calef_sky130hd_tt.lib"
    path.parent.mkdir()
    shutil.copy(need(LIB), path)
    return path


def cell_span(text, cell):
    """Start and end of the cell group of `cell` in a Liberty text."""
    start = text.index(f'cell ("{PREFIX}{cell}")')
    depth, k = 0, text.index("{", start)
    while True:
        depth += {"{": 1, "}": -1}.get(text[k], 0)
        if depth == 0:
            return text.rindex("\n", 0, start) + 1, k + 2
        k += 1


def without_cell(text, cell):
    start, end = cell_span(text, cell)
    return text[:start] + text[end:]


def with_function(text, cell, function):
    start, end = cell_span(text, cell)
    group, count = re.subn(r'function : "[^"]*"', f'function : "{function}"', text[start:end])
    assert count == 1
    return text[:start] + group + text[end:]


def without_template_index(text):
    def strip(m):
        return re.sub(r"\n\s*index_[12] \([^)]*\);", "", m.group(0))
    text, count = re.subn(r"lu_table_template \([^)]*\) \{[^}]*\}", strip, text)
    assert count and "index_1" in text
    return text


def variant(library, name, change):
    path = library.with_name(name)
    path.write_text(change(library.read_text()))
    return path


# clean library

def test_clean_library_maps_onto_every_cell_and_proves(library):
    lines, path = mapping.run(config.load(), {"name": "tt"}, build=library.parent.parent)
    rows = path.read_text().splitlines()
    assert rows[1] == "cell,count,area_um2"
    counts = {r.split(",")[0]: int(r.split(",")[1]) for r in rows[2:]}
    assert list(counts) == config.load()["cells"]["mission"] + ["total"]
    assert min(counts.values()) > 0 and counts["total"] == sum(counts.values()) - counts["total"]
    assert lines[-1].startswith("proof: mapped.v proved equal to map_design.v over 7 inputs and 8 outputs")
    assert lines[-1].endswith(": proved")
    assert "mapped.v proved equal to map_design.v" in rows[0]


def test_buffer_notice_alone_is_reported_not_failed(library, tmp_path):
    mapped = mapping.map_design(library, mapping.DESIGN, tmp_path / "run")
    assert mapped.notices >= 1
    note = mapping.notice_line(mapped.notices)
    assert all(line.removeprefix("ABC: ") in note for line in NOTICE)
    assert note.endswith("the no-warning bar is not met")
    lines, path = mapping.run(config.load(), {"name": "tt"}, build=library.parent.parent)
    assert lines[0] == note
    assert path.read_text().splitlines()[0].endswith("so the no-warning bar is not met")


def test_the_notice_stands_in_pending_exactly_while_abc_prints_it(library, tmp_path):
    from calef import pending
    mapped = mapping.map_design(library, mapping.DESIGN, tmp_path / "run")
    rows = pending.read(config.ROOT / "signoff" / "pending")
    assert ("formats:abc-buffer-notice" in rows) == (mapped.notices > 0)


@pytest.mark.parametrize("lines, bad, notices", [
    (NOTICE, [], 1),
    (NOTICE + ["ABC: + map"] + NOTICE, [], 2),
    (INVERTER_NOTICE, INVERTER_NOTICE, 0),
    (NOTICE + INVERTER_NOTICE, INVERTER_NOTICE, 1),
    ([NOTICE[1]], [NOTICE[1]], 0),
    ([NOTICE[0]], [NOTICE[0]], 0),
    ([NOTICE[0] + " of cell x", NOTICE[1]], [NOTICE[0] + " of cell x", NOTICE[1]], 0),
    (["Warning: ABC: merged SCL conversion failed, falling back to liberty format"],
     ["Warning: ABC: merged SCL conversion failed, falling back to liberty format"], 0),
])
def test_only_the_exact_buffer_notice_is_let_through(lines, bad, notices):
    assert mapping.screen("\n".join(lines)) == (bad, notices)


# mapping failures

def test_templates_without_index_fail_with_abcs_message(library, tmp_path):
    bare = variant(library, "bare.lib", without_template_index)
    log = tmp_path / "run" / "map.log"
    with pytest.raises(mapping.MapError, match=re.escape(f"{log}: mapping map_design.v onto {bare} failed: ")
                       + ".*ABC failed"):
        mapping.map_design(bare, mapping.DESIGN, tmp_path / "run")


def test_library_without_inverter_fails_on_abcs_warning(library, tmp_path):
    bare = variant(library, "noinv.lib", lambda t: without_cell(t, "inv_2"))
    with pytest.raises(mapping.MapError, match="cannot detect the invertor gate"):
        mapping.map_design(bare, mapping.DESIGN, tmp_path / "run")


def test_library_changed_in_place_reaches_abc_afresh(library, tmp_path):
    mapping.map_design(library, mapping.DESIGN, tmp_path / "run")
    stamp = library.stat()
    library.write_text(without_cell(library.read_text(), "inv_2"))
    os.utime(library, ns=(stamp.st_atime_ns, stamp.st_mtime_ns))
    with pytest.raises(mapping.MapError, match="cannot detect the invertor gate"):
        mapping.map_design(library, mapping.DESIGN, tmp_path / "run")


def test_flop_is_left_unmapped_and_named(library, tmp_path):
    with pytest.raises(mapping.MapError, match=re.escape(
            f"{tmp_path / 'run' / 'mapped.v'}: cell types left unmapped, not in {library}: $_DFF_P_ (1)")):
        mapping.map_design(library, CASES / "map_flop.v", tmp_path / "run")


# proof failures

def test_nand_read_as_and_fails_the_proof(library, tmp_path):
    mapped = mapping.map_design(library, mapping.DESIGN, tmp_path / "run")
    assert mapped.counts[PREFIX + "nand2_4"] > 0
    wrong = variant(library, "and.lib", lambda t: with_function(t, "nand2_4", "(A&B)"))
    with pytest.raises(mapping.MapError, match=re.escape(
            f"mapped.v differs from map_design.v with the cells of {wrong}, with a=")):
        mapping.prove(wrong, mapping.DESIGN, mapped.netlist, tmp_path / "run")


def test_changed_source_fails_the_proof(library, tmp_path):
    mapped = mapping.map_design(library, mapping.DESIGN, tmp_path / "run")
    source = tmp_path / "src" / "map_design.v"
    source.parent.mkdir()
    source.write_text(mapping.DESIGN.read_text().replace("assign y6 = ~e;", "assign y6 = e;"))
    with pytest.raises(mapping.MapError, match=r"differs from map_design\.v .*: y6 source ([01]), mapped (?!\1)[01]$"):
        mapping.prove(library, source, mapped.netlist, tmp_path / "run")


# missing or garbled inputs

def test_missing_yosys_fails_naming_the_script(library, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(mapping.MapError, match=re.escape(f"{tmp_path / 'run' / 'map.ys'}: yosys not found on PATH")):
        mapping.map_design(library, mapping.DESIGN, tmp_path / "run")


def test_missing_library_fails_naming_the_file(tmp_path):
    with pytest.raises(mapping.MapError, match=re.escape(f"{tmp_path / 'nokit.lib'}: Liberty file not found")):
        mapping.map_design(tmp_path / "nokit.lib", mapping.DESIGN, tmp_path / "run")


@pytest.mark.parametrize("garble", [lambda t: t[:-40], lambda t: t.replace("{", "(", 3), lambda t: "no Liberty here\n"],
                         ids=["cut short", "braces", "no Liberty"])
def test_garbled_library_fails_naming_the_file(library, tmp_path, garble):
    bad = variant(library, "garbled.lib", garble)
    with pytest.raises(mapping.MapError, match=re.escape(f"onto {bad} failed: ") + ".*ERROR"):
        mapping.map_design(bad, mapping.DESIGN, tmp_path / "run")


def test_stage_map_prints_each_line_of_the_run(monkeypatch, capsys):
    monkeypatch.setattr(mapping, "run", lambda cfg, corner: (["first", "second"], "cells.csv"))
    cli.STAGES["map"](config.load(), {"name": "tt"}, None, None)
    assert capsys.readouterr().err.splitlines() == ["[map] first", "[map] second", "[map] cells.csv"]
