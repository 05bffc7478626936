import numbers
from dataclasses import dataclass

import numpy


RELATIVE_TOLERANCE = 1e-6


def _axis(values, name):
    try:
        axis = numpy.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} axis is not numeric ({error})") from None
    if axis.ndim != 1 or axis.size < 2:
        raise ValueError(f"{name} axis must be a list of at least 2 values, not {values!r}")
    if not numpy.all(numpy.isfinite(axis)):
        raise ValueError(f"{name} axis holds NaN or inf: {values!r}")
    if not numpy.all(numpy.diff(axis) > 0):
        raise ValueError(f"{name} axis is not strictly ascending: {values!r}")
    return axis


def _table(slews, loads, table):
    slew_axis = _axis(slews, "slew")
    load_axis = _axis(loads, "load")
    try:
        values = numpy.asarray(table, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"table is not numeric ({error})") from None
    if values.shape != (slew_axis.size, load_axis.size):
        raise ValueError(
            f"table of shape {values.shape} does not match "
            f"{slew_axis.size} slews by {load_axis.size} loads"
        )
    if not numpy.all(numpy.isfinite(values)):
        raise ValueError("table holds NaN or inf")
    return slew_axis, load_axis, values


def _interval(axis, value, name):
    if not numpy.isfinite(value):
        raise ValueError(f"{name} {value!r} is not a number")
    if value < axis[0] or value > axis[-1]:
        raise ValueError(f"{name} {value:.6g} lies outside the axis {axis[0]:.6g} to {axis[-1]:.6g}")
    low = min(int(numpy.searchsorted(axis, value, side="right")) - 1, axis.size - 2)
    fraction = (value - axis[low]) / (axis[low + 1] - axis[low])
    return low, fraction


def bilinear(slews, loads, table, slew, load):
    slew_axis, load_axis, values = _table(slews, loads, table)
    row, down = _interval(slew_axis, slew, "slew")
    column, across = _interval(load_axis, load, "load")
    return float(
        (1 - down) * (1 - across) * values[row, column]
        + (1 - down) * across * values[row, column + 1]
        + down * (1 - across) * values[row + 1, column]
        + down * across * values[row + 1, column + 1]
    )


def bound(value, percent=5.0, floor=2e-12):
    if not numpy.isfinite(value):
        raise ValueError(f"no bound for {value!r}")
    return max(percent / 100 * abs(value), floor)


def centres(slews, loads):
    slew_axis = _axis(slews, "slew")
    load_axis = _axis(loads, "load")
    slew_centres = (slew_axis[:-1] + slew_axis[1:]) / 2
    load_centres = (load_axis[:-1] + load_axis[1:]) / 2
    return [(float(slew), float(load)) for slew in slew_centres for load in load_centres]


@dataclass
class Miss:
    slew: float
    load: float
    simulated: float
    interpolated: float
    ratio: float


def _close(first, second):
    return abs(first - second) <= RELATIVE_TOLERANCE * max(abs(first), abs(second))


def _lookup(simulated, slew, load):
    # exact key
    if (slew, load) in simulated:
        return simulated[(slew, load)]
    # Keys that went through a deck or a file may differ in the last digits,
    # so they are matched within the axis tolerance.
    matches = [
        value
        for (key_slew, key_load), value in simulated.items()
        if _close(key_slew, slew) and _close(key_load, load)
    ]
    if not matches:
        raise ValueError(f"no simulated value at the centre slew {slew:.6g} s, load {load:.6g} F")
    if len(matches) > 1:
        raise ValueError(f"{len(matches)} simulated values at the centre slew {slew:.6g} s, load {load:.6g} F")
    return matches[0]


def centre_misses(slews, loads, table, simulated, share=0.5):
    slew_axis, load_axis, values = _table(slews, loads, table)
    misses = []
    for slew, load in centres(slew_axis, load_axis):
        value = _lookup(simulated, slew, load)
        if not isinstance(value, numbers.Real) or not numpy.isfinite(value):
            raise ValueError(f"simulated value at slew {slew:.6g} s, load {load:.6g} F is {value!r}")
        measured = float(value)
        interpolated = bilinear(slew_axis, load_axis, values, slew, load)
        ratio = abs(interpolated - measured) / bound(measured)
        if ratio > share:
            misses.append(Miss(slew, load, measured, interpolated, ratio))
    return sorted(misses, key=lambda miss: miss.ratio, reverse=True)


def extend(slews, loads, misses, limit=13):
    new_slews = [float(value) for value in _axis(slews, "slew")]
    new_loads = [float(value) for value in _axis(loads, "load")]
    # largest ratio first
    for miss in sorted(misses, key=lambda miss: miss.ratio, reverse=True):
        for axis, value in ((new_slews, miss.slew), (new_loads, miss.load)):
            if len(axis) < limit and not any(_close(value, point) for point in axis):
                axis.append(float(value))
    return sorted(new_slews), sorted(new_loads)


def slowest(tables):
    if len(tables) == 0:
        raise ValueError("no side-state tables given")
    arrays = []
    for number, table in enumerate(tables):
        try:
            values = numpy.asarray(table, dtype=float)
        except (TypeError, ValueError) as error:
            raise ValueError(f"side state {number} table is not numeric ({error})") from None
        if values.ndim != 2:
            raise ValueError(f"side state {number} table must be 2-D, not of shape {values.shape}")
        if arrays and values.shape != arrays[0].shape:
            raise ValueError(
                f"side state {number} table has shape {values.shape}, side state 0 has {arrays[0].shape}"
            )
        if not numpy.all(numpy.isfinite(values)):
            raise ValueError(f"side state {number} table holds NaN or inf")
        arrays.append(values)
    stack = numpy.stack(arrays)
    return stack.max(axis=0), stack.argmax(axis=0)
