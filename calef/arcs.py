from dataclasses import dataclass

from . import logic


class ArcError(Exception):
    pass


@dataclass(frozen=True)
class RingPin:
    """The input a ring closes its loop through, and the side state that holds the others."""
    cell: str
    pin: str
    out: str         # the cell's output
    when: str        # Liberty form, "" where the cell has one input
    state: dict      # side pin -> 0 or 1
    fo4: float       # the FO4 average (ns) that chose it


def ring_pin(tried, cell, out, function, inputs, where):
    """The negative_unate pin and side state with the largest FO4 average of the extracted
    fan-out benches. `tried` is fanout_states.csv as read ({(cell, pin): [(sense, when, ns,
    kept)]}), `function` that of the output `out`; a tie goes to the first pin and state in sorted
    order. The wires and the rings both take their pin from here."""
    candidates = {}
    for (c, pin), rows in tried.items():
        if c != cell:
            continue
        for sense, when, value, _kept in rows:
            if sense == logic.NEGATIVE:
                candidates[(pin, when)] = value
    if not candidates:
        raise ArcError(f"{where}: no negative_unate FO4 average of {cell}; run the fan-out benches of every pin")
    pin, when = max(sorted(candidates), key=lambda k: candidates[k])
    states = {s["when"]: s for s in logic.side_states(function, pin, inputs)}
    if when not in states or states[when]["sense"] != logic.NEGATIVE:
        raise ArcError(f"{where}: {cell}.{pin} side state {{{when}}} does not invert by the function {function}")
    return RingPin(cell, pin, out, when, dict(states[when]["state"]), candidates[(pin, when)])
