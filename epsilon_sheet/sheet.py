import csv
import hashlib
import io
import json
import math
from dataclasses import dataclass, field
from pathlib import Path

from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

from . import pending
from .gate_rc import DOCUMENT_WORST_PCT
from .manifest import file_digest

FIRST_LINE = ("*Written by `ep sheet` from the model/, gate_rc/ and bench/ files of one build and from the report "
              "of the `signoff run` that judged them. Rebuild it with `ep sheet`, never by hand.*")
PAGE = "datasheet.md"
EXTRAPOLATED = "†"
GP_MARK = "‡"
ALPHA_PRIME_FLOOR = 0.15

ENTRY_COLUMNS = ("pin", "output", "when", "edge", "g", "p", "g_s", "p_s", "alpha", "alpha_prime_term",
                 "slope_term", "second_term", "kappa", "device", "c_in_f")
BENCH_COLUMNS = ("unseen", "unseen_worst", "document_unseen_worst", "gp")
LADDER_ROWS = ("ladder_closed_form", "ladder_branch_scaling")

# histogram bin widths
HELD_OUT_BIN = 0.1
GP_BIN = 0.005
REFERENCE_BIN_PCT = 2.0
# a kit entry near zero at a long slew gives errors of thousands of percent, which the end bins collect
REFERENCE_RANGE_PCT = 100.0
NGSPICE_BIN_PS = 0.5

# PNG text chunks that would change from one matplotlib to the next
PNG_METADATA = {"Software": None}


class SheetError(Exception):
    pass


# content digest of the report

def canonical(value):
    """The report with every "seconds" field dropped and every list of named items in order of name, at any depth.

    signoff writes the wall time of each check and lists the planted faults in the order they finish, so
    neither may enter the digest.
    """
    if isinstance(value, dict):
        return {key: canonical(item) for key, item in value.items() if key != "seconds"}
    if isinstance(value, list):
        items = [canonical(item) for item in value]
        if items and all(isinstance(item, dict) and "name" in item for item in items):
            items.sort(key=lambda item: (str(item["name"]), json.dumps(item, sort_keys=True)))
        return items
    return value


def report_digest(report):
    """sha256 of the report's content without its wall times and its order of finishing."""
    text = json.dumps(canonical(report), sort_keys=True, separators=(",", ":"), ensure_ascii=False)
    return hashlib.sha256(text.encode()).hexdigest()


# histograms

def bin_index(value, width):
    """Bins are [k w, (k + 1) w), so a value on an edge belongs to the bin above it.

    value / width is rounded to nine places first, because 0.3 / 0.1 is 2.9999999999999996 in floating point
    and would otherwise drop a value on an edge into the bin below.
    """
    if not math.isfinite(value):
        raise SheetError(f"{value!r} cannot be binned")
    return math.floor(round(value / width, 9))


def histogram(series, width):
    """Lower bin edges and each series' counts over bins of one width that hold every value of every series."""
    if not width > 0:
        raise SheetError(f"bin width {width!r} is not positive")
    indices = {name: [bin_index(value, width) for value in values] for name, values in series.items()}
    every = [index for found in indices.values() for index in found]
    if not every:
        return [], {name: [] for name in series}
    low, high = min(every), max(every)
    counts = {}
    for name, found in indices.items():
        counts[name] = [0] * (high - low + 1)
        for index in found:
            counts[name][index - low] += 1
    return [(low + step) * width for step in range(high - low + 1)], counts


def clipped(values, limit, width):
    """Values beyond +-limit moved into the end bins, which start at -limit and at limit - width."""
    return [min(max(value, -limit), limit - width) for value in values]


def png_bytes(figure):
    FigureCanvasAgg(figure)
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=100, metadata=PNG_METADATA)
    return buffer.getvalue()


def bar_chart(axes, series, width, label):
    starts, counts = histogram(series, width)
    share = width / max(1, len(series))
    for number, (name, found) in enumerate(counts.items()):
        axes.bar([start + number * share for start in starts], found, width=share, align="edge", label=name)
    axes.set_xlabel(label)
    axes.set_ylabel("entries")
    if len(series) > 1:
        axes.legend(fontsize=8)


def histogram_png(title, series, width, label):
    figure = Figure(figsize=(6.4, 3.6))
    axes = figure.add_subplot()
    bar_chart(axes, series, width, label)
    axes.set_title(title, fontsize=10)
    figure.tight_layout()
    return png_bytes(figure)


