import ast
import json
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy

from . import cells, decks, manifest, measure, raw
from .effort import EffortError, polarity, spice_number
from .kit import device_lines, subcircuit_in
from .kitfiles import build_header, build_netlist
from .runner import RAW_NAME, Deck, Runner
from .signoff_environment import bench_corner, environment

CELL = "sky130_fd_sc_hd__inv_16"
SPLITS = (1, 4, 16, 64)
BRANCHES = (1, 2, 4)
SIDES = ("n", "p")
RAILS = {"n": ("VGND", "VNB"), "p": ("VPWR", "VPB")}
FANOUT = 4
SHORTED = "shorted"

START = 20e-12
SECOND_EDGE = 1e-9
STOP = 2e-9
# Delta t at I = 4 is near 1 ps, and halving this step moved it by less than 0.01 ps
STEP = 0.5e-12
SETTLED = 0.02

SHEET_PARAMETER = "sw_rp1"
POLY_RESISTOR = "sky130_fd_pr__res_generic_po"
# The kit's poly resistor gives its R element tc1 and tc2 without a tnom, so they act about
# ngspice's nominal temperature of 27 C.
NOMINAL_TEMPERATURE = 27.0

LIMIT_FACTOR = 1.0 / 6.0
ELMORE_LIMIT_FACTOR = 1.0 / 3.0
DOCUMENT_WORST_PCT = 27.0


class GateRcError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    side: str
    model: str
    fingers: int
    finger_width_um: float
    length_um: float
    sizes: str

    @property
    def width_um(self):
        return self.fingers * self.finger_width_um

    def as_dict(self):
        return {"model": self.model, "fingers": self.fingers, "finger_width_um": self.finger_width_um,
                "width_um": self.width_um, "length_um": self.length_um}


@dataclass(frozen=True)
class PolySheet:
    nominal: float
    tc1: float
    tc2: float
    files: tuple

    def at(self, temp):
        """Ohms per square at a temperature in C."""
        delta = temp - NOMINAL_TEMPERATURE
        return self.nominal * (1.0 + self.tc1 * delta + self.tc2 * delta * delta)

    def as_dict(self, temp):
        return {"parameter": SHEET_PARAMETER, "nominal_ohm_per_square": self.nominal, "tc1": self.tc1,
                "tc2": self.tc2, "nominal_temp_c": NOMINAL_TEMPERATURE, "ohm_per_square": self.at(temp),
                "files": list(self.files)}


# merged devices

def merged_devices(cell, ports, text):
    """The cell's fingers merged into one N and one P device of the summed widths."""
    try:
        inputs, output = cells.pin_directions(ports, text)
    except cells.LogicError as error:
        raise GateRcError(f"{cell}: {error}") from error
    if len(inputs) != 1:
        raise GateRcError(f"{cell} has the inputs {inputs}, so it is not an inverter")
    pin = inputs[0]
    fingers = {}
    for name, terminals, model, parameters in device_lines(text):
        try:
            side = polarity(model)
        except EffortError as error:
            raise GateRcError(f"{cell} device {name}: {error}") from error
        rail, bulk = RAILS[side]
        if len(terminals) != 4:
            raise GateRcError(f"{cell} device {name} has {len(terminals)} terminals, not 4")
        drain, gate, source, body = terminals
        if gate != pin or {drain, source} != {output, rail} or body != bulk:
            raise GateRcError(f"{cell} device {name} joins {' '.join(terminals)}, which is not an {side} finger "
                              f"from {pin} to {output}")
        if set(parameters) != {"w", "l"}:
            raise GateRcError(f"{cell} device {name} has the parameters {sorted(parameters)}, and only w and l "
                              f"can be merged")
        fingers.setdefault(side, []).append((model, parameters["w"], parameters["l"]))
    devices = {}
    for side in SIDES:
        found = fingers.get(side)
        if not found:
            raise GateRcError(f"{cell} has no {side}fet")
        if len(set(found)) > 1:
            raise GateRcError(f"the {side} fingers of {cell} differ: {sorted(set(found))}")
        model, width, length = found[0]
        devices[side] = Device(side, model, len(found), spice_number(width), spice_number(length),
                               f"w={width} l={length}")
    return devices


