import json
from dataclasses import dataclass
from pathlib import Path

EDGES = ("rise", "fall")
CELL_STAGES = ("logic", *EDGES)
FIT_STAGES = ("chain", "ring", "threshold")
RECORD_KEYS = ("deck", "points", "cpu_s", "peak_mb")


class CostError(Exception):
    pass


@dataclass
class Stage:
    decks: int = 0
    points: int = 0
    cpu_s: float = 0.0
    peak_mb: float = 0.0


@dataclass(frozen=True)
class CellPrice:
    cell: str
    corners: int
    tables: int
    points_per_table: float
    cpu_per_point: float
    logic_points: float
    logic_cpu_s: float

    @property
    def points(self):
        return self.corners * (self.tables * self.points_per_table + self.logic_points)

    @property
    def cpu_s(self):
        return self.corners * (self.tables * self.points_per_table * self.cpu_per_point + self.logic_cpu_s)


@dataclass(frozen=True)
class FitPrice:
    stage: str
    corners: int
    points_per_corner: float
    cpu_per_corner: float

    @property
    def points(self):
        return self.corners * self.points_per_corner

    @property
    def cpu_s(self):
        return self.corners * self.cpu_per_corner


@dataclass(frozen=True)
class Prediction:
    corners: tuple
    cells: tuple
    fits: tuple
    not_priced: tuple

    @property
    def points(self):
        return sum(item.points for item in (*self.cells, *self.fits))

    @property
    def cpu_s(self):
        return sum(item.cpu_s for item in (*self.cells, *self.fits))


def stage_of(deck):
    parts = str(deck).split("/")
    if len(parts) < 3 or parts[2] not in (*CELL_STAGES, *FIT_STAGES):
        raise CostError(f"deck name {deck!r} is not CELL/CORNER/logic, CELL/CORNER/EDGE/ROUND "
                        f"or SUBJECT/CORNER/FIT with FIT one of {', '.join(FIT_STAGES)}")
    cell, corner, stage = parts[:3]
    return corner, cell, stage


def read_record(path):
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise CostError(f"run record {path} does not read as JSON: {error}") from error
    if not isinstance(data, dict):
        raise CostError(f"run record {path} is not a JSON object")
    missing = [key for key in RECORD_KEYS if key not in data]
    if missing:
        raise CostError(f"run record {path} lacks {', '.join(missing)}")
    points, cpu_s, peak_mb = data["points"], data["cpu_s"], data["peak_mb"]
    # bool is an int in Python, and a true/false here is a broken record, not a count
    if isinstance(points, bool) or not isinstance(points, int) or points < 0:
        raise CostError(f"run record {path}: points {points!r} is not a count")
    for key, value in (("cpu_s", cpu_s), ("peak_mb", peak_mb)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 <= value < float("inf"):
            raise CostError(f"run record {path}: {key} {value!r} is not a non-negative number")
    stage_of(data["deck"])
    return data


def read_records(cache):
    paths = sorted(Path(cache).glob("*.json"))
    if not paths:
        raise CostError(f"no run records in {cache}")
    return [read_record(path) for path in paths]


def tally(records):
    stages = {}
    for record in records:
        stage = stages.setdefault(stage_of(record["deck"]), Stage())
        stage.decks += 1
        stage.points += record["points"]
        stage.cpu_s += record["cpu_s"]
        stage.peak_mb = max(stage.peak_mb, record["peak_mb"])
    return stages


def arc_state_tables(char, corner, cell):
    """Arc-state tables of one cell at one corner for each output edge."""
    path = Path(char) / corner / f"{cell}.json"
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError as error:
        raise CostError(f"{path} is missing, so the arc-state tables of {cell} at {corner} are unknown") from error
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise CostError(f"{path} does not read as JSON: {error}") from error
    arcs = data.get("arcs") if isinstance(data, dict) else None
    if not isinstance(arcs, list):
        raise CostError(f"{path} has no list of arcs")
    count = 0
    for index, arc in enumerate(arcs):
        states = arc.get("states") if isinstance(arc, dict) else None
        if not isinstance(states, list):
            raise CostError(f"{path}: arc {index} has no list of states")
        count += len(states)
    if count == 0:
        raise CostError(f"{path} holds no arc states, so {cell} cannot be priced per table")
    return count


def points_per_table(stages, char):
    """Points per arc-state table of every transition stage, keyed like the stages."""
    result = {}
    for (corner, cell, stage), row in stages.items():
        if stage in EDGES:
            result[(corner, cell, stage)] = row.points / arc_state_tables(char, corner, cell)
    return result


def price_cell(cell, stages, char, corners):
    built = sorted({corner for corner, name, stage in stages
                    if name == cell and stage in CELL_STAGES})
    tables = {corner: len(EDGES) * arc_state_tables(char, corner, cell) for corner in built}
    if len(set(tables.values())) > 1:
        raise CostError(f"{cell} has different arc-state table counts at the built corners: {tables}")
    for corner in built:
        for stage in CELL_STAGES:
            row = stages.get((corner, cell, stage))
            if row is None or row.points == 0:
                raise CostError(f"{cell} at {corner}: no {stage} points recorded, "
                                f"so its cost per point is unknown")
    transition = [stages[(corner, cell, edge)] for corner in built for edge in EDGES]
    logic = [stages[(corner, cell, "logic")] for corner in built]
    points = sum(row.points for row in transition)
    return CellPrice(
        cell=cell,
        corners=len(corners),
        tables=tables[built[0]],
        points_per_table=points / (tables[built[0]] * len(built)),
        cpu_per_point=sum(row.cpu_s for row in transition) / points,
        logic_points=sum(row.points for row in logic) / len(built),
        logic_cpu_s=sum(row.cpu_s for row in logic) / len(built),
    )


def price_fits(stages, corners):
    """Each fit stage at its mean points and CPU per built corner, at every corner."""
    # Take the built corners from every run, so that a corner that lost all its fit runs
    # fails here instead of dropping out of the mean.
    built = sorted({corner for corner, _, _ in stages})
    runs = {}
    for (corner, _, stage), row in stages.items():
        if stage in FIT_STAGES:
            totals = runs.setdefault(stage, {}).setdefault(corner, Stage())
            totals.points += row.points
            totals.cpu_s += row.cpu_s
    if not runs:
        return ()
    prices = []
    for stage in FIT_STAGES:
        at = runs.get(stage, {})
        for corner in built:
            if corner not in at:
                where = (f"{stage} was built at {', '.join(sorted(at))}" if at
                         else "other fit runs were built")
                raise CostError(f"no {stage} run at {corner}, though {where}, "
                                f"so the {stage} cost per corner is unknown")
        prices.append(FitPrice(
            stage=stage,
            corners=len(corners),
            points_per_corner=sum(row.points for row in at.values()) / len(built),
            cpu_per_corner=sum(row.cpu_s for row in at.values()) / len(built),
        ))
    return tuple(prices)


def predict(stages, char, corners, library):
    """Each built cell at its own points per table and CPU per point, and each fit stage
    at its mean per built corner, at every corner."""
    if not corners:
        raise CostError("no corners to price")
    # Price a subject as a cell only when it has cell runs, because inv_1 also carries
    # the chain and ring runs and devices the threshold runs.
    built = sorted({cell for _, cell, stage in stages if stage in CELL_STAGES})
    if not built:
        raise CostError("no cell was built")
    cells = tuple(price_cell(cell, stages, char, corners) for cell in built)
    fits = price_fits(stages, corners)
    not_priced = tuple(cell for cell in library if cell not in built)
    return Prediction(tuple(corners), cells, fits, not_priced)
