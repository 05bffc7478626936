import json
from pathlib import Path

import numpy

from . import coefficients, effort, gateload, manifest, pending
from .decks import input_edge
from .effort import FANOUTS, UNIT_CELL
from .runner import Runner
from .signoff_environment import bench_corner, environment

# (h, fanout of the chain stage whose input slew is t_in), fourteen per entry
HELD_OUT_POINTS = (tuple((fanout, slew) for slew in (2, 6) for fanout in (1, 1.5, 3, 6, 8))
                   + tuple((fanout, slew) for slew in (1, 8) for fanout in (1.5, 6)))
UNSEEN_LIMIT = pending.LE_CHECKS["le_unseen"]["limit"]
GP_LIMIT = pending.LE_CHECKS["le_gp"]["limit"]


class BenchError(Exception):
    pass


class NothingLeft(BenchError):
    pass


def error_ratio(model, simulated):
    """|t_model - t_ngspice| / max(5% of t_ngspice, 2 ps)."""
    if not (numpy.isfinite(model) and numpy.isfinite(simulated)):
        raise BenchError(f"delay {model!r} against {simulated!r} is not a number")
    return abs(model - simulated) / float(coefficients.bound(simulated))


def listed(text, check, cell, corner):
    """Entry keys of one cell that signoff/pending names at one corner under le_unseen: or le_gp:."""
    prefix = f"{check}:"
    short = cell.split("__", 1)[-1]
    found = set()
    for key, _ in pending.parse(text):
        if not key.startswith(prefix):
            continue
        named_corner, _, entry = key[len(prefix):].partition("/")
        if named_corner == corner and entry.split("/", 1)[0] == short:
            found.add(entry)
    return found


def worst(values, excluded, what):
    """The largest value and its key over the keys that are not excluded."""
    strange = sorted(key for key, value in values.items() if not numpy.isfinite(value))
    if strange:
        raise BenchError(f"the {what} figures of {strange} are not numbers")
    unknown = sorted(excluded - set(values))
    if unknown:
        raise BenchError(f"signoff/pending names {what} entries that the cell does not have: {unknown}")
    kept = {key: value for key, value in values.items() if key not in excluded}
    if not kept:
        raise NothingLeft(f"every {what} entry is listed in signoff/pending, so no figure is left")
    key = max(kept, key=lambda item: kept[item])
    return key, kept[key]


def held_out(entry, tau, points, delays, where):
    """Each held-out point's error, from the model's entry and the bench's delays at the same h and t_in.

    The document's additive form is judged at the same points and compared only.
    """
    document = entry.get("document")
    if not isinstance(document, dict):
        raise BenchError(f"{where}: the model entry holds no document block")
    try:
        numbers = [float(document[name]) for name in ("alpha", "alpha_prime_term")]
    except (KeyError, TypeError, ValueError) as error:
        raise BenchError(f"{where}: the document block {document!r} is garbled: {error!r}") from error
    if not all(numpy.isfinite(number) for number in numbers):
        raise BenchError(f"{where}: the document block holds {numbers}, which are not all numbers")
    try:
        own = [float(entry[name]) for name in ("alpha", "alpha_prime_term", "second_term", "kappa")]
    except (KeyError, TypeError, ValueError) as error:
        raise BenchError(f"{where}: the model entry's slope coefficients are garbled: {error!r}") from error
    if not all(numpy.isfinite(number) for number in own):
        raise BenchError(f"{where}: the model entry's slope coefficients {own} are not all numbers")
    found = []
    for point, simulated in zip(points, delays):
        model = coefficients.predict(entry, tau, point.fanout, point.slew)
        additive = coefficients.predict_document(entry, tau, point.fanout, point.slew)
        found.append({"h": point.fanout, "t_in_s": point.slew, "t_model_s": model, "t_ngspice_s": simulated,
                      "ratio": error_ratio(model, simulated), "t_document_s": additive,
                      "document_ratio": error_ratio(additive, simulated)})
    return found


