import itertools
import json
import re
from dataclasses import dataclass
from pathlib import Path

from . import cells

CONSTANTS = {"1'b0": 0, "1'b1": 1}
SPELLINGS = {"1'b0": "1'b0", "1'h0": "1'b0", "1'b1": "1'b1", "1'h1": "1'b1"}

# Statements Verilog allows in a module that a flat mapped netlist should not hold
UNSUPPORTED = {
    "always", "begin", "case", "defparam", "end", "function", "generate", "genvar", "initial",
    "inout", "integer", "localparam", "parameter", "real", "reg", "specify", "supply0", "supply1", "task",
    "tri", "wand", "wor",
}
DECLARATIONS = ("input", "output", "wire")
KEYWORDS = UNSUPPORTED | set(DECLARATIONS) | {"assign", "endmodule", "module"}

TOKEN = re.compile(r"""
    (?P<newline>\n)
  | (?P<space>[ \t\r\f\v]+)
  | (?P<comment>//[^\n]*)
  | (?P<block>/\*.*?\*/)
  | (?P<open>/\*)
  | (?P<constant>\d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<number>\d+)
  | (?P<symbol>[()\[\];:,.=])
  | (?P<escaped>\\\S*)
  | (?P<other>.)
""", re.VERBOSE | re.DOTALL)
SKIPPED = ("newline", "space", "comment", "block")


class NetlistError(Exception):
    pass


@dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    pins: tuple

    def net(self, pin):
        for name, net in self.pins:
            if name == pin:
                return net
        raise NetlistError(f"instance {self.name} ({self.cell}) has no pin {pin}")


@dataclass(frozen=True)
class Netlist:
    module: str
    inputs: tuple
    outputs: tuple
    instances: tuple
    assigns: tuple = ()


@dataclass(frozen=True)
class CellFunction:
    name: str
    inputs: tuple
    output: str
    truth: dict
    conditional: bool


@dataclass(frozen=True)
class _Token:
    kind: str
    text: str
    line: int


def _tokens(text):
    tokens = []
    line = 1
    for match in TOKEN.finditer(text):
        if match.lastgroup not in SKIPPED:
            tokens.append(_Token(match.lastgroup, match.group(), line))
        line += match.group().count("\n")
    tokens.append(_Token("end", "", line))
    return tokens


class _Parser:
    def __init__(self, text):
        self.tokens = _tokens(text)
        self.index = 0

    @property
    def current(self):
        token = self.tokens[self.index]
        if token.kind == "escaped":
            raise NetlistError(f"line {token.line}: escaped identifier {token.text!r} is not supported")
        if token.kind == "open":
            raise NetlistError(f"line {token.line}: block comment is not closed")
        if token.kind == "other":
            raise NetlistError(f"line {token.line}: unexpected character {token.text!r}")
        return token

    def fail(self, message, token=None):
        token = token or self.current
        raise NetlistError(f"line {token.line}: {message}")

    def take(self):
        token = self.current
        self.index += 1
        return token

    def expect(self, text, where):
        token = self.current
        if token.text != text or token.kind == "end":
            shown = repr(token.text) if token.kind != "end" else "the end of the text"
            self.fail(f"expected {text!r} {where}, found {shown}")
        return self.take()

    def name(self, where):
        token = self.current
        if token.kind != "name":
            shown = repr(token.text) if token.kind != "end" else "the end of the text"
            self.fail(f"expected a name {where}, found {shown}")
        if token.text in KEYWORDS:
            self.fail(f"reserved word {token.text!r} stands {where}")
        return self.take()

    def number(self, where):
        token = self.current
        if token.kind != "number":
            self.fail(f"expected a number {where}, found {token.text!r}")
        return int(self.take().text)

    def range(self):
        if self.current.text != "[":
            return None
        opening = self.take()
        msb = self.number("for the range start")
        self.expect(":", "in the range")
        lsb = self.number("for the range end")
        self.expect("]", "after the range")
        if msb < lsb:
            self.fail(f"range [{msb}:{lsb}] runs low to high, which is not supported", opening)
        return msb, lsb

    def reference(self, where):
        token = self.current
        if token.kind == "constant":
            self.take()
            if token.text not in SPELLINGS:
                self.fail(f"constant {token.text} {where} is not a single 0 or 1 bit", token)
            return ("constant", SPELLINGS[token.text], None, token.line)
        name = self.name(where)
        if self.current.text != "[":
            return ("net", name.text, None, name.line)
        self.take()
        index = self.number(f"for the bit of {name.text}")
        if self.current.text == ":":
            self.fail(f"part select of {name.text} is not supported")
        self.expect("]", f"after the bit of {name.text}")
        return ("net", name.text, index, name.line)


