import argparse
import json
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import bench, coefficients, config, effort, gate_rc, manifest, paths, pending, sheet, verilog
from .characterize import characterize, reused
from .kit import Kit
from .liberty import write_library
from .runner import Runner

LIBRARY_PREFIX = "epsilon_sky130_fd_sc_hd__"


def selected_corners(arguments):
    every = config.corners(arguments.config)
    if not arguments.corner and not arguments.temp:
        return [corner for corner in every if corner.lib]
    return config.select_corners(every, arguments.corner or [], arguments.temp or [], arguments.config)


def selected_cells(arguments):
    return config.named_cells(arguments.cells) if arguments.cells else config.cell_list()


def temperatures(text):
    try:
        return [float(item) for item in text.split(",")]
    except ValueError as error:
        raise argparse.ArgumentTypeError(f"--temp takes degrees Celsius separated by commas, not {text!r}") from error


def counts(text):
    try:
        values = [int(item) for item in text.split(",")]
    except ValueError as error:
        raise argparse.ArgumentTypeError(f"takes whole numbers separated by commas, not {text!r}") from error
    if any(value < 1 for value in values):
        raise argparse.ArgumentTypeError(f"takes counts of at least 1, not {text!r}")
    return values


def joined_temperatures(argv):
    """argparse takes a value such as -55,25,125 for an option, so it is joined to its --temp."""
    joined = []
    for item in argv:
        if joined and joined[-1] == "--temp" and item.startswith("-"):
            joined[-1] = f"--temp={item}"
        else:
            joined.append(item)
    return joined


def command_sim(arguments):
    kit = Kit(header_cache=Path(arguments.build) / "kit")
    build = Path(arguments.build)
    jobs = [(corner, cell) for corner in selected_corners(arguments) for cell in selected_cells(arguments)]
    runner = Runner(build, arguments.jobs)
    for corner in sorted({corner for corner, _ in jobs}, key=lambda item: item.name):
        if corner.extrapolated:
            print(f"{corner.name}: {corner.extrapolation_note}")

    def one(job):
        corner, cell = job
        data, reason = reused(kit, corner, cell, runner, build)
        if data is not None:
            print(f"{corner.name} {cell}: reused, {reason}", flush=True)
            return data
        started = time.time()
        data, stats = characterize(kit, corner, cell, runner, build)
        points = sum(run["points"] for run in data["runs"])
        cpu = sum(result.cpu_s for result in stats if not result.cached)
        print(f"{corner.name} {cell}: {len(data['runs'])} decks, {points} points, "
              f"{cpu:.1f} CPU s, {time.time() - started:.1f} s", flush=True)
        for miss in data["misses"]:
            print(f"  miss {miss['arc']} {miss['edge']} {miss['quantity']}: "
                  f"{miss['ratio']:.2f} of the bound", flush=True)
        return data

    kit.conventions()
    with ThreadPoolExecutor(max_workers=max(1, runner.workers)) as pool:
        list(pool.map(one, jobs))
    return 0


def written_views(arguments):
    """The views that ep write writes, every one when no flag names any."""
    design = getattr(arguments, "sdf", None)
    views = {"liberty": getattr(arguments, "liberty", False), "specify": getattr(arguments, "specify", False),
             "sdf": design is not None}
    if not any(views.values()):
        views = dict.fromkeys(views, True)
    if design is not None and Path(design).resolve() != paths.DESIGN:
        raise ValueError(f"ep write --sdf writes the SDF of {paths.DESIGN.relative_to(manifest.ROOT)}, "
                         f"not of {design}")
    return views


