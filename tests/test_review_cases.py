import string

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