def per_cell_png(title, by_cell, width, label):
    names = sorted(by_cell)
    columns = 2
    rows = max(1, math.ceil(len(names) / columns))
    figure = Figure(figsize=(8.0, 1.9 * rows + 0.6))
    for number, name in enumerate(names):
        axes = figure.add_subplot(rows, columns, number + 1)
        bar_chart(axes, {name: by_cell[name]}, width, label)
        axes.set_title(name.split("__", 1)[-1], fontsize=9)
        axes.tick_params(labelsize=7)
        axes.xaxis.label.set_size(7)
        axes.yaxis.label.set_size(7)
    figure.suptitle(title, fontsize=10)
    figure.tight_layout()
    return png_bytes(figure)


def ladder_png(title, record):
    figure = Figure(figsize=(8.0, 3.6))
    largest = max(entry["splits"] for entry in record["ladders"])
    for number, edge in enumerate(("rise", "fall")):
        axes = figure.add_subplot(1, 2, number + 1)
        for count in sorted({entry["branches"] for entry in record["ladders"]}):
            ladders = sorted((entry for entry in record["ladders"] if entry["branches"] == count),
                             key=lambda entry: entry["splits"])
            splits = [entry["splits"] for entry in ladders]
            line, = axes.plot(splits, [entry["dt_s"][edge] * 1e12 for entry in ladders], "o-", label=f"I = {count}")
            colour = line.get_color()
            axes.plot(splits, [entry["closed_form_s"][edge] * 1e12 for entry in ladders], "--", color=colour)
            axes.plot(splits, [entry["elmore_s"][edge] * 1e12 for entry in ladders], ":", color=colour)
        axes.set_xscale("log", base=2)
        axes.set_yscale("log")
        axes.set_xlabel("N")
        axes.set_ylabel("Delta t (ps)")
        axes.set_title(f"output {edge}", fontsize=9)
        axes.set_xlim(0.8, largest * 1.25)
        axes.legend(fontsize=7)
    figure.suptitle(f"{title}: ladder (solid), closed form (dashed), Elmore (dotted)", fontsize=10)
    figure.tight_layout()
    return png_bytes(figure)


# reading the build

def read_json(path, what):
    try:
        text = Path(path).read_text()
    except FileNotFoundError as error:
        raise SheetError(f"{path} is missing: {what}") from error
    try:
        return json.loads(text)
    except json.JSONDecodeError as error:
        raise SheetError(f"{path} does not parse: {error}") from error


def read_report(path):
    report = read_json(path, "run signoff run before ep sheet")
    if not isinstance(report, dict):
        raise SheetError(f"{path} holds no signoff report")
    for key, kind in (("verdict", str), ("checks", dict), ("inputs", dict)):
        if not isinstance(report.get(key), kind):
            raise SheetError(f"{path} holds no {key} of a signoff report")
    return report


def listed_liberty(report, path, corner):
    """The sha256 that the report gives for the corner's Liberty, whose key ends in lib/CORNER.lib."""
    found = [digest for key, digest in report["inputs"].items()
             if Path(key).parts[-2:] == ("lib", f"{corner}.lib")]
    if len(found) != 1:
        raise SheetError(f"{path} lists {len(found)} Liberty files of {corner} under inputs, not one")
    return found[0]


def check_entry(entry, key, path):
    if not isinstance(entry, dict):
        raise SheetError(f"{path}: entry {key} is not a table")
    missing = [column for column in ENTRY_COLUMNS if column not in entry]
    if missing:
        raise SheetError(f"{path}: entry {key} lacks the columns {', '.join(missing)}")
    for column in ENTRY_COLUMNS:
        if column in ("pin", "output", "when", "edge", "device"):
            continue
        value = entry[column]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SheetError(f"{path}: entry {key} holds {column} = {value!r}, not a number")


def read_model(path, cells):
    model = read_json(path, "run ep fit")
    try:
        for name in ("tau", "p_inv", "d_fo4"):
            float(model[name]["value"])
        float(model["ring"]["stage_delay"]["value"])
        model["v_t"].items()
        model["slope_term"].items()
    except (KeyError, TypeError, ValueError, AttributeError) as error:
        raise SheetError(f"{path} lacks the unit of effort: {error!r}") from error
    for cell in cells:
        held = model.get("cells", {}).get(cell) if isinstance(model.get("cells"), dict) else None
        if not isinstance(held, dict) or not isinstance(held.get("entries"), dict) or not held["entries"]:
            raise SheetError(f"{path} holds no entries of {cell}")
        for key, entry in held["entries"].items():
            check_entry(entry, key, path)
    return model