def netlist_devices(netlist, cell):
    try:
        ports, text = subcircuit_in(netlist, cell)
    except OSError as error:
        raise GateRcError(f"netlist {netlist} cannot be read: {error}") from error
    except Exception as error:
        raise GateRcError(str(error)) from error
    return merged_devices(cell, ports, text)


# poly sheet resistance

INCLUDE = re.compile(r"^\.inc(?:lude)?\s+[\"']?([^\"'\s]+)[\"']?\s*$", re.IGNORECASE)
ASSIGNMENT = re.compile(r"([A-Za-z_][\w.]*)\s*=(?!=)")


def statements(path):
    """The logical lines of a SPICE file, with continuations joined and comments dropped."""
    joined = []
    for line in Path(path).read_text(errors="replace").splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        stripped = stripped.split(" $ ", 1)[0]
        if stripped.startswith("+") and joined:
            joined[-1] += " " + stripped[1:].strip()
        else:
            joined.append(stripped)
    return joined


def assignments(text):
    """name = value pairs of a .param statement, each value running up to the next name."""
    found = list(ASSIGNMENT.finditer(text))
    pairs = []
    for index, match in enumerate(found):
        end = found[index + 1].start() if index + 1 < len(found) else len(text)
        pairs.append((match.group(1).lower(), text[match.end():end].strip()))
    return pairs


def model_files(header):
    """The header and every file that it includes, in order, each once."""
    order, seen = [], set()

    def visit(path):
        path = Path(path).resolve()
        if path in seen:
            return
        if not path.is_file():
            raise GateRcError(f"model file {path} is missing")
        seen.add(path)
        order.append(path)
        for line in statements(path):
            match = INCLUDE.match(line)
            if match:
                included = Path(match.group(1))
                visit(included if included.is_absolute() else path.parent / included)

    visit(header)
    return order


def read_models(header):
    """Top-level .param values and the body of every subcircuit, over the header's files."""
    parameters, subcircuits = {}, {}
    for path in model_files(header):
        inside = None
        for line in statements(path):
            lowered = line.lower()
            if lowered.startswith(".subckt"):
                inside = line.split()[1].lower()
                subcircuits[inside] = {"file": str(path), "lines": []}
            elif lowered.startswith(".ends"):
                inside = None
            elif inside:
                subcircuits[inside]["lines"].append(line)
            elif lowered.startswith(".param"):
                for name, value in assignments(line[len(".param"):]):
                    parameters.setdefault(name, []).append((value, str(path)))
    return parameters, subcircuits


def _nominal_draw(mean, *_):
    return mean


# The nominal of a random draw is its mean. The kit multiplies every draw by a Monte Carlo switch
# that the corner sections set to 0, so the mean is also what ngspice uses.
FUNCTIONS = {"gauss": _nominal_draw, "agauss": _nominal_draw}
OPERATORS = {ast.Add: lambda a, b: a + b, ast.Sub: lambda a, b: a - b, ast.Mult: lambda a, b: a * b,
             ast.Div: lambda a, b: a / b, ast.Pow: lambda a, b: a ** b}


def evaluate(text, parameters, local=None, where="", seen=()):
    """A .param expression over numbers, names, + - * / ** and the kit's random draws."""
    local = local or {}
    expression = text.strip().strip("'\"").replace("{", "(").replace("}", ")")
    try:
        tree = ast.parse(expression, mode="eval")
    except SyntaxError as error:
        raise GateRcError(f"{where}: cannot read {text!r}: {error.msg}") from error

    def value_of(name):
        name = name.lower()
        if name in seen:
            raise GateRcError(f"{where}: {name} is defined through itself")
        if name in local:
            return evaluate(local[name], parameters, None, where, (*seen, name))
        found = parameters.get(name)
        if not found:
            raise GateRcError(f"{where}: no .param gives {name}")
        values = {evaluate(value, parameters, None, f"{where}, {name} in {path}", (*seen, name))
                  for value, path in found}
        if len(values) > 1:
            raise GateRcError(f"{where}: {name} is given {len(found)} different values, "
                              f"in {', '.join(sorted({path for _, path in found}))}")
        return values.pop()

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            return value_of(node.id)
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            operand = walk(node.operand)
            return -operand if isinstance(node.op, ast.USub) else operand
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if (isinstance(node, ast.Call) and isinstance(node.func, ast.Name)
                and node.func.id.lower() in FUNCTIONS and not node.keywords):
            return FUNCTIONS[node.func.id.lower()](*[walk(argument) for argument in node.args])
        raise GateRcError(f"{where}: cannot evaluate {ast.unparse(node)!r} in {text!r}")

    return walk(tree)