def command_write(arguments):
    views = written_views(arguments)
    kit = Kit(header_cache=Path(arguments.build) / "kit")
    build = Path(arguments.build)
    corners = selected_corners(arguments)
    conventions = kit.conventions()
    for corner in corners:
        cells, misses = [], []
        for name in selected_cells(arguments):
            source = build / "char" / corner.name / f"{name}.json"
            if not source.exists():
                raise FileNotFoundError(f"{source} is missing: run ep sim for {name} at {corner.name}")
            data = json.loads(source.read_text())
            left_out = {(miss["arc"], miss["edge"]) for miss in data["misses"]}
            kept = [arc for arc in data["arcs"]
                    if not any((pending.arc_label(arc), edge) in left_out for edge in ("rise", "fall"))]
            for miss in data["misses"]:
                misses.append(dict(miss, cell=name, corner=corner.name))
            cells.append(dict(data, arcs=kept))
        if views["liberty"]:
            target = build / "lib" / f"{corner.name}.lib"
            target.parent.mkdir(parents=True, exist_ok=True)
            write_library(target, LIBRARY_PREFIX + corner.name, corner.as_dict(), conventions, cells)
            record = build / "lib" / f"{corner.name}.misses.json"
            record.write_text(json.dumps(misses, indent=1))
            manifest.record(build, target)
            manifest.record(build, record)
            print(f"{target}: {len(cells)} cells, {sum(len(cell['arcs']) for cell in cells)} arcs, "
                  f"{len(misses)} left out")
            if corner.extrapolated:
                print(f"  {corner.extrapolation_note}")
            for miss in misses:
                print(f"  left out: {pending.miss_key(miss)}  {pending.miss_reason(miss)}")
        if views["specify"]:
            grids = {cell["cell"]: kit.index_grid(cell["cell"]) for cell in cells}
            target = verilog.write_models(paths.models_path(build, corner.name), corner.name, cells, grids)
            manifest.record(build, target)
            print(f"{target}: {len(cells)} models, {sum(len(cell['arcs']) for cell in cells)} specify paths")
    if not views["sdf"]:
        return 0
    for name, timed in paths.write_views(build, corners).items():
        finding = timed["finding"]
        added = sum(vector.reason != paths.vectors.LOWEST for vector in finding.vectors)
        print(f"{timed['netlist']}: {len(finding.vectors)} vectors ({added} for conditional side states), "
              f"{len(finding.unreached)} inputs reach no output, {len(finding.uncovered)} side states uncovered")
        for (corner_name, case), (count, timed_count, black_boxes) in timed["corners"].items():
            boxes = f", black boxes {', '.join(black_boxes)}" if black_boxes else ""
            read_back = f", SDF {paths.sdf_path(build, corner_name)} read back" if name == paths.COMPARATOR.name else ""
            print(f"  {corner_name} {case}: OpenSTA times {timed_count} of {count} vectors{boxes}{read_back}")
    return 0


def command_fit(arguments):
    kit = Kit(header_cache=Path(arguments.build) / "kit")
    build = Path(arguments.build)
    corners = selected_corners(arguments)
    runner = Runner(build, arguments.jobs)
    devices = effort.read_devices()
    sizes = effort.device_sizes(kit, config.flight_cells())
    models = coefficients.fit_models(kit, corners, build, runner, devices, sizes, config.flight_cells())
    for corner in corners:
        model = models[corner.name]
        target = effort.write_model(build, corner, model)
        tau, p_inv = model["tau"]["value"], model["p_inv"]["value"]
        print(f"{target}: tau {tau * 1e12:.2f} ps, p_inv {p_inv:.3f}, d_FO4 {model['d_fo4']['value'] * 1e12:.2f} ps, "
              f"ring stage {model['ring']['stage_delay']['value'] * 1e12:.2f} ps against "
              f"tau (1 + p_inv) {tau * (1 + p_inv) * 1e12:.2f} ps")
        for name, entry in model["v_t"].items():
            print(f"  V_T {name} {entry['value']:.3f} V, 1 - 2|V_T|/V_DD {model['slope_term'][name]['value']:.3f}")
        for cell in model["cells"].values():
            for key, entry in cell["entries"].items():
                kappa = ("0 (the document's form)" if entry["kappa"] == 0 and entry["second_term"] == 0
                        else f"{entry['kappa']:.4g}")
                print(f"  {key}: g {entry['g']:.3f} p {entry['p']:.3f}, g_s {entry['g_s']:.3f} "
                      f"p_s {entry['p_s']:.3f}, alpha {entry['alpha']:.3f}, "
                      f"alpha' term {entry['alpha_prime_term']:.3f}, alpha'' {entry['second_term']:.3f}, kappa {kappa}, "
                      f"worst residual {entry['residual_worst_ratio']:.2f} of the bound "
                      f"(document's form {entry['document']['residual_worst_ratio']:.2f})")
        if corner.extrapolated:
            print(f"  {corner.extrapolation_note}")
    return 0


