import functools
import hashlib
import importlib.metadata
import itertools
import json
import os
import re
import shutil
import subprocess
import tempfile
import threading
from pathlib import Path

from liberty.parser import parse_liberty

REFERENCE_CORNER = "tt_025C_1v80"
KEPT_INCLUDE = re.compile(r"^\s*\.include\s+(continuous/(?:parameters|models)_\w+\.spice)\s*$", re.IGNORECASE)
UNITS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15,
         "w": 1.0, "mw": 1e-3, "uw": 1e-6, "nw": 1e-9, "pw": 1e-12, "fw": 1e-15,
         "f": 1.0, "mf": 1e-3, "uf": 1e-6, "nf": 1e-9, "pf": 1e-12, "ff": 1e-15}
HEADER_NUMBERS = (
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library", "nom_voltage", "nom_temperature", "nom_process",
    "default_max_transition", "default_fanout_load",
)
HEADER_STRINGS = (
    "time_unit", "voltage_unit", "current_unit", "leakage_power_unit", "pulling_resistance_unit",
    "delay_model", "in_place_swap_mode",
)


_header_lock = threading.Lock()


class KitError(Exception):
    pass


def unquote(value):
    return str(value).strip().strip('"')


def scale(unit_text, what):
    match = re.fullmatch(r"\s*([0-9.]+)\s*([a-zA-Z]+)\s*", unit_text)
    if not match or match.group(2).lower() not in UNITS:
        raise KitError(f"cannot read the {what} {unit_text!r}")
    return float(match.group(1)) * UNITS[match.group(2).lower()]


def numbers(index):
    text = unquote(index[0] if isinstance(index, list) else index)
    return [float(item) for item in text.split(",")]


def device_lines(text):
    """Device instances of a subcircuit as (name, nodes, model, parameters)."""
    found = []
    for line in text.splitlines()[1:-1]:
        fields = line.split()
        if not fields or fields[0][0] not in "xXmM":
            continue
        plain = [field for field in fields if "=" not in field]
        parameters = dict(field.split("=", 1) for field in fields if "=" in field)
        found.append((plain[0], plain[1:-1], plain[-1], parameters))
    return found


@functools.cache
def _parsed(path):
    return parse_liberty(Path(path).read_text())


def _digest(data):
    return hashlib.sha256(data).hexdigest()


@functools.cache
def reader_digest():
    """A hash of this reader and of the Liberty parser that it runs."""
    version = importlib.metadata.version("liberty-parser")
    return _digest(Path(__file__).read_bytes() + b"\0liberty-parser " + version.encode())


def read_header(path):
    """The conventions, index grids and max_capacitance of every cell of a Liberty file, as plain data."""
    library = _parsed(str(path))
    conventions = {}
    for key in HEADER_NUMBERS + HEADER_STRINGS:
        value = library[key]
        if value is None:
            raise KitError(f"{path} has no {key}")
        conventions[key] = float(value) if key in HEADER_NUMBERS else unquote(value)
    capacitance = library.get_attributes("capacitive_load_unit")
    if not capacitance:
        raise KitError(f"{path} has no capacitive_load_unit")
    value, unit = capacitance[0]
    conventions["capacitive_load_unit"] = [float(value), unquote(unit)]
    conventions["voltage_map"] = {unquote(net): float(volts) for net, volts in library.get_attributes("voltage_map")}
    conventions["seconds_per_time_unit"] = scale(conventions["time_unit"], "time unit")
    conventions["watts_per_leakage_unit"] = scale(conventions["leakage_power_unit"], "leakage power unit")
    conventions["farads_per_cap_unit"] = float(value) * scale(f"1{unquote(unit)}", "capacitive load unit")
    cells = {}
    for group in library.get_groups("cell"):
        grid, limits = None, {}
        for pin in group.get_groups("pin"):
            limit = pin["max_capacitance"]
            limits[unquote(pin.args[0])] = None if limit is None else float(limit) * conventions["farads_per_cap_unit"]
            for timing in pin.get_groups("timing"):
                for table in timing.get_groups("cell_rise"):
                    if grid is None:
                        grid = [[item * conventions["seconds_per_time_unit"] for item in numbers(table["index_1"])],
                                [item * conventions["farads_per_cap_unit"] for item in numbers(table["index_2"])]]
        name = unquote(group.args[0])
        if name in cells:
            raise KitError(f"cell {name} stands twice in {path}")
        cells[name] = {"index_grid": grid, "max_capacitance": limits}
    return {"conventions": conventions, "cells": cells}


