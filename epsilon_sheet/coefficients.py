import numpy
import scipy.optimize

from . import effort, gateload
from .decks import input_edge
from .effort import FANOUTS, UNIT_CELL, EffortError, polarity
from .kitfiles import build_header, build_netlist

STEP_FANOUTS = (1, 2, 4, 8)
# the input slews of the slope sweep are those of the inv_1 chain stages at these fanouts
SLOPE_FANOUTS = (1, 4, 8)
# the sized-path line takes each h at the input slew of a chain stage of the same fanout
SIZING_FANOUTS = (1, 2, 4, 8)
# alpha' alone is given only where 1 - 2|V_T|/V_DD is at least this
SLOPE_TERM_SHOWN = 0.15
BOUND_SHARE = 0.05
BOUND_FLOOR = 2e-12
# 0 is the document's additive form, then 0.001 to 100 at ten points a decade
KAPPA_GRID = (0.0,) + tuple(10.0 ** (step / 10.0) for step in range(-30, 21))
KAPPA_TOLERANCE = 1e-4


def bound(delays):
    """The held-out bound max(5% of t, 2 ps) of each delay."""
    return numpy.maximum(BOUND_SHARE * numpy.abs(numpy.asarray(delays, dtype=float)), BOUND_FLOOR)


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


def coupling(t_out, t_in, kappa):
    """t_in t_out / (t_out + kappa t_in), which is t_in at kappa = 0 and saturates at t_out / kappa."""
    return t_in * t_out / (t_out + kappa * t_in)


def _slope_columns(t_out, t_in, delays, where):
    columns = [numpy.asarray(values, dtype=float) for values in (t_out, t_in, delays)]
    if len({column.shape for column in columns}) != 1 or columns[0].ndim != 1:
        raise EffortError(f"{where}: {[column.size for column in columns]} values of t_out, t_in and t")
    if not all(numpy.all(numpy.isfinite(column)) for column in columns):
        raise EffortError(f"{where}: the sweep holds NaN or inf")
    if not (numpy.all(columns[0] > 0) and numpy.all(columns[1] > 0)):
        raise EffortError(f"{where}: t_out and t_in must be positive times")
    if numpy.linalg.matrix_rank(numpy.column_stack(columns[:2])) < 2:
        raise EffortError(f"{where}: t_out and t_in do not vary apart over the sweep, so alpha and alpha' "
                          f"cannot be told apart")
    return columns


def saturated(t_out, t_in, kappa):
    """t_in^2 t_out / (t_out + kappa t_in)^2, the second saturating term, which bends the other way at light
    loads and saturates at t_out / kappa^2 for slow inputs."""
    return t_in ** 2 * t_out / (t_out + kappa * t_in) ** 2


def _weighted_fit(t_out, t_in, delays, kappa, second=True):
    """alpha, the slope product, the second term's coefficient (0 without it) and the residuals at one kappa,
    each residual weighted by 1 / bound."""
    columns = [t_out, coupling(t_out, t_in, kappa)] + ([saturated(t_out, t_in, kappa)] if second else [])
    design = numpy.column_stack(columns)
    weights = 1.0 / bound(delays)
    found, *_ = numpy.linalg.lstsq(design * weights[:, None], delays * weights, rcond=None)
    residual = delays - design @ found
    alpha, product, *rest = (float(value) for value in found)
    return alpha, product, (rest[0] if rest else 0.0), residual, float(numpy.sum((residual * weights) ** 2))


def _slope_result(alpha, product, second, kappa, residual, delays):
    ratio = numpy.abs(residual) / bound(delays)
    return {"alpha": alpha, "product": product, "second": second, "kappa": kappa, "residual": residual.tolist(),
            "residual_worst_s": float(numpy.max(numpy.abs(residual))),
            "residual_worst_ratio": float(numpy.max(ratio))}


def fit_document(t_out, t_in, delays, where):
    """The document's t = alpha t_out + product t_in, with the same weights as the saturating fit."""
    t_out, t_in, delays = _slope_columns(t_out, t_in, delays, where)
    alpha, product, _, residual, _ = _weighted_fit(t_out, t_in, delays, 0.0, second=False)
    return _slope_result(alpha, product, 0.0, 0.0, residual, delays)


def fit_slope(t_out, t_in, delays, where, second=True):
    """alpha, the slope product alpha' (1 - 2|V_T|/V_DD), the second term's coefficient alpha'' and kappa of the
    two saturating slope terms, or of the first alone without second.

    kappa comes from the fixed grid and a bounded refinement between the grid points beside the best one,
    so the fit needs no start values. A best kappa at the grid's top is not a measured kappa, and fails.
    """
    t_out, t_in, delays = _slope_columns(t_out, t_in, delays, where)
    scores = [_weighted_fit(t_out, t_in, delays, kappa, second)[4] for kappa in KAPPA_GRID]
    best = int(numpy.argmin(scores))
    if best == len(KAPPA_GRID) - 1:
        raise EffortError(f"{where}: the slope fit is best at the kappa grid's top ({KAPPA_GRID[-1]:g}), "
                          f"so kappa is not measured")
    kappa = KAPPA_GRID[best]
    low, high = KAPPA_GRID[max(best - 1, 0)], KAPPA_GRID[best + 1]
    refined = scipy.optimize.minimize_scalar(lambda value: _weighted_fit(t_out, t_in, delays, value, second)[4],
                                             bounds=(low, high), method="bounded",
                                             options={"xatol": KAPPA_TOLERANCE * high})
    if refined.success and refined.fun < scores[best]:
        kappa = float(refined.x)
    alpha, product, coefficient, residual, _ = _weighted_fit(t_out, t_in, delays, kappa, second)
    return _slope_result(alpha, product, coefficient, kappa, residual, delays)


