import json
import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass, replace
from pathlib import Path

from . import config, decks, manifest, measure, netlist, pending, raw, sdf, sta, vectors
from .cells import State
from .gateload import entry_key
from .manifest import ROOT
from .runner import RAW_NAME, Deck, Runner
from .signoff_environment import bench_corner, environment

MAPPING_CORNER = "tt_025C_1v80"
MAPPING = ROOT / "synth" / "map.tcl"
SETTLE = 1e-9
# o211ai_1 rises through its two series pull-ups into an inv_16 input in about 0.6 ns
CHAIN_SETTLE = 3e-9
# Against a 1 ps step, a 10 ps step moved no path delay by more than 0.13 ps and took a quarter of the points.
MAX_STEP = 10e-12
SETTLED = 0.1
CHECK = "path"
SPEC_ROW = "path_delay"
PLAYBACK_ROW = "sdf_playback"
HAND_ROW = "le_path_worst_pct"
POWER = ("VPWR", "VGND", "VPB", "VNB")


@dataclass(frozen=True)
class Case:
    """One timing of a design under one SDC."""
    name: str
    sdc: Path


@dataclass(frozen=True)
class Design:
    """A timed design. Its top module has its name, mapped designs go through synth/map.tcl first, and only a
    design with an SDF view is played in Icarus. settle is the transient's length after the input ramp."""
    name: str
    source: Path
    mapped: bool
    cases: tuple
    sdf: bool
    settle: float


COMPARATOR = Design("cmp4", ROOT / "demo" / "cmp4.v", True, (Case("cmp4", ROOT / "sta" / "cmp4.sdc"),), True,
                    SETTLE)
CHAINS = Design("chains", ROOT / "demo" / "chains.v", False,
                (Case("chains_50ps", ROOT / "sta" / "chains_50ps.sdc"),
                 Case("chains_300ps", ROOT / "sta" / "chains_300ps.sdc")), False, CHAIN_SETTLE)
DESIGNS = (COMPARATOR, CHAINS)
DESIGN = COMPARATOR.source
TOP = COMPARATOR.name
SDC = COMPARATOR.cases[0].sdc


class PathError(Exception):
    pass


def folder(build):
    return Path(build) / "paths"


def netlist_path(build, design=COMPARATOR):
    return folder(build) / f"{design.name}.v"


def vectors_path(build, design=COMPARATOR):
    return folder(build) / f"{design.name}.vectors.json"


def sta_path(build, corner_name, case=COMPARATOR.cases[0]):
    return folder(build) / f"{corner_name}.{case.name}.sta.json"


def record_path(build, corner_name):
    return Path(build) / "bench" / "paths" / f"{corner_name}.json"


def sdf_path(build, corner_name):
    return Path(build) / "sdf" / f"{corner_name}.sdf"


def models_path(build, corner_name):
    return Path(build) / "verilog" / f"{corner_name}.v"


# constraints

def read_constraints(text, conventions):
    """The input transition in seconds, the output load in farads, and any port's own load, that the SDC sets."""
    found = {}
    port_loads = {}
    patterns = {"transition_s": (r"set_input_transition\s+(\S+)\s+\[all_inputs\]", "seconds_per_time_unit"),
                "load_f": (r"set_load\s+(\S+)\s+\[all_outputs\]", "farads_per_cap_unit")}
    port_load = re.compile(r"set_load\s+(\S+)\s+\[get_ports\s+\{?([A-Za-z_][\w\[\]]*)\}?\]")

    def value_of(text, unit, key, number):
        try:
            value = float(text) * conventions[unit]
        except ValueError as error:
            raise PathError(f"SDC line {number}: {text!r} is not a number") from error
        if not math.isfinite(value) or value <= 0:
            raise PathError(f"SDC line {number}: {key} must be positive")
        return value

    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        match = port_load.fullmatch(line)
        if match:
            port = match.group(2)
            if port in port_loads:
                raise PathError(f"SDC line {number} sets the load of {port} a second time")
            port_loads[port] = value_of(match.group(1), "farads_per_cap_unit", f"the load of {port}", number)
            continue
        for key, (pattern, unit) in patterns.items():
            match = re.fullmatch(pattern, line)
            if match:
                if key in found:
                    raise PathError(f"SDC line {number} sets {key} a second time")
                found[key] = value_of(match.group(1), unit, key, number)
                break
        else:
            raise PathError(f"SDC line {number} is not read by the path bench: {line!r}")
    missing = sorted(set(patterns) - set(found))
    if missing:
        raise PathError(f"the SDC sets no {', '.join(missing)}")
    if port_loads:
        found["port_loads_f"] = port_loads
    return found