def command_gate_rc(arguments):
    kit = Kit(header_cache=Path(arguments.build) / "kit")
    build = Path(arguments.build)
    corners = selected_corners(arguments)
    runner = Runner(build, arguments.jobs)
    cell = getattr(arguments, "cell", None) or gate_rc.CELL
    splits = getattr(arguments, "split", None) or list(gate_rc.SPLITS)
    branches = getattr(arguments, "branches", None) or list(gate_rc.BRANCHES)
    records, report = gate_rc.build_records(kit, cell, corners, build, runner, splits, branches)
    for record in records:
        corner = record["corner"]
        figures = record["figures"]
        print(f"{build / 'gate_rc' / (corner['name'] + '.json')}: run {record['run']['digest'][:12]}, "
              f"Cgn {record['gate_capacitance_f']['n'] * 1e15:.2f} fF, Cgp {record['gate_capacitance_f']['p'] * 1e15:.2f} fF")
        for entry in record["ladders"]:
            print(f"  N = {entry['splits']:>3}, I = {entry['branches']}: Delta t rise {entry['dt_s']['rise'] * 1e12:.2f} ps "
                  f"fall {entry['dt_s']['fall'] * 1e12:.2f} ps, closed form rise "
                  f"{entry['closed_form_s']['rise'] * 1e12:.2f} ps fall {entry['closed_form_s']['fall'] * 1e12:.2f} ps")
        for name, figure in figures.items():
            if figure["value"] is not None:
                print(f"  {name} {figure['value']:.2f} at N = {figure['splits']}, I = {figure['branches']}, "
                      f"output {figure['edge']}")
        if corner.get("extrapolated"):
            print(f"  {corner['extrapolated']}")
    print(report)
    return 0


