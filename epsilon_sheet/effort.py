import json
import re
from collections import Counter
from pathlib import Path

import numpy

from . import cells, config, decks, manifest, measure, raw
from .kit import device_lines
from .kitfiles import build_header, build_netlist
from .runner import RAW_NAME, Deck

UNIT_CELL = "sky130_fd_sc_hd__inv_1"
DEVICE_LIST = Path(__file__).resolve().parent.parent / "cells" / "devices.txt"

FANOUTS = (1, 2, 3, 4, 6, 8)
CHAIN_STAGES = 5
MEASURED_STAGE = 3
# The source ramp shapes only the first stage, and two stages lie between it and the measured one.
# In a probe, halving or doubling it moved tau by less than 0.03 ps.
SOURCE_RAMP_PER_FANOUT = 20e-12
CHAIN_START = 20e-12
CHAIN_SECOND_EDGE = 2e-9
CHAIN_STOP = 4.4e-9
CHAIN_STEP = 2e-12

RING_STAGES = 5
RING_STOP = 4e-9
RING_STEP = 1e-12
RING_SKIPPED_PERIODS = 2
RING_PERIODS = 4
RING_SPREAD = 0.01

DRAIN_VOLTAGE = 0.05
GATE_STEP = 0.005
# The sweeps solve currents to this abstol. Below a few fA the drain current sits on the junction and gmin
# floor, where it wobbles by 1e-18 A in rounding, so only a fall larger than this counts.
CURRENT_RESOLUTION = 1e-15
SETTLED = 0.02

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9,
            "t": 1e12}


class EffortError(Exception):
    pass


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*", text.strip().lower())
    if not match:
        raise EffortError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def polarity(model):
    match = re.search(r"__([np])fet_", model)
    if not match:
        raise EffortError(f"device {model} is neither an nfet nor a pfet of the kit")
    return match.group(1)


def read_devices(path=DEVICE_LIST):
    return config.read_names(path, "device")


def device_sizes(kit, cell_names):
    """The commonest width and length in micrometres per polarity over the cells' devices."""
    counts = {"n": Counter(), "p": Counter()}
    for cell in cell_names:
        _, text = kit.subcircuit(cell)
        for name, _, model, parameters in device_lines(text):
            if "w" not in parameters or "l" not in parameters:
                raise EffortError(f"{cell} device {name} has no w or l")
            # under the models' scale of 1u, w=650000u is 0.65 um
            size = (spice_number(parameters["w"]), spice_number(parameters["l"]))
            counts[polarity(model)][tuple(round(value, 6) for value in size)] += 1
    sizes = {}
    for side, counter in counts.items():
        ranked = counter.most_common()
        if not ranked:
            raise EffortError(f"the cells {', '.join(cell_names)} hold no {side}fet")
        if len(ranked) > 1 and ranked[0][1] == ranked[1][1]:
            raise EffortError(f"the {side}fets of {', '.join(cell_names)} are as often "
                              f"{ranked[0][0]} as {ranked[1][0]} (width, length in um), so no size leads")
        sizes[side] = ranked[0][0]
    return sizes


def _copies(kit, cell, label, nodes, multiplier, shared_inner=False):
    ports, text = kit.subcircuit(cell)
    lines = []
    for name, terminals, model, parameters in device_lines(text):
        inner = [terminal for terminal in terminals if terminal not in ports]
        if inner and not shared_inner:
            raise EffortError(f"{cell} device {name} reaches inner nodes {inner}, so it cannot be copied by m")
        mapped = " ".join(nodes.get(terminal, terminal if terminal in ports else f"{label}_{terminal}")
                          for terminal in terminals)
        sizes = " ".join(f"{key}={value}" for key, value in parameters.items())
        lines.append(f"x{label}_{name.lower()} {mapped} {model} {sizes} m={multiplier}")
    return lines


def scaled_copies(kit, cell, label, nodes, count):
    """count copies of a cell whose ports all reach its devices, as one kit device each with m = count.

    ngspice applies m on the kit's device subcircuits exactly. On a cell subcircuit, one level further up,
    it took effect in one deck and was dropped silently in another, so the copies are made of the cell's
    own device lines.
    """
    if not isinstance(count, int) or count < 1:
        raise EffortError(f"{label}: {count!r} copies of {cell}")
    return _copies(kit, cell, label, nodes, count)