def poly_sheet(header):
    """sw_rp1 and the temperature coefficients of the kit's poly resistor, from the header's model files."""
    parameters, subcircuits = read_models(header)
    resistor = subcircuits.get(POLY_RESISTOR)
    if resistor is None:
        raise GateRcError(f"the model files of {header} define no {POLY_RESISTOR}")
    local = {}
    for line in resistor["lines"]:
        if line.lower().startswith(".param"):
            local.update(assignments(line[len(".param"):]))
    where = f"{POLY_RESISTOR} in {resistor['file']}"
    if SHEET_PARAMETER not in local.get("r_tot", "").lower():
        raise GateRcError(f"{where} does not take its resistance from {SHEET_PARAMETER}")
    for name in ("tc1", "tc2"):
        if name not in local:
            raise GateRcError(f"{where} gives no {name}")
    sheet = evaluate(SHEET_PARAMETER, parameters, None, f"{SHEET_PARAMETER} of {header}")
    if not sheet > 0:
        raise GateRcError(f"{SHEET_PARAMETER} of {header} is {sheet}, not a resistance")
    files = sorted({path for value, path in parameters[SHEET_PARAMETER]} | {resistor["file"]})
    return PolySheet(sheet, evaluate("tc1", parameters, local, where), evaluate("tc2", parameters, local, where),
                     tuple(files))


# the document's sums

def document_factor(splits):
    """Equation (4) in units of R C: the mean over the N nodes of the upstream sum k(k + 1)/2, over N^3."""
    _check_count(splits, "N")
    return sum(k * (k + 1) / 2 for k in range(1, splits + 1)) / splits ** 3


def elmore_factor(splits):
    """The mean Elmore delay of the N nodes in units of R C, with the capacitance downstream of each node too."""
    _check_count(splits, "N")
    return sum(k * (k + 1) / 2 + k * (splits - k) for k in range(1, splits + 1)) / splits ** 3


def edge_share(c_n, c_p, edge):
    """Cgp/(Cgp + Cgn) for an output rise and Cgn/(Cgp + Cgn) for a fall."""
    if edge == "rise":
        return c_p / (c_n + c_p)
    if edge == "fall":
        return c_n / (c_n + c_p)
    raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")


def closed_form(r_n, r_p, c_n, c_p, branches, edge, factor=LIMIT_FACTOR):
    """Equations (12) and (13): ln2 (Rgp + Rgn)(Cgp + Cgn) factor / I^2, times the edge's share."""
    for name, value in (("Rgn", r_n), ("Rgp", r_p), ("Cgn", c_n), ("Cgp", c_p), ("factor", factor)):
        if not (math.isfinite(value) and value > 0):
            raise GateRcError(f"{name} is {value!r}, not a positive number")
    _check_count(branches, "I")
    return math.log(2) * (r_n + r_p) * (c_n + c_p) * factor / branches ** 2 * edge_share(c_n, c_p, edge)


def _check_count(value, name):
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise GateRcError(f"{name} must be a whole number of at least 1, not {value!r}")


# ladders

def gate_resistance(sheet, device):
    return sheet * device.width_um / device.length_um


def link_resistance(sheet, device, splits, branches):
    """One poly link of one branch, Rsh (W/(N I))/L."""
    return sheet * (device.width_um / (splits * branches)) / device.length_um


def slice_multiplier(device, splits, branches):
    """m of one slice of one branch, W_slice/W_finger."""
    return device.width_um / (splits * branches) / device.finger_width_um


def ladder_label(splits):
    return SHORTED if splits is None else f"n{splits}"


def ladder_name(splits, branches):
    if splits is None:
        return f"the shorted ladder in the run at I = {branches}"
    return f"the ladder at N = {splits}, I = {branches}"


def _number(value):
    return f"{value:.12g}"


