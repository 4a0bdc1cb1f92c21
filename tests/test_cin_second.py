import csv
import re

import pytest

from calef import checks, config
from calef.benches import fanout
from conftest import need

STATE = "A2&!B1&!B2"
# charges from rest to rest (pF) of the made-up cell: A1 in its kept state and in another, and two
# other pins
A1_RISE, A1_FALL = 0.002360, 0.002340
RECORDS = [
    ("A1", "rise", STATE, A1_RISE), ("A1", "fall", STATE, A1_FALL),
    ("A1", "rise", "A2&B1&!B2", 0.002380), ("A1", "fall", "A2&B1&!B2", 0.002300),
    ("A2", "rise", "A1&!B1&!B2", 0.002420), ("A2", "fall", "A1&!B1&!B2", 0.002300),
    ("B1", "rise", "!A1&B2", 0.002500), ("B1", "fall", "!A1&B2", 0.002500),
]
# nearest other pin of A1 in its kept state: A2, 2.54 % above on rise and 1.71 % below on fall
POINT = {"cell": "a22oi_1", "pin": "A1", "fanout": 4, "bound_pct": 1.0}


def cin_rows(records=RECORDS):
    """cin.csv rows of the records; value, the Liberty's Cin, lies 10 % below rest_value."""
    return [{"cell": "a22oi_1", "pin": p, "input_edge": e, "state": s, "kind": "extracted", "slew": 0.1224740,
             "figure": "cin", "value": round(0.9 * v, 9), "unit": "pF", "rest_value": v} for p, e, s, v in records]


def fanout_csv(path, rise=A1_RISE, fall=A1_FALL, fanouts=(1, 4)):
    """fanout.csv of A1 in its kept state; the loads' charge over n and VDD is rise and fall at every n."""
    charges = {"cin_charge_rise": rise, "cin_charge_fall": fall}
    rows = [dict(cell="a22oi_1", pin="A1", timing_sense="negative_unate", state=STATE, kind="extracted", fanout=n,
                 figure=f, value=f"{charges.get(f, 0.01 * n):.9g}", unit=fanout.unit(f))
            for n in fanouts for f in fanout.FIGURES]
    with open(path, "w", newline="") as f:
        w = csv.DictWriter(f, fieldnames=fanout.FIELDS)
        w.writeheader()
        w.writerows(rows)
    return path


def judged(path, point=POINT, records=RECORDS):
    values = checks.second_method(path, cin_rows(records), point, "case")
    checks.judge_second_method(path, point, values)
    return values


def test_charge_equal_to_its_record_passes(tmp_path):
    values = judged(fanout_csv(tmp_path / "fanout.csv"))
    assert [(v[0], v[3], v[4]) for v in values] == [("rise", 0.0, "A2"), ("fall", 0.0, "A2")]
    assert values[0][5] == pytest.approx(100 * (0.002420 / A1_RISE - 1))


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("factor, passes", [(1.0099, True), (1.0101, False), (0.9901, True), (0.9899, False)])
def test_bound_just_inside_and_just_past(tmp_path, edge, factor, passes):
    given = {"rise": A1_RISE, "fall": A1_FALL}
    given[edge] *= factor
    path = fanout_csv(tmp_path / "fanout.csv", **given)
    if passes:
        judged(path)
    else:
        with pytest.raises(checks.CheckError, match=re.escape(str(path)) + f".*cin_charge_{edge}"):
            judged(path)


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_a_factor_of_2_fails(tmp_path, factor):
    path = fanout_csv(tmp_path / "fanout.csv", rise=A1_RISE * factor, fall=A1_FALL * factor)
    with pytest.raises(checks.CheckError, match="off its bench record by more than 1.0 %"):
        judged(path)


