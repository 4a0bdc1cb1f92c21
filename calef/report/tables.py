"""The pre-layout figure at FO4 is split into junction and wiring by the devices netlist (the
interconnect study, Section IV, Figure 12); it is printed only for a pin whose kept state ran on
all three netlist kinds. What the table of the build lacks is listed as not run."""
import json
import re
import shutil
import subprocess
import time
import tomllib
from pathlib import Path

from .. import config, kit
from ..benches import fanout

KINDS = ("extracted", "plain", "devices")


def spec_rows(path, names, error):
    """The [[spec]] rows of a locked part file by name; a missing file, a garbled one, or one
    without a row with a numeric max for each of `names` raises `error` naming the file."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: not found; the gates have no limits")
    with open(path, "rb") as f:
        try:
            specs = tomllib.load(f).get("spec", [])
        except tomllib.TOMLDecodeError as e:
            raise error(f"{path}: {e}") from None
    out = {s.get("name"): s for s in specs}
    absent = [n for n in names if n not in out or not isinstance(out[n].get("max"), (int, float))]
    if absent:
        raise error(f"{path}: no [[spec]] with a max for {listing(absent)}")
    return out


# the tools whose versions the timing reports name, and how each prints it
TOOLS = (("OpenSTA", ("sta", "-version"), re.compile(r"^\s*(\d+(?:\.\d+)+)\s*$", re.M)),
         ("ngspice", ("ngspice", "--version"), re.compile(r"\bngspice-(\S+)")))


def percent_bound(path, gate, error):
    """A gate's limit (%), from the specification's part file; a row in another unit raises `error`."""
    row = spec_rows(path, [gate], error)[gate]
    if row.get("unit") != "%":
        raise error(f"{path}: [[spec]] {gate} is not in %")
    return row["max"]


def versions(error):
    """Each tool's version as it answers on PATH when the report is written; a tool missing or
    silent raises `error`."""
    out = {}
    for name, command, pattern in TOOLS:
        if not shutil.which(command[0]):
            raise error(f"{command[0]} ({name}) not found on PATH; the report names its version")
        proc = subprocess.run(command, capture_output=True, text=True, stdin=subprocess.DEVNULL)
        m = pattern.search(proc.stdout + proc.stderr)
        if proc.returncode != 0 or not m:
            said = " | ".join((proc.stdout + proc.stderr).strip().splitlines()[:3])
            raise error(f"`{' '.join(command)}` exited {proc.returncode} with no version of {name}: "
                        f"{said or 'no output'}")
        out[name] = m.group(1)
    return out


def scope(cfg, rows, path, not_run, noun, error):
    """The cells of a stage's table (`noun` names its rows and the stage). A cell said not to have
    run that has rows, or a mission cell that has none and is not said so, means the file is of
    another run."""
    have = sorted({r.cell for r in rows})
    stale = [c for c in not_run if c in have]
    if stale:
        raise error(f"{path}: holds {noun} of {listing(stale)}, which this scope did not run; "
                    f"the file is of another run")
    absent = [c for c in cfg["cells"]["mission"] if c not in have and c not in not_run]
    if absent:
        raise error(f"{path}: no {noun} of {listing(absent)}; run the {noun} stage on "
                    f"{'it' if len(absent) == 1 else 'them'}")
    return have


def write_report(md, png, lines, plot):
    """A report and its figure (`plot(path)` draws it), each written beside its old copy first, so
    a failure leaves the old report whole."""
    Path(md).parent.mkdir(parents=True, exist_ok=True)
    fresh_md, fresh_png = md.with_name(md.name + ".tmp"), png.with_name(png.name + ".tmp")
    try:
        plot(fresh_png)
        fresh_md.write_text("\n".join(lines).rstrip("\n") + "\n")
        fresh_png.replace(png)
        fresh_md.replace(md)
    finally:
        fresh_png.unlink(missing_ok=True)
        fresh_md.unlink(missing_ok=True)
    return md


def stamp(path):
    return time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime(Path(path).stat().st_mtime))


def git(*args):
    proc = subprocess.run(["git", *args], cwd=config.ROOT, capture_output=True, text=True)
    if proc.returncode != 0:
        raise fanout.FanoutError(f"{config.ROOT}: git {args[0]} failed: {proc.stderr.strip()}")
    return proc.stdout.strip()


def describe():
    """The commit of the sources, marked -dirty where a tracked file other than the generated
    reports/ and liberty/ differs from it: the report stage rewrites reports/ itself. A copy
    of the sources outside git, such as a fault's, says so."""
    inside = subprocess.run(["git", "rev-parse", "--is-inside-work-tree"], cwd=config.ROOT,
                            capture_output=True, text=True)
    if inside.returncode != 0:
        return "unknown (the sources are not a git checkout)"
    changed = git("status", "--porcelain", "--untracked-files=no", "--", ".",
                  ":(exclude)reports", ":(exclude)liberty")
    return git("describe", "--always") + ("-dirty" if changed else "")


