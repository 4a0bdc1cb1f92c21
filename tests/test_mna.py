"""calef.wires.mna against closed forms: one RC section, and the exact response of the
continuous network by the eigenvalues of C^-1 G."""
import math
from dataclasses import replace

import numpy as np
import pytest
from scipy.linalg import eigh

from calef.wires import mna
from calef.wires.mna import Network, SolverError, elmore_far, ladder_network, response, t50

STEPS = 1000
# a met1-like wire of 1000 um: 0.8929 ohm/um and 0.08476 fF/um
R_WIRE = 892.9
C_WIRE = 84.76e-15


def exact_t50(net):
    """50 % crossing of the continuous network, by its eigenvalues and bisection."""
    nodes = len(net.caps)
    g = np.zeros((nodes, nodes))
    for a, b, ohm in net.resistors:
        g[[a, b], [a, b]] += 1.0 / ohm
        g[a, b] -= 1.0 / ohm
        g[b, a] -= 1.0 / ohm
    c = np.diag(np.asarray(net.caps, dtype=float))

    # an ideal source at node 0 leaves nodes 1..n-1 unknown, driven through column 0
    if net.r_source > 0.0:
        g[0, 0] += 1.0 / net.r_source
        drive = np.zeros(nodes)
        drive[0] = 1.0 / net.r_source
        keep = list(range(nodes))
    else:
        drive = -g[1:, 0]
        keep = list(range(1, nodes))
    g = g[np.ix_(keep, keep)]
    c = c[np.ix_(keep, keep)]
    far = keep.index(net.far)

    final = np.linalg.solve(g, drive)
    rates, modes = eigh(g, c)
    weights = modes.T @ c @ final

    def v(t):
        return final[far] - modes[far] @ (np.exp(-rates * t) * weights)

    low, high = 0.0, 1.0 / rates[0]
    while v(high) < 0.5:
        high *= 2.0
    for _ in range(200):
        middle = 0.5 * (low + high)
        if v(middle) < 0.5:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def relative(value, reference):
    return abs(value - reference) / reference


def test_one_rc_section():
    r, c = 2000.0, 50e-15
    net = Network(r_source=r, resistors=[], caps=[c], far=0)
    assert relative(t50(net, STEPS), r * c * math.log(2.0)) < 1e-3


def test_one_segment_ladder_counts_half_the_wire_at_its_end():
    # node 0 is the ideal source, so node 1 sees r_wire and c_wire/2 + load
    net = ladder_network(1000.0, 2e-15, 1, 0.0, 1e-15)
    assert net.caps == [1e-15, 2e-15]
    assert relative(t50(net, STEPS), 1000.0 * 2e-15 * math.log(2.0)) < 1e-3


def test_ladder_shares():
    net = ladder_network(100.0, 4e-15, 2, 10.0, 3e-15)
    assert net.resistors == [(0, 1, 50.0), (1, 2, 50.0)]
    assert net.caps == pytest.approx([1e-15, 2e-15, 4e-15], rel=1e-15)
    assert (net.r_source, net.far) == (10.0, 2)
    # 10 * 7f + 50 * 6f + 50 * 4f
    assert elmore_far(net) == pytest.approx(570e-15 * 1.0, rel=1e-12)


def test_loaded_ladder_against_exact():
    net = ladder_network(R_WIRE, C_WIRE, 10, 500.0, 10e-15)
    exact = exact_t50(net)
    assert relative(t50(net, STEPS), exact) < 2e-3

    # without the far node's capacitance the figure moves by more than that bound
    bare_end = replace(net, caps=net.caps[:-1] + [0.0])
    assert relative(t50(bare_end, STEPS), exact) > 2e-3


def test_bare_wire_against_exact_and_distributed_line():
    net = ladder_network(R_WIRE, C_WIRE, 20, 0.0, 0.0)
    delay = t50(net, STEPS)
    assert relative(delay, exact_t50(net)) < 2e-3
    assert relative(delay, 0.377 * R_WIRE * C_WIRE) < 0.015


def tiny_node_ladder():
    caps = [1e-15] * 11
    caps[1] = 1e-21
    return Network(r_source=0.0, resistors=[(k, k + 1, 100.0) for k in range(10)],
                   caps=caps, far=10)


def test_tiny_node_stays_stable():
    net = tiny_node_ladder()
    delay = t50(net, STEPS)
    assert math.isfinite(delay)
    assert relative(delay, exact_t50(net)) < 5e-3

    # every node of an RC chain rises monotonically to the step, so ringing shows as a fall
    _, volts = response(net, STEPS)
    assert volts[:, net.far].min() >= -0.01
    assert volts[:, net.far].max() <= 1.01
    assert volts.min() >= -0.01
    assert volts.max() <= 1.01
    assert np.diff(volts, axis=0).min() >= -1e-9