def ladder_lines(devices, splits):
    """One ladder with its own supply and FO4 load, or the shorted ladder for splits None.

    The I branches are alike and driven from the same input, so they switch together and the deck draws them
    as one: each slice carries I times the m of a branch's slice, and each link carries 1/I of a branch's link,
    which the deck's parameters set for each I. With the links shorted, every slice shares the input node, so
    the slices of all N and I add up to the merged device.
    """
    label = ladder_label(splits)
    lines = [f"vpwr_{label} pwr_{label} 0 {{vdd}}"]
    for side in SIDES:
        device = devices[side]
        rail = "0" if side == "n" else f"pwr_{label}"
        head = f"g{side}_{label}"
        lines.append(f"vsense_{side}_{label} in {head} 0")
        if splits is None:
            lines.append(f"x{side}_{label} out_{label} {head} {rail} {rail} {device.model} {device.sizes} "
                         f"m={_number(device.fingers)}")
            continue
        previous = head
        for index in range(1, splits + 1):
            node = f"{head}_{index}"
            lines.append(f"r{side}_{label}_{index} {previous} {node} {{r{side}_{label}}}")
            lines.append(f"x{side}_{label}_{index} out_{label} {node} {rail} {rail} {device.model} {device.sizes} "
                         f"m={_number(device.fingers / splits)}")
            previous = node
    # four gates of the merged inverter
    for side in SIDES:
        device = devices[side]
        rail = "0" if side == "n" else "vload"
        lines.append(f"xload_{side}_{label} load_{label} out_{label} {rail} {rail} {device.model} {device.sizes} "
                     f"m={_number(FANOUT * device.fingers)}")
    return lines


def link_values(devices, sheet, splits, branches):
    """The deck's link parameters for one branch count: a branch's link over I, for each N."""
    values = {}
    for count in splits:
        for side in SIDES:
            values[f"r{side}_{ladder_label(count)}"] = link_resistance(sheet, devices[side], count, branches) / branches
    return values


def saved_vectors(splits):
    labels = [ladder_label(count) for count in splits] + [SHORTED]
    return " ".join(["v(in)"] + [f"v(out_{label}) i(vpwr_{label}) i(vsense_n_{label}) i(vsense_p_{label})"
                                 for label in labels])


def check_counts(splits, branches):
    for value in (*splits, *branches):
        _check_count(value, "N and I")
    if list(splits) != sorted(set(splits)) or list(branches) != sorted(set(branches)):
        raise GateRcError(f"N {list(splits)} and I {list(branches)} must each rise without repeats")
    if 1 not in branches:
        raise GateRcError(f"the branch counts {list(branches)} lack I = 1, against which the branching is judged")


def ladder_deck(cell, corner, header, netlist, devices, sheet, splits, branches, slew, conventions):
    """One session that steps the link values through every I, with all the ladders side by side."""
    check_counts(splits, branches)
    ohms = sheet.at(corner.temp)
    rise_ramp = decks.ramp(slew, conventions, "rise")
    fall_ramp = decks.ramp(slew, conventions, "fall")
    if START + rise_ramp >= SECOND_EDGE or SECOND_EDGE + fall_ramp >= STOP:
        raise GateRcError(f"a ramp of {rise_ramp:.3g} s or {fall_ramp:.3g} s does not fit the deck's windows")
    ladders = [line for count in [*splits, None] for line in ladder_lines(devices, count)]
    saved = saved_vectors(splits)
    steps = []
    for count in branches:
        steps += [f"alterparam {name}={_number(value)}"
                  for name, value in link_values(devices, ohms, splits, count).items()]
        steps += ["reset", f"tran {decks.number(STEP)} {decks.number(STOP)} 0 {decks.number(STEP)}",
                  f"write {RAW_NAME} {saved}", "destroy all"]
    first = link_values(devices, ohms, splits, branches[0])
    text = decks.template("gate_rc").substitute(
        cell=cell, corner=corner.name, header=str(header), temp=decks.number(corner.temp), options=decks.OPTIONS,
        step_control=decks.STEP_CONTROL, vdd=decks.number(corner.vdd),
        links=" ".join(f"{name}={_number(value)}" for name, value in first.items()),
        start=decks.number(START), rise_end=decks.number(START + rise_ramp), second=decks.number(SECOND_EDGE),
        fall_end=decks.number(SECOND_EDGE + fall_ramp), ladders="\n".join(ladders), saved=saved,
        steps="\n".join(steps),
    )
    return Deck(f"{cell}/{corner.name}/ladder", text, [header, netlist], len(branches))


