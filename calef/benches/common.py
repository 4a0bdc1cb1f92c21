import concurrent.futures as cf
import csv
import math
import re
import sys
from dataclasses import replace
from pathlib import Path

from .. import config, netlists, spice

RISE, FALL = "rise", "fall"

_SHA256 = re.compile(r"[0-9a-f]{64}")


def header_si(h):
    """The kit header's thresholds with its time and capacitance units in seconds and farads."""
    return {"thresholds": h["thresholds"], "time_s": h["units"]["time_s"], "cap_f": h["units"]["cap_f"]}


def other(edge):
    return FALL if edge == RISE else RISE


def out_edge(in_edge, sense):
    return other(in_edge) if sense == "negative_unate" else in_edge


def thresholds(hdr, corner, in_edge, oedge):
    """Voltages of the measures, all from the shipped header (never typed)."""
    t, vdd = hdr["thresholds"], corner["vdd"]
    lo, hi = t[f"slew_lower_threshold_pct_{oedge}"], t[f"slew_upper_threshold_pct_{oedge}"]
    ilo, ihi = t[f"slew_lower_threshold_pct_{in_edge}"], t[f"slew_upper_threshold_pct_{in_edge}"]
    first, second = (lo, hi) if oedge == RISE else (hi, lo)
    return {
        "vin_th": vdd * t[f"input_threshold_pct_{in_edge}"] / 100,
        "vout_th": vdd * t[f"output_threshold_pct_{oedge}"] / 100,
        "vs_first": vdd * first / 100,
        "vs_second": vdd * second / 100,
        # full ramp time a unit of table slew: derate x slew is the threshold-to-threshold time
        "ramp_per_slew": t["slew_derate_from_library"] * 100.0 / (ihi - ilo),
        "derate": t["slew_derate_from_library"],
        "in_cross": in_edge, "out_cross": oedge,
    }


def settle_level(cfg, corner, oedge):
    share = cfg["sim"]["settled_pct"] / 100
    return corner["vdd"] * ((1 - share) if oedge == RISE else share)


def rails(in_edge, vdd):
    return (0.0, vdd) if in_edge == RISE else (vdd, 0.0)


def port_nodes(cfg, subckt_ports, pin_nodes):
    """Nodes for the subcircuit's ports, in its order: supplies from config, signals as given."""
    supplies = cfg["kit"]["supplies"]
    nodes = []
    for p in subckt_ports:
        if p in supplies:
            nodes.append(supplies[p])
        elif p in pin_nodes:
            nodes.append(pin_nodes[p])
        else:
            raise spice.RunError(f"port {p} of the cell has no node in the bench")
    return " ".join(nodes)


def window(cfg, slew_s, ramp_per_slew, load_f):
    """Stop time and step of one point, estimated from its slew and load (seconds)."""
    s = cfg["sim"]
    ramp = slew_s * ramp_per_slew
    stop = (s["ramp_start_ns"] + s["margin_ns"]) * 1e-9 + ramp \
        + s["settle_rc"] * s["window_ohms"] * (load_f + s["self_cap_pf"] * 1e-12)
    return stop, step(cfg, stop, ramp)


def step(cfg, stop, ramp, bench=None):
    """The tran step of a window: a share of the window, and at most a share of the ramp.
    A bench's own table in config ([fanout] window) overrides [sim] keys."""
    s = dict(cfg["sim"], **(cfg.get(bench, {}).get("window", {}) if bench else {}))
    return min(stop / s["points_per_window"], max(ramp, 1e-12) / s["ramp_points"])


def run_points(cfg, deck_of, points, folder, names, settle="settle", doublings=None):
    """Run a deck's points; re-run, with the window doubled, any point whose edge has not
    finished (at most cfg sim.window_doublings times); any other failed measure fails the job.
    `doublings`, where given, is filled with each point's count of doublings."""
    results = [None] * len(points)
    doublings = {} if doublings is None else doublings
    todo = list(range(len(points)))
    for attempt in range(cfg["sim"]["window_doublings"] + 1):
        pts = [points[i] for i in todo]
        sub = folder if attempt == 0 else folder / f"doubled{attempt}"
        log = spice.run(deck_of(pts), sub)
        got = spice.parse(log, sub / "deck.sp", len(pts), list(names) + [settle])
        again = []
        for k, (i, m) in enumerate(zip(todo, got)):
            if m[settle] is None:
                again.append(i)
                continue
            missing = [n for n in names if m[n] is None]
            if missing:
                raise spice.RunError(f"{sub / 'deck.sp'}: run {k}: "
                                     f"measure {', '.join(missing)} failed on a finished edge")
            results[i] = m
            doublings[i] = attempt
        if not again:
            return results
        for i in again:
            p = points[i]
            points[i] = replace(p, stop=2 * p.stop, step=2 * p.step)
        todo = again
    raise spice.RunError(f"{folder / 'deck.sp'}: the edge of {len(todo)} point(s) had not finished "
                         f"after {cfg['sim']['window_doublings']} doublings of the window")


