import itertools
import math
import os
import re
import subprocess
from pathlib import Path

from .manifest import ROOT
from .sta import BLACK_BOX

SCRIPT = ROOT / "sta" / "sdf.tcl"
TIMESCALE = "1ns"
FEMTOSECOND = 1e-15
# The input toggles 10 ns after time zero, long after the deepest path of the first state has settled
TOGGLE_NS = 10
COMPILE = ("iverilog", "-gspecify", "-Tmax")
ATOM = re.compile(r'"[^"]*"|[^\s()"]+')
CHANGE_LINE = re.compile(r"change (\S+) ([01xz]) (\d+)")
TOGGLE_LINE = re.compile(r"toggle (\d+)")
BIT = re.compile(r"([A-Za-z_]\w*)\[(\d+)\]")
CONDITION_TOKEN = re.compile(r"\s*(&&|\|\||[A-Za-z_]\w*|1'b[01]|[!~&|()^])")


class SdfError(Exception):
    pass


# reading and writing the text

def parse(text):
    """The SDF as nested lists of atoms, failing on unbalanced parentheses or stray text."""
    stack = [[]]
    position = 0
    while position < len(text):
        character = text[position]
        if character.isspace():
            position += 1
        elif character == "(":
            stack.append([])
            position += 1
        elif character == ")":
            if len(stack) == 1:
                raise SdfError(f"a closing parenthesis at offset {position} has no opening one")
            done = stack.pop()
            stack[-1].append(done)
            position += 1
        else:
            match = ATOM.match(text, position)
            if match is None:
                raise SdfError(f"an unterminated string at offset {position}")
            stack[-1].append(match.group(0))
            position = match.end()
    if len(stack) != 1:
        raise SdfError("the SDF ends inside an open parenthesis")
    top = stack[0]
    if len(top) != 1 or not isinstance(top[0], list) or not top[0] or top[0][0] != "DELAYFILE":
        raise SdfError("the SDF is not one DELAYFILE")
    return top[0]


def _depth(item):
    return 0 if isinstance(item, str) else 1 + max((_depth(child) for child in item), default=0)


def render(tree, indent=0):
    pad = " " * indent
    if _depth(tree) <= 2:
        return pad + _flat(tree)
    head = list(itertools.takewhile(lambda item: isinstance(item, str), tree))
    lines = [pad + "(" + " ".join(head)]
    lines += [render(item, indent + 1) if isinstance(item, list) else pad + " " + item
              for item in tree[len(head):]]
    return "\n".join(lines) + ")"


def _flat(item):
    return item if isinstance(item, str) else "(" + " ".join(_flat(child) for child in item) + ")"


def entries(tree, name):
    return [item for item in tree if isinstance(item, list) and item and item[0] == name]


def one(tree, name, where):
    found = entries(tree, name)
    if len(found) != 1:
        raise SdfError(f"{where} holds {len(found)} {name} entries, not one")
    return found[0]


def triple(item, where):
    """The numbers of a (min:typ:max) value, None where one is left empty."""
    if not isinstance(item, list) or len(item) > 1 or (item and not isinstance(item[0], str)):
        raise SdfError(f"{where}: {_flat(item)} is not a delay value")
    if not item:
        return (None, None, None)
    fields = item[0].split(":")
    if len(fields) == 1:
        fields = fields * 3
    if len(fields) != 3:
        raise SdfError(f"{where}: {item[0]} is not min:typ:max")
    values = []
    for field in fields:
        if field == "":
            values.append(None)
            continue
        try:
            value = float(field)
        except ValueError:
            raise SdfError(f"{where}: {item[0]} holds {field!r}, which is not a number") from None
        if not math.isfinite(value):
            raise SdfError(f"{where}: {item[0]} is not finite")
        values.append(value)
    return tuple(values)


# the header

