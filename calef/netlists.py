import os
import re
import shutil
import subprocess
from pathlib import Path

from . import config

KINDS = ("extracted", "plain", "devices")
_CARD = re.compile(r"^[Cc]\S*\s")
_VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?$", re.I)
_SCALE = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15}


class NetlistError(Exception):
    pass


def path(kind, cell, build=config.BUILD):
    """Where a kind is written. `extracted` is Magic 8.3's flat C-only extraction of the kit's
    .mag with its ports in the kit subcircuit's order; `plain` is the kit's own subcircuit from
    libs.ref (no AD/AS/PD/PS, so no junction capacitance); `devices` is the extracted netlist
    without its capacitor cards, the pre-layout netlist of the interconnect study."""
    if kind not in KINDS:
        raise NetlistError(f"unknown netlist kind {kind!r}")
    return Path(build) / ("extracted" if kind == "extracted" else f"netlists/{kind}") / f"{cell}.spice"


def kit_subckt(spice_file, full):
    """The kit's subcircuit text of one cell, read where it lies."""
    spice_file = Path(spice_file)
    if not spice_file.is_file():
        raise NetlistError(f"{spice_file}: kit netlist not found")
    lines, inside = [], False
    for line in spice_file.read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", full]:
            inside = True
        if inside:
            lines.append(line)
            if words[:1] == [".ends"]:
                return "\n".join(lines) + "\n"
    raise NetlistError(f"{spice_file}: no subcircuit {full}" + (" (no .ends)" if inside else ""))


def ports(subckt_text):
    for line in subckt_text.splitlines():
        words = line.split()
        if words[:1] == [".subckt"]:
            return words[2:]
    raise NetlistError("no .subckt line")


def reorder_ports(text, order, source):
    """Set the .subckt line's ports to the kit's order; the sets must agree."""
    have = ports(text)
    if sorted(have) != sorted(order):
        raise NetlistError(f"{source}: ports {have} differ from the kit's {order}")
    return re.sub(r"^\.subckt\s+(\S+)\s+.*$", lambda m: f".subckt {m.group(1)} {' '.join(order)}",
                  text, count=1, flags=re.M)


def transistors(text):
    return sum(1 for line in text.splitlines() if line[:1] in ("X", "M", "x", "m"))


def drop_capacitors(text):
    return "".join(l + "\n" for l in text.splitlines() if not _CARD.match(l))


def farads(text):
    """A SPICE value with an optional scale suffix, or None where it does not parse."""
    m = _VALUE.match(text)
    return float(m.group(1)) * _SCALE[(m.group(2) or "").lower()] if m else None


def canonical(text, source):
    """The netlist with its capacitor cards in one fixed form.

    Magic's ext2spice orders and numbers the cards by heap address, so two extractions of a
    cell differ in bytes though not in value. Each card's nodes are put in sorted order, the
    cards sorted by node pair and value, placed where the first card stood and numbered again
    from C0; values keep their text. Every other line stays where it is."""
    lines, cards, at, after_card = [], [], None, False
    for n, line in enumerate(text.splitlines(), 1):
        if line.startswith("+") and after_card:
            raise NetlistError(f"{source}: line {n}: capacitor card continued on a '+' line")
        after_card = bool(_CARD.match(line))
        if not after_card:
            lines.append(line)
            continue
        words = line.split()
        value = farads(words[3]) if len(words) == 4 else None
        if value is None:
            raise NetlistError(f"{source}: line {n}: garbled capacitor card '{line}' "
                               "(expected: name, two nodes, a value)")
        a, b = sorted(words[1:3])
        cards.append((a, b, value, words[3]))
        if at is None:
            at = len(lines)
    if at is not None:
        cards.sort()
        lines[at:at] = [f"C{k} {a} {b} {v}" for k, (a, b, _, v) in enumerate(cards)]
    return "".join(l + "\n" for l in lines)


def extract(cfg, cell, build=config.BUILD):
    """Run Magic on the kit's .mag; write the three kinds and the cell's area (um^2)."""
    kit = cfg["kit"]
    full = config.full_name(cfg, cell)
    mag = Path(config.expand(kit["mag"]))
    if not (mag / f"{full}.mag").is_file():
        raise NetlistError(f"{mag / (full + '.mag')}: layout not found")
    if not shutil.which("magic"):
        raise NetlistError("magic: not found on PATH")
    run = Path(build) / "runs" / "extract" / cell
    if run.exists():
        shutil.rmtree(run)
    run.mkdir(parents=True)
    env = dict(os.environ, CALEF_CELL=full, CALEF_MAG=str(mag), CALEF_OUT=str(run), HOME=str(run))
    tcl = config.ROOT / "decks" / "extract.tcl"
    proc = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile",
                           config.expand(kit["magicrc"]), str(tcl)],
                          cwd=run, env=env, stdin=subprocess.DEVNULL,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (run / "magic.log").write_text(proc.stdout)
    out = run / f"{full}.spice"
    if proc.returncode != 0 or not out.is_file():
        raise NetlistError(f"{run / 'magic.log'}: Magic extraction of {full} failed")
    plain = kit_subckt(config.expand(kit["spice"]), full)
    text = canonical(reorder_ports(out.read_text(), ports(plain), out), out)
    if transistors(text) != transistors(plain):
        raise NetlistError(f"{out}: {transistors(text)} devices, the kit's netlist has {transistors(plain)}")
    header = f"* {full}: {{}}, written by calef.netlists from {{}}\n"
    _write(path("extracted", cell, build),
           header.format("Magic C-only extraction, capacitor cards sorted", f"{full}.mag") + text)
    _write(path("devices", cell, build),
           header.format("extracted devices, capacitor cards removed", f"{full}.mag") + drop_capacitors(text))
    _write(path("plain", cell, build), header.format("the kit's subcircuit", kit["spice"]) + plain)
    x0, y0, x1, y1 = (float(v) for v in (run / f"{full}.bbox").read_text().split())
    area = round(x1 - x0, 4) * round(y1 - y0, 4)
    _write(Path(build) / "extracted" / f"{cell}.area", f"{area:.6f}\n")
    return area


def area(cell, build=config.BUILD):
    p = Path(build) / "extracted" / f"{cell}.area"
    if not p.is_file():
        raise NetlistError(f"{p}: not found; run the extract stage")
    return float(p.read_text())


def read(kind, cell, build=config.BUILD):
    p = path(kind, cell, build)
    if not p.is_file():
        raise NetlistError(f"{p}: not found; run the extract stage")
    return p.read_text()


def _write(p, text):
    p.parent.mkdir(parents=True, exist_ok=True)
    tmp = p.with_suffix(p.suffix + ".tmp")
    tmp.write_text(text)
    tmp.replace(p)
