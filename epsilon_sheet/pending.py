import fnmatch
import json
import math
import re
from pathlib import Path

from .manifest import file_digest

ACCURACY_SPEC = {"path_delay": "paths", "sdf_playback": "paths"}
ACCURACY_SPEC_PATTERN = re.compile(r"^le_unseen_(?P<cell>\w+)$")
KNOWN_SPEC_ROWS = (
    [f"le_unseen_{cell}" for cell in ("inv_16", "nand3_2", "a21oi_4", "o211ai_1", "mux2i_1", "xnor2_2")]
    + ["path_delay", "sdf_playback"]
)


class PendingError(Exception):
    pass


def parse(text):
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        parts = line.split(None, 1)
        if len(parts) < 2 or not parts[1].strip():
            raise PendingError(f"line {number} has no reason: {line!r}")
        rows.append((parts[0], parts[1].strip()))
    return rows


def arc_label(arc):
    label = f"{arc['related_pin']}-{arc['pin']}"
    return label + (f" when {arc['when']}" if arc.get("when") else "")


def miss_key(miss):
    arc = miss["arc"].replace(" when ", "/when/")
    return f"miss:{miss['cell']}/{arc}/{miss['edge']}/{miss['corner']}"


def miss_reason(miss):
    unit = 1e12
    return (f"{miss['quantity']} between points misses by {miss['ratio']:.2f} of the arc bound "
            f"(ngspice {miss['simulated'] * unit:.1f} ps, table {miss['interpolated'] * unit:.1f} ps) "
            f"at slew {miss['slew_s'] * unit:.1f} ps and load {miss['load_f'] * 1e15:.2f} fF")


def accuracy_problem(key, benches):
    """Why a row may not stand, or None."""
    fields = key.split(":")
    if fields[0] == "miss" or len(fields) < 2:
        return None
    check = fields[1]
    item = fields[2] if len(fields) > 2 else "*"
    if check == "reference":
        return f"{key}: the reference check is an accuracy gate and its part exists"
    if check == "arcs":
        if item == "*" or "/delay/" in item or "/slew/" in item or item.endswith(("/delay", "/slew")):
            return f"{key}: delay and slew items are accuracy gates and their tables exist"
        return None
    if check == "spec":
        for row in KNOWN_SPEC_ROWS:
            if not fnmatch.fnmatchcase(row, item):
                continue
            bench = ACCURACY_SPEC.get(row)
            match = ACCURACY_SPEC_PATTERN.match(row)
            if match:
                bench = f"le_{match.group('cell')}"
            if bench in benches:
                return f"{key}: accuracy row {row} has its bench {bench}, so it may not stand here"
    return None


def check(text, benches, lib_folder):
    rows = parse(text)
    keys = {key for key, _ in rows}
    problems = [problem for problem in (accuracy_problem(key, benches) for key, _ in rows) if problem]
    lib_folder = Path(lib_folder)
    found = set()
    records = sorted(lib_folder.glob("*.misses.json"))
    if not records:
        raise PendingError(f"no *.misses.json in {lib_folder}: run ep write before the check")
    for record in records:
        try:
            misses = json.loads(record.read_text())
        except json.JSONDecodeError as error:
            raise PendingError(f"{record} does not parse: {error}") from error
        for miss in misses:
            key = miss_key(miss)
            found.add(key)
            if key not in keys:
                problems.append(f"{key} misses ({miss_reason(miss)}) but is not listed")
    for key in sorted(keys):
        if key.startswith("miss:") and key not in found:
            problems.append(f"{key} is listed but nothing misses under it, so the row must go")
    return problems


def figure_verdict(text, key, missed, measured):
    """'pass' for a figure that meets its test unlisted, 'listed' for a miss whose row gives the measured value.

    Any other pairing of figure and row is a PendingError, so a listed figure that passes again must leave the
    list, and a row cannot outlive the value that it states.
    """
    reasons = dict(parse(text))
    reason = reasons.get(key)
    if reason is None:
        if missed:
            raise PendingError(f"{key} misses ({measured}) but is not listed in signoff/pending")
        return "pass"
    if not missed:
        raise PendingError(f"{key} is listed but meets its test ({measured}), so the row must go")
    if measured not in reason:
        raise PendingError(f"{key} is listed as {reason!r}, which does not give the measured {measured}")
    return "listed"


# logical-effort entries

LE_CHECKS = {
    "le_unseen": {"limit": 1.0, "text": "{value:.3f} of the bound at {corner}"},
    "le_gp": {"limit": 0.1, "text": "{value:.3f} tau at {corner}"},
}