@pytest.mark.parametrize("order", [1, -1])
def test_the_nearest_other_pin_is_named_in_either_order(tmp_path, order):
    # B1 moved nearer than A2 on rise: 0.85 % above A1's kept record, against A2's 2.54 %
    records = [r if r[:2] != ("B1", "rise") else ("B1", "rise", r[2], 0.002380) for r in RECORDS][::order]
    values = checks.second_method(fanout_csv(tmp_path / "fanout.csv"), cin_rows(records), dict(POINT, bound_pct=0.5),
                                  "case")
    assert [(v[0], v[4]) for v in values] == [("rise", "B1"), ("fall", "A2")]
    assert values[0][5] == pytest.approx(100 * (0.002380 / A1_RISE - 1))


def test_the_nearest_other_pin_is_found_by_rest_value(tmp_path):
    # B1's value set to A1's own: were value compared, B1 would lie 0 % away
    rows = cin_rows()
    for r in rows:
        if r["pin"] == "B1":
            r["value"] = round(0.9 * {"rise": A1_RISE, "fall": A1_FALL}[r["input_edge"]], 9)
    values = checks.second_method(fanout_csv(tmp_path / "fanout.csv"), rows, POINT, "case")
    assert [(v[0], v[4]) for v in values] == [("rise", "A2"), ("fall", "A2")]


@pytest.mark.parametrize("other", ["A2", "B1"])
def test_the_charge_of_another_pin_fails(tmp_path, other):
    own = {(p, e): v for p, e, s, v in RECORDS if p == other}
    path = fanout_csv(tmp_path / "fanout.csv", rise=own[(other, "rise")], fall=own[(other, "fall")])
    with pytest.raises(checks.CheckError, match="off its bench record"):
        judged(path)


def test_the_record_is_that_of_the_kept_state(tmp_path):
    # the other state's record of A1 lies 0.85 % and 1.7 % away; the kept state's is taken
    path = fanout_csv(tmp_path / "fanout.csv", rise=0.002380, fall=0.002300)
    with pytest.raises(checks.CheckError, match="cin_charge_fall 0.0023 pF against its record 0.00234 pF"):
        judged(path)


@pytest.mark.parametrize("bound, says", [(1.71, "would pass a22oi_1.A2, 1.709 % away"),
                                         (50.0, "would pass a factor of 2")])
def test_a_bound_that_cannot_tell_the_pins_apart_fails(tmp_path, bound, says):
    with pytest.raises(checks.CheckError, match=re.escape(f"case: bound {bound} % {says}")):
        judged(fanout_csv(tmp_path / "fanout.csv"), dict(POINT, bound_pct=bound))


def test_a_bound_just_below_the_nearest_pin_is_taken(tmp_path):
    judged(fanout_csv(tmp_path / "fanout.csv"), dict(POINT, bound_pct=1.70))


def test_missing_record_fails(tmp_path):
    records = [r for r in RECORDS if r[:3] != ("A1", "fall", STATE)]
    with pytest.raises(checks.CheckError, match=re.escape("case: 0 Cin bench records of a22oi_1.A1 fall")):
        judged(fanout_csv(tmp_path / "fanout.csv"), records=records)


def test_missing_or_garbled_fanout_fails(tmp_path):
    with pytest.raises(checks.CheckError, match=re.escape(str(tmp_path / "none.csv"))):
        judged(tmp_path / "none.csv")
    path = fanout_csv(tmp_path / "fanout.csv")
    path.write_text(path.read_text().replace("0.00236", "x", 1))
    with pytest.raises(checks.CheckError, match=re.escape(str(path)) + ".*garbled"):
        judged(path)


def test_a_fanout_without_the_point_fails(tmp_path):
    path = fanout_csv(tmp_path / "fanout.csv", fanouts=(1, 2))
    with pytest.raises(checks.CheckError, match=re.escape(str(path)) + ".*no cin_charge_rise of a22oi_1.A1"):
        judged(path)


# the build, at the configured point

def test_configured_point_on_the_build():
    need(config.BUILD / "data" / "fanout.csv", "fanout")
    lines, errors, count = checks.check_second_method()
    assert errors == [] and count == 2, lines + errors
