"""Side states and unateness from sky130_fd_sc_hd Liberty functions."""

from itertools import product

import pytest

from calef.logic import (LogicError, evaluate, inputs, inverting_states,
                         parse, side_states, timing_sense)

NAND2 = "(!A) | (!B)"
A22OI = "(!A1&!B1) | (!A1&!B2) | (!A2&!B1) | (!A2&!B2)"
MUX2I = "(!A0&!S) | (!A1&S)"


def table(expr, pins):
    return [evaluate(expr, dict(zip(pins, v)))
            for v in product((0, 1), repeat=len(pins))]


def test_nand2_needs_b_high():
    assert side_states(NAND2, "A") == [
        {"state": {"B": 1}, "sense": "negative_unate", "when": "B"}]


def test_inv_has_one_state_with_empty_when():
    assert side_states("(!A)", "A") == [
        {"state": {}, "sense": "negative_unate", "when": ""}]


def test_nor3_needs_others_low():
    states = side_states("(!A&!B&!C)", "A")
    assert [s["state"] for s in states] == [{"B": 0, "C": 0}]
    assert states[0]["when"] == "!B&!C"


def test_a22oi_a1_has_three_states():
    states = side_states(A22OI, "A1", ["A1", "A2", "B1", "B2"])
    assert [s["when"] for s in states] == [
        "A2&!B1&!B2", "A2&!B1&B2", "A2&B1&!B2"]
    assert timing_sense(A22OI, "A1") == "negative_unate"


def test_mux2i_select_is_non_unate():
    pins = ["A0", "A1", "S"]
    states = side_states(MUX2I, "S", pins)
    assert [(s["when"], s["sense"]) for s in states] == [
        ("!A0&A1", "negative_unate"), ("A0&!A1", "positive_unate")]
    assert timing_sense(MUX2I, "S", pins) == "non_unate"
    assert [s["when"] for s in inverting_states(MUX2I, "S", pins)] == ["!A0&A1"]


@pytest.mark.parametrize("expr", ["A|!A", "B"])
def test_no_sensitising_state_names_pin(expr):
    with pytest.raises(LogicError, match="pin A"):
        side_states(expr, "A")


@pytest.mark.parametrize("expr", ["(A&B", "A&", "A$B", "", "A&B)", "|A"])
def test_garbled_expression_fails(expr):
    with pytest.raises(LogicError, match="function"):
        parse(expr)


def test_alternate_spellings_parse_the_same():
    pins = ["A", "B", "C"]
    assert table("A' B + C", pins) == table("!A&B|C", pins)
    assert table("(A*B)'", pins) == table("!(A&B)", pins)


def test_precedence_not_and_xor_or():
    pins = ["A", "B", "C"]
    assert table("A^B&C", pins) == table("A^(B&C)", pins)
    assert table("A^B|C", pins) == table("(A^B)|C", pins)
    assert table("A|B^C", pins) == table("A|(B^C)", pins)
    assert inputs("B1 & !A0 | B1") == ["B1", "A0"]
