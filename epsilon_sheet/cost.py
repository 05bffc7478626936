import json
import re
from dataclasses import dataclass
from pathlib import Path

from .effort import UNIT_CELL
from .fanout import SETUPS
from .paths import DESIGNS

EDGES = ("rise", "fall")
CELL_STAGES = ("logic", *EDGES)
FIT_STAGES = ("chain", "ring", "threshold")
SWEEP_STAGES = ("capacitance", "gateload")
LADDER = "ladder"
FANOUT = "fanout"
LUMPED = "lumped"
PATHS = "paths"
PART = re.compile(r"part\d+")
BUILD_SINGLES = ("logic", *FIT_STAGES, LADDER, LUMPED)
LE_BENCH_STAGES = ("logic", "chain", "capacitance", "bench")
BENCH_STAGES = {"le": LE_BENCH_STAGES, "gate-rc": (LADDER,), "paths": (PATHS,)}
BENCH_KINDS = tuple(BENCH_STAGES)
RECORD_KEYS = ("deck", "points", "cpu_s", "peak_mb")
ROUND = re.compile(r"round\d+(edges)?")
PIN = re.compile(r"[A-Za-z]\w*")
FANOUT_SETUPS = tuple(setup.label for setup in SETUPS)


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
    fanout_points: float = 0.0
    fanout_cpu_s: float = 0.0

    @property
    def points(self):
        return self.corners * (self.tables * self.points_per_table + self.logic_points + self.fanout_points)

    @property
    def cpu_s(self):
        return self.corners * (self.tables * self.points_per_table * self.cpu_per_point + self.logic_cpu_s
                               + self.fanout_cpu_s)


@dataclass(frozen=True)
class RunPrice:
    """A fit stage, the lumped loads, a cell's fit sweep or ladder run, or a bench, at its mean per built corner
    times the corners."""
    stage: str
    corners: int
    points_per_corner: float
    cpu_per_corner: float
    cell: str = None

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
    sweeps: tuple = ()
    benches: tuple = ()
    ladders: tuple = ()
    lumped: tuple = ()

    @property
    def build(self):
        return (*self.cells, *self.lumped, *self.fits, *self.sweeps, *self.ladders)

    @property
    def build_points(self):
        return sum(item.points for item in self.build)

    @property
    def build_cpu_s(self):
        return sum(item.cpu_s for item in self.build)

    @property
    def bench_points(self):
        return sum(item.points for item in self.benches)

    @property
    def bench_cpu_s(self):
        return sum(item.cpu_s for item in self.benches)

    @property
    def points(self):
        return self.build_points + self.bench_points

    @property
    def cpu_s(self):
        return self.build_cpu_s + self.bench_cpu_s


def split_deck(deck, singles, sweeps, pins=False):
    """(corner, subject, stage) of a deck name, or None when it has none of the known forms.

    singles are the stages named alone after the corner, sweeps those named after an edge.
    """
    parts = str(deck).split("/")
    if len(parts) == 3 and parts[2] in singles:
        subject, corner, stage = parts
    elif len(parts) == 4 and parts[2] in EDGES and ROUND.fullmatch(parts[3]):
        subject, corner, stage = parts[:3]
    elif len(parts) == 4 and parts[2] in EDGES and parts[3] in sweeps:
        subject, corner, _, stage = parts
    elif (pins and len(parts) in (4, 5) and parts[2] == FANOUT and PIN.fullmatch(parts[3])
          and (len(parts) == 4 or parts[4] in FANOUT_SETUPS)):
        # A build from before the fanout decks had several drivers named one deck per pin, without a setup
        subject, corner, stage = parts[:3]
    else:
        return None
    if not subject or not corner:
        return None
    return corner, subject, stage


def stage_of(deck):
    """Corner, subject and stage of a build deck. A transition table's stage is its edge, and all the fanout decks
    of a cell share the stage fanout."""
    found = split_deck(deck, BUILD_SINGLES, SWEEP_STAGES, pins=True)
    if found is None:
        raise CostError(f"deck name {deck!r} is not CELL/CORNER/logic, CELL/CORNER/EDGE/ROUND "
                        f"or SUBJECT/CORNER/FIT with FIT one of {', '.join(FIT_STAGES)}, "
                        f"nor SUBJECT/CORNER/{LADDER}, "
                        f"nor CELL/CORNER/EDGE/SWEEP with SWEEP one of {', '.join(SWEEP_STAGES)}, "
                        f"nor CELL/CORNER/{FANOUT}/PIN/SETUP with SETUP one of {', '.join(FANOUT_SETUPS)}, "
                        f"nor CELL/CORNER/{FANOUT}/PIN of an earlier build, nor DRIVER/CORNER/{LUMPED}")
    return found