def read_bench(path, cell, corner, model_path, model_digest, keys):
    record = read_json(path, "signoff run writes it through ep bench le")
    try:
        judged = record["model"]["sha256"]
        entries = record["entries"]
        listed = {check: set(record["listed"][check]) for check in ("le_unseen", "le_gp")}
        name = record["corner"]["name"]
        runs = dict(record["runs"])
    except (KeyError, TypeError, ValueError) as error:
        raise SheetError(f"{path} does not hold an le bench record: {error!r}") from error
    if record.get("cell") != cell or name != corner:
        raise SheetError(f"{path} holds {record.get('cell')} at {name}, not {cell} at {corner}")
    if judged != model_digest:
        raise SheetError(f"{path} judged a model file of sha256 {judged}, and {model_path} is {model_digest}: "
                         f"run signoff run again")
    for key in keys:
        entry = entries.get(key) if isinstance(entries, dict) else None
        if not isinstance(entry, dict) or any(column not in entry for column in BENCH_COLUMNS):
            raise SheetError(f"{path} holds no bench figures of {key}")
        try:
            numbers = [entry["unseen_worst"], entry["document_unseen_worst"], entry["gp"]["delta_g"],
                       entry["gp"]["delta_p"]]
            for point in entry["unseen"]:
                numbers += [point[name] for name in ("h", "t_in_s", "t_model_s", "t_ngspice_s", "ratio")]
            if not entry["unseen"] or not all(math.isfinite(float(value)) for value in numbers):
                raise ValueError("a figure is not a number")
        except (KeyError, TypeError, ValueError) as error:
            raise SheetError(f"{path}: the bench figures of {key} are garbled: {error!r}") from error
    return {"entries": entries, "listed": listed, "runs": runs}


def read_gate_rc(build, bench_path, corner):
    path = Path(build) / "gate_rc" / f"{corner}.json"
    record = read_json(path, "run ep gate-rc")
    bench = read_json(bench_path, "signoff run writes it through ep bench gate-rc")
    try:
        recorded = bench["gate_rc_file"]["sha256"]
        bench_run = bench["run"]["digest"]
        figures = bench["figures"]
    except (KeyError, TypeError) as error:
        raise SheetError(f"{bench_path} holds no sha256 of the build's gate_rc file: {error!r}") from error
    digest = file_digest(path)
    if recorded != digest:
        raise SheetError(f"{bench_path} ran beside a gate_rc file of sha256 {recorded}, and {path} is {digest}: "
                         f"run signoff run again")
    try:
        for entry in record["ladders"]:
            for name in ("dt_s", "closed_form_s", "elmore_s", "delay_s"):
                float(entry[name]["rise"]), float(entry[name]["fall"])
            int(entry["splits"]), int(entry["branches"])
            for edge in ("rise", "fall"):
                float(record["shorted"][f"I={entry['branches']}"][edge]["delay_s"])
        for side in ("n", "p"):
            float(record["gate_resistance_ohm"][side]), float(record["gate_capacitance_f"][side])
        record["run"]["digest"]
    except (KeyError, TypeError, ValueError, AttributeError) as error:
        raise SheetError(f"{path} does not hold a gate_rc record: {error!r}") from error
    if not record["ladders"]:
        raise SheetError(f"{path} holds no ladders")
    return record, {"digest": digest, "bench_digest": file_digest(bench_path), "bench_run": bench_run,
                    "figures": figures}


def read_reference(path):
    """Per cell, the Liberty's error against the kit's tables in %, from signoff's own_ps and kit_ps."""
    found = {}
    try:
        with open(path, newline="") as handle:
            for row in csv.DictReader(handle):
                own, kit = float(row["own_ps"]), float(row["kit_ps"])
                if kit != 0:
                    found.setdefault(row["cell"], []).append((own - kit) / abs(kit) * 100.0)
    except (KeyError, TypeError, ValueError) as error:
        raise SheetError(f"{path} is not signoff's reference table: {error!r}") from error
    return found