def check_header(tree):
    timescale = one(tree, "TIMESCALE", "the DELAYFILE")
    given = "".join(item for item in timescale[1:] if isinstance(item, str))
    if given != TIMESCALE or len(timescale) < 2:
        raise SdfError(f"the SDF's TIMESCALE is {given or 'empty'}, and Icarus reads every value in the models' "
                       f"unit of {TIMESCALE}")
    divider = entries(tree, "DIVIDER")
    if divider and divider[0][1:] != ["/"]:
        raise SdfError(f"the SDF's DIVIDER is {' '.join(divider[0][1:])}, not /")


# conditions

def _not(value):
    return None if value is None else 1 - value


def _and(left, right):
    if left == 0 or right == 0:
        return 0
    return None if left is None or right is None else 1


def _or(left, right):
    if left == 1 or right == 1:
        return 1
    return None if left is None or right is None else 0


def _xor(left, right):
    return None if left is None or right is None else left ^ right


def condition_value(text, levels, where):
    """The value of an SDF COND expression under the pin levels, None where an unknown pin decides it."""
    tokens, position = [], 0
    while position < len(text):
        match = CONDITION_TOKEN.match(text, position)
        if match is None:
            if text[position:].strip():
                raise SdfError(f"{where}: COND {text!r} cannot be read at {text[position:].strip()!r}")
            break
        tokens.append(match.group(1))
        position = match.end()
    tokens.append(None)
    index = 0

    def peek():
        return tokens[index]

    def take():
        nonlocal index
        index += 1
        return tokens[index - 1]

    def unary():
        token = take()
        if token in ("!", "~"):
            return _not(unary())
        if token == "(":
            value = either()
            if take() != ")":
                raise SdfError(f"{where}: COND {text!r} has unbalanced parentheses")
            return value
        if token in ("1'b0", "1'b1"):
            return int(token[-1])
        if token is None or not re.fullmatch(r"[A-Za-z_]\w*", token):
            raise SdfError(f"{where}: COND {text!r} is not an expression")
        if token not in levels:
            raise SdfError(f"{where}: COND {text!r} names {token}, which is not a pin of the instance")
        return levels[token]

    def both():
        value = unary()
        while peek() in ("&", "&&"):
            take()
            value = _and(value, unary())
        return value

    def exclusive():
        value = both()
        while peek() == "^":
            take()
            value = _xor(value, both())
        return value

    def either():
        value = exclusive()
        while peek() in ("|", "||"):
            take()
            value = _or(value, exclusive())
        return value

    value = either()
    if peek() is not None:
        raise SdfError(f"{where}: COND {text!r} has text after its expression")
    return value


# the per-vector file

def instance_levels(instance, levels):
    return {pin: levels[net] for pin, net in instance.pins}


def _delay_entries(cell, where):
    """The entries of a CELL's DELAY ABSOLUTE groups, with the groups themselves."""
    groups = []
    for delay in entries(cell, "DELAY"):
        for kind in delay[1:]:
            if not isinstance(kind, list) or kind[:1] != ["ABSOLUTE"]:
                raise SdfError(f"{where}: DELAY holds {_flat(kind)[:60]}, and only ABSOLUTE is played")
            groups.append(kind)
    return groups


def _zero_interconnect(item, where):
    if len(item) < 4:
        raise SdfError(f"{where}: {_flat(item)} has no value")
    for value in item[3:]:
        numbers = [number for number in triple(value, where) if number is not None]
        if any(number != 0 for number in numbers):
            raise SdfError(f"{where}: {_flat(item)} is not zero, and there is no SPEF that such a delay could come from")


def _worst_path(items, where):
    """One IOPATH holding the largest of each value of the given IOPATH entries."""
    shapes = {len(item) for item in items}
    if len(shapes) != 1:
        raise SdfError(f"{where}: the IOPATH entries to be merged hold different numbers of values")
    merged = list(items[0][:3])
    for position in range(3, len(items[0])):
        values = [triple(item[position], where) for item in items]
        if any(value is None for entry in values for value in entry):
            raise SdfError(f"{where}: an IOPATH entry to be merged leaves a value empty")
        merged.append([":".join(f"{max(column):.6f}" for column in zip(*values))])
    return merged


