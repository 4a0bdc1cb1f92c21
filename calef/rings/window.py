from .. import interp, kit, spice
from . import netlist


def group(facts, ring, where):
    """The ring pin's timing group that times the ring's state: the group whose `when` names it,
    else the pin's group without one."""
    mine = [a for a in facts["timing"] if a["pin"] == ring.out and a["related_pin"] == ring.pin]
    for wanted in (ring.when, None):
        found = [a for a in mine if a["when"] == wanted]
        if len(found) == 1:
            return found[0]
    raise netlist.RingError(f"{where}: {ring.cell}.{ring.pin} has no single timing group for {{{ring.when}}}")


def stage_delays(facts, ring, cap_f, where, passes=5):
    """cell_rise and cell_fall (library units) of one stage into fanout copies of the pin and the
    whole wire's capacitance (the Liberty's capacitance unit is cap_f farads), at the ring's own
    edges: each edge's transition is fed back as the next stage's input `passes` times, from the
    middle of the slew index."""
    arc = group(facts, ring, where)
    load = ring.fanout * facts["pins"][ring.pin]["capacitance"] + (0 if ring.wire is None else ring.wire.c_f / cap_f)
    tables = {}
    for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        t = arc["tables"].get(name)
        if t is None:
            raise netlist.RingError(f"{where}: {ring.cell}.{ring.pin} {{{ring.when}}} has no {name}")
        tables[name] = lambda slew, t=t: interp.bilinear(t["index_1"], t["index_2"], t["values"], slew, load)
    index = arc["tables"]["cell_rise"]["index_1"]
    rise = fall = index[len(index) // 2]
    # an output rises on a falling input
    for _ in range(passes):
        rise, fall = tables["rise_transition"](fall), tables["fall_transition"](rise)
    return {"cell_rise": tables["cell_rise"](fall), "cell_fall": tables["cell_fall"](rise)}


def first_point(cfg, facts, units, ring, where):
    """The ring's first window and max step (s), from its stage delays in the project Liberty:
    (skip + periods + 2) periods of N times the rise and fall and the wire's r c, times the margin."""
    rc = cfg["rings"]
    d = stage_delays(facts, ring, units["cap_f"], where)
    time_s = units["time_s"]
    wire = 0.0 if ring.wire is None else ring.wire.r_ohm * ring.wire.c_f
    stage = (d["cell_rise"] + d["cell_fall"]) * time_s + wire
    if not stage > 0:
        raise netlist.RingError(f"{where}: {ring.describe()}: a stage estimate of {stage:.4g} s")
    period = ring.stages * stage
    stop = (rc["skip"] + rc["periods"] + 2) * period * rc["window_margin"]
    step = max(min(d["cell_rise"], d["cell_fall"]) * time_s, 1e-13) / rc["stage_points"]
    return spice.Point({}, stop, step)


def liberty_facts(path, cells_full):
    """The project Liberty's facts of each cell (kit.cell_facts form), read once."""
    lib = kit.read_liberty(path)
    return {full: kit.cell_facts(lib, full, path) for full in cells_full}
