import hashlib

from .. import netlists
from ..rings import netlist as ring_netlist
from ..rings import render as ring_render
from ..wires import render as wires_render
from . import bench as bench_mod
from . import sta


def digests(cfg, corner, build):
    """SHA-256 of the project and kit Liberty, comments left out."""
    try:
        return ring_render.digests(cfg, corner, build)
    except ring_netlist.RingError as e:
        raise bench_mod.PathError(str(e)) from None


def libraries(cfg, corner, build):
    return {"project": ring_render.project_liberty(cfg, corner, build).resolve(),
            "kit": ring_render.kit_liberty(cfg, corner)}


def slew(data, bench):
    """The bench ramp's transition in library units: the kit grid's middle slew."""
    return ring_render.first_slew(data, bench.cell)


def text(cfg, corner, data, bench, stop_text, digests_, build):
    """What a deck's rows are made from, without the machine's paths: the fan-out deck in its first
    window, the extracted netlist, the benches' Verilog, decks/path.tcl and its settings, and the
    digests of the project and kit Liberty."""
    path = netlists.path("extracted", bench.cell, build)
    if not path.is_file():
        raise bench_mod.PathError(f"{path}: not found; extract {bench.cell} (python -m calef extract)")
    env = sta.env(bench, "LIBERTY", slew(data, bench))
    parts = [bench_mod.deck(cfg, corner, data, bench, float(stop_text) * 1e-9, build), path.read_text(),
             bench_mod.verilog(cfg, bench), sta.SCRIPT.read_text(),
             "".join(f"{k}={v}\n" for k, v in sorted(env.items())),
             f"project Liberty {digests_['project']}\nkit Liberty {digests_['kit']}\n"]
    return wires_render.normalise("\n".join(parts), build)


def checksum(cfg, corner, data, bench, stop_text, digests_, build):
    return hashlib.sha256(text(cfg, corner, data, bench, stop_text, digests_, build).encode()).hexdigest()