def counted_copies(kit, cell, label, nodes, parameter, shared_inner=False):
    """Copies as scaled_copies makes them, counted by a deck parameter that alterparam can step.

    The parameter must stay above 0, because m = 0 stops BSIM4's parameter check. A fractional value is
    applied exactly on the kit's device subcircuits. With shared_inner, a cell's inner nodes are named after
    the label and shared by all copies, which is exact because copies that see the same inputs and loads
    hold them at the same voltages.
    """
    if not re.fullmatch(r"[a-z]\w*", parameter):
        raise EffortError(f"{label}: {parameter!r} is not a parameter name")
    return _copies(kit, cell, label, nodes, "{" + parameter + "}", shared_inner)


def unit_pins(kit):
    ports, text = kit.subcircuit(UNIT_CELL)
    inputs, output = cells.pin_directions(ports, text)
    if len(inputs) != 1:
        raise EffortError(f"{UNIT_CELL} has inputs {inputs}, not one")
    return ports, inputs[0], output


def _instance(ports, name, pin, source, output, target):
    nodes = " ".join({pin: source, output: target}.get(port, port) for port in ports)
    return f"x{name} {nodes} {UNIT_CELL}"


def _common(corner, header):
    return {"corner": corner.name, "header": str(header), "temp": decks.number(corner.temp),
            "options": decks.OPTIONS, "vdd": decks.number(corner.vdd), "raw": RAW_NAME}


def stage_node(fanout, stage):
    return f"h{fanout}_n{stage}"


def chain_lines(kit, fanout):
    ports, pin, output = unit_pins(kit)
    ramp = SOURCE_RAMP_PER_FANOUT * fanout
    width = CHAIN_SECOND_EDGE - CHAIN_START - ramp
    lines = [f"vh{fanout} {stage_node(fanout, 0)} 0 pulse(0 {{vdd}} {decks.number(CHAIN_START)} "
             f"{decks.number(ramp)} {decks.number(ramp)} {decks.number(width)} {decks.number(2 * CHAIN_STOP)})"]
    for stage in range(1, CHAIN_STAGES + 1):
        here = stage_node(fanout, stage)
        lines.append(_instance(ports, f"h{fanout}_stage{stage}", pin, stage_node(fanout, stage - 1), output, here))
        if stage == CHAIN_STAGES:
            lines += scaled_copies(kit, UNIT_CELL, f"h{fanout}_end", {pin: here, output: f"h{fanout}_end"}, fanout)
        elif fanout > 1:
            # the other h - 1 loads of this stage, each loaded by h gates of its own
            side, tail = f"h{fanout}_side{stage}", f"h{fanout}_tail{stage}"
            lines += scaled_copies(kit, UNIT_CELL, side, {pin: here, output: side}, fanout - 1)
            lines += scaled_copies(kit, UNIT_CELL, tail, {pin: side, output: tail}, (fanout - 1) * fanout)
    return lines


def measured_nodes(fanout):
    return stage_node(fanout, MEASURED_STAGE - 1), stage_node(fanout, MEASURED_STAGE)


def chain_deck(kit, corner, header, netlist):
    saved = " ".join(f"v({node})" for fanout in FANOUTS for node in measured_nodes(fanout))
    chains = "\n".join(line for fanout in FANOUTS for line in chain_lines(kit, fanout))
    text = decks.template("chain").substitute(
        _common(corner, header), netlist=str(netlist), step_control=decks.STEP_CONTROL, chains=chains,
        saved=saved, step=decks.number(CHAIN_STEP), stop=decks.number(CHAIN_STOP),
    )
    return Deck(f"{UNIT_CELL}/{corner.name}/chain", text, [header, netlist], 1)


def ring_deck(kit, corner, header, netlist):
    ports, pin, output = unit_pins(kit)
    ring = "\n".join(_instance(ports, f"ring{stage}", pin, f"ring{stage}", output, f"ring{(stage + 1) % RING_STAGES}")
                     for stage in range(RING_STAGES))
    text = decks.template("ring").substitute(
        _common(corner, header), netlist=str(netlist), step_control=decks.STEP_CONTROL, stages=RING_STAGES,
        ring=ring, kicked="ring0", step=decks.number(RING_STEP), stop=decks.number(RING_STOP),
    )
    return Deck(f"{UNIT_CELL}/{corner.name}/ring", text, [header, netlist], 1)