def review_text(index, ratio):
    """How a le_unseen row cites a missed point of a committed review draw, named as DRAW/INDEX."""
    return f"review point {index}: {ratio:.3f} of the bound"


REVIEW_CITATION = re.compile(r"review point (?:\w+/)?\d+: \d+\.\d{3} of the bound")


def review_verdict(text, corner, entry, index, ratio, limit):
    """'pass' for a review point inside its bound, 'listed' for a miss that its entry's row cites with the value.

    A missed point's entry stands under le_unseen at that corner. A row that cites the point while it passes
    must drop the citation.
    """
    reasons = dict(parse(text))
    key = f"le_unseen:{corner}/{entry}"
    reason = reasons.get(key, "")
    cited = f"review point {index}:" in reason
    measured = review_text(index, ratio)
    if ratio > limit:
        if measured not in reason:
            raise PendingError(f"{key} must stand in signoff/pending giving {measured!r}, since the point misses")
        return "listed"
    if cited:
        raise PendingError(f"{key} cites review point {index}, which is inside its bound ({measured})")
    return "pass"


def entry_figure(check, entry):
    return entry["unseen_worst"] if check == "le_unseen" else entry["gp"]["worst"]


def bench_figures(records):
    """Per check, each entry's figure at each corner, keyed by CORNER/ENTRY as its row names it."""
    found = {check: {} for check in LE_CHECKS}
    for record in records:
        corner = record["corner"]["name"]
        for key, entry in record["entries"].items():
            for check in LE_CHECKS:
                try:
                    value = float(entry_figure(check, entry))
                except (KeyError, TypeError, ValueError) as error:
                    raise PendingError(f"the {check} figure of {key} at {corner} cannot be read: {error!r}") from error
                if not math.isfinite(value):
                    raise PendingError(f"the {check} figure of {key} at {corner} is {value}, not a number")
                found[check][f"{corner}/{key}"] = (value, corner)
    return found


def read_bench_records(bench_folder, model_folder, expected):
    """The le bench records of every (cell, corner) in expected, each judged against the current model file."""
    records, problems = [], []
    for cell, corner in expected:
        path = Path(bench_folder) / corner / f"{cell}.json"
        if not path.exists():
            problems.append(f"{path} is missing: signoff run writes it through ep bench le")
            continue
        try:
            record = json.loads(path.read_text())
            digest = record["model"]["sha256"]
            entries, corner_name = record["entries"], record["corner"]["name"]
        except (json.JSONDecodeError, KeyError, TypeError) as error:
            problems.append(f"{path} does not hold a bench record: {error}")
            continue
        if not isinstance(entries, dict) or corner_name != corner:
            problems.append(f"{path} holds no entries of {cell} at {corner}")
            continue
        model = Path(model_folder) / f"{corner}.json"
        if not model.exists() or file_digest(model) != digest:
            problems.append(f"{path} judged another model than {model}, so it is stale")
            continue
        records.append(record)
    return records, problems


def check_benches(text, records):
    """Every entry that misses a logical-effort check at a corner is listed there with its measured value.

    A row names one corner, so an entry listed at one corner is still judged at the others.
    """
    rows = dict(parse(text))
    try:
        figures = bench_figures(records)
    except PendingError as error:
        return [str(error)]
    problems = []
    for check, settings in LE_CHECKS.items():
        for key, (value, corner) in sorted(figures[check].items()):
            row = f"{check}:{key}"
            measured = settings["text"].format(value=value, corner=corner)
            missed = value > settings["limit"]
            if row not in rows:
                if missed:
                    problems.append(f"{row} misses ({measured}) but is not listed")
                continue
            if not missed:
                # the review points' figure test judges a row that cites one of them
                if not (check == "le_unseen" and REVIEW_CITATION.search(rows[row])):
                    problems.append(f"{row} is listed but meets its bound ({measured}), so the row must go")
            elif measured not in rows[row]:
                problems.append(f"{row} is listed as {rows[row]!r}, which does not give the measured {measured}")
        for row in sorted(rows):
            if row.startswith(f"{check}:") and row[len(check) + 1:] not in figures[check]:
                problems.append(f"{row} names no entry of the le benches at a corner that they ran")
    return problems


# gate-resistance ladder rows

LADDER_ROWS = {"ladder_closed_form": "closed_form_worst_pct", "ladder_branch_scaling": "branch_scaling_worst_pct"}


def ladder_value(value, corner):
    return f"{value:.1f}% at {corner}"


