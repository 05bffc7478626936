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


AXES = ("slew", "load")
LIMIT = 13
TIE = 1e-6


def _cell_index(axis, centre, name):
    """The interval of an axis whose midpoint is a centre's coordinate."""
    midpoints = (axis[:-1] + axis[1:]) / 2
    found = [index for index, value in enumerate(midpoints) if _close(float(value), centre)]
    if len(found) != 1:
        raise ValueError(f"{name} {centre:.6g} is the midpoint of no interval of the axis {axis.tolist()}")
    return found[0]


def edge_midpoints(slews, loads, slew, load):
    """The midpoints of the four edges of the grid cell centred at (slew, load), by the axis that each lies on.

    The two at the centre's slew join the table's new row when the slew axis takes that slew, and the two at
    the centre's load its new column when the load axis takes that load.
    """
    slew_axis = _axis(slews, "slew")
    load_axis = _axis(loads, "load")
    row = _cell_index(slew_axis, slew, "slew")
    column = _cell_index(load_axis, load, "load")
    return {
        "slew": [(float(slew), float(load_axis[column])), (float(slew), float(load_axis[column + 1]))],
        "load": [(float(slew_axis[row]), float(load)), (float(slew_axis[row + 1]), float(load))],
    }


def axis_ratios(slews, loads, table, slew, load, simulated):
    """Each axis's worst interpolation error at the edge midpoints of one grid cell, in units of the bound."""
    slew_axis, load_axis, values = _table(slews, loads, table)
    ratios = {}
    for axis, spots in edge_midpoints(slew_axis, load_axis, slew, load).items():
        worst = 0.0
        for spot_slew, spot_load in spots:
            value = _lookup(simulated, spot_slew, spot_load)
            if not isinstance(value, numbers.Real) or not numpy.isfinite(value):
                raise ValueError(f"simulated value at slew {spot_slew:.6g} s, load {spot_load:.6g} F is {value!r}")
            interpolated = bilinear(slew_axis, load_axis, values, spot_slew, spot_load)
            worst = max(worst, abs(interpolated - float(value)) / bound(float(value)))
        ratios[axis] = worst
    return ratios


def needed_axes(ratios, share=0.5):
    """The axes whose edge midpoints miss by more than the share, or else the axis that misses more.

    When both edges interpolate within the share, the centre's miss is the sum of the two curvatures, so the
    larger one is taken out. Ratios within a millionth of the bound of each other give no reason to prefer one
    axis, so both are taken. A plane with a twist term interpolates exactly, and its two ratios then differ only
    by rounding.
    """
    values = {axis: ratios[axis] for axis in AXES}
    if not all(isinstance(value, numbers.Real) and numpy.isfinite(value) and value >= 0
               for value in values.values()):
        raise ValueError(f"axis ratios {ratios!r} are not all non-negative numbers")
    over = [axis for axis in AXES if values[axis] > share]
    if over:
        return over
    top = max(values.values())
    return [axis for axis in AXES if values[axis] >= top - TIE]


def extend(slews, loads, miss, axes, limit=LIMIT):
    """The axes with the miss's slew or load added on the named axes that hold fewer than limit points."""
    grown = {"slew": [float(value) for value in _axis(slews, "slew")],
             "load": [float(value) for value in _axis(loads, "load")]}
    unknown = sorted(set(axes) - set(AXES))
    if unknown:
        raise ValueError(f"no axis named {unknown}")
    for axis, value in (("slew", miss.slew), ("load", miss.load)):
        points = grown[axis]
        if axis in axes and len(points) < limit and not any(_close(value, point) for point in points):
            points.append(float(value))
    return sorted(grown["slew"]), sorted(grown["load"])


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
