import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from .. import config, netlists
from ..benches import common

FIELDS = ["metal", "width_um", "length_um", "wire_r_ohm", "wire_c_ff", "r_ohm_per_um", "c_ff_per_um"]
SHORT = {"metal1": "met1", "metal2": "met2"}
_NODE = re.compile(r'^node\s+"a"\s+(\S+)\s+(\S+)\s')
_SCALE = re.compile(r"^scale\s+(\S+)\s+(\S+)\s+(\S+)\s*$")


class GeometryError(Exception):
    pass


@dataclass(frozen=True)
class Geometry:
    metal: str       # Magic's layer name
    width: float     # um
    length: float    # um

    @property
    def name(self):
        return f"{SHORT.get(self.metal, self.metal)}_w{self.width:g}_l{self.length:g}".replace(".", "p")


@dataclass(frozen=True)
class Wire:
    """A drawn wire: its geometry, Magic's resistance and capacitance, r and c per um."""
    geometry: Geometry
    r_ohm: float
    c_f: float

    @property
    def r_per_um(self):
        return self.r_ohm / self.geometry.length

    @property
    def c_per_um(self):
        return self.c_f / self.geometry.length


def geometries(cfg):
    """Every metal, width and length of config [wires]; a zero or negative size fails."""
    w = cfg["wires"]
    out = []
    for metal in w["metals"]:
        for width in w["widths_um"]:
            for length in w["lengths_um"]:
                out.append(checked(cfg, Geometry(metal, float(width), float(length))))
    if w["segments"] < 20:
        raise GeometryError(f"{cfg['_path']}: [wires] segments = {w['segments']}; a ladder needs at least 20")
    return out


def checked(cfg, g):
    if not (math.isfinite(g.width) and math.isfinite(g.length)) or g.width <= 0 or g.length <= 0:
        raise GeometryError(f"{cfg['_path']}: [wires] wire {g.metal} {g.width} um wide, {g.length} um long: "
                            "a width and a length must be positive")
    return g


def extract(cfg, geoms, folder):
    """Draw each wire alone in Magic, check it against the kit's DRC, and extract it. The
    capacitance is that of the wire itself; the resistance is r per um of one long wire of the
    same metal and width (Magic writes lumped resistance in whole ohms) times the length."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    long_length = float(cfg["wires"]["r_length_um"])
    drawn = list(geoms) + sorted({Geometry(g.metal, g.width, long_length) for g in geoms},
                                 key=lambda g: (g.metal, g.width))
    run_magic(cfg, drawn, folder)
    r_per_um = {}
    for g in drawn[len(geoms):]:
        r_per_um[(g.metal, g.width)] = lumped_resistance(folder / f"{g.name}.ext") / g.length
    return [Wire(g, r_per_um[(g.metal, g.width)] * g.length, capacitance(folder / f"{g.name}.spice"))
            for g in geoms]


def run_magic(cfg, drawn, folder):
    if not shutil.which("magic"):
        raise GeometryError("magic: not found on PATH")
    listing = " ".join(f"{g.name} {g.metal} {g.width:g} {g.length:g}" for g in drawn)
    env = dict(os.environ, CALEF_OUT=str(folder), CALEF_WIRES=listing, HOME=str(folder))
    tcl = config.ROOT / "decks" / "wire.tcl"
    proc = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", config.expand(cfg["kit"]["magicrc"]), str(tcl)],
                          cwd=folder, env=env, stdin=subprocess.DEVNULL,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / "magic.log").write_text(proc.stdout)
    if proc.returncode != 0:
        raise GeometryError(f"{folder / 'magic.log'}: Magic exited {proc.returncode} drawing the wires")
    for g in drawn:
        drc = folder / f"{g.name}.drc"
        if not drc.is_file():
            raise GeometryError(f"{drc}: not written; Magic did not finish wire {g.name} (see magic.log)")
        errors = drc.read_text().strip()
        if errors != "0":
            raise GeometryError(f"{drc}: wire {g.name} ({g.metal}, {g.width:g} um wide) has {errors or 'an unread count of'} "
                                "DRC error(s) in the kit's rules; a width below the minimum is one cause")


def lumped_resistance(ext):
    """The wire node's resistance (ohm) from Magic's .ext file, scaled by its rscale to milliohms."""
    if not ext.is_file():
        raise GeometryError(f"{ext}: not found; Magic did not extract the wire")
    rscale, r = None, None
    for line in ext.read_text().splitlines():
        m = _SCALE.match(line)
        if m:
            rscale = float(m.group(1))
        m = _NODE.match(line)
        if m:
            r = float(m.group(1))
    if rscale is None or r is None:
        raise GeometryError(f"{ext}: no scale line or no node \"a\" line")
    if r <= 0:
        raise GeometryError(f"{ext}: node \"a\" has resistance {r}; extraction with resistance was not on")
    return r * rscale / 1000.0


def capacitance(spice_file):
    """The one capacitor card of the wire's ext2spice netlist (F)."""
    if not spice_file.is_file():
        raise GeometryError(f"{spice_file}: not found; ext2spice did not write the wire")
    cards = [l.split() for l in spice_file.read_text().splitlines() if l[:1] in ("C", "c")]
    if len(cards) != 1 or len(cards[0]) != 4 or netlists.farads(cards[0][3]) is None:
        raise GeometryError(f"{spice_file}: expected one capacitor card (name, two nodes, a value), found {len(cards)}")
    c = netlists.farads(cards[0][3])
    if c <= 0:
        raise GeometryError(f"{spice_file}: wire capacitance {cards[0][3]} is not positive")
    return c


