"""An accuracy gate (kit median, arcs, timed paths, the RC solver) never stands on the pending
list: a model that misses is left out of the library and listed by its cell or arc, not by the
gate.
"""
import re
from pathlib import Path

# signoff checks that judge accuracy, and the project's own gate rows
ACCURACY = re.compile(r"^(calef(-[^:]*)?:(reference|arcs|spec|goals)(:|$)|gate:)")
ROW = re.compile(r"^(\S+)\s+(\S.*)$")


class PendingError(Exception):
    pass


def read(path):
    """Rows {key: reason}; a row without a reason, or a key twice, fails naming the line."""
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"{path}: not found")
    rows = {}
    for n, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        m = ROW.match(line)
        if not m:
            raise PendingError(f"{path}:{n}: a row needs a key and its reason: {line!r}")
        if m.group(1) in rows:
            raise PendingError(f"{path}:{n}: key {m.group(1)} stands twice")
        rows[m.group(1)] = m.group(2)
    return rows


def accuracy_rows(rows):
    return sorted(k for k in rows if ACCURACY.match(k))


def present_row(full_cell, corner):
    return f"calef:liberty:{full_cell}/{corner}/present"