def arcs_errors(report, report_path, corner):
    """Per cell, the Liberty's table less ngspice in ps, from the arcs items that signoff ran at the corner."""
    found = {}
    for item in report["checks"].get("arcs", {}).get("items", []):
        if "table_ps" not in item:
            continue
        parts = item.get("name", "").split("/")
        if len(parts) < 2 or parts[1] != corner:
            continue
        try:
            simulated = [float(value) for value in item["ngspice_ps"]]
            error = float(item["table_ps"]) - sum(simulated) / len(simulated)
        except (KeyError, TypeError, ValueError, ZeroDivisionError) as problem:
            raise SheetError(f"{report_path}: arcs item {item.get('name')} is garbled: {problem!r}") from problem
        found.setdefault(parts[0], []).append(error)
    return found


@dataclass
class CornerInputs:
    corner: object
    model: dict
    model_digest: str
    liberty_digest: str
    benches: dict
    bench_digests: dict
    ladder: dict
    ladder_files: dict
    reference: dict = field(default_factory=dict)
    arcs: dict = field(default_factory=dict)


def gather(build, corners, cells, report_path, pending_path):
    """Every input of the page, each checked against the files that signoff judged, before anything is written."""
    build = Path(build)
    report = read_report(report_path)
    try:
        rows = pending.parse(Path(pending_path).read_text())
    except FileNotFoundError as error:
        raise SheetError(f"{pending_path} is missing") from error
    except pending.PendingError as error:
        raise SheetError(f"{pending_path}: {error}") from error
    found = []
    for corner in corners:
        name = corner.name
        liberty = build / "lib" / f"{name}.lib"
        listed = listed_liberty(report, report_path, name)
        if not liberty.is_file():
            raise SheetError(f"{liberty} is missing, and {report_path} judged it")
        liberty_digest = file_digest(liberty)
        if liberty_digest != listed:
            raise SheetError(f"{liberty} has sha256 {liberty_digest}, and {report_path} judged {listed}: "
                             f"run signoff run again")
        model_path = build / "model" / f"{name}.json"
        model = read_model(model_path, cells)
        model_digest = file_digest(model_path)
        benches, bench_digests = {}, {}
        for cell in cells:
            path = build / "bench" / "le" / name / f"{cell}.json"
            benches[cell] = read_bench(path, cell, name, model_path, model_digest,
                                       list(model["cells"][cell]["entries"]))
            bench_digests[cell] = file_digest(path)
        ladder, ladder_files = read_gate_rc(build, build / "bench" / "gate_rc" / f"{name}.json", name)
        reference_path = Path(report_path).parent / "models" / f"reference.{name}.csv"
        reference = read_reference(reference_path) if reference_path.is_file() else {}
        found.append(CornerInputs(corner, model, model_digest, liberty_digest, benches, bench_digests, ladder,
                                  ladder_files, reference, arcs_errors(report, report_path, name)))
    return report, rows, found


# page

def mark(corner):
    return EXTRAPOLATED if corner.extrapolated else ""


def number(value, digits, corner, sign=False):
    text = f"{value:{'+' if sign else ''}.{digits}f}"
    if text.startswith("-") and float(text) == 0:
        text = ("+" if sign else "") + text[1:]
    return f"{text}{mark(corner)}"


def ps(value, corner, digits=2):
    return number(value * 1e12, digits, corner)


def short(cell):
    return cell.split("__", 1)[-1]


def cell_text(text):
    return " ".join(str(text).split()).replace("|", "/")


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return lines


def term_letter(entry):
    """An output rise is set by V_TN (the term B), an output fall by V_TP (the term A)."""
    return "B" if entry["edge"] == "rise" else "A"


def kappa_text(entry, corner):
    if entry["kappa"] == 0 and entry["second_term"] == 0:
        return f"0, the document's form{mark(corner)}"
    return number(entry["kappa"], 3, corner)


def entry_row(entry, bench, corner, gp_listed):
    alpha_prime = (number(entry["alpha_prime_term"] / entry["slope_term"], 3, corner)
                   if entry["slope_term"] >= ALPHA_PRIME_FLOOR else "—")
    gp_mark = GP_MARK if gp_listed else ""
    return [
        f"{entry['pin']}→{entry['output']}", entry["when"] or "none", entry["edge"],
        number(entry["g"], 3, corner), number(entry["p"], 3, corner),
        number(entry["g_s"], 3, corner), number(entry["p_s"], 3, corner),
        number(entry["alpha"], 3, corner),
        f"{number(entry['alpha_prime_term'], 3, corner, sign=True)} ({term_letter(entry)})",
        alpha_prime, number(entry["second_term"], 3, corner), kappa_text(entry, corner),
        number(entry["c_in_f"] * 1e15, 2, corner),
        number(bench["unseen_worst"], 3, corner),
        number(bench["gp"]["delta_g"], 4, corner, sign=True) + gp_mark,
        number(bench["gp"]["delta_p"], 4, corner, sign=True) + gp_mark,
        number(bench["document_unseen_worst"], 3, corner),
    ]


