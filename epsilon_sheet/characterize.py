import json
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

from . import cells, decks, fanout, manifest, measure, raw, tables
from .decks import input_edge
from .kitfiles import build_header, build_netlist

EDGES = ("rise", "fall")


class CharacterizationError(Exception):
    pass


def where(cell, corner, state, edge, slew, load):
    when = f" when {state.when}" if state.side else ""
    return (f"{cell} {state.pin}{when} input {edge}, slew {slew * 1e12:.1f} ps, "
            f"load {load * 1e15:.3f} fF at {corner.name}")


class Cell:
    def __init__(self, kit, corner, name, runner, build):
        self.kit = kit
        self.corner = corner
        self.name = name
        self.runner = runner
        self.build = Path(build).resolve()
        self.conventions = kit.conventions()
        self.ports, text = kit.subcircuit(name)
        self.inputs, self.output = cells.pin_directions(self.ports, text)
        self.netlist = build_netlist(kit, self.build, name)
        self.header = build_header(kit, self.build, corner.process)
        self.runs = []
        self.stats = []

    def _run(self, deck):
        result = self.runner.run([deck])[0]
        self.runs.append({"deck": deck.name, "digest": result.digest, "points": deck.points})
        self.stats.append(result)
        try:
            plots = raw.read(result.raw)
        except raw.RawError as error:
            raise CharacterizationError(f"{deck.name}: {error}") from error
        if len(plots) != deck.points:
            raise CharacterizationError(
                f"{deck.name}: raw file {result.raw} holds {len(plots)} plots for {deck.points} points")
        return plots

    def logic_deck(self):
        return decks.logic_deck(self.name, self.corner, self.header, self.netlist, self.ports, self.inputs)

    # truth table and leakage
    def logic(self):
        vdd = self.corner.vdd
        plots = self._run(self.logic_deck())
        truth, leakage = {}, {}
        for vector, plot in zip(cells.vectors(self.inputs), plots):
            bits = tuple(vector[pin] for pin in self.inputs)
            label = f"{self.name} inputs {cells.condition(tuple(vector.items()))} at {self.corner.name}"
            truth[bits] = cells.logic_value(float(plot[f"v({self.output.lower()})"][0]), vdd, label)
            power = -vdd * float(plot["i(vvpwr)"][0] + plot["i(vvpb)"][0])
            power -= sum(vector[pin] * vdd * float(plot[f"i({decks.source_name(pin)})"][0])
                         for pin in self.inputs)
            if not numpy.isfinite(power) or power <= 0:
                raise CharacterizationError(f"{label}: leakage power {power} W is not a positive number")
            leakage[bits] = power
        expected = self.kit.functional_outputs(self.name, self.inputs, self.output)
        wrong = [bits for bits in truth if expected.get(bits) != truth[bits]]
        if wrong or set(expected) != set(truth):
            raise cells.LogicError(
                f"{self.name}: ngspice truth table differs from the kit's functional Verilog at "
                f"{[dict(zip(self.inputs, bits)) for bits in wrong]}")
        self.truth = truth
        self.leakage = leakage
        self.states = cells.sensitising_states(self.inputs, truth)
        return truth

    def group_states(self):
        """One timing group per side state, which carries a `when` where its pin has several states.

        Case analysis then picks the state that a path holds. o211ai_1 B1 to Y fall is 25% slower with A1
        high than with A2 high at 125 C, because Y then also charges the node between the series pull-ups.
        """
        return [[state] for state in self.states]

    def measure_point(self, plot, point, output_edge):
        vdd = self.corner.vdd
        conventions = self.conventions
        label = where(self.name, self.corner, point.state, point.edge, point.slew, point.load)
        t = plot["time"]
        vin = plot[f"v({point.state.pin.lower()})"]
        vout = plot[f"v({self.output.lower()})"]
        delay = measure.kit_delay(t, vin, vout, vdd, point.edge, output_edge, conventions, label)
        transition = measure.liberty_slew(t, vout, vdd, output_edge, conventions, label)
        target = vdd if output_edge == "rise" else 0.0
        measure.settled(vout, target, vdd, label, tolerance=0.02)
        stop = float(t[-1])
        crossing = measure.crossing(t, vin, 0.5 * vdd, point.edge, label)
        begin = point.state.levels(0 if point.edge == "rise" else 1)
        end = point.state.levels(1 if point.edge == "rise" else 0)
        leak = (self.leakage[tuple(begin[p] for p in self.inputs)] * crossing
                + self.leakage[tuple(end[p] for p in self.inputs)] * (stop - crossing))
        supplied = measure.supply_energy(t, [plot["i(vvpwr)"], plot["i(vvpb)"]], vdd, 0.0, stop)
        energy = supplied - leak
        if output_edge == "rise":
            energy -= point.load * vdd * vdd
        charge = measure.charge(t, plot[f"i({decks.source_name(point.state.pin)})"], 0.0, stop)
        return {
            "delay": delay,
            "transition": transition,
            "energy": energy,
            "supplied": supplied,
            "capacitance": (charge if point.edge == "rise" else -charge) / vdd,
        }

    def transition_deck(self, output_edge, points, label):
        return decks.transition_deck(
            self.name, self.corner, output_edge, self.header, self.netlist, self.ports, self.inputs,
            self.output, points, self.conventions, self.max_load, label,
        )

    def sweep(self, output_edge, points, label):
        plots = self._run(self.transition_deck(output_edge, points, label))
        return {point: self.measure_point(plot, point, output_edge) for plot, point in zip(plots, points)}

    def merged(self, group, output_edge, measured, slews, loads):
        """Slowest side state at each point, with that state's slew and energy."""
        per_state = []
        for state in group:
            edge = input_edge(state, output_edge)
            per_state.append([[measured[decks.Point(state, edge, slew, load)] for load in loads]
                              for slew in slews])
        delays = [numpy.array([[value["delay"] for value in row] for row in table]) for table in per_state]
        worst, index = tables.slowest(delays)

        def pick(key):
            return numpy.array([[per_state[index[row][column]][row][column][key]
                                 for column in range(len(loads))] for row in range(len(slews))])

        return {"delay": worst, "transition": pick("transition"), "energy": pick("energy"),
                "state": index}

    def first_axes(self):
        base_slews, base_loads = self.kit.index_grid(self.name)
        return {id(group): (list(base_slews), list(base_loads)) for group in self.groups}

    def round_points(self, output_edge, axes, active, measured):
        """The grid points and centres of the active groups that no earlier round simulated."""
        wanted, seen = [], set()
        for group in self.groups:
            if id(group) not in active:
                continue
            slews, loads = axes[id(group)]
            spots = [(slew, load) for slew in slews for load in loads] + tables.centres(slews, loads)
            for state in group:
                edge = input_edge(state, output_edge)
                for slew, load in spots:
                    point = decks.Point(state, edge, slew, load)
                    if point not in measured and point not in seen:
                        seen.add(point)
                        wanted.append(point)
        return wanted

    def characterize_edge(self, output_edge):
        axes = self.first_axes()
        active = {id(group) for group in self.groups}
        measured = {}
        round_index = 0
        while active:
            wanted = self.round_points(output_edge, axes, active, measured)
            if not wanted:
                break
            measured.update(self.sweep(output_edge, wanted, f"round{round_index:02d}"))
            worst = {}
            for group in self.groups:
                if id(group) not in active:
                    continue
                slews, loads = axes[id(group)]
                misses = self.centre_misses(group, output_edge, measured, slews, loads, share=0.5)
                if misses and min(len(slews), len(loads)) < tables.LIMIT:
                    worst[id(group)] = misses[0]
                else:
                    active.discard(id(group))
            # edge midpoints of each worst centre
            edges, seen = [], set()
            for group in self.groups:
                if id(group) not in worst:
                    continue
                slews, loads = axes[id(group)]
                _, miss = worst[id(group)]
                spots = tables.edge_midpoints(slews, loads, miss.slew, miss.load)
                for state in group:
                    edge = input_edge(state, output_edge)
                    for slew, load in spots["slew"] + spots["load"]:
                        point = decks.Point(state, edge, slew, load)
                        if point not in measured and point not in seen:
                            seen.add(point)
                            edges.append(point)
            if edges:
                measured.update(self.sweep(output_edge, edges, f"round{round_index:02d}edges"))
            for group in self.groups:
                if id(group) not in worst:
                    continue
                slews, loads = axes[id(group)]
                quantity, miss = worst[id(group)]
                chosen = tables.needed_axes(self.axis_ratios(group, output_edge, measured, slews, loads, quantity,
                                                             miss), share=0.5)
                wider = tables.extend(slews, loads, miss, chosen)
                if (list(wider[0]), list(wider[1])) == (slews, loads):
                    active.discard(id(group))
                else:
                    axes[id(group)] = (list(wider[0]), list(wider[1]))
            round_index += 1
        results = {}
        for group in self.groups:
            slews, loads = axes[id(group)]
            table = self.merged(group, output_edge, measured, slews, loads)
            residual = self.centre_misses(group, output_edge, measured, slews, loads, share=0.0)
            results[id(group)] = (slews, loads, table, residual)
        return results, measured

    def axis_ratios(self, group, output_edge, measured, slews, loads, quantity, miss):
        """Each axis's error at the edge midpoints of the missed centre's grid cell, on the slowest state."""
        table = self.merged(group, output_edge, measured, slews, loads)
        spots = tables.edge_midpoints(slews, loads, miss.slew, miss.load)
        simulated = {(slew, load): float(self.merged(group, output_edge, measured, [slew], [load])[quantity][0][0])
                     for slew, load in spots["slew"] + spots["load"]}
        return tables.axis_ratios(slews, loads, table[quantity], miss.slew, miss.load, simulated)

    def centre_misses(self, group, output_edge, measured, slews, loads, share):
        centres = tables.centres(slews, loads)
        table = self.merged(group, output_edge, measured, slews, loads)
        found = []
        for key in ("delay", "transition"):
            simulated = {}
            for slew, load in centres:
                values = self.merged(group, output_edge, measured, [slew], [load])
                simulated[(slew, load)] = float(values[key][0][0])
            found += [(key, miss) for miss in
                      tables.centre_misses(slews, loads, table[key], simulated, share=share)]
        found.sort(key=lambda item: -item[1].ratio)
        return found

    def capacitance(self, measured_by_edge):
        slews, loads = self.kit.index_grid(self.name)
        slew, load = slews[len(slews) // 2], loads[len(loads) // 2]
        result = {}
        for pin in self.inputs:
            state = next(state for state in self.states if state.pin == pin)
            values = {}
            for edge in EDGES:
                output_edge = input_edge(state, edge)
                value = measured_by_edge[output_edge][decks.Point(state, edge, slew, load)]["capacitance"]
                if not value > 0:
                    raise CharacterizationError(
                        f"{where(self.name, self.corner, state, edge, slew, load)}: "
                        f"pin capacitance {value} F is not positive")
                values[f"{edge}_f"] = value
            result[pin] = values
        return result

    def fanout_capacitance(self, charge, by_edge=None):
        """Each pin's delay-matched capacitance at every fanout deck and written figure, against each driver's
        lumped loads."""
        vdd = self.corner.vdd
        where = f"{self.name} at {self.corner.name}"
        try:
            lumped_decks, pins = self.fanout_decks(charge)
            ordered = [*lumped_decks.values(), *(deck for _, setups in pins.values() for _, deck, _ in setups)]
            # one thread per worker, so that a cell's decks share the workers that other cells leave free
            with ThreadPoolExecutor(max_workers=max(1, self.runner.workers)) as pool:
                plots = dict(zip((deck.name for deck in ordered), pool.map(self._run, ordered)))
            lumped = {driver.name: fanout.read_lumped(plots[deck.name], vdd, self.conventions,
                                                      f"lumped loads of {driver.name} at {self.corner.name}")
                      for driver, deck in lumped_decks.items()}
            slews = {driver.name: fanout.read_lumped_slews(plots[deck.name], vdd, self.conventions,
                                                           f"lumped loads of {driver.name} at {self.corner.name}")
                     for driver, deck in lumped_decks.items()}
            result = {}
            for pin, (state, setups) in pins.items():
                delays = {setup.label: fanout.read_fanout(plots[deck.name], points, state, vdd, self.conventions,
                                                          f"{where} fanout of {pin} from {setup.label}")
                          for setup, deck, points in setups}
                through = None
                if by_edge is not None:
                    passing = {setup.label: fanout.read_through(plots[deck.name], points, state, vdd,
                                                                self.conventions,
                                                                f"{where} fanout of {pin} from {setup.label}")
                               for setup, deck, points in setups}
                    through = (slews, passing, self.copy_delay(state, by_edge))
                result[pin] = fanout.matched_capacitance(lumped, delays, charge[pin], f"{where} pin {pin}", through)
                for setup, _, _ in setups:
                    result[pin]["decks"][setup.label]["load_f"] = fanout.receiver_load(self.kit, self.name,
                                                                                      setup.weight)
        except fanout.FanoutError as error:
            raise CharacterizationError(str(error)) from error
        return result

    def copy_delay(self, state, by_edge):
        """The delay of a copy of the pin at a slew and at a deck's load, from this cell's own table.

        The loads of the fanout decks are grid loads, which every refined table keeps, so only the slew is
        interpolated, and a slew off the table's axis is extrapolated from its end interval, as a timing tool does.
        """
        group = next(group for group in self.groups if state in group)

        def delay(weight, edge, slew):
            output_edge = fanout.copy_edge(state, edge)
            slews, loads, table, _ = by_edge[output_edge][id(group)]
            load = fanout.receiver_load(self.kit, self.name, weight)
            column = [index for index, value in enumerate(loads) if abs(value - load) <= 1e-9 * load]
            if len(column) != 1:
                raise fanout.FanoutError(f"{self.name} {state.pin}: the {output_edge} table holds no load "
                                         f"{load * 1e15:.4g} fF")
            values = numpy.asarray(table["delay"])[:, column[0]]
            axis = numpy.asarray(slews)
            low = min(max(int(numpy.searchsorted(axis, slew, side="right")) - 1, 0), axis.size - 2)
            fraction = (slew - axis[low]) / (axis[low + 1] - axis[low])
            return float(values[low] + fraction * (values[low + 1] - values[low]))

        return delay

    def fanout_decks(self, charge):
        """Each driver's lumped-load deck at the corner, and each pin's state with its fanout decks and points.

        Every deck of a pin is as long as the larger of its two edges' charge needs.
        """
        lumped = {driver: fanout.lumped_deck(self.kit, self.corner, self.header, driver) for driver in fanout.DRIVERS}
        pins = {}
        for pin in self.inputs:
            state = fanout.pin_state(self.states, pin)
            setups = []
            for setup in fanout.SETUPS:
                deck, points = fanout.fanout_deck(self.kit, self.corner, self.name, self.header, state, self.output,
                                                  max(charge[pin].values()), setup)
                setups.append((setup, deck, points))
            pins[pin] = (state, setups)
        return lumped, pins

    def stated_decks(self, data):
        """The decks that a char file's own figures fix, rendered again: the logic run, each edge's first
        round, every driver's lumped loads and every fanout deck. Later rounds follow from the first ones' results."""
        self.truth = {tuple(row["inputs"][pin] for pin in self.inputs): row[self.output] for row in data["truth"]}
        self.states = cells.sensitising_states(self.inputs, self.truth)
        self.groups = self.group_states()
        self.max_load = self.kit.max_capacitance(self.name, self.output)
        active = {id(group) for group in self.groups}
        firsts = [self.transition_deck(edge, self.round_points(edge, self.first_axes(), active, {}), "round00")
                  for edge in EDGES]
        lumped, pins = self.fanout_decks(data["capacitance"])
        return [self.logic_deck(), *firsts, *lumped.values(),
                *(deck for _, setups in pins.values() for _, deck, _ in setups)]

    def run(self):
        self.logic()
        self.groups = self.group_states()
        self.max_load = self.kit.max_capacitance(self.name, self.output)
        with ThreadPoolExecutor(max_workers=len(EDGES)) as pool:
            finished = dict(zip(EDGES, pool.map(self.characterize_edge, EDGES)))
        by_edge = {edge: finished[edge][0] for edge in EDGES}
        measured_by_edge = {edge: finished[edge][1] for edge in EDGES}
        charge = self.capacitance(measured_by_edge)
        fanout_figures = self.fanout_capacitance(charge, by_edge)
        arcs, misses = [], []
        for group in self.groups:
            state = group[0]
            arc = {
                "related_pin": state.pin,
                "pin": self.output,
                "sense": state.sense,
                "when": state.when if sum(member.pin == state.pin for member in self.states) > 1 else None,
                "states": [member.when for member in group],
            }
            for edge in EDGES:
                slews, loads, table, residual = by_edge[edge][id(group)]
                arc[edge] = {
                    "slews_s": slews,
                    "loads_f": loads,
                    "delay_s": table["delay"].tolist(),
                    "transition_s": table["transition"].tolist(),
                    "energy_j": table["energy"].tolist(),
                    "slowest_state": table["state"].tolist(),
                    "worst_centre_ratio": residual[0][1].ratio if residual else 0.0,
                }
                if residual and residual[0][1].ratio > 1.0:
                    quantity, worst = residual[0]
                    misses.append({
                        "arc": f"{state.pin}-{self.output}" + (f" when {arc['when']}" if arc["when"] else ""),
                        "edge": edge,
                        "quantity": quantity,
                        "ratio": worst.ratio,
                        "slew_s": worst.slew,
                        "load_f": worst.load,
                        "simulated": worst.simulated,
                        "interpolated": worst.interpolated,
                    })
            arcs.append(arc)
        return {
            "cell": self.name,
            "corner": self.corner.as_dict(),
            "area_um2": self.kit.area(self.name),
            "inputs": self.inputs,
            "outputs": [self.output],
            "function": {self.output: cells.function(self.inputs, self.truth)},
            "truth": [{"inputs": dict(zip(self.inputs, bits)), self.output: value}
                      for bits, value in sorted(self.truth.items())],
            "leakage": [{"when": cells.condition(tuple(zip(self.inputs, bits))), "power_w": power}
                        for bits, power in sorted(self.leakage.items())],
            "capacitance": charge,
            "fanout_capacitance": fanout_figures,
            "max_capacitance_f": {self.output: self.max_load},
            "max_transition_s": max(self.kit.index_grid(self.name)[0]),
            "arcs": arcs,
            "misses": misses,
            "runs": sorted(self.runs, key=lambda run: run["deck"]),
        }


def char_path(build, corner, name):
    return Path(build) / "char" / corner.name / f"{name}.json"


def reused(kit, corner, name, runner, build):
    """A char file as it stands, or None and the reason why it must be built again from its decks.

    It is reused when its manifest entry and the sources' hash match, and when every deck that its own figures
    fix renders to the digest that it records, which covers ngspice, the model files, the netlist and the kit's
    conventions and grids. No raw file is read.
    """
    path = char_path(build, corner, name)
    if not path.exists():
        return None, f"{path} does not exist"
    try:
        manifest.verified(build, path.resolve().relative_to(Path(build).resolve()))
        data = json.loads(path.read_text())
        recorded = {run["deck"]: run["digest"] for run in data["runs"]}
        rendered = Cell(kit, corner, name, runner, build).stated_decks(data)
    except (manifest.ManifestError, json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        return None, f"{path}: {error}"
    for deck in rendered:
        if deck.name not in recorded:
            return None, f"{path} names no run of the deck {deck.name}"
        digest = runner.digest(deck)
        if recorded[deck.name] != digest:
            return None, (f"{path} names the run {recorded[deck.name][:12]} of the deck {deck.name}, "
                          f"which now renders as {digest[:12]}")
    return data, f"{path}: its manifest entry, the sources and {len(rendered)} deck digests match"


def characterize(kit, corner, name, runner, build):
    cell = Cell(kit, corner, name, runner, build)
    data = cell.run()
    target = char_path(build, corner, name)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(json.dumps(data, indent=1))
    manifest.record(build, target)
    return data, cell.stats
