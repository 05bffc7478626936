from dataclasses import dataclass

import numpy

from . import decks, measure, raw
from .effort import UNIT_CELL, counted_copies, scaled_copies, unit_pins
from .runner import RAW_NAME, Deck

EDGES = ("rise", "fall")
FANOUTS = (1, 2, 4, 8)
WRITTEN_FANOUT = 4
# 7% apart, so that a straight line between neighbours holds the driver's delay to well under 0.1%
LUMPED_LOADS = tuple(float(f"{value:.4g}") for value in numpy.geomspace(0.5e-15, 400e-15, 100))
MAX_STEP = 1e-12
# A transient's maximum step is its window over this count, and never below MAX_STEP. Against a 1 ps step
# everywhere this moved no fanout delay by more than 0.5 ps in 2.1 ns and no written figure by 0.1%, and it
# cut the fanout decks' cost by three quarters.
STEPS_PER_WINDOW = 1000
SETTLE = 0.5e-9
SETTLE_PER_FARAD = 40e-12 / 1e-15
SETTLED = 0.02

RULE = ("rise_capacitance and fall_capacitance hold, for each input edge, whichever of two figures gives an inv_1 "
        "driver at the kit's middle slew the delay closer to its delay into 1, 2, 4 and 8 copies of the pin (each at "
        "its first sensitising state and loaded by the kit's middle load), by the worst relative error over those "
        "counts. The two figures are the charge drawn over the full swing and the delay-matched capacitor at "
        f"{WRITTEN_FANOUT} copies, divided by {WRITTEN_FANOUT}. capacitance is the charge figure, the mean of both edges")


class FanoutError(Exception):
    pass


@dataclass(frozen=True)
class FanoutPoint:
    edge: str
    fanout: int


def driver_input(edge):
    """The inv_1 driver's input edge that gives the pin the edge."""
    return "fall" if edge == "rise" else "rise"