def _bits(name, width):
    if width is None:
        return [name]
    msb, lsb = width
    return [f"{name}[{bit}]" for bit in range(msb, lsb - 1, -1)]


def read_verilog(text):
    """Reads one flat module of cell instances as Yosys writes it with -noattr -noexpr."""
    parser = _Parser(text)
    first = parser.current
    if first.kind == "end":
        raise NetlistError("line 1: the netlist is empty")
    if first.text != "module":
        parser.fail(f"expected 'module', found {first.text!r}")
    parser.take()
    module = parser.name("after 'module'").text
    parser.expect("(", f"after module {module}")
    ports = []
    if parser.current.text != ")":
        while True:
            port = parser.name("in the port list")
            if port.text in ports:
                parser.fail(f"port {port.text} is listed twice", port)
            ports.append(port.text)
            if parser.current.text == ",":
                parser.take()
                continue
            break
    parser.expect(")", "to close the port list")
    parser.expect(";", "after the port list")

    directions = {}
    widths = {}
    declared = set()
    instances = []
    names = set()
    assigns = []
    while True:
        token = parser.current
        if token.kind == "end":
            parser.fail(f"module {module} has no endmodule")
        if token.kind != "name":
            parser.fail(f"unexpected {token.text!r} at the start of a statement")
        if token.text == "endmodule":
            parser.take()
            break
        if token.text == "module":
            parser.fail("a second module starts before endmodule")
        if token.text in UNSUPPORTED:
            parser.fail(f"statement {token.text!r} is not supported")
        if token.text in DECLARATIONS:
            parser.take()
            width = parser.range()
            while True:
                name = parser.name(f"in the {token.text} declaration")
                group = "wire" if token.text == "wire" else "port"
                if (name.text, group) in declared:
                    parser.fail(f"{name.text} is declared twice", name)
                declared.add((name.text, group))
                if name.text in widths and widths[name.text] != width:
                    parser.fail(f"{name.text} is declared with two different ranges", name)
                widths[name.text] = width
                if group == "port":
                    if name.text not in ports:
                        parser.fail(f"{token.text} {name.text} is not in the port list of {module}", name)
                    directions[name.text] = token.text
                if parser.current.text != ",":
                    break
                parser.take()
            parser.expect(";", f"after the {token.text} declaration")
        elif token.text == "assign":
            parser.take()
            target = parser.reference("on the left of assign")
            parser.expect("=", "in assign")
            source = parser.reference("on the right of assign")
            parser.expect(";", "after assign")
            if target[0] == "constant":
                parser.fail("assign to a constant", token)
            assigns.append((target, source, token.line))
        else:
            cell = parser.take()
            name = parser.name(f"for the instance of {cell.text}")
            if name.text in names:
                parser.fail(f"instance {name.text} appears twice", name)
            names.add(name.text)
            parser.expect("(", f"after instance {name.text}")
            pins = []
            while True:
                if parser.current.text != ".":
                    found = parser.current.text
                    parser.fail(f"expected a named pin '.PIN(net)' in instance {name.text}, found {found!r}")
                parser.take()
                pin = parser.name(f"for a pin of {name.text}")
                if any(pin.text == seen for seen, _ in pins):
                    parser.fail(f"pin {pin.text} of {name.text} is connected twice", pin)
                parser.expect("(", f"after pin {pin.text} of {name.text}")
                if parser.current.text == ")":
                    parser.fail(f"pin {pin.text} of {name.text} is left open")
                pins.append((pin.text, parser.reference(f"on pin {pin.text} of {name.text}")))
                parser.expect(")", f"after the net of pin {pin.text} of {name.text}")
                if parser.current.text == ",":
                    parser.take()
                    continue
                if parser.current.text == ")":
                    parser.take()
                    break
                parser.fail(f"pin list of {name.text} is not closed")
            parser.expect(";", f"after instance {name.text}")
            instances.append((name.text, cell.text, pins))
    if parser.current.kind != "end":
        parser.fail(f"text after endmodule: {parser.current.text!r}")

    # Ports and declarations
    for port in ports:
        if port not in directions:
            raise NetlistError(f"port {port} of {module} has no input or output declaration")

    def resolve(reference):
        kind, name, index, line = reference
        if kind == "constant":
            return [name]
        if name not in widths:
            raise NetlistError(f"line {line}: net {name} is not declared")
        width = widths[name]
        if index is None:
            return _bits(name, width)
        if width is None:
            raise NetlistError(f"line {line}: {name} is a single bit and has no bit {index}")
        if not width[1] <= index <= width[0]:
            raise NetlistError(f"line {line}: bit {index} lies outside {name}[{width[0]}:{width[1]}]")
        return [f"{name}[{index}]"]

    def single(reference, where):
        bits = resolve(reference)
        if len(bits) != 1:
            raise NetlistError(f"line {reference[3]}: {where} connects {len(bits)} bits of {reference[1]}, not one")
        return bits[0]

    built = []
    for name, cell, pins in instances:
        connected = tuple((pin, single(reference, f"pin {pin} of {name}")) for pin, reference in pins)
        built.append(Instance(name, cell, connected))
    pairs = []
    for target, source, line in assigns:
        targets, sources = resolve(target), resolve(source)
        if len(targets) != len(sources):
            raise NetlistError(f"line {line}: assign joins {len(targets)} bits to {len(sources)}")
        pairs.extend(zip(targets, sources))
    inputs = tuple(bit for port in ports if directions[port] == "input" for bit in _bits(port, widths[port]))
    outputs = tuple(bit for port in ports if directions[port] == "output" for bit in _bits(port, widths[port]))
    return Netlist(module, inputs, outputs, tuple(built), tuple(pairs))


