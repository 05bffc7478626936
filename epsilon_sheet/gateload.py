import math
from dataclasses import dataclass

import numpy

from . import cells, decks, effort, measure, raw
from .decks import input_edge
from .effort import UNIT_CELL, EffortError, counted_copies, unit_pins
from .runner import RAW_NAME, Deck

EDGES = ("rise", "fall")
# a step-like input, as the reference document's t_out assumes
STEP_RAMP = 1e-12
MAX_STEP = 2.5e-12
SETTLE = 0.4e-9
SETTLE_PER_FANOUT = 0.25e-9
SETTLED = 0.02
# A point's maximum step is its window over this count, and never below MAX_STEP, so every point under
# h = 8 steps at 2.5 ps. Against a 1 ps step at every point this moved no fit sweep or le bench delay by
# more than 0.1 ps.
STEPS_PER_WINDOW = 1000


@dataclass(frozen=True)
class LoadPoint:
    state: cells.State
    edge: str
    slew: float
    fanout: float
    ratio: float

    @property
    def gates(self):
        return self.fanout * self.ratio


def step_slew(conventions, edge):
    """The Liberty slew of the step-like ramp."""
    lower = conventions[f"slew_lower_threshold_pct_{edge}"]
    upper = conventions[f"slew_upper_threshold_pct_{edge}"]
    return STEP_RAMP * (upper - lower) / 100.0 / conventions["slew_derate_from_library"]


def load_counts(gates, fanout, where):
    """The inv_1 loads as a multiplier, and the gates that they drive in turn, fraction included.

    The whole load is gates: ngspice applies m on the kit's device subcircuits exactly, a fractional m as
    well, and cannot take m = 0. A capacitor standing in for part of a gate loads a falling output more than
    that share of a gate does. Each load drives the load of a chain stage, fanout gates, so the tails are
    counted by m = loads times fanout.
    """
    if not (numpy.isfinite(gates) and numpy.isfinite(fanout)) or gates <= 0 or fanout <= 0:
        raise EffortError(f"{where}: a load of {gates!r} gates at h = {fanout!r}")
    return float(gates), float(gates) * float(fanout)


def distinct(points):
    """The points in their first order, each once."""
    return list(dict.fromkeys(points))


def entry_key(cell, output, state, output_edge):
    """CELL/ARC/STATE/EDGE, as signoff/pending names an entry under le_unseen: and le_gp:."""
    short = cell.split("__", 1)[-1]
    return f"{short}/{state.pin}-{output}/{state.when or 'none'}/{output_edge}"


# logic

def logic_deck(kit, corner, cell, header, netlist):
    ports, text = kit.subcircuit(cell)
    inputs, _ = cells.pin_directions(ports, text)
    return decks.logic_deck(cell, corner, header, netlist, ports, inputs)


def sensitising_states(kit, corner, cell, result, check_function=True):
    """The cell's arcs and side states from its own DC run over every input vector."""
    ports, text = kit.subcircuit(cell)
    inputs, output = cells.pin_directions(ports, text)
    plots, where = effort.plots_of(result)
    truth = {}
    for vector, plot in zip(cells.vectors(inputs), plots):
        bits = tuple(vector[pin] for pin in inputs)
        try:
            level = float(plot[f"v({output.lower()})"][0])
        except raw.RawError as error:
            raise EffortError(f"{where}: {error}") from error
        try:
            truth[bits] = cells.logic_value(level, corner.vdd, f"{where}, inputs {vector}")
        except cells.LogicError as error:
            raise EffortError(str(error)) from error
    if check_function:
        expected = kit.functional_outputs(cell, inputs, output)
        if expected != truth:
            raise EffortError(f"{where}: the truth table differs from the kit's functional Verilog")
    return inputs, output, cells.sensitising_states(inputs, truth)


# pin capacitance

