import numpy


class MeasureError(Exception):
    pass


EDGES = ("rise", "fall")


def _samples(values, name, where):
    try:
        array = numpy.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{where}: {name} is not numeric ({error})") from None
    if array.ndim != 1:
        raise MeasureError(f"{where}: {name} must be one-dimensional, not of shape {array.shape}")
    if not numpy.all(numpy.isfinite(array)):
        raise MeasureError(f"{where}: {name} holds NaN or inf")
    return array


def _trace(t, v, where, name="waveform"):
    time = _samples(t, "time", where)
    values = _samples(v, name, where)
    if time.size != values.size:
        raise MeasureError(f"{where}: {time.size} time samples against {values.size} {name} samples")
    if time.size < 2:
        raise MeasureError(f"{where}: {name} needs at least 2 samples, has {time.size}")
    if not numpy.all(numpy.diff(time) > 0):
        raise MeasureError(f"{where}: time is not strictly increasing")
    return time, values


def _check_edge(edge, where):
    if edge not in EDGES:
        raise ValueError(f"{where}: edge must be 'rise' or 'fall', not {edge!r}")


def _check_supply(vdd, where):
    if not numpy.isfinite(vdd) or vdd <= 0:
        raise MeasureError(f"{where}: supply voltage must be positive, not {vdd!r}")


def crossing(t, v, level, edge, where):
    _check_edge(edge, where)
    time, values = _trace(t, v, where)
    if not numpy.isfinite(level):
        raise MeasureError(f"{where}: crossing level is {level!r}")

    # A sample exactly on the level belongs to neither side. A crossing
    # through it is counted once and placed on that sample.
    side = numpy.sign(values - level)
    off_level = numpy.flatnonzero(side)
    signs = side[off_level]
    changes = numpy.flatnonzero(signs[1:] != signs[:-1])
    if changes.size > 1:
        raise MeasureError(
            f"{where}: non-monotonic edge, {changes.size} crossings of {level:.6g} V"
        )
    if changes.size == 0:
        raise MeasureError(f"{where}: missing crossing, no {edge} through {level:.6g} V")
    before = off_level[changes[0]]
    after = off_level[changes[0] + 1]
    found = "rise" if side[after] > 0 else "fall"
    if found != edge:
        raise MeasureError(
            f"{where}: missing crossing, no {edge} through {level:.6g} V (one {found} instead)"
        )

    # sample on the level
    if after - before > 1:
        return float(time[before + 1])

    # linear interpolation
    fraction = (level - values[before]) / (values[after] - values[before])
    return float(time[before] + fraction * (time[after] - time[before]))


def edge(t, v, vdd, edge, where, lower=0.2, middle=0.5, upper=0.8):
    _check_supply(vdd, where)
    if not 0 < lower < middle < upper < 1:
        raise ValueError(
            f"{where}: thresholds must satisfy 0 < lower < middle < upper < 1, "
            f"not {lower}, {middle}, {upper}"
        )
    return {
        name: crossing(t, v, fraction * vdd, edge, f"{where} at {fraction:g} of VDD")
        for name, fraction in (("lower", lower), ("middle", middle), ("upper", upper))
    }


def delay(t, vin, vout, vdd, in_edge, out_edge, where, in_threshold=0.5, out_threshold=0.5):
    _check_supply(vdd, where)
    start = crossing(t, vin, in_threshold * vdd, in_edge, f"{where} input")
    finish = crossing(t, vout, out_threshold * vdd, out_edge, f"{where} output")
    return finish - start


def kit_delay(t, vin, vout, vdd, in_edge, out_edge, conventions, where):
    """The delay from the input threshold of the input edge to the output threshold of the output edge."""
    return delay(t, vin, vout, vdd, in_edge, out_edge, where,
                 conventions[f"input_threshold_pct_{in_edge}"] / 100.0,
                 conventions[f"output_threshold_pct_{out_edge}"] / 100.0)


def liberty_slew(t, v, vdd, edge, conventions, where):
    """The time between the slew thresholds of the edge divided by the derate, as a Liberty table holds it."""
    return transition(t, v, vdd, edge, where,
                      conventions[f"slew_lower_threshold_pct_{edge}"] / 100.0,
                      conventions[f"slew_upper_threshold_pct_{edge}"] / 100.0) / conventions["slew_derate_from_library"]


def transition(t, v, vdd, edge, where, lower=0.2, upper=0.8):
    _check_supply(vdd, where)
    if not 0 < lower < upper < 1:
        raise ValueError(f"{where}: thresholds must satisfy 0 < lower < upper < 1, not {lower}, {upper}")
    low = crossing(t, v, lower * vdd, edge, f"{where} at {lower:g} of VDD")
    high = crossing(t, v, upper * vdd, edge, f"{where} at {upper:g} of VDD")
    return high - low if edge == "rise" else low - high


def integral(t, y, start=None, stop=None, where="integral"):
    time, values = _trace(t, y, where, "integrand")
    start = time[0] if start is None else start
    stop = time[-1] if stop is None else stop
    if not (numpy.isfinite(start) and numpy.isfinite(stop)):
        raise MeasureError(f"{where}: window bounds must be finite, not {start!r} and {stop!r}")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(
            f"{where}: window {start:.6g} s to {stop:.6g} s lies outside the trace, "
            f"which runs from {time[0]:.6g} s to {time[-1]:.6g} s"
        )
    if start > stop:
        raise MeasureError(f"{where}: window starts at {start:.6g} s, after its stop at {stop:.6g} s")

    # window ends interpolated
    inside = (time > start) & (time < stop)
    window = numpy.concatenate(([start], time[inside], [stop]))
    heights = numpy.concatenate(
        ([numpy.interp(start, time, values)], values[inside], [numpy.interp(stop, time, values)])
    )
    return float(numpy.trapezoid(heights, window))


def settled(v, target, vdd, where, tolerance=0.1):
    _check_supply(vdd, where)
    values = _samples(v, "waveform", where)
    if values.size == 0:
        raise MeasureError(f"{where}: waveform has no samples")
    final = values[-1]
    if abs(final - target) > tolerance * vdd:
        raise MeasureError(
            f"{where}: did not settle, ends at {final:.6g} V against {target:.6g} V "
            f"(tolerance {tolerance * vdd:.6g} V)"
        )


def supply_energy(t, currents, vdd, start, stop, where="supply energy"):
    _check_supply(vdd, where)
    if len(currents) == 0:
        raise MeasureError(f"{where}: no supply currents given")
    # ngspice gives the current into the source's positive terminal, so a
    # supply that delivers power reads negative.
    return sum(
        -vdd * integral(t, current, start, stop, f"{where} source {number}")
        for number, current in enumerate(currents)
    )


def charge(t, i, start, stop, where="charge"):
    return -integral(t, i, start, stop, where)
