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


def hand_wire_run(folder, case, slew_of, ramp_points=None):
    """inv_2 into metal1, 1 um by 1000 um, by the hand deck `case` under the grid's slew that
    slew_of picks; the ramp lasts that slew over the 20 % to 80 % share of the swing, and a deck
    with a step takes ramp_points of them a ramp. Gives the deck's tPHL and tPLH (s) and the
    wires stage's transistor rows of that network and slew (ps)."""
    from calef import kit
    from calef.wires import geometry, render, table
    from conftest import need
    cfg = config.load()
    corner = config.corner(cfg, "tt")
    wire = geometry.read(need(config.BUILD / "data" / "wire_rc.csv", "wires"))[geometry.Geometry("metal1", 1.0, 1000.0)]
    data = kit.load(need(config.BUILD / "kit" / "tt.json", "kit"))
    slew = slew_of(data["cells"]["inv_2"]) * data["header"]["units"]["time_s"]
    rows = {r.edge: r.t50_ps for r in table.read(need(config.BUILD / "data" / "wires.csv", "wires"))
            if r.cell == "inv_2" and r.wire == ("metal1", 1.0, 1000.0) and r.method == table.TRANSISTOR
            and r.slew_ps == render.slew_key(slew)}
    assert sorted(rows) == ["fall", "rise"], f"wires.csv: no transistor run of inv_2 under {slew * 1e12:g} ps"
    ramp = slew / 0.6
    fields = {}
    if ramp_points:
        fields["step"] = f"{ramp / ramp_points:.3g}"
        assert float(fields["step"]) <= ramp / ramp_points
    n = cfg["wires"]["segments"]
    sections = []
    for k in range(n):
        sections += [f"r{k} n{k} n{k + 1} {wire.r_ohm / n:.9g}",
                     f"ca{k} n{k} 0 {wire.c_f / n / 2:.9g}", f"cb{k} n{k + 1} 0 {wire.c_f / n / 2:.9g}"]
    deck = string.Template((CASES / case).read_text()).substitute(
        header=spice.model_header(cfg, corner), netlist=netlists.path("extracted", "inv_2"),
        ramp=f"{ramp:.6g}", sections="\n".join(sections), last=n, **fields)
    m = spice.parse(spice.run(deck, folder), case, 1, ["tphl", "tplh"])[0]
    return m, rows


def test_wire_transistor_run_by_a_second_deck(tmp_path):
    # the wires stage's transistor run under the grid's middle slew, both edges
    from calef.benches import cin
    m, rows = hand_wire_run(tmp_path / "wire", "wire_inv2_hand.sp", cin.middle_slew)
    assert m["tphl"] * 1e12 == pytest.approx(rows["fall"], rel=0.005)
    assert m["tplh"] * 1e12 == pytest.approx(rows["rise"], rel=0.005)


def test_first_slew_transistor_run_by_a_second_deck(tmp_path):
    # the first slew's ramp is about 17 ps; the hand deck holds a twentieth of it as its step
    # over the whole run, where the stage's step is a share of its window alone
    from calef.benches import cin
    m, rows = hand_wire_run(tmp_path / "wire", "wire_inv2_first_hand.sp", cin.first_slew, ramp_points=20)
    assert m["tphl"] * 1e12 == pytest.approx(rows["fall"], rel=0.005)
    assert m["tplh"] * 1e12 == pytest.approx(rows["rise"], rel=0.005)
