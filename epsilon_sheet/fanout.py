import math
from dataclasses import dataclass

import numpy

from . import cells, decks, measure, raw
from .effort import UNIT_CELL, _copies, counted_copies
from .runner import RAW_NAME, Deck

EDGES = ("rise", "fall")
FANOUTS = (1, 2, 4, 8)
WRITTEN_FANOUT = 4
CHARGE = "charge"
LEAST = "least_worst"
# figures tried between the least and greatest candidate, which puts neighbours about 0.1% apart on inv_16 A
SEARCH_POINTS = 201
# 15% apart. A straight line between neighbours held every driver's delay at the loads halfway between them
# to 0.06%, and the delay is nearly linear in the load.
LUMPED_LOADS = tuple(float(f"{value:.4g}") for value in numpy.geomspace(0.5e-15, 400e-15, 50))
MAX_STEP = 1e-12
# A transient's maximum step is its window over this count, and never below MAX_STEP. Against a 1 ps step
# everywhere this moved no fanout delay by more than 0.5 ps in 2.1 ns and no written figure by 0.1%, and it
# cut the fanout decks' cost by three quarters. On the six decks of inv_1, inv_16 and a21oi_4, heavy ones
# included, it moved no delay by more than 0.22 ps or 0.08% and changed no written figure's choice.
STEPS_PER_WINDOW = 1000
SETTLE = 0.5e-9
SETTLED = 0.02


class FanoutError(Exception):
    pass


def _listed(words):
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + f" and {words[-1]}"


@dataclass(frozen=True)
class Driver:
    cell: str
    pin: str
    held: tuple = ()

    @property
    def name(self):
        return self.cell.split("__")[-1]

    @property
    def described(self):
        if not self.held:
            return self.name
        return f"{self.name} through {self.pin} with {_listed(list(self.held))} high"


@dataclass(frozen=True)
class Setup:
    """One fanout deck of a pin: a driver, and the load that each copy of the pin carries."""
    driver: Driver
    weight: str

    @property
    def label(self):
        return f"{self.driver.name}-{self.weight}"


DRIVERS = (Driver(UNIT_CELL, "A"), Driver("sky130_fd_sc_hd__nand3_2", "A", ("B", "C")),
           Driver("sky130_fd_sc_hd__inv_16", "A"))
WEIGHTS = ("light", "heavy")
SETUPS = tuple(Setup(driver, weight) for driver in DRIVERS for weight in WEIGHTS)

RULE = ("rise_capacitance and fall_capacitance hold, for each input edge, the figure that keeps the worst relative "
        "error least, in a driver's delay and in the delay from the driver's input to the copies' output. The "
        f"drivers are {', '.join(driver.described for driver in DRIVERS[:-1])}, and {DRIVERS[-1].described}, each "
        f"at the kit's middle slew. Each drives {_listed([str(count) for count in FANOUTS])} copies of the pin in its "
        "first sensitising state, every copy loaded by its grid's first load in one deck and by its grid's "
        "second-largest load in another. The driver's delay is compared with its delay into a capacitor of the count "
        "times the figure, and the delay through the copies with that delay plus the copy's own table delay at the "
        "driver's slew into that capacitor, over those "
        f"{len(SETUPS)} decks and {len(FANOUTS)} counts. The figures are the charge drawn over the full swing and, "
        f"for each deck, the capacitor that gives its driver the delay into {WRITTEN_FANOUT} copies, divided by "
        f"{WRITTEN_FANOUT}. An exact tie keeps the charge. capacitance is the charge figure, the mean of both edges")


@dataclass(frozen=True)
class FanoutPoint:
    edge: str
    fanout: int


def driver_input(edge):
    """The driver's input edge that gives the pin the edge, since every driver inverts."""
    return "fall" if edge == "rise" else "rise"


