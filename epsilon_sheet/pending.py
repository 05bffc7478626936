import fnmatch
import json
import re
from pathlib import Path

ACCURACY_SPEC = {"path_delay": "paths"}
ACCURACY_SPEC_PATTERN = re.compile(r"^le_unseen_(?P<cell>\w+)$")
KNOWN_SPEC_ROWS = (
    [f"le_unseen_{cell}" for cell in ("inv_16", "nand3_2", "a21oi_4", "o211ai_1", "mux2i_1", "xnor2_2")]
    + ["path_delay"]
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