def vector_file(tree, design, levels, vector_name):
    """The SDF of one vector, with one IOPATH and no COND for each arc of a conditional instance.

    levels gives every net's level under the vector, None for a net that the toggling input reaches. An arc
    keeps the entry whose COND holds. Where an unknown level leaves several COND open, as OpenSTA's case
    analysis does, the arc keeps the largest of each of their values, which is the delay that OpenSTA's max path
    takes. The zero INTERCONNECT entries are dropped.
    """
    check_header(tree)
    instances = {instance.name: instance for instance in design.instances}
    kept_conditions = []
    result = [item for item in tree if not (isinstance(item, list) and item[:1] == ["CELL"])]
    for cell in entries(tree, "CELL"):
        celltype = one(cell, "CELLTYPE", "a CELL")
        instance_entry = one(cell, "INSTANCE", f"CELL {_flat(celltype)}")
        name = instance_entry[1] if len(instance_entry) == 2 else None
        where = f"{vector_name}, instance {name or design.module}"
        if len(instance_entry) > 2:
            raise SdfError(f"{where}: INSTANCE {_flat(instance_entry)} is not one name")
        kind = celltype[1].strip('"') if len(celltype) == 2 else None
        if name is None:
            if kind != design.module:
                raise SdfError(f"{where}: the top CELL is {kind}, not {design.module}")
            pin_levels = None
        else:
            instance = instances.get(name)
            if instance is None:
                raise SdfError(f"{where}: {design.module} has no such instance")
            if kind != instance.cell:
                raise SdfError(f"{where}: CELLTYPE {kind} is not the instance's {instance.cell}")
            pin_levels = {pin: levels[net] for pin, net in instance.pins}
        groups = []
        for group in _delay_entries(cell, where):
            plain, conditional = [], {}
            for item in group[1:]:
                if not isinstance(item, list) or not item:
                    raise SdfError(f"{where}: {item!r} is not a delay entry")
                if item[0] == "INTERCONNECT":
                    _zero_interconnect(item, where)
                elif item[0] == "IOPATH":
                    plain.append(item)
                elif item[0] == "COND":
                    if len(item) != 3 or not isinstance(item[1], str) or not isinstance(item[2], list) \
                            or item[2][:1] != ["IOPATH"] or len(item[2]) < 4:
                        raise SdfError(f"{where}: {_flat(item)[:80]} is not COND with one expression and an IOPATH")
                    if pin_levels is None:
                        raise SdfError(f"{where}: the top CELL holds a COND entry")
                    conditional.setdefault(tuple(item[2][1:3]), []).append(item)
                else:
                    raise SdfError(f"{where}: {item[0]} entries are not played")
            for path, items in conditional.items():
                if any(tuple(entry[1:3]) == path for entry in plain):
                    raise SdfError(f"{where}: {path[0]} to {path[1]} has both COND and plain IOPATH entries")
                values = [condition_value(item[1], pin_levels, where) for item in items]
                if values.count(1) > 1:
                    held = " and ".join(item[1] for item, value in zip(items, values) if value == 1)
                    raise SdfError(f"{where}: COND {held} both hold for {path[0]} to {path[1]}")
                open_entries = [item for item, value in zip(items, values) if value != 0]
                if len(open_entries) == 1:
                    plain.append(open_entries[0][2])
                elif open_entries:
                    plain.append(_worst_path([item[2] for item in open_entries], where))
                if open_entries:
                    kept_conditions.append((name, path[0], path[1], [item[1] for item in open_entries]))
            if plain:
                groups.append(["ABSOLUTE"] + plain)
        if groups:
            result.append([item for item in cell if not (isinstance(item, list) and item[:1] == ["DELAY"])]
                          + [["DELAY"] + groups])
    return result, kept_conditions


# OpenSTA

