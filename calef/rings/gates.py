import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import config, kit, netlists, spice
from ..benches import cin
from ..wires import geometry
from . import committed, lap, netlist, table

COMMITTED = config.ROOT / "reports" / "rings.csv"


class GateError(Exception):
    pass


@dataclass(frozen=True)
class Worst:
    value: float
    what: str


def describe(r):
    return (f"{r.cell} ring on {r.pin} {{{r.state or 'no side pin'}}}, N = {r.stages}, FO{r.fanout}, {r.wire} wire: "
            f"STA {r.sta_period_ps:.6g} ps against ngspice {r.ngspice_period_ps:.6g} ps ({r.error_pct:+.2f} %)")


def worst_lap(tables):
    """The ring of largest abs(lap error) over several (label, rows) tables; a tie goes to the
    first row given."""
    best = None
    for label, rows in tables:
        for r in rows:
            if best is None or abs(r.error_pct) > best.value:
                best = Worst(abs(r.error_pct), f"{describe(r)} ({label})")
    if best is None:
        raise GateError("no ring to judge")
    return best


def judged(cfg, corner, build, committed_path):
    """The worst lap error over this build's rings and every committed row, once the committed
    table has been held to the rings rendered now."""
    build = Path(build)
    data = kit.load(build / "kit" / f"{corner['name']}.json")
    fresh = table.read(build / "data" / "rings.csv")
    held = table.read(committed_path)
    wires = netlist.wires_of(cfg, geometry.read(build / "data" / "wire_rc.csv"))
    count = committed.check(cfg, corner, held, fresh, data, wires, build, committed_path)
    return worst_lap((("this build", fresh), (str(committed_path), held))), count


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m calef.rings.gates",
                                 description="the worst ring lap error over build/data/rings.csv and the "
                                             "committed reports/rings.csv")
    ap.add_argument("--build", default=str(config.BUILD))
    ap.add_argument("--config", default=str(config.DEFAULT))
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--committed", default=str(COMMITTED))
    args = ap.parse_args(argv)
    try:
        cfg = config.load(args.config)
        worst, count = judged(cfg, config.corner(cfg, args.corner), args.build, args.committed)
    except (GateError, table.TableError, committed.CommittedError, netlist.RingError, lap.LapError,
            geometry.GeometryError, kit.KitError, cin.CinError, config.ConfigError, spice.RunError,
            netlists.NetlistError, KeyError) as e:
        print(f"rings: error: {e}", file=sys.stderr)
        return 1
    print(f"# {args.committed}: {count} rings rendered, every checksum equal", file=sys.stderr)
    print(f"worst_lap_error_pct = {worst.value:.4g}")
    print(f"# worst_lap_error_pct: {worst.what}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
