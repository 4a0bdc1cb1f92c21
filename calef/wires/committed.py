from collections import defaultdict

from . import cells, render, table


class CommittedError(Exception):
    pass


def by_network(rows):
    out = defaultdict(list)
    for r in rows:
        out[r.network].append(r)
    return out


def check(cfg, corner, committed, fresh, data, wires, build, path):
    """Render every network of the full job without simulating and hold the committed table to
    it: a missing or extra network, or a checksum that differs from the rendering or from the
    fresh build's row of the same network, fails naming the network. Returns the count of
    networks held."""
    try:
        drivers = {c: render.driver_of(data, c, committed, path) for c in cfg["cells"]["mission"]}
        specs = render.specs(wires, drivers, cells.slews(data, drivers))
        want = render.checksums(cfg, corner, specs, data, build)
    except render.RenderError as e:
        raise CommittedError(str(e)) from None
    have = by_network(committed)
    for key, checksum in sorted(want.items()):
        if key not in have:
            raise CommittedError(f"{path}: no row of {render.name(key)}; run the full job and commit its wires.csv")
        if have[key][0].checksum != checksum:
            raise CommittedError(f"{path}: {render.name(key)}: the committed row's checksum differs from its "
                                 f"network rendered now; run the full job and commit its wires.csv")
        held_to(path, key, have[key], render.inputs_of(specs[key], key[1]))
    extra = sorted(set(have) - set(want))
    if extra:
        raise CommittedError(f"{path}: a row of {render.name(extra[0])}, which the full job does not build")
    for key, rows in sorted(by_network(fresh).items()):
        if key not in have:
            raise CommittedError(f"{path}: no row of {render.name(key)}, which this build ran")
        if rows[0].checksum != have[key][0].checksum:
            raise CommittedError(f"{path}: {render.name(key)}: this build's checksum differs from the committed "
                                 f"row's; run the full job and commit its wires.csv")
    return len(want)


def held_to(path, key, rows, expected):
    """Each row of a network must carry the inputs it was rendered from: the checksum covers the
    deck, and a row's own r, c, source and load are what the gates read."""
    for r in rows:
        for field in render.INPUTS:
            if getattr(r, field) != getattr(expected, field):
                raise CommittedError(f"{path}: {render.name(key)}, {r.method} row: {field} {getattr(r, field)!r} "
                                     f"differs from {getattr(expected, field)!r} of the network rendered now")
