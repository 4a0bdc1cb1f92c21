import csv
import re

import pytest

from calef import config
from calef.wires import geometry
from conftest import need

TECH = "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech"
WANTED = {("resist", "(allm1)/metal1"), ("resist", "(allm2)/metal2"),
          ("defaultareacap", "allm1", "metal1"), ("defaultareacap", "allm2", "metal2"),
          ("defaultperimeter", "allm1", "metal1"), ("defaultperimeter", "allm2", "metal2")}


def extract_style(variant="()"):
    """The wire figures of the first style of the technology file's extract section in one
    variant: {(keyword, types...): value}, each given once."""
    path = need(config.expand(TECH), "kit")
    lines = [l.split("#")[0].strip() for l in path.read_text().splitlines()]
    names, active, found, units = None, None, {}, None
    for line in lines[lines.index("extract") + 1:]:
        words = line.split()
        if not words:
            continue
        if words[0] == "end" or (words[0] == "style" and names is not None):
            break
        if words[0] == "style":
            assert words[1:3] == ["ngspice", "variants"], f"{path}: extract style {line!r}"
            names = set(words[3].split(","))
            active = names
        elif names is None:
            continue
        elif words[0] == "variants":
            active = names if words[1] == "*" else set(words[1].split(","))
        elif variant not in active:
            continue
        elif words[0] == "units":
            units = words[1]
        elif tuple(words[:-1]) in WANTED:
            key = tuple(words[:-1])
            assert key not in found, f"{path}: {key} given twice in variant {variant}"
            found[key] = float(words[-1])
    assert units == "microns", f"{path}: extract units {units}, the figures below take aF/um^2 and aF/um"
    assert set(found) == WANTED, f"{path}: variant {variant} lacks {sorted(WANTED - set(found))}"
    return found


@pytest.fixture(scope="module")
def tech():
    return extract_style()


@pytest.fixture(scope="module")
def wire_rc():
    return geometry.read(need(config.BUILD / "data" / "wire_rc.csv", "wires"))


def near(got, hand, pct=0.5):
    return abs(got / hand - 1) * 100 <= pct


def sheet_ohms(tech, metal):
    short = {"metal1": "allm1", "metal2": "allm2"}[metal]
    return tech[("resist", f"({short})/{metal}")] / 1000.0


def capacitance_ff(tech, metal, width, length):
    short = {"metal1": "allm1", "metal2": "allm2"}[metal]
    area = tech[("defaultareacap", short, metal)]
    perimeter = tech[("defaultperimeter", short, metal)]
    return (area * width * length + perimeter * 2 * (length + width)) * 1e-3


# the technology file by hand

def test_the_variant_chooses_the_sheet_resistance(tech):
    # the style gives metal1 and metal2 three sheets, one for each group of variants
    corner = extract_style("(hrhc)")
    for metal in ("metal1", "metal2"):
        assert sheet_ohms(corner, metal) > sheet_ohms(tech, metal)


@pytest.mark.parametrize("metal", ["metal1", "metal2"])
def test_r_per_um_at_minimum_width_is_the_sheet_over_the_width(tech, wire_rc, metal):
    rows = [w for g, w in wire_rc.items() if g.metal == metal and g.width == 0.14]
    assert rows, f"wire_rc.csv: no {metal} row 0.14 um wide"
    hand = sheet_ohms(tech, metal) / 0.14
    for w in rows:
        assert near(w.r_per_um, hand), f"{w.geometry.name}: {w.r_per_um} ohm/um, by hand {hand:.6g}"
        assert not near(w.r_per_um, 2 * hand)
        assert not near(2 * w.r_per_um, hand)


@pytest.mark.parametrize("metal, width, length", [("metal1", 1.0, 50.0), ("metal2", 0.14, 1000.0)])
def test_wire_c_is_area_and_perimeter(tech, wire_rc, metal, width, length):
    # 1 um x 50 um: the area is a quarter of C and 2(L + W) lies 2 % above 2L, so both terms count
    got = wire_rc.get(geometry.Geometry(metal, width, length))
    assert got is not None, f"wire_rc.csv: no {metal} row {width:g} um x {length:g} um"
    hand = capacitance_ff(tech, metal, width, length)
    assert near(got.c_f * 1e15, hand), f"{got.geometry.name}: {got.c_f * 1e15} fF, by hand {hand:.6g} fF"
    assert not near(got.c_f * 1e15, 2 * hand)


# minimum width by Magic's DRC

def test_a_wire_below_minimum_width_fails_drc_and_the_minimum_passes(tech, tmp_path):
    cfg = config.load()
    thin = geometry.Geometry("metal1", 0.13, 50.0)
    with pytest.raises(geometry.GeometryError, match=rf"wire {thin.name} \(metal1, 0.13 um wide\) has \d+ DRC error"):
        geometry.extract(cfg, [thin], tmp_path / "thin")

    least = geometry.Geometry("metal1", 0.14, 50.0)
    [got] = geometry.extract(cfg, [least], tmp_path / "least")
    assert got.geometry == least
    assert near(got.c_f * 1e15, capacitance_ff(tech, "metal1", 0.14, 50.0))
    assert near(got.r_ohm, sheet_ohms(tech, "metal1") * 50.0 / 0.14)


