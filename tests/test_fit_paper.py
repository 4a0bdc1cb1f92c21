import re
import tomllib
from dataclasses import dataclass, field
from decimal import ROUND_HALF_UP, Decimal
from pathlib import Path

import pytest

from calef.fit import logical_effort as le

PRINTED = Path(__file__).parent / "cases" / "fanout_paper_tables.toml"
WHERE = "the fan-out paper, Table I"
DASH = "—"
FANOUTS = (1, 2, 4, 8)
ROWS = tuple(f"FO{n}" for n in FANOUTS)
NUMBER = re.compile(r"([+-]?\d+(?:\.\d+)?)(?:x|×|%| gates?)?(?: \([a-z]+\))?")


def average(row):
    return ("table_I", row, "average")


# equation: the operands it restates, then its results in printed order
EQUATIONS = {
    "equation_23": ({"fo2": average("FO2"), "fo1": average("FO1")},
                    [("increment", "fo2 − fo1", lambda o: o["fo2"] - o["fo1"])]),
    "equation_26": ({"tplh": ("table_I", "FO4", "tplh"), "tphl": ("table_I", "FO4", "tphl")},
                    [("average", "(tplh + tphl)/2", lambda o: (o["tplh"] + o["tphl"]) / 2)]),
    "equation_27": ({"fo4": average("FO4"), "fo1": average("FO1")},
                    [("ratio", "fo4/fo1", lambda o: o["fo4"] / o["fo1"])]),
    "equation_28": ({"fo1": average("FO1")}, []),
    "equation_29": ({"fo4": average("FO4")}, []),
    "equation_30": ({"fo4": average("FO4"), "fo1": average("FO1")},
                    [("difference", "fo4 − fo1", lambda o: o["fo4"] - o["fo1"]),
                     ("tau", "difference/3", lambda o: o["difference"] / 3)]),
    "equation_31": ({"tau": ("equation_30", "tau"), "fo1": average("FO1")},
                    [("p", "fo1/tau − 1", lambda o: o["fo1"] / o["tau"] - 1)]),
    "equation_32": ({"tau": ("equation_30", "tau"), "p": ("equation_31", "p")},
                    [("predicted", "tau × (8 + p)", lambda o: o["tau"] * (8 + o["p"]))]),
    "equation_34": ({"tplh": ("table_I", "FO8", "tplh"), "tphl": ("table_I", "FO8", "tphl")},
                    [("average", "(tplh + tphl)/2", lambda o: (o["tplh"] + o["tphl"]) / 2)]),
    "equation_35": ({"fo8": average("FO8"), "fo1": average("FO1")},
                    [("ratio", "fo8/fo1", lambda o: o["fo8"] / o["fo1"])]),
    "equation_37": ({"tplh": ("table_V", "tPLH", "close"), "tphl": ("table_V", "tPHL", "close")},
                    [("average", "(tplh + tphl)/2", lambda o: (o["tplh"] + o["tphl"]) / 2)]),
    "equation_39": ({"total": ("equation_37", "average"), "fo1": average("FO1")},
                    [("wire", "total − fo1", lambda o: o["total"] - o["fo1"])]),
    "equation_41": ({"tplh": ("table_V", "tPLH", "wide"), "tphl": ("table_V", "tPHL", "wide")},
                    [("average", "(tplh + tphl)/2", lambda o: (o["tplh"] + o["tphl"]) / 2)]),
    "equation_42": ({"total": ("equation_41", "average"), "fo1": average("FO1")},
                    [("wire", "total − fo1", lambda o: o["total"] - o["fo1"])]),
}
SECTIONS = ("table_I", "table_II", "table_III", "table_IV", "table_V", *EQUATIONS)


class PrintedError(ValueError):
    pass


def title(section):
    kind, number = section.split("_")
    return f"{'Table' if kind == 'table' else 'equation'} {number}"


def name(key):
    return ", ".join([title(key[0]), *key[1:]])


