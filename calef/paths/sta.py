import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from .. import config, logic
from ..rings import lap
from . import bench as bench_mod

SCRIPT = config.ROOT / "decks" / "path.tcl"
_HEAD = re.compile(r"^path: fo(\d+) (rise|fall)$")
ARRIVES = {"rise": "^", "fall": "v"}


class StaError(Exception):
    pass


@dataclass(frozen=True)
class Timed:
    """One bench and edge in OpenSTA (library time units): the arrival and transition at the
    shaping stage's output (the cell's input) and at the cell's output. `edge` is the edge at
    the bench input and at the cell's output."""
    fanout: int
    edge: str
    shaping: float
    shaping_slew: float
    path: float
    slew: float

    @property
    def cell(self):
        """The cell's own share of the path: its input pin's arrival is the shaping stage's output's,
        as the benches have no wire."""
        return self.path - self.shaping


def env(bench, liberty, slew):
    return {"CALEF_LIB": str(liberty), "CALEF_VERILOG": "paths.v", "CALEF_TOP": "paths",
            "CALEF_SLEW": f"{slew:.6f}", "CALEF_FANOUTS": " ".join(str(n) for n in bench.fanouts),
            "CALEF_OUT": bench.out}


def parse(log, where):
    """Each reported path's pin lines by (fan-out, edge): {pin: (arrival, slew, edge mark)}. A
    warning or error line fails, naming the log."""
    paths, current = {}, None
    for line in log.splitlines():
        if lap.TROUBLE.match(line):
            raise StaError(f"{where}: OpenSTA said: {line.strip()}")
        m = _HEAD.match(line.strip())
        if m:
            current = (int(m.group(1)), m.group(2))
            if current in paths:
                raise StaError(f"{where}: a second path of FO{current[0]} {current[1]}")
            paths[current] = {}
            continue
        if current is None:
            continue
        m = lap.PIN_LINE.match(line)
        if m:
            paths[current][m.group(5)] = (float(m.group(3)), float(m.group(1)), m.group(4))
    return paths


def figures(bench, paths, where):
    """The Timed of every bench and edge. A missing path or pin, an edge that does not follow the
    pin's sense, or an arrival that is not after the one before fails, naming the log."""
    out = {}
    mid_edge = {"rise": "fall", "fall": "rise"} if bench.sense == logic.NEGATIVE else {"rise": "rise", "fall": "fall"}
    for n in bench.fanouts:
        for edge in ("rise", "fall"):
            got = paths.get((n, edge))
            if got is None:
                raise StaError(f"{where}: no path from a {edge} at a{n}")
            pins = {}
            for pin, arrives in ((bench_mod.shaping_pin(bench, n), mid_edge[edge]),
                                 (bench_mod.end_pin(bench, n), edge)):
                if pin not in got:
                    raise StaError(f"{where}: the path from a {edge} at a{n} does not reach {pin}")
                if got[pin][2] != ARRIVES[arrives]:
                    raise StaError(f"{where}: a {edge} at a{n} arrives at {pin} as {got[pin][2]}, "
                                   f"a {arrives} ({bench.sense}) expected")
                pins[pin] = got[pin]
            (d, d_slew, _), (y, y_slew, _) = pins.values()
            if not 0 < d < y:
                raise StaError(f"{where}: FO{n} {edge}: arrivals {d} at the cell's input and {y} at its "
                               f"output, each after the one before expected")
            out[(n, edge)] = Timed(n, edge, d, d_slew, y, y_slew)
    return out


def run(bench, liberty, slew, folder):
    """Run path.tcl on the bench's Verilog (paths.v in `folder`) with one Liberty; the log is kept
    in the folder."""
    folder = Path(folder)
    log_path = folder / "path.log"
    if not shutil.which("sta"):
        raise StaError(f"{log_path}: sta (OpenSTA) not found on PATH")
    if not SCRIPT.is_file():
        raise StaError(f"{SCRIPT}: not found")
    if not (folder / "paths.v").is_file():
        raise StaError(f"{folder / 'paths.v'}: not found")
    proc = subprocess.run(["sta", "-no_init", "-exit", str(SCRIPT)], cwd=folder,
                          env=dict(os.environ, HOME=str(folder), **env(bench, liberty, slew)),
                          stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log_path.write_text(proc.stdout)
    if proc.returncode != 0:
        tail = " | ".join(proc.stdout.strip().splitlines()[-3:])
        raise StaError(f"{log_path}: sta exited {proc.returncode}: {tail}")
    return figures(bench, parse(proc.stdout, log_path), log_path)
