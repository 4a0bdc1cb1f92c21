import math
from dataclasses import dataclass
from pathlib import Path

from .. import arcs, config, kit, netlists, spice
from . import common, fanout

FIELDS = ["cell", "pin", "state", "device", "edge", "idsat_ma", "r_eq_ohm"]
DEVICES = {"pull_down": common.FALL, "pull_up": common.RISE}


class IdsatError(Exception):
    pass


@dataclass(frozen=True)
class Drive:
    cell: str
    pin: str
    state: str
    edge: str        # the output edge this device drives
    idsat: float     # A
    r_eq: float      # ohm


def equivalent_resistance(vdd, idsat):
    """R_eq = VDD / (2 IDSAT), the fan-out paper, Section II.B, equation 5."""
    if not (math.isfinite(idsat) and idsat > 0):
        raise IdsatError(f"IDSAT {idsat} A is not a positive current")
    return vdd / (2 * idsat)


def source_resistance(drives, cell, edge, where="build/data/idsat.csv"):
    """R_n drives a falling output and R_p a rising one (equation 7)."""
    try:
        return drives[(cell, edge)].r_eq
    except KeyError:
        raise IdsatError(f"{where}: no {edge} row of {cell}; run the idsat stage for it") from None


def ring_pins(cfg, corner, cells, build=config.BUILD):
    """Each cell's ring pin, from the FO4 averages of its extracted fan-out benches."""
    build = Path(build)
    data = kit.load(build / "kit" / f"{corner['name']}.json")
    path = build / "data" / "fanout_states.csv"
    tried = fanout.read_states(path)
    out = {}
    for cell in cells:
        pin, function = kit.output(data, cell)
        out[cell] = arcs.ring_pin(tried, cell, pin, function, kit.inputs(data, cell), path)
    return out


def deck(cfg, corner, rp, build=config.BUILD):
    ports = netlists.ports(netlists.read("extracted", rp.cell, build))
    sides = {p: f"side_{p.lower()}" for p in rp.state}
    vdd = corner["vdd"]
    return spice.render(
        "idsat.sp", cell=config.full_name(cfg, rp.cell), pin=rp.pin, when=rp.when, kind="extracted",
        header=spice.model_header(cfg, corner), netlist=common.netlist_include("extracted", rp.cell, build),
        vdd=vdd, sides="\n".join(f"v{p.lower()} side_{p.lower()} 0 {vdd if v else 0}" for p, v in rp.state.items()),
        down_ports=common.port_nodes(cfg, ports, dict(sides, **{rp.pin: "pin_on", rp.out: "ydown"})),
        up_ports=common.port_nodes(cfg, ports, dict(sides, **{rp.pin: "pin_off", rp.out: "yup"})),
        subckt=config.full_name(cfg, rp.cell), sweep_step=cfg["idsat"]["sweep_step"])


def measure(cfg, corner, rp, folder, build=config.BUILD):
    """IDSAT_n and IDSAT_p (A). The source sinks the pull-down's current and takes the
    pull-up's, so a current of the other sign means the devices or the rails are swapped."""
    log = spice.run(deck(cfg, corner, rp, build), folder)
    runs = spice.parse(log, folder / "deck.sp", 2, ["idsat_n", "idsat_p"])
    i_n, i_p = runs[0]["idsat_n"], runs[1]["idsat_p"]
    for name, value, sign in (("idsat_n", i_n, -1), ("idsat_p", i_p, 1)):
        if value is None:
            raise IdsatError(f"{folder / 'deck.sp'}: measure {name} failed")
        if not math.isfinite(value) or value * sign <= 0:
            raise IdsatError(f"{folder / 'deck.sp'}: {name} = {value} A has the wrong sign "
                             f"({'the pull-down sinks' if sign < 0 else 'the pull-up sources'} current)")
    return {"pull_down": -i_n, "pull_up": i_p}


def run(cfg, corner, cells, workers=None, build=config.BUILD):
    build = Path(build)
    pins = ring_pins(cfg, corner, cells, build)
    folder = build / "runs" / "idsat"
    n_tr = max(netlists.transistors(netlists.read("extracted", c, build)) for c in cells)
    jobs = [(c, lambda rp=rp: measure(cfg, corner, rp, folder / rp.cell, build)) for c, rp in pins.items()]
    got = common.pool(jobs, spice.workers(workers, 2 * n_tr, cfg), "idsat")
    rows = []
    for cell, rp in pins.items():
        for device, edge in DEVICES.items():
            i = got[cell][device]
            rows.append(dict(cell=cell, pin=rp.pin, state=rp.when, device=device, edge=edge,
                             idsat_ma=f"{i * 1e3:.7g}", r_eq_ohm=f"{equivalent_resistance(corner['vdd'], i):.7g}"))
    common.write_csv(build / "data" / "idsat.csv", rows, FIELDS, key=lambda r: (r["cell"], r["device"]),
                     replaced=lambda r: r["cell"] in cells)
    return rows


def read(path, vdd):
    """idsat.csv: {(cell, edge): Drive}. A garbled row, or an R_eq that is not VDD / (2 IDSAT)
    of its own row, fails naming the file."""
    path = Path(path)
    out = {}
    for n, r in common.read_table(path, FIELDS, IdsatError, "idsat"):
        try:
            idsat, r_eq = float(r["idsat_ma"]) * 1e-3, float(r["r_eq_ohm"])
        except (TypeError, ValueError):
            raise IdsatError(f"{path}: line {n}: garbled row {dict(r)}") from None
        if None in r or DEVICES.get(r["device"]) != r["edge"] or not (math.isfinite(idsat) and idsat > 0):
            raise IdsatError(f"{path}: line {n}: garbled row {dict(r)}")
        if abs(r_eq - equivalent_resistance(vdd, idsat)) > 1e-5 * r_eq:
            raise IdsatError(f"{path}: line {n}: R_eq {r_eq} ohm is not VDD / (2 IDSAT) at {vdd} V")
        key = (r["cell"], r["edge"])
        if key in out:
            raise IdsatError(f"{path}: line {n}: a second {r['edge']} row of {r['cell']}")
        out[key] = Drive(r["cell"], r["pin"], r["state"], r["edge"], idsat, r_eq)
    return out
