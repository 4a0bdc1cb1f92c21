import argparse
import sys
from dataclasses import dataclass

from . import config


@dataclass(frozen=True)
class Worst:
    value: float
    what: str


def worst_error(tables, describe, nothing, laps=(("", "error_pct"),)):
    """The figure of largest abs(error) over several (label, rows) tables, each row giving one
    error a (name, field) of `laps`; a tie goes to the first row given and, within a row, to the
    first of `laps`. `describe(row, name)` names it. No row at all raises `nothing`."""
    best = None
    for label, rows in tables:
        for r in rows:
            for name, field in laps:
                value = abs(getattr(r, field))
                if best is None or value > best.value:
                    best = Worst(value, f"{describe(r, name)} ({label})")
    if best is None:
        raise nothing
    return best


def main(argv, part, about, committed, judged, errors, counted):
    """A part's [[bench]] command: `judged(cfg, corner, build, committed)` gives ({figure: Worst},
    count of items rendered); each figure is printed as `name = value`, its item on stderr. Any
    of `errors` prints the reason and exits 1 with no figure."""
    ap = argparse.ArgumentParser(prog=f"python -m calef.{part}.gates", description=about)
    ap.add_argument("--build", default=str(config.BUILD))
    ap.add_argument("--config", default=str(config.DEFAULT))
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--committed", default=str(committed))
    args = ap.parse_args(argv)
    try:
        cfg = config.load(args.config)
        got, count = judged(cfg, config.corner(cfg, args.corner), args.build, args.committed)
    except errors + (config.ConfigError, KeyError) as e:
        print(f"{part}: error: {e}", file=sys.stderr)
        return 1
    print(f"# {args.committed}: {count} {counted} rendered, every checksum equal", file=sys.stderr)
    for name, w in got.items():
        print(f"{name} = {w.value:.4g}")
        print(f"# {name}: {w.what}", file=sys.stderr)
    return 0