def write(path, wires, first_line):
    rows = [dict(metal=w.geometry.metal, width_um=f"{w.geometry.width:g}", length_um=f"{w.geometry.length:g}",
                 wire_r_ohm=f"{w.r_ohm:.6g}", wire_c_ff=f"{w.c_f * 1e15:.6g}",
                 r_ohm_per_um=f"{w.r_per_um:.6g}", c_ff_per_um=f"{w.c_per_um * 1e15:.6g}") for w in wires]
    return common.write_table(path, FIELDS, rows, first_line=first_line)


def read(path):
    """wire_rc.csv: {Geometry: Wire}; a missing file or a garbled or non-positive row fails."""
    path = Path(path)
    out = {}
    for n, r in common.read_table(path, FIELDS, GeometryError, "wires"):
        try:
            g = Geometry(r["metal"], float(r["width_um"]), float(r["length_um"]))
            vals = [float(r[k]) for k in FIELDS[3:]]
        except (TypeError, ValueError):
            raise GeometryError(f"{path}: line {n}: garbled row {dict(r)}") from None
        if None in r or not all(math.isfinite(v) and v > 0 for v in [g.width, g.length] + vals):
            raise GeometryError(f"{path}: line {n}: garbled or non-positive row {dict(r)}")
        if g in out:
            raise GeometryError(f"{path}: line {n}: a second row of wire {g.name}")
        out[g] = Wire(g, vals[0], vals[1] * 1e-15)
    return out


def ladder_nodes(segments, near, far, wire=True, tag=""):
    """The ladder's nodes from near to far; with no wire, the near end shorted to the far one.
    `tag` ends each inner node's name, so that several ladders share a deck."""
    if segments < 1:
        raise GeometryError(f"a ladder of {segments} segments has no section")
    if not wire:
        return [near, far]
    return [near] + [f"w{k}{tag}" for k in range(1, segments)] + [far]


def ladder_cards(wire, segments, near, far, tag=""):
    """The wire as `segments` pi sections: each section's resistance in series, half its
    capacitance at each end, so the end nodes hold C/2N and the inner ones C/N (summed per node).
    With no wire (None), a 0 V source joins the two ends. `tag` ends every card and inner node name."""
    if wire is None:
        return [f"vnowire{tag} {near} {far} 0"]
    nodes = ladder_nodes(segments, near, far, tag=tag)
    r, c = wire.r_ohm / segments, wire.c_f / segments
    cards = [f"rw{k}{tag} {a} {b} {r:.9g}" for k, (a, b) in enumerate(zip(nodes, nodes[1:]), 1)]
    for k, node in enumerate(nodes):
        share = c / 2 if k in (0, segments) else c
        cards.append(f"cw{k}{tag} {node} 0 {share:.9g}")
    return cards
