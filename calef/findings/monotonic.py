"""Delay and transition must rise along load at every slew. Along slew only a transition must
rise: at light load the output of a fast cell crosses 50 % before a slow input does, so a delay
that falls with slew is physics. Such a fall is a finding only where the project's own run at
the same two entries does not fall.
"""
from .table import Finding


def falls(values):
    """(k, before, after) for each step k -> k+1 that falls; an equal step does not fall."""
    return [(k, a, b) for k, (a, b) in enumerate(zip(values, values[1:])) if b < a]


def along_load(finding):
    """Whether a monotonic finding is a step along load; a step along slew names two slews."""
    return "->" not in finding.point.split(",")[0]


def _finding(t, at, before, after):
    return Finding("monotonic", t.cell, t.pin, t.table, at, after, before, (before - after) * 1000)


def scan(tables):
    """(findings, shared): shared counts, by figure, the falls along slew that the runs share at
    the same entries; for a delay such a fall is not a finding, for a transition it still is."""
    out, shared = [], {"delay": 0, "transition": 0}
    for t in tables:
        for i, slew in enumerate(t.index_1):
            for j, before, after in falls(t.kit[i]):
                at = f"slew {slew:.7g} ns, load {t.index_2[j]:.7g} -> {t.index_2[j + 1]:.7g} pF"
                out.append(_finding(t, at, before, after))
        for j, load in enumerate(t.index_2):
            column = [row[j] for row in t.kit]
            for i, before, after in falls(column):
                if t.run[i + 1][j] < t.run[i][j]:
                    shared[t.figure] += 1
                    if t.figure == "delay":
                        continue
                at = f"slew {t.index_1[i]:.7g} -> {t.index_1[i + 1]:.7g} ns, load {load:.7g} pF"
                out.append(_finding(t, at, before, after))
    return out, shared