def listing(items):
    items = list(items)
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def head(cfg, corner, table, ran, ci):
    fos = sorted(cfg["fanout"]["fanouts"])
    scope = (f"Cells reported from the CI sample (config [ci] cells, `--cells ci`): {listing(ran)}. The CI fan-out "
             f"stage runs the plain and devices netlists on the pins of [ci] fanout_pins alone." if ci
             else f"Cells reported: {listing(ran)}.")
    return [
        f"# Fan-out benches FO{fos[0]} to FO{fos[-1]}",
        "",
        f"Made by `python -m calef report` from build/data/fanout.csv of the run of {stamp(table.path)}, "
        f"sources at commit {describe()}; corner {corner['name']} ({corner['vdd']} V, {corner['temp']} C).",
        f"{scope} Each bench has an input ramp of the kit grid's middle slew into a shaping stage at the same "
        f"fan-out, and gives both edges at FO{fos[0]} to FO{fos[-1]}. A pin keeps, for each timing_sense it has, "
        f"the side state of that sense with the largest FO4 average on the extracted netlist. The table below "
        f"lists what the build holds.",
        "",
    ]


def runs_table(table, ran):
    lines = ["## Runs", "",
             "| cell | pin | timing_sense | side state kept | netlists | fan-outs |",
             "|---|---|---|---|---|---|"]
    for cell in ran:
        for pin in table.pins(cell):
            for sense, when in table.kept(cell, pin):
                kinds = table.kinds(cell, pin, sense)
                fos = table.fanouts(cell, pin, sense, kinds[0])
                lines.append(f"| {cell} | {pin} | {sense} | {{{when}}} | {', '.join(kinds)} | "
                             f"FO{fos[0]} to FO{fos[-1]} |")
    return lines + [""]


def not_run(cfg, table, ran, inputs):
    """Cells, pins and kinds of the mission that the table has no figures for."""
    out = []
    rest = [c for c in cfg["cells"]["mission"] if c not in ran]
    if rest:
        out.append(f"the cells {listing(rest)}")
    for cell in ran:
        absent = [p for p in inputs(cell) if p not in table.pins(cell)]
        if absent:
            out.append(f"{cell} {'pin' if len(absent) == 1 else 'pins'} {listing(absent)} on any netlist")
        short = {}
        for pin in table.pins(cell):
            for sense, _ in table.kept(cell, pin):
                kinds = [k for k in cfg["fanout"]["kinds"] if k not in table.kinds(cell, pin, sense)]
                if kinds:
                    name = pin if len(table.kept(cell, pin)) == 1 else f"{pin} ({sense})"
                    short.setdefault(tuple(kinds), []).append(name)
        out += [f"{cell} {listing(pins)} on the {listing(kinds)} netlist{'s' if len(kinds) > 1 else ''}"
                for kinds, pins in short.items()]
    out += ["side states other than the kept ones, beyond FO4",
            "OpenSTA on the extracted benches as timed paths (rings stage)"]
    return ["Not run: " + "; ".join(out) + ".", ""]


def states_table(table, states, ran):
    lines = ["## Side states tried at FO4", "",
             "Average delay at FO4 on the extracted netlist. A sense with one state is run only in it.", "",
             "| cell | pin | timing_sense | side state | FO4 average (ps) | kept |",
             "|---|---|---|---|---|---|"]
    for cell in ran:
        for pin in table.pins(cell):
            tried = states[(cell, pin)]
            for sense, when, avg, kept in sorted(tried):
                alone = sum(t[0] == sense for t in tried) == 1
                mark = "yes (only state)" if alone else ("yes" if kept else "no")
                lines.append(f"| {cell} | {pin} | {sense} | {{{when}}} | {avg * 1000:.1f} | {mark} |")
    return lines + [""]


