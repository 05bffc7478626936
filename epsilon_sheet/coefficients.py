import numpy

from . import effort, gateload
from .decks import input_edge
from .effort import FANOUTS, UNIT_CELL, EffortError, polarity
from .kitfiles import build_header, build_netlist

STEP_FANOUTS = (1, 2, 4, 8)
# the input slews of the slope sweep are those of the inv_1 chain stages at these fanouts
SLOPE_FANOUTS = (1, 4, 8)
# alpha' alone is given only where 1 - 2|V_T|/V_DD is at least this
SLOPE_TERM_SHOWN = 0.15


def line(fanouts, delays, tau, where):
    """g and p of the least-squares line tau (g h + p) through delays at the fanouts h."""
    fanouts = numpy.asarray(fanouts, dtype=float)
    delays = numpy.asarray(delays, dtype=float)
    if fanouts.shape != delays.shape or fanouts.ndim != 1:
        raise EffortError(f"{where}: {delays.size} delays for {fanouts.size} fanouts")
    if numpy.unique(fanouts).size < 2:
        raise EffortError(f"{where}: a line needs two different fanouts, not {fanouts.tolist()}")
    if not numpy.all(numpy.isfinite(delays)):
        raise EffortError(f"{where}: delays {delays.tolist()} are not all finite")
    if not (numpy.isfinite(tau) and tau > 0):
        raise EffortError(f"{where}: tau {tau!r} is not a positive time")
    design = numpy.column_stack([fanouts, numpy.ones_like(fanouts)])
    (slope, intercept), *_ = numpy.linalg.lstsq(design, delays / tau, rcond=None)
    residual = delays - tau * (design @ numpy.array([slope, intercept]))
    return float(slope), float(intercept), residual.tolist()


def fit_step(fanouts, delays, tau, where):
    """The step coefficients g_s and p_s of t_out(h) = tau (g_s h + p_s)."""
    g_s, p_s, residual = line(fanouts, delays, tau, where)
    if not g_s > 0:
        raise EffortError(f"{where}: the step-input delay does not grow with h (g_s = {g_s:.4g})")
    return {"g_s": g_s, "p_s": p_s, "residual": residual}


def fit_slope(t_out, t_in, delays, where):
    """alpha and the slope product alpha' (1 - 2|V_T|/V_DD) of t = alpha t_out + product t_in."""
    columns = [numpy.asarray(values, dtype=float) for values in (t_out, t_in, delays)]
    if len({column.shape for column in columns}) != 1 or columns[0].ndim != 1:
        raise EffortError(f"{where}: {[column.size for column in columns]} values of t_out, t_in and t")
    if not all(numpy.all(numpy.isfinite(column)) for column in columns):
        raise EffortError(f"{where}: the sweep holds NaN or inf")
    design = numpy.column_stack(columns[:2])
    if numpy.linalg.matrix_rank(design) < 2:
        raise EffortError(f"{where}: t_out and t_in do not vary apart over the sweep, so alpha and alpha' "
                          f"cannot be told apart")
    (alpha, product), *_ = numpy.linalg.lstsq(design, columns[2], rcond=None)
    residual = columns[2] - design @ numpy.array([alpha, product])
    return float(alpha), float(product), residual.tolist()


def alpha_prime(product, slope_term):
    """alpha' alone, or None where the slope term is below SLOPE_TERM_SHOWN and alpha' is ill-determined."""
    if slope_term >= SLOPE_TERM_SHOWN:
        return product / slope_term
    return None


def predict(entry, tau, fanout, slew):
    """The model's delay at electrical effort fanout and input slew slew, in seconds."""
    step = tau * (entry["g_s"] * fanout + entry["p_s"])
    return entry["alpha"] * step + entry["alpha_prime_term"] * slew


def hand_sizing(entry, tau, chain_slews, where):
    """The line tau (g h + p) through the model's delay at the chain's fanouts, each at t_in = s_FO(h)."""
    missing = [fanout for fanout in FANOUTS if fanout not in chain_slews]
    if missing:
        raise EffortError(f"{where}: the chain gives no slew at h = {missing}")
    delays = [predict(entry, tau, fanout, chain_slews[fanout]) for fanout in FANOUTS]
    g, p, residual = line(FANOUTS, delays, tau, where)
    return {"g": g, "p": p, "delays": delays, "residual": residual}