def threshold_deck(corner, header, devices, sizes):
    """One DC sweep per device, n gates rising from 0 and p gates falling from V_DD."""
    vdd = corner.vdd
    lines, sweeps = [], []
    for index, model in enumerate(devices):
        width, length = sizes[polarity(model)]
        size = f"w={width:g} l={length:g}"
        if polarity(model) == "n":
            lines += [f"vgate{index} gate{index} 0 0",
                      f"vdrain{index} drain{index} 0 {decks.number(DRAIN_VOLTAGE)}",
                      f"xdevice{index} drain{index} gate{index} 0 0 {model} {size}"]
            sweep = f"dc vgate{index} 0 {decks.number(vdd)} {decks.number(GATE_STEP)}"
        else:
            lines += [f"vsource{index} source{index} 0 {decks.number(vdd)}",
                      f"vgate{index} gate{index} 0 {decks.number(vdd)}",
                      f"vdrain{index} drain{index} 0 {decks.number(vdd - DRAIN_VOLTAGE)}",
                      f"xdevice{index} drain{index} gate{index} source{index} source{index} {model} {size}"]
            sweep = f"dc vgate{index} {decks.number(vdd)} 0 {decks.number(-GATE_STEP)}"
        sweeps += [sweep, f"write {RAW_NAME} v(gate{index}) i(vdrain{index})"]
    text = decks.template("threshold").substitute(
        _common(corner, header), abstol=decks.number(CURRENT_RESOLUTION), drain=decks.number(DRAIN_VOLTAGE),
        devices="\n".join(lines),
        sweeps="\n".join(sweeps),
    )
    return Deck(f"devices/{corner.name}/threshold", text, [header], len(devices))


# measurement

def opposite(edge):
    return "fall" if edge == "rise" else "rise"


def chain_stage(t, vin, vout, vdd, conventions, where):
    """Delay and input slew of the measured stage for each input edge, keyed by that edge."""
    time = numpy.asarray(t, dtype=float)
    split = int(numpy.searchsorted(time, CHAIN_SECOND_EDGE))
    first = "rise" if (MEASURED_STAGE - 1) % 2 == 0 else "fall"
    result = {}
    for window, edge in ((slice(0, split), first), (slice(split, None), opposite(first))):
        label = f"{where}, input {edge}"
        out_edge = opposite(edge)
        delay = measure.kit_delay(time[window], vin[window], vout[window], vdd, edge, out_edge, conventions, label)
        slew = measure.liberty_slew(time[window], vin[window], vdd, edge, conventions, label)
        measure.settled(vout[window], vdd if out_edge == "rise" else 0.0, vdd, f"{label} output", SETTLED)
        result[edge] = {"delay": delay, "slew": slew}
    return result


def fit_chain(fanouts, delays):
    """tau and p_inv of the line tau (h + p_inv) through the stage delay averaged over both input edges."""
    fanouts = numpy.asarray(fanouts, dtype=float)
    if fanouts.size < 2 or numpy.unique(fanouts).size < 2:
        raise EffortError(f"a line needs two different fanouts, not {fanouts.tolist()}")
    mean = (numpy.asarray(delays["rise"], dtype=float) + numpy.asarray(delays["fall"], dtype=float)) / 2.0
    if mean.shape != fanouts.shape or not numpy.all(numpy.isfinite(mean)):
        raise EffortError(f"{mean.size} mean delays for {fanouts.size} fanouts")
    design = numpy.column_stack([fanouts, numpy.ones_like(fanouts)])
    (tau, intercept), *_ = numpy.linalg.lstsq(design, mean, rcond=None)
    if not tau > 0:
        raise EffortError(f"the stage delay does not grow with fanout (slope {tau:.4g} s)")
    return {"tau": float(tau), "p_inv": float(intercept / tau), "mean": mean.tolist(),
            "residual": (mean - design @ numpy.array([tau, intercept])).tolist()}