def half_up(value, places):
    """Round half-up to the printed decimals.

    Decimal, because a binary float holds 48.305 as 48.30499.. and round() gives 48.3 where
    Table I prints 48.31. A float from the solve is taken at its shortest repr.
    """
    value = Decimal(repr(value)) if isinstance(value, float) else Decimal(value)
    return value.quantize(Decimal(1).scaleb(-places), rounding=ROUND_HALF_UP)


def places(printed):
    return -printed.as_tuple().exponent


def parse(text, key, path=PRINTED):
    match = NUMBER.fullmatch(text)
    if not match:
        raise PrintedError(f"{path}: {name(key)}: printed value {text!r} is not a number "
                           "as the paper prints one")
    return Decimal(match.group(1))


@dataclass
class Paper:
    path: Path
    data: dict

    def text(self, key):
        entry = self.data
        for part in key:
            if not isinstance(entry, dict) or part not in entry:
                raise PrintedError(f"{self.path}: {name(key)} is not in the transcription")
            entry = entry[part]
        if not isinstance(entry, str):
            raise PrintedError(f"{self.path}: {name(key)} is {entry!r}; a printed value is kept as a string")
        return entry

    def number(self, key):
        return parse(self.text(key), key, self.path)

    def entries(self):
        for section, body in self.data.items():
            for row, entry in body.items():
                if isinstance(entry, dict):
                    yield from (((section, row, column), text) for column, text in entry.items())
                else:
                    yield (section, row), entry


def load(path=PRINTED):
    if not path.is_file():
        raise PrintedError(f"{path}: not found; it holds the fan-out paper's printed values")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise PrintedError(f"{path}: not TOML ({error})") from None
    missing = [title(section) for section in SECTIONS if section not in data]
    if missing:
        raise PrintedError(f"{path}: {', '.join(missing)} missing from the transcription")
    return Paper(path, data)


def measured(key):
    """The measurements every other entry is computed from."""
    if key[0] == "table_I":
        return key[2] in ("tplh", "tphl")
    return key[0] == "table_V" and key[1] in ("tPLH", "tPHL") and key[2] in ("close", "wide")


def rebuild(paper):
    """tau and p of equations 30 and 31, in ps, from the project's two-point solve."""
    delays = {n: float(paper.number(average(f"FO{n}"))) for n in FANOUTS}
    line = le.two_point(delays, WHERE)
    return le.inverter(line, WHERE)


@dataclass
class Check:
    key: tuple
    printed: str
    value: object
    rules: list
    notes: list = field(default_factory=list)

    def rounded(self, exact):
        return exact if isinstance(exact, str) else half_up(exact, places(self.value))

    @property
    def followed(self):
        return [rule for rule, exact in self.rules if self.rounded(exact) == self.value]

    def shown(self, rule, exact):
        if isinstance(exact, str):
            return f"{rule}: {exact}"
        return f"{rule} = {exact:.6g} → {self.rounded(exact)}"

    def line(self):
        shown = [self.shown(rule, exact) for rule, exact in self.rules]
        shown += ["not counted, " + self.shown(rule, exact) for rule, exact in self.notes]
        return f"{name(self.key)}: printed {self.printed}; " + "; ".join(shown)


class Checks:
    def __init__(self, paper):
        self.paper = paper
        self.made = []

    def number(self, key):
        return self.paper.number(key)

    def check(self, key, *rules, notes=()):
        text = self.paper.text(key)
        if text == DASH:
            return
        value = text if isinstance(rules[0][1], str) else self.number(key)
        self.made.append(Check(key, text, value, list(rules), list(notes)))

    def copy(self, key, source):
        self.check(key, (f"as {name(source)}", self.number(source)))


def trend(previous, ratio):
    if previous is None:
        return "Baseline"
    return "Decreasing" if ratio < previous else "Increasing" if ratio > previous else "Unchanged"


# each entry is computed from the printed entries it rests on, so a slip shows once, and is
# rounded half-up to its own printed decimals