def pool(jobs, workers, label):
    """Run (name, callable) jobs on a pool of workers; a progress line a job; results by name."""
    out = {}
    with cf.ThreadPoolExecutor(max_workers=workers) as ex:
        futs = {ex.submit(fn): name for name, fn in jobs}
        try:
            for k, fut in enumerate(cf.as_completed(futs), 1):
                name = futs[fut]
                out[name] = fut.result()
                print(f"[{label}] {k}/{len(jobs)} {name}", file=sys.stderr, flush=True)
        except BaseException:
            # the first failure stops the stage: jobs not yet started are dropped
            ex.shutdown(wait=True, cancel_futures=True)
            raise
    return out


def netlist_include(kind, cell, build=config.BUILD):
    return str(netlists.path(kind, cell, build))


def write_table(path, fields, rows, first_line=None):
    """Rows in the order given, through a temporary file; `first_line`, where given, is written
    first as a # comment."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(".tmp")
    with open(tmp, "w", newline="") as f:
        if first_line:
            f.write(f"# {first_line}\n")
        w = csv.DictWriter(f, fields, lineterminator="\n")
        w.writeheader()
        w.writerows(rows)
    tmp.replace(path)
    return path


def commit_table(path, out, first_line):
    """A stage's table copied, its own comment lines dropped, to a committed file that opens with
    `first_line` as a # comment; through a temporary file, so a failure leaves the old one."""
    body = [l for l in Path(path).read_text().splitlines(keepends=True) if not l.startswith("#")]
    tmp = Path(out).with_suffix(".tmp")
    tmp.write_text(f"# {first_line}\n" + "".join(body))
    tmp.replace(out)
    return out


def read_table(path, fields, error, stage):
    """The rows of a table that write_table wrote, each with its line in the file; a missing
    file or another header raises `error` naming the file."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: not found; run the {stage} stage")
    with open(path, newline="") as f:
        lines = list(f)
    body = [l for l in lines if not l.startswith("#")]
    reader = csv.DictReader(body)
    if reader.fieldnames != fields:
        raise error(f"{path}: header {reader.fieldnames}, expected {fields}")
    return list(enumerate(reader, 2 + len(lines) - len(body)))


def read_checked(path, fields, error, stage, parse, numbers, positive, check, what):
    """The rows of a stage's table with a SHA-256 `checksum` column, parsed. A garbled line or
    number, a figure of `numbers` that is not finite, one of `positive` that is not positive, a
    row that `check(where, row)` refuses, a checksum that is not a SHA-256, a second row of one
    key or no row at all raises `error`, naming the file and the line."""
    out, seen = [], set()
    for n, r in read_table(path, fields, error, stage):
        where = f"{path}: line {n}:"
        if None in r or None in r.values():
            raise error(f"{where} garbled line, {len(fields)} fields expected")
        try:
            x = parse(r)
        except ValueError:
            raise error(f"{where} garbled number in {dict(r)}") from None
        bad = [k for k in numbers if not math.isfinite(getattr(x, k))]
        if bad:
            raise error(f"{where} {', '.join(bad)} not finite")
        bad = [k for k in positive if getattr(x, k) <= 0]
        if bad:
            raise error(f"{where} {', '.join(bad)} not positive")
        check(where, x)
        if not _SHA256.fullmatch(x.checksum):
            raise error(f"{where} checksum {x.checksum!r} is not a SHA-256 in hex")
        if x.key in seen:
            raise error(f"{where} a second row of the same {what}")
        seen.add(x.key)
        out.append(x)
    if not out:
        raise error(f"{path}: no rows")
    return out


def write_csv(path, rows, fields, key, replaced=lambda r: True):
    """Write a stage's table sorted (a rebuild is byte-identical), through a temporary file so a
    failure loses nothing; rows already there stay unless `replaced` says this run renews them."""
    path = Path(path)
    old = []
    if path.is_file():
        with open(path, newline="") as f:
            old = [r for r in csv.DictReader(f) if not replaced(r)]
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(".tmp")
    with open(tmp, "w", newline="") as f:
        w = csv.DictWriter(f, fieldnames=fields)
        w.writeheader()
        w.writerows(sorted(old + list(rows), key=key))
    tmp.replace(path)
