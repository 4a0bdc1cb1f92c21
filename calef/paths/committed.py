from collections import defaultdict

from . import bench as bench_mod
from . import render, run, table


class CommittedError(Exception):
    pass


def name(key):
    cell, pin, sense, state = key[:4]
    tail = f", FO{key[4]} {key[5]}" if len(key) > 4 else ""
    return f"{cell}.{pin} {{{state or 'no side pin'}}} ({sense}){tail}"


def decks_of(rows, path):
    """The committed rows by deck, with each deck's one window and checksum."""
    by_deck = defaultdict(list)
    for r in rows:
        by_deck[r.deck].append(r)
    out = {}
    for deck, mine in by_deck.items():
        windows, sums = {table.window_of(r) for r in mine}, {r.checksum for r in mine}
        if len(windows) != 1 or len(sums) != 1:
            raise CommittedError(f"{path}: {name(deck)}: {len(windows)} windows and {len(sums)} checksums "
                                 f"over one deck's rows, one of each expected")
        out[deck] = (windows.pop(), sums.pop(), mine)
    return out


def kept_of(decks, path):
    """(cell, pin) -> [(timing_sense, side state)] as the committed rows hold them, one state a sense."""
    kept = defaultdict(list)
    for cell, pin, sense, state in sorted(decks):
        if any(s == sense for s, _ in kept[(cell, pin)]):
            raise CommittedError(f"{path}: {cell}.{pin} ({sense}) has rows in two side states")
        kept[(cell, pin)].append((sense, state))
    return lambda cell, pin: kept.get((cell, pin), [])


def check(cfg, corner, committed, fresh, data, build, path):
    """Render every deck of the full job without simulating and hold the committed table to it:
    a missing or extra row, a sense of a pin without rows, or a checksum that differs from the
    rendering or from the fresh build's row of the same bench fails, naming the bench. Returns
    the count of decks held."""
    decks = decks_of(committed, path)
    kept = kept_of(decks, path)
    cells = cfg["cells"]["mission"]
    try:
        benches = run.benches(cfg, data, kept, cells, build)
        for cell in cells:
            _, _, found = bench_mod.states_of(data, cfg, cell, build)
            for pin, sense in sorted(found):
                if not any(s == sense for s, _ in kept(cell, pin)):
                    raise CommittedError(f"{path}: no {sense} rows of {cell}.{pin}; run the full job and "
                                         f"commit its paths.csv")
        digests = render.digests(cfg, corner, build)
        want = {k: render.checksum(cfg, corner, data, b, decks[k][0], digests, build) for k, b in benches.items()}
    except bench_mod.PathError as e:
        raise CommittedError(f"{path}: {e}") from None
    extra = sorted(set(decks) - set(want))
    if extra:
        raise CommittedError(f"{path}: rows of {name(extra[0])}, which the full job does not bench")
    for key, checksum in sorted(want.items()):
        _, held, rows = decks[key]
        if held != checksum:
            raise CommittedError(f"{path}: {name(key)}: the committed rows' checksum differs from the deck "
                                 f"rendered now; run the full job and commit its paths.csv")
        have = {(r.fanout, r.edge) for r in rows}
        expected = {(n, e) for n in benches[key].fanouts for e in table.EDGES}
        if have != expected:
            gone, extra = sorted(expected - have), sorted(have - expected)
            what = f"no row of FO{gone[0][0]} {gone[0][1]}" if gone else f"a row of FO{extra[0][0]} {extra[0][1]}, " \
                                                                        f"which the deck does not bench"
            raise CommittedError(f"{path}: {name(key)}: {what}")
    have = {r.key: r for r in committed}
    for r in fresh:
        if r.key not in have:
            raise CommittedError(f"{path}: no row of {name(r.key)}, which this build ran")
        if r.checksum != have[r.key].checksum:
            raise CommittedError(f"{path}: {name(r.key)}: this build's checksum differs from the committed row's; "
                                 f"run the full job and commit its paths.csv")
    return len(want)