def rising_crossings(t, v, level):
    time, values = numpy.asarray(t, dtype=float), numpy.asarray(v, dtype=float)
    below = values < level
    index = numpy.flatnonzero(below[:-1] & ~below[1:])
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def ring_period(t, v, vdd, where):
    crossings = rising_crossings(t, v, 0.5 * vdd)
    needed = RING_SKIPPED_PERIODS + RING_PERIODS + 1
    if crossings.size < needed:
        raise EffortError(f"{where}: {crossings.size} rising edges in {t[-1] * 1e9:.2f} ns, fewer than the "
                          f"{needed} needed, so the ring does not oscillate steadily")
    periods = numpy.diff(crossings)[-RING_PERIODS:]
    spread = (periods.max() - periods.min()) / periods.mean()
    if spread > RING_SPREAD:
        raise EffortError(f"{where}: the last {RING_PERIODS} periods spread by {spread:.2%} of their mean, "
                          f"more than {RING_SPREAD:.0%}, so the ring has not settled")
    return float(periods.mean())


def threshold(gate, current, drain, where):
    """V_T by the maximum-g_m linear extrapolation, on magnitudes with |V_GS| rising."""
    gate = numpy.asarray(gate, dtype=float)
    current = numpy.asarray(current, dtype=float)
    if gate.ndim != 1 or gate.shape != current.shape or gate.size < 5:
        raise EffortError(f"{where}: {gate.size} gate samples against {current.size} currents")
    if not (numpy.all(numpy.isfinite(gate)) and numpy.all(numpy.isfinite(current))):
        raise EffortError(f"{where}: the sweep holds NaN or inf")
    if not numpy.all(numpy.diff(gate) > 0):
        raise EffortError(f"{where}: |V_GS| does not rise through the sweep")
    falls = numpy.flatnonzero(numpy.diff(current) < -CURRENT_RESOLUTION)
    if falls.size:
        raise EffortError(f"{where}: drain current is not monotonic, it falls {falls.size} times, first after "
                          f"|V_GS| = {gate[falls[0]]:.3f} V")
    if not current[-1] > 0:
        raise EffortError(f"{where}: no drain current at |V_GS| = {gate[-1]:.3f} V")
    slope = numpy.gradient(current, gate)
    peak = int(numpy.argmax(slope))
    if peak in (0, gate.size - 1):
        raise EffortError(f"{where}: g_m is largest at the end of the sweep (|V_GS| = {gate[peak]:.3f} V), "
                          f"so its maximum was not reached")
    intercept = gate[peak] - current[peak] / slope[peak]
    return {"v_t": float(intercept - drain / 2.0), "gate_at_peak": float(gate[peak]),
            "max_gm": float(slope[peak])}


def device_sweep(plot, index, model, vdd, where):
    gate = plot[f"v(gate{index})"]
    current = plot[f"i(vdrain{index})"]
    if polarity(model) == "n":
        # the drain source delivers the drain current, so it reads negative
        return threshold(gate, -current, DRAIN_VOLTAGE, where)
    order = numpy.argsort(vdd - gate)
    return threshold((vdd - gate)[order], current[order], DRAIN_VOLTAGE, where)


# one corner

def corner_decks(kit, corner, build, devices, sizes):
    defined = kit.defined_models(corner.process)
    missing = [model for model in devices if model.lower() not in defined]
    if missing:
        raise EffortError(f"device {', '.join(missing)} is not defined by the kit's {corner.process} models "
                          f"({', '.join(str(path) for path in kit.header_files(corner.process))})")
    header = build_header(kit, build, corner.process)
    netlist = build_netlist(kit, build, UNIT_CELL)
    return {
        "chain": chain_deck(kit, corner, header, netlist),
        "ring": ring_deck(kit, corner, header, netlist),
        "threshold": threshold_deck(corner, header, devices, sizes),
    }


def plots_of(result):
    where = f"{result.deck.name} ({result.digest[:12]})"
    try:
        plots = raw.read(result.raw)
    except raw.RawError as error:
        raise EffortError(f"{where}: {error}") from error
    if len(plots) != result.deck.points:
        raise EffortError(f"{where}: raw file {result.raw} holds {len(plots)} plots for {result.deck.points}")
    return plots, where