@pytest.mark.parametrize("args, reason", [
    ((R_WIRE, C_WIRE, 0, 0.0, 0.0), "segments = 0"),
    ((R_WIRE, C_WIRE, 2.5, 0.0, 0.0), "segments = 2.5"),
    ((0.0, C_WIRE, 10, 0.0, 0.0), "r_wire = 0.0"),
    ((-R_WIRE, C_WIRE, 10, 0.0, 0.0), "r_wire = -892.9"),
    ((R_WIRE, 0.0, 10, 0.0, 0.0), "c_wire = 0.0"),
    ((R_WIRE, -C_WIRE, 10, 0.0, 0.0), "c_wire = -8.476e-14"),
    ((math.nan, C_WIRE, 10, 0.0, 0.0), "r_wire = nan"),
    ((R_WIRE, math.inf, 10, 0.0, 0.0), "c_wire = inf"),
    ((R_WIRE, C_WIRE, 10, -1.0, 0.0), "r_source = -1.0"),
    ((R_WIRE, C_WIRE, 10, 0.0, -1e-15), "load_f = -1e-15"),
    ((R_WIRE, C_WIRE, 10, 0.0, math.nan), "load_f = nan"),
])
def test_ladder_rejects(args, reason):
    with pytest.raises(SolverError, match=reason):
        ladder_network(*args)


@pytest.mark.parametrize("steps, reason", [(99, "steps = 99 is below 100"),
                                           (0, "steps = 0"),
                                           (1000.0, "not a whole number")])
def test_too_few_steps(steps, reason):
    with pytest.raises(SolverError, match=reason):
        t50(ladder_network(R_WIRE, C_WIRE, 10, 0.0, 0.0), steps)


FEMTO = [1e-15] * 4


@pytest.mark.parametrize("net, reason", [
    (Network(100.0, [(0, 1, 50.0), (1, 2, 50.0), (1, 3, 50.0)], FEMTO, 3),
     "node 1 joins 3 resistors"),
    (Network(100.0, [(0, 1, 50.0), (0, 2, 50.0), (2, 3, 50.0)], FEMTO, 3),
     "node 0 joins 2 resistors"),
    (Network(100.0, [(0, 1, 50.0), (2, 3, 50.0), (3, 4, 50.0), (4, 2, 50.0)], FEMTO + [1e-15], 1),
     r"node\(s\) \[2, 3, 4\] are not on the chain"),
    (Network(100.0, [(0, 1, 50.0), (1, 2, 50.0)], FEMTO, 3),
     r"node\(s\) \[3\] are not on the chain"),
    (Network(100.0, [(0, 1, 50.0), (1, 2, 50.0), (2, 3, 50.0)], FEMTO, 2), "ends at node 3"),
    (Network(0.0, [], [1e-15], 0), "Elmore delay to node 0 is 0.0"),
    (Network(100.0, [(0, 1, 50.0)], [1e-15, 1e-15], 2), "far = 2 is not one of the 2 nodes"),
    (Network(100.0, [(0, 2, 50.0)], [1e-15, 1e-15], 1), "names node 2"),
    (Network(100.0, [(0, 0, 50.0)], [1e-15], 0), "joins node 0 to itself"),
    (Network(100.0, [(0, 1, 0.0)], [1e-15, 1e-15], 1), r"resistors\[0\] ohm = 0.0"),
    (Network(100.0, [(0, 1, 50.0)], [1e-15, -1e-15], 1), r"caps\[1\] = -1e-15 is negative"),
    (Network(100.0, [(0, 1, 50.0)], [1e-15, math.nan], 1), r"caps\[1\] = nan"),
    (Network(math.nan, [], [1e-15], 0), "r_source = nan"),
    (Network(100.0, [], [], 0), "no nodes"),
])
def test_network_rejects(net, reason):
    with pytest.raises(SolverError, match=reason):
        t50(net, STEPS)


def test_crossing_outside_the_window(monkeypatch):
    # an RC chain always crosses within twice its Elmore delay, so the window is narrowed
    monkeypatch.setattr(mna, "WINDOW", 0.5)
    net = Network(r_source=1000.0, resistors=[], caps=[1e-15], far=0)
    with pytest.raises(SolverError, match="no 50 % crossing"):
        t50(net, STEPS)
