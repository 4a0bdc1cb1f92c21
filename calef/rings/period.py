from dataclasses import dataclass


class PeriodError(Exception):
    pass


@dataclass(frozen=True)
class Measured:
    """A ring's period and one stage's delays (s), each a mean over the same periods."""
    period: float
    tplh: float
    tphl: float
    spread_pct: float


def present(times):
    """The crossings that ngspice found, in time order; a missing one ends the list."""
    out = []
    for t in times:
        if t is None:
            break
        out.append(t)
    if any(b <= a for a, b in zip(out, out[1:])):
        raise PeriodError(f"crossing times {out} are not in time order")
    return out


def periods(rises, skip, count, where):
    """The `count` periods after the first `skip`, between successive rising crossings of one node."""
    need = skip + count + 1
    if len(rises) < need:
        what = "did not oscillate" if len(rises) < 2 else "stopped early"
        raise PeriodError(f"{where}: {len(rises)} rising crossings of stage 1's input, {need} needed: "
                          f"the ring {what}")
    return [b - a for a, b in zip(rises[skip:need - 1], rises[skip + 1:need])]


def after(times, t, where, what):
    for x in times:
        if x > t:
            return x
    raise PeriodError(f"{where}: no {what} after {t:.6g} s")


def measure(in_rise, in_fall, out_rise, out_fall, skip, count, spread_pct, where):
    """Period and stage delays from the crossing times (s) of a stage's input and of the next
    stage's input. In each period, from a rise of the input to the next: tPHL from that rise to
    the next stage's fall, tPLH from the input's fall to the next stage's rise. A ring with too
    few crossings, or whose periods spread by more than spread_pct of their mean, fails."""
    in_rise, in_fall, out_rise, out_fall = (present(t) for t in (in_rise, in_fall, out_rise, out_fall))
    each = periods(in_rise, skip, count, where)
    mean = sum(each) / len(each)
    spread = (max(each) - min(each)) / mean * 100
    if spread > spread_pct:
        raise PeriodError(f"{where}: periods {', '.join(f'{p * 1e12:.2f}' for p in each)} ps spread by "
                          f"{spread:.3g} %, more than {spread_pct:g} %")
    tphl, tplh = [], []
    for start, end in zip(in_rise[skip:skip + count], in_rise[skip + 1:skip + count + 1]):
        tphl.append(after(out_fall, start, where, "fall of the next stage") - start)
        fall = after(in_fall, start, where, "fall of stage 1's input")
        if fall >= end:
            raise PeriodError(f"{where}: stage 1's input did not fall between its rises at {start:.6g} and {end:.6g} s")
        tplh.append(after(out_rise, fall, where, "rise of the next stage") - fall)
    return Measured(mean, sum(tplh) / count, sum(tphl) / count, spread)
