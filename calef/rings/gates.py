import sys
from pathlib import Path

from .. import config, gate, kit, netlists, spice
from ..benches import cin
from ..wires import geometry
from . import committed, lap, netlist, table

COMMITTED = config.ROOT / "reports" / "rings.csv"


class GateError(Exception):
    pass


# each ring's two laps: the project Liberty as a team's STA reads it, and the ring's state view
LAPS = (("project Liberty", "error_pct"), ("state view", "view_error_pct"))


def describe(r, lap=LAPS[0][0]):
    period, error = (r.sta_period_ps, r.error_pct) if lap == LAPS[0][0] else (r.view_period_ps, r.view_error_pct)
    return (f"{r.cell} ring on {r.pin} {{{r.state or 'no side pin'}}}, N = {r.stages}, FO{r.fanout}, {r.wire} wire: "
            f"STA on the {lap} {period:.6g} ps against ngspice {r.ngspice_period_ps:.6g} ps ({error:+.2f} %)")


def worst_lap(tables):
    """The lap of largest abs(error) over both laps of every row of several (label, rows) tables;
    a tie goes to the first row given and, within a row, to the project Liberty's lap."""
    return gate.worst_error(tables, describe, GateError("no ring to judge"), LAPS)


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


def figures(cfg, corner, build, committed_path):
    worst, count = judged(cfg, corner, build, committed_path)
    return {"worst_lap_error_pct": worst}, count


def main(argv=None):
    return gate.main(argv, "rings", "the worst ring lap error, on the project Liberty and on each ring's state "
                                    "view, over build/data/rings.csv and the committed reports/rings.csv",
                     COMMITTED, figures,
                     (GateError, table.TableError, committed.CommittedError, netlist.RingError, lap.LapError,
                      geometry.GeometryError, kit.KitError, cin.CinError, spice.RunError, netlists.NetlistError),
                     "rings")


if __name__ == "__main__":
    sys.exit(main())
