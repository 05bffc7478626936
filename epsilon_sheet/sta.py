import math
import numbers
import pathlib
import re
import shutil
import subprocess
from dataclasses import dataclass

from epsilon_sheet.manifest import ROOT

SCRIPT = ROOT / "sta" / "paths.tcl"
COMMAND = ("sta", "-no_splash", "-exit", str(SCRIPT))
VECTORS = "vectors.txt"
LINKED = {"LIBERTY": "library.lib", "NETLIST": "netlist.v", "SDC": "constraints.sdc", "SDF": "delays.sdf"}
EDGES = {"^": "rise", "v": "fall"}
PREFIXES = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
OTHER_UNITS = ("resistance", "voltage", "current", "power", "distance")

TOKEN = re.compile(r"[A-Za-z0-9_.\[\]-]+")
NUMBER = r"-?\d+(?:\.\d+)?"
UNIT_LINE = re.compile(r" (\w+) (\S+)")
TIME_UNIT = re.compile(r"1([munpf]?)s")
CAPACITANCE_UNIT = re.compile(r"1([munpf]?)F")
BLACK_BOX = re.compile(r"Warning 198: .+ line \d+, module (\S+) not found\. Creating black box for (\S+)\.")
VECTOR_LINE = re.compile(r"vector (\S+)")
CLOSING_LINE = re.compile(r"vectors reported (\d+)")
RULE = re.compile(r"-{20,}")
START = re.compile(r"Startpoint: (\S+) \(input port\)")
END = re.compile(r"Endpoint: (\S+) \(output port\)")
EXTERNAL = re.compile(rf"\s*({NUMBER})\s+({NUMBER}) ([\^v]) input external delay")
POINT = re.compile(rf"\s*((?:{NUMBER}\s+){{3,4}})([\^v]) (\S+) \(([^()\s]+)\)")
ARRIVAL = re.compile(rf"\s*({NUMBER})\s+data arrival time")
HEADER = ["Cap", "Slew", "Delay", "Time", "Description"]


class StaError(Exception):
    pass


@dataclass(frozen=True)
class Point:
    pin: str
    edge: str
    time_s: float
    slew_s: float
    capacitance_f: float | None


@dataclass(frozen=True)
class Path:
    delay_s: float
    points: tuple


def vector_lines(vectors) -> str:
    """The VECTORS file that sta/paths.tcl reads, one vector a line."""
    vectors = list(vectors)
    if not vectors:
        raise StaError("no vector to time")
    lines = []
    names = set()
    for vector in vectors:
        name = vector.name
        for label, value in (("name", name), ("input", vector.input), ("output", vector.output)):
            if not isinstance(value, str) or not TOKEN.fullmatch(value):
                raise StaError(f"vector {name!r}: {label} {value!r} cannot be written on a vector line")
        if name in names:
            raise StaError(f"vector {name} is given twice")
        names.add(name)
        for label, edge in (("edge", vector.edge), ("output edge", vector.output_edge)):
            if edge not in EDGES.values():
                raise StaError(f"vector {name}: {label} {edge!r} is neither rise nor fall")
        fields = [name, vector.input, vector.edge, vector.output, vector.output_edge]
        held = set()
        for entry in vector.held:
            try:
                bit, value = entry
            except (TypeError, ValueError):
                raise StaError(f"vector {name}: held entry {entry!r} is not a bit and a value") from None
            if not isinstance(bit, str) or not TOKEN.fullmatch(bit):
                raise StaError(f"vector {name}: held bit {bit!r} cannot be written on a vector line")
            if bit == vector.input or bit in held:
                raise StaError(f"vector {name} holds {bit} twice or holds its own input")
            held.add(bit)
            if isinstance(value, bool) or not isinstance(value, numbers.Integral) or value not in (0, 1):
                raise StaError(f"vector {name} holds {bit} at {value!r}, not 0 or 1")
            fields += [bit, str(int(value))]
        lines.append(" ".join(fields))
    return "\n".join(lines) + "\n"


def _scale(value, pattern, quantity, number):
    match = pattern.fullmatch(value)
    if match is None:
        raise StaError(f"line {number}: {quantity} unit {value} cannot be converted")
    return PREFIXES[match.group(1)]


def _decimals(text):
    return len(text.partition(".")[2])


