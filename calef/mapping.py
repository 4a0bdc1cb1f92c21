"""Yosys and its ABC read a Liberty file through a Liberty-to-SCL cache under TMPDIR, keyed by the
file's path and modification second, not its content, so a library rewritten in place can be
served stale. Each Yosys run here gets a short TMPDIR of its own, which also avoids ABC's hang
where TERM is unset and TMPDIR is long.
"""
import json
import os
import re
import shutil
import signal
import subprocess
import tempfile
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from . import config, spice

DESIGN = config.ROOT / "tests" / "cases" / "map_design.v"
# a guard against a hung yosys, which fails the step when it fires
TIMEOUT_S = 300
METHOD = "miter -equiv, sat -prove"

# ABC's notice on reading a library without a buffer cell, as printed
BUFFER_NOTICE = ("ABC: Warnings: genlib library reader cannot detect the buffer gate.",
                 "ABC: Some parts of the supergate-based technology mapper may not work correctly.")
TROUBLE = re.compile(r"\b(warnings?|errors?|fatal|fault|abort(ed)?|assertion|cannot|unsupported)\b", re.IGNORECASE)
SCL = re.compile(r"^ABC: \+ read_scl (\S+)")
SHOWN = re.compile(r"^\s+\\(in|gold|gate)_(\S+)\s+\S+\s+\S+\s+(\S+)\s*$")
PROVED = "SAT proof finished - no model found: SUCCESS!"
DISPROVED = "SAT proof finished - model found: FAIL!"


class MapError(Exception):
    """A mapping or proof that failed: the message names the file and the reason."""


@dataclass
class Mapping:
    netlist: Path
    counts: dict
    cell_area: dict
    area: float
    notices: int


@dataclass
class Proof:
    inputs: int
    outputs: int
    method: str
    result: str


def render(name, folder, **fields):
    """A Yosys script template of decks/, filled in and written into the run folder."""
    try:
        text = spice.render(name, **fields)
    except spice.RunError as e:
        raise MapError(str(e)) from None
    script = Path(folder) / name
    script.write_text(text)
    return script