def read_ladder_records(folder, corners, sources):
    """The gate-rc bench record of every corner, each made from the tree's own sources."""
    records, problems = [], []
    for corner in corners:
        path = Path(folder) / f"{corner}.json"
        if not path.exists():
            problems.append(f"{path} is missing: signoff run writes it through ep bench gate-rc")
            continue
        try:
            record = json.loads(path.read_text())
            name, made, figures = record["corner"]["name"], record["sources"], record["figures"]
        except (json.JSONDecodeError, KeyError, TypeError) as error:
            problems.append(f"{path} does not hold a gate-rc bench record: {error!r}")
            continue
        if name != corner or not isinstance(figures, dict):
            problems.append(f"{path} holds no figures of {corner}")
            continue
        if made != sources:
            problems.append(f"{path} was made from other sources than the tree's, so it is stale")
            continue
        records.append(record)
    return records, problems


def check_ladders(text, records, limits, name):
    """Each ladder row stands with every corner's measured value while some corner misses its limit, and only then."""
    rows = dict(parse(text))
    problems = []
    for row, figure in LADDER_ROWS.items():
        key = f"{name}:spec:{row}"
        if row not in limits:
            problems.append(f"the configuration gives no limit for {row}")
            continue
        values, broken = [], False
        for record in records:
            corner = record["corner"]["name"]
            try:
                value = float(record["figures"][figure]["value"])
            except (KeyError, TypeError, ValueError) as error:
                problems.append(f"{figure} of the gate-rc bench at {corner} cannot be read: {error!r}")
                broken = True
                continue
            if not math.isfinite(value):
                problems.append(f"{figure} of the gate-rc bench at {corner} is {value}, not a number")
                broken = True
                continue
            values.append((corner, value))
        if broken:
            continue
        missed = [(corner, value) for corner, value in values if value > limits[row]]
        if key not in rows:
            if missed:
                problems.append(f"{key} misses ({', '.join(ladder_value(v, c) for c, v in missed)}) but is not listed")
            continue
        if not missed:
            problems.append(f"{key} is listed but meets its limit of {limits[row]:g}% at every corner, "
                            f"so the row must go")
            continue
        absent = [ladder_value(value, corner) for corner, value in values
                  if ladder_value(value, corner) not in rows[key]]
        if absent:
            problems.append(f"{key} is listed as {rows[key]!r}, which does not give the measured {', '.join(absent)}")
    return problems


def read_path_records(folder, lib_folder, corners):
    """The paths bench record of every corner, each judged on the corner's current Liberty."""
    records, problems = [], []
    for corner in corners:
        path = Path(folder) / f"{corner}.json"
        if not path.exists():
            problems.append(f"{path} is missing: signoff run writes it through ep bench paths")
            continue
        try:
            record = json.loads(path.read_text())
            name, liberty = record["corner"]["name"], record["liberty"]["sha256"]
            entries = {f"{case}/{vector}": entry for case, timed in record["designs"].items()
                       for vector, entry in timed["vectors"].items()}
            untimed = {vector for vector, entry in entries.items() if entry["sta_s"] is None}
        except (json.JSONDecodeError, KeyError, TypeError, AttributeError) as error:
            problems.append(f"{path} does not hold a paths bench record: {error!r}")
            continue
        if name != corner:
            problems.append(f"{path} holds the paths of {name}, not of {corner}")
            continue
        lib = Path(lib_folder) / f"{corner}.lib"
        if not lib.exists() or file_digest(lib) != liberty:
            problems.append(f"{path} timed another Liberty than {lib}, so it is stale")
            continue
        records.append({"corner": corner, "vectors": set(entries), "untimed": untimed})
    return records, problems


def check_paths(text, records):
    """A path row stands while its vector is untimed at its corner, and only then."""
    problems = []
    keys = [key for key, _ in parse(text) if key.startswith("path:")]
    by_corner = {record["corner"]: record for record in records}
    for key in keys:
        corner, _, vector = key[len("path:"):].partition("/")
        record = by_corner.get(corner)
        if record is None:
            problems.append(f"{key} names a corner that no paths bench record holds")
        elif vector not in record["vectors"]:
            problems.append(f"{key} names a vector that the paths bench does not hold")
        elif vector not in record["untimed"]:
            problems.append(f"{key} is listed but OpenSTA times the vector, so the row must go")
    for record in records:
        for vector in sorted(record["untimed"]):
            if f"path:{record['corner']}/{vector}" not in keys:
                problems.append(f"path:{record['corner']}/{vector} is not timed by OpenSTA but is not listed")
    return problems