def slope_devices(kit, cell):
    """The nfet whose V_T sets the term of an output rise and the pfet whose V_T sets that of a fall."""
    found = {"n": set(), "p": set()}
    for model in kit.devices(cell):
        found[polarity(model)].add(model)
    chosen = {}
    for edge, side in (("rise", "n"), ("fall", "p")):
        if len(found[side]) != 1:
            raise EffortError(f"{cell} holds {sorted(found[side]) or 'no'} {side}fets, so no single V_T "
                              f"sets the term of an output {edge}")
        chosen[edge] = found[side].pop()
    return chosen


def sweep_points(conventions, states, output_edge, ratios, chain_slews):
    """The step and slope sweeps of every side state for one output edge."""
    points = []
    for state in states:
        edge = input_edge(state, output_edge)
        missing = [fanout for fanout in SLOPE_FANOUTS if fanout not in chain_slews.get(edge, {})]
        if missing:
            raise EffortError(f"{state.pin} {state.when or ''} output {output_edge}: the chain gives no input "
                              f"{edge} slew at h = {missing}")
        slews = [gateload.step_slew(conventions, edge)] + [chain_slews[edge][fanout] for fanout in SLOPE_FANOUTS]
        for slew in slews:
            for fanout in STEP_FANOUTS:
                points.append(gateload.LoadPoint(state, edge, slew, fanout, ratios[state.pin]))
    return points


def fit_cell(cell, output, states, measured, tau, chain_slews, slope_terms, conventions):
    """Entries keyed as signoff/pending names them, from measured[output_edge] = [(point, delay), ...]."""
    step = {}
    for output_edge, pairs in measured.items():
        for state in states:
            edge = input_edge(state, output_edge)
            where = gateload.entry_key(cell, output, state, output_edge)
            mine = [(point, delay) for point, delay in pairs if point.state == state]
            stepped = sorted((point.fanout, delay) for point, delay in mine
                             if point.slew == gateload.step_slew(conventions, edge))
            if [fanout for fanout, _ in stepped] != list(STEP_FANOUTS):
                raise EffortError(f"{where}: step points at h = {[fanout for fanout, _ in stepped]}, "
                                  f"not {list(STEP_FANOUTS)}")
            step[(state, output_edge)] = fit_step([f for f, _ in stepped], [d for _, d in stepped], tau, where)

    entries = {}
    for (state, output_edge), coefficients in step.items():
        edge = input_edge(state, output_edge)
        where = gateload.entry_key(cell, output, state, output_edge)
        mine = [(point, delay) for point, delay in measured[output_edge] if point.state == state]
        t_out = [tau * (coefficients["g_s"] * point.fanout + coefficients["p_s"]) for point, _ in mine]
        t_in = [point.slew for point, _ in mine]
        alpha, product, residual = fit_slope(t_out, t_in, [delay for _, delay in mine], where)
        slope_term = slope_terms[output_edge]
        entry = {
            "pin": state.pin,
            "output": output,
            "when": state.when or None,
            "sense": state.sense,
            "edge": output_edge,
            "input_edge": edge,
            "g_s": coefficients["g_s"],
            "p_s": coefficients["p_s"],
            "step_residual_s": coefficients["residual"],
            "alpha": alpha,
            "alpha_prime_term": product,
            "slope_term": slope_term,
            "alpha_prime": alpha_prime(product, slope_term),
            "residual_s": residual,
            "residual_worst_s": float(numpy.max(numpy.abs(residual))),
            "sweep": [{"h": point.fanout, "t_in_s": point.slew, "delay_s": delay} for point, delay in mine],
        }
        sizing = hand_sizing(entry, tau, chain_slews[edge], where)
        entry.update(g=sizing["g"], p=sizing["p"],
                     line={"h": list(FANOUTS), "t_in_s": [chain_slews[edge][f] for f in FANOUTS],
                           "delay_s": sizing["delays"]})
        entries[where] = entry
    return entries


def chain_slews(model):
    """s_FO(h) of the model's chain by input edge and fanout, in seconds."""
    return {edge: {int(fanout): entry["value"] for fanout, entry in by_fanout.items()}
            for edge, by_fanout in model["s_fo"].items()}