def alpha_prime(product, slope_term):
    """alpha' alone, or None where the slope term is below SLOPE_TERM_SHOWN and alpha' is ill-determined."""
    if slope_term >= SLOPE_TERM_SHOWN:
        return product / slope_term
    return None


def step_delay(entry, tau, fanout):
    return tau * (entry["g_s"] * fanout + entry["p_s"])


def predict(entry, tau, fanout, slew):
    """The model's delay at electrical effort fanout and input slew slew, in seconds."""
    t_out = step_delay(entry, tau, fanout)
    return (entry["alpha"] * t_out + entry["alpha_prime_term"] * coupling(t_out, slew, entry["kappa"])
            + entry["second_term"] * saturated(t_out, slew, entry["kappa"]))


def predict_document(entry, tau, fanout, slew):
    """The delay of the document's additive form kept beside the model."""
    document = entry["document"]
    return document["alpha"] * step_delay(entry, tau, fanout) + document["alpha_prime_term"] * slew


def sizing_points(pairs, slews, where):
    """The measured delays at h = 1, 2, 4 and 8, each at the input slew s_FO(h) of the chain."""
    found = []
    for fanout in SIZING_FANOUTS:
        if fanout not in slews:
            raise EffortError(f"{where}: the chain gives no slew at h = {fanout}")
        delays = [delay for point, delay in pairs if point.fanout == fanout and point.slew == slews[fanout]]
        if len(delays) != 1:
            raise EffortError(f"{where}: {len(delays)} sweep points at h = {fanout} and t_in = s_FO{fanout}, not one")
        found.append(delays[0])
    return found


def hand_sizing(delays, tau, where):
    """The sized-path line tau (g h + p) through measured delays at h = 1, 2, 4 and 8."""
    g, p, residual = line(SIZING_FANOUTS, delays, tau, where)
    return {"g": g, "p": p, "delay_s": list(delays), "residual_s": residual}


def model_line(entry, tau, slews, where):
    """The slope model's own line over the sized-path points, kept as a consistency figure."""
    delays = [predict(entry, tau, fanout, slews[fanout]) for fanout in SIZING_FANOUTS]
    g, p, _ = line(SIZING_FANOUTS, delays, tau, where)
    return {"g": g, "p": p, "delay_s": delays}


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
    """The step and slope sweeps of every side state for one output edge, and h = 2 at s_FO2."""
    points = []
    needed = sorted(set(SLOPE_FANOUTS) | set(SIZING_FANOUTS))
    for state in states:
        edge = input_edge(state, output_edge)
        missing = [fanout for fanout in needed if fanout not in chain_slews.get(edge, {})]
        if missing:
            raise EffortError(f"{state.pin} {state.when or ''} output {output_edge}: the chain gives no input "
                              f"{edge} slew at h = {missing}")
        slews = [gateload.step_slew(conventions, edge)] + [chain_slews[edge][fanout] for fanout in SLOPE_FANOUTS]
        for slew in slews:
            for fanout in STEP_FANOUTS:
                points.append(gateload.LoadPoint(state, edge, slew, fanout, ratios[state.pin]))
        for fanout in SIZING_FANOUTS:
            if fanout not in SLOPE_FANOUTS:
                points.append(gateload.LoadPoint(state, edge, chain_slews[edge][fanout], fanout, ratios[state.pin]))
    return points


def fit_cell(cell, output, states, measured, tau, chain_slews, slope_terms, conventions):
    """Entries keyed as signoff/pending names them, from measured[output_edge] = [(point, delay), ...]."""
    step, sizing = {}, {}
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
            sizing[(state, output_edge)] = hand_sizing(sizing_points(mine, chain_slews[edge], where), tau, where)

    entries = {}
    for (state, output_edge), coefficients in step.items():
        edge = input_edge(state, output_edge)
        where = gateload.entry_key(cell, output, state, output_edge)
        mine = [(point, delay) for point, delay in measured[output_edge] if point.state == state]
        t_out = [step_delay(coefficients, tau, point.fanout) for point, _ in mine]
        t_in = [point.slew for point, _ in mine]
        delays = [delay for _, delay in mine]
        slope = fit_slope(t_out, t_in, delays, where)
        document = fit_document(t_out, t_in, delays, where)
        slope_term = slope_terms[output_edge]
        sized = sizing[(state, output_edge)]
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
            "alpha": slope["alpha"],
            "alpha_prime_term": slope["product"],
            "second_term": slope["second"],
            "kappa": slope["kappa"],
            "slope_term": slope_term,
            "alpha_prime": alpha_prime(slope["product"], slope_term),
            "residual_s": slope["residual"],
            "residual_worst_s": slope["residual_worst_s"],
            "residual_worst_ratio": slope["residual_worst_ratio"],
            "document": {
                "alpha": document["alpha"],
                "alpha_prime_term": document["product"],
                "alpha_prime": alpha_prime(document["product"], slope_term),
                "residual_s": document["residual"],
                "residual_worst_s": document["residual_worst_s"],
                "residual_worst_ratio": document["residual_worst_ratio"],
            },
            "sweep": [{"h": point.fanout, "t_in_s": point.slew, "delay_s": delay} for point, delay in mine],
            "g": sized["g"],
            "p": sized["p"],
            "line": {"h": list(SIZING_FANOUTS), "t_in_s": [chain_slews[edge][f] for f in SIZING_FANOUTS],
                     "delay_s": sized["delay_s"], "residual_s": sized["residual_s"]},
        }
        entry["model_line"] = model_line(entry, tau, chain_slews[edge], where)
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
                                              points, "gateload")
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
