"""reports/fanout.md: the fan-out benches FO1 to FO8 on the extracted netlist, and the
pre-layout figure at FO4 split into junction and wiring (the interconnect study, Section IV,
Figure 12)."""
import json
import subprocess
import time
from pathlib import Path

from .. import config
from ..benches import fanout

KINDS = ("extracted", "plain", "devices")


def stamp(path):
    return time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime(Path(path).stat().st_mtime))


def describe():
    proc = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=config.ROOT,
                          capture_output=True, text=True)
    if proc.returncode != 0:
        raise fanout.FanoutError(f"{config.ROOT}: git describe failed: {proc.stderr.strip()}")
    return proc.stdout.strip()


def head(cfg, corner, table, states, cells):
    fos = sorted({k[3] for k in table.values})
    ran = [c for c in cells if c in table.cells()]
    kept = "; ".join(f"{c}.{p} {{{table.states[(c, p)]}}}" + (f" of {len(states[(c, p)])}" if len(states[(c, p)]) > 1
                                                              else " (its only state)")
                     for c in ran for p in table.pins(c))
    return [
        "# Fan-out benches FO1 to FO8",
        "",
        f"Made by `python -m calef report` from build/data/fanout.csv of the run of {stamp(table.path)}, "
        f"`git describe --always --dirty` {describe()}; corner {corner['name']} ({corner['vdd']} V, {corner['temp']} C).",
        f"Run: {', '.join(ran)}, every input pin, both edges, FO{fos[0]} to FO{fos[-1]}, netlists "
        f"{', '.join(cfg['fanout']['kinds'])}, input ramp of the kit grid's middle slew into a shaping stage at the "
        f"same fan-out. Side state kept (the slowest FO4 average, extracted): {kept}.",
        "Not run: " + "; ".join(not_run(cfg, ran)) + ".",
        "",
    ]


def not_run(cfg, ran):
    rest = [c for c in cfg["cells"]["mission"] if c not in ran]
    return ([f"cells {', '.join(rest)}"] if rest else []) + [
        "side states other than the one kept, beyond FO4",
        "OpenSTA on the extracted benches as timed paths (rings stage)"]


def pin_table(table, cell, pin):
    fos = sorted({k[3] for k in table.values if k[:3] == (cell, pin, "extracted")})
    lines = [f"## {cell} {pin}, extracted", "",
             "| FO | tPLH (ps) | tPHL (ps) | average (ps) | load at tPLH (fF) | load at tPHL (fF) |",
             "|---|---|---|---|---|---|"]
    for n in fos:
        g = lambda fig: table.get(cell, pin, "extracted", n, fig) * 1000
        lines.append(f"| {n} | {g('tplh'):.1f} | {g('tphl'):.1f} | {g('tavg'):.1f} | "
                     f"{g('load_rise'):.2f} | {g('load_fall'):.2f} |")
    return lines + [""]


def prelayout(table, cells, n=4):
    """Extracted against plain, in % of plain, split so that junction + wiring = the whole."""
    lines = [f"## Pre-layout figure at FO{n}: average delay", "",
             "Plain: the kit's subcircuit (no junction capacitance); devices: the extracted devices "
             "without wiring capacitance. Differences in % of plain; junction + wiring = extracted against "
             "plain (the interconnect study, Section IV, Figure 12).", "",
             "| cell | pin | extracted (ps) | plain (ps) | devices (ps) | extracted vs plain | junction | wiring |",
             "|---|---|---|---|---|---|---|---|"]
    for cell in cells:
        for pin in table.pins(cell):
            e, p, d = (table.get(cell, pin, k, n, "tavg") * 1000 for k in KINDS)
            lines.append(f"| {cell} | {pin} | {e:.1f} | {p:.1f} | {d:.1f} | {100 * (e - p) / p:+.1f} % | "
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


def run(cfg, corner, cells, build=config.BUILD, out=config.ROOT / "reports" / "fanout.md"):
    build = Path(build)
    table = fanout.read(build / "data" / "fanout.csv", cfg["fanout"]["fanouts"])
    states = fanout.read_states(build / "data" / "fanout_states.csv")
    ran = [c for c in cells if c in table.cells()]
    for key in table.states:
        if key[0] in ran and key not in states:
            raise fanout.FanoutError(f"{build / 'data' / 'fanout_states.csv'}: no row for {key[0]}.{key[1]}")
    lines = head(cfg, corner, table, states, cells)
    for cell in ran:
        for pin in table.pins(cell):
            lines += pin_table(table, cell, pin)
    lines += prelayout(table, ran) + [signoff_line(corner, build)]
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    return out