def write(liberty, netlist, top, sdc, target, folder, black_boxes=()):
    """Has OpenSTA write the design's SDF, failing on any message except an accepted black-box warning."""
    files = {"LIBERTY": liberty, "NETLIST": netlist, "SDC": sdc}
    for key, path in files.items():
        if not Path(path).is_file():
            raise SdfError(f"{key} file {path} is missing")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    target = Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.unlink(missing_ok=True)
    environment = dict(os.environ, TOP=top, SDF=str(target.resolve()),
                       **{key: str(Path(path).resolve()) for key, path in files.items()})
    command = ["sta", "-no_splash", "-exit", str(SCRIPT)]
    try:
        result = subprocess.run(command, cwd=folder, env=environment, stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, text=True, stdin=subprocess.DEVNULL)
    except OSError as error:
        raise SdfError(f"cannot run sta: {error}") from None
    (folder / "sdf.log").write_text(result.stdout)
    for line in result.stdout.splitlines():
        match = BLACK_BOX.fullmatch(line)
        if line.strip() and not (match and match.group(1) in black_boxes):
            raise SdfError(f"OpenSTA wrote the SDF with a message: {line}")
    if result.returncode != 0 or not target.is_file():
        raise SdfError(f"OpenSTA exited with {result.returncode} and wrote no SDF, log in {folder / 'sdf.log'}")
    check_header(parse(target.read_text()))
    return target


# Icarus

def port_widths(bits, where):
    """Each port's width from its bit names, which must run from 0 up without a gap."""
    ports = {}
    for bit in bits:
        match = BIT.fullmatch(bit)
        if match:
            ports.setdefault(match.group(1), []).append(int(match.group(2)))
        elif re.fullmatch(r"[A-Za-z_]\w*", bit):
            if bit in ports:
                raise SdfError(f"{where}: port {bit} is given twice")
            ports[bit] = None
        else:
            raise SdfError(f"{where}: {bit!r} is no port bit that the testbench can drive")
    widths = {}
    for name, indices in ports.items():
        if indices is None:
            widths[name] = None
        elif sorted(indices) != list(range(len(indices))):
            raise SdfError(f"{where}: the bits of {name} do not run from 0 without a gap")
        else:
            widths[name] = len(indices)
    return widths


def _declaration(kind, name, width):
    return f"    {kind} {name};" if width is None else f"    {kind} [{width - 1}:0] {name};"


def testbench(design):
    """A testbench that sets the inputs from plusargs, toggles them once and prints every output change in fs."""
    inputs = port_widths(design.inputs, f"{design.module} inputs")
    outputs = port_widths(design.outputs, f"{design.module} outputs")
    lines = ["`timescale 1ns/1fs", "module playback;"]
    lines += [_declaration("reg", name, width) for name, width in inputs.items()]
    lines += [_declaration("reg", f"{name}_start", width) for name, width in inputs.items()]
    lines += [_declaration("reg", f"{name}_finish", width) for name, width in inputs.items()]
    lines += [_declaration("wire", name, width) for name, width in outputs.items()]
    lines.append("    reg [8191:0] annotation;")
    ports = ", ".join(f".{name}({name})" for name in list(inputs) + list(outputs))
    lines.append(f"    {design.module} circuit ({ports});")
    lines += ["    initial begin", '        $timeformat(-15, 0, "", 0);']
    for name in inputs:
        for moment in ("start", "finish"):
            lines.append(f'        if (!$value$plusargs("{name}_{moment}=%b", {name}_{moment})) '
                         f'$fatal(1, "no +{name}_{moment}");')
    lines.append('        if ($value$plusargs("sdf=%s", annotation)) $sdf_annotate(annotation, circuit);')
    lines += [f"        {name} = {name}_start;" for name in inputs]
    lines.append(f"        #{TOGGLE_NS};")
    lines.append('        $display("toggle %t", $realtime);')
    lines += [f"        {name} = {name}_finish;" for name in inputs]
    lines.append("    end")
    for bit in design.outputs:
        lines.append(f'    always @({bit}) $display("change {bit} %b %t", {bit}, $realtime);')
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def compile_playback(models, netlist, bench, target):
    """Compiles models, netlist and testbench, failing on any message from iverilog."""
    command = [*COMPILE, "-o", str(target), str(models), str(netlist), str(bench)]
    try:
        result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                stdin=subprocess.DEVNULL)
    except OSError as error:
        raise SdfError(f"cannot run iverilog: {error}") from None
    if result.returncode != 0 or result.stdout.strip():
        raise SdfError(f"{' '.join(command)} exited with {result.returncode}:\n{result.stdout}")
    return Path(target)


