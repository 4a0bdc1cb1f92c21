import string

import pytest

from calef import config, netlists, spice

CASES = config.ROOT / "tests" / "cases"


def test_r4_linear_req_makes_the_wire_delay_short(tmp_path):
    # R_eq = VDD/(2 IDSAT) as a linear source resistance: 0.69 R_eq C against the transistor
    # run. The case holds when the linear model is more than 25 % short; R_eq/ln 2 (that is,
    # R_eq C) must come closer. A factor of 2 in R_eq would break both bounds.
    cfg = config.load()
    corner = config.corner(cfg, "tt")
    deck = string.Template((CASES / "review_r4_driver.sp").read_text()).substitute(
        header=spice.model_header(cfg, corner), netlist=netlists.path("extracted", "inv_2"))
    m = spice.parse(spice.run(deck, tmp_path / "r4"), "review_r4_driver.sp", 1, ["tphl", "idsat"])[0]
    r_eq = corner["vdd"] / (2 * abs(m["idsat"]))
    c = 0.1e-12
    linear, scaled = 0.69 * r_eq * c, r_eq * c
    assert 1000 < r_eq < 2500, r_eq                    # ohms: inv_2's two 0.65 um nfets
    assert linear < 0.75 * m["tphl"] < 0.75 * 2 * linear
    assert abs(scaled - m["tphl"]) < abs(linear - m["tphl"])


def test_wire_transistor_run_by_a_second_deck(tmp_path):
    # inv_2 into metal1, 1 um by 1000 um: the deck written here by hand against the wires
    # stage's transistor run of the same network, both edges; the ramp lasts the grid's middle
    # slew over the 20 % to 80 % share of the swing
    from calef import kit
    from calef.benches import cin
    from calef.wires import geometry, table
    from conftest import need
    cfg = config.load()
    corner = config.corner(cfg, "tt")
    wire = geometry.read(need(config.BUILD / "data" / "wire_rc.csv", "wires"))[geometry.Geometry("metal1", 1.0, 1000.0)]
    rows = {(r.edge, r.method): r.t50_ps for r in table.read(need(config.BUILD / "data" / "wires.csv", "wires"))
            if r.cell == "inv_2" and r.wire == ("metal1", 1.0, 1000.0)}
    data = kit.load(config.BUILD / "kit" / "tt.json")
    ramp = cin.middle_slew(data["cells"]["inv_2"]) * data["header"]["units"]["time_s"] / 0.6
    n = cfg["wires"]["segments"]
    sections = []
    for k in range(n):
        sections += [f"r{k} n{k} n{k + 1} {wire.r_ohm / n:.9g}",
                     f"ca{k} n{k} 0 {wire.c_f / n / 2:.9g}", f"cb{k} n{k + 1} 0 {wire.c_f / n / 2:.9g}"]
    deck = string.Template((CASES / "wire_inv2_hand.sp").read_text()).substitute(
        header=spice.model_header(cfg, corner), netlist=netlists.path("extracted", "inv_2"),
        ramp=f"{ramp:.6g}", sections="\n".join(sections), last=n)
    m = spice.parse(spice.run(deck, tmp_path / "wire"), "wire_inv2_hand.sp", 1, ["tphl", "tplh"])[0]
    assert m["tphl"] * 1e12 == pytest.approx(rows[("fall", table.TRANSISTOR)], rel=0.005)
    assert m["tplh"] * 1e12 == pytest.approx(rows[("rise", table.TRANSISTOR)], rel=0.005)
