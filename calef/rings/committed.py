from collections import defaultdict

from . import netlist, render, run


class CommittedError(Exception):
    pass


def pins_of(cfg, rows, path):
    """Each cell's ring pin and slowest state as the committed rows hold them: the rows of a cell
    share one pin, and its slowest stages stand in one state alone."""
    by_cell = defaultdict(list)
    for r in rows:
        by_cell[r.cell].append(r)
    slow = set(cfg["rings"]["slowest_stages"]) - set(cfg["rings"]["stages"])
    out = {}
    for cell in cfg["cells"]["mission"]:
        mine = by_cell.get(cell)
        if not mine:
            raise CommittedError(f"{path}: no ring of {cell}; run the full job and commit its rings.csv")
        pins = {r.pin for r in mine}
        states = {r.state for r in mine if r.stages in slow}
        if len(pins) != 1 or len(states) != 1:
            raise CommittedError(f"{path}: {cell} has rings on {len(pins)} pins and its slowest stages in "
                                 f"{len(states)} states, one of each expected")
        out[cell] = (pins.pop(), states.pop())
    return out


def name(key):
    cell, pin, state, stages, fanout, width = key
    return f"{cell} ring on {pin} {{{state or 'no side pin'}}}, N = {stages}, FO{fanout}, {width} wire"


def check(cfg, corner, committed, fresh, data, wires, build, path):
    """Render every ring of the full job without simulating and hold the committed table to it:
    a missing or extra ring, or a checksum that differs from the rendering or from the fresh
    build's row of the same ring, fails naming the ring. Returns the count of rings held."""
    pins = pins_of(cfg, committed, path)
    try:
        specs = run.specs(cfg, data, pins, wires)
        digests = render.digests(cfg, corner, build, render.state_views(cfg, corner, build, specs.values()))
        facts = render.facts_of(cfg, corner, sorted(pins), build)
        hdr = render.header(data)
        want = {k: render.checksum(cfg, corner, hdr, data, facts, ring, digests, build) for k, ring in specs.items()}
    except netlist.RingError as e:
        raise CommittedError(str(e)) from None
    have = {r.key: r for r in committed}
    for key, checksum in sorted(want.items()):
        if key not in have:
            raise CommittedError(f"{path}: no row of the {name(key)}; run the full job and commit its rings.csv")
        if have[key].checksum != checksum:
            raise CommittedError(f"{path}: {name(key)}: the committed row's checksum differs from the ring rendered "
                                 f"now; run the full job and commit its rings.csv")
        held_to(path, key, have[key], specs[key])
    extra = sorted(set(have) - set(want))
    if extra:
        raise CommittedError(f"{path}: a row of the {name(extra[0])}, which the full job does not build")
    for r in fresh:
        if r.key not in have:
            raise CommittedError(f"{path}: no row of the {name(r.key)}, which this build ran")
        if r.checksum != have[r.key].checksum:
            raise CommittedError(f"{path}: {name(r.key)}: this build's checksum differs from the committed row's; "
                                 f"run the full job and commit its rings.csv")
    return len(want)


def held_to(path, key, row, ring):
    """A row's own wire columns are those of the ring rendered now."""
    g = ring.wire.geometry if ring.wire is not None else None
    expected = (g.metal, g.width, g.length) if g else (netlist.NO_WIRE, 0.0, 0.0)
    if (row.metal, row.width_um, row.length_um) != expected:
        raise CommittedError(f"{path}: {name(key)}: wire {row.metal} {row.width_um:g} um x {row.length_um:g} um "
                             f"differs from {expected[0]} {expected[1]:g} um x {expected[2]:g} um of the ring rendered now")