ENTRY_HEADER = ["arc", "side state", "output", "g", "p", "g_s", "p_s", "α", "α′·A or α′·B", "α′", "α″", "κ",
                "C_in (fF)", "held-out", "Δg", "Δp", "document"]

COLUMN_MEANINGS = [
    ("g, p", "hand-sizing effort and parasitic delay in τ, the line τ(g·h + p) through delays at h = 1, 2, 4 and 8 "
             "with the input slew of an inv_1 chain stage of the same h"),
    ("g_s, p_s", "step-input coefficients, the line through delays with a 1 ps input ramp"),
    ("α, α′·A or α′·B, α″, κ", "the slope model t = α·t_out + α′·A·t_in·t_out/(t_out + κ·t_in) "
                               "+ α″·t_in²·t_out/(t_out + κ·t_in)², with t_out = τ(g_s·h + p_s) and the letter "
                               "naming the term of the edge"),
    ("α′", "α′ alone, given only where its term A or B is at least +0.15"),
    ("C_in", "the pin's capacitance in fF, as the fit measured it"),
    ("held-out", "the bench's worst error at fourteen points that the fit never saw, in units of the bound "
                 "max(5% of t, 2 ps)"),
    ("Δg, Δp", "the bench's line through its own gate-loaded stage less the hand-sizing line, in τ"),
    ("document", "the held-out error of the document's additive form α·t_out + α′·A·t_in, compared and never gated"),
]


def corner_heading(corner):
    if corner.extrapolated:
        return f"{corner.name}, extrapolated ({EXTRAPOLATED})"
    return corner.name


def extrapolation_line(corner):
    return [f"{EXTRAPOLATED} {corner.extrapolation_note[0].upper()}{corner.extrapolation_note[1:]}.", ""]


def runs_line(cell, found):
    held = found.model["cells"][cell]
    runs = held.get("runs", {})
    made = []
    for kind in ("logic", "capacitance", "sweep"):
        value = runs.get(kind)
        if isinstance(value, dict):
            made += [f"{kind} {edge} {digest[:12]}" for edge, digest in value.items()]
        elif value:
            made.append(f"{kind} {value[:12]}")
    bench_runs = ", ".join(digest[:12] for digest in found.benches[cell]["runs"].values())
    name = found.corner.name
    return (f"Runs: the fit's decks {', '.join(made)} in model/{name}.json (sha256 {found.model_digest[:16]}), "
            f"and the bench's decks {bench_runs} in bench/le/{name}/{cell}.json "
            f"(sha256 {found.bench_digests[cell][:16]}).")


def unit_section(inputs):
    lines = ["## Unit of effort", "",
             "τ and p_inv come from the inv_1 chains, d_FO4 = τ(4 + p_inv), and the ring's stage delay is the "
             "period of a five-stage inv_1 ring over ten, which is τ(1 + p_inv) at FO1.", ""]
    rows = []
    for found in inputs:
        corner, model = found.corner, found.model
        rows.append([f"{corner.name}{mark(corner)}", ps(model["tau"]["value"], corner),
                     number(model["p_inv"]["value"], 3, corner), ps(model["d_fo4"]["value"], corner),
                     ps(model["ring"]["stage_delay"]["value"], corner)])
    lines += table(["corner", "τ (ps)", "p_inv", "d_FO4 (ps)", "ring stage delay (ps)"], rows)
    lines += ["", "V_T is the maximum-g_m extrapolation at |V_DS| = 50 mV. A = 1 − 2|V_TP|/V_DD sets the slope term "
                  "of an output fall and B = 1 − 2V_TN/V_DD that of an output rise.", ""]
    rows = []
    for found in inputs:
        corner, model = found.corner, found.model
        used = sorted({entry["device"] for held in model["cells"].values() if isinstance(held, dict)
                       for entry in held.get("entries", {}).values()
                       if isinstance(entry, dict) and "device" in entry})
        for device in used:
            try:
                value = model["v_t"][device]["value"]
                term = model["slope_term"][device]["value"]
            except (KeyError, TypeError) as error:
                raise SheetError(f"model/{corner.name}.json gives no V_T of {device}: {error!r}") from error
            letter = "B" if model["v_t"][device].get("polarity") == "n" else "A"
            rows.append([f"{corner.name}{mark(corner)}", device, number(value, 3, corner), letter,
                         number(term, 3, corner, sign=True)])
    lines += table(["corner", "device", "V_T (V)", "term", "value"], rows)
    lines.append("")
    for found in inputs:
        model = found.model
        threshold = sorted({entry.get("run", "")[:12] for entry in model["v_t"].values() if isinstance(entry, dict)})
        lines.append(f"Runs at {found.corner.name}: chain {str(model['tau'].get('run', ''))[:12]}, ring "
                     f"{str(model['ring']['stage_delay'].get('run', ''))[:12]} and threshold sweeps "
                     f"{', '.join(threshold)} in model/{found.corner.name}.json (sha256 {found.model_digest[:16]}).")
    for found in inputs:
        if found.corner.extrapolated:
            lines += [""] + extrapolation_line(found.corner)[:1]
    return lines + [""]


