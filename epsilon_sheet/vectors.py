import re
from dataclasses import dataclass

from . import cells
from .netlist import NetlistError, evaluate, topological_order

EDGES = ("rise", "fall")
LOWEST = "lowest side value"
# Every input state is evaluated, so the work doubles with each input bit
MAX_INPUTS = 12
SHA256 = re.compile(r"[0-9a-f]{64}")
BIT = re.compile(r"([A-Za-z_][A-Za-z0-9_$]*)\[(\d+)\]")
VECTOR_KEYS = ("name", "input", "edge", "output", "output_edge", "held", "toggles", "reason")
RECORD_KEYS = ("netlist_sha256", "inputs", "outputs", "vectors", "unreached", "uncovered")


class VectorError(Exception):
    pass


@dataclass(frozen=True)
class Vector:
    name: str
    input: str
    edge: str
    output: str
    output_edge: str
    held: tuple
    toggles: tuple
    reason: str


@dataclass(frozen=True)
class Finding:
    vectors: tuple
    unreached: tuple
    uncovered: tuple
    inputs: tuple
    outputs: tuple


def label(bit):
    """a3 for the bus bit a[3], a scalar port as it is."""
    match = BIT.fullmatch(bit)
    return f"{match.group(1)}{match.group(2)}" if match else bit


def vector_name(bit, edge, output, held):
    return f"{label(bit)}_{edge}_{label(output)}_{''.join(str(value) for _, value in held)}"


def combination(instance, state, edge):
    side = " ".join(f"{pin}={level}" for pin, level in state.side)
    return f"{instance.name} {state.pin} with {side}, {edge}"


class _States:
    """Every input state of the netlist, evaluated once."""

    def __init__(self, netlist, functions):
        self.netlist = netlist
        self.functions = functions
        self.width = len(netlist.inputs)
        self.placed = topological_order(netlist, functions)
        self.levels = []
        for state in range(2 ** self.width):
            bits = [(state >> (self.width - 1 - index)) & 1 for index in range(self.width)]
            self.levels.append(evaluate(netlist, functions, dict(zip(netlist.inputs, bits))))

    def pair(self, index, side, edge):
        """Levels before and after input index toggles, the other bits holding side, most significant first."""
        shift = self.width - 1 - index
        upper = side >> shift
        lower = side & ((1 << shift) - 1)
        low = (upper << (shift + 1)) | lower
        high = low | (1 << shift)
        if edge == "rise":
            return self.levels[low], self.levels[high]
        return self.levels[high], self.levels[low]

    def held(self, index, side):
        others = [bit for position, bit in enumerate(self.netlist.inputs) if position != index]
        count = len(others)
        return tuple((bit, (side >> (count - 1 - position)) & 1) for position, bit in enumerate(others))

    def toggles(self, before, after):
        found = []
        for instance in self.placed:
            function = self.functions[instance.cell]
            for pin in (*function.inputs, function.output):
                net = instance.net(pin)
                if before[net] != after[net]:
                    found.append(f"{instance.name}/{pin}")
        return tuple(found)

    def vector(self, index, side, edge, output, reason):
        before, after = self.pair(index, side, edge)
        bit = self.netlist.inputs[index]
        held = self.held(index, side)
        output_edge = "rise" if after[output] == 1 else "fall"
        return Vector(vector_name(bit, edge, output, held), bit, edge, output, output_edge, held,
                      self.toggles(before, after), reason)


def _covers(instance, function, state, edge, before, after, output):
    net = instance.net(state.pin)
    wanted = (0, 1) if edge == "rise" else (1, 0)
    if (before[net], after[net]) != wanted:
        return False
    for pin, level in state.side:
        side_net = instance.net(pin)
        if before[side_net] != level or after[side_net] != level:
            return False
    driven = instance.net(function.output)
    return before[driven] != after[driven] and before[output] != after[output]


def find_vectors(netlist, functions):
    """Vectors that toggle one input bit and one output, plus those that reach the side states of conditional cells."""
    width = len(netlist.inputs)
    if width < 1 or not netlist.outputs:
        raise VectorError(f"{netlist.module} has {width} input bits and {len(netlist.outputs)} outputs")
    if width > MAX_INPUTS:
        raise VectorError(f"{netlist.module} has {width} input bits, more than the {MAX_INPUTS} searched in full")
    try:
        states = _States(netlist, functions)
    except NetlistError as error:
        raise VectorError(str(error)) from error
    sides = range(2 ** (width - 1))

    # Lowest side value
    chosen = []
    reached = set()
    for index, bit in enumerate(netlist.inputs):
        for edge in EDGES:
            for output in netlist.outputs:
                for side in sides:
                    before, after = states.pair(index, side, edge)
                    if before[output] != after[output]:
                        chosen.append((index, side, edge, output, LOWEST))
                        reached.add(bit)
                        break
    unreached = tuple(bit for bit in netlist.inputs if bit not in reached)

    # Side states of conditional cells
    candidates = [(index, side, edge, output) for side in sides for index in range(width)
                  for edge in EDGES for output in netlist.outputs]
    uncovered = []
    for instance in netlist.instances:
        function = functions[instance.cell]
        if not function.conditional:
            continue
        for state in cells.sensitising_states(list(function.inputs), function.truth):
            for edge in EDGES:
                def covered(index, side, toggled, output):
                    before, after = states.pair(index, side, toggled)
                    return _covers(instance, function, state, edge, before, after, output)

                if any(covered(*entry[:4]) for entry in chosen):
                    continue
                found = next((entry for entry in candidates if covered(*entry)), None)
                if found is None:
                    uncovered.append(combination(instance, state, edge))
                else:
                    chosen.append((*found, combination(instance, state, edge)))

    vectors = tuple(states.vector(*entry) for entry in chosen)
    names = [vector.name for vector in vectors]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise VectorError(f"port names of {netlist.module} give the vector names {repeated} twice")
    return Finding(vectors, unreached, tuple(uncovered), tuple(netlist.inputs), tuple(netlist.outputs))


