import math
import re
from dataclasses import dataclass
from pathlib import Path

TIMESCALE = "`timescale 1ns/1fs"
NANOSECOND = 1e-9
DECIMALS = 6
EDGES = ("rise", "fall")
POLARITY = {"positive_unate": "+=>", "negative_unate": "-=>", "non_unate": "=>"}
NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
TOKEN = re.compile(r"\s*([A-Za-z_][A-Za-z0-9_]*|[!&|^()01])")
GENERATOR = "epsilon_sheet.verilog (ep write --specify)"
PATH_LINE = re.compile(r"(?:if \((?P<when>[^()]*)\) )?\((?P<related>\w+) (?:[+-])?=> (?P<pin>\w+)\) = "
                       r"\((?P<rise>\d+\.\d+), (?P<fall>\d+\.\d+)\);")
ENTRY_LINE = re.compile(r"// cell_rise and cell_fall of (?P<related>\w+) to (?P<pin>\w+)(?: when (?P<when>\S+))? "
                        r"at (?P<slew>\S+) ps and (?P<load>\S+) fF")


class VerilogError(Exception):
    pass


@dataclass(frozen=True)
class SpecifyPath:
    cell: str
    related_pin: str
    pin: str
    when: str | None
    rise_s: float
    fall_s: float
    slew_s: float
    load_f: float


def expression(text, pins, where):
    """A Liberty function or when written as a Verilog expression over the cell's pins."""
    if not isinstance(text, str) or not text.strip():
        raise VerilogError(f"{where}: expression {text!r} is missing or empty")
    parts, position, depth = [], 0, 0
    while position < len(text):
        if text[position:].strip() == "":
            break
        match = TOKEN.match(text, position)
        if match is None:
            raise VerilogError(f"{where}: {text!r} holds {text[position:].strip()[0]!r}, which the model does not write")
        token = match.group(1)
        if NAME.fullmatch(token) and token not in pins:
            raise VerilogError(f"{where}: {text!r} names {token!r}, which is not among {', '.join(pins)}")
        depth += {"(": 1, ")": -1}.get(token, 0)
        if depth < 0:
            raise VerilogError(f"{where}: {text!r} has unbalanced parentheses")
        parts.append({"0": "1'b0", "1": "1'b1"}.get(token, token))
        position = match.end()
    if depth != 0:
        raise VerilogError(f"{where}: {text!r} has unbalanced parentheses")
    if not parts:
        raise VerilogError(f"{where}: expression {text!r} is empty")
    return "".join(f" {part} " if part in "&|^" else part for part in parts)


def middle_index(axis, value, what, where):
    for index, entry in enumerate(axis):
        if math.isclose(entry, value, rel_tol=1e-9, abs_tol=0.0):
            return index
    raise VerilogError(f"{where}: the table holds no {what} at the kit's middle point {value:.6g}")


def specify_paths(cell, middle_slew, middle_load):
    """One path per arc and side state, at the table entry of the kit's middle slew and load."""
    name = cell["cell"]
    paths = []
    for arc in cell["arcs"]:
        where = f"{name} {arc['related_pin']}->{arc['pin']}" + (f" when {arc['when']}" if arc.get("when") else "")
        if arc.get("sense") not in POLARITY:
            raise VerilogError(f"{where}: sense {arc.get('sense')!r} is not a Liberty timing_sense")
        delays = {}
        for edge in EDGES:
            table = arc[edge]
            row = middle_index(table["slews_s"], middle_slew, "slew", f"{where} {edge}")
            column = middle_index(table["loads_f"], middle_load, "load", f"{where} {edge}")
            value = table["delay_s"][row][column]
            if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise VerilogError(f"{where} {edge}: delay {value!r} is not a positive number")
            delays[edge] = float(value)
        paths.append(SpecifyPath(name, arc["related_pin"], arc["pin"], arc.get("when"), delays["rise"],
                                 delays["fall"], middle_slew, middle_load))
    keys = [(path.related_pin, path.pin, path.when) for path in paths]
    if len(set(keys)) != len(keys):
        raise VerilogError(f"{name}: an arc is given twice")
    return paths


def nanoseconds(value):
    return f"{value / NANOSECOND:.{DECIMALS}f}"