def line_difference(entry, bench_tau, delays, where):
    """The bench's own line through its delays at the chain's fanouts against the hand-sizing g and p."""
    if not (numpy.isfinite(entry["g"]) and numpy.isfinite(entry["p"])):
        raise BenchError(f"{where}: the model's g {entry['g']!r} or p {entry['p']!r} is not a number")
    g, p, residual = coefficients.line(FANOUTS, delays, bench_tau, where)
    return {"g_bench": g, "p_bench": p, "g_model": entry["g"], "p_model": entry["p"],
            "delta_g": g - entry["g"], "delta_p": p - entry["p"],
            "worst": max(abs(g - entry["g"]), abs(p - entry["p"])), "delay_s": list(delays),
            "residual_s": residual}


def judge(cell, output, states, cell_model, tau, bench_tau, measured, where):
    """Each entry's held-out errors and g, p difference, from measured[output_edge] = [(point, delay), ...].

    The held-out points of a state come first in its sweep, then the line's points at the chain's fanouts.
    An entry that the bench's states give and the model lacks fails, and so does one that the model holds alone.
    """
    if cell_model is None:
        raise BenchError(f"{where} holds no entries of {cell}")
    held = len(HELD_OUT_POINTS)
    entries, missing, expected = {}, [], set()
    for output_edge, pairs in measured.items():
        for state in states:
            key = gateload.entry_key(cell, output, state, output_edge)
            expected.add(key)
            entry = cell_model["entries"].get(key)
            if entry is None:
                missing.append(key)
                continue
            mine = [(point, delay) for point, delay in pairs if point.state == state]
            fanouts = [point.fanout for point, _ in mine]
            planned = [fanout for fanout, _ in HELD_OUT_POINTS] + list(FANOUTS)
            if fanouts != planned:
                raise BenchError(f"{key}: bench points at h = {fanouts}, not the held-out points and the line's "
                                 f"in the order {planned}")
            unseen = held_out(entry, tau, [point for point, _ in mine[:held]], [delay for _, delay in mine[:held]],
                              key)
            entries[key] = {
                "unseen": unseen,
                "unseen_worst": max(item["ratio"] for item in unseen),
                "document_unseen_worst": max(item["document_ratio"] for item in unseen),
                "gp": line_difference(entry, bench_tau, [delay for _, delay in mine[held:]], key),
            }
    if missing:
        raise BenchError(f"{where} lacks the entries {missing}, which the bench's logic run finds")
    extra = sorted(set(cell_model["entries"]) - expected)
    if extra:
        raise BenchError(f"{where} holds entries {extra}, which the bench's logic run does not find")
    return entries


def read_model(path):
    try:
        model = json.loads(Path(path).read_text())
    except FileNotFoundError as error:
        raise BenchError(f"model file {path} is missing: run ep fit") from error
    except json.JSONDecodeError as error:
        raise BenchError(f"model file {path} does not parse: {error}") from error
    if not isinstance(model, dict) or "tau" not in model or "cells" not in model:
        raise BenchError(f"model file {path} holds no tau or no cells")
    return model