# measurement

def measure_ladder(plot, label, vdd, conventions, where):
    """Delay, gate charge and supply energy of one ladder for each output edge."""
    time = numpy.asarray(plot["time"], dtype=float)
    vin, vout = plot["v(in)"], plot[f"v(out_{label})"]
    supply = plot[f"i(vpwr_{label})"]
    split = int(numpy.searchsorted(time, SECOND_EDGE))
    if not 2 <= split <= time.size - 2:
        raise GateRcError(f"{where}: the run stops at {time[-1]:.3g} s, before its second edge at {SECOND_EDGE} s")
    found = {}
    for out_edge, window, (begin, end) in (("fall", slice(0, split), (time[0], SECOND_EDGE)),
                                           ("rise", slice(split, None), (SECOND_EDGE, time[-1]))):
        in_edge = "rise" if out_edge == "fall" else "fall"
        label_edge = f"{where}, output {out_edge}"
        delay = measure.kit_delay(time[window], vin[window], vout[window], vdd, in_edge, out_edge, conventions,
                                  label_edge)
        measure.settled(vout[window], vdd if out_edge == "rise" else 0.0, vdd, f"{label_edge} at the window's end",
                        SETTLED)
        charges = {side: measure.integral(time, plot[f"i(vsense_{side}_{label})"], begin, end, f"{label_edge} gate")
                   for side in SIDES}
        # the input charges both gates as it rises and discharges them as it falls
        sign = 1.0 if in_edge == "rise" else -1.0
        capacitance = {side: sign * charge / vdd for side, charge in charges.items()}
        for side, value in capacitance.items():
            if not value > 0:
                raise GateRcError(f"{label_edge}: the {side} gate takes {charges[side]:.4g} C as the input "
                                  f"{in_edge}s, so its charge over the swing is not positive")
        found[out_edge] = {
            "delay_s": delay,
            "gate_capacitance_f": capacitance,
            "energy_j": measure.supply_energy(time, [supply], vdd, begin, end, f"{label_edge} supply"),
        }
    return found


def read_ladders(result, splits, branches, vdd, conventions):
    """Measurements keyed by (N, I), with N None for the shorted ladder of each run."""
    where = f"{result.deck.name} ({result.digest[:12]})"
    try:
        plots = raw.read(result.raw)
    except (OSError, raw.RawError) as error:
        raise GateRcError(f"{where}: the raw file of the ladders cannot be read: {error}") from error
    if len(plots) != len(branches):
        raise GateRcError(f"{where}: raw file {result.raw} holds {len(plots)} runs for I = {list(branches)}")
    found = {}
    for count, plot in zip(branches, plots):
        for splits_here in [*splits, None]:
            name = ladder_name(splits_here, count)
            try:
                found[(splits_here, count)] = measure_ladder(plot, ladder_label(splits_here), vdd, conventions,
                                                             f"{where}, {name}")
            except (measure.MeasureError, raw.RawError) as error:
                raise GateRcError(f"{where}, {name}: {error}") from error
    return found


def worst(values, what):
    """The largest value and its key."""
    if not values:
        raise GateRcError(f"no {what} figures to take the worst of")
    strange = sorted(str(key) for key, value in values.items() if not math.isfinite(value))
    if strange:
        raise GateRcError(f"the {what} figures of {strange} are not numbers")
    key = max(values, key=lambda item: values[item])
    return key, values[key]


def closed_form_errors(ladders, splits):
    """|closed form - Delta t| / Delta t in % at the largest N, by (I, edge)."""
    return {(entry["branches"], edge): abs(entry["closed_form_s"][edge] - entry["dt_s"][edge])
            / entry["dt_s"][edge] * 100.0
            for entry in ladders if entry["splits"] == splits for edge in measure.EDGES}