def bench_stage_of(deck):
    """Corner, subject and stage of a deck that an le bench, the gate-rc bench or the paths bench runs."""
    found = split_deck(deck, ("logic", "chain", LADDER, PATHS), ("capacitance", "bench"))
    parts = str(deck).split("/")
    if found is None and len(parts) == 4 and all(parts) and PART.fullmatch(parts[3]):
        found = parts[1], parts[0], PATHS
    if found is None or found[2] not in {stage for stages in BENCH_STAGES.values() for stage in stages}:
        raise CostError(f"deck name {deck!r} is not an le bench deck, which is CELL/CORNER/logic, "
                        f"SUBJECT/CORNER/chain, CELL/CORNER/EDGE/capacitance or CELL/CORNER/EDGE/bench, "
                        f"nor the gate-rc bench's CELL/CORNER/{LADDER}, nor the paths bench's "
                        f"DESIGN/CORNER/CASE/partN or SUBJECT/CORNER/{PATHS} of an earlier build")
    return found


def read_record(path, bench=False):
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
    (bench_stage_of if bench else stage_of)(data["deck"])
    return data


def read_records(cache, bench=False):
    paths = sorted(Path(cache).glob("*.json"))
    if not paths:
        raise CostError(f"no run records in {cache}")
    return [read_record(path, bench) for path in paths]


def char_runs(char):
    """The digests of the runs that each char/CORNER/CELL.json names, keyed by (corner, cell)."""
    named = {}
    for path in sorted(Path(char).glob("*/*.json")):
        try:
            data = json.loads(path.read_text())
        except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
            raise CostError(f"{path} does not read as JSON: {error}") from error
        runs = data.get("runs") if isinstance(data, dict) else None
        if not isinstance(runs, list) or not all(isinstance(run, dict) and isinstance(run.get("digest"), str)
                                                 for run in runs):
            raise CostError(f"{path} names no runs by digest")
        named[(path.parent.name, path.stem)] = {run["digest"] for run in runs}
    if not named:
        raise CostError(f"no char files in {char}")
    return named


def build_runs(cache, char):
    """The run records of the build that char describes, from a cache that may also hold earlier builds' runs,
    and the count of records left out.

    A run of ep sim counts only where a char file names it, and any other deck only at its latest run.
    """
    paths = sorted(Path(cache).glob("*.json"))
    if not paths:
        raise CostError(f"no run records in {cache}")
    named = char_runs(char)
    kept, latest, left = [], {}, 0
    for path in paths:
        data = read_record(path)
        corner, subject, stage = stage_of(data["deck"])
        if stage == LUMPED:
            listed = set().union(*(digests for (at, _), digests in named.items() if at == corner))
        elif stage in (*CELL_STAGES, FANOUT) and (corner, subject) in named:
            listed = named[(corner, subject)]
        else:
            finished = data.get("finished")
            if isinstance(finished, bool) or not isinstance(finished, (int, float)):
                raise CostError(f"run record {path}: finished {finished!r} is not a time")
            earlier = latest.get(data["deck"])
            if earlier is not None:
                left += 1
            if earlier is None or earlier["finished"] < finished:
                latest[data["deck"]] = data
            continue
        if path.stem in listed:
            kept.append(data)
        else:
            left += 1
    lacking = sorted({digest for digests in named.values() for digest in digests} - {path.stem for path in paths})
    if lacking:
        raise CostError(f"{char} names {len(lacking)} runs that {cache} lacks, such as {lacking[0]}")
    return kept + list(latest.values()), left


def tally(records):
    stages = {}
    for record in records:
        stage = stages.setdefault(stage_of(record["deck"]), Stage())
        stage.decks += 1
        stage.points += record["points"]
        stage.cpu_s += record["cpu_s"]
        stage.peak_mb = max(stage.peak_mb, record["peak_mb"])
    return stages