def cell_sections(inputs, cells):
    lines = ["## Flight cells", "",
             "Each table holds one row per arc, side state and output edge. The columns are as follows.", ""]
    lines += table(["column", "meaning"], [[name, meaning] for name, meaning in COLUMN_MEANINGS])
    lines += ["", f"{GP_MARK} marks the Δg and Δp of an entry that signoff/pending lists under le_gp at that corner, "
                  f"whose g or p misses the bench's line by more than 0.1. An entry listed under le_unseen is left "
                  f"out of its table and given under \"Entries left out\".", ""]
    for cell in cells:
        lines += [f"### {short(cell)}", ""]
        for found in inputs:
            corner = found.corner
            bench = found.benches[cell]
            lines += [f"#### {short(cell)} at {corner_heading(corner)}", ""]
            if corner.extrapolated:
                lines += extrapolation_line(corner)
            rows = [entry_row(entry, bench["entries"][key], corner, key in bench["listed"]["le_gp"])
                    for key, entry in found.model["cells"][cell]["entries"].items()
                    if key not in bench["listed"]["le_unseen"]]
            if rows:
                lines += table(ENTRY_HEADER, rows)
            else:
                lines.append("Every entry is left out at this corner.")
            lines += ["", runs_line(cell, found), ""]
    return lines


def left_out_section(inputs, cells):
    lines = ["## Entries left out", "",
             "An entry that signoff/pending lists under le_unseen at a corner misses the held-out bound there, so "
             "none of its figures is printed at that corner. Its worst held-out point is given instead.", ""]
    rows = []
    for found in inputs:
        corner = found.corner
        for cell in cells:
            bench = found.benches[cell]
            for key in found.model["cells"][cell]["entries"]:
                if key not in bench["listed"]["le_unseen"]:
                    continue
                entry = bench["entries"][key]
                point = max(entry["unseen"], key=lambda item: item["ratio"])
                rows.append([f"{corner.name}{mark(corner)}", key, number(entry["unseen_worst"], 3, corner),
                             f"h = {point['h']:g}, t_in = {ps(point['t_in_s'], corner, 1)} ps",
                             ps(point["t_ngspice_s"], corner, 1), ps(point["t_model_s"], corner, 1)])
    if rows:
        lines += table(["corner", "entry", "held-out error", "point", "ngspice (ps)", "model (ps)"], rows)
    else:
        lines.append("No entry is left out.")
    return lines + [""]


def percent(value, corner):
    return f"{value:.1f}%{mark(corner)}"


def share(delay, whole):
    return delay / whole * 100.0


def gate_rc_rows(record, corner):
    """At the largest N, per I and edge: Delta t, both forms, and the gate-RC share measured and predicted."""
    largest = max(entry["splits"] for entry in record["ladders"])
    rows = []
    for entry in sorted((entry for entry in record["ladders"] if entry["splits"] == largest),
                        key=lambda entry: entry["branches"]):
        for edge in ("rise", "fall"):
            dt, form = entry["dt_s"][edge], entry["closed_form_s"][edge]
            shorted = record["shorted"][f"I={entry['branches']}"][edge]["delay_s"]
            rows.append([str(entry["branches"]), edge, ps(dt, corner), ps(form, corner),
                         ps(entry["elmore_s"][edge], corner),
                         percent(share(dt, entry["delay_s"][edge]), corner),
                         percent(share(form, shorted + form), corner)])
    return largest, rows