def figure(value, unit, run, corner, **more):
    entry = {"value": value, "unit": unit, "run": run, **more}
    if corner.extrapolated:
        entry["extrapolated"] = True
    return entry


def chain_model(kit, corner, result):
    """tau, p_inv and the slews s_FO(h) by input edge from the run of a chain deck."""
    (plot,), where = plots_of(result)
    stages = {}
    try:
        for fanout in FANOUTS:
            vin, vout = (plot[f"v({node})"] for node in measured_nodes(fanout))
            stages[fanout] = chain_stage(plot["time"], vin, vout, corner.vdd, kit.conventions(),
                                         f"{where}, h = {fanout}")
    except measure.MeasureError as error:
        raise EffortError(str(error)) from error
    except raw.RawError as error:
        raise EffortError(f"{where}: {error}") from error
    delays = {edge: [stages[fanout][edge]["delay"] for fanout in FANOUTS] for edge in measure.EDGES}
    line = fit_chain(FANOUTS, delays)
    return {"tau": line["tau"], "p_inv": line["p_inv"], "stages": stages, "line": line,
            "s_fo": {edge: {fanout: stages[fanout][edge]["slew"] for fanout in FANOUTS} for edge in measure.EDGES}}


def corner_model(kit, corner, results, devices, sizes):
    """model/CORNER.json from the chain, ring and threshold runs of one corner."""
    vdd = corner.vdd
    runs = {kind: result.digest for kind, result in results.items()}

    # chains
    found = chain_model(kit, corner, results["chain"])
    stages, line = found["stages"], found["line"]
    tau, p_inv = found["tau"], found["p_inv"]

    # ring
    (ring_plot,), ring_where = plots_of(results["ring"])
    try:
        period = ring_period(ring_plot["time"], ring_plot["v(ring0)"], vdd, ring_where)
    except raw.RawError as error:
        raise EffortError(f"{ring_where}: {error}") from error

    # thresholds
    device_plots, device_where = plots_of(results["threshold"])
    thresholds, terms = {}, {}
    for index, (model, device_plot) in enumerate(zip(devices, device_plots)):
        label = f"{device_where}, {model}"
        try:
            found = device_sweep(device_plot, index, model, vdd, label)
        except raw.RawError as error:
            raise EffortError(f"{label}: {error}") from error
        width, length = sizes[polarity(model)]
        thresholds[model] = figure(found["v_t"], "V", runs["threshold"], corner, polarity=polarity(model),
                                   width_um=width, length_um=length, drain_v=DRAIN_VOLTAGE,
                                   gate_at_max_gm_v=found["gate_at_peak"], max_gm_s=found["max_gm"])
        terms[model] = figure(1.0 - 2.0 * abs(found["v_t"]) / vdd, "", runs["threshold"], corner)

    chain = runs["chain"]
    return {
        "corner": corner.as_dict(),
        "runs": {result.digest: result.deck.name for result in results.values()},
        "tau": figure(tau, "s", chain, corner),
        "p_inv": figure(p_inv, "", chain, corner),
        "d_fo4": figure(tau * (4.0 + p_inv), "s", chain, corner),
        "chain": {
            "cell": UNIT_CELL,
            "fanouts": list(FANOUTS),
            "stages": CHAIN_STAGES,
            "measured_stage": MEASURED_STAGE,
            "delay": {edge: {str(fanout): figure(stages[fanout][edge]["delay"], "s", chain, corner)
                             for fanout in FANOUTS} for edge in measure.EDGES},
            "residual": {str(fanout): figure(value, "s", chain, corner)
                         for fanout, value in zip(FANOUTS, line["residual"])},
        },
        "s_fo": {edge: {str(fanout): figure(stages[fanout][edge]["slew"], "s", chain, corner)
                        for fanout in FANOUTS} for edge in measure.EDGES},
        "ring": {
            "stages": RING_STAGES,
            "period": figure(period, "s", runs["ring"], corner),
            "stage_delay": figure(period / (2 * RING_STAGES), "s", runs["ring"], corner),
        },
        "v_t": thresholds,
        "slope_term": terms,
    }


def write_model(build, corner, model):
    target = Path(build) / "model" / f"{corner.name}.json"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(json.dumps(model, indent=1))
    manifest.record(build, target)
    return target