def tally_bench_stages(runs, kind="le"):
    """Decks, points, CPU and peak memory of each stage of each bench of one kind, keyed (corner, cell, stage),
    from runs[(corner, cell)] = records. The unit inverter's runs in an le bench count in its cell's stages."""
    if kind not in BENCH_KINDS:
        raise CostError(f"bench kind {kind!r} is not one of {', '.join(BENCH_KINDS)}")
    stages = {}
    for (corner, cell), records in runs.items():
        # an le bench also runs the unit inverter, the gate-rc bench only its own cell's ladders and the
        # paths bench only its designs
        subjects = {"le": (cell, UNIT_CELL), "paths": (cell, *(design.name for design in DESIGNS))}.get(kind, (cell,))
        for record in records:
            deck_corner, subject, stage = bench_stage_of(record["deck"])
            if stage not in BENCH_STAGES[kind]:
                raise CostError(f"the {kind} bench of {cell} at {corner} holds the run {record['deck']!r}, "
                                f"which the {kind} bench does not run")
            if deck_corner != corner or subject not in subjects:
                raise CostError(f"the {kind} bench of {cell} at {corner} holds the run {record['deck']!r}, "
                                f"which belongs to another corner or cell")
            row = stages.setdefault((corner, cell, stage), Stage())
            row.decks += 1
            row.points += record["points"]
            row.cpu_s += record["cpu_s"]
            row.peak_mb = max(row.peak_mb, record["peak_mb"])
    return stages


def tally_benches(runs, kind="le"):
    """Decks, points, CPU and peak memory of each bench of one kind, from runs[(corner, cell)] = records."""
    benches = {key: Stage() for key in runs}
    for (corner, cell, _), stage in tally_bench_stages(runs, kind).items():
        row = benches[(corner, cell)]
        row.decks += stage.decks
        row.points += stage.points
        row.cpu_s += stage.cpu_s
        row.peak_mb = max(row.peak_mb, stage.peak_mb)
    return benches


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