def write_vectors(finding, netlist_sha256):
    """The finding as a JSON record tied to the digest of the netlist it came from."""
    if not isinstance(netlist_sha256, str) or not SHA256.fullmatch(netlist_sha256):
        raise VectorError(f"{netlist_sha256!r} is not a sha256 digest")
    return {
        "netlist_sha256": netlist_sha256,
        "inputs": list(finding.inputs),
        "outputs": list(finding.outputs),
        "vectors": [{"name": vector.name, "input": vector.input, "edge": vector.edge, "output": vector.output,
                     "output_edge": vector.output_edge, "held": [[bit, value] for bit, value in vector.held],
                     "toggles": list(vector.toggles), "reason": vector.reason} for vector in finding.vectors],
        "unreached": list(finding.unreached),
        "uncovered": list(finding.uncovered),
    }


def _strings(value, where):
    if not isinstance(value, list) or not all(isinstance(item, str) and item for item in value):
        raise VectorError(f"{where} is not a list of names")
    return tuple(value)


def _vector(entry, inputs, outputs):
    if not isinstance(entry, dict):
        raise VectorError(f"vector entry {entry!r} is not an object")
    missing = [key for key in VECTOR_KEYS if key not in entry]
    extra = sorted(set(entry) - set(VECTOR_KEYS))
    if missing or extra:
        raise VectorError(f"vector {entry.get('name')!r} lacks {missing} and has unknown keys {extra}")
    name = entry["name"]
    if entry["input"] not in inputs or entry["output"] not in outputs:
        raise VectorError(f"vector {name} toggles {entry['input']!r} to {entry['output']!r}, not a port bit")
    if entry["edge"] not in EDGES or entry["output_edge"] not in EDGES:
        raise VectorError(f"vector {name} has the edges {entry['edge']!r} and {entry['output_edge']!r}")
    pairs = entry["held"]
    if not isinstance(pairs, list) or not all(isinstance(pair, list) and len(pair) == 2 for pair in pairs):
        raise VectorError(f"vector {name} holds {pairs!r}, not a list of [bit, level] pairs")
    held = tuple((bit, value) for bit, value in pairs)
    others = [bit for bit in inputs if bit != entry["input"]]
    if [bit for bit, _ in held] != others:
        raise VectorError(f"vector {name} holds {[bit for bit, _ in held]}, not the other inputs {others}")
    if any(isinstance(value, bool) or value not in (0, 1) for _, value in held):
        raise VectorError(f"vector {name} holds a level other than 0 or 1")
    expected = vector_name(entry["input"], entry["edge"], entry["output"], held)
    if name != expected:
        raise VectorError(f"vector {name} toggles and holds what {expected} names")
    toggles = _strings(entry["toggles"], f"toggles of {name}")
    if any(pin.count("/") != 1 for pin in toggles):
        raise VectorError(f"toggles of {name} are not all INSTANCE/PIN")
    if not isinstance(entry["reason"], str) or not entry["reason"]:
        raise VectorError(f"vector {name} gives no reason")
    return Vector(name, entry["input"], entry["edge"], entry["output"], entry["output_edge"], held, toggles,
                  entry["reason"])


def read_vectors(data, netlist_sha256=None):
    """A record of write_vectors, read strictly and, given a digest, checked against that netlist."""
    if not isinstance(data, dict):
        raise VectorError("the vector record is not an object")
    missing = [key for key in RECORD_KEYS if key not in data]
    if missing:
        raise VectorError(f"the vector record lacks {missing}")
    digest = data["netlist_sha256"]
    if not isinstance(digest, str) or not SHA256.fullmatch(digest):
        raise VectorError(f"netlist_sha256 {digest!r} is not a sha256 digest")
    if netlist_sha256 is not None and digest != netlist_sha256:
        raise VectorError(f"the vectors were found on netlist {digest}, not {netlist_sha256}")
    inputs = _strings(data["inputs"], "inputs")
    outputs = _strings(data["outputs"], "outputs")
    if not inputs or not outputs or len(set(inputs + outputs)) != len(inputs) + len(outputs):
        raise VectorError(f"inputs {inputs} and outputs {outputs} are empty or repeat a bit")
    if not isinstance(data["vectors"], list):
        raise VectorError("vectors is not a list")
    vectors = tuple(_vector(entry, inputs, outputs) for entry in data["vectors"])
    names = [vector.name for vector in vectors]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise VectorError(f"vectors {repeated} are given twice")
    unreached = _strings(data["unreached"], "unreached")
    if any(bit not in inputs for bit in unreached):
        raise VectorError(f"unreached {unreached} names a bit that is no input")
    uncovered = _strings(data["uncovered"], "uncovered")
    return Finding(vectors, unreached, uncovered, inputs, outputs)
