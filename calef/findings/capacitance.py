"""Each input pin's rise and fall capacitance from the Cin bench against the shipped values. The
shipped rise_capacitance and fall_capacitance are read as the input edge's, as the Cin record
keeps them."""
from ..benches import cin
from .table import FindingsError

FIGURES = ("rise_capacitance", "fall_capacitance")


def compare(cells, kit, kit_path, rows, cin_path):
    """[(cell, pin, figure, own pF, kit pF)] for every input pin of the cells."""
    out = []
    for cell in cells:
        if cell not in kit["cells"]:
            raise FindingsError(f"{kit_path}: cell {cell} is not in the kit file")
        pins = kit["cells"][cell]["pins"]
        for pin in sorted(p for p, f in pins.items() if f["direction"] == "input"):
            try:
                own = cin.lookup(rows, cell, pin)
            except cin.CinError as err:
                raise FindingsError(f"{cin_path}: {err}") from None
            for figure in FIGURES:
                if figure not in pins[pin]:
                    raise FindingsError(f"{kit_path}: cell {cell} pin {pin} has no shipped {figure}")
                out.append((cell, pin, figure, own[figure], pins[pin][figure]))
    return out
