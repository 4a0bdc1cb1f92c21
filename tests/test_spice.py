"""The logs in tests/cases are ngspice 45's own output for a two-point inv_2 NLDM deck rendered
from decks/nldm.sp; test_cases_match_this_ngspice renders and runs that deck again, so the
cases keep the shapes of the ngspice on this machine.
"""
import re
from dataclasses import replace
from pathlib import Path

import pytest

from calef import config, kit, netlists, spice
from calef.benches import common, nldm
from conftest import need

CASES = Path(__file__).parent / "cases"
NAMES = ["delay", "transition", "settle"]
DECK = Path("runs") / "inv_2.A.rise" / "deck.sp"   # the deck a parsed log is said to come from
RUN0 = {"delay": 4.246494e-11, "transition": 3.045281e-11, "settle": 1.70408e-10}
FAILED = {"delay": None, "transition": None, "settle": None}


def case(name):
    return (CASES / name).read_text()


def parse_error(log, n_runs=2):
    with pytest.raises(spice.RunError) as err:
        spice.parse(log, DECK, n_runs, NAMES)
    assert str(DECK) in str(err.value)
    return str(err.value)


# --- parse, on logs ngspice wrote --------------------------------------------------------

def test_failed_measures_are_none():
    assert spice.parse(case("spice_inv2_two_runs.txt"), DECK, 2, NAMES) == [RUN0, FAILED]


def test_repeat_at_exit_is_not_a_run():
    log = case("spice_inv2_exit_repeat.txt")
    # the case does hold a measure section after the final marker
    assert "Measurements for Transient Analysis" in log[log.rindex("@@end 1"):]
    assert spice.parse(log, DECK, 2, NAMES) == [RUN0, FAILED]


@pytest.mark.parametrize("cut, run", [("@@end 1", 1), ("@@end 0", 0), ("settle              =", 0)])
def test_log_cut_short_fails(cut, run):
    log = case("spice_inv2_two_runs.txt")
    assert f"log cut short inside run {run}" in parse_error(log[:log.index(cut)])


def test_fewer_runs_than_deck_fails():
    assert "2 runs in the log, 3 in the deck" in parse_error(case("spice_inv2_two_runs.txt"), 3)


@pytest.mark.parametrize("line, garbled", [
    ("settle              =   1.70408e-10", "settle              =   nan"),
    ("settle              =   1.70408e-10", "settle              =   1.70408e-10\npower               =   1.2e-05"),
    ("delay               =  4.246494e-11 targ=  1.457983e-10 trig=  1.033333e-10",
     "delay               =  4.246494e-11 targ"),
])
def test_unparsed_measure_line_fails(line, garbled):
    log = case("spice_inv2_two_runs.txt")
    assert line in log
    message = parse_error(log.replace(line, garbled))
    assert "run 0: unparsed measure line" in message


ERROR = "Error: parameter 'slewx' not found,\n"


@pytest.mark.parametrize("after", [None, "settle              =   1.70408e-10\n", "@@begin 1\n"])
def test_error_line_fails(after):
    # ngspice's error for an alterparam of a parameter the deck lacks, where its stderr may land
    # among the stdout lines: before the first marker, after a run's measures, inside a run
    log = case("spice_inv2_two_runs.txt")
    at = log.index(after) + len(after) if after else log.index("@@begin 0")
    log = log[:at] + ERROR + log[at:]
    assert "Error: parameter 'slewx' not found," in parse_error(log)


# --- runs of ngspice ---------------------------------------------------------------------



@pytest.fixture(scope="module")
def inv2():
    """The inv_2 A-rise arc and what its NLDM deck needs, from the build."""
    cfg = config.load()
    corner = config.corner(cfg, "tt")
    data = kit.load(need(config.BUILD / "kit" / "tt.json", "kit"))
    need(netlists.path("extracted", "inv_2"), "extract")
    hdr = common.header_si(data["header"])
    arcs, _ = nldm.arcs_of(cfg, data["cells"]["inv_2"], "inv_2",
                             netlists.ports(netlists.read("extracted", "inv_2")))
    arc = next(a for a in arcs if a.in_edge == "rise")

    def deck(points):
        try:
            return nldm.deck(cfg, corner, hdr, arc, arc.states[0], points)
        except config.ConfigError as e:
            pytest.fail(str(e), pytrace=False)
    return cfg, hdr, arc, deck


def points(inv2, *figures):
    """Points at (slew s, load F, stop s), each with the step its own window would take."""
    cfg, hdr, arc, _ = inv2
    out = []
    for slew, load, stop in figures:
        p = nldm.point(cfg, hdr, arc, slew, load)
        out.append(replace(p, stop=stop, step=p.step * stop / p.stop))
    return out