def read_functions(char_folder, names):
    """Each cell's logic from the truth table its characterisation recorded."""
    functions = {}
    for name in names:
        if name in functions:
            continue
        path = Path(char_folder) / f"{name}.json"
        if not path.is_file():
            raise NetlistError(f"{path}: no truth table for {name}")
        try:
            data = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise NetlistError(f"{path}: not JSON ({error})") from None
        functions[name] = _function(name, data, path)
    return functions


def _function(name, data, where):
    for key in ("inputs", "outputs", "truth"):
        if key not in data:
            raise NetlistError(f"{where}: key {key!r} is missing")
    if "cell" in data and data["cell"] != name:
        raise NetlistError(f"{where}: records cell {data['cell']}, not {name}")
    inputs = data["inputs"]
    outputs = data["outputs"]
    if not isinstance(inputs, list) or not inputs or len(set(inputs)) != len(inputs):
        raise NetlistError(f"{where}: inputs {inputs!r} are not a list of distinct pins")
    if not isinstance(outputs, list) or len(outputs) != 1:
        raise NetlistError(f"{where}: outputs {outputs!r} do not name one pin")
    output = outputs[0]
    if output in inputs:
        raise NetlistError(f"{where}: pin {output} is both an input and the output")
    truth = {}
    for row in data["truth"]:
        if not isinstance(row, dict) or set(row) != {"inputs", output}:
            raise NetlistError(f"{where}: truth row {row!r} does not hold inputs and {output}")
        levels = row["inputs"]
        if not isinstance(levels, dict) or set(levels) != set(inputs):
            raise NetlistError(f"{where}: truth row {row!r} does not give every input once")
        if any(_level(value) is None for value in [*levels.values(), row[output]]):
            raise NetlistError(f"{where}: truth row {row!r} holds a level other than 0 or 1")
        key = tuple(levels[pin] for pin in inputs)
        if key in truth:
            raise NetlistError(f"{where}: truth row for {levels} appears twice")
        truth[key] = row[output]
    if len(truth) != 2 ** len(inputs):
        raise NetlistError(f"{where}: truth table has {len(truth)} rows, not {2 ** len(inputs)}")
    try:
        states = cells.sensitising_states(inputs, truth)
    except cells.LogicError as error:
        raise NetlistError(f"{where}: {error}") from None
    return CellFunction(name, tuple(inputs), output, truth, cells.conditional(states))


def _level(value):
    if isinstance(value, bool) or value not in (0, 1):
        return None
    return value


@dataclass(frozen=True)
class _Node:
    instance: Instance | None
    function: CellFunction | None
    reads: tuple
    drives: str