def ladder_statuses(report):
    items = {item.get("name"): item for item in report["checks"].get("spec", {}).get("items", [])}
    return {row: items.get(row) for row in LADDER_ROWS}


def gate_rc_section(inputs, report):
    lines = ["## Gate resistance", "",
             "inv_16's fingers are merged into one N and one P device, and each is split into I branches of N "
             "slices joined by poly links. Δt is the ladder's delay less that of the same ladder with the links "
             "shorted, at the fastest grid slew and a load of four merged inverters. The closed form is "
             "ln2·(Rgp + Rgn)(Cgp + Cgn)/(6·I²) times the share of the device that turns on, and the Elmore form "
             "counts the capacitance downstream of each node as well. The gate-RC share is Δt over the ladder's "
             "whole delay, measured, and as the closed form predicts it on the shorted ladder's delay.", ""]
    statuses = ladder_statuses(report)
    for found in inputs:
        corner, record, files = found.corner, found.ladder, found.ladder_files
        lines += [f"### Gate resistance at {corner_heading(corner)}", ""]
        if corner.extrapolated:
            lines += extrapolation_line(corner)
        lines += table(["device", "R_g (Ω)", "C_g (fF)"], [
            [f"{side.upper()} ({record['devices'][side]['model']})" if "devices" in record else side.upper(),
             number(record["gate_resistance_ohm"][side], 0, corner),
             number(record["gate_capacitance_f"][side] * 1e15, 2, corner)] for side in ("n", "p")])
        largest, rows = gate_rc_rows(record, corner)
        lines += ["", f"At N = {largest}:", ""]
        lines += table(["I", "output", "Δt (ps)", "closed form (ps)", "Elmore (ps)", "share, measured",
                        "share, closed form"], rows)
        measured_by_bench = files["figures"]
        said = []
        for row, figure in (("ladder_closed_form", "closed_form_worst_pct"),
                            ("ladder_branch_scaling", "branch_scaling_worst_pct")):
            value = (measured_by_bench[figure].get("value")
                     if isinstance(measured_by_bench.get(figure), dict) else None)
            item = statuses.get(row)
            status = item.get("status", "not given") if item else "not run"
            measured = (f"the gate-rc bench measured {percent(value, corner)} here"
                        if isinstance(value, (int, float)) else "the gate-rc bench gave no figure here")
            said.append(f"{row} stands at {status} in the sign-off run, and {measured}")
        lines += ["", f"{'. '.join(said)}. The document's own worst deviation is {DOCUMENT_WORST_PCT:g}%, which is "
                      f"compared and never gated.", "",
                  f"Runs: ladder deck {record['run']['digest'][:12]} in gate_rc/{corner.name}.json (sha256 "
                  f"{files['digest'][:16]}), whose sha256 the gate-rc bench recorded beside its own run "
                  f"{files['bench_run'][:12]} in bench/gate_rc/{corner.name}.json (sha256 "
                  f"{files['bench_digest'][:16]}).", ""]
    return lines


def inputs_section(inputs, cells, digest):
    lines = ["## Inputs", "",
             "The page names its inputs by content alone. The report is named by the sha256 of its JSON with every "
             "\"seconds\" field removed, its keys sorted and each list of named items in order of name, because "
             "signoff writes the wall time of each check and lists the planted faults as they finish.", ""]
    rows = [["signoff's report.json, in canonical form", digest]]
    for found in inputs:
        name = found.corner.name
        rows.append([f"lib/{name}.lib", found.liberty_digest])
        rows.append([f"model/{name}.json", found.model_digest])
        rows.append([f"gate_rc/{name}.json", found.ladder_files["digest"]])
        rows.append([f"bench/gate_rc/{name}.json", found.ladder_files["bench_digest"]])
        rows += [[f"bench/le/{name}/{cell}.json", found.bench_digests[cell]] for cell in cells]
    return lines + table(["file", "sha256"], [[name, f"`{value}`"] for name, value in rows]) + [""]