def output_loads(design, constraints):
    """Each output's load in farads, the port's own where the SDC gives one."""
    own = constraints.get("port_loads_f", {})
    unknown = sorted(set(own) - set(design.outputs))
    if unknown:
        raise PathError(f"the SDC sets the load of {', '.join(unknown)}, which {design.module} has no output of")
    return {bit: own.get(bit, constraints["load_f"]) for bit in design.outputs}


# mapping

def map_design(liberty, target, design=COMPARATOR):
    """The design mapped onto liberty's cells by synth/map.tcl, as structural Verilog."""
    target = Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.unlink(missing_ok=True)
    environment_variables = dict(os.environ, LIBERTY=str(Path(liberty).resolve()), DESIGN=str(design.source),
                                 TOP=design.name, NETLIST=str(target.resolve()))
    result = subprocess.run(["yosys", "-q", "-c", str(MAPPING)], cwd=target.parent, env=environment_variables,
                            capture_output=True, text=True, stdin=subprocess.DEVNULL)
    target.with_suffix(".yosys.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not target.is_file():
        raise PathError(f"yosys could not map {design.source.name} onto {liberty}:\n{result.stdout}{result.stderr}")
    return target


def design_netlist(build, design, mapping_lib):
    """The netlist that is timed: the mapped design, or the structural source as it stands."""
    target = netlist_path(build, design)
    if design.mapped:
        return map_design(mapping_lib, target, design)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(design.source.read_text())
    return target


def library_cells(liberty):
    return set(re.findall(r'^\s*cell\s*\(\s*"?([A-Za-z_]\w*)"?\s*\)', Path(liberty).read_text(), re.MULTILINE))


def used_cells(design):
    return sorted({instance.cell for instance in design.instances})


def write_views(build, corners):
    """Maps the comparator and copies the chains, finds their vectors, and times them at every corner with
    OpenSTA under each of their SDCs. The comparator's SDF is written and timed again as well."""
    build = Path(build)
    mapping_lib = build / "lib" / f"{MAPPING_CORNER}.lib"
    if not mapping_lib.is_file():
        raise PathError(f"{mapping_lib} is missing, and the comparator is mapped onto it")
    written = []
    summary = {}
    for design in DESIGNS:
        target = design_netlist(build, design, mapping_lib)
        read = netlist.read_verilog(target.read_text())
        if read.module != design.name:
            raise PathError(f"{target} holds module {read.module}, not {design.name}")
        cells = used_cells(read)
        functions = netlist.read_functions(build / "char" / MAPPING_CORNER, cells)
        finding = vectors.find_vectors(read, functions)
        digest = manifest.file_digest(target)
        vectors_path(build, design).write_text(json.dumps(vectors.write_vectors(finding, digest), indent=1))
        written += [target, vectors_path(build, design)]
        summary[design.name] = {"netlist": target, "finding": finding, "corners": {}}
        for corner in corners:
            liberty = build / "lib" / f"{corner.name}.lib"
            black_boxes = sorted(set(cells) - library_cells(liberty))
            for case in design.cases:
                work = folder(build) / "sta" / corner.name / case.name
                shutil.rmtree(work, ignore_errors=True)
                found = sta.run_sta(liberty, target, design.name, case.sdc, finding.vectors, work / "paths",
                                    black_boxes)
                boxed_vectors(read, finding.vectors, found, black_boxes)
                record = {"corner": corner.name, "top": design.name, "case": case.name,
                          "liberty": {"path": str(liberty.relative_to(build)),
                                      "sha256": manifest.file_digest(liberty)},
                          "netlist_sha256": digest, "black_boxes": black_boxes, "paths": sta.record(found)}
                if design.sdf:
                    delays = sdf.write(liberty, target, design.name, case.sdc, sdf_path(build, corner.name),
                                       work / "sdf", black_boxes)
                    annotated = sta.run_sta(liberty, target, design.name, case.sdc, finding.vectors,
                                            work / "read_sdf", black_boxes, delays)
                    differing = sorted(name for name in found if (found[name] is None) != (annotated[name] is None))
                    if differing:
                        raise PathError(f"OpenSTA times {', '.join(differing)} on the Liberty or on its SDF alone")
                    record["sdf"] = {"path": str(delays.relative_to(build)), "sha256": manifest.file_digest(delays)}
                    record["sdf_paths"] = sta.record(annotated)
                    written.append(delays)
                sta_path(build, corner.name, case).write_text(json.dumps(record, indent=1))
                written.append(sta_path(build, corner.name, case))
                summary[design.name]["corners"][(corner.name, case.name)] = (
                    len(found), sum(path is not None for path in found.values()), black_boxes)
    for path in written:
        manifest.record(build, path)
    return summary


# bench deck

def spice_net(net):
    """A node name that ngspice reads, such as a_3 for a[3] and n_05_ for _05_."""
    match = re.fullmatch(r"([A-Za-z]\w*)\[(\d+)\]", net)
    if match:
        return f"{match.group(1)}_{match.group(2)}"
    if re.fullmatch(r"[A-Za-z]\w*", net):
        return net
    if re.fullmatch(r"_\w*", net):
        return f"n{net}"
    raise PathError(f"net {net!r} has no ngspice name")


def spice_nets(design):
    if design.assigns:
        raise PathError(f"{design.module} holds assign statements, which the path deck does not draw")
    nets = set(design.inputs) | set(design.outputs)
    for instance in design.instances:
        nets.update(net for _, net in instance.pins)
    names = {net: spice_net(net) for net in sorted(nets)}
    taken = [name.lower() for name in names.values()] + [name.lower() for name in POWER] + ["0"]
    clashes = sorted({name for name in taken if taken.count(name) > 1})
    if clashes:
        raise PathError(f"nets share the ngspice names {clashes}")
    return names


def subcircuit_ports(text, cells):
    """Each cell's port order from the .subckt lines of a netlist."""
    ports = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            ports[fields[1]] = [field for field in fields[2:] if "=" not in field]
    missing = [cell for cell in cells if cell not in ports]
    if missing:
        raise PathError(f"the netlist holds no subcircuit of {', '.join(missing)}")
    return {cell: ports[cell] for cell in cells}


def instance_lines(design, ports, names):
    lines = []
    for instance in design.instances:
        pins = dict(instance.pins)
        nodes = []
        for port in ports[instance.cell]:
            if port in POWER:
                nodes.append(port)
            elif port in pins:
                nodes.append(names[pins[port]])
            else:
                raise PathError(f"instance {instance.name} leaves port {port} of {instance.cell} open")
        extra = sorted(set(pins) - set(ports[instance.cell]))
        if extra:
            raise PathError(f"instance {instance.name} connects {extra}, which {instance.cell} does not have")
        lines.append(f"x{spice_net(instance.name)} {' '.join(nodes)} {instance.cell}")
    return lines


def vector_levels(vector, design):
    """The from and to level of every input bit, in units of VDD."""
    held = dict(vector.held)
    levels = {}
    for bit in design.inputs:
        if bit == vector.input:
            levels[bit] = (0, 1) if vector.edge == "rise" else (1, 0)
        elif bit in held:
            levels[bit] = (held[bit], held[bit])
        else:
            raise PathError(f"vector {vector.name} neither holds nor toggles {bit}")
    return levels


def parts(design):
    """The design split into parts that share no net but its inputs, each with the outputs that it drives.

    The inputs are ideal sources, so each part can be simulated on its own, which keeps a session small."""
    owner = {}

    def root(index):
        while owner.get(index, index) != index:
            index = owner[index]
        return index

    first = {}
    for index, instance in enumerate(design.instances):
        for _, net in instance.pins:
            if net in design.inputs:
                continue
            if net in first:
                owner[root(index)] = root(first[net])
            else:
                first[net] = index
    groups = {}
    for index, instance in enumerate(design.instances):
        groups.setdefault(root(index), []).append(instance)
    found = []
    for members in groups.values():
        nets = {net for instance in members for _, net in instance.pins}
        found.append(replace(design, instances=tuple(members),
                             outputs=tuple(bit for bit in design.outputs if bit in nets)))
    undriven = sorted(set(design.outputs) - {bit for part in found for bit in part.outputs})
    if undriven:
        raise PathError(f"no instance of {design.module} reaches the outputs {undriven}")
    return found


def bench_deck(design, chosen, corner, header, cell_netlist, conventions, constraints, name=None, settle=SETTLE):
    names = spice_nets(design)
    ports = subcircuit_ports(Path(cell_netlist).read_text(), used_cells(design))
    ramp_time = decks.ramp(constraints["transition_s"], conventions, "rise")
    stop = decks.START + ramp_time + settle
    sources, defaults = [], []
    for bit in design.inputs:
        low, high = parameter(bit, "from"), parameter(bit, "to")
        defaults += [f"{low}=0", f"{high}=0"]
        sources.append(f"v{names[bit]} {names[bit]} 0 pwl(0 {{{low}}} {{start}} {{{low}}} {{start+ramp}} {{{high}}})")
    own = constraints.get("port_loads_f", {})
    loads = [f"c{names[bit]} {names[bit]} 0 {decks.number(own.get(bit, constraints['load_f']))}"
             for bit in design.outputs]
    lines = []
    for vector in chosen:
        for bit, (start, end) in vector_levels(vector, design).items():
            lines.append(f"alterparam {parameter(bit, 'from')}={decks.number(start * corner.vdd)}")
            lines.append(f"alterparam {parameter(bit, 'to')}={decks.number(end * corner.vdd)}")
        # a plain write takes the saved nets, and a write line that names them all does not parse
        lines += ["reset", f"tran {decks.number(MAX_STEP)} {decks.number(stop)} 0 {decks.number(MAX_STEP)}",
                  f"write {RAW_NAME}", "destroy all"]
    text = decks.template("paths").substitute(
        top=design.module, corner=corner.name, header=str(header), netlist=str(cell_netlist),
        temp=decks.number(corner.temp), options=decks.OPTIONS, step_control=decks.STEP_CONTROL,
        vdd=decks.number(corner.vdd), start=decks.number(decks.START), ramp=decks.number(ramp_time),
        levels=" ".join(defaults), sources="\n".join(sources), instances="\n".join(instance_lines(design, ports, names)),
        loads="\n".join(loads), saved=" ".join(f"v({name})" for name in sorted(set(names.values()))),
        points="\n".join(lines))
    return Deck(name or f"{design.module}/{corner.name}/paths", text, [Path(header), Path(cell_netlist)],
                len(chosen)), names


def parameter(bit, end):
    return f"{spice_net(bit)}_{end}"


# measurement

def pin_net(design, pin):
    """The net of a point that OpenSTA reports, a port such as a[3] or an instance pin such as _31_/Y."""
    if "/" not in pin:
        if pin in design.inputs or pin in design.outputs:
            return pin
        raise PathError(f"OpenSTA reports {pin}, which is no port of {design.module}")
    name, port = pin.rsplit("/", 1)
    for instance in design.instances:
        if instance.name == name:
            pins = dict(instance.pins)
            if port not in pins:
                raise PathError(f"OpenSTA reports {pin}, and {name} has no pin {port}")
            return pins[port]
    raise PathError(f"OpenSTA reports {pin}, and {design.module} has no instance {name}")


def measure_vector(plot, vector, design, names, vdd, conventions, sta_path_found, where):
    """ngspice's delay of the vector, and its arrival at every point of OpenSTA's path."""
    try:
        time = plot["time"]
        trace = {net: plot[f"v({name})"] for net, name in names.items()}
    except raw.RawError as error:
        raise PathError(f"{where}: {error}") from error
    try:
        for bit, (start, end) in vector_levels(vector, design).items():
            for moment, level in ((0, start), (-1, end)):
                if abs(trace[bit][moment] - level * vdd) > SETTLED * vdd:
                    raise PathError(f"{where}: input {bit} is at {trace[bit][moment]:.3f} V, not at logic {level}")
        before = 1 if vector.output_edge == "fall" else 0
        initial = float(trace[vector.output][0])
        if abs(initial - before * vdd) > SETTLED * vdd:
            raise PathError(f"{where}: {vector.output} starts at {initial:.3f} V, not at logic {before}")
        measure.settled(trace[vector.output], (1 - before) * vdd, vdd, f"{where} output {vector.output}", SETTLED)
        start = measure.crossing(time, trace[vector.input],
                                 conventions[f"input_threshold_pct_{vector.edge}"] / 100 * vdd, vector.edge,
                                 f"{where} input {vector.input}")
        finish = measure.crossing(time, trace[vector.output],
                                  conventions[f"output_threshold_pct_{vector.output_edge}"] / 100 * vdd,
                                  vector.output_edge, f"{where} output {vector.output}")
        arrivals = []
        if sta_path_found is not None:
            for point in sta_path_found.points:
                net = pin_net(design, point.pin)
                crossed = measure.crossing(time, trace[net], conventions[f"output_threshold_pct_{point.edge}"] / 100
                                           * vdd, point.edge, f"{where} at {point.pin}")
                arrivals.append({"pin": point.pin, "edge": point.edge, "sta_s": point.time_s,
                                 "ngspice_s": crossed - start})
    except measure.MeasureError as error:
        raise PathError(f"{where}: {error}") from error
    delay = finish - start
    if not delay > 0:
        raise PathError(f"{where}: the output crosses {-delay * 1e12:.2f} ps before the input")
    return delay, arrivals


def error_pct(sta_delay, spice_delay):
    return 100.0 * abs(sta_delay - spice_delay) / spice_delay


def worst(errors, limit):
    """The vector with the largest error, its error and whether it meets the limit."""
    try:
        return sdf.worst(errors, limit, SPEC_ROW, "no vector is timed, so the path figure has no value")
    except sdf.SdfError as error:
        raise PathError(str(error)) from None


def listed(text, corner_name):
    """The vectors that signoff/pending lists at the corner, each as CASE/VECTOR."""
    found = set()
    for key, _ in pending.parse(text):
        if key.startswith(f"{CHECK}:{corner_name}/"):
            found.add(key.split("/", 1)[1])
    return found


def untimed_vectors(found, rows, corner_name):
    """The vectors that OpenSTA did not time, each of which signoff/pending must list, and no other."""
    unknown = sorted(rows - set(found))
    if unknown:
        raise PathError(f"signoff/pending lists {', '.join(f'{CHECK}:{corner_name}/{name}' for name in unknown)}, "
                        "which the vector list does not hold")
    untimed = sorted(name for name, path in found.items() if path is None)
    unlisted = [name for name in untimed if name not in rows]
    if unlisted:
        raise PathError(f"OpenSTA times no path for {', '.join(unlisted)} at {corner_name}, and signoff/pending "
                        f"does not list them as {CHECK}:{corner_name}/CASE/VECTOR")
    return untimed


def boxed_vectors(design, chosen, found, black_boxes):
    """Checks that each vector OpenSTA left untimed toggles an instance of a cell that the Liberty lacks."""
    cells_of = {instance.name: instance.cell for instance in design.instances}
    for vector in chosen:
        if found[vector.name] is not None:
            continue
        toggled = {cells_of[pin.split("/")[0]] for pin in vector.toggles}
        if not toggled & set(black_boxes):
            raise PathError(f"OpenSTA times no path for {vector.name}, which toggles no cell that the Liberty lacks")


def read_json(path, what):
    try:
        return json.loads(Path(path).read_text())
    except FileNotFoundError as error:
        raise PathError(f"{what} {path} is missing: run ep write") from error
    except json.JSONDecodeError as error:
        raise PathError(f"{what} {path} does not parse: {error}") from error


def timed_set(build, corner_name, design=COMPARATOR, case=None):
    """The netlist, vectors and OpenSTA paths of one case that ep write left, each checked against the files
    it timed."""
    build = Path(build)
    case = case or design.cases[0]
    target = netlist_path(build, design)
    if not target.is_file():
        raise PathError(f"{target} is missing: run ep write")
    digest = manifest.file_digest(target)
    read = netlist.read_verilog(target.read_text())
    finding = vectors.read_vectors(read_json(vectors_path(build, design), "the vector list"))
    where = sta_path(build, corner_name, case)
    record = read_json(where, "the OpenSTA record")
    liberty = build / "lib" / f"{corner_name}.lib"
    try:
        if record["netlist_sha256"] != digest:
            raise PathError(f"{where} timed another netlist than {target}: run ep write")
        if not liberty.is_file() or record["liberty"]["sha256"] != manifest.file_digest(liberty):
            raise PathError(f"{where} timed another Liberty than {liberty}: run ep write")
        found = sta.read_record(record["paths"])
    except (KeyError, TypeError) as error:
        raise PathError(f"{where} lacks {error}") from error
    return read, finding, found, record


# the hand sizer's sum

def receivers(design, functions, net):
    """Every instance input on a net, as (cell, pin)."""
    return [(instance.cell, pin) for instance in design.instances for pin, other in instance.pins
            if other == net and pin in functions[instance.cell].inputs]


def hand_path(design, functions, vector, path, model, loads):
    """Sum of tau (g h + p) over the stages of OpenSTA's path, with g, p, tau and every pin capacitance from
    model, and h the stage's load over its own pin capacitance. None when a stage's cell is not in model."""
    instances = {instance.name: instance for instance in design.instances}
    levels = netlist.evaluate(design, functions, {bit: low for bit, (low, _) in vector_levels(vector, design).items()})
    tau = model["tau"]["value"]
    stages = []
    points = list(path.points)
    for index, point in enumerate(points):
        if "/" not in point.pin:
            continue
        name, pin = point.pin.rsplit("/", 1)
        instance = instances[name]
        function = functions[instance.cell]
        if pin not in function.inputs:
            continue
        following = points[index + 1].pin if index + 1 < len(points) else "nothing"
        if following != f"{name}/{function.output}":
            raise PathError(f"OpenSTA's path of {vector.name} leaves {point.pin} by {following}")
        cell = model["cells"].get(instance.cell)
        if cell is None:
            return None
        side = tuple((other, levels[instance.net(other)]) for other in function.inputs if other != pin)
        key = entry_key(instance.cell, function.output, State(pin, side, None), points[index + 1].edge)
        entry = cell["entries"].get(key)
        if entry is None:
            raise PathError(f"model/ holds no entry {key} for stage {name} of {vector.name}")
        output_net = instance.net(function.output)
        load = loads.get(output_net, 0.0)
        for receiver_cell, receiver_pin in receivers(design, functions, output_net):
            if receiver_cell not in model["cells"]:
                return None
            load += model["cells"][receiver_cell]["c_in_f"][receiver_pin]
        electrical_effort = load / cell["c_in_f"][pin]
        delay = tau * (entry["g"] * electrical_effort + entry["p"])
        stages.append({"instance": name, "entry": key, "g": entry["g"], "p": entry["p"], "load_f": load,
                       "c_in_f": cell["c_in_f"][pin], "h": electrical_effort, "delay_s": delay})
    if not stages:
        raise PathError(f"OpenSTA's path of {vector.name} passes no cell")
    return {"tau_s": tau, "delay_s": sum(stage["delay_s"] for stage in stages), "stages": stages}


def uncovered_pins(design, functions, timed_paths, cells, black_boxes):
    """Each pin of the given cells that lies on no timed path, unless its cell is a black box."""
    on_path = set()
    for path in timed_paths:
        for point in path.points:
            if "/" in point.pin:
                name, pin = point.pin.rsplit("/", 1)
                on_path.add((name, pin))
    cell_of = {instance.name: instance.cell for instance in design.instances}
    reached = {(cell_of[name], pin) for name, pin in on_path if name in cell_of}
    missing = []
    for cell in cells:
        if cell in black_boxes:
            continue
        if cell not in functions:
            missing.append(f"{cell} (no instance)")
            continue
        missing += [f"{cell} {pin}" for pin in functions[cell].inputs if (cell, pin) not in reached]
    return missing


def playback(build, corner_name, design, functions, chosen, sta_record, work):
    """Plays every timed vector in Icarus on its own SDF, and again on the specify models alone."""
    build = Path(build)
    delays, models = sdf_path(build, corner_name), models_path(build, corner_name)
    for path, what in ((delays, "SDF"), (models, "specify models")):
        if not path.is_file():
            raise PathError(f"the {what} {path} is missing: run ep write")
    try:
        if sta_record["sdf"]["sha256"] != manifest.file_digest(delays):
            raise PathError(f"{delays} is not the SDF that ep write timed: run ep write")
        annotated = sta.read_record(sta_record["sdf_paths"])
    except (KeyError, TypeError) as error:
        raise PathError(f"the OpenSTA record of {corner_name} lacks {error}: run ep write") from error
    if sta_record["black_boxes"]:
        raise PathError(f"Icarus cannot play {corner_name}, whose models lack {', '.join(sta_record['black_boxes'])}")
    tree = sdf.parse(delays.read_text())
    work = Path(work)
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    bench_file = work / "playback.v"
    bench_file.write_text(sdf.testbench(design))
    simulation = sdf.compile_playback(models, netlist_path(build, COMPARATOR), bench_file, work / "playback.vvp")
    played = {}
    for vector in chosen:
        if vector.name not in annotated:
            raise PathError(f"OpenSTA did not time {vector.name} on the SDF: run ep write")
        path = annotated[vector.name]
        if path is None:
            continue
        where = f"{vector.name} at {corner_name}"
        levels = vector_levels(vector, design)
        start = {bit: low for bit, (low, _) in levels.items()}
        finish = {bit: high for bit, (_, high) in levels.items()}
        held = {bit: None if bit == vector.input else low for bit, low in start.items()}
        tree_of_vector, kept = sdf.vector_file(tree, design, netlist.evaluate_unknown(design, functions, held), where)
        vector_sdf = work / f"{vector.name}.sdf"
        vector_sdf.write_text(sdf.render(tree_of_vector) + "\n")
        arguments = sdf.plusargs(design, start, finish)
        before = 1 if vector.output_edge == "fall" else 0
        times = {}
        for label, annotation in (("annotated", vector_sdf), ("specify", None)):
            log = sdf.play(simulation, arguments, annotation, work, f"{vector.name}.{label}")
            times[label] = sdf.played_delay(log, vector.output, before, f"{where} ({label})")
        difference = sdf.judge(times["annotated"], times["specify"], path.delay_s, where)
        played[vector.name] = {"icarus_s": times["annotated"] * sdf.FEMTOSECOND,
                               "specify_s": times["specify"] * sdf.FEMTOSECOND, "sta_sdf_s": path.delay_s,
                               "difference_ps": difference / 1000, "conditions": [list(entry) for entry in kept]}
    return played


def read_model(build, corner_name):
    target = Path(build) / "model" / f"{corner_name}.json"
    return read_json(target, "the logical-effort model"), manifest.file_digest(target)


def fresh_vectors(design, finding, functions, found):
    """The vector list found again on the netlist, which must be the one that ep write timed."""
    fresh = vectors.find_vectors(design, functions)
    if fresh.uncovered:
        raise PathError(f"no vector of {design.module} sensitises {', '.join(fresh.uncovered)}")
    names = [vector.name for vector in fresh.vectors]
    if names != [vector.name for vector in finding.vectors] or fresh.vectors != finding.vectors:
        missing = sorted(set(names) - {vector.name for vector in finding.vectors})
        raise PathError(f"the vector list of {design.module} that ep write timed differs from the netlist's own "
                        f"(missing {missing}): run ep write")
    if sorted(found) != sorted(names):
        raise PathError(f"OpenSTA timed {len(found)} vectors of {len(names)} in {design.module}: run ep write")
    return fresh


def run_bench(kit, build, configuration, pending_path, jobs=None):
    values = environment()
    corner = bench_corner(values, configuration)
    build = Path(build)
    conventions = kit.conventions()
    limits = config.spec_limits(configuration)
    rows = listed(Path(pending_path).read_text(), corner.name)
    header, cell_netlist = Path(values["SIGNOFF_HEADER"]), Path(values["SIGNOFF_NETLIST"])
    if not header.is_file() or not cell_netlist.is_file():
        raise PathError(f"signoff's header {header} or netlist {cell_netlist} is missing")
    model, model_digest = read_model(build, corner.name)
    work = Path(values["SIGNOFF_DIR"]).resolve()

    # timed sets and vectors
    plans, cases, found_all, played, decks_to_run = [], {}, {}, {}, []
    for design in DESIGNS:
        for case in design.cases:
            read, finding, found, sta_record = timed_set(build, corner.name, design, case)
            functions = netlist.read_functions(build / "char" / MAPPING_CORNER, used_cells(read))
            fresh = fresh_vectors(read, finding, functions, found)
            constraints = read_constraints(case.sdc.read_text(), conventions)
            loads = output_loads(read, constraints)
            found_all.update({f"{case.name}/{name}": path for name, path in found.items()})
            if design is CHAINS:
                missing = uncovered_pins(read, functions, [path for path in found.values() if path is not None],
                                         config.flight_cells(), sta_record["black_boxes"])
                if missing:
                    raise PathError(f"no timed path of {case.name} at {corner.name} passes {', '.join(missing)}")
            cases[case.name] = {"design": design, "netlist": read, "functions": functions, "found": found,
                                "record": sta_record, "constraints": constraints, "loads": loads,
                                "vectors": fresh.vectors}
            for index, part in enumerate(parts(read)):
                chosen = [vector for vector in fresh.vectors if vector.output in part.outputs]
                if not chosen:
                    continue
                deck, names = bench_deck(part, chosen, corner, header, cell_netlist, conventions, constraints,
                                         f"{design.name}/{corner.name}/{case.name}/part{index}", design.settle)
                decks_to_run.append(deck)
                plans.append((case.name, part, chosen, names))
    untimed_vectors(found_all, rows, corner.name)

    # Icarus playback
    for design in DESIGNS:
        if not design.sdf:
            continue
        for case in design.cases:
            entry = cases[case.name]
            played[case.name] = playback(build, corner.name, entry["netlist"], entry["functions"], entry["vectors"],
                                         entry["record"], work / "ep" / "playback" / corner.name / case.name)
    playback_worst = sdf.worst({f"{case}/{name}": entry["difference_ps"] for case, entries in played.items()
                                for name, entry in entries.items()}, limits.get(PLAYBACK_ROW), PLAYBACK_ROW)

    # transistor-level paths
    results = Runner(work / "ep", jobs or 1, root=work).run(decks_to_run)
    measured = {}
    for deck, result, (case_name, part, chosen, names) in zip(decks_to_run, results, plans):
        try:
            plots = raw.read(result.raw)
        except raw.RawError as error:
            raise PathError(f"the raw file of {deck.name} does not read: {error}") from error
        if len(plots) != len(chosen):
            raise PathError(f"{deck.name} holds {len(plots)} plots for {len(chosen)} vectors")
        found = cases[case_name]["found"]
        for plot, vector in zip(plots, chosen):
            measured[(case_name, vector.name)] = measure_vector(
                plot, vector, part, names, corner.vdd, conventions, found[vector.name],
                f"{vector.name} of {case_name} at {corner.name}")

    designs, errors, hand_errors = {}, {}, {}
    for case_name, entry in cases.items():
        case_errors, rows_of_case, vectors_of_case = {}, [], {}
        for vector in entry["vectors"]:
            path = entry["found"][vector.name]
            spice_delay, arrivals = measured[(case_name, vector.name)]
            item = {"input": vector.input, "edge": vector.edge, "output": vector.output,
                    "output_edge": vector.output_edge, "held": dict(vector.held), "ngspice_s": spice_delay,
                    "sta_s": None if path is None else path.delay_s, "arrivals": arrivals}
            label = f"{case_name}/{vector.name}"
            if path is None:
                item["listed"] = f"{CHECK}:{corner.name}/{label}"
            else:
                item["error_pct"] = case_errors[vector.name] = errors[label] = error_pct(path.delay_s, spice_delay)
                if case_name in played:
                    item["playback"] = played[case_name][vector.name]
                if entry["design"] is CHAINS:
                    hand = hand_path(entry["netlist"], entry["functions"], vector, path, model, entry["loads"])
                    if hand is None:
                        raise PathError(f"a stage of {label} is a cell that model/ does not describe")
                    hand["error_pct"] = hand_errors[label] = error_pct(hand["delay_s"], spice_delay)
                    item["hand"] = hand
            vectors_of_case[vector.name] = item
        designs[case_name] = {"design": entry["design"].name, "netlist_sha256": entry["record"]["netlist_sha256"],
                              "constraints": entry["constraints"], "timed": len(case_errors),
                              "sta_vs_spice_worst_pct": worst(case_errors, limits.get(SPEC_ROW)),
                              "vectors": vectors_of_case}
    if not hand_errors:
        raise PathError(f"no chain is timed at {corner.name}, so {HAND_ROW} has no value")
    hand_worst = max(hand_errors, key=lambda label: (hand_errors[label], label))
    record = {"corner": corner.as_dict(), "liberty": cases[COMPARATOR.cases[0].name]["record"]["liberty"],
              "sta_vs_spice_worst_pct": worst(errors, limits.get(SPEC_ROW)),
              "icarus_vs_sta_worst_ps": playback_worst,
              HAND_ROW: {"value": hand_errors[hand_worst], "vector": hand_worst, "limit": None},
              "timed": len(errors), "listed": sorted(rows), "designs": designs,
              "runs": {deck.name: result.digest for deck, result in zip(decks_to_run, results)},
              "model_sha256": model_digest,
              "views": {"sdf_sha256": cases[COMPARATOR.cases[0].name]["record"]["sdf"]["sha256"],
                        "models_sha256": manifest.file_digest(models_path(build, corner.name))}}
    target = record_path(build, corner.name)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(json.dumps(record, indent=1))
    return record