def _nodes(netlist, functions):
    nodes = []
    for instance in netlist.instances:
        function = functions.get(instance.cell)
        if function is None:
            raise NetlistError(f"instance {instance.name}: no logic for cell {instance.cell}")
        connected = [pin for pin, _ in instance.pins]
        if len(set(connected)) != len(connected):
            raise NetlistError(f"instance {instance.name}: a pin is connected twice")
        expected = [*function.inputs, function.output]
        missing = [pin for pin in expected if pin not in connected]
        extra = [pin for pin in connected if pin not in expected]
        if missing or extra:
            raise NetlistError(
                f"instance {instance.name} ({instance.cell}): pins missing {missing}, not on the cell {extra}")
        reads = tuple(instance.net(pin) for pin in function.inputs)
        nodes.append(_Node(instance, function, reads, instance.net(function.output)))
    for target, source in netlist.assigns:
        nodes.append(_Node(None, None, (source,), target))
    return nodes


def _describe(node):
    if node.instance is None:
        return f"assign {node.drives}"
    return f"{node.instance.name}/{node.function.output}"


def _schedule(netlist, functions):
    nodes = _nodes(netlist, functions)
    drivers = {}
    for bit in netlist.inputs:
        drivers[bit] = None
    for node in nodes:
        if node.drives in CONSTANTS:
            raise NetlistError(f"{_describe(node)} drives the constant {node.drives}")
        if node.drives in drivers:
            first = "input port" if drivers[node.drives] is None else _describe(drivers[node.drives])
            raise NetlistError(f"net {node.drives} is driven twice, by {first} and by {_describe(node)}")
        drivers[node.drives] = node
    for node in nodes:
        for net in node.reads:
            if net not in drivers and net not in CONSTANTS:
                reader = "assign" if node.instance is None else node.instance.name
                raise NetlistError(f"net {net} is read by {reader} but nothing drives it")
    for bit in netlist.outputs:
        if bit not in drivers:
            raise NetlistError(f"output {bit} is not driven")

    # Levels by longest path from the inputs
    level = {}
    pending = list(range(len(nodes)))
    known = set(netlist.inputs) | set(CONSTANTS)
    depth = {net: 0 for net in known}
    while pending:
        remaining = []
        for position in pending:
            node = nodes[position]
            if all(net in depth for net in node.reads):
                level[position] = 1 + max(depth[net] for net in node.reads)
                depth[node.drives] = level[position]
            else:
                remaining.append(position)
        if len(remaining) == len(pending):
            stuck = ", ".join(_describe(nodes[position]) for position in remaining)
            raise NetlistError(f"combinational loop or a cone fed by one: {stuck}")
        pending = remaining
    return [nodes[position] for position in sorted(level, key=lambda position: (level[position], position))]


def topological_order(netlist, functions):
    """Instances ordered by logic depth from the inputs, netlist order within a depth."""
    return tuple(node.instance for node in _schedule(netlist, functions) if node.instance is not None)


def evaluate(netlist, functions, values):
    """The level of every net for one input state."""
    for bit, value in values.items():
        if _level(value) is None:
            raise NetlistError(f"input {bit} is set to {value!r}, not 0 or 1")
    return evaluate_unknown(netlist, functions, values)


def evaluate_unknown(netlist, functions, values):
    """The level of every net, None where it depends on an input given as None.

    Each cell is evaluated over every value of its unknown inputs, as OpenSTA's case analysis leaves a net
    unknown that a toggling input reaches."""
    missing = [bit for bit in netlist.inputs if bit not in values]
    extra = [bit for bit in values if bit not in netlist.inputs]
    if missing or extra:
        raise NetlistError(f"input values missing for {missing}, given for unknown bits {extra}")
    for bit, value in values.items():
        if value is not None and _level(value) is None:
            raise NetlistError(f"input {bit} is set to {value!r}, not 0, 1 or unknown")
    levels = dict(values)
    used = {net for node in _nodes(netlist, functions) for net in node.reads if net in CONSTANTS}
    levels.update({net: CONSTANTS[net] for net in used})
    for node in _schedule(netlist, functions):
        reads = [levels[net] for net in node.reads]
        if node.instance is None:
            levels[node.drives] = reads[0]
            continue
        unknown = [position for position, level in enumerate(reads) if level is None]
        outcomes = set()
        for trial in itertools.product((0, 1), repeat=len(unknown)):
            filled = list(reads)
            for position, level in zip(unknown, trial):
                filled[position] = level
            outcomes.add(node.function.truth[tuple(filled)])
        levels[node.drives] = outcomes.pop() if len(outcomes) == 1 else None
    return levels