def branch_errors(ladders, splits):
    """Delta t(I)/Delta t(1) against the closed form's ratio, in % of that ratio, at the largest N, by (I, edge)."""
    at = {entry["branches"]: entry for entry in ladders if entry["splits"] == splits}
    if 1 not in at:
        raise GateRcError(f"no ladder at N = {splits}, I = 1 to judge the branching against")
    errors = {}
    for count, entry in at.items():
        if count == 1:
            continue
        for edge in measure.EDGES:
            ratio = entry["dt_s"][edge] / at[1]["dt_s"][edge]
            expected = entry["closed_form_s"][edge] / at[1]["closed_form_s"][edge]
            errors[(count, edge)] = abs(ratio - expected) / expected * 100.0
    return errors


def ladder_entries(measured, devices, ohms, capacitance, splits, branches):
    r_n, r_p = (gate_resistance(ohms, devices[side]) for side in SIDES)
    c_n, c_p = capacitance["n"], capacitance["p"]
    entries = []
    for count in branches:
        reference = measured[(None, count)]
        for split in splits:
            here = measured[(split, count)]
            dt = {edge: here[edge]["delay_s"] - reference[edge]["delay_s"] for edge in measure.EDGES}
            for edge, value in dt.items():
                if not value > 0:
                    raise GateRcError(f"{ladder_name(split, count)}: output {edge} is {value * 1e12:.3f} ps behind "
                                      f"the shorted ladder, so its links add no delay")
            entries.append({
                "splits": split,
                "branches": count,
                "link_ohm": {side: link_resistance(ohms, devices[side], split, count) for side in SIDES},
                "slice_m": {side: slice_multiplier(devices[side], split, count) for side in SIDES},
                "delay_s": {edge: here[edge]["delay_s"] for edge in measure.EDGES},
                "dt_s": dt,
                "closed_form_s": {edge: closed_form(r_n, r_p, c_n, c_p, count, edge) for edge in measure.EDGES},
                "document_sum_s": {edge: closed_form(r_n, r_p, c_n, c_p, count, edge, document_factor(split))
                                   for edge in measure.EDGES},
                "elmore_s": {edge: closed_form(r_n, r_p, c_n, c_p, count, edge, elmore_factor(split))
                             for edge in measure.EDGES},
                "energy_j": {edge: here[edge]["energy_j"] for edge in measure.EDGES},
                "shorted_energy_j": {edge: reference[edge]["energy_j"] for edge in measure.EDGES},
            })
    return entries


def run_entry(result):
    """The run that made a record, named by content alone, since a committed page cannot hold its own commit."""
    return {"deck": result.deck.name, "digest": result.digest}


def built_record(build, corner_name):
    """Path and sha256 of the build's gate_rc/CORNER.json that a bench runs beside."""
    relative = Path("gate_rc") / f"{corner_name}.json"
    path = Path(build) / relative
    if not path.is_file():
        raise GateRcError(f"{path} is missing: run ep gate-rc before the bench, whose record ties the sheet's "
                          f"ladder figures to it")
    return {"path": str(relative), "sha256": manifest.file_digest(path)}


def corner_record(cell, corner, devices, sheet, result, splits, branches, slew, conventions):
    measured = read_ladders(result, splits, branches, corner.vdd, conventions)
    ohms = sheet.at(corner.temp)
    shorted = [measured[(None, count)][edge]["gate_capacitance_f"] for count in branches for edge in measure.EDGES]
    capacitance = {side: float(numpy.mean([item[side] for item in shorted])) for side in SIDES}
    ladders = ladder_entries(measured, devices, ohms, capacitance, splits, branches)
    largest = splits[-1]
    (count, edge), value = worst(closed_form_errors(ladders, largest), "closed-form")
    figures = {"closed_form_worst_pct": {"value": value, "splits": largest, "branches": count, "edge": edge}}
    branching = branch_errors(ladders, largest)
    if branching:
        (count, edge), value = worst(branching, "branch-scaling")
        figures["branch_scaling_worst_pct"] = {"value": value, "splits": largest, "branches": count, "edge": edge}
    else:
        figures["branch_scaling_worst_pct"] = {"value": None, "left_out": "no I other than 1 was run"}
    convergence = {}
    if len(splits) > 1:
        by_key = {(entry["splits"], entry["branches"]): entry for entry in ladders}
        convergence = {f"I={count}": {edge: by_key[(largest, count)]["dt_s"][edge] / by_key[(splits[-2], count)]["dt_s"][edge]
                                      for edge in measure.EDGES} for count in branches}
    record = {
        "cell": cell,
        "corner": corner.as_dict(),
        "run": run_entry(result),
        "devices": {side: devices[side].as_dict() for side in SIDES},
        "poly": sheet.as_dict(corner.temp),
        "gate_resistance_ohm": {side: gate_resistance(ohms, devices[side]) for side in SIDES},
        "gate_capacitance_f": capacitance,
        "gate_capacitance_by_edge_f": {f"I={count}/{edge}": measured[(None, count)][edge]["gate_capacitance_f"]
                                       for count in branches for edge in measure.EDGES},
        "input_slew_s": slew,
        "load": f"{FANOUT} gates of the merged {cell}",
        "splits": list(splits),
        "branches": list(branches),
        "shorted": {f"I={count}": {edge: {"delay_s": measured[(None, count)][edge]["delay_s"],
                                          "energy_j": measured[(None, count)][edge]["energy_j"]}
                                   for edge in measure.EDGES} for count in branches},
        "ladders": ladders,
        "convergence": {"of": f"Delta t at N = {largest} over N = {splits[-2]}" if len(splits) > 1 else None,
                        **convergence},
        "figures": figures,
    }
    return record