def module_text(cell, middle_slew, middle_load):
    name = cell["cell"]
    if not isinstance(name, str) or not NAME.fullmatch(name):
        raise VerilogError(f"cell name {name!r} is not a Verilog identifier")
    inputs, outputs = list(cell["inputs"]), list(cell["outputs"])
    for pin in inputs + outputs:
        if not isinstance(pin, str) or not NAME.fullmatch(pin):
            raise VerilogError(f"{name}: pin {pin!r} is not a Verilog identifier")
    if len(set(inputs + outputs)) != len(inputs + outputs):
        raise VerilogError(f"{name}: a pin is listed twice")
    lines = [f"module {name} ({', '.join(inputs + outputs)});"]
    lines += [f"    input {pin};" for pin in inputs]
    lines += [f"    output {pin};" for pin in outputs]
    for pin in outputs:
        if pin not in cell["function"]:
            raise VerilogError(f"{name}: output {pin} has no function")
        lines.append(f"    assign {pin} = {expression(cell['function'][pin], inputs, f'{name} function {pin}')};")
    paths = specify_paths(cell, middle_slew, middle_load)
    if paths:
        lines.append("    specify")
        for path, arc in zip(paths, cell["arcs"]):
            condition = ""
            if path.when is not None:
                condition = f"if ({expression(path.when, inputs, f'{name} when {path.when}')}) "
            label = f" when {path.when}" if path.when else ""
            lines.append(f"        // cell_rise and cell_fall of {path.related_pin} to {path.pin}{label} "
                         f"at {path.slew_s * 1e12:.6g} ps and {path.load_f * 1e15:.6g} fF")
            lines.append(f"        {condition}({path.related_pin} {POLARITY[arc['sense']]} {path.pin}) = "
                         f"({nanoseconds(path.rise_s)}, {nanoseconds(path.fall_s)});")
        lines.append("    endspecify")
    lines.append("endmodule")
    return "\n".join(lines)


def render_models(corner_name, cells, grids):
    """The specify models of one corner, grids giving each cell's kit slews and loads."""
    if not cells:
        raise VerilogError(f"no cell to write at {corner_name}")
    blocks = [f"// Specify models of {corner_name}, generated by {GENERATOR} from the corner's char files.",
              "// Each delay is the Liberty table entry that its comment names, in ns.", TIMESCALE, ""]
    for cell in cells:
        slews, loads = grids[cell["cell"]]
        blocks += [module_text(cell, slews[len(slews) // 2], loads[len(loads) // 2]), ""]
    return "\n".join(blocks)


def write_models(target, corner_name, cells, grids):
    target = Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(render_models(corner_name, cells, grids))
    return target


def read_paths(text):
    """The specify paths of a models file with the entry each comment names, failing on a path without one."""
    paths, module, entry = [], None, None
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        match = re.fullmatch(r"module (\w+) \(.*\);", stripped)
        if match:
            module = match.group(1)
            continue
        match = ENTRY_LINE.fullmatch(stripped)
        if match:
            if entry is not None:
                raise VerilogError(f"line {number}: a second entry comment before its path")
            entry = match
            continue
        match = PATH_LINE.fullmatch(stripped)
        if match:
            if entry is None or module is None:
                raise VerilogError(f"line {number}: a specify path without the comment that names its entry")
            for key in ("related", "pin"):
                if match.group(key) != entry.group(key):
                    raise VerilogError(f"line {number}: the path's {key} pin is not the one its comment names")
            when, condition = entry.group("when"), match.group("when")
            if (when is None) != (condition is None) or (
                    when is not None and re.sub(r"\s+", "", condition) != re.sub(r"\s+", "", when)):
                raise VerilogError(f"line {number}: the path's condition is not the one its comment names")
            paths.append(SpecifyPath(module, match.group("related"), match.group("pin"), when,
                                     float(match.group("rise")) * NANOSECOND, float(match.group("fall")) * NANOSECOND,
                                     float(entry.group("slew")) * 1e-12, float(entry.group("load")) * 1e-15))
            entry = None
            continue
        if "=>" in stripped or stripped.startswith("// cell_rise"):
            raise VerilogError(f"line {number} is not understood: {stripped!r}")
    if entry is not None:
        raise VerilogError("the last entry comment has no path")
    if not paths:
        raise VerilogError("the models file holds no specify path")
    return paths
