from dataclasses import dataclass

from . import table

NO_WIRE = table.NO_WIRE_KEY


class SecondModelError(Exception):
    pass


@dataclass(frozen=True)
class Estimate:
    cell: str
    edge: str
    wire: tuple
    slew_ps: float
    cell_ps: float       # the transistor run with no wire, same cell, edge and slew
    wire_part_ps: float  # the R_eq / ln 2 solver delay less that source into the receiver alone
    run_ps: float        # the transistor run of the wire

    @property
    def model_ps(self):
        return self.cell_ps + self.wire_part_ps

    @property
    def error_pct(self):
        return (self.model_ps - self.run_ps) / self.run_ps * 100


def estimates(rows):
    """The second model of every transistor run with a wire: the cell's own delay under its
    input edge, from its run with no wire, plus the wire's part of the linear R_eq / ln 2
    network. A run whose three other delays are not all in the rows fails, naming it."""
    linear = {(r.cell, r.edge, r.wire): r.t50_ps for r in rows
              if r.source == table.R_EQ_LN2 and r.method == table.SOLVER}
    runs = {(r.cell, r.edge, r.wire, r.slew_ps): r.t50_ps for r in rows if r.source == table.CELL}
    out = []
    for (cell, edge, wire, slew), t in sorted(runs.items()):
        if wire == NO_WIRE:
            continue
        need = {"the transistor run with no wire": runs.get((cell, edge, NO_WIRE, slew)),
                "the R_eq / ln 2 network of the wire": linear.get((cell, edge, wire)),
                "the R_eq / ln 2 source into the receiver alone": linear.get((cell, edge, NO_WIRE))}
        absent = [k for k, v in need.items() if v is None]
        if absent:
            raise SecondModelError(f"{cell} {edge}, {wire[0]} {wire[1]:g} um x {wire[2]:g} um, input slew "
                                   f"{slew:g} ps: no row of {absent[0]}")
        out.append(Estimate(cell, edge, wire, slew, need["the transistor run with no wire"],
                            need["the R_eq / ln 2 network of the wire"]
                            - need["the R_eq / ln 2 source into the receiver alone"], t))
    return out