def _vectors(names):
    if isinstance(names, dict):
        vectors = dict(names)
    else:
        vectors = {}
        for vector in names:
            if isinstance(vector, str):
                raise StaError(f"vector {vector} comes without its ports and edges")
            if vector.name in vectors:
                raise StaError(f"vector {vector.name} is given twice")
            vectors[vector.name] = vector
    if not vectors:
        raise StaError("no vector to read")
    for name, vector in vectors.items():
        if vector.name != name:
            raise StaError(f"vector {vector.name} is listed under the name {name}")
    return vectors


def read_report(text, names, black_boxes=()) -> dict:
    """Reads the log of sta/paths.tcl into one Path per vector, or None for a vector cut by an accepted black box.

    names maps each vector name to its vector (an iterable of vectors is taken too)."""
    vectors = _vectors(names)
    if isinstance(black_boxes, str):
        raise StaError(f"black_boxes {black_boxes!r} is one string, not a list of cells")
    black_boxes = set(black_boxes)
    lines = text.splitlines()
    if not any(line.strip() for line in lines):
        raise StaError("the STA report is empty")

    units = {}
    blocks = {}
    order = []
    boxed = set()
    closing = None
    for number, line in enumerate(lines, 1):
        if closing is not None:
            if line.strip():
                raise StaError(f"line {number} follows the closing line: {line!r}")
            continue
        if line.startswith(("Warning", "Error")):
            match = BLACK_BOX.fullmatch(line)
            if match is None or match.group(1) not in black_boxes:
                raise StaError(f"line {number}: {line}")
            boxed.add(match.group(1))
            continue
        match = VECTOR_LINE.fullmatch(line)
        if match:
            name = match.group(1)
            if name in blocks:
                raise StaError(f"line {number}: vector {name} is reported twice")
            if name not in vectors:
                raise StaError(f"line {number}: vector {name} was not asked for")
            if "time" not in units or "capacitance" not in units:
                raise StaError(f"line {number}: vector {name} comes before the time and capacitance units")
            blocks[name] = []
            order.append(name)
            continue
        match = CLOSING_LINE.fullmatch(line)
        if match:
            closing = (number, int(match.group(1)))
            continue
        if not order:
            match = UNIT_LINE.fullmatch(line)
            if match is None or match.group(1) in units:
                raise StaError(f"line {number} is not understood: {line!r}")
            quantity, value = match.groups()
            if quantity == "time":
                units[quantity] = _scale(value, TIME_UNIT, quantity, number)
            elif quantity == "capacitance":
                units[quantity] = _scale(value, CAPACITANCE_UNIT, quantity, number)
            elif quantity in OTHER_UNITS:
                units[quantity] = value
            else:
                raise StaError(f"line {number} is not understood: {line!r}")
            continue
        blocks[order[-1]].append((number, line))

    if closing is None:
        raise StaError("the STA report is truncated: it has no closing line")
    if closing[1] != len(order):
        raise StaError(f"line {closing[0]}: the closing line counts {closing[1]} vectors, the report holds {len(order)}")
    missing = sorted(set(vectors) - set(blocks))
    if missing:
        raise StaError(f"the STA report lacks the vectors {', '.join(missing)}")

    paths = {}
    for name in order:
        block = _trimmed(blocks[name])
        if [line for _, line in block] == ["No paths found."]:
            if not boxed:
                raise StaError(f"line {block[0][0]}: vector {name} finds no path, and no accepted black box explains it")
            paths[name] = None
        else:
            paths[name] = _path(block, vectors[name], units, name)
    return paths


def _trimmed(block):
    end = len(block)
    while end and not block[end - 1][1].strip():
        end -= 1
    return block[:end]