def table_1(checks):
    number = checks.number
    fo1 = number(average("FO1"))
    for row, n in zip(ROWS, FANOUTS):
        key = ("table_I", row)
        mean = (number((*key, "tplh")) + number((*key, "tphl"))) / 2
        checks.check((*key, "average"), ("(tPLH + tPHL)/2", mean))
        checks.check((*key, "ratio"), ("average/average(FO1)", number((*key, "average")) / fo1))
        checks.check((*key, "ideal"), ("n", Decimal(n)))
        ratio, ideal = number((*key, "ratio")), number((*key, "ideal"))
        checks.check((*key, "deviation"), ("100·(ratio − ideal)/ideal", 100 * (ratio - ideal) / ideal))


def table_2(checks):
    number = checks.number
    for a, b in zip(FANOUTS, FANOUTS[1:]):
        key = ("table_II", f"FO{a} → FO{b}")
        step = number(average(f"FO{b}")) - number(average(f"FO{a}"))
        checks.check((*key, "increment"), (f"Table I average FO{b} − FO{a}", step))
        checks.check((*key, "load"), (f"{b} − {a} gates", Decimal(b - a)))
        per_load = number((*key, "increment")) / number((*key, "load"))
        checks.check((*key, "per_load"), ("increment/load", per_load))


def table_3(checks):
    number = checks.number
    previous = None
    for row in ROWS:
        key = ("table_III", row)
        checks.copy((*key, "tplh"), ("table_I", row, "tplh"))
        checks.copy((*key, "tphl"), ("table_I", row, "tphl"))
        checks.check((*key, "asymmetry"), ("tPHL/tPLH", number((*key, "tphl")) / number((*key, "tplh"))))
        ratio = number((*key, "asymmetry"))
        checks.check((*key, "trend"), ("against the printed ratio above", trend(previous, ratio)))
        previous = ratio


def table_4(checks, tau, p):
    number = checks.number
    tau_printed, p_printed = number(("equation_30", "tau")), number(("equation_31", "p"))
    for row, n in zip(ROWS, FANOUTS):
        key = ("table_IV", row)
        checks.check((*key, "predicted"),
                     ("(a) printed tau and p", tau_printed * (n + p_printed)),
                     ("(b) full-precision tau and p", half_up(tau * (n + p), 12)))
        checks.copy((*key, "measured"), average(row))
        predicted, delay = number((*key, "predicted")), number((*key, "measured"))
        error = 100 * (delay - predicted) / predicted
        checks.check((*key, "error"), ("100·(measured − predicted)/predicted", error))


def table_5(checks):
    number = checks.number
    gate = number(average("FO1"))
    for column in ("close", "wide"):
        def key(row):
            return ("table_V", row, column)
        mean = (number(key("tPLH")) + number(key("tPHL"))) / 2
        checks.check(key("Avg Delay"), ("(tPLH + tPHL)/2", mean))
        checks.check(key("Wire Delay"), ("average − t_pd(FO1)", number(key("Avg Delay")) - gate))
        checks.check(key("Wire/Gate Ratio"), ("wire/t_pd(FO1)", number(key("Wire Delay")) / gate))
    for row in ("tPLH", "tPHL", "Avg Delay", "Wire Delay", "Wire/Gate Ratio"):
        close, wide = number(("table_V", row, "close")), number(("table_V", row, "wide"))
        improvement = 100 * (close - wide) / close
        checks.check(("table_V", row, "improvement"), ("100·(close − wide)/close", improvement))


def equations(checks, tau, p):
    notes = {("equation_31", "p"): [("fo1/tau − 1 with the solve's unrounded tau", half_up(p, 12))],
             ("equation_32", "predicted"): [("tau·(8 + p) at full precision", half_up(tau * (8 + p), 12))]}
    for section, (sources, results) in EQUATIONS.items():
        operands = {}
        for entry, source in sources.items():
            checks.copy((section, entry), source)
            operands[entry] = checks.number((section, entry))
        for entry, rule, combine in results:
            key = (section, entry)
            checks.check(key, (f"{rule} from its printed operands", combine(operands)),
                         notes=notes.get(key, ()))
            operands[entry] = checks.number(key)


def compare(paper, tau, p):
    checks = Checks(paper)
    table_1(checks)
    table_2(checks)
    table_3(checks)
    table_4(checks, tau, p)
    table_5(checks)
    equations(checks, tau, p)
    return checks.made


@pytest.fixture(scope="module")
def paper():
    return load()