def run(kit, cell, build, configuration, pending_path, jobs=None):
    values = environment()
    corner = bench_corner(values, configuration)
    model_path = Path(build) / "model" / f"{corner.name}.json"
    model = read_model(model_path)
    model_digest = manifest.file_digest(model_path)
    text = Path(pending_path).read_text()
    folder = Path(values["SIGNOFF_DIR"]).resolve()
    header, netlist = Path(values["SIGNOFF_HEADER"]), Path(values["SIGNOFF_NETLIST"])
    if not header.is_file() or not netlist.is_file():
        raise BenchError(f"signoff's header {header} or netlist {netlist} is missing")
    # signoff's netlist holds the cell alone, so inv_1 for drivers and loads comes from the kit
    _, unit_text = kit.subcircuit(UNIT_CELL)
    unit_netlist = folder / "unit_cell.spice"
    unit_netlist.write_text(unit_text + "\n")
    cell_netlist = unit_netlist if cell == UNIT_CELL else netlist
    runner = Runner(folder / "ep", jobs, root=folder)

    # logic and chain
    first = runner.run([gateload.logic_deck(kit, corner, cell, header, cell_netlist),
                        gateload.logic_deck(kit, corner, UNIT_CELL, header, unit_netlist),
                        effort.chain_deck(kit, corner, header, unit_netlist)])
    inputs, output, states = gateload.sensitising_states(kit, corner, cell, first[0], check_function=False)
    _, _, unit_states = gateload.sensitising_states(kit, corner, UNIT_CELL, first[1], check_function=False)
    chain = effort.chain_model(kit, corner, first[2])
    slews, bench_tau = chain["s_fo"], chain["tau"]

    # pin capacitance
    cell_decks, cell_points = gateload.capacitance_decks(kit, corner, cell, header, cell_netlist, states)
    unit_decks, unit_points = gateload.capacitance_decks(kit, corner, UNIT_CELL, header, unit_netlist, unit_states)
    order = [("cell", edge) for edge in cell_decks] + [("unit", edge) for edge in unit_decks]
    results = dict(zip(order, runner.run([(cell_decks if owner == "cell" else unit_decks)[edge]
                                          for owner, edge in order])))
    found = gateload.read_capacitance({edge: results[("cell", edge)] for edge in cell_decks}, cell_points,
                                      corner.vdd)
    unit_found = gateload.read_capacitance({edge: results[("unit", edge)] for edge in unit_decks}, unit_points,
                                           corner.vdd)
    unit_capacitance = gateload.mean_capacitance(unit_found, effort.unit_pins(kit)[1], f"{UNIT_CELL} in the bench")
    c_in = {pin: gateload.mean_capacitance(found, pin, f"{cell} in the bench") for pin in inputs}
    ratios = {pin: c_in[pin] / unit_capacitance for pin in inputs}

    # held-out points and the line's points
    planned = {}
    for output_edge in gateload.EDGES:
        points = []
        for state in states:
            edge = input_edge(state, output_edge)
            for fanout, slew_fanout in HELD_OUT_POINTS:
                points.append(gateload.LoadPoint(state, edge, slews[edge][slew_fanout], fanout, ratios[state.pin]))
            for fanout in FANOUTS:
                points.append(gateload.LoadPoint(state, edge, slews[edge][fanout], fanout, ratios[state.pin]))
        # a line point that is also a held-out point is simulated once
        planned[output_edge] = (gateload.gateload_deck(kit, corner, cell, output_edge, header, cell_netlist,
                                                       gateload.distinct(points), "bench"), points)
    ran = dict(zip(gateload.EDGES, runner.run([planned[edge][0] for edge in gateload.EDGES])))

    # judge every entry
    measured = {}
    for output_edge in gateload.EDGES:
        _, points = planned[output_edge]
        once = gateload.distinct(points)
        delays = dict(zip(once, gateload.read_delays(kit, ran[output_edge], once, output, output_edge, corner.vdd)))
        measured[output_edge] = [(point, delays[point]) for point in points]
    entries = judge(cell, output, states, model.get("cells", {}).get(cell), model["tau"]["value"], bench_tau,
                    measured, str(model_path))

    figures = {}
    for name, check, values, limit in (
        ("unseen_worst", "le_unseen", {key: item["unseen_worst"] for key, item in entries.items()}, UNSEEN_LIMIT),
        ("document_unseen_worst", "le_unseen",
         {key: item["document_unseen_worst"] for key, item in entries.items()}, None),
        ("gp_worst", "le_gp", {key: item["gp"]["worst"] for key, item in entries.items()}, GP_LIMIT),
    ):
        # With every entry listed the figure is left out, and signoff's row for it fails for want of a value.
        try:
            key, value = worst(values, listed(text, check, cell, corner.name), check)
            figures[name] = {"value": value, "entry": key, "limit": limit}
        except NothingLeft as error:
            figures[name] = {"value": None, "entry": None, "limit": limit, "left_out": str(error)}
    record = {
        "cell": cell,
        "corner": corner.as_dict(),
        "model": {"path": str(model_path), "sha256": model_digest},
        "bench_tau_s": bench_tau,
        "s_fo": {edge: {str(fanout): value for fanout, value in by_fanout.items()} for edge, by_fanout in slews.items()},
        "c_in_f": c_in,
        "unit_capacitance_f": unit_capacitance,
        **figures,
        "listed": {check: sorted(listed(text, check, cell, corner.name)) for check in ("le_unseen", "le_gp")},
        "entries": entries,
        "runs": {result.deck.name: result.digest for result in list(first) + list(results.values()) + list(ran.values())},
    }
    target = Path(build) / "bench" / "le" / corner.name / f"{cell}.json"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(json.dumps(record, indent=1))
    return record
