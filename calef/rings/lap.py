import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from .. import config

SCRIPT = config.ROOT / "decks" / "lap.tcl"
_PASS = re.compile(r"^pass (\d+): in rise (\S+) fall (\S+); end rise (\S+) fall (\S+)$")
# a pin line of report_checks -fields {slew input_pin}: slew, delay, arrival, edge, pin, (cell)
PIN_LINE = re.compile(r"^\s*(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+([v^])\s+(\S+)\s+\((\S+)\)\s*$")
TROUBLE = re.compile(r"^\s*(Warning|Error)\b", re.I)


class LapError(Exception):
    pass


@dataclass(frozen=True)
class Pass:
    in_rise: float
    in_fall: float
    out_rise: float
    out_fall: float

    @property
    def moved_pct(self):
        return max(abs(self.out_rise - self.in_rise) / self.in_rise,
                   abs(self.out_fall - self.in_fall) / self.in_fall) * 100


@dataclass(frozen=True)
class Lap:
    """A lap's figures (library time units): the lap delay of each starting edge, the arrival of
    the second stage's input (stage 1's arc with its wire) and the settled input transitions."""
    rise: float      # lap delay, `in` rising
    fall: float
    stage_rise: float  # arrival at the second stage's input, `in` rising
    stage_fall: float
    slew_rise: float
    slew_fall: float
    passes: int

    @property
    def period(self):
        return self.rise + self.fall


def settled(passes, settle_pct, limit, where):
    """The pass at which the input transition moved less than settle_pct, at most `limit` passes
    after the first; a lap still moving after that fails."""
    if not passes:
        raise LapError(f"{where}: no pass of the slew loop in the log")
    for k, p in enumerate(passes):
        if not (p.in_rise > 0 and p.in_fall > 0 and p.out_rise > 0 and p.out_fall > 0):
            raise LapError(f"{where}: pass {k}: a transition that is not positive")
        if p.moved_pct < settle_pct:
            return k
        if k >= limit:
            break
    seen = min(len(passes), limit + 1)
    raise LapError(f"{where}: the input transition still moved {passes[seen - 1].moved_pct:.3g} % at pass "
                   f"{seen - 1} of at most {limit} (settled below {settle_pct:g} %); a further pass would be needed")


def parse(log, where, stage_pin, end_pin):
    """Passes and the two lap paths from a lap.tcl log. A warning or error line, a missing path or
    pin, or an unparsed pin line fails, naming the log."""
    passes, paths, current = [], {}, None
    for line in log.splitlines():
        if TROUBLE.match(line):
            raise LapError(f"{where}: OpenSTA said: {line.strip()}")
        m = _PASS.match(line.strip())
        if m:
            if int(m.group(1)) != len(passes):
                raise LapError(f"{where}: pass {m.group(1)} out of order")
            passes.append(Pass(*(float(v) for v in m.groups()[1:])))
            continue
        if line.startswith("lap: "):
            current = line.split()[1]
            paths[current] = {}
            continue
        if current is None:
            continue
        m = PIN_LINE.match(line)
        if m:
            paths[current][m.group(5)] = (float(m.group(3)), float(m.group(1)), m.group(4))
    for edge in ("rise", "fall"):
        for pin in (stage_pin, end_pin):
            if pin not in paths.get(edge, {}):
                raise LapError(f"{where}: the lap from a {edge} at `in` does not reach {pin}")
    return passes, paths


def figures(passes, paths, stage_pin, end_pin, settle_pct, limit, where):
    k = settled(passes, settle_pct, limit, where)
    if k != len(passes) - 1:
        raise LapError(f"{where}: the slew loop went on after pass {k} had settled")
    for edge, arrives in (("rise", "v"), ("fall", "^")):
        if paths[edge][stage_pin][2] != arrives or paths[edge][end_pin][2] != arrives:
            raise LapError(f"{where}: a {edge} at `in` does not arrive inverted at {stage_pin} and {end_pin}")
    p = passes[k]
    return Lap(paths["rise"][end_pin][0], paths["fall"][end_pin][0], paths["rise"][stage_pin][0],
               paths["fall"][stage_pin][0], p.in_rise, p.in_fall, k)


def run(env, folder, stage_pin, end_pin, settle_pct, limit):
    """Run lap.tcl once in its own folder with `env` (the CALEF_ settings); the log is kept there."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    log_path = folder / "lap.log"
    if not shutil.which("sta"):
        raise LapError(f"{log_path}: sta (OpenSTA) not found on PATH")
    if not SCRIPT.is_file():
        raise LapError(f"{SCRIPT}: not found")
    proc = subprocess.run(["sta", "-no_init", "-exit", str(SCRIPT)], cwd=folder,
                          env=dict(os.environ, HOME=str(folder), **env), stdin=subprocess.DEVNULL,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log_path.write_text(proc.stdout)
    if proc.returncode != 0:
        tail = " | ".join(proc.stdout.strip().splitlines()[-3:])
        raise LapError(f"{log_path}: sta exited {proc.returncode}: {tail}")
    passes, paths = parse(proc.stdout, log_path, stage_pin, end_pin)
    return figures(passes, paths, stage_pin, end_pin, settle_pct, limit, log_path)