def pin_table(table, cell, pin, sense, when):
    fos = table.fanouts(cell, pin, sense, "extracted")
    binate = len(table.kept(cell, pin)) > 1
    title = f"## {cell} {pin}" + (f", {sense} {{{when}}}" if binate else f" {{{when}}}") + ", extracted"
    lines = [title, "",
             "| FO | tPLH (ps) | tPHL (ps) | average (ps) | output rise (ps) | output fall (ps) | "
             "load at tPLH (fF) | load at tPHL (fF) |",
             "|---|---|---|---|---|---|---|---|"]
    for n in fos:
        g = lambda fig: table.get(cell, pin, "extracted", n, fig, sense) * 1000
        lines.append(f"| {n} | {g('tplh'):.1f} | {g('tphl'):.1f} | {g('tavg'):.1f} | {g('slew_out_rise'):.1f} | "
                     f"{g('slew_out_fall'):.1f} | {g('load_rise'):.2f} | {g('load_fall'):.2f} |")
    return lines + [""]


def prelayout(table, ran, n=4):
    """Extracted against plain, in % of plain, split so that junction + wiring = the whole."""
    rows = [(cell, pin, sense) for cell in ran for pin in table.pins(cell) for sense, _ in table.kept(cell, pin)
            if all(k in table.kinds(cell, pin, sense) for k in KINDS)]
    lines = [f"## Pre-layout figure at FO{n}: average delay", ""]
    if not rows:
        return lines + ["No pin ran on all three netlist kinds, so the split was not made.", ""]
    lines += ["Plain: the kit's subcircuit (no junction capacitance); devices: the extracted devices "
              "without wiring capacitance. Differences in % of plain; junction + wiring = extracted against "
              "plain (the interconnect study, Section IV, Figure 12).", "",
              "| cell | pin | timing_sense | extracted (ps) | plain (ps) | devices (ps) | extracted vs plain | "
              "junction | wiring |",
              "|---|---|---|---|---|---|---|---|---|"]
    for cell, pin, sense in rows:
        e, p, d = (table.get(cell, pin, k, n, "tavg", sense) * 1000 for k in KINDS)
        lines.append(f"| {cell} | {pin} | {sense} | {e:.1f} | {p:.1f} | {d:.1f} | {100 * (e - p) / p:+.1f} % | "
                     f"{100 * (d - p) / p:+.1f} % | {100 * (e - d) / p:+.1f} % |")
    return lines + [""]


def signoff_line(corner, build):
    path = Path(build) / "signoff" / "calef" / "report.json"
    if not path.is_file():
        return "Sign-off: not run (no report of `signoff run signoff/calef.toml` in the build)."
    name = f"kit_median_error_{corner['name']}_extracted_pct"
    figures = json.loads(path.read_text()).get("figures", {})
    if name not in figures:
        return f"Sign-off: the last `signoff run signoff/calef.toml` ({stamp(path)}) reported no {name}."
    return (f"The kit median error, from the last `signoff run signoff/calef.toml` ({stamp(path)}): "
            f"{figures[name]:.2f} % (extracted, {corner['name']}).")


def check_states(table, states, ran, path):
    """Every kept state of the figures is the one fanout_states.csv marks kept."""
    for cell in ran:
        for pin in table.pins(cell):
            for sense, when in table.kept(cell, pin):
                marked = [t[1] for t in states.get((cell, pin), []) if t[0] == sense and t[3]]
                if marked != [when]:
                    raise fanout.FanoutError(f"{path}: {cell}.{pin} ({sense}) marks {marked or 'no state'} kept, "
                                             f"fanout.csv has {{{when}}}")


def run(cfg, corner, cells, build=config.BUILD, out=config.ROOT / "reports" / "fanout.md", ci=False):
    build = Path(build)
    table = fanout.read(build / "data" / "fanout.csv", cfg["fanout"]["fanouts"])
    states_path = build / "data" / "fanout_states.csv"
    states = fanout.read_states(states_path)
    ran = [c for c in cells if c in table.cells()]
    if not ran:
        raise fanout.FanoutError(f"{table.path}: no figures of {', '.join(cells)}; run `python -m calef fanout`")
    check_states(table, states, ran, states_path)
    facts = kit.load(build / "kit" / f"{corner['name']}.json")
    lines = head(cfg, corner, table, ran, ci) + runs_table(table, ran)
    lines += not_run(cfg, table, ran, lambda cell: kit.inputs(facts, cell))
    lines += states_table(table, states, ran)
    for cell in ran:
        for pin in table.pins(cell):
            for sense, when in table.kept(cell, pin):
                lines += pin_table(table, cell, pin, sense, when)
    lines += prelayout(table, ran) + [signoff_line(corner, build)]
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    return out
