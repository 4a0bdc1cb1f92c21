import math
import numbers
from dataclasses import dataclass

import numpy as np
from scipy.linalg import lu_factor, lu_solve

# for RC trees the 50 % delay never exceeds the Elmore delay, so twice it holds the crossing
WINDOW = 2.0
MIN_STEPS = 100


class SolverError(ValueError):
    """A network or step count that cannot be solved; names the reason."""


@dataclass
class Network:
    r_source: float   # ohm from the ideal source to node 0; 0.0 drives node 0 directly
    resistors: list   # [(a, b, ohm)] between nodes 0..n-1
    caps: list        # F to ground, one a node, each the node's whole capacitance
    far: int          # the node whose 50 % crossing is the delay


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise SolverError(f"{name} = {value!r} is not a number")
    value = float(value)
    if not math.isfinite(value):
        raise SolverError(f"{name} = {value} is not finite")
    return value


def _positive(name, value):
    value = _number(name, value)
    if value <= 0.0:
        raise SolverError(f"{name} = {value} must be above zero")
    return value


def _not_negative(name, value):
    value = _number(name, value)
    if value < 0.0:
        raise SolverError(f"{name} = {value} is negative")
    return value


def _whole(name, value, least):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise SolverError(f"{name} = {value!r} is not a whole number")
    if value < least:
        raise SolverError(f"{name} = {value} is below {least}")
    return int(value)


def ladder_network(r_wire, c_wire, segments, r_source, load_f):
    """An N-segment pi ladder of a wire of r_wire ohm and c_wire F, loaded at its far end."""
    r_wire = _positive("r_wire", r_wire)
    c_wire = _positive("c_wire", c_wire)
    segments = _whole("segments", segments, 1)
    r_source = _not_negative("r_source", r_source)
    load_f = _not_negative("load_f", load_f)

    resistors = [(k, k + 1, r_wire / segments) for k in range(segments)]
    caps = [c_wire / segments] * (segments + 1)
    caps[0] = c_wire / (2 * segments)
    caps[segments] = c_wire / (2 * segments) + load_f
    return Network(r_source, resistors, caps, segments)


def _checked(net):
    """The node capacitances as floats, once every field of net is sound."""
    if not isinstance(net, Network):
        raise SolverError(f"{type(net).__name__} is not a Network")
    _not_negative("r_source", net.r_source)
    if len(net.caps) < 1:
        raise SolverError("the network has no nodes")
    caps = [_not_negative(f"caps[{node}]", c) for node, c in enumerate(net.caps)]
    nodes = len(caps)
    _whole("far", net.far, 0)
    if net.far >= nodes:
        raise SolverError(f"far = {net.far} is not one of the {nodes} nodes")
    for k, resistor in enumerate(net.resistors):
        if len(resistor) != 3:
            raise SolverError(f"resistors[{k}] = {resistor!r} is not (a, b, ohm)")
        a, b, ohm = resistor
        for end in (a, b):
            if _whole(f"resistors[{k}] node", end, 0) >= nodes:
                raise SolverError(f"resistors[{k}] names node {end}; the network has {nodes}")
        if a == b:
            raise SolverError(f"resistors[{k}] joins node {a} to itself")
        _positive(f"resistors[{k}] ohm", ohm)
    return caps


def _chain(net):
    """Nodes in order from node 0 to far, and the ohms between them."""
    links = {node: [] for node in range(len(net.caps))}
    for k, (a, b, _) in enumerate(net.resistors):
        links[a].append((k, b))
        links[b].append((k, a))
    for node, near in links.items():
        if len(near) > 2:
            raise SolverError(f"node {node} joins {len(near)} resistors; "
                              "the network is not a chain")
    if len(links[0]) > 1:
        raise SolverError("node 0 joins 2 resistors; the chain must start at node 0")

    order, ohms, used = [0], [], set()
    while True:
        ahead = [(k, node) for k, node in links[order[-1]] if k not in used]
        if not ahead:
            break
        k, node = ahead[0]
        used.add(k)
        order.append(node)
        ohms.append(float(net.resistors[k][2]))

    missing = sorted(set(links) - set(order))
    if missing:
        raise SolverError(f"node(s) {missing} are not on the chain from node 0; "
                          "the network is not a chain")
    if order[-1] != net.far:
        raise SolverError(f"the chain from node 0 ends at node {order[-1]}, "
                          f"not at the far node {net.far}")
    return order, ohms


