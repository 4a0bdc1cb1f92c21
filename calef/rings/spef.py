from .. import config
from ..wires import geometry
from . import netlist

HEADER = """*SPEF "IEEE 1481-1998"
*DESIGN "{design}"
*DATE "not recorded"
*VENDOR "CALEF"
*PROGRAM "calef.rings.spef"
*VERSION "1"
*DESIGN_FLOW "PIN_CAP NONE" "NAME_SCOPE LOCAL"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY
"""


def net(name, driver, receivers, wire, segments, cell):
    """One D_NET: the wire's pi ladder from the driver pin to the first receiver pin, its inner
    nodes name:1 ... name:N-1; the other receivers join the far pin through 0 ohm, as they share
    the far node in the ngspice ring. Capacitance in pF, resistance in ohm."""
    nodes = geometry.ladder_nodes(segments, driver, receivers[0])
    nodes = [nodes[0]] + [f"{name}:{k}" for k in range(1, segments)] + [nodes[-1]]
    r, c = wire.r_ohm / segments, wire.c_f / segments / 1e-12
    lines = [f"*D_NET {name} {wire.c_f / 1e-12:.9g}", "*CONN", f"*I {driver} O *D {cell}"]
    lines += [f"*I {p} I *D {cell}" for p in receivers]
    lines.append("*CAP")
    for k, node in enumerate(nodes):
        share = c / 2 if k in (0, segments) else c
        lines.append(f"{k + 1} {node} {share:.9g}")
    lines.append("*RES")
    resistors = [(a, b, r) for a, b in zip(nodes, nodes[1:])] + [(receivers[0], p, 0.0) for p in receivers[1:]]
    lines += [f"{k} {a} {b} {value:.9g}" for k, (a, b, value) in enumerate(resistors, 1)]
    lines.append("*END")
    return "\n".join(lines) + "\n"


def text(cfg, ring, module="lap"):
    """The lap's SPEF: one D_NET a stage's output net; a ring with no wire has none."""
    if ring.wire is None:
        raise netlist.RingError(f"{ring.describe()}: no wire, so no SPEF")
    full = config.full_name(cfg, ring.cell)
    out = [HEADER.format(design=module)]
    for k in range(1, ring.stages + 1):
        out.append(net(f"n{k}", f"x{k}:{ring.out}", netlist.receivers(ring, k), ring.wire,
                       cfg["wires"]["segments"], full))
    return "\n".join(out)