def middle_slew(kit, cell=UNIT_CELL):
    slews, _ = kit.index_grid(cell)
    return slews[len(slews) // 2]


def receiver_load(kit, cell, weight):
    """The load on each copy's output: the grid's first load, or its load at the second-largest index."""
    _, loads = kit.index_grid(cell)
    if weight not in WEIGHTS:
        raise FanoutError(f"{cell}: {weight!r} is not one of the loads {', '.join(WEIGHTS)}")
    return loads[0] if weight == "light" else loads[-2]


def pins(kit, cell):
    ports, text = kit.subcircuit(cell)
    return cells.pin_directions(ports, text)


def settle_per_farad(kit, cell):
    """The time that an output of the cell is given to settle, per farad of its own load.

    It is the transition decks' settling time at the kit's max_capacitance, which follows the cell's drive.
    """
    _, output = pins(kit, cell)
    return decks.SETTLE_AT_MAX_LOAD / kit.max_capacitance(cell, output)


def stop_time(ramp_time, driver_rate, driver_load, copy_rate=0.0, copy_load=0.0):
    """The driver settles into its whole load, and then each copy into its own load at its own drive."""
    return decks.START + ramp_time + SETTLE + driver_rate * driver_load + copy_rate * copy_load


def max_step(stop):
    return max(MAX_STEP, stop / STEPS_PER_WINDOW)


def edge_lines(edge, vdd, ramp_time, stop):
    rising_input = driver_input(edge) == "rise"
    step = max_step(stop)
    return [
        f"alterparam from={decks.number(0.0 if rising_input else vdd)}",
        f"alterparam to={decks.number(vdd if rising_input else 0.0)}",
        f"alterparam ramp={decks.number(ramp_time)}",
        "reset",
        f"tran {decks.number(step)} {decks.number(stop)} 0 {decks.number(step)}",
    ]


def driver_lines(kit, driver):
    """One copy of the driver cell made of its own device lines, with its other inputs tied to VPWR."""
    inputs, output = pins(kit, driver.cell)
    if sorted(inputs) != sorted((driver.pin, *driver.held)):
        raise FanoutError(f"{driver.cell} has the inputs {', '.join(inputs)}, and the driver drives "
                          f"{driver.pin} and holds {', '.join(driver.held) or 'none'} high")
    nodes = {pin: "VPWR" for pin in driver.held}
    nodes.update({driver.pin: "in", output: "fan"})
    return "\n".join(_copies(kit, driver.cell, "driver", nodes, 1, shared_inner=True))


def _common(kit, corner, header, driver):
    return {"corner": corner.name, "header": str(header), "temp": decks.number(corner.temp),
            "options": decks.OPTIONS, "step_control": decks.STEP_CONTROL, "vdd": decks.number(corner.vdd),
            "start": decks.number(decks.START), "ramp": decks.number(1e-10), "driver_name": driver.name,
            "driver": driver_lines(kit, driver)}


def lumped_deck(kit, corner, header, driver):
    """The driver into every capacitor of LUMPED_LOADS, both edges at each."""
    conventions = kit.conventions()
    slew = middle_slew(kit, driver.cell)
    rate = settle_per_farad(kit, driver.cell)
    lines = []
    for load in LUMPED_LOADS:
        for edge in EDGES:
            ramp_time = decks.ramp(slew, conventions, driver_input(edge))
            lines.append(f"alterparam load={decks.number(load)}")
            lines += edge_lines(edge, corner.vdd, ramp_time, stop_time(ramp_time, rate, load))
            lines += [f"write {RAW_NAME} v(in) v(fan)", "destroy all"]
    text = decks.template("lumped").substitute(_common(kit, corner, header, driver), points="\n".join(lines))
    return Deck(f"{driver.cell}/{corner.name}/lumped", text, [header], len(LUMPED_LOADS) * len(EDGES))


def fanout_deck(kit, corner, cell, header, state, output, charge, setup):
    """The setup's driver into FANOUTS copies of one pin of the cell, each copy under the setup's load, both edges
    at each count.

    charge is the pin's full-swing capacitance, which only sets each transient's length.
    """
    conventions = kit.conventions()
    slew = middle_slew(kit, setup.driver.cell)
    load = receiver_load(kit, cell, setup.weight)
    driver_rate = settle_per_farad(kit, setup.driver.cell)
    copy_rate = settle_per_farad(kit, cell)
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
            lines += edge_lines(edge, corner.vdd, ramp_time,
                                stop_time(ramp_time, driver_rate, fanout * charge, copy_rate, load))
            lines += [f"write {RAW_NAME} v(in) v(fan) v(out)", "destroy all"]
            points.append(FanoutPoint(edge, fanout))
    text = decks.template("fanout").substitute(
        _common(kit, corner, header, setup.driver), cell=cell, pin=state.pin, weight=setup.weight,
        sides="\n".join(sides), copies="\n".join(copies), load=decks.number(load), points="\n".join(lines))
    return Deck(f"{cell}/{corner.name}/fanout/{state.pin}/{setup.label}", text, [header], len(points)), points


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


def _per_capacitor(plots, where, figure):
    """figure(plot, edge, label) at each capacitor of LUMPED_LOADS and each edge, in that order."""
    expected = len(LUMPED_LOADS) * len(EDGES)
    if len(plots) != expected:
        raise FanoutError(f"{where}: {len(plots)} plots for {expected} points")
    found = {edge: [] for edge in EDGES}
    for index, plot in enumerate(plots):
        load, edge = LUMPED_LOADS[index // len(EDGES)], EDGES[index % len(EDGES)]
        found[edge].append(figure(plot, edge, f"{where}, {load * 1e15:.4g} fF {edge}"))
    return found


def read_lumped(plots, vdd, conventions, where):
    """The driver's delay into each capacitor, per edge, in the order of LUMPED_LOADS."""
    found = _per_capacitor(plots, where, lambda plot, edge, label: _delay(plot, edge, vdd, conventions, label))
    for edge, delays in found.items():
        if not numpy.all(numpy.diff(delays) > 0):
            raise FanoutError(f"{where}: the {edge} delay does not grow with every larger capacitor")
    return {edge: numpy.array(delays) for edge, delays in found.items()}


def _per_point(plots, points, state, where, figure):
    """figure(plot, point, label) at each point of a fanout deck, keyed by edge and count."""
    if len(plots) != len(points):
        raise FanoutError(f"{where}: {len(plots)} plots for {len(points)} points")
    return {(point.edge, point.fanout): figure(plot, point, f"{where}, {point.fanout} copies, {state.pin} {point.edge}")
            for plot, point in zip(plots, points)}


def read_fanout(plots, points, state, vdd, conventions, where):
    """The driver's delay into the copies at each point, with each copy's output checked to have switched."""
    def delay_of(plot, point, label):
        delay = _delay(plot, point.edge, vdd, conventions, label)
        output_edge = copy_edge(state, point.edge)
        try:
            measure.settled(plot["v(out)"], vdd if output_edge == "rise" else 0.0, vdd, f"{label} copy output",
                            SETTLED)
        except (raw.RawError, measure.MeasureError) as error:
            raise FanoutError(f"{label}: {error}") from error
        return delay

    return _per_point(plots, points, state, where, delay_of)


def read_lumped_slews(plots, vdd, conventions, where):
    """The driver's output slew into each capacitor, per edge, as a Liberty slew in the order of LUMPED_LOADS."""
    def slew_of(plot, edge, label):
        try:
            slew = measure.liberty_slew(plot["time"], plot["v(fan)"], vdd, edge, conventions, label)
        except (raw.RawError, measure.MeasureError) as error:
            raise FanoutError(f"{label}: {error}") from error
        if not slew > 0:
            raise FanoutError(f"{label}: slew {slew!r} s is not positive")
        return slew

    return {edge: numpy.array(slews) for edge, slews in _per_capacitor(plots, where, slew_of).items()}


def copy_edge(state, edge):
    return edge if state.sense == "positive_unate" else driver_input(edge)


def read_through(plots, points, state, vdd, conventions, where):
    """The delay from the driver's input to the copies' output at each point."""
    def delay_of(plot, point, label):
        label = f"{label} through the copies"
        try:
            delay = measure.kit_delay(plot["time"], plot["v(in)"], plot["v(out)"], vdd, driver_input(point.edge),
                                      copy_edge(state, point.edge), conventions, label)
        except (raw.RawError, measure.MeasureError) as error:
            raise FanoutError(f"{label}: {error}") from error
        if not delay > 0:
            raise FanoutError(f"{label}: delay {delay!r} s is not positive")
        return delay

    return _per_point(plots, points, state, where, delay_of)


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


def checked_delays(lumped, delays, where):
    """Every setup's delays at every edge and count, each a positive number, and every driver's lumped loads."""
    for driver in DRIVERS:
        if driver.name not in lumped:
            raise FanoutError(f"{where}: no lumped loads of the driver {driver.name}")
    for setup in SETUPS:
        if setup.label not in delays:
            raise FanoutError(f"{where}: no fanout deck {setup.label}")
        for edge in EDGES:
            for fanout in FANOUTS:
                delay = delays[setup.label].get((edge, fanout))
                if isinstance(delay, bool) or not isinstance(delay, (int, float)) or not math.isfinite(delay) \
                        or delay <= 0:
                    raise FanoutError(f"{where}: the fanout deck {setup.label} gives {delay!r} s as the {edge} "
                                      f"delay into {fanout} copies, not a positive number")


def deck_errors(lumped, delays, edge, capacitance, where):
    """Each setup's worst relative error over FANOUTS of its driver's delay into copies times capacitance."""
    errors = {}
    for setup in SETUPS:
        worst = 0.0
        for fanout in FANOUTS:
            measured = delays[setup.label][(edge, fanout)]
            into = lumped_delay(lumped[setup.driver.name], edge, fanout * capacitance,
                                f"{where}, {setup.label}, {fanout} copies {edge}")
            worst = max(worst, abs(into - measured) / measured)
        errors[setup.label] = worst
    return errors


def lumped_slew(slews, edge, load, where):
    """The driver's output slew into a capacitor, between the two lumped loads around it."""
    if not LUMPED_LOADS[0] <= load <= LUMPED_LOADS[-1]:
        raise FanoutError(f"{where}: {load * 1e15:.3f} fF lies outside the lumped loads' "
                          f"{LUMPED_LOADS[0] * 1e15:.3f} to {LUMPED_LOADS[-1] * 1e15:.3f} fF")
    return float(numpy.interp(load, LUMPED_LOADS, slews[edge]))


def through_errors(lumped, slews, through, edge, capacitance, copy_delay, where):
    """Each setup's worst relative error over FANOUTS of the delay from the driver's input to the copies' output,
    taken as a timing tool takes it: the driver's delay and slew into copies times capacitance, and the copy's
    own delay at that slew and its load from copy_delay(weight, edge, slew)."""
    errors = {}
    for setup in SETUPS:
        worst = 0.0
        for fanout in FANOUTS:
            label = f"{where}, {setup.label}, {fanout} copies {edge}"
            measured = through[setup.label][(edge, fanout)]
            load = fanout * capacitance
            driver = lumped_delay(lumped[setup.driver.name], edge, load, label)
            slew = lumped_slew(slews[setup.driver.name], edge, load, label)
            predicted = driver + copy_delay(setup.weight, edge, slew)
            worst = max(worst, abs(predicted - measured) / measured)
        errors[setup.label] = worst
    return errors


def judged(lumped, delays, through, edge, value, where):
    errors = deck_errors(lumped, delays, edge, value, where)
    slews, passed, copy_delay = through
    passing = through_errors(lumped, slews, passed, edge, value, copy_delay, where)
    return {"worst_pct": 100 * max(max(errors.values()), max(passing.values()))}


def chosen(worst):
    """The candidate of least worst error, with an exact tie kept by the charge, then by the earlier deck, and
    then by the searched figure.

    The charge is kept on a tie because signoff measures it itself.
    """
    written = CHARGE
    for name in [setup.label for setup in SETUPS] + ([LEAST] if LEAST in worst else []):
        if worst[name] < worst[written]:
            written = name
    return written


def matched_capacitance(lumped, delays, charge, where, through=None):
    """Every deck's delay-matched capacitance per copy, each candidate's errors, and the figure that RULE writes.

    lumped holds each driver's delays into LUMPED_LOADS by driver name, and delays each setup's delays by label.
    through, when given, is (slews, delays through the copies, copy_delay) as through_errors takes them, and a
    candidate is then judged by the larger of its two worst errors.
    """
    checked_delays(lumped, delays, where)
    if through is not None:
        checked_delays(through[0], through[1], f"{where} through the copies")
    result = {"fanout": WRITTEN_FANOUT, "decks": {}}
    for setup in SETUPS:
        driver = lumped[setup.driver.name]
        fanouts = {str(fanout): {f"{edge}_f": matched_load(driver, edge, delays[setup.label][(edge, fanout)],
                                                           f"{where}, {setup.label}, {fanout} copies {edge}") / fanout
                                 for edge in EDGES}
                   for fanout in FANOUTS}
        result["decks"][setup.label] = {
            "driver": setup.driver.cell, "weight": setup.weight, "fanouts": fanouts,
            "delay_s": {f"{edge}/{fanout}": delays[setup.label][(edge, fanout)]
                        for edge in EDGES for fanout in FANOUTS}}
    for edge in EDGES:
        figures = {CHARGE: charge[f"{edge}_f"]}
        figures.update({setup.label: result["decks"][setup.label]["fanouts"][str(WRITTEN_FANOUT)][f"{edge}_f"]
                        for setup in SETUPS})
        if through is not None:
            low, high = min(figures.values()), max(figures.values())
            tried = {f"{LEAST}/{index}": low + (high - low) * index / (SEARCH_POINTS - 1)
                     for index in range(SEARCH_POINTS)}
            scores = {name: judged(lumped, delays, through, edge, value, f"{where}, {LEAST} search")["worst_pct"]
                      for name, value in tried.items()}
            figures[LEAST] = tried[min(scores, key=lambda name: (scores[name], tried[name]))]
        candidates = {}
        for name, value in figures.items():
            errors = deck_errors(lumped, delays, edge, value, f"{where}, {name} figure")
            candidate = {"capacitance_f": value, "driver_worst_pct": 100 * max(errors.values()),
                         "deck_worst_pct": {label: 100 * error for label, error in errors.items()}}
            if through is not None:
                slews, passed, copy_delay = through
                passing = through_errors(lumped, slews, passed, edge, value, copy_delay, f"{where}, {name} figure")
                candidate["through_worst_pct"] = 100 * max(passing.values())
                candidate["deck_through_worst_pct"] = {label: 100 * error for label, error in passing.items()}
            candidate["worst_pct"] = max(candidate["driver_worst_pct"], candidate.get("through_worst_pct", 0.0))
            candidates[name] = candidate
        written = chosen({name: candidate["worst_pct"] for name, candidate in candidates.items()})
        result[edge] = {"written": written, "candidates": candidates}
        result[f"{edge}_f"] = figures[written]
    return result


def pin_state(states, pin):
    """The pin's first sensitising state, as the charge measurement takes it."""
    for state in states:
        if state.pin == pin:
            return state
    raise FanoutError(f"pin {pin} has no sensitising state")