def _path(block, vector, units, name):
    time_scale = units["time"]
    capacitance_scale = units["capacitance"]
    if not block:
        raise StaError(f"vector {name} has an empty report")

    def fail(index, reason):
        number, line = block[min(index, len(block) - 1)]
        return StaError(f"line {number}: vector {name}: {reason}: {line!r}")

    expected = [
        (START, vector.input, "the startpoint is not the vector's input"),
        (END, vector.output, "the endpoint is not the vector's output"),
    ]
    for index, (pattern, port, reason) in enumerate(expected):
        if index >= len(block):
            raise fail(index, "the report ends early")
        match = pattern.fullmatch(block[index][1])
        if match is None:
            raise fail(index, "line is not understood")
        if match.group(1) != port:
            raise fail(index, reason)
    fixed = ["Path Group: unconstrained", "Path Type: max", ""]
    for index, line in enumerate(fixed, 2):
        if index >= len(block) or block[index][1] != line:
            raise fail(index, f"expected {line!r}")
    if len(block) < 13:
        raise fail(len(block), "the report ends early")
    if block[5][1].split() != HEADER:
        raise fail(5, "the columns are not Cap, Slew, Delay, Time and Description")
    if not RULE.fullmatch(block[6][1]):
        raise fail(6, "line is not understood")

    match = EXTERNAL.fullmatch(block[7][1])
    if match is None:
        raise fail(7, "line is not understood")
    if float(match.group(2)) != 0.0:
        raise fail(7, "the input arrives after time zero")
    if EDGES[match.group(3)] != vector.edge:
        raise fail(7, f"the input edge is not the vector's {vector.edge}")
    previous_time = match.group(2)

    tail = block[-3:]
    if tail[2][1] != "(Path is unconstrained)" or not RULE.fullmatch(tail[1][1]):
        raise fail(len(block) - 1, "the report does not close as an unconstrained path")
    arrival = ARRIVAL.fullmatch(tail[0][1])
    if arrival is None:
        raise fail(len(block) - 3, "line is not understood")

    points = []
    instance = None
    rows = block[8:-3]
    if len(rows) < 2 or len(rows) % 2:
        raise fail(len(block) - 4, "the path does not run from the input port through whole cells to the output port")
    for offset, (number, line) in enumerate(rows):
        index = offset + 8
        match = POINT.fullmatch(line)
        if match is None:
            raise fail(index, "line is not understood")
        values, mark, pin, owner = match.groups()
        values = values.split()
        first, last = offset == 0, offset == len(rows) - 1
        if first:
            if owner != "in" or pin != vector.input or len(values) != 4:
                raise fail(index, f"the path does not start at the input port {vector.input}")
            if EDGES[mark] != vector.edge:
                raise fail(index, f"the input edge is not the vector's {vector.edge}")
        elif last:
            if owner != "out" or pin != vector.output or len(values) != 3:
                raise fail(index, f"the path does not end at the output port {vector.output}")
            if EDGES[mark] != vector.output_edge:
                raise fail(index, f"the output edge is not the vector's {vector.output_edge}")
        else:
            if owner in ("in", "out") or "/" not in pin:
                raise fail(index, "a port stands inside the path")
            # Pins alternate, a cell's input without a load and then its output with one
            driving = offset % 2 == 0
            if len(values) != (4 if driving else 3):
                raise fail(index, "the capacitance column does not alternate between input and output pins")
            if driving:
                if pin.rpartition("/")[0] != instance:
                    raise fail(index, "the output pin belongs to another instance than the input pin above it")
            else:
                instance = pin.rpartition("/")[0]

        capacitance = float(values[0]) * capacitance_scale if len(values) == 4 else None
        slew, delay, time = values[-3:]
        # The printed columns are rounded, so the sum may miss by a unit in the last digit or two
        tolerance = 2.5 * 10 ** -max(_decimals(time), _decimals(previous_time), _decimals(delay))
        if abs(float(previous_time) + float(delay) - float(time)) > tolerance:
            raise fail(index, f"the time {time} is not the time above plus the delay {delay}")
        previous_time = time
        points.append(Point(pin, EDGES[mark], float(time) * time_scale, float(slew) * time_scale, capacitance))

    if arrival.group(1) != previous_time:
        raise fail(len(block) - 3, f"the arrival time is not the time {previous_time} at the output")
    return Path(float(arrival.group(1)) * time_scale, tuple(points))


