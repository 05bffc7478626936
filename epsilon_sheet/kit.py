import functools
import itertools
import os
import pathlib
import re
import shutil
import subprocess
import tempfile

import numpy
from liberty.parser import LibertyParserError, parse_liberty
from liberty.types import EscapedString

REFERENCE_CORNER = "tt_025C_1v80"

NUMBER_ATTRIBUTES = (
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
    "nom_voltage",
    "nom_temperature",
    "nom_process",
    "default_max_transition",
    "default_fanout_load",
)

STRING_ATTRIBUTES = (
    "time_unit",
    "voltage_unit",
    "current_unit",
    "leakage_power_unit",
    "pulling_resistance_unit",
    "delay_model",
    "in_place_swap_mode",
)

PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}

IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


class KitError(Exception):
    pass


def _read_text(path, what):
    try:
        return pathlib.Path(path).read_text()
    except OSError as error:
        raise KitError(f"cannot read the {what} {path}: {error.strerror}") from error


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.strip())
    return lines


def _text(value):
    if isinstance(value, EscapedString):
        return str(value.value)
    if isinstance(value, str):
        return value.strip('"')
    return None


def _number(value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        return None
    return float(value)


def _unit_scale(text, base, what):
    match = re.fullmatch(r"\s*([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)\s*([A-Za-z]+)\s*", text)
    unit = match.group(2).lower() if match else ""
    prefix = unit[: -len(base)]
    if not match or not unit.endswith(base) or prefix not in PREFIXES:
        raise KitError(f"garbled {what} {text!r} in the kit's Liberty header")
    return float(match.group(1)) * PREFIXES[prefix]


@functools.cache
def _liberty_library(path):
    text = _read_text(path, "Liberty file")
    try:
        library = parse_liberty(text)
    except LibertyParserError as error:
        raise KitError(f"cannot parse the Liberty file {path}: {error}") from error
    if library.group_name != "library":
        raise KitError(f"{path} does not hold a Liberty library group")
    return library


@functools.cache
def _liberty_cells(path):
    return {_text(group.args[0]): group for group in _liberty_library(path).get_groups("cell") if group.args}


@functools.cache
def _spice_index(path):
    index = {}
    name = None
    for line in _logical_lines(_read_text(path, "SPICE netlist")):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise KitError(f"a .subckt line without a name in {path}")
            name = words[1].lower()
            ports = [word for word in words[2:] if "=" not in word]
            index[name] = {"ports": ports, "body": []}
        elif keyword == ".ends":
            name = None
        elif name is not None and not line.startswith("*"):
            index[name]["body"].append(line)
    return index


@functools.cache
def _spice_texts(path):
    texts = {}
    block = None
    for raw in _read_text(path, "SPICE netlist").splitlines():
        words = raw.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1:
            block = [raw]
            texts[words[1].lower()] = block
        elif block is not None:
            block.append(raw)
            if words and words[0].lower() == ".ends":
                block = None
    return {name: "\n".join(lines) + "\n" for name, lines in texts.items()}


@functools.cache
def _lef_sizes(path):
    sizes = {}
    macro = None
    for line in _read_text(path, "LEF file").splitlines():
        words = line.replace(";", " ; ").split()
        if not words:
            continue
        if words[0] == "MACRO" and len(words) > 1:
            macro = words[1]
            sizes[macro] = None
        elif macro is not None and words[0] == "END" and len(words) > 1 and words[1] == macro:
            macro = None
        elif macro is not None and words[0] == "SIZE":
            try:
                if len(words) < 4 or words[2] != "BY":
                    raise ValueError
                sizes[macro] = (float(words[1]), float(words[3]))
            except ValueError:
                raise KitError(f"garbled SIZE of MACRO {macro} in {path}: {line.strip()!r}") from None
    return sizes


@functools.cache
def _model_section(path, process):
    parameters = []
    includes = []
    inside = False
    found = False
    directory = pathlib.Path(path).parent
    continuous = directory / "continuous"
    for line in _logical_lines(_read_text(path, "model library")):
        words = line.split()
        if not words or line.startswith("*"):
            continue
        keyword = words[0].lower()
        if not inside:
            if keyword == ".lib" and len(words) == 2 and words[1] == process:
                inside = found = True
            continue
        if keyword == ".endl":
            break
        if keyword == ".param":
            parameters.append(line)
        elif keyword == ".include" and len(words) == 2:
            file = (directory / words[1].strip("\"'")).resolve()
            if file.parent == continuous.resolve():
                includes.append(file)
        else:
            raise KitError(f"unexpected line {line!r} in the .lib {process} section of {path}")
    if not found:
        raise KitError(f"no .lib {process} section in {path}")
    if not includes:
        raise KitError(f"the .lib {process} section of {path} includes no continuous model file")
    return tuple(parameters), tuple(includes)


@functools.cache
def _defined_names(path):
    names = set()
    for line in _read_text(path, "model file").splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() in (".subckt", ".model"):
            names.add(words[1].lower())
    return frozenset(names)


class Kit:
    def __init__(self, name=None, root=None, library="sky130_fd_sc_hd"):
        self.name = name or os.environ.get("PDK") or "sky130A"
        self.root = pathlib.Path(root or os.environ.get("PDK_ROOT") or "/opt/pdk")
        self.library = library
        self.path = self.root / self.name
        if not self.path.is_dir():
            raise KitError(f"kit {self.name} not found: {self.path} is not a directory")
        self.library_path = self.path / "libs.ref" / library
        if not self.library_path.is_dir():
            raise KitError(f"library {library} not found in kit {self.name}: {self.library_path} is not a directory")

    def __repr__(self):
        return f"Kit({self.name!r}, {str(self.root)!r}, {self.library!r})"

    @property
    def liberty_path(self):
        return self.library_path / "lib" / f"{self.library}__{REFERENCE_CORNER}.lib"

    @property
    def spice_path(self):
        return self.library_path / "spice" / f"{self.library}.spice"

    @property
    def lef_path(self):
        return self.library_path / "lef" / f"{self.library}.lef"

    @property
    def verilog_path(self):
        return self.library_path / "verilog" / f"{self.library}.v"

    @property
    def primitives_path(self):
        return self.library_path / "verilog" / "primitives.v"

    @property
    def models_path(self):
        return self.path / "libs.tech" / "combined" / "sky130.lib.spice"

    def cell_name(self, cell):
        """Full kit name of a cell given either as inv_1 or as sky130_fd_sc_hd__inv_1."""
        prefix = f"{self.library}__"
        return cell if cell.startswith(prefix) else prefix + cell

    def conventions(self):
        library = _liberty_library(str(self.liberty_path))

        def attribute(key):
            values = library.get_attributes(key)
            if not values:
                raise KitError(f"the Liberty header of {self.liberty_path} has no {key}")
            if len(values) > 1:
                raise KitError(f"the Liberty header of {self.liberty_path} has {len(values)} {key} attributes")
            return values[0]

        result = {}
        for key in NUMBER_ATTRIBUTES:
            value = _number(attribute(key))
            if value is None:
                raise KitError(f"garbled {key} {attribute(key)!r} in {self.liberty_path}, a number is expected")
            result[key] = value
        for key in STRING_ATTRIBUTES:
            value = _text(attribute(key))
            if not value:
                raise KitError(f"garbled {key} {attribute(key)!r} in {self.liberty_path}, a string is expected")
            result[key] = value

        load_unit = attribute("capacitive_load_unit")
        if not (isinstance(load_unit, list) and len(load_unit) == 2
                and _number(load_unit[0]) is not None and _text(load_unit[1])):
            raise KitError(f"garbled capacitive_load_unit {load_unit!r} in {self.liberty_path}")
        result["capacitive_load_unit"] = (_number(load_unit[0]), _text(load_unit[1]))

        voltage_map = {}
        for entry in library.get_attributes("voltage_map"):
            if not (isinstance(entry, list) and len(entry) == 2
                    and _text(entry[0]) and _number(entry[1]) is not None):
                raise KitError(f"garbled voltage_map {entry!r} in {self.liberty_path}")
            voltage_map[_text(entry[0])] = _number(entry[1])
        if not voltage_map:
            raise KitError(f"the Liberty header of {self.liberty_path} has no voltage_map")
        result["voltage_map"] = voltage_map

        result["seconds_per_time_unit"] = _unit_scale(result["time_unit"], "s", "time_unit")
        value, unit = result["capacitive_load_unit"]
        result["farads_per_cap_unit"] = value * _unit_scale(f"1{unit}", "f", "capacitive_load_unit")
        result["watts_per_leakage_unit"] = _unit_scale(result["leakage_power_unit"], "w", "leakage_power_unit")
        return result

    def _liberty_cell(self, cell):
        name = self.cell_name(cell)
        group = _liberty_cells(str(self.liberty_path)).get(name)
        if group is None:
            raise KitError(f"cell {name} is not in the Liberty file {self.liberty_path}")
        return group

    def _liberty_pin(self, cell, pin):
        for group in self._liberty_cell(cell).get_groups("pin"):
            if group.args and _text(group.args[0]) == pin:
                return group
        raise KitError(f"cell {self.cell_name(cell)} has no pin {pin} in {self.liberty_path}")

    def index_grid(self, cell):
        name = self.cell_name(cell)
        outputs = [group for group in self._liberty_cell(cell).get_groups("pin")
                   if _text(group.get("direction")) == "output"]
        if len(outputs) != 1:
            raise KitError(f"cell {name} has {len(outputs)} output pins in {self.liberty_path}, one is expected")
        tables = [table for timing in outputs[0].get_groups("timing") for table in timing.get_groups("cell_rise")]
        if not tables:
            raise KitError(f"cell {name} has no cell_rise table in {self.liberty_path}")
        units = self.conventions()
        slews = self._index(name, tables[0], "index_1", units["seconds_per_time_unit"])
        loads = self._index(name, tables[0], "index_2", units["farads_per_cap_unit"])
        return slews, loads

    def _index(self, name, table, key, scale):
        what = f"{key} of the first cell_rise table of {name} in {self.liberty_path}"
        if key not in table:
            raise KitError(f"no {what}")
        try:
            values = numpy.asarray(table.get_array(key), dtype=float).ravel()
        except (ValueError, TypeError) as error:
            raise KitError(f"garbled {what}: {error}") from error
        if values.size == 0 or not numpy.all(numpy.isfinite(values)):
            raise KitError(f"garbled {what}: {values.tolist()}")
        if values[0] <= 0 or numpy.any(numpy.diff(values) <= 0):
            raise KitError(f"{what} is not positive and strictly ascending: {values.tolist()}")
        return [float(value) * scale for value in values]

    def max_capacitance(self, cell, pin):
        value = self._liberty_pin(cell, pin).get("max_capacitance")
        if value is None:
            raise KitError(f"pin {pin} of {self.cell_name(cell)} has no max_capacitance in {self.liberty_path}")
        number = _number(value)
        if number is None or not number > 0:
            raise KitError(f"garbled max_capacitance {value!r} of pin {pin} of {self.cell_name(cell)}")
        return number * self.conventions()["farads_per_cap_unit"]

    def _spice_cell(self, cell):
        name = self.cell_name(cell)
        entry = _spice_index(str(self.spice_path)).get(name.lower())
        if entry is None:
            raise KitError(f"cell {name} is not in the SPICE netlist {self.spice_path}")
        return entry

    def subcircuit(self, cell):
        ports = list(self._spice_cell(cell)["ports"])
        text = _spice_texts(str(self.spice_path))[self.cell_name(cell).lower()]
        return ports, text

    def devices(self, cell):
        index = _spice_index(str(self.spice_path))
        models = set()
        pending = [self.cell_name(cell).lower()]
        visited = set()
        while pending:
            name = pending.pop()
            if name in visited:
                continue
            visited.add(name)
            entry = index.get(name)
            if entry is None:
                raise KitError(f"cell {name} is not in the SPICE netlist {self.spice_path}")
            for line in entry["body"]:
                words = [word for word in line.split() if "=" not in word]
                element = words[0][0].lower()
                if element == "x" and len(words) > 1:
                    model = words[-1].lower()
                elif element == "m" and len(words) > 5:
                    model = words[5].lower()
                else:
                    raise KitError(f"unexpected line {line!r} in cell {name} of {self.spice_path}")
                # Kit cells that instantiate other kit cells are expanded down to devices
                if model in index:
                    pending.append(model)
                else:
                    models.add(model)
        return models

    def area(self, cell):
        name = self.cell_name(cell)
        sizes = _lef_sizes(str(self.lef_path))
        if name not in sizes:
            raise KitError(f"cell {name} has no MACRO in the LEF file {self.lef_path}")
        if sizes[name] is None:
            raise KitError(f"MACRO {name} in the LEF file {self.lef_path} has no SIZE")
        width, height = sizes[name]
        if not (width > 0 and height > 0):
            raise KitError(f"MACRO {name} in the LEF file {self.lef_path} has SIZE {width} BY {height}")
        return width * height

    def model_header(self, process="tt"):
        parameters, includes = _model_section(str(self.models_path), process)
        lines = [f"* Generated by epsilon_sheet.kit from the .lib {process} section of {self.models_path},"
                 " keeping its parameters and continuous model files and dropping the legacy discrete includes"]
        lines += parameters
        lines += [f'.include "{file}"' for file in includes]
        return "\n".join(lines) + "\n"

    def header_files(self, process="tt"):
        return list(_model_section(str(self.models_path), process)[1])

    def defined_models(self, process="tt"):
        names = set()
        for file in self.header_files(process):
            names |= _defined_names(str(file))
        return names

    def functional_outputs(self, cell, inputs, output):
        """Output of the kit's functional Verilog model for every input vector, keyed by the tuple of input values.

        The kit file holds four models per cell. Compiling it with FUNCTIONAL and without USE_POWER_PINS selects
        the functional model without power pins, which takes the logic ports only. The whole file compiles in
        a fraction of a second, so no module is extracted.
        """
        name = self.cell_name(cell)
        for port in [*inputs, output]:
            if not IDENTIFIER.fullmatch(port):
                raise KitError(f"pin name {port!r} of {name} is not a Verilog identifier")
        if len(set(inputs)) != len(inputs) or output in inputs:
            raise KitError(f"pins of {name} repeat: inputs {inputs}, output {output}")
        compiler = shutil.which("iverilog")
        runner = shutil.which("vvp")
        if compiler is None or runner is None:
            raise KitError(f"Icarus Verilog (iverilog and vvp) is not on PATH, needed to evaluate {name}")
        for path, what in ((self.verilog_path, "functional Verilog"), (self.primitives_path, "Verilog primitives")):
            if not path.is_file():
                raise KitError(f"the kit's {what} {path} does not exist")

        vectors = list(itertools.product((0, 1), repeat=len(inputs)))
        connections = ", ".join(f".{port}({port})" for port in [*inputs, output])
        bench = ["`timescale 1ns / 1ps", "module bench;"]
        if inputs:
            bench.append(f"    reg {', '.join(inputs)};")
        bench += [f"    wire {output};", f"    {name} cell ({connections});", "    initial begin"]
        for number, vector in enumerate(vectors):
            assignments = " ".join(f"{port} = 1'b{value};" for port, value in zip(inputs, vector))
            bench.append(f'        {assignments} #1 $display("vector %0d %b", {number}, {output});')
        bench += ["        $finish;", "    end", "endmodule", ""]

        with tempfile.TemporaryDirectory(prefix="epsilon_sheet_functional_") as folder:
            folder = pathlib.Path(folder)
            (folder / "bench.v").write_text("\n".join(bench))
            # The kit's sequential models place `UNIT_DELAY before instance names, so define it empty
            command = [compiler, "-Wportbind", "-DFUNCTIONAL", "-DUNIT_DELAY=", "-o", str(folder / "bench.vvp"),
                       str(folder / "bench.v"), str(self.primitives_path), str(self.verilog_path)]
            compiled = subprocess.run(command, capture_output=True, text=True, cwd=folder)
            messages = (compiled.stdout + compiled.stderr).strip()
            if compiled.returncode != 0 or "dangling input port" in messages:
                raise KitError(f"Icarus could not compile the functional model of {name} "
                               f"with inputs {inputs} and output {output}: {messages}")
            simulated = subprocess.run([runner, "-n", str(folder / "bench.vvp")],
                                       capture_output=True, text=True, cwd=folder)
        if simulated.returncode != 0:
            raise KitError(f"vvp failed on the functional model of {name}: {(simulated.stdout + simulated.stderr).strip()}")

        results = {}
        for line in simulated.stdout.splitlines():
            words = line.split()
            if len(words) == 3 and words[0] == "vector" and words[1].isdigit():
                number = int(words[1])
                if words[2] not in ("0", "1"):
                    raise KitError(f"output {output} of {name} is {words[2]} for inputs "
                                   f"{dict(zip(inputs, vectors[number]))} in the functional model")
                results[vectors[number]] = int(words[2])
        if len(results) != len(vectors):
            raise KitError(f"the functional model of {name} gave {len(results)} of {len(vectors)} vectors: "
                           f"{simulated.stdout.strip()}")
        return results
