"""calef.kit on tests/cases/small_header.lib and variants of it made here."""

import re
from pathlib import Path

import pytest

from calef import kit

SMALL = Path(__file__).parent / "cases" / "small_header.lib"
INV = "sky130_fd_sc_hd__inv_2"


def variant(tmp_path, name, value):
    """The small file with attribute `name` set to `value`, or removed if None."""
    line = re.compile(rf"^\s*{name}\s*:.*;\n", re.M)
    text, count = line.subn("" if value is None else f"    {name} : {value};\n",
                            SMALL.read_text())
    assert count == 1
    out = tmp_path / "variant.lib"
    out.write_text(text)
    return out


def header_error(path):
    with pytest.raises(kit.KitError) as err:
        kit.header(kit.read_liberty(path), path)
    return str(err.value)


@pytest.mark.parametrize("name, value", [
    ("input_threshold_pct_rise", "100.0001"),
    ("input_threshold_pct_fall", "0"),
    ("output_threshold_pct_rise", "-0.0001"),
    ("output_threshold_pct_fall", "100.0001"),
    ("slew_lower_threshold_pct_rise", "0"),
    ("slew_upper_threshold_pct_fall", "100.0001"),
    ("slew_lower_threshold_pct_fall", "80.0"),   # lower == upper
    ("slew_lower_threshold_pct_rise", "80.0001"),
    ("slew_derate_from_library", "1.0001"),
    ("slew_derate_from_library", "0"),
])
def test_past_limit(tmp_path, name, value):
    path = variant(tmp_path, name, value)
    message = header_error(path)
    assert str(path) in message and name in message


@pytest.mark.parametrize("name", ["nom_voltage", "slew_derate_from_library",
                                  "output_threshold_pct_fall", "time_unit"])
def test_missing_attribute(tmp_path, name):
    message = header_error(variant(tmp_path, name, None))
    assert f"{name}: missing" in message


@pytest.mark.parametrize("name", ["output_threshold_pct_rise", "nom_process"])
def test_garbled_value(tmp_path, name):
    message = header_error(variant(tmp_path, name, "abc"))
    assert name in message and "not a number" in message


def test_unknown_operating_conditions(tmp_path):
    path = variant(tmp_path, "default_operating_conditions", '"nokit_corner"')
    assert "operating_conditions nokit_corner" in header_error(path)


def test_garbled_file(tmp_path):
    text = SMALL.read_text()
    cut = tmp_path / "cut.lib"
    cut.write_text(text[:text.index("cell_rise")])
    with pytest.raises(kit.KitError, match=re.escape(str(cut)) + ".*ends inside a group"):
        kit.read_liberty(cut)


def test_missing_file(tmp_path):
    with pytest.raises(kit.KitError, match="nokit.lib: no such Liberty file"):
        kit.read_liberty(tmp_path / "nokit.lib")


def test_good_header():
    facts = kit.header(kit.read_liberty(SMALL), SMALL)
    assert facts["library"] == "small_tt_025C_1v80"
    assert facts["units"]["time_unit"] == "1ns" and facts["units"]["time_s"] == 1e-9
    assert facts["units"]["capacitive_load_unit"] == [1.0, "pf"]
    assert facts["units"]["cap_f"] == 1e-12
    assert facts["thresholds"]["slew_upper_threshold_pct_rise"] == 80.0
    assert facts["thresholds"]["slew_derate_from_library"] == 1.0
    assert facts["nom"] == {"nom_process": 1.0, "nom_temperature": 25.0, "nom_voltage": 1.8}
    assert facts["operating_conditions"] == {"name": "tt_025C_1v80", "voltage": 1.8,
                                             "process": 1.0, "temperature": 25.0,
                                             "tree_type": "balanced_tree"}
    assert facts["voltage_map"] == {"VGND": 0.0, "VPWR": 1.8}
    assert facts["default_max_transition"] == 1.5