def fit_models(kit, corners, build, runner, devices, sizes, cell_names):
    """model/CORNER.json of every corner: the unit of effort and every cell's entries."""
    names = list(dict.fromkeys(list(cell_names) + [UNIT_CELL]))
    headers = {corner.name: build_header(kit, build, corner.process) for corner in corners}
    netlists = {name: build_netlist(kit, build, name) for name in names}

    # unit of effort and logic
    unit, logic = {}, {}
    for corner in corners:
        unit[corner.name] = effort.corner_decks(kit, corner, build, devices, sizes)
        for name in names:
            logic[(corner.name, name)] = gateload.logic_deck(kit, corner, name, headers[corner.name], netlists[name])
    order = [(corner.name, kind) for corner in corners for kind in unit[corner.name]]
    results = runner.run([unit[name][kind] for name, kind in order] + list(logic.values()))
    ran_unit = dict(zip(order, results[:len(order)]))
    ran_logic = dict(zip(logic, results[len(order):]))
    models, found_states = {}, {}
    for corner in corners:
        ran = {kind: result for (name, kind), result in ran_unit.items() if name == corner.name}
        models[corner.name] = effort.corner_model(kit, corner, ran, devices, sizes)
        for name in names:
            found_states[(corner.name, name)] = gateload.sensitising_states(kit, corner, name,
                                                                            ran_logic[(corner.name, name)])

    # pin capacitance
    planned = {}
    for corner in corners:
        for name in names:
            _, _, states = found_states[(corner.name, name)]
            planned[(corner.name, name)] = gateload.capacitance_decks(kit, corner, name, headers[corner.name],
                                                                      netlists[name], states)
    order = [(pair, edge) for pair, (built, _) in planned.items() for edge in built]
    results = runner.run([planned[pair][0][edge] for pair, edge in order])
    capacitance = {}
    for (pair, edge), result in zip(order, results):
        capacitance.setdefault(pair, {"results": {}})["results"][edge] = result
    by_corner = {corner.name: corner for corner in corners}
    for pair, found in capacitance.items():
        found["values"] = gateload.read_capacitance(found["results"], planned[pair][1], by_corner[pair[0]].vdd)

    # gate-loaded sweeps
    sweeps, context = {}, {}
    for corner in corners:
        model = models[corner.name]
        slews = chain_slews(model)
        unit_capacitance = gateload.mean_capacitance(capacitance[(corner.name, UNIT_CELL)]["values"],
                                                     effort.unit_pins(kit)[1], f"{UNIT_CELL} at {corner.name}")
        for name in names:
            inputs, output, states = found_states[(corner.name, name)]
            values = capacitance[(corner.name, name)]["values"]
            c_in = {pin: gateload.mean_capacitance(values, pin, f"{name} at {corner.name}") for pin in inputs}
            ratios = {pin: c_in[pin] / unit_capacitance for pin in inputs}
            context[(corner.name, name)] = (inputs, output, states, c_in, unit_capacitance)
            for output_edge in gateload.EDGES:
                points = sweep_points(kit.conventions(), states, output_edge, ratios, slews)
                deck = gateload.gateload_deck(kit, corner, name, output_edge, headers[corner.name], netlists[name],
                                              points, unit_capacitance, "gateload")
                sweeps[(corner.name, name, output_edge)] = (deck, points)
    order = list(sweeps)
    results = dict(zip(order, runner.run([sweeps[item][0] for item in order])))

    # fit
    for corner in corners:
        model = models[corner.name]
        slews = chain_slews(model)
        tau = model["tau"]["value"]
        model["cells"] = {}
        for name in names:
            inputs, output, states, c_in, unit_capacitance = context[(corner.name, name)]
            measured, runs = {}, {}
            for output_edge in gateload.EDGES:
                deck, points = sweeps[(corner.name, name, output_edge)]
                result = results[(corner.name, name, output_edge)]
                delays = gateload.read_delays(kit, result, points, output, output_edge, corner.vdd)
                measured[output_edge] = list(zip(points, delays))
                runs[output_edge] = result.digest
                model["runs"][result.digest] = deck.name
            for result in capacitance[(corner.name, name)]["results"].values():
                model["runs"][result.digest] = result.deck.name
            logic_result = ran_logic[(corner.name, name)]
            model["runs"][logic_result.digest] = logic_result.deck.name
            devices_used = slope_devices(kit, name)
            terms = {edge: model["slope_term"][device]["value"] for edge, device in devices_used.items()}
            entries = fit_cell(name, output, states, measured, tau, slews, terms, kit.conventions())
            for entry in entries.values():
                entry["device"] = devices_used[entry["edge"]]
                entry["run"] = runs[entry["edge"]]
                entry["c_in_f"] = c_in[entry["pin"]]
                if corner.extrapolated:
                    entry["extrapolated"] = True
            model["cells"][name] = {
                "inputs": inputs,
                "output": output,
                "c_in_f": c_in,
                "unit_capacitance_f": unit_capacitance,
                "runs": {"logic": logic_result.digest,
                         "capacitance": {edge: result.digest for edge, result in
                                         capacitance[(corner.name, name)]["results"].items()},
                         "sweep": runs},
                "entries": entries,
            }
    return models