def cached_header(path, folder):
    """The header of a Liberty file from its copy in folder, parsed again when the file or this reader changed.

    A copy that does not parse fails with its path, since a build that cannot trust its own files must stop.
    """
    path = Path(path)
    key = {"liberty": str(path), "liberty_sha256": _digest(path.read_bytes()), "reader_sha256": reader_digest()}
    target = Path(folder) / f"{path.stem}.json"
    if target.exists():
        try:
            kept = json.loads(target.read_text())
            if not isinstance(kept, dict) or not isinstance(kept.get("conventions"), dict) \
                    or not isinstance(kept.get("cells"), dict):
                raise ValueError("it holds no conventions or no cells")
        except (ValueError, UnicodeDecodeError) as error:
            raise KitError(f"the kit header cache {target} does not parse: {error}") from error
        if all(kept.get(name) == value for name, value in key.items()):
            return kept
    header = dict(key, **read_header(path))
    target.parent.mkdir(parents=True, exist_ok=True)
    partial = target.with_name(f"{target.name}.{os.getpid()}.{threading.get_ident()}.part")
    partial.write_text(json.dumps(header, indent=1, sort_keys=True))
    os.replace(partial, target)
    return header


@functools.cache
def _subcircuits(path):
    found = {}
    lines = Path(path).read_text().splitlines()
    start = None
    for number, line in enumerate(lines):
        lowered = line.lower()
        if lowered.startswith(".subckt"):
            start = number
        elif lowered.startswith(".ends") and start is not None:
            fields = lines[start].split()
            found[fields[1]] = (fields[2:], "\n".join(lines[start:number + 1]))
            start = None
    return found


def subcircuit_in(path, cell):
    """Ports and text of one subcircuit of a SPICE file, such as signoff's netlist of a bench's cell."""
    found = _subcircuits(str(path)).get(cell)
    if found is None:
        raise KitError(f"cell {cell} is not in {path}")
    return list(found[0]), found[1]


@functools.cache
def _macro_sizes(path):
    sizes = {}
    current = None
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if fields[:1] == ["MACRO"] and len(fields) > 1:
            current = fields[1]
        elif fields[:1] == ["SIZE"] and current:
            sizes[current] = float(fields[1]) * float(fields[3])
        elif fields[:1] == ["END"] and len(fields) > 1 and fields[1] == current:
            current = None
    return sizes