def capacitance_decks(kit, corner, cell, header, netlist, states):
    """One ramp per pin and input edge in the pin's first sensitising state, at the kit grid's middle point."""
    ports, text = kit.subcircuit(cell)
    inputs, output = cells.pin_directions(ports, text)
    slews, loads = kit.index_grid(cell)
    slew, load = slews[len(slews) // 2], loads[len(loads) // 2]
    by_edge = {edge: [] for edge in EDGES}
    for pin in inputs:
        state = next(state for state in states if state.pin == pin)
        for edge in EDGES:
            by_edge[input_edge(state, edge)].append(decks.Point(state, edge, slew, load))
    max_load = kit.max_capacitance(cell, output)
    return {edge: decks.transition_deck(cell, corner, edge, header, netlist, ports, inputs, output, points,
                                        kit.conventions(), max_load, "capacitance")
            for edge, points in by_edge.items() if points}, by_edge


def read_capacitance(results, points_by_edge, vdd):
    """Charge drawn from each pin's ramp over the swing, per input edge, in farads."""
    found = {}
    for output_edge, result in results.items():
        plots, where = effort.plots_of(result)
        for plot, point in zip(plots, points_by_edge[output_edge]):
            label = f"{where}, {point.state.pin} input {point.edge}"
            try:
                time = plot["time"]
                current = plot[f"i({decks.source_name(point.state.pin)})"]
                charge = measure.charge(time, current, 0.0, float(time[-1]), label)
            except (raw.RawError, measure.MeasureError) as error:
                raise EffortError(f"{label}: {error}") from error
            value = (charge if point.edge == "rise" else -charge) / vdd
            if not value > 0:
                raise EffortError(f"{label}: pin capacitance {value} F is not positive")
            found.setdefault(point.state.pin, {})[point.edge] = value
    return found


def mean_capacitance(found, pin, where):
    values = found.get(pin, {})
    if set(values) != set(EDGES):
        raise EffortError(f"{where}: pin {pin} has capacitance for {sorted(values)}, not both edges")
    return (values["rise"] + values["fall"]) / 2.0


# gate-loaded sweeps

def window(point, ramp_time):
    stop = decks.START + ramp_time + SETTLE + SETTLE_PER_FANOUT * point.fanout
    return stop, max(MAX_STEP, stop / STEPS_PER_WINDOW)


def gateload_deck(kit, corner, cell, output_edge, header, netlist, points, label):
    ports, text = kit.subcircuit(cell)
    inputs, output = cells.pin_directions(ports, text)
    _, unit_pin, unit_output = unit_pins(kit)
    conventions = kit.conventions()
    levels, sources = decks.ramp_sources(inputs)
    loads = counted_copies(kit, UNIT_CELL, "load", {unit_pin: output, unit_output: "load_out"}, "loads")
    loads += counted_copies(kit, UNIT_CELL, "tail", {unit_pin: "load_out", unit_output: "tail_out"}, "tails")
    lines = []
    for point in points:
        where = f"{cell} {point.state.pin} {point.state.when or ''} h = {point.fanout:g}"
        if input_edge(point.state, output_edge) != point.edge:
            raise EffortError(f"{where}: input {point.edge} does not give an output {output_edge}")
        count, tails = load_counts(point.gates, point.fanout, where)
        lines += decks.edge_levels(point.state, point.edge, inputs, corner.vdd)
        ramp_time = decks.ramp(point.slew, conventions, point.edge)
        stop, step = window(point, ramp_time)
        lines += [
            f"alterparam ramp={decks.number(ramp_time)}",
            f"alterparam loads={decks.number(count)}",
            f"alterparam tails={decks.number(tails)}",
            "reset",
            f"tran {decks.number(step)} {decks.number(stop)} 0 {decks.number(step)}",
            f"write {RAW_NAME} v({point.state.pin.lower()}) v({output.lower()})",
            "destroy all",
        ]
    text = decks.template("gateload").substitute(
        cell=cell, corner=corner.name, header=str(header), netlist=str(netlist), temp=decks.number(corner.temp),
        options=decks.OPTIONS, step_control=decks.STEP_CONTROL, vdd=decks.number(corner.vdd),
        start=decks.number(decks.START), ramp=decks.number(STEP_RAMP), levels=levels, sources=sources,
        ports=" ".join(ports), loads="\n".join(loads), output=output, edge=output_edge,
        saved=" ".join(f"v({pin.lower()})" for pin in inputs) + f" v({output.lower()})",
        points="\n".join(lines),
    )
    return Deck(f"{cell}/{corner.name}/{output_edge}/{label}", text, [header, netlist], len(points))


def read_delays(kit, result, points, output, output_edge, vdd):
    """The 50% delay of every point of a gate-loaded sweep, by the kit's thresholds."""
    conventions = kit.conventions()
    plots, where = effort.plots_of(result)
    delays = []
    for plot, point in zip(plots, points):
        label = (f"{where}, {point.state.pin} {point.state.when or ''} input {point.edge}, "
                 f"h = {point.fanout:g}, slew {point.slew * 1e12:.1f} ps")
        try:
            time = plot["time"]
            vin = plot[f"v({point.state.pin.lower()})"]
            vout = plot[f"v({output.lower()})"]
            value = measure.kit_delay(time, vin, vout, vdd, point.edge, output_edge, conventions, label)
            measure.settled(vout, vdd if output_edge == "rise" else 0.0, vdd, f"{label} output", SETTLED)
        except (raw.RawError, measure.MeasureError) as error:
            raise EffortError(f"{label}: {error}") from error
        delays.append(value)
    return delays