def run_sta(liberty, netlist, top, sdc, vectors, folder, black_boxes=(), sdf=None) -> dict:
    """Times the vectors with sta/paths.tcl in an empty run folder, which keeps the vector file and the log.

    With sdf, the session reads that SDF back first and times the vectors on its delays."""
    vectors = list(vectors)
    text = vector_lines(vectors)
    files = {"LIBERTY": liberty, "NETLIST": netlist, "SDC": sdc}
    if sdf is not None:
        files["SDF"] = sdf
    for key, path in files.items():
        if not pathlib.Path(path).is_file():
            raise StaError(f"{key} file {path} is missing")
    if not isinstance(top, str) or not TOKEN.fullmatch(top):
        raise StaError(f"top module {top!r} is not a plain name")
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if any(folder.iterdir()):
        raise StaError(f"run folder {folder} is not empty")

    (folder / VECTORS).write_text(text)
    # OpenSTA 3.1.0 has aborted on an assertion in a black-box run under one caller's environment and passed
    # under another, with the same inputs. So every session gets the same environment and the same argument
    # strings: the inputs are linked into the run folder under fixed names, and only PATH is passed on.
    for key, path in files.items():
        (folder / LINKED[key]).symlink_to(pathlib.Path(path).resolve())
    (folder / SCRIPT.name).symlink_to(SCRIPT)
    program = shutil.which(COMMAND[0])
    if program is None:
        raise StaError(f"cannot run {COMMAND[0]}: it is not on PATH")
    environment = {"PATH": str(pathlib.Path(program).parent), "TOP": top, "VECTORS": VECTORS,
                   **{key: LINKED[key] for key in files}}
    try:
        result = subprocess.run([*COMMAND[:-1], SCRIPT.name], cwd=folder, env=environment,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        raise StaError(f"cannot run {COMMAND[0]}: {error}") from None
    log = folder / "sta.log"
    log.write_text(result.stdout)
    if result.returncode != 0:
        last = "\n".join(result.stdout.splitlines()[-5:])
        raise StaError(f"{' '.join(COMMAND)} exited with {result.returncode}, log in {log}:\n{last}")
    return read_report(result.stdout, {vector.name: vector for vector in vectors}, black_boxes)


POINT_KEYS = ("pin", "edge", "time_s", "slew_s", "capacitance_f")
PATH_KEYS = ("delay_s", "points")


def record(paths) -> dict:
    """The paths as JSON data, in seconds and farads, with null for a vector that found no path."""
    if not paths:
        raise StaError("no path to record")
    data = {}
    for name, path in paths.items():
        if path is None:
            data[name] = None
            continue
        if not isinstance(path, Path):
            raise StaError(f"vector {name}: {path!r} is not a Path")
        data[name] = {
            "delay_s": _finite(path.delay_s, f"vector {name} delay_s"),
            "points": [
                {
                    "pin": point.pin,
                    "edge": point.edge,
                    "time_s": _finite(point.time_s, f"vector {name} {point.pin} time_s"),
                    "slew_s": _finite(point.slew_s, f"vector {name} {point.pin} slew_s"),
                    "capacitance_f": None if point.capacitance_f is None
                    else _finite(point.capacitance_f, f"vector {name} {point.pin} capacitance_f"),
                }
                for point in path.points
            ],
        }
    return data


def _finite(value, where):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise StaError(f"{where}: {value!r} is not a finite number")
    return float(value)


def _keys(entry, keys, where):
    if not isinstance(entry, dict):
        raise StaError(f"{where} is not a table")
    missing = [key for key in keys if key not in entry]
    extra = sorted(set(entry) - set(keys))
    if missing or extra:
        raise StaError(f"{where}: missing keys {missing}, unknown keys {extra}")


def read_record(data) -> dict:
    """Reads the data of record back into Paths, failing on a missing key or a number that is not finite."""
    if not isinstance(data, dict) or not data:
        raise StaError("the path record is empty or not a table")
    paths = {}
    for name, entry in data.items():
        if entry is None:
            paths[name] = None
            continue
        _keys(entry, PATH_KEYS, f"vector {name}")
        if not isinstance(entry["points"], list) or not entry["points"]:
            raise StaError(f"vector {name}: points is not a list of points")
        points = []
        for index, point in enumerate(entry["points"]):
            where = f"vector {name} point {index}"
            _keys(point, POINT_KEYS, where)
            if not isinstance(point["pin"], str) or not point["pin"]:
                raise StaError(f"{where}: pin {point['pin']!r} is not a name")
            if point["edge"] not in EDGES.values():
                raise StaError(f"{where}: edge {point['edge']!r} is neither rise nor fall")
            capacitance = point["capacitance_f"]
            points.append(Point(
                point["pin"], point["edge"],
                _finite(point["time_s"], f"{where} time_s"),
                _finite(point["slew_s"], f"{where} slew_s"),
                None if capacitance is None else _finite(capacitance, f"{where} capacitance_f"),
            ))
        paths[name] = Path(_finite(entry["delay_s"], f"vector {name} delay_s"), tuple(points))
    return paths