def yosys(script, log):
    """Run one script in its own folder: (return code, log text, the TMPDIR it had)."""
    if not shutil.which("yosys"):
        raise MapError(f"{script}: yosys not found on PATH")
    with tempfile.TemporaryDirectory(prefix="calef-map-", dir="/tmp") as tmp:
        proc = subprocess.Popen(["yosys", "-s", script.name], cwd=script.parent, env=dict(os.environ, TMPDIR=tmp),
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                start_new_session=True)
        try:
            text, _ = proc.communicate(timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired:
            os.killpg(proc.pid, signal.SIGKILL)
            text, _ = proc.communicate()
            log.write_text(text)
            raise MapError(f"{log}: yosys did not finish {script.name} in {TIMEOUT_S} s") from None
    log.write_text(text)
    return proc.returncode, text, tmp


def screen(text):
    """(lines that fail a run, times the buffer notice was printed) of a Yosys log."""
    lines = [line.rstrip() for line in text.splitlines()]
    bad, notices, k = [], 0, 0
    while k < len(lines):
        if tuple(lines[k:k + 2]) == BUFFER_NOTICE:
            notices += 1
            k += 2
            continue
        if TROUBLE.search(lines[k]) or lines[k] == BUFFER_NOTICE[1]:
            bad.append(lines[k])
        k += 1
    return bad, notices


def check(log, text, code, doing):
    """The times the buffer notice was printed; any other warning, error or crash fails."""
    bad, notices = screen(text)
    if code < 0:
        bad.append(f"yosys killed by signal {-code}")
    elif code:
        bad.append(f"yosys exited {code}")
    elif "End of script." not in text:
        bad.append("the log ends before the end of the script")
    if bad:
        bad = list(dict.fromkeys(bad))
        quoted = " | ".join(f"'{line.strip()}'" for line in bad[:6])
        more = f" and {len(bad) - 6} more" if len(bad) > 6 else ""
        raise MapError(f"{log}: {doing} failed: {quoted}{more}")
    return notices


def need(path, what):
    path = Path(path)
    if not path.is_file():
        raise MapError(f"{path}: {what} not found")
    return path.resolve()


def own_conversion(log, text, tmp):
    """Fail where ABC read an SCL library that this run did not convert."""
    for line in text.splitlines():
        m = SCL.match(line)
        if m and not m.group(1).startswith(tmp + "/"):
            raise MapError(f"{log}: ABC read a cached library {m.group(1)}, not one converted in this run")


def cells_of(netlist_json, netlist, liberty, top):
    """({library cell: area}, Counter of the cell types of `top`); a type outside the library fails."""
    modules = json.loads(netlist_json.read_text())["modules"]
    library = {name: float(m["attributes"]["area"]) for name, m in modules.items()
               if "blackbox" in m.get("attributes", {})}
    if not library:
        raise MapError(f"{netlist_json}: no cell of {liberty} was read")
    if set(modules) - set(library) != {top}:
        raise MapError(f"{netlist_json}: holds modules {sorted(set(modules) - set(library))}, not {top} alone")
    types = Counter(cell["type"] for cell in modules[top]["cells"].values())
    left = sorted(t for t in types if t not in library)
    if left:
        raise MapError(f"{netlist}: cell types left unmapped, not in {liberty}: "
                       + ", ".join(f"{t} ({types[t]})" for t in left))
    return library, types


def map_design(liberty, design, folder):
    """Map `design` (top module named as the file) onto the cells of `liberty` in a fresh `folder`."""
    liberty, design = need(liberty, "Liberty file"), need(design, "design")
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    top = design.stem
    netlist, netlist_json, stat = folder / "mapped.v", folder / "mapped.json", folder / "stat.json"
    script = render("map.ys", folder, liberty=liberty, design=design, top=top,
                    netlist=netlist, json=netlist_json, stat=stat)
    log = folder / "map.log"
    code, text, tmp = yosys(script, log)
    notices = check(log, text, code, f"mapping {design.name} onto {liberty}")
    own_conversion(log, text, tmp)

    library, types = cells_of(netlist_json, netlist, liberty, top)
    area = json.loads(stat.read_text())["modules"].get("\\" + top, {}).get("area")
    if area is None:
        raise MapError(f"{stat}: no area of {top}")
    return Mapping(netlist, {cell: types[cell] for cell in sorted(library)}, library, float(area), notices)


def counterexample(text):
    """The inputs of a disproof and the outputs that differ, from sat's -show-ports table."""
    shown = {}
    for line in text.splitlines():
        m = SHOWN.match(line)
        if m:
            shown[m.group(1), m.group(2)] = m.group(3)
    inputs = " ".join(f"{name}={value}" for (side, name), value in sorted(shown.items()) if side == "in")
    outputs = [f"{name} source {value}, mapped {shown.get(('gate', name))}"
               for (side, name), value in sorted(shown.items())
               if side == "gold" and shown.get(("gate", name)) != value]
    return f"with {inputs}: " + ("; ".join(outputs) or "no differing output in the table")


def prove(liberty, design, netlist, folder):
    """Prove `netlist` equal to `design`, each cell taken as its `function` in `liberty`."""
    liberty, design = need(liberty, "Liberty file"), need(design, "design")
    netlist = need(netlist, "mapped netlist")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    script = render("prove.ys", folder, liberty=liberty, design=design, netlist=netlist, top=design.stem)
    log = folder / "prove.log"
    code, text, _ = yosys(script, log)
    if DISPROVED in text:
        raise MapError(f"{log}: {netlist.name} differs from {design.name} with the cells of {liberty}, "
                       f"{counterexample(text)}")
    check(log, text, code, f"proving {netlist.name} against {design.name}")
    if PROVED not in text:
        raise MapError(f"{log}: no proof result in the log")

    ports = re.findall(r"^Import show expression: \\(in|gold)_", text, re.MULTILINE)
    inputs, outputs = ports.count("in"), ports.count("gold")
    if not outputs:
        raise MapError(f"{log}: the proof covered no output")
    return Proof(inputs, outputs, METHOD, "proved")


def notice_line(count):
    return (f"note: ABC printed its notice of a library without a buffer cell {count} times "
            f"('{BUFFER_NOTICE[0].removeprefix('ABC: ')}' / '{BUFFER_NOTICE[1].removeprefix('ABC: ')}'); "
            f"no mission cell is a buffer, so the notice stays and the no-warning bar is not met")


def rows(cfg, mapped):
    """One row a library cell in mission order, then the total."""
    mission = cfg["cells"]["mission"]
    short = {cell: cell.removeprefix(cfg["kit"]["prefix"]) for cell in mapped.counts}
    order = sorted(mapped.counts, key=lambda c: (mission.index(short[c]) if short[c] in mission else len(mission), c))
    out = [{"cell": short[c], "count": mapped.counts[c], "area_um2": f"{mapped.counts[c] * mapped.cell_area[c]:.4f}"}
           for c in order]
    return out + [{"cell": "total", "count": sum(mapped.counts.values()), "area_um2": f"{mapped.area:.4f}"}]


def run(cfg, corner, build=config.BUILD, design=DESIGN):
    """Map the design onto the corner's merged library, prove it and write cells.csv in the run
    folder: (the report lines, the path written)."""
    from .benches import common
    build, design = Path(build), Path(design)
    liberty = build / "lib" / f"calef_{cfg['kit']['name']}_{corner['name']}.lib"
    folder = build / "runs" / "map" / corner["name"]
    mapped = map_design(liberty, design, folder)
    proof = prove(liberty, design, mapped.netlist, folder)

    table = rows(cfg, mapped)
    proved = (f"{mapped.netlist.name} proved equal to {design.name} over {proof.inputs} inputs and "
              f"{proof.outputs} outputs ({proof.method})")
    lines = [notice_line(mapped.notices)] if mapped.notices else []
    lines.append(f"{design.name} mapped onto {liberty}: " + ", ".join(f"{r['cell']} {r['count']}" for r in table[:-1])
                 + f"; {table[-1]['count']} cells, {mapped.area:.2f} um^2")
    lines.append(f"proof: {proved}: {proof.result}")

    first = f"written by `python -m calef map` from {liberty}: {design.name} mapped; {proved}"
    if mapped.notices:
        first += f"; ABC's notice of no buffer cell printed {mapped.notices} times, so the no-warning bar is not met"
    path = common.write_table(folder / "cells.csv", ["cell", "count", "area_um2"], table, first_line=first)
    return lines, path