def plusargs(design, start, finish):
    widths = port_widths(design.inputs, f"{design.module} inputs")
    arguments = []
    for name, width in widths.items():
        for moment, levels in (("start", start), ("finish", finish)):
            if width is None:
                text = str(levels[name])
            else:
                text = "".join(str(levels[f"{name}[{index}]"]) for index in reversed(range(width)))
            arguments.append(f"+{name}_{moment}={text}")
    return arguments


def read_changes(text, where):
    """The toggle time and each output change of a playback log, in whole fs, failing on any other line."""
    toggle, changes = None, []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = TOGGLE_LINE.fullmatch(line)
        if match:
            if toggle is not None:
                raise SdfError(f"{where}: line {number} toggles a second time")
            toggle = int(match.group(1))
            continue
        match = CHANGE_LINE.fullmatch(line)
        if match:
            changes.append((match.group(1), match.group(2), int(match.group(3))))
            continue
        raise SdfError(f"{where}: line {number} of the playback: {line}")
    if toggle is None:
        raise SdfError(f"{where}: the playback never toggles the input")
    return toggle, changes


def played_delay(text, output, before, where):
    """The delay in whole fs from the toggle to the output's single change away from before."""
    toggle, changes = read_changes(text, where)
    settled = [value for net, value, time in changes if net == output and time < toggle]
    if not settled or settled[-1] != str(before):
        raise SdfError(f"{where}: {output} is {settled[-1] if settled else 'never set'} before the toggle, "
                       f"not {before}")
    after = [(value, time) for net, value, time in changes if net == output and time >= toggle]
    if len(after) != 1:
        raise SdfError(f"{where}: {output} changes {len(after)} times after the toggle, not once")
    value, time = after[0]
    if value != str(1 - before):
        raise SdfError(f"{where}: {output} changes to {value}, not to {1 - before}")
    return time - toggle


def play(simulation, arguments, sdf, folder, name):
    """Runs vvp once, with the SDF annotated when one is given, and keeps its log."""
    command = ["vvp", "-n", str(simulation), *arguments]
    if sdf is not None:
        command.append(f"+sdf={Path(sdf).resolve()}")
    try:
        result = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                stdin=subprocess.DEVNULL)
    except OSError as error:
        raise SdfError(f"cannot run vvp: {error}") from None
    (Path(folder) / f"{name}.txt").write_text(result.stdout)
    if result.returncode != 0:
        raise SdfError(f"{name}: vvp exited with {result.returncode}:\n{result.stdout}")
    return result.stdout


def femtoseconds(seconds):
    """A time of OpenSTA's six-digit ns report on the fs grid that Icarus plays on."""
    return round(seconds / FEMTOSECOND)


def judge(annotated_fs, specify_fs, sta_s, where):
    """The difference in fs between the played delay and OpenSTA's, failing a playback that lies nearer the
    specify block's own delay than the SDF's."""
    sta_fs = femtoseconds(sta_s)
    if specify_fs != sta_fs and abs(annotated_fs - specify_fs) <= abs(annotated_fs - sta_fs):
        raise SdfError(f"{where}: the output changes {annotated_fs / 1000:.3f} ps after the toggle, at the specify "
                       f"block's own {specify_fs / 1000:.3f} ps rather than OpenSTA's {sta_fs / 1000:.3f} ps, "
                       "so the SDF was not annotated")
    return abs(annotated_fs - sta_fs)


def worst(differences, limit, row, empty="no vector was played, so the playback figure has no value"):
    """The vector with the largest difference, the difference and whether it meets the limit."""
    if not differences:
        raise SdfError(empty)
    if limit is None:
        raise SdfError(f"the configuration gives no limit for {row}")
    name = max(sorted(differences), key=lambda key: differences[key])
    return {"value": differences[name], "vector": name, "limit": limit, "passes": differences[name] <= limit}
