"""A deck loops over its points in a `.control` block (alterparam, reset, tran with the point's
own window), so the model load is paid once a deck. Each run is bracketed by echo markers
because ngspice prints the last run's measures again at exit.
"""
import os
import re
import shutil
import string
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from . import config

DECKS = config.ROOT / "decks"
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
BEGIN, END = "@@begin", "@@end"
_MEAS = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)((\s+[a-z]+=\s*[-+0-9.eE]+)*)\s*$")
_MEAS_FAIL = re.compile(r"^\s*Error: measure\s+(\S+)\s")
_ERROR = re.compile(r"^\s*(Error|ERROR|fatal)\b")


class RunError(Exception):
    """An ngspice run that failed: the message names the deck and the reason."""


@dataclass
class Point:
    """One transient run of a deck: its parameters and its own window (seconds)."""
    params: dict
    stop: float
    step: float
    tag: dict = field(default_factory=dict)


def template(name):
    path = DECKS / name
    if not path.is_file():
        raise RunError(f"{path}: deck template not found")
    return string.Template(path.read_text())


def render(name, **fields):
    try:
        return template(name).substitute(**fields)
    except KeyError as e:
        raise RunError(f"{DECKS / name}: template field {e} not given") from None


def model_header(cfg, corner):
    """The corner's model lines: the kit's `.lib` parameters and its model files included directly."""
    kit = cfg["kit"]
    base = config.expand(kit["models"])
    lines = [f"* models: {kit['pdk']} combined, corner {corner['name']} "
             f"({corner['vdd']} V, {corner['temp']} C)"]
    lines += [f".param {p}" for p in kit["model_params"]]
    for f in kit["model_files"]:
        path = Path(base) / f.format(process=corner["process"])
        if not path.is_file():
            raise RunError(f"{path}: model file of corner {corner['name']} not found")
        lines.append(f".include {path}")
    lines.append(f".temp {corner['temp']}")
    lines.append(f".option seed={cfg['sim']['seed']}")
    return "\n".join(lines) + "\n"


def control(points):
    """The `.control` block: one bracketed run a point."""
    out = [".control"]
    for k, p in enumerate(points):
        out.append(f'echo "{BEGIN} {k}"')
        for name, value in p.params.items():
            out.append(f"alterparam {name}={value:.6g}")
        out.append("reset")
        out.append(f"tran {p.step:.4g} {p.stop:.4g} 0 {p.step:.4g}")
        out.append(f'echo "{END} {k}"')
    out += ["quit", ".endc"]
    return "\n".join(out) + "\n"


def run(deck, folder, name="deck"):
    """Run one deck in its own folder (one ngspice process, one thread); return the log text."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    if not shutil.which("ngspice"):
        raise RunError(f"{path}: ngspice not found on PATH")
    env = dict(os.environ, HOME=str(folder))  # .spiceinit is read from the run folder
    proc = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=env,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log = proc.stdout
    (folder / f"{name}.log").write_text(log)
    if proc.returncode != 0:
        tail = " | ".join(log.strip().splitlines()[-3:])
        raise RunError(f"{path}: ngspice exited {proc.returncode}: {tail}")
    return log


def parse(log, deck_path, n_runs, names):
    """Measures of each bracketed run: a list of {name: value or None}.

    A measure that ngspice reports failed, or that is missing, is None; the caller decides
    (an unfinished edge is re-run, any other failure fails the job). A marker missing, a
    line of the measure section that does not parse, or any other ngspice error fails here.
    """
    results, current, block, in_meas = [], None, {}, False
    wanted = {n.lower() for n in names}
    for line in log.splitlines():
        s = line.strip()
        # ngspice writes errors to stderr, which may reach the log out of place: an error other
        # than a failed measure fails the deck wherever it stands
        if _ERROR.match(s) and not _MEAS_FAIL.match(s):
            raise RunError(f"{deck_path}: {s}")
        if s.startswith(BEGIN):
            current, block, in_meas = int(s.split()[1]), {}, False
            continue
        if s.startswith(END):
            if current is None or int(s.split()[1]) != current:
                raise RunError(f"{deck_path}: marker '{s}' out of order")
            results.append({n: block.get(n) for n in wanted})
            current = None
            continue
        if current is None:
            continue
        if s.startswith("Measurements for"):
            in_meas = True
            continue
        m = _MEAS_FAIL.match(s)
        if m:
            block[m.group(1).lower()] = None
            continue
        if s.startswith(".measure") and s.endswith("failed!"):
            continue
        if in_meas and s:
            m = _MEAS.match(s)
            if not m or m.group(1).lower() not in wanted:
                raise RunError(f"{deck_path}: run {current}: unparsed measure line '{s}'")
            block[m.group(1).lower()] = float(m.group(2))
    if current is not None:
        raise RunError(f"{deck_path}: log cut short inside run {current}")
    if len(results) != n_runs:
        raise RunError(f"{deck_path}: {len(results)} runs in the log, {n_runs} in the deck")
    return results


def workers(requested, transistors, cfg):
    """Workers: the cores, fewer where the decks' memory would pass the configured bound."""
    j = cfg["jobs"]
    cores = requested or os.cpu_count() or 1
    per_deck = j["mb_base"] + j["mb_per_transistor"] * transistors
    return max(1, min(cores, int(j["memory_gb"] * 1024 // per_deck)))