def fastest_slew(kit, cell):
    slews, _ = kit.index_grid(cell)
    return min(slews)


def write_record(build, folder, corner, record):
    target = Path(build) / folder / f"{corner.name}.json"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(json.dumps(record, indent=1))
    return target


# runs

def session(kit, cell, corner, header, netlist, splits, branches):
    """The ladder deck of one corner, with the devices, sheet and slew that it was built from."""
    devices = netlist_devices(netlist, cell)
    sheet = poly_sheet(header)
    slew = fastest_slew(kit, cell)
    deck = ladder_deck(cell, corner, header, netlist, devices, sheet, splits, branches, slew, kit.conventions())
    return deck, devices, sheet, slew


def corner_deck(kit, cell, corner, build, splits, branches):
    header = build_header(kit, build, corner.process)
    netlist = build_netlist(kit, build, cell)
    return session(kit, cell, corner, header, netlist, splits, branches)


def build_records(kit, cell, corners, build, runner, splits, branches):
    """gate_rc/CORNER.json of every corner, from one session each, and the report over them."""
    planned = [corner_deck(kit, cell, corner, build, splits, branches) for corner in corners]
    results = runner.run([deck for deck, _, _, _ in planned])
    records = []
    for corner, (deck, devices, sheet, slew), result in zip(corners, planned, results):
        record = corner_record(cell, corner, devices, sheet, result, splits, branches, slew, kit.conventions())
        target = write_record(build, "gate_rc", corner, record)
        manifest.record(build, target)
        records.append(record)
    report = Path(build) / "gate_rc" / "report.md"
    report.write_text(report_text(records))
    manifest.record(build, report)
    return records, report


def run_bench(kit, cell, build, configuration, splits, branches, jobs=None):
    """The ladders on signoff's header and netlist, written to bench/gate_rc/CORNER.json."""
    values = environment()
    corner = bench_corner(values, configuration)
    header, netlist = Path(values["SIGNOFF_HEADER"]), Path(values["SIGNOFF_NETLIST"])
    if not header.is_file() or not netlist.is_file():
        raise GateRcError(f"signoff's header {header} or netlist {netlist} is missing")
    beside = built_record(build, corner.name)
    deck, devices, sheet, slew = session(kit, cell, corner, header, netlist, splits, branches)
    folder = Path(values["SIGNOFF_DIR"]).resolve()
    runner = Runner(folder / "ep", jobs, root=folder)
    (result,) = runner.run([deck])
    record = corner_record(cell, corner, devices, sheet, result, splits, branches, slew, kit.conventions())
    record["sources"] = manifest.source_digest()
    record["gate_rc_file"] = beside
    write_record(Path(build) / "bench", "gate_rc", corner, record)
    return record


# report

def _ps(value):
    return f"{value * 1e12:.2f}"