def test_good_cell():
    facts = kit.cell_facts(kit.read_liberty(SMALL), INV, SMALL)
    assert facts["area"] == 3.7536
    assert facts["pg_pins"]["VPWR"] == {"pg_type": "primary_power", "voltage_name": "VPWR"}
    assert facts["pins"]["A"]["rise_capacitance"] == 0.0047
    assert facts["pins"]["Y"]["function"] == "(!A)"
    (arc,) = facts["timing"]
    assert (arc["pin"], arc["related_pin"], arc["timing_sense"], arc["when"]) == \
        ("Y", "A", "negative_unate", None)
    rise = arc["tables"]["cell_rise"]
    assert rise["index_1"] == [0.01, 1.5] and rise["index_2"] == [0.0005, 0.3]
    assert rise["values"] == [[0.02, 0.8], [0.3, 1.2]]
    assert rise["variable_2"] == "total_output_net_capacitance"


def test_scalar_table(tmp_path):
    text = SMALL.read_text()
    start = text.index('rise_transition ("del_1_2_2")')
    end = text.index("}", start) + 1
    path = tmp_path / "scalar.lib"
    path.write_text(text[:start] + 'rise_transition ("scalar") { values("0.0"); }' + text[end:])
    (arc,) = kit.cell_facts(kit.read_liberty(path), INV, path)["timing"]
    assert arc["tables"]["rise_transition"] == {"scalar": 0.0}


def test_missing_cell():
    with pytest.raises(kit.KitError, match="cell sky130_fd_sc_hd__nokit_1: not in this library"):
        kit.cell_facts(kit.read_liberty(SMALL), "sky130_fd_sc_hd__nokit_1", SMALL)


def test_units():
    assert kit.time_s("1ns", "x.lib") == 1e-9
    assert kit.time_s("1ps", "x.lib") == 1e-12
    assert kit.cap_f([1.0, "pf"], "x.lib") == 1e-12
    assert kit.cap_f([1, "ff"], "x.lib") == 1e-15
    with pytest.raises(kit.KitError, match="x.lib: library attribute time_unit: unknown unit"):
        kit.time_s("1nx", "x.lib")
    with pytest.raises(kit.KitError, match="capacitive_load_unit: unknown unit"):
        kit.cap_f([1.0, "pq"], "x.lib")


def test_build_and_load(tmp_path):
    out = tmp_path / "kit" / "tt.json"
    built = kit.build(SMALL, ["inv_2"], out)
    first = out.read_bytes()
    kit.build(SMALL, ["inv_2"], out)
    assert out.read_bytes() == first
    assert kit.load(out)["cells"]["inv_2"]["name"] == INV
    assert built["source"] == str(SMALL)
    assert [p.name for p in out.parent.iterdir()] == ["tt.json"]


def test_failed_build_writes_nothing(tmp_path):
    out = tmp_path / "kit" / "tt.json"
    with pytest.raises(kit.KitError, match="nokit_1"):
        kit.build(SMALL, ["inv_2", "nokit_1"], out)
    assert not out.exists()


def test_load_missing(tmp_path):
    with pytest.raises(kit.KitError, match="run the kit stage"):
        kit.load(tmp_path / "tt.json")


def test_index_must_be_in_table(tmp_path):
    text = SMALL.read_text()
    first = text.index('index_1("0.0100000000, 1.5000000000");')
    path = tmp_path / "noindex.lib"
    path.write_text(text[:first] + text[text.index("\n", first) + 1:])
    with pytest.raises(kit.KitError, match="timing A cell_fall attribute index_1: missing"):
        kit.cell_facts(kit.read_liberty(path), INV, path)


def test_the_one_output_of_a_cell_and_a_cell_not_in_the_json():
    data = {"source": "lib", "cells": {"two": {"pins": {"A": {"direction": "input"},
                                                          "Y": {"direction": "output", "function": "!A"},
                                                          "Z": {"direction": "output", "function": "A"}}},
                                         "one": {"pins": {"A": {"direction": "input"},
                                                          "Y": {"direction": "output", "function": "!A"}}}}}
    assert kit.output(data, "one") == ("Y", "!A")
    with pytest.raises(kit.KitError, match=r"two has outputs \['Y', 'Z'\]"):
        kit.output(data, "two")
    with pytest.raises(kit.KitError, match="absent is not a cell of the kit JSON"):
        kit.output(data, "absent")