def middle_slew(kit):
    slews, _ = kit.index_grid(UNIT_CELL)
    return slews[len(slews) // 2]


def stop_time(ramp_time, load):
    return decks.START + ramp_time + SETTLE + SETTLE_PER_FARAD * load


def edge_lines(edge, vdd, ramp_time, stop):
    rising_input = driver_input(edge) == "rise"
    step = max(MAX_STEP, stop / STEPS_PER_WINDOW)
    return [
        f"alterparam from={decks.number(0.0 if rising_input else vdd)}",
        f"alterparam to={decks.number(vdd if rising_input else 0.0)}",
        f"alterparam ramp={decks.number(ramp_time)}",
        "reset",
        f"tran {decks.number(step)} {decks.number(stop)} 0 {decks.number(step)}",
    ]


def _driver(kit):
    _, pin, output = unit_pins(kit)
    return "\n".join(scaled_copies(kit, UNIT_CELL, "driver", {pin: "in", output: "fan"}, 1))


def _common(kit, corner, header):
    return {"corner": corner.name, "header": str(header), "temp": decks.number(corner.temp),
            "options": decks.OPTIONS, "step_control": decks.STEP_CONTROL, "vdd": decks.number(corner.vdd),
            "start": decks.number(decks.START), "ramp": decks.number(1e-10), "driver": _driver(kit)}


def lumped_deck(kit, corner, header):
    """The driver into every capacitor of LUMPED_LOADS, both edges at each."""
    conventions = kit.conventions()
    slew = middle_slew(kit)
    lines = []
    for load in LUMPED_LOADS:
        for edge in EDGES:
            ramp_time = decks.ramp(slew, conventions, driver_input(edge))
            lines.append(f"alterparam load={decks.number(load)}")
            lines += edge_lines(edge, corner.vdd, ramp_time, stop_time(ramp_time, load))
            lines += [f"write {RAW_NAME} v(in) v(fan)", "destroy all"]
    text = decks.template("lumped").substitute(_common(kit, corner, header), points="\n".join(lines))
    return Deck(f"{UNIT_CELL}/{corner.name}/lumped", text, [header], len(LUMPED_LOADS) * len(EDGES))


def fanout_deck(kit, corner, cell, header, state, output, charge):
    """The driver into FANOUTS copies of one pin of the cell, both edges at each.

    charge is the pin's full-swing capacitance, which only sets each transient's length.
    """
    conventions = kit.conventions()
    slew = middle_slew(kit)
    _, loads = kit.index_grid(cell)
    load = loads[len(loads) // 2]
    nodes = {state.pin: "fan", output: "out"}
    sides = []
    for pin, level in state.side:
        nodes[pin] = f"side_{pin.lower()}"
        sides.append(f"vside_{pin.lower()} side_{pin.lower()} 0 {decks.number(level * corner.vdd)}")
    copies = counted_copies(kit, cell, "load", nodes, "copies", shared_inner=True)
    lines, points = [], []
    for fanout in FANOUTS:
        for edge in EDGES:
            ramp_time = decks.ramp(slew, conventions, driver_input(edge))
            lines.append(f"alterparam copies={fanout}")
            lines += edge_lines(edge, corner.vdd, ramp_time, stop_time(ramp_time, fanout * (charge + load)))
            lines += [f"write {RAW_NAME} v(in) v(fan) v(out)", "destroy all"]
            points.append(FanoutPoint(edge, fanout))
    text = decks.template("fanout").substitute(
        _common(kit, corner, header), cell=cell, pin=state.pin, sides="\n".join(sides), copies="\n".join(copies),
        load=decks.number(load), points="\n".join(lines))
    return Deck(f"{cell}/{corner.name}/fanout/{state.pin}", text, [header], len(points)), points


def _delay(plot, edge, vdd, conventions, where):
    try:
        time, vin, vfan = plot["time"], plot["v(in)"], plot["v(fan)"]
        delay = measure.kit_delay(time, vin, vfan, vdd, driver_input(edge), edge, conventions, where)
        measure.settled(vfan, vdd if edge == "rise" else 0.0, vdd, f"{where} driver output", SETTLED)
    except (raw.RawError, measure.MeasureError) as error:
        raise FanoutError(f"{where}: {error}") from error
    if not delay > 0:
        raise FanoutError(f"{where}: delay {delay!r} s is not positive")
    return delay


def read_lumped(plots, vdd, conventions, where):
    """The driver's delay into each capacitor, per edge, in the order of LUMPED_LOADS."""
    expected = len(LUMPED_LOADS) * len(EDGES)
    if len(plots) != expected:
        raise FanoutError(f"{where}: {len(plots)} plots for {expected} points")
    found = {edge: [] for edge in EDGES}
    for index, plot in enumerate(plots):
        load, edge = LUMPED_LOADS[index // len(EDGES)], EDGES[index % len(EDGES)]
        found[edge].append(_delay(plot, edge, vdd, conventions, f"{where}, {load * 1e15:.4g} fF {edge}"))
    for edge, delays in found.items():
        if not numpy.all(numpy.diff(delays) > 0):
            raise FanoutError(f"{where}: the {edge} delay does not grow with every larger capacitor")
    return {edge: numpy.array(delays) for edge, delays in found.items()}


def read_fanout(plots, points, state, vdd, conventions, where):
    """The driver's delay into the copies at each point, with each copy's output checked to have switched."""
    if len(plots) != len(points):
        raise FanoutError(f"{where}: {len(plots)} plots for {len(points)} points")
    found = {}
    for plot, point in zip(plots, points):
        label = f"{where}, {point.fanout} copies, {state.pin} {point.edge}"
        found[(point.edge, point.fanout)] = _delay(plot, point.edge, vdd, conventions, label)
        output_edge = point.edge if state.sense == "positive_unate" else driver_input(point.edge)
        try:
            measure.settled(plot["v(out)"], vdd if output_edge == "rise" else 0.0, vdd, f"{label} copy output",
                            SETTLED)
        except (raw.RawError, measure.MeasureError) as error:
            raise FanoutError(f"{label}: {error}") from error
    return found


def matched_load(lumped, edge, delay, where):
    """The capacitor into which the driver has the given delay, between the two lumped loads around it."""
    delays = lumped[edge]
    if not delays[0] <= delay <= delays[-1]:
        raise FanoutError(f"{where}: a delay of {delay * 1e12:.2f} ps lies outside the lumped loads' "
                          f"{delays[0] * 1e12:.2f} to {delays[-1] * 1e12:.2f} ps")
    return float(numpy.interp(delay, delays, LUMPED_LOADS))


def lumped_delay(lumped, edge, load, where):
    """The driver's delay into a capacitor, between the two lumped loads around it."""
    if not LUMPED_LOADS[0] <= load <= LUMPED_LOADS[-1]:
        raise FanoutError(f"{where}: {load * 1e15:.3f} fF lies outside the lumped loads' "
                          f"{LUMPED_LOADS[0] * 1e15:.3f} to {LUMPED_LOADS[-1] * 1e15:.3f} fF")
    return float(numpy.interp(load, LUMPED_LOADS, lumped[edge]))


def worst_error(lumped, delays, edge, capacitance, where):
    """The worst relative error over FANOUTS of the driver's delay into copies times capacitance."""
    errors = []
    for fanout in FANOUTS:
        measured = delays[(edge, fanout)]
        errors.append(abs(lumped_delay(lumped, edge, fanout * capacitance, f"{where}, {fanout} copies {edge}")
                          - measured) / measured)
    return max(errors)


def matched_capacitance(lumped, delays, charge, where):
    """Each edge's delay-matched capacitance per copy at every fanout, and the figure that RULE writes."""
    fanouts = {}
    for fanout in FANOUTS:
        fanouts[str(fanout)] = {f"{edge}_f": matched_load(lumped, edge, delays[(edge, fanout)],
                                                          f"{where}, {fanout} copies {edge}") / fanout
                                for edge in EDGES}
    result = {"fanout": WRITTEN_FANOUT, "fanouts": fanouts,
              "delay_s": {f"{edge}/{fanout}": delays[(edge, fanout)] for edge in EDGES for fanout in FANOUTS}}
    for edge in EDGES:
        figures = {"charge": charge[f"{edge}_f"], "matched": fanouts[str(WRITTEN_FANOUT)][f"{edge}_f"]}
        errors = {name: worst_error(lumped, delays, edge, value, f"{where}, {name} figure")
                  for name, value in figures.items()}
        # an exact tie keeps the charge figure, which signoff measures itself
        written = "matched" if errors["matched"] < errors["charge"] else "charge"
        result[edge] = {"charge_f": figures["charge"], "matched_f": figures["matched"],
                        "charge_worst_pct": 100 * errors["charge"], "matched_worst_pct": 100 * errors["matched"],
                        "written": written}
        result[f"{edge}_f"] = figures[written]
    return result


def pin_state(states, pin):
    """The pin's first sensitising state, as the charge measurement takes it."""
    for state in states:
        if state.pin == pin:
            return state
    raise FanoutError(f"pin {pin} has no sensitising state")