class Kit:
    def __init__(self, name=None, root=None, library="sky130_fd_sc_hd", header_cache=None):
        self.name = name or os.environ.get("PDK") or "sky130A"
        self.root = Path(root or os.environ.get("PDK_ROOT") or "/opt/pdk")
        self.library = library
        self.header_cache = None if header_cache is None else Path(header_cache)
        self._header = None
        kit = self.root / self.name
        if not kit.is_dir():
            raise KitError(f"kit {self.name} not found at {kit}")
        if not (kit / "libs.ref" / library).is_dir():
            raise KitError(f"library {library} of kit {self.name} not found at {kit / 'libs.ref' / library}")
        for path in (self.liberty_path, self.spice_path, self.lef_path, self.verilog_path, self.models_path):
            if not path.is_file():
                raise KitError(f"kit {self.name} lacks {path}")

    @property
    def reference(self):
        return self.root / self.name / "libs.ref" / self.library

    @property
    def liberty_path(self):
        return self.reference / "lib" / f"{self.library}__{REFERENCE_CORNER}.lib"

    @property
    def spice_path(self):
        return self.reference / "spice" / f"{self.library}.spice"

    @property
    def lef_path(self):
        return self.reference / "lef" / f"{self.library}.lef"

    @property
    def verilog_path(self):
        return self.reference / "verilog" / f"{self.library}.v"

    @property
    def primitives_path(self):
        return self.reference / "verilog" / "primitives.v"

    @property
    def models_path(self):
        return self.root / self.name / "libs.tech" / "combined" / "sky130.lib.spice"

    def header(self):
        with _header_lock:
            if self._header is None:
                if self.header_cache is None:
                    self._header = read_header(self.liberty_path)
                else:
                    self._header = cached_header(self.liberty_path, self.header_cache)
        return self._header

    def conventions(self):
        return json.loads(json.dumps(self.header()["conventions"]))

    def _cell(self, cell):
        found = self.header()["cells"].get(cell)
        if found is None:
            raise KitError(f"cell {cell} is not in {self.liberty_path}")
        return found

    def index_grid(self, cell):
        grid = self._cell(cell)["index_grid"]
        if grid is None:
            raise KitError(f"cell {cell} has no cell_rise table in {self.liberty_path}")
        return list(grid[0]), list(grid[1])

    def max_capacitance(self, cell, pin):
        limits = self._cell(cell)["max_capacitance"]
        if pin not in limits:
            raise KitError(f"cell {cell} has no pin {pin}")
        if limits[pin] is None:
            raise KitError(f"pin {pin} of {cell} has no max_capacitance")
        return limits[pin]

    def subcircuit(self, cell):
        return subcircuit_in(self.spice_path, cell)

    def devices(self, cell):
        _, text = self.subcircuit(cell)
        return {model for _, _, model, _ in device_lines(text)}

    def area(self, cell):
        area = _macro_sizes(str(self.lef_path)).get(cell)
        if area is None:
            raise KitError(f"cell {cell} is not in {self.lef_path}")
        return area

    def _section(self, process):
        lines = self.models_path.read_text().splitlines()
        inside, section = False, []
        for line in lines:
            fields = line.split()
            if fields[:2] == [".lib", process]:
                inside = True
                continue
            if inside and fields[:1] == [".endl"]:
                return section
            if inside:
                section.append(line)
        raise KitError(f"process {process} has no section in {self.models_path}")

    def header_files(self, process="tt"):
        folder = self.models_path.parent
        return [folder / match.group(1) for match in map(KEPT_INCLUDE.match, self._section(process)) if match]

    def model_header(self, process="tt"):
        lines = [f"* generated by epsilon_sheet.kit from the {process} section of {self.models_path}",
                 "* with its parameter and continuous model files only"]
        lines += [line.strip() for line in self._section(process) if line.strip().lower().startswith(".param")]
        lines += [f".include {path}" for path in self.header_files(process)]
        return "\n".join(lines) + "\n"

    def defined_models(self, process="tt"):
        names = set()
        for path in self.header_files(process):
            for line in path.read_text(errors="replace").splitlines():
                fields = line.split()
                if len(fields) > 1 and fields[0].lower() in (".subckt", ".model"):
                    names.add(fields[1].lower())
        return names

    def functional_outputs(self, cell, inputs, output):
        if shutil.which("iverilog") is None or shutil.which("vvp") is None:
            raise KitError("iverilog and vvp must be on PATH to evaluate the kit's functional Verilog")
        if not self.primitives_path.is_file():
            raise KitError(f"kit {self.name} lacks {self.primitives_path}")
        vectors = list(itertools.product((0, 1), repeat=len(inputs)))
        wires = "\n".join(f"    reg {pin};" for pin in inputs)
        ports = ", ".join([f".{output}({output})"] + [f".{pin}({pin})" for pin in inputs])
        steps = "\n".join(
            "        " + " ".join(f"{pin} = {bit};" for pin, bit in zip(inputs, bits))
            + f' #1 $display("%b", {output});'
            for bits in vectors
        )
        bench = (f"`timescale 1ns/1ps\nmodule bench;\n{wires}\n    wire {output};\n"
                 f"    {cell} dut ({ports});\n    initial begin\n{steps}\n        $finish;\n    end\nendmodule\n")
        with tempfile.TemporaryDirectory(prefix="ep-verilog-") as folder:
            folder = Path(folder)
            (folder / "bench.v").write_text(bench)
            # the functional variant without power pins is the one whose ports match the bench
            compiled = subprocess.run(
                ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#0", "-s", "bench",
                 "-o", str(folder / "bench.vvp"), str(self.primitives_path), str(self.verilog_path),
                 str(folder / "bench.v")],
                capture_output=True, text=True, check=False,
            )
            if compiled.returncode != 0:
                raise KitError(f"iverilog failed on {cell}: {compiled.stderr.strip()[-2000:]}")
            ran = subprocess.run(["vvp", "-n", str(folder / "bench.vvp")], capture_output=True, text=True,
                                 check=False)
            if ran.returncode != 0:
                raise KitError(f"vvp failed on {cell}: {ran.stderr.strip()[-2000:]}")
        values = [line.strip() for line in ran.stdout.splitlines() if line.strip() in ("0", "1", "x", "z")]
        if len(values) != len(vectors) or any(value not in ("0", "1") for value in values):
            raise KitError(f"{cell}: the functional Verilog gave {values} for {len(vectors)} vectors")
        return {bits: int(value) for bits, value in zip(vectors, values)}