def elmore_far(net):
    """Elmore delay in seconds from the source to the far node of a chain."""
    caps = _checked(net)
    order, ohms = _chain(net)

    along = [caps[node] for node in order]
    delay = float(net.r_source) * sum(along)
    for k, ohm in enumerate(ohms):
        delay += ohm * sum(along[k + 1:])
    if not (math.isfinite(delay) and delay > 0.0):
        raise SolverError(f"the Elmore delay to node {net.far} is {delay} s; "
                          "the far node needs resistance and capacitance before it")
    return delay


def _conductance(net):
    """G and the source vector b; with r_source == 0 the source is branch unknown n."""
    nodes = len(net.caps)
    size = nodes if net.r_source > 0.0 else nodes + 1
    g = np.zeros((size, size))
    b = np.zeros(size)
    for one, other, ohm in net.resistors:
        g[one, one] += 1.0 / ohm
        g[other, other] += 1.0 / ohm
        g[one, other] -= 1.0 / ohm
        g[other, one] -= 1.0 / ohm

    if net.r_source > 0.0:
        g[0, 0] += 1.0 / net.r_source
        b[0] = 1.0 / net.r_source
    else:
        g[0, nodes] = 1.0
        g[nodes, 0] = 1.0
        b[nodes] = 1.0
    return g, b


def _capacitance(net, size):
    cmat = np.zeros((size, size))
    for node, c in enumerate(net.caps):
        cmat[node, node] += c
    return cmat


def response(net, steps):
    """Times (s) and node voltages (one row a time point) of the step response over the window.

    The first step is two half steps, so the times run 0, h/2, h, 2h, ... to the window's end.
    """
    steps = _whole("steps", steps, MIN_STEPS)
    h = WINDOW * elmore_far(net) / steps

    g, b = _conductance(net)
    c = _capacitance(net, len(b))
    lu = lu_factor(g + (2.0 / h) * c)
    x = np.zeros(len(b))
    points = [x]

    # the trapezoidal factor of a node of tiny capacitance tends to -1, so a step can set it
    # ringing; the first step is two backward-Euler half steps, as simulators do after a
    # breakpoint. A half step of backward Euler has the same matrix, G + 2C/h.
    for _ in range(2):
        new = lu_solve(lu, b + (2.0 / h) * (c @ x))
        current = (2.0 / h) * (c @ (new - x))
        x = new
        points.append(x)

    # trapezoidal steps, carrying the capacitor currents C dv/dt
    for _ in range(steps - 1):
        new = lu_solve(lu, b + (2.0 / h) * (c @ x) + current)
        current = (2.0 / h) * (c @ (new - x)) - current
        x = new
        points.append(x)

    volts = np.array(points)[:, :len(net.caps)]
    if not np.all(np.isfinite(volts)):
        raise SolverError("the step response holds a value that is not finite")
    times = np.concatenate(([0.0, h / 2.0], h * np.arange(1, steps + 1)))
    return times, volts


def t50(net, steps):
    """Seconds from the source's 0 -> 1 step until v(far) first crosses 0.5."""
    times, volts = response(net, steps)
    far = volts[:, net.far]

    above = np.flatnonzero(far >= 0.5)
    if above.size == 0:
        raise SolverError(f"v(node {net.far}) reaches only {far.max():.4f} by {times[-1]:.4e} s, "
                          "the end of the window; it has no 50 % crossing")
    k = int(above[0])
    fraction = (0.5 - far[k - 1]) / (far[k] - far[k - 1])
    return float(times[k - 1] + fraction * (times[k] - times[k - 1]))
