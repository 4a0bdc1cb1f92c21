import math
import numbers

FACTOR = 0.38


class ElmoreError(ValueError):
    """A wire whose estimate cannot be made; names the value."""


def _positive(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ElmoreError(f"{name} = {value!r} is not a number")
    value = float(value)
    if not math.isfinite(value):
        raise ElmoreError(f"{name} = {value} is not finite")
    if value <= 0.0:
        raise ElmoreError(f"{name} = {value} must be above zero")
    return value


def delay(r_wire, c_wire):
    """Seconds for a wire of r_wire ohm and c_wire F."""
    seconds = FACTOR * _positive("r_wire", r_wire) * _positive("c_wire", c_wire)
    if not math.isfinite(seconds):
        raise ElmoreError(f"r_wire = {r_wire} and c_wire = {c_wire} overflow the delay")
    return seconds


def delay_per_um(r_per_um, c_per_um, length_um):
    """Seconds for length_um of a wire of r_per_um ohm/um and c_per_um F/um."""
    length = _positive("length_um", length_um)
    return delay(_positive("r_per_um", r_per_um) * length,
                 _positive("c_per_um", c_per_um) * length)