def command_bench(arguments):
    kit = Kit(header_cache=Path(arguments.build) / "kit")
    if arguments.kind == "gate-rc":
        record = gate_rc.run_bench(kit, arguments.cell or gate_rc.CELL, Path(arguments.build), arguments.config,
                                   arguments.split, arguments.branches, arguments.jobs)
        for entry in record["ladders"]:
            print(f"# N = {entry['splits']}, I = {entry['branches']}: Delta t rise {entry['dt_s']['rise'] * 1e12:.3f} ps "
                  f"fall {entry['dt_s']['fall'] * 1e12:.3f} ps, closed form rise "
                  f"{entry['closed_form_s']['rise'] * 1e12:.3f} ps fall {entry['closed_form_s']['fall'] * 1e12:.3f} ps")
        for name, figure in record["figures"].items():
            if figure["value"] is None:
                print(f"# {name} is not given: {figure['left_out']}")
                continue
            print(f"# {name} set at N = {figure['splits']}, I = {figure['branches']}, output {figure['edge']}")
            print(f"{name} = {figure['value']:.6g}")
        return 0
    if arguments.kind == "paths":
        record = paths.run_bench(kit, Path(arguments.build), arguments.config, arguments.pending, arguments.jobs)
        for case, timed in record["designs"].items():
            for name, entry in timed["vectors"].items():
                sta_text = "untimed" if entry["sta_s"] is None else f"{entry['sta_s'] * 1e12:.2f} ps"
                hand = f", hand sum {entry['hand']['delay_s'] * 1e12:.2f} ps" if "hand" in entry else ""
                print(f"# {case}/{name}: ngspice {entry['ngspice_s'] * 1e12:.2f} ps, OpenSTA {sta_text}{hand}")
                if "playback" in entry:
                    played = entry["playback"]
                    print(f"#   Icarus {played['icarus_s'] * 1e12:.3f} ps against OpenSTA on the SDF "
                          f"{played['sta_sdf_s'] * 1e12:.3f} ps, specify models alone {played['specify_s'] * 1e12:.3f} ps")
        for case, timed in record["designs"].items():
            figure = timed["sta_vs_spice_worst_pct"]
            print(f"# {case}: sta_vs_spice_worst_pct {figure['value']:.3f} set by {figure['vector']} over "
                  f"{timed['timed']} timed vectors")
            print(f"{case}_sta_vs_spice_worst_pct = {figure['value']:.6g}")
        for name in ("sta_vs_spice_worst_pct", "icarus_vs_sta_worst_ps", paths.HAND_ROW):
            figure = record[name]
            print(f"# {name} set by {figure['vector']}")
            print(f"{name} = {figure['value']:.6g}")
        return 0
    if not arguments.cell:
        raise ValueError("ep bench le needs --cell")
    record = bench.run(kit, arguments.cell, Path(arguments.build), arguments.config, arguments.pending, arguments.jobs)
    for key, entry in record["entries"].items():
        print(f"# {key}: held-out worst {entry['unseen_worst']:.3f} of the bound "
              f"(document's form {entry['document_unseen_worst']:.3f}), "
              f"g {entry['gp']['g_bench']:.3f} against {entry['gp']['g_model']:.3f}, "
              f"p {entry['gp']['p_bench']:.3f} against {entry['gp']['p_model']:.3f}")
    for name in ("unseen_worst", "document_unseen_worst", "gp_worst"):
        figure = record[name]
        if figure["value"] is None:
            print(f"# {name} is not given: {figure['left_out']}")
        else:
            print(f"# {name} set by {figure['entry']}")
            print(f"{name} = {figure['value']:.6g}")
    return 0


def command_all(arguments):
    command_sim(arguments)
    command_fit(arguments)
    command_gate_rc(arguments)
    return command_write(arguments)


def command_pending(arguments):
    text = Path(arguments.pending).read_text()
    print(f"signoff/pending ({len([line for line in text.splitlines() if line.strip()])} rows):")
    print(text, end="" if text.endswith("\n") else "\n")
    if not arguments.check:
        return 0
    build = Path(arguments.build)
    problems = pending.check(text, config.benches(arguments.config), build / "lib")
    expected = [(cell, corner.name) for name, cell in config.bench_cells(arguments.config).items()
                if name.startswith("le_") for corner in config.corners(arguments.config) if corner.lib]
    records, missing = pending.read_bench_records(build / "bench" / "le", build / "model", expected)
    problems += missing + pending.check_benches(text, records)
    if "gate_rc" in config.benches(arguments.config):
        corners = [corner.name for corner in config.corners(arguments.config) if corner.lib]
        ladders, missing = pending.read_ladder_records(build / "bench" / "gate_rc", corners, manifest.source_digest())
        problems += missing + pending.check_ladders(text, ladders, config.spec_limits(arguments.config),
                                                    Path(arguments.config).stem)
    if "paths" in config.benches(arguments.config):
        corners = [corner.name for corner in config.corners(arguments.config) if corner.lib]
        timed, missing = pending.read_path_records(build / "bench" / "paths", build / "lib", corners)
        problems += missing + pending.check_paths(text, timed)
    for problem in problems:
        print(f"pending: {problem}")
    return 1 if problems else 0


def command_sheet(arguments):
    build = Path(arguments.build)
    corners = [corner for corner in config.corners(arguments.config) if corner.lib]
    name = Path(arguments.config).stem
    report = build / "signoff" / name / "report.json"
    out = Path(arguments.out) if arguments.out else build / "sheet"
    target, images = sheet.write(build, out, corners, config.flight_cells(), report, arguments.pending, name)
    print(f"{target}: {len(corners)} corners, {len(images)} figures, from {report}")
    return 0


