from pathlib import Path

from .. import config, kit, spice
from ..benches import cin, common, idsat
from . import cells as cellruns
from . import elmore, geometry, linear, render, table

class WiresError(Exception):
    pass


def drivers_of(cfg, corner, cells, build):
    build = Path(build)
    drives = idsat.read(build / "data" / "idsat.csv", corner["vdd"])
    cins = cin.read(build / "data" / "cin.csv")
    pins = idsat.ring_pins(cfg, corner, cells, build)
    out = {}
    for cell, rp in pins.items():
        r_eq = {e: idsat.source_resistance(drives, cell, e, build / "data" / "idsat.csv") for e in linear.EDGES}
        if any(drives[(cell, e)].pin != rp.pin for e in linear.EDGES):
            raise WiresError(f"{build / 'data' / 'idsat.csv'}: its rows of {cell} are not of the ring pin {rp.pin}; "
                             f"run the idsat stage")
        record = cin.lookup(cins, cell, rp.pin)
        out[cell] = cellruns.Driver(rp, r_eq, {e: record[f"{e}_capacitance"] * 1e-12 for e in linear.EDGES})
    return out


def draw(cfg, build):
    """The wires drawn and extracted in Magic, read back from wire_rc.csv so that every later
    use takes the digits the file holds."""
    path = Path(build) / "data" / "wire_rc.csv"
    drawn = geometry.extract(cfg, geometry.geometries(cfg), Path(build) / "runs" / "wires" / "magic")
    geometry.write(path, drawn, first_line="r and c of each drawn wire, Magic's extraction (python -m calef wires)")
    read = geometry.read(path)
    return [read[w.geometry] for w in drawn]


def run(cfg, corner, cells, workers=None, build=config.BUILD):
    build = Path(build)
    folder = build / "runs" / "wires"
    drivers = drivers_of(cfg, corner, cells, build)
    wires = draw(cfg, build)

    nets = linear.networks(wires, drivers)
    jobs = [(n.name, lambda n=n: linear.simulate(cfg, corner, n, folder / "linear" / n.name)) for n in nets]
    spiced = common.pool(jobs, spice.workers(workers, 0, cfg), "wires linear")
    rows = []
    for n in nets:
        rows.append(table.row(n, table.SOLVER, linear.solve(cfg, n)))
        rows.append(table.row(n, table.NGSPICE, spiced[n.name]))
        if n.source == table.STEP:
            rows.append(table.row(n, table.ELMORE, elmore.delay(n.wire.r_ohm, n.wire.c_f)))

    data = kit.load(build / "kit" / f"{corner['name']}.json")
    rows += cellruns.run(cfg, corner, drivers, wires, cellruns.slews(data, drivers), folder / "cells", workers, build)
    rows = render.stamp(cfg, corner, rows, wires, data, build)
    table.write(build / "data" / "wires.csv", rows,
                       first_line="the 50 % delay of each wire network four ways (python -m calef wires)")
    return rows, wires, drivers


def commit(path, out, run_name):
    """The full job's table, copied to the committed reports/wires.csv with its run named."""
    return common.commit_table(path, out, f"the 50 % delay of each wire network of the full job, {run_name} "
                                          f"(python -m calef wires); each row's checksum is of its network's "
                                          f"rendered inputs")


def not_run(cfg, cells):
    """Mission cells outside this run's scope."""
    return [c for c in cfg["cells"]["mission"] if c not in cells]
