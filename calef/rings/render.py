import hashlib
import re
from pathlib import Path

from .. import config, netlists
from ..benches import cin, common
from ..liberty import merge, view, writer
from ..wires import render as wires_render
from . import lap, netlist, spef, window

_COMMENT = re.compile(r"/\*.*?\*/", re.S)


def kit_liberty(cfg, corner):
    return Path(config.expand(cfg["kit"]["liberty"], lib_corner=corner["lib_corner"]))


def project_liberty(cfg, corner, build):
    return Path(build) / "lib" / f"calef_{cfg['kit']['name']}_{corner['name']}.lib"


def view_path(cfg, corner, build, ring):
    """The ring's state view of the project Liberty."""
    stem = project_liberty(cfg, corner, build).stem
    return Path(build) / "lib" / "views" / f"{stem}.{ring.cell}.{view.tag(ring.pin, ring.state)}.lib"


def state_views(cfg, corner, build, rings):
    """The text of each ring's state view by (cell, pin, when), from one reading of the project
    Liberty."""
    source = project_liberty(cfg, corner, build)
    try:
        lib = merge.read(source)
        return {k: view.text(lib, config.full_name(cfg, k[0]), k[1], k[2], source)
                for k in sorted({r.state_key for r in rings})}
    except writer.LibertyError as e:
        raise netlist.RingError(str(e)) from None


def text_digest(text):
    """SHA-256 of a Liberty's text without its comments: the merge's banner names the cells built
    in the run, which differ between the full job and CI while the library does not."""
    return hashlib.sha256(_COMMENT.sub("", text).encode()).hexdigest()


def liberty_digest(path):
    path = Path(path)
    if not path.is_file():
        raise netlist.RingError(f"{path}: Liberty not found")
    return text_digest(path.read_text())


def first_slew(data, cell):
    """The lap's first input transition (library units): the kit grid's middle slew."""
    return cin.middle_slew(data["cells"][cell])


def lap_env(cfg, ring, liberty, spef_path, slew, sdf_in="", sdf_out="", passes=None):
    rc = cfg["rings"]
    return {"CALEF_LIB": str(liberty), "CALEF_VERILOG": "lap.v", "CALEF_TOP": "lap",
            "CALEF_SPEF": str(spef_path), "CALEF_SDF_IN": str(sdf_in), "CALEF_SDF_OUT": str(sdf_out),
            "CALEF_STAGE": stage_pin(ring), "CALEF_END": end_pin(ring),
            "CALEF_SLEW_RISE": f"{slew[0]:.6f}", "CALEF_SLEW_FALL": f"{slew[1]:.6f}",
            "CALEF_PASSES": str(rc["slew_passes"] if passes is None else passes),
            "CALEF_SETTLE_PCT": f"{rc['slew_settle_pct']:g}"}


def stage_pin(ring):
    return f"x2/{ring.pin}"


def end_pin(ring):
    return f"xend/{ring.pin}"


def text(cfg, corner, hdr, data, facts, ring, digests, build):
    """What a ring's figures are made from, without the machine's paths: the ngspice deck with its
    ladders and its first window, the extracted netlist, the lap's Verilog and SPEF, decks/lap.tcl
    and its settings, and the digests of the project Liberty, the ring's state view and the kit
    Liberty."""
    full = config.full_name(cfg, ring.cell)
    point = window.first_point(cfg, facts[full], hdr, ring, "the project Liberty")
    path = netlists.path("extracted", ring.cell, build)
    if not path.is_file():
        raise netlist.RingError(f"{path}: not found; extract {ring.cell} (python -m calef extract)")
    slew = first_slew(data, ring.cell)
    env = lap_env(cfg, ring, "LIBERTY", "lap.spef" if ring.wire is not None else "", (slew, slew))
    parts = [netlist.deck(cfg, corner, hdr, ring, point, build), path.read_text(), netlist.verilog(cfg, ring),
             spef.text(cfg, ring) if ring.wire is not None else "", lap.SCRIPT.read_text(),
             "".join(f"{k}={v}\n" for k, v in sorted(env.items())),
             f"project Liberty {digests['project']}\nstate view {digests['views'][ring.state_key]}\n"
             f"kit Liberty {digests['kit']}\n"]
    return wires_render.normalise("\n".join(parts), build)


def checksum(cfg, corner, hdr, data, facts, ring, digests, build):
    return hashlib.sha256(text(cfg, corner, hdr, data, facts, ring, digests, build).encode()).hexdigest()


def digests(cfg, corner, build, views=None):
    """The digests of the project and kit Liberty, and of each state view's text in `views`
    (state_views' answer)."""
    return {"project": liberty_digest(project_liberty(cfg, corner, build)),
            "kit": liberty_digest(kit_liberty(cfg, corner)),
            "views": {k: text_digest(v) for k, v in (views or {}).items()}}


def facts_of(cfg, corner, cells, build):
    return window.liberty_facts(project_liberty(cfg, corner, build), [config.full_name(cfg, c) for c in cells])


def header(data):
    return common.header_si(data["header"])
