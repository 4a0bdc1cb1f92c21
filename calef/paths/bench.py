from dataclasses import dataclass, replace

from .. import config, kit, logic, netlists, spice
from ..benches import cin, common, fanout, nldm


class PathError(Exception):
    pass


@dataclass(frozen=True)
class Bench:
    """The fan-out benches FO1 ... FOn of one deck: a pin of a cell in one kept side state, on the
    extracted netlist. Each bench is a path from its own input a{n} through the shaping stage
    s{n} and the cell under test dut{n} to the cell's output y{n}."""
    cell: str
    pin: str
    out: str
    sense: str
    state: tuple     # ((side pin, 0 or 1), ...) in the cell's pin order
    fanouts: tuple

    @property
    def when(self):
        return logic.when_text(self.state)

    @property
    def key(self):
        return (self.cell, self.pin, self.sense, self.when)

    @property
    def name(self):
        return fanout.job_name(self, {"when": self.when}, "extracted")

    def describe(self):
        return f"{self.cell}.{self.pin} {{{self.when or 'no side pin'}}} ({self.sense})"


def states_of(data, cfg, cell, build):
    """(output, input pins, {(pin, timing_sense): {when: state}}) of a cell from the kit and its
    extracted netlist's ports, as the fan-out stage benches them."""
    ports = netlists.ports(netlists.read("extracted", cell, build))
    try:
        arcs, inputs = nldm.arcs_of(cfg, data["cells"][cell], cell, ports)
    except (kit.KitError, logic.LogicError, KeyError) as e:
        raise PathError(f"{cell}: {e}") from None
    outs = sorted({a.pin for a in arcs})
    if len(outs) != 1:
        raise PathError(f"{cell}: a fan-out bench needs one output, the kit lists {outs}")
    found = {}
    for a in arcs:
        for s in a.states:
            found.setdefault((a.related, s["sense"]), {})[s["when"]] = s
    return outs[0], inputs, found


def bench_of(cfg, data, cell, pin, sense, when, build):
    """The deck of a kept state, refused by name where the cell has no such pin, sense or state."""
    out, inputs, found = states_of(data, cfg, cell, build)
    if pin not in inputs:
        raise PathError(f"{cell}: no input pin {pin}; it has {', '.join(inputs)}")
    states = found.get((pin, sense))
    if not states:
        raise PathError(f"{cell}.{pin}: no {sense} side state")
    if when not in states:
        raise PathError(f"{cell}.{pin}: {{{when}}} is not a {sense} side state; "
                        f"those are {', '.join('{' + w + '}' for w in sorted(states))}")
    return Bench(cell, pin, out, sense, tuple(states[when]["state"].items()),
                 tuple(sorted(cfg["fanout"]["fanouts"])))


def pin_of(data, bench):
    """The fan-out stage's Pin and state of the bench, for its deck."""
    slew = cin.middle_slew(data["cells"][bench.cell]) * common.header_si(data["header"])["time_s"]
    state = {"when": bench.when, "sense": bench.sense, "state": dict(bench.state)}
    return fanout.Pin(bench.cell, bench.pin, bench.out, [state], slew, {}, ["extracted"]), state


def deck(cfg, corner, data, bench, stop, build):
    """The fan-out deck of the bench as the fan-out stage renders its first run, from the first
    window's length `stop` (s)."""
    hdr = common.header_si(data["header"])
    p, state = pin_of(data, bench)
    ramp = p.slew * max(common.thresholds(hdr, corner, e, e)["ramp_per_slew"] for e in (common.RISE, common.FALL))
    point = spice.Point({"slew": p.slew, "tfall": stop / 2}, stop, common.step(cfg, stop, ramp, "fanout"))
    return fanout.deck(cfg, corner, hdr, p, state, "extracted", list(bench.fanouts), [point], build)


def first_stop(cfg, corner, data, bench, build):
    """The first window (s) that the fan-out stage gave the deck, from the cell's own NLDM tables
    and its extracted Cin record in this build."""
    hdr = common.header_si(data["header"])
    cins = cin.read(build / "data" / "cin.csv")
    p, state = pin_of(data, bench)
    p = replace(p, cin={"extracted": cin.lookup(cins, bench.cell, bench.pin, "extracted")})
    tables = fanout.own_tables(build, bench.cell)
    return fanout.point(cfg, hdr, corner, p, state, list(bench.fanouts), tables, "extracted").stop


def verilog(cfg, bench, module="paths"):
    """Every bench of the deck, with the deck's instance names; side pins tied to constants."""
    full = config.full_name(cfg, bench.cell)
    ties = "".join(f", .{p}(1'b{v})" for p, v in bench.state)

    def inst(name, i, o):
        return f"  {full} {name} (.{bench.pin}({i}), .{bench.out}({o}){ties});"
    inputs = [f"a{n}" for n in bench.fanouts]
    nets, lines = [], []
    for n in bench.fanouts:
        d, y = f"d{n}", f"y{n}"
        nets += [d, y]
        lines.append(inst(f"s{n}", f"a{n}", d))
        for k in range(1, n):
            nets += [f"e{n}_{k}", f"f{n}_{k}"]
            lines += [inst(f"e{n}_{k}", d, f"e{n}_{k}"), inst(f"f{n}_{k}", f"e{n}_{k}", f"f{n}_{k}")]
        lines.append(inst(f"dut{n}", d, y))
        for k in range(1, n + 1):
            nets += [f"l{n}_{k}", f"m{n}_{k}"]
            lines += [inst(f"l{n}_{k}", y, f"l{n}_{k}"), inst(f"m{n}_{k}", f"l{n}_{k}", f"m{n}_{k}")]
    head = [f"module {module} ({', '.join(inputs)});", f"  input {', '.join(inputs)};",
            f"  wire {', '.join(nets)};"]
    return "\n".join(head + lines + ["endmodule"]) + "\n"


def shaping_pin(bench, n):
    return f"s{n}/{bench.out}"


def end_pin(bench, n):
    return f"dut{n}/{bench.out}"