def test_cases_match_this_ngspice(inv2, tmp_path):
    *_, deck = inv2
    pts = points(inv2, (0.1e-9, 5e-15, 8.366666666666667e-10), (0.2e-9, 1e-12, 0.3e-9))
    log = spice.run(deck(pts), tmp_path / "run")
    got = spice.parse(log, tmp_path / "run" / "deck.sp", 2, NAMES)
    assert got[1] == FAILED
    assert got[0] == pytest.approx(RUN0, rel=1e-4)


@pytest.mark.parametrize("bad", [[0], [1], [0, 1]])
def test_error_in_run_fails(inv2, tmp_path, bad):
    # points whose alterparam names a parameter the deck lacks: ngspice goes on without it
    *_, deck = inv2
    slews = (0.1e-9, 0.11e-9)
    text = deck(points(inv2, *((s, 5e-15, 0.8e-9) for s in slews)))
    for k in bad:
        line = f"alterparam slew={slews[k]:.6g}\n"
        assert text.count(line) == 1
        text = text.replace(line, f"alterparam slewx={slews[k]:.6g}\n")
    log = spice.run(text, tmp_path / "run")
    assert "Error: parameter 'slewx' not found," in log
    with pytest.raises(spice.RunError, match=r"deck\.sp: .*Error: parameter 'slewx' not found,"):
        spice.parse(log, tmp_path / "run" / "deck.sp", 2, NAMES)


def test_syntax_error_fails_naming_deck(inv2, tmp_path):
    *_, deck = inv2
    text = deck(points(inv2, (0.1e-9, 5e-15, 0.8e-9)))
    assert "\ncload out 0 " in text
    with pytest.raises(spice.RunError) as err:
        spice.run(text.replace("\ncload out 0 ", "\ncload out 0 0 0 "), tmp_path / "run")
    assert str(tmp_path / "run" / "deck.sp") in str(err.value)
    assert "exited 1" in str(err.value)


def test_failed_measure_on_finished_edge_fails(inv2, tmp_path):
    cfg, *_, deck = inv2
    # the delay's trigger level set above VDD: the edge finishes, the delay never triggers
    never = lambda pts: re.sub(r"(\.measure tran delay trig v\(in\) val=)\S+", r"\g<1>2.5", deck(pts))
    pts = points(inv2, (0.1e-9, 5e-15, 0.8e-9))
    with pytest.raises(spice.RunError) as err:
        common.run_points(cfg, never, pts, tmp_path / "run", ["delay", "transition"])
    assert str(tmp_path / "run" / "deck.sp") in str(err.value)
    assert "measure delay failed on a finished edge" in str(err.value)


def counting(monkeypatch):
    """Record the stop time of every point of every ngspice run."""
    stops, real = [], spice.run

    def run(deck, folder, name="deck"):
        stops.append([float(s) for s in re.findall(r"^tran \S+ (\S+)", deck, re.M)])
        return real(deck, folder, name)
    monkeypatch.setattr(spice, "run", run)
    return stops


@pytest.mark.parametrize("doublings", [None, 1])
def test_window_doubling_stops(inv2, tmp_path, monkeypatch, doublings):
    cfg, *_, deck = inv2
    cfg = dict(cfg, sim=dict(cfg["sim"]))
    if doublings is not None:
        cfg["sim"]["window_doublings"] = doublings
    n = cfg["sim"]["window_doublings"]
    stops = counting(monkeypatch)
    # 1 pF on inv_2 takes nanoseconds to settle; a 0.3 ns window, doubled n times, never does
    pts = points(inv2, (0.2e-9, 1e-12, 0.3e-9))
    with pytest.raises(spice.RunError) as err:
        common.run_points(cfg, deck, pts, tmp_path / "run", ["delay", "transition"])
    assert f"after {n} doublings of the window" in str(err.value)
    assert str(tmp_path / "run" / "deck.sp") in str(err.value)
    assert stops == [[pytest.approx(0.3e-9 * 2 ** k, rel=1e-3)] for k in range(n + 1)]


def test_window_doubled_once_finishes(inv2, tmp_path, monkeypatch):
    cfg, *_, deck = inv2
    stops = counting(monkeypatch)
    # settles at 0.170 ns: a 0.15 ns window misses it, 0.30 ns holds it; the finished point
    # is not run again
    pts = points(inv2, (0.1e-9, 5e-15, 0.15e-9), (0.1e-9, 5e-15, 0.8e-9))
    got = common.run_points(cfg, deck, pts, tmp_path / "run", ["delay", "transition"])
    assert stops == [[pytest.approx(0.15e-9, rel=1e-3), pytest.approx(0.8e-9, rel=1e-3)],
                     [pytest.approx(0.3e-9, rel=1e-3)]]
    assert got[0]["delay"] == pytest.approx(RUN0["delay"], rel=1e-2)
    assert got[1]["delay"] == pytest.approx(RUN0["delay"], rel=1e-4)