def price_cell(cell, stages, char, corners, fanned=False):
    """One built cell at its own points per table and CPU per point, with its logic run and, where the build is
    fanned, its fanout decks at their mean per corner the cell was built."""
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
        row = stages.get((corner, cell, FANOUT))
        if fanned and (row is None or row.points == 0):
            raise CostError(f"{cell} at {corner}: no {FANOUT} points recorded, though the build ran "
                            f"{FANOUT} or {LUMPED} decks, so its {FANOUT} cost per corner is unknown")
    transition = [stages[(corner, cell, edge)] for corner in built for edge in EDGES]
    logic = [stages[(corner, cell, "logic")] for corner in built]
    fanouts = [stages[(corner, cell, FANOUT)] for corner in built] if fanned else []
    points = sum(row.points for row in transition)
    return CellPrice(
        cell=cell,
        corners=len(corners),
        tables=tables[built[0]],
        points_per_table=points / (tables[built[0]] * len(built)),
        cpu_per_point=sum(row.cpu_s for row in transition) / points,
        logic_points=sum(row.points for row in logic) / len(built),
        logic_cpu_s=sum(row.cpu_s for row in logic) / len(built),
        fanout_points=sum(row.points for row in fanouts) / len(built),
        fanout_cpu_s=sum(row.cpu_s for row in fanouts) / len(built),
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
        prices.append(RunPrice(
            stage=stage,
            corners=len(corners),
            points_per_corner=sum(row.points for row in at.values()) / len(built),
            cpu_per_corner=sum(row.cpu_s for row in at.values()) / len(built),
        ))
    return tuple(prices)


def price_lumped(stages, corners):
    """The lumped-load runs of every driver at their mean per corner where cells were built, at every corner.

    A fanned build must hold each driver's run at each such corner, since every cell's fanout figures are read
    against them.
    """
    if not any(stage in (FANOUT, LUMPED) for _, _, stage in stages):
        return ()
    built = sorted({corner for corner, _, stage in stages if stage in EDGES})
    at = {}
    for (corner, subject, stage), row in stages.items():
        if stage == LUMPED:
            at.setdefault(subject, {})[corner] = row
    stray = sorted({corner for runs in at.values() for corner in runs} - set(built))
    if stray:
        raise CostError(f"{LUMPED} runs at {', '.join(stray)} have no transition tables beside them")
    if not at and built:
        raise CostError(f"no {LUMPED} run at {built[0]}, a corner that the build made, though the build ran "
                        f"{FANOUT} decks, so its cost per corner is unknown")
    points = cpu = 0.0
    for subject, runs in sorted(at.items()):
        subject_points, subject_cpu = mean_per_corner(runs, built, f"{LUMPED} run of {subject}")
        points += subject_points
        cpu += subject_cpu
    return (RunPrice(LUMPED, len(corners), points, cpu),)


def mean_per_corner(at, built, what):
    """Mean points and CPU over the built corners of runs at[corner], failing where a built corner lacks one."""
    for corner in built:
        if corner not in at:
            elsewhere = f", though it ran at {', '.join(sorted(at))}" if at else ""
            raise CostError(f"no {what} at {corner}, a corner that the build made{elsewhere}, "
                            f"so its cost per corner is unknown")
    return (sum(row.points for row in at.values()) / len(built),
            sum(row.cpu_s for row in at.values()) / len(built))


def price_sweeps(stages, corners):
    """The pin-capacitance and gate-load sweeps of each cell at their mean per built corner, at every corner.

    A swept cell without transition tables also carries its logic run here, since ep fit ran it alone.
    """
    built = sorted({corner for corner, _, _ in stages})
    swept = sorted({cell for _, cell, stage in stages if stage in SWEEP_STAGES})
    tabled = {cell for _, cell, stage in stages if stage in EDGES}
    prices = []
    for cell in swept:
        kinds = SWEEP_STAGES if cell in tabled else ("logic", *SWEEP_STAGES)
        for stage in kinds:
            at = {corner: row for (corner, name, kind), row in stages.items() if name == cell and kind == stage}
            points, cpu = mean_per_corner(at, built, f"{stage} run of {cell}")
            prices.append(RunPrice(stage, len(corners), points, cpu, cell))
    return tuple(prices)


def price_ladders(stages, corners):
    """The gate-rc ladder run of each subject at its mean points and CPU per built corner, at every corner."""
    built = sorted({corner for corner, _, _ in stages})
    subjects = sorted({subject for _, subject, stage in stages if stage == LADDER})
    prices = []
    for subject in subjects:
        at = {corner: row for (corner, name, stage), row in stages.items() if name == subject and stage == LADDER}
        points, cpu = mean_per_corner(at, built, f"{LADDER} run of {subject}")
        prices.append(RunPrice(LADDER, len(corners), points, cpu, subject))
    return tuple(prices)


def price_benches(benches, built, corners, cells=None, kind="le"):
    """Each bench of one kind at its mean points and CPU per built corner, at every corner."""
    cells = sorted(cells if cells is not None else {cell for _, cell in benches})
    stray = sorted({corner for corner, _ in benches} - set(built))
    if stray:
        raise CostError(f"{kind} benches ran at {', '.join(stray)}, where the build made nothing")
    prices = []
    for cell in cells:
        at = {corner: row for (corner, name), row in benches.items() if name == cell}
        points, cpu = mean_per_corner(at, built, f"{kind} bench of {cell}")
        prices.append(RunPrice(f"{kind} bench", len(corners), points, cpu, cell))
    return tuple(prices)


def predict(stages, char, corners, library, benches=None, bench_cells=None, gate_rc=None, paths=None):
    """Each built cell at its own points per table and CPU per point, and its fanout decks, the lumped loads,
    each fit stage, fit sweep, ladder run and bench at its mean per built corner, all at every corner.

    benches, gate_rc and paths are the tallies of the le, gate-rc and paths benches, keyed by (corner, subject).
    """
    if not corners:
        raise CostError("no corners to price")
    # Price a subject as a cell only when it has transition tables, because inv_1 also carries
    # the chain, ring and lumped runs, devices the threshold runs, and ep fit runs the logic of every
    # flight cell even where ep sim did not build it.
    built = sorted({cell for _, cell, stage in stages if stage in EDGES})
    if not built:
        raise CostError("no cell was built")
    swept = {cell for _, cell, stage in stages if stage in SWEEP_STAGES}
    orphans = sorted({cell for _, cell, stage in stages if stage == "logic"} - set(built) - swept)
    if orphans:
        raise CostError(f"logic runs of {', '.join(orphans)} have neither transition tables nor gate-load "
                        f"sweeps, so no stage prices them")
    orphans = sorted({cell for _, cell, stage in stages if stage == FANOUT} - set(built))
    if orphans:
        raise CostError(f"{FANOUT} runs of {', '.join(orphans)} have no transition tables, so no stage prices them")
    fanned = any(stage in (FANOUT, LUMPED) for _, _, stage in stages)
    cells = tuple(price_cell(cell, stages, char, corners, fanned) for cell in built)
    lumped = price_lumped(stages, corners)
    fits = price_fits(stages, corners)
    sweeps = price_sweeps(stages, corners)
    ladders = price_ladders(stages, corners)
    made = sorted({corner for corner, _, _ in stages})
    priced = ()
    if benches is not None:
        priced += price_benches(benches, made, corners, bench_cells)
    if gate_rc is not None:
        priced += price_benches(gate_rc, made, corners, kind="gate-rc")
    if paths is not None:
        priced += price_benches(paths, made, corners, kind="paths")
    not_priced = tuple(cell for cell in library if cell not in built)
    return Prediction(tuple(corners), cells, fits, not_priced, sweeps, priced, ladders, lumped)