def figures(inputs):
    """PNG name and bytes of every figure, with the sentence that introduces it."""
    made = []
    for found in inputs:
        name, corner = found.corner.name, found.corner
        note = f" ({EXTRAPOLATED} extrapolated)" if corner.extrapolated else ""
        entries = [entry for bench in found.benches.values() for entry in bench["entries"].values()]
        made.append((f"held_out_{name}.png", f"Held-out errors at {name}{note}, the model and the document's form",
                     histogram_png(f"held-out error at {name}{note}",
                                   {"model": [entry["unseen_worst"] for entry in entries],
                                    "document's form": [entry["document_unseen_worst"] for entry in entries]},
                                   HELD_OUT_BIN, "worst error over the held-out points (units of the bound)")))
        made.append((f"gp_{name}.png", f"Δg and Δp at {name}{note}",
                     histogram_png(f"bench line less hand-sizing line at {name}{note}",
                                   {"Δg": [entry["gp"]["delta_g"] for entry in entries],
                                    "Δp": [entry["gp"]["delta_p"] for entry in entries]},
                                   GP_BIN, "difference (τ)")))
        made.append((f"ladder_{name}.png", f"Δt against N for each I at {name}{note}",
                     ladder_png(f"gate-RC delay at {name}{note}", found.ladder)))
        if found.reference:
            made.append((f"liberty_kit_{name}.png", f"The Liberty against the kit's tables at {name}{note}",
                         per_cell_png(f"Liberty against the kit's tables at {name}{note}",
                                      {cell: clipped(values, REFERENCE_RANGE_PCT, REFERENCE_BIN_PCT)
                                       for cell, values in found.reference.items()},
                                      REFERENCE_BIN_PCT, "(own − kit)/kit (%)")))
        if found.arcs:
            made.append((f"liberty_ngspice_{name}.png", f"The Liberty against ngspice at {name}{note}",
                         per_cell_png(f"Liberty against ngspice at {name}{note}", found.arcs, NGSPICE_BIN_PS,
                                      "table − ngspice (ps)")))
    return made


def spec_text(text, inputs):
    """signoff's words for a row, marked where they name the figure of an extrapolated corner."""
    text = cell_text(text)
    named = any(found.corner.extrapolated and found.corner.name in text for found in inputs)
    return f"{text} {EXTRAPOLATED}" if named else text


def page(report, rows, inputs, cells, made, name):
    digest = report_digest(report)
    lines = [FIRST_LINE, "", "# Logical-effort datasheet of the sky130_fd_sc_hd flight cells", "",
             "## Sign-off", "",
             f"The sign-off run of {name} gave the verdict {report['verdict']}, and signoff/pending holds "
             f"{len(rows)} rows. The report's content digest is {digest[:16]}, as \"Inputs\" explains.", ""]
    spec = report["checks"].get("spec", {}).get("items", [])
    if spec:
        lines += table(["row", "status", "figure"],
                       [[item.get("name", ""), item.get("status", ""), spec_text(item.get("text", ""), inputs)]
                        for item in spec])
        lines.append("")
    lines += unit_section(inputs)
    lines += cell_sections(inputs, cells)
    lines += left_out_section(inputs, cells)
    lines += gate_rc_section(inputs, report)
    lines += ["## Figures", "",
              "The held-out and Δg, Δp histograms hold every entry that the benches judged, left-out entries "
              "included. The histograms bin each value into [k·w, (k + 1)·w), so a value on an edge counts in the "
              "bin above. "
              f"The held-out errors take bins of {HELD_OUT_BIN:g} of the bound, Δg and Δp bins of {GP_BIN:g} τ, the "
              f"Liberty against the kit's tables bins of {REFERENCE_BIN_PCT:g}%, with every error beyond "
              f"±{REFERENCE_RANGE_PCT:g}% counted in the end bins, and against ngspice bins of "
              f"{NGSPICE_BIN_PS:g} ps. The kit's tables come from signoff's models/reference.CORNER.csv and the "
              "ngspice delays from the arcs items of its report. A corner at which the kit ships no tables has no "
              "figure against them.", ""]
    for file_name, caption, _ in made:
        lines += [f"![{caption}]({file_name})", ""]
    lines += inputs_section(inputs, cells, digest)
    return "\n".join(lines).rstrip("\n") + "\n"


def write(build, out, corners, cells, report_path, pending_path, name):
    """Checks every input, then writes datasheet.md and its PNGs into out. A refusal writes nothing."""
    report, rows, inputs = gather(build, corners, cells, report_path, pending_path)
    made = figures(inputs)
    text = page(report, rows, inputs, cells, made, name)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    for file_name, _, data in made:
        (out / file_name).write_bytes(data)
    (out / PAGE).write_text(text)
    return out / PAGE, [out / file_name for file_name, _, _ in made]