# ladder

def cards(wire, segments):
    out = [line.split() for line in geometry.ladder_cards(wire, segments, "near", "far")]
    assert all(len(c) == 4 for c in out)
    return out


@pytest.mark.parametrize("segments", [1, 2, 20])
def test_ladder_sums_to_the_wire(segments):
    wire = geometry.Wire(geometry.Geometry("metal1", 0.14, 500.0), 446.45, 42.386e-15)
    got = cards(wire, segments)
    resistors = [c for c in got if c[0].startswith("rw")]
    capacitors = [c for c in got if c[0].startswith("cw")]
    assert (len(resistors), len(capacitors)) == (segments, segments + 1)
    assert sum(float(c[3]) for c in resistors) == pytest.approx(wire.r_ohm, rel=1e-9)
    assert sum(float(c[3]) for c in capacitors) == pytest.approx(wire.c_f, rel=1e-9)

    # the resistors chain near to far through every capacitor's node
    chain = [resistors[0][1]] + [c[2] for c in resistors]
    assert [c[1] for c in resistors] == chain[:-1]
    assert chain[0] == "near" and chain[-1] == "far"
    assert [c[1] for c in capacitors] == chain
    assert all(c[2] == "0" for c in capacitors)

    shares = [float(c[3]) for c in capacitors]
    ends = wire.c_f / (2 * segments)
    assert shares[0] == pytest.approx(ends, rel=1e-9)
    assert shares[-1] == pytest.approx(ends, rel=1e-9)
    for share in shares[1:-1]:
        assert share == pytest.approx(wire.c_f / segments, rel=1e-9)


@pytest.mark.parametrize("segments", [0, -1])
def test_a_ladder_of_no_segments_fails(segments):
    wire = geometry.Wire(geometry.Geometry("metal1", 0.14, 500.0), 446.45, 42.386e-15)
    with pytest.raises(geometry.GeometryError, match=f"a ladder of {segments} segments has no section"):
        geometry.ladder_nodes(segments, "near", "far")
    with pytest.raises(geometry.GeometryError, match=f"a ladder of {segments} segments has no section"):
        geometry.ladder_cards(wire, segments, "near", "far")


# wire_rc.csv read

def wire_rc_csv(path, *lines):
    path.write_text("# test input written for CALEF\n" + ",".join(geometry.FIELDS) + "\n"
                    + "".join(l + "\n" for l in lines))
    return path


GOOD = "metal1,0.14,50,44.645,4.24882,0.8929,0.0849764"


def test_read_of_a_good_wire_rc(tmp_path):
    got = geometry.read(wire_rc_csv(tmp_path / "wire_rc.csv", GOOD))
    wire = got[geometry.Geometry("metal1", 0.14, 50.0)]
    assert (wire.r_ohm, wire.c_f) == (44.645, pytest.approx(4.24882e-15, rel=1e-12))


def test_a_missing_wire_rc_is_named(tmp_path):
    path = tmp_path / "wire_rc.csv"
    with pytest.raises(geometry.GeometryError, match=rf"{re.escape(str(path))}: not found; run the wires stage"):
        geometry.read(path)


@pytest.mark.parametrize("line, reason", [
    ("metal1,0.14,50,44.645,4.24882,0.8929", "garbled row"),
    ("metal1,0.14,50,44.645,4.24882,0.8929,0.0849764,1", "garbled or non-positive row"),
    ("metal1,0.14,fifty,44.645,4.24882,0.8929,0.0849764", "garbled row"),
    ("metal1,0.14,0,44.645,4.24882,0.8929,0.0849764", "garbled or non-positive row"),
    ("metal1,0.14,-50,44.645,4.24882,0.8929,0.0849764", "garbled or non-positive row"),
    ("metal1,0.14,50,nan,4.24882,0.8929,0.0849764", "garbled or non-positive row"),
])
def test_a_garbled_wire_rc_row_names_the_file(tmp_path, line, reason):
    path = wire_rc_csv(tmp_path / "wire_rc.csv", line)
    with pytest.raises(geometry.GeometryError, match=rf"{re.escape(str(path))}: line \d+: {reason}"):
        geometry.read(path)


def test_write_and_read_agree(tmp_path):
    wires = [geometry.Wire(geometry.Geometry("metal2", 1.0, 200.0), 25.0, 18.6795e-15)]
    path = geometry.write(tmp_path / "wire_rc.csv", wires, "test input written for CALEF")
    with open(path, newline="") as f:
        assert next(csv.reader(f)) == ["# test input written for CALEF"]
    got = geometry.read(path)[wires[0].geometry]
    assert got.r_per_um == pytest.approx(0.125, rel=1e-12)
    assert got.c_f == pytest.approx(18.6795e-15, rel=1e-12)