def report_text(records):
    lines = [
        "# Gate resistance of the merged inv_16",
        "",
        "Generated by `ep gate-rc` from gate_rc/CORNER.json. Each ladder is the one of Figure 1 of *Modeling of "
        "Polysilicide Gate Resistance Effect on Inverter Delay and Power Consumption Using Distributed RC Method "
        "and Branching Technique* (section 2), with I branches of N slices. Delta t is the ladder's delay less "
        "that of the shorted ladder, at the fastest grid slew and a load of four merged inverters.",
        "",
        "The closed form is equations (12) and (13) of section 4, with the RC/6 limit of equation (5). The "
        "document's sum is equation (4) at the ladder's own N, which counts only the capacitance upstream of each "
        "node. The Elmore form counts the capacitance downstream as well and tends to RC/3. The document's own "
        f"worst deviation of {DOCUMENT_WORST_PCT:g}% (sections 3.2 and 6) is compared here and gates nothing.",
    ]
    for record in records:
        corner = record["corner"]
        run = record["run"]
        figures = record["figures"]
        lines += ["", f"## {corner['name']}", ""]
        lines.append(f"All figures of this section come from run {run['digest'][:12]} (deck {run['deck']}).")
        if corner.get("extrapolated"):
            lines.append(f"Every figure here is extrapolated: {corner['extrapolated']}.")
        poly = record["poly"]
        lines += ["", f"The poly sheet is {poly['ohm_per_square']:.2f} ohm per square ({poly['parameter']} "
                      f"{poly['nominal_ohm_per_square']:g} with tc1 {poly['tc1']:g} and tc2 {poly['tc2']:g} about "
                      f"{poly['nominal_temp_c']:g} C). The input slew is {_ps(record['input_slew_s'])} ps.", "",
                  "| device | fingers | W (um) | L (um) | R_g (ohm) | C_g (fF) |", "|---|---|---|---|---|---|"]
        for side in SIDES:
            device = record["devices"][side]
            lines.append(f"| {side.upper()} {device['model']} | {device['fingers']} | {device['width_um']:.3g} | "
                         f"{device['length_um']:.3g} | {record['gate_resistance_ohm'][side]:.0f} | "
                         f"{record['gate_capacitance_f'][side] * 1e15:.2f} |")
        lines += ["", "| N | I | edge | Delta t (ps) | closed form (ps) | document's sum (ps) | Elmore (ps) | "
                      "closed form against Delta t |", "|---|---|---|---|---|---|---|---|"]
        for entry in record["ladders"]:
            for edge in measure.EDGES:
                dt, form = entry["dt_s"][edge], entry["closed_form_s"][edge]
                lines.append(f"| {entry['splits']} | {entry['branches']} | {edge} | {_ps(dt)} | {_ps(form)} | "
                             f"{_ps(entry['document_sum_s'][edge])} | {_ps(entry['elmore_s'][edge])} | "
                             f"{(form - dt) / dt * 100:+.1f}% |")
        closed = figures["closed_form_worst_pct"]
        beyond = "beyond" if closed["value"] > DOCUMENT_WORST_PCT else "within"
        lines += ["", f"The closed form misses Delta t by at most {closed['value']:.1f}% at N = {closed['splits']} "
                      f"(I = {closed['branches']}, output {closed['edge']}), {beyond} the document's "
                      f"{DOCUMENT_WORST_PCT:g}%."]
        branching = figures["branch_scaling_worst_pct"]
        if branching["value"] is not None:
            lines.append(f"The ratio Delta t(I)/Delta t(1) misses the closed form's 1/I^2 by at most "
                         f"{branching['value']:.1f}% (I = {branching['branches']}, output {branching['edge']}).")
        convergence = record["convergence"]
        if convergence.get("of"):
            lines.append(f"{convergence['of']}: " + ", ".join(
                f"{key} rise {value['rise']:.3f} fall {value['fall']:.3f}"
                for key, value in convergence.items() if key != "of") + ".")
        lines += ["", "| N | I | supply energy per cycle (fJ) | against the shorted ladder |", "|---|---|---|---|"]
        for entry in record["ladders"]:
            energy = sum(entry["energy_j"].values())
            shorted = sum(entry["shorted_energy_j"].values())
            lines.append(f"| {entry['splits']} | {entry['branches']} | {energy * 1e15:.1f} | "
                         f"{energy / shorted:.4f} |")
    return "\n".join(lines) + "\n"
