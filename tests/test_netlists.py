"""Magic writes the capacitor cards of an extracted netlist in heap-address order, which
changes from run to run, so the extracted and devices netlists are written in a canonical form.
"""
from collections import Counter
from pathlib import Path

import pytest

from calef import config, netlists

CASES = Path(__file__).parent / "cases"
MAGIC = CASES / "netlist_cards_magic.spice"
SHUFFLED = CASES / "netlist_cards_shuffled.spice"
CANONICAL = CASES / "netlist_cards_canonical.spice"


def cards(text):
    """The capacitor cards as a multiset of (node pair, value text)."""
    out = Counter()
    for line in text.splitlines():
        if line[:1] in ("C", "c"):
            name, a, b, value = line.split()
            out[(frozenset((a, b)), value)] += 1
    return out


def others(text):
    return [line for line in text.splitlines() if line[:1] not in ("C", "c")]


# --- the canonical form on hand-written netlists -----------------------------------------

@pytest.mark.parametrize("case", [MAGIC, SHUFFLED, CANONICAL])
def test_any_card_order_gives_the_same_bytes(case):
    assert netlists.canonical(case.read_text(), case) == CANONICAL.read_text()


@pytest.mark.parametrize("case", [MAGIC, SHUFFLED])
def test_values_and_other_lines_kept(case):
    text = case.read_text()
    got = netlists.canonical(text, case)
    assert cards(got) == cards(text)
    assert sum(cards(text).values()) == 6
    assert others(got) == others(text)


@pytest.mark.parametrize("first, second", [("C0 A Y 2f", "C1 Y A 1f"), ("C4 A Y 0.002p", "C9 A Y 1f")])
@pytest.mark.parametrize("order", [1, -1])
def test_one_node_pair_sorted_by_value(first, second, order):
    # the same pair twice: the smaller capacitance comes first, whatever the suffix
    body = [first, second][::order]
    text = ".subckt t A Y\n" + "".join(line + "\n" for line in body) + ".ends\n"
    low, high = sorted((first, second), key=lambda l: netlists.farads(l.split()[3]))
    assert netlists.canonical(text, "t.spice") == \
        f".subckt t A Y\nC0 A Y {low.split()[3]}\nC1 A Y {high.split()[3]}\n.ends\n"


def test_netlist_without_cards_unchanged():
    text = "".join(line + "\n" for line in others(MAGIC.read_text()))
    assert netlists.canonical(text, MAGIC) == text


@pytest.mark.parametrize("garbled, reason", [
    ("C2 A 0.08939f", "line 7: garbled capacitor card"),
    ("C2 A Y 0.08939x", "line 7: garbled capacitor card"),
    ("C2 A Y f", "line 7: garbled capacitor card"),
    ("C2 A Y 0.08939f m=2", "line 7: garbled capacitor card"),
    ("C2 A Y 0.08939f\n+ m=2", "line 8: capacitor card continued"),
])
def test_garbled_card_fails_naming_file(tmp_path, garbled, reason):
    text = MAGIC.read_text()
    assert text.splitlines()[6] == "C2 A Y 0.08939f"
    path = tmp_path / "garbled.spice"
    path.write_text(text.replace("C2 A Y 0.08939f", garbled))
    with pytest.raises(netlists.NetlistError) as err:
        netlists.canonical(path.read_text(), path)
    assert str(err.value).startswith(f"{path}: {reason}")


# --- two extractions of inv_2 ------------------------------------------------------------

def test_two_extractions_are_byte_identical(tmp_path):
    cfg = config.load()
    builds = [tmp_path / "one", tmp_path / "two"]
    for build in builds:
        netlists.extract(cfg, "inv_2", build=build)
    for kind in ("extracted", "devices", "plain"):
        first, second = (netlists.path(kind, "inv_2", b).read_bytes() for b in builds)
        assert first == second, kind
    assert netlists.area("inv_2", builds[0]) == netlists.area("inv_2", builds[1])

    full = config.full_name(cfg, "inv_2")
    for build in builds:
        raw = (build / "runs" / "extract" / "inv_2" / f"{full}.spice").read_text()
        text = netlists.read("extracted", "inv_2", build)
        assert cards(text) == cards(raw)
        assert sum(cards(text).values()) == 15
        assert netlists.canonical(text, "inv_2") == text
        devices = netlists.read("devices", "inv_2", build)
        assert devices.splitlines()[1:] == [line for line in text.splitlines()[1:] if line[:1] != "C"]
