import sys
from pathlib import Path

from .. import config, gate, kit, netlists, spice
from ..benches import cin, fanout
from . import bench, committed, sta, table

COMMITTED = config.ROOT / "reports" / "paths.csv"
ERRORS = (table.TableError, committed.CommittedError, bench.PathError, sta.StaError, fanout.FanoutError,
          kit.KitError, cin.CinError, spice.RunError, netlists.NetlistError)


class GateError(Exception):
    pass


def describe(r):
    return (f"{r.cell}.{r.pin} {{{r.state or 'no side pin'}}} ({r.timing_sense}) FO{r.fanout}, {r.edge} at the output: "
            f"STA {r.sta_ps:.6g} ps against ngspice {r.ngspice_ps:.6g} ps ({r.error_pct:+.2f} %)")


def worst_path(tables):
    """The bench and edge of largest abs(path error) over several (label, rows) tables; a tie goes
    to the first row given."""
    return gate.worst_error(tables, lambda r, _: describe(r), GateError("no path to judge"))


def judged(cfg, corner, build, committed_path):
    """The worst path error over this build's benches and every committed row, once the committed
    table has been held to the decks rendered now."""
    build = Path(build)
    data = kit.load(build / "kit" / f"{corner['name']}.json")
    fresh = table.read(build / "data" / "paths.csv")
    held = table.read(committed_path)
    count = committed.check(cfg, corner, held, fresh, data, build, committed_path)
    return worst_path((("this build", fresh), (str(committed_path), held))), count


def figures(cfg, corner, build, committed_path):
    worst, count = judged(cfg, corner, build, committed_path)
    return {"worst_path_error_pct": worst}, count


def main(argv=None):
    return gate.main(argv, "paths", "the worst timed path error over build/data/paths.csv and the committed "
                                    "reports/paths.csv", COMMITTED, figures, ERRORS + (GateError,), "decks")


if __name__ == "__main__":
    sys.exit(main())