@pytest.fixture(scope="module")
def checks(paper):
    return compare(paper, *rebuild(paper))


def test_two_point_solve_rebuilds_equations_30_to_32(paper):
    tau, p = rebuild(paper)
    third = Decimal("24.22") / 3
    assert tau == pytest.approx(float(third), rel=1e-12), \
        f"two-point solve: tau is {tau} ps; equation 30 gives 24.22/3 = 8.0733 ps at full precision"
    assert half_up(tau, 2) == Decimal("8.07"), \
        "two-point solve: tau rounded half-up to the printed 2 decimals must be 8.07 ps (equation 30)"
    assert p == pytest.approx(float(Decimal("24.09") / third - 1), rel=1e-12), \
        f"two-point solve: p is {p}; 24.09/(24.22/3) − 1 = 1.9839 with tau unrounded (equation 31)"
    assert half_up(p, 2) == Decimal("1.98"), \
        "two-point solve: p rounded half-up to 2 decimals must be 1.98 (equation 31)"
    fo8 = half_up(tau, 2) * (8 + half_up(p, 2))
    assert (fo8, half_up(fo8, 2)) == (Decimal("80.5386"), Decimal("80.54")), \
        f"two-point solve: tau and p rounded to 2 decimals give 8.07 × 9.98 = {fo8} ps, " \
        "80.54 ps rounded half-up to 2 decimals as printed (equation 32)"
    assert half_up(tau * (8 + p), 2) == Decimal("80.60"), \
        f"two-point solve: tau·(8 + p) unrounded is {tau * (8 + p)} ps, " \
        "80.60 ps rounded half-up to 2 decimals"


def test_every_computed_entry_is_compared(paper, checks):
    compared = [check.key for check in checks]
    covered = {key for key, text in paper.entries() if text != DASH and not measured(key)}
    assert len(compared) == len(set(compared)), "an entry is compared twice"
    missed = sorted(map(name, covered - set(compared)))
    unprinted = sorted(map(name, set(compared) - covered))
    assert len(compared) == len(covered), (
        f"{len(compared)} entries compared, {len(covered)} printed; not compared: {missed}; "
        f"not printed: {unprinted}")
    assert set(compared) == covered


def test_entries_that_do_not_follow(checks, capsys):
    records = [check for check in checks if not check.followed]
    predictions = [check for check in checks if check.key[0] == "table_IV" and check.key[2] == "predicted"]
    with capsys.disabled():
        print(f"\nthe fan-out paper: {len(records)} of {len(checks)} printed entries compared "
              "do not follow from what they are computed from")
        for check in records:
            print("  " + check.line())
        print("the fan-out paper, Table IV: the rule each predicted delay follows")
        for check in predictions:
            rules = " and ".join(check.followed) or "neither"
            print(f"  {name(check.key)}: printed {check.printed}; follows {rules}")
    assert all(len(check.rules) == 2 for check in predictions), "a Table IV prediction lacks a rule"


def test_half_up_rounds_ties_up():
    assert half_up(Decimal("24.085"), 2) == Decimal("24.09")
    assert half_up(Decimal("4.655"), 2) == Decimal("4.66")
    assert half_up(Decimal("48.305"), 2) == Decimal("48.31")

    # the float hazard
    assert round(48.305, 2) == 48.3


def test_garbled_value_names_table_and_entry(tmp_path):
    path = tmp_path / "printed.toml"
    path.write_text(PRINTED.read_text().replace('ratio = "2.00x"', 'ratio = "2.0ox"'))
    paper = load(path)
    named = rf"{re.escape(str(path))}: Table I, FO4, ratio: printed value '2\.0ox'"
    with pytest.raises(PrintedError, match=named):
        compare(paper, *rebuild(paper))


def test_missing_table_is_named(tmp_path):
    text = re.sub(r"^\[table_IV\]\n(?:[^\[\n].*\n)*", "", PRINTED.read_text(), flags=re.M)
    path = tmp_path / "printed.toml"
    path.write_text(text)
    with pytest.raises(PrintedError, match=rf"{re.escape(str(path))}: Table IV missing"):
        load(path)
