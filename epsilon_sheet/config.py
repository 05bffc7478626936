import tomllib
from dataclasses import dataclass
from pathlib import Path


MODEL_TEMPERATURES = (-40.0, 125.0)


class ConfigError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    lib: tuple = ()

    @property
    def extrapolated(self):
        low, high = MODEL_TEMPERATURES
        return not low <= self.temp <= high

    @property
    def extrapolation_note(self):
        if not self.extrapolated:
            return None
        low, high = MODEL_TEMPERATURES
        return (f"{self.temp:g} C lies outside the device models' {low:g} to {high:g} C range, "
                f"so every figure at {self.name} is extrapolated")

    def as_dict(self):
        entry = {"name": self.name, "process": self.process, "vdd": self.vdd, "temp": self.temp}
        if self.extrapolated:
            entry["extrapolated"] = self.extrapolation_note
        return entry


def load(path="signoff/hd.toml", root="."):
    root = Path(root)
    tables = []
    seen = set()

    def read(relative):
        target = (root / relative).resolve()
        if target in seen:
            raise ConfigError(f"{relative} is included twice")
        seen.add(target)
        try:
            data = tomllib.loads(target.read_text())
        except FileNotFoundError as error:
            raise ConfigError(f"configuration {relative} not found") from error
        except tomllib.TOMLDecodeError as error:
            raise ConfigError(f"configuration {relative} does not parse: {error}") from error
        tables.append(data)
        included = data.get("include")
        if included:
            read(included)

    read(path)
    return tables


def corners(path="signoff/hd.toml", root="."):
    merged = {}
    order = []
    for table in load(path, root):
        for entry in table.get("corner", []):
            name = entry.get("name")
            if not name:
                raise ConfigError(f"a [[corner]] in {path} has no name")
            if name not in merged:
                merged[name] = {}
                order.append(name)
            merged[name].update(entry)
    result = []
    for name in order:
        entry = merged[name]
        missing = [key for key in ("process", "vdd", "temp") if key not in entry]
        if missing:
            raise ConfigError(f"corner {name} lacks {', '.join(missing)}")
        result.append(Corner(name, entry["process"], float(entry["vdd"]), float(entry["temp"]),
                             tuple(entry.get("lib", ()))))
    return result


def corner(name, path="signoff/hd.toml", root="."):
    for item in corners(path, root):
        if item.name == name:
            return item
    raise ConfigError(f"corner {name} is not in {path}")


def benches(path="signoff/hd.toml", root="."):
    names = []
    for table in load(path, root):
        names.extend(entry.get("name") for entry in table.get("bench", []))
    return names


def bench_cells(path="signoff/hd.toml", root="."):
    """The cell of every [[bench]] that names one, by bench name."""
    cells = {}
    for table in load(path, root):
        for entry in table.get("bench", []):
            if entry.get("cell"):
                cells[entry.get("name")] = entry["cell"]
    return cells


def spec_limits(path="signoff/hd.toml", root="."):
    """The max of every [[spec]] row that has one, by row name."""
    limits = {}
    for table in load(path, root):
        for entry in table.get("spec", []):
            if "max" in entry:
                limits[entry.get("name")] = float(entry["max"])
    return limits


def library_cells(path="signoff/hd.toml", root="."):
    cells = []
    for table in load(path, root):
        cells.extend(table.get("library", {}).get("cells", []))
    if not cells:
        raise ConfigError(f"{path} and its includes name no [library] cells")
    return cells


def read_names(path, what):
    """The names of a list file, one a line, with # comments."""
    names = []
    for line in Path(path).read_text().splitlines():
        line = line.split("#", 1)[0].strip()
        if line:
            names.append(line)
    if not names:
        raise ConfigError(f"{path} names no {what}")
    return names


def _listed(root, names):
    return [cell for name in names for cell in read_names(Path(root) / name, "cell")]


def named_cells(items):
    """Cell names, with each item that is a path read as a list of them."""
    cells = []
    for item in items:
        if Path(item).is_file():
            cells.extend(read_names(item, "cell"))
        elif "/" in item or item.endswith(".txt"):
            raise ConfigError(f"cell list {item} not found")
        else:
            cells.append(item)
    return cells


def select_corners(every, requested, temperatures, path="signoff/hd.toml"):
    """The configured corners that corner names, or processes and temperatures, pick, in configured order."""
    configured = ", ".join(f"{corner.name} ({corner.process}, {corner.temp:g} C)" for corner in every)
    names = [item for item in requested if any(corner.name == item for corner in every)]
    processes = [item for item in requested if item not in names]
    unknown = [item for item in processes if not any(corner.process == item for corner in every)]
    if unknown:
        raise ConfigError(f"corner {', '.join(unknown)} is not in {path} as a name or a process, "
                          f"and its corners are {configured}")
    if names and (processes or temperatures):
        raise ConfigError(f"corner names ({', '.join(names)}) cannot be mixed with processes or --temp")
    if names:
        return [corner for corner in every if corner.name in names]
    for process in processes or [None]:
        for temperature in temperatures:
            if not any(corner.temp == temperature and process in (None, corner.process) for corner in every):
                at = f"of process {process} " if process else ""
                raise ConfigError(f"no corner {at}at {temperature:g} C is in {path}, and its corners are {configured}")
    return [corner for corner in every
            if (not processes or corner.process in processes) and (not temperatures or corner.temp in temperatures)]


def cell_list(root="."):
    return _listed(root, ("cells/flight.txt", "cells/support.txt"))


def flight_cells(root="."):
    return _listed(root, ("cells/flight.txt",))