def ladder_options(item):
    item.add_argument("--cell", default=gate_rc.CELL, help="the inverter whose fingers are merged")
    item.add_argument("--split", type=counts, default=list(gate_rc.SPLITS), help="slice counts N, such as 1,4,16,64")
    item.add_argument("--branches", type=counts, default=list(gate_rc.BRANCHES), help="branch counts I, such as 1,2,4")


def parser():
    top = argparse.ArgumentParser(prog="ep", description="epsilon-sheet characterisation")
    top.add_argument("--config", default="signoff/hd.toml")
    top.add_argument("--build", default="build")
    sub = top.add_subparsers(dest="command", required=True)
    for name, handler, text in (
        ("sim", command_sim, "simulate the cells and write char/CORNER/CELL.json"),
        ("fit", command_fit, "run the inv_1 chains, ring and threshold sweeps and write model/CORNER.json"),
        ("write", command_write, "write the Liberty, the specify models and the SDF from char/"),
        ("gate-rc", command_gate_rc, "run the gate-resistance ladders and write gate_rc/CORNER.json and its report"),
        ("all", command_all, "sim, fit, gate-rc and write"),
    ):
        item = sub.add_parser(name, help=text)
        item.add_argument("--corner", action="append",
                          help="corner name, or a process together with --temp (default: every corner with a lib)")
        item.add_argument("--temp", type=temperatures,
                          help="temperatures in degrees Celsius, such as -55,25,125, of the process's corners")
        if name == "gate-rc":
            ladder_options(item)
        if name not in ("fit", "gate-rc"):
            item.add_argument("--cells", nargs="+",
                              help="cell names and cell-list files (default: cells/flight.txt and cells/support.txt)")
        if name == "write":
            item.add_argument("--liberty", action="store_true", help="lib/CORNER.lib (without a flag, every view)")
            item.add_argument("--specify", action="store_true", help="verilog/CORNER.v, models with specify blocks")
            item.add_argument("--sdf", metavar="DESIGN",
                              help="DESIGN mapped, its vectors timed and sdf/CORNER.sdf written at every corner")
        item.add_argument("--jobs", type=int, default=None, help="ngspice workers (default: one per core)")
        item.set_defaults(handler=handler)
    item = sub.add_parser("bench", help="judge model/CORNER.json against fresh runs under signoff")
    item.add_argument("kind", choices=["le", "gate-rc", "paths"])
    item.add_argument("--cell", help="the cell's full name (gate-rc: default sky130_fd_sc_hd__inv_16)")
    item.add_argument("--split", type=counts, default=list(gate_rc.SPLITS), help="gate-rc: the slice counts N")
    item.add_argument("--branches", type=counts, default=list(gate_rc.BRANCHES), help="gate-rc: the branch counts I")
    item.add_argument("--pending", default="signoff/pending")
    item.add_argument("--jobs", type=int, default=None, help="ngspice workers (default: one per core)")
    item.set_defaults(handler=command_bench)
    item = sub.add_parser("sheet", help="write the datasheet from model/, gate_rc/, bench/ and signoff's report")
    item.add_argument("--out", help="folder of datasheet.md and its figures (default: BUILD/sheet)")
    item.add_argument("--pending", default="signoff/pending")
    item.set_defaults(handler=command_sheet)
    item = sub.add_parser("pending", help="print signoff/pending and check its accuracy rows")
    item.add_argument("--pending", default="signoff/pending")
    item.add_argument("--check", action="store_true")
    item.set_defaults(handler=command_pending)
    return top


def main(argv=None):
    arguments = parser().parse_args(joined_temperatures(sys.argv[1:] if argv is None else argv))
    try:
        return arguments.handler(arguments)
    except Exception as error:
        print(f"ep {arguments.command}: {type(error).__name__}: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
