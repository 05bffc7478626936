import argparse
import importlib.machinery
import importlib.util
import json
import re
import sys
from pathlib import Path

import pytest

from epsilon_sheet import cost
from epsilon_sheet.config import Corner

CORNERS = ["tt_025C_1v80", "tt_125C_1v80", "tt_n55C_1v80"]
CHEAP = "sky130_fd_sc_hd__inv_1"
DEAR = "sky130_fd_sc_hd__inv_16"
TOOL = Path(__file__).resolve().parents[1] / "tools" / "cost"

# one arc with one state: 2 tables per corner, 20 points per table at 10 ms a point
CHEAP_RUNS = {"states": [["A"]], "logic": (2, 0.1), "rise": (20, 0.2), "fall": (20, 0.2)}
# arcs with two states and one: 6 tables per corner, 50 points per table at 70 ms a point
DEAR_RUNS = {"states": [["B", "C"], ["A"]], "logic": (8, 0.2), "rise": (150, 10.5), "fall": (150, 10.5)}

# subject and points of each fit run, with inv_1 shared between the cells and the fit
FIT_RUNS = {"chain": (CHEAP, 1), "ring": (CHEAP, 1), "threshold": ("devices", 3)}


def record(cell, corner, stage, points, cpu_s, peak_mb=30.0):
    deck = f"{cell}/{corner}/logic" if stage == "logic" else f"{cell}/{corner}/{stage}/round00"
    return {"deck": deck, "points": points, "cpu_s": cpu_s, "peak_mb": peak_mb, "finished": 0.0}


def fit_record(stage, corner, cpu_s):
    subject, points = FIT_RUNS[stage]
    return {"deck": f"{subject}/{corner}/{stage}", "points": points, "cpu_s": cpu_s, "peak_mb": 25.0,
            "finished": 0.0}


def build_fit(records, corner, cpu_s):
    for stage in cost.FIT_STAGES:
        records.append(fit_record(stage, corner, cpu_s[stage]))


def write_char(char, corner, cell, states):
    target = char / corner / f"{cell}.json"
    target.parent.mkdir(parents=True, exist_ok=True)
    arcs = [{"related_pin": f"P{index}", "pin": "Y", "states": when} for index, when in enumerate(states)]
    target.write_text(json.dumps({"cell": cell, "arcs": arcs}))


def build_cell(char, records, cell, corner, runs):
    write_char(char, corner, cell, runs["states"])
    for stage in cost.CELL_STAGES:
        records.append(record(cell, corner, stage, *runs[stage]))


def test_each_cell_is_priced_at_its_own_cost_per_point(tmp_path):
    char = tmp_path / "char"
    records = []
    build_cell(char, records, CHEAP, CORNERS[0], CHEAP_RUNS)
    build_cell(char, records, DEAR, CORNERS[0], DEAR_RUNS)
    prediction = cost.predict(cost.tally(records), char, CORNERS, [CHEAP, DEAR])
    cheap, dear = prediction.cells
    assert (cheap.cell, cheap.tables, dear.cell, dear.tables) == (CHEAP, 2, DEAR, 6)
    assert cheap.points_per_table == pytest.approx(20.0, abs=1e-9)
    assert dear.points_per_table == pytest.approx(50.0, abs=1e-9)
    assert cheap.cpu_per_point * 1000 == pytest.approx(10.0, abs=1e-9)
    assert dear.cpu_per_point * 1000 == pytest.approx(70.0, abs=1e-9)
    # 3 corners of (2 * 20 * 0.01 + 0.1) s and of (6 * 50 * 0.07 + 0.2) s
    assert cheap.cpu_s == pytest.approx(1.5, abs=1e-9)
    assert dear.cpu_s == pytest.approx(63.6, abs=1e-9)
    # 42 and 308 points a corner at the mean 21.7 s / 350 points would give 7.8 s and 57.3 s
    assert cheap.cpu_s != pytest.approx(3 * 42 * 21.7 / 350, abs=0.1)
    assert dear.cpu_s != pytest.approx(3 * 308 * 21.7 / 350, abs=0.1)
    assert prediction.not_priced == ()


@pytest.mark.parametrize("cheap, dear", [(CHEAP, DEAR), (DEAR, CHEAP)])
@pytest.mark.parametrize("reverse", [False, True])
def test_unequal_cells_in_both_orders(tmp_path, cheap, dear, reverse):
    char = tmp_path / "char"
    records = []
    # the cheap cell is built at two corners, so its points weigh twice in any mean
    build_cell(char, records, cheap, CORNERS[0], CHEAP_RUNS)
    build_cell(char, records, cheap, CORNERS[1], CHEAP_RUNS)
    build_cell(char, records, dear, CORNERS[0], DEAR_RUNS)
    if reverse:
        records.reverse()
    prediction = cost.predict(cost.tally(records), char, CORNERS, [CHEAP, DEAR])
    priced = {cell.cell: cell for cell in prediction.cells}
    assert priced[cheap].cpu_s == pytest.approx(1.5, abs=1e-9)
    assert priced[dear].cpu_s == pytest.approx(63.6, abs=1e-9)
    assert prediction.cpu_s == pytest.approx(65.1, abs=1e-9)
    assert prediction.points == pytest.approx(3 * (42 + 308), abs=1e-9)
    # the mean over the build: 380 points over 10 tables and 22.2 s over 392 points, on 24 tables
    assert prediction.cpu_s != pytest.approx(380 / 10 * 24 * 22.2 / 392, abs=0.1)


def test_corner_count_comes_from_the_caller(tmp_path):
    char = tmp_path / "char"
    records = []
    build_cell(char, records, CHEAP, CORNERS[0], CHEAP_RUNS)
    stages = cost.tally(records)
    one = cost.predict(stages, char, CORNERS[:1], [CHEAP])
    five = cost.predict(stages, char, [f"corner{index}" for index in range(5)], [CHEAP])
    assert one.cpu_s == pytest.approx(0.5, abs=1e-9)
    assert five.cpu_s == pytest.approx(2.5, abs=1e-9)


def test_cells_not_built_are_listed_and_not_priced(tmp_path):
    char = tmp_path / "char"
    records = []
    build_cell(char, records, CHEAP, CORNERS[0], CHEAP_RUNS)
    library = [DEAR, CHEAP, "sky130_fd_sc_hd__a21oi_4"]
    prediction = cost.predict(cost.tally(records), char, CORNERS, library)
    assert [cell.cell for cell in prediction.cells] == [CHEAP]
    assert prediction.not_priced == (DEAR, "sky130_fd_sc_hd__a21oi_4")
    assert prediction.cpu_s == pytest.approx(1.5, abs=1e-9)


def test_points_per_table_of_each_transition_stage(tmp_path):
    char = tmp_path / "char"
    records = []
    build_cell(char, records, DEAR, CORNERS[0], DEAR_RUNS)
    records.append(record(DEAR, CORNERS[0], "rise", 30, 2.0))
    stages = cost.tally(records)
    per_table = cost.points_per_table(stages, char)
    assert set(per_table) == {(CORNERS[0], DEAR, "rise"), (CORNERS[0], DEAR, "fall")}
    assert per_table[(CORNERS[0], DEAR, "rise")] == pytest.approx(60.0, abs=1e-9)
    assert per_table[(CORNERS[0], DEAR, "fall")] == pytest.approx(50.0, abs=1e-9)
    assert stages[(CORNERS[0], DEAR, "rise")].decks == 2


def test_peak_is_the_largest_session_in_both_orders():
    small = record(CHEAP, CORNERS[0], "rise", 10, 1.0, peak_mb=30.0)
    large = record(CHEAP, CORNERS[0], "rise", 10, 1.0, peak_mb=45.0)
    for records in ([small, large], [large, small]):
        assert cost.tally(records)[(CORNERS[0], CHEAP, "rise")].peak_mb == 45.0


@pytest.mark.parametrize("stage", cost.CELL_STAGES)
def test_zero_points_fail(tmp_path, stage):
    char = tmp_path / "char"
    records = []
    runs = dict(CHEAP_RUNS, **{stage: (0, 0.0)})
    build_cell(char, records, CHEAP, CORNERS[0], runs)
    with pytest.raises(cost.CostError, match=f"no {stage} points"):
        cost.predict(cost.tally(records), char, CORNERS, [CHEAP])


def test_missing_edge_fails(tmp_path):
    char = tmp_path / "char"
    records = []
    build_cell(char, records, CHEAP, CORNERS[0], CHEAP_RUNS)
    records = [item for item in records if "/fall/" not in item["deck"]]
    with pytest.raises(cost.CostError, match="no fall points"):
        cost.predict(cost.tally(records), char, CORNERS, [CHEAP])


def test_missing_char_file_fails(tmp_path):
    char = tmp_path / "char"
    records = []
    build_cell(char, records, CHEAP, CORNERS[0], CHEAP_RUNS)
    build_cell(char, records, DEAR, CORNERS[0], DEAR_RUNS)
    (char / CORNERS[0] / f"{DEAR}.json").unlink()
    stages = cost.tally(records)
    with pytest.raises(cost.CostError, match="is missing"):
        cost.predict(stages, char, CORNERS, [CHEAP, DEAR])
    with pytest.raises(cost.CostError, match="is missing"):
        cost.points_per_table(stages, char)


@pytest.mark.parametrize("text, message", [
    ("{not json", "does not read as JSON"),
    ('{"arcs": {}}', "no list of arcs"),
    ('{"arcs": [{"related_pin": "A"}]}', "no list of states"),
    ('{"arcs": []}', "no arc states"),
])
def test_garbled_char_file_fails(tmp_path, text, message):
    target = tmp_path / "char" / CORNERS[0] / f"{CHEAP}.json"
    target.parent.mkdir(parents=True)
    target.write_text(text)
    with pytest.raises(cost.CostError, match=message):
        cost.arc_state_tables(tmp_path / "char", CORNERS[0], CHEAP)


def test_records_are_read_from_the_cache(tmp_path):
    (tmp_path / "a.json").write_text(json.dumps(record(CHEAP, CORNERS[0], "logic", 2, 0.1)))
    (tmp_path / "a.raw").write_text("")
    records = cost.read_records(tmp_path)
    assert [item["deck"] for item in records] == [f"{CHEAP}/{CORNERS[0]}/logic"]


def test_empty_cache_fails(tmp_path):
    with pytest.raises(cost.CostError, match="no run records"):
        cost.read_records(tmp_path)


@pytest.mark.parametrize("text, message", [
    ("{\"deck\": ", "does not read as JSON"),
    ("", "does not read as JSON"),
    ("[1, 2]", "not a JSON object"),
    (json.dumps({"deck": f"{CHEAP}/{CORNERS[0]}/logic", "points": 2, "cpu_s": 0.1}), "lacks peak_mb"),
    (json.dumps({"points": 2, "cpu_s": 0.1, "peak_mb": 30.0}), "lacks deck"),
    (json.dumps(record(CHEAP, CORNERS[0], "logic", "2", 0.1)), "not a count"),
    (json.dumps(record(CHEAP, CORNERS[0], "logic", 2, None)), "cpu_s None"),
    (json.dumps(dict(record(CHEAP, CORNERS[0], "logic", 2, 0.1), deck=f"{CHEAP}/logic")), "deck name"),
])
def test_garbled_run_record_fails(tmp_path, text, message):
    (tmp_path / "good.json").write_text(json.dumps(record(CHEAP, CORNERS[0], "logic", 2, 0.1)))
    (tmp_path / "bad.json").write_text(text)
    with pytest.raises(cost.CostError, match=message):
        cost.read_records(tmp_path)


def test_no_corners_fails(tmp_path):
    char = tmp_path / "char"
    records = []
    build_cell(char, records, CHEAP, CORNERS[0], CHEAP_RUNS)
    with pytest.raises(cost.CostError, match="no corners"):
        cost.predict(cost.tally(records), char, [], [CHEAP])


@pytest.fixture(scope="module")
def tool():
    loader = importlib.machinery.SourceFileLoader("cost_tool", str(TOOL))
    module = importlib.util.module_from_spec(importlib.util.spec_from_loader("cost_tool", loader))
    loader.exec_module(module)
    return module


@pytest.mark.parametrize("stage", cost.FIT_STAGES)
def test_fit_stage_is_accepted(tmp_path, stage):
    subject = FIT_RUNS[stage][0]
    assert cost.stage_of(f"{subject}/{CORNERS[0]}/{stage}") == (CORNERS[0], subject, stage)
    (tmp_path / "fit.json").write_text(json.dumps(fit_record(stage, CORNERS[0], 1.0)))
    assert [item["deck"] for item in cost.read_records(tmp_path)] == [f"{subject}/{CORNERS[0]}/{stage}"]


@pytest.mark.parametrize("deck", [f"{CHEAP}/{CORNERS[0]}/oscillator", f"devices/{CORNERS[0]}/sweep"])
def test_unknown_stage_is_rejected(deck):
    forms = ("CELL/CORNER/logic, CELL/CORNER/EDGE/ROUND "
             "or SUBJECT/CORNER/FIT with FIT one of chain, ring, threshold")
    with pytest.raises(cost.CostError, match=re.escape(forms)):
        cost.stage_of(deck)


def test_fit_rows_are_tallied_without_tables(tmp_path):
    char = tmp_path / "char"
    records = []
    build_cell(char, records, CHEAP, CORNERS[0], CHEAP_RUNS)
    build_fit(records, CORNERS[0], {"chain": 4.0, "ring": 1.0, "threshold": 0.3})
    records.append(fit_record("threshold", CORNERS[0], 0.5))
    stages = cost.tally(records)
    threshold = stages[(CORNERS[0], "devices", "threshold")]
    assert (threshold.decks, threshold.points, threshold.cpu_s * 1000) == (2, 6, pytest.approx(800.0))
    assert stages[(CORNERS[0], CHEAP, "chain")].points == 1
    per_table = cost.points_per_table(stages, char)
    assert set(per_table) == {(CORNERS[0], CHEAP, "rise"), (CORNERS[0], CHEAP, "fall")}


@pytest.mark.parametrize("dear, cheap", [(CORNERS[0], CORNERS[1]), (CORNERS[1], CORNERS[0])])
@pytest.mark.parametrize("reverse", [False, True])
def test_fit_runs_are_priced_at_the_mean_per_corner_in_both_orders(tmp_path, dear, cheap, reverse):
    char = tmp_path / "char"
    records = []
    build_cell(char, records, CHEAP, CORNERS[0], CHEAP_RUNS)
    build_fit(records, dear, {"chain": 6.0, "ring": 2.0, "threshold": 0.5})
    build_fit(records, cheap, {"chain": 4.0, "ring": 1.0, "threshold": 0.3})
    if reverse:
        records.reverse()
    prediction = cost.predict(cost.tally(records), char, CORNERS, [CHEAP])
    fits = {fit.stage: fit for fit in prediction.fits}
    assert list(fits) == list(cost.FIT_STAGES)
    assert {fit.corners for fit in prediction.fits} == {3}
    # 3 corners of the means 5.0 s, 1.5 s and 0.4 s
    assert fits["chain"].cpu_per_corner * 1000 == pytest.approx(5000.0)
    assert fits["chain"].cpu_s * 1000 == pytest.approx(15000.0)
    assert fits["ring"].cpu_s * 1000 == pytest.approx(4500.0)
    assert fits["threshold"].cpu_s * 1000 == pytest.approx(1200.0)
    assert fits["threshold"].points == pytest.approx(9.0, abs=1e-9)
    # either corner alone would give 18.0 s or 12.0 s for the chain
    assert fits["chain"].cpu_s * 1000 != pytest.approx(18000.0, abs=1.0)
    assert fits["chain"].cpu_s * 1000 != pytest.approx(12000.0, abs=1.0)
    assert prediction.cpu_s * 1000 == pytest.approx(1500.0 + 15000.0 + 4500.0 + 1200.0)
    assert prediction.points == pytest.approx(3 * 42 + 3 * (1 + 1 + 3), abs=1e-9)


@pytest.mark.parametrize("stage", cost.FIT_STAGES)
def test_fit_stage_missing_at_a_built_corner_fails(tmp_path, stage):
    char = tmp_path / "char"
    records = []
    build_cell(char, records, CHEAP, CORNERS[0], CHEAP_RUNS)
    build_fit(records, CORNERS[0], {"chain": 4.0, "ring": 1.0, "threshold": 0.3})
    build_fit(records, CORNERS[1], {"chain": 4.0, "ring": 1.0, "threshold": 0.3})
    records = [item for item in records if item["deck"] != f"{FIT_RUNS[stage][0]}/{CORNERS[1]}/{stage}"]
    message = f"no {stage} run at {CORNERS[1]}, though {stage} was built at {CORNERS[0]}"
    with pytest.raises(cost.CostError, match=message):
        cost.predict(cost.tally(records), char, CORNERS, [CHEAP])


def test_built_corner_without_fit_runs_fails(tmp_path):
    char = tmp_path / "char"
    records = []
    build_cell(char, records, CHEAP, CORNERS[0], CHEAP_RUNS)
    build_cell(char, records, CHEAP, CORNERS[1], CHEAP_RUNS)
    build_fit(records, CORNERS[0], {"chain": 4.0, "ring": 1.0, "threshold": 0.3})
    with pytest.raises(cost.CostError, match=f"no chain run at {CORNERS[1]}"):
        cost.predict(cost.tally(records), char, CORNERS, [CHEAP])


def test_fit_stage_built_nowhere_fails(tmp_path):
    char = tmp_path / "char"
    records = []
    build_cell(char, records, CHEAP, CORNERS[0], CHEAP_RUNS)
    build_fit(records, CORNERS[0], {"chain": 4.0, "ring": 1.0, "threshold": 0.3})
    records = [item for item in records if not item["deck"].endswith("/ring")]
    message = f"no ring run at {CORNERS[0]}, though other fit runs were built"
    with pytest.raises(cost.CostError, match=message):
        cost.predict(cost.tally(records), char, CORNERS, [CHEAP])


def test_no_fit_runs_are_not_priced_as_zero(tmp_path, tool, capsys):
    char = tmp_path / "char"
    records = []
    build_cell(char, records, CHEAP, CORNERS[0], CHEAP_RUNS)
    prediction = cost.predict(cost.tally(records), char, CORNERS, [CHEAP])
    assert prediction.fits == ()
    assert prediction.cpu_s * 1000 == pytest.approx(1500.0)
    tool.print_prediction(prediction)
    printed = capsys.readouterr().out.splitlines()
    assert "fit runs not priced, because none were built" in printed
    assert not any(line.startswith(("fit stage", *cost.FIT_STAGES)) for line in printed)


def test_fit_lines_come_before_the_total(tmp_path, tool, capsys):
    char = tmp_path / "char"
    records = []
    build_cell(char, records, CHEAP, CORNERS[0], CHEAP_RUNS)
    build_fit(records, CORNERS[0], {"chain": 6.0, "ring": 1.5, "threshold": 0.6})
    tool.print_prediction(cost.predict(cost.tally(records), char, CORNERS, [CHEAP]))
    printed = capsys.readouterr().out.splitlines()
    first = [line.split()[0] for line in printed]
    total = first.index("total")
    assert first[total - 3:total] == list(cost.FIT_STAGES)
    assert printed[total - 3].split() == ["chain", "3", "6.00", "3", "0.30"]
    assert "fit runs not priced, because none were built" not in printed


def test_fit_subjects_leave_the_cell_prices_unchanged(tmp_path):
    char = tmp_path / "char"
    records = []
    build_cell(char, records, CHEAP, CORNERS[0], CHEAP_RUNS)
    build_cell(char, records, DEAR, CORNERS[0], DEAR_RUNS)
    alone = cost.predict(cost.tally(records), char, CORNERS, [CHEAP, DEAR])
    build_fit(records, CORNERS[0], {"chain": 6.0, "ring": 1.5, "threshold": 0.6})
    with_fit = cost.predict(cost.tally(records), char, CORNERS, [CHEAP, DEAR])
    assert with_fit.cells == alone.cells
    assert [cell.cell for cell in with_fit.cells] == [CHEAP, DEAR]
    assert with_fit.not_priced == ()
    assert with_fit.cpu_s * 1000 == pytest.approx(alone.cpu_s * 1000 + 3 * 8100.0)


def test_subject_with_only_fit_runs_is_not_priced_as_a_cell(tmp_path):
    char = tmp_path / "char"
    records = []
    build_cell(char, records, DEAR, CORNERS[0], DEAR_RUNS)
    build_fit(records, CORNERS[0], {"chain": 6.0, "ring": 1.5, "threshold": 0.6})
    prediction = cost.predict(cost.tally(records), char, CORNERS, [CHEAP, DEAR])
    assert [cell.cell for cell in prediction.cells] == [DEAR]
    assert prediction.not_priced == (CHEAP,)
    assert "devices" not in {cell.cell for cell in prediction.cells}
    assert [fit.stage for fit in prediction.fits] == list(cost.FIT_STAGES)


def test_fit_runs_alone_price_no_cell(tmp_path):
    records = []
    build_fit(records, CORNERS[0], {"chain": 6.0, "ring": 1.5, "threshold": 0.6})
    with pytest.raises(cost.CostError, match="no cell was built"):
        cost.predict(cost.tally(records), tmp_path / "char", CORNERS, [CHEAP])


SWEPT = "sky130_fd_sc_hd__nand3_2"
# points of each fit sweep per output edge: a few pins for the capacitance, 16 per arc state for the gate loads
SWEEP_POINTS = {"capacitance": 3, "gateload": 48}


def sweep_record(cell, corner, edge, stage, points, cpu_s):
    return {"deck": f"{cell}/{corner}/{edge}/{stage}", "points": points, "cpu_s": cpu_s, "peak_mb": 40.0,
            "finished": 0.0}


def build_sweeps(records, cell, corner, cpu_s):
    for stage in cost.SWEEP_STAGES:
        for edge in cost.EDGES:
            records.append(sweep_record(cell, corner, edge, stage, SWEEP_POINTS[stage], cpu_s[stage] / 2))


def bench_records(cell, corner, cpu_s):
    decks = [f"{cell}/{corner}/logic", f"{CHEAP}/{corner}/logic", f"{CHEAP}/{corner}/chain",
             f"{cell}/{corner}/rise/capacitance", f"{cell}/{corner}/fall/capacitance",
             f"{CHEAP}/{corner}/rise/capacitance", f"{CHEAP}/{corner}/fall/capacitance",
             f"{cell}/{corner}/rise/bench", f"{cell}/{corner}/fall/bench"]
    return [{"deck": deck, "points": 2, "cpu_s": cpu_s / len(decks), "peak_mb": 35.0 + index, "finished": 0.0}
            for index, deck in enumerate(decks)]


@pytest.mark.parametrize("stage", cost.SWEEP_STAGES)
@pytest.mark.parametrize("edge", cost.EDGES)
def test_sweep_deck_is_a_stage_of_its_own(edge, stage):
    assert cost.stage_of(f"{DEAR}/{CORNERS[0]}/{edge}/{stage}") == (CORNERS[0], DEAR, stage)


def test_sweeps_leave_the_transition_tables_unchanged(tmp_path):
    char = tmp_path / "char"
    records = []
    build_cell(char, records, DEAR, CORNERS[0], DEAR_RUNS)
    alone = cost.predict(cost.tally(records), char, CORNERS, [DEAR])
    build_sweeps(records, DEAR, CORNERS[0], {"capacitance": 0.4, "gateload": 9.0})
    stages = cost.tally(records)
    gateload = stages[(CORNERS[0], DEAR, "gateload")]
    assert (gateload.decks, gateload.points, gateload.cpu_s * 1000) == (2, 96, pytest.approx(9000.0))
    assert stages[(CORNERS[0], DEAR, "capacitance")].points == 6
    assert stages[(CORNERS[0], DEAR, "rise")].decks == 1
    assert stages[(CORNERS[0], DEAR, "rise")].points == 150
    assert set(cost.points_per_table(stages, char)) == {(CORNERS[0], DEAR, "rise"), (CORNERS[0], DEAR, "fall")}
    prediction = cost.predict(stages, char, CORNERS, [DEAR])
    assert prediction.cells == alone.cells
    assert prediction.cells[0].points_per_table == pytest.approx(50.0, abs=1e-9)
    assert prediction.cells[0].cpu_per_point * 1000 == pytest.approx(70.0, abs=1e-9)
    # 3 corners of 0.4 s and 9.0 s
    assert [(sweep.cell, sweep.stage) for sweep in prediction.sweeps] == [(DEAR, "capacitance"), (DEAR, "gateload")]
    assert prediction.build_cpu_s * 1000 == pytest.approx(alone.cpu_s * 1000 + 3 * 9400.0)
    assert prediction.build_points == pytest.approx(alone.points + 3 * (6 + 96), abs=1e-9)


@pytest.mark.parametrize("deck", [
    f"{CHEAP}/{CORNERS[0]}/rise/sweep",
    f"{CHEAP}/{CORNERS[0]}/rise/round",
    f"{CHEAP}/{CORNERS[0]}/fall/roundA",
    f"{CHEAP}/{CORNERS[0]}/rise/Gateload",
    f"{CHEAP}/{CORNERS[0]}/rise/bench",
    f"{CHEAP}/{CORNERS[0]}/rise/gateload/round00",
    f"{CHEAP}/{CORNERS[0]}/rise",
    f"{CHEAP}/{CORNERS[0]}/logic/round00",
    f"{CHEAP}/{CORNERS[0]}/chain/capacitance",
    f"{CHEAP}//rise/gateload",
])
def test_unknown_fourth_part_is_rejected(tmp_path, deck):
    with pytest.raises(cost.CostError, match="nor CELL/CORNER/EDGE/SWEEP with SWEEP one of capacitance, gateload"):
        cost.stage_of(deck)
    (tmp_path / "bad.json").write_text(json.dumps(dict(sweep_record(CHEAP, CORNERS[0], "rise", "gateload", 1, 0.1),
                                                        deck=deck)))
    with pytest.raises(cost.CostError, match="deck name"):
        cost.read_records(tmp_path)


@pytest.mark.parametrize("stage", cost.SWEEP_STAGES)
@pytest.mark.parametrize("dear, cheap", [(CORNERS[0], CORNERS[1]), (CORNERS[1], CORNERS[0])])
@pytest.mark.parametrize("reverse", [False, True])
def test_sweeps_are_priced_at_the_mean_per_corner_in_both_orders(tmp_path, stage, dear, cheap, reverse):
    char = tmp_path / "char"
    records = []
    build_cell(char, records, CHEAP, CORNERS[0], CHEAP_RUNS)
    build_cell(char, records, CHEAP, CORNERS[1], CHEAP_RUNS)
    build_sweeps(records, CHEAP, dear, {"capacitance": 0.6, "gateload": 12.0})
    build_sweeps(records, CHEAP, cheap, {"capacitance": 0.2, "gateload": 4.0})
    if reverse:
        records.reverse()
    prediction = cost.predict(cost.tally(records), char, CORNERS, [CHEAP])
    sweep = {item.stage: item for item in prediction.sweeps}[stage]
    # the means of 0.6 s and 0.2 s, and of 12.0 s and 4.0 s, at 3 corners
    mean = {"capacitance": 400.0, "gateload": 8000.0}[stage]
    assert sweep.cpu_per_corner * 1000 == pytest.approx(mean)
    assert sweep.cpu_s * 1000 == pytest.approx(3 * mean)
    assert sweep.points == pytest.approx(3 * 2 * SWEEP_POINTS[stage], abs=1e-9)
    assert sweep.cpu_s * 1000 != pytest.approx(3 * 1.5 * mean, abs=1.0)
    assert sweep.cpu_s * 1000 != pytest.approx(3 * 0.5 * mean, abs=1.0)


@pytest.mark.parametrize("stage", cost.SWEEP_STAGES)
def test_sweep_missing_at_a_built_corner_fails(tmp_path, stage):
    char = tmp_path / "char"
    records = []
    build_cell(char, records, CHEAP, CORNERS[0], CHEAP_RUNS)
    build_cell(char, records, CHEAP, CORNERS[1], CHEAP_RUNS)
    build_sweeps(records, CHEAP, CORNERS[0], {"capacitance": 0.2, "gateload": 4.0})
    build_sweeps(records, CHEAP, CORNERS[1], {"capacitance": 0.2, "gateload": 4.0})
    records = [item for item in records if not item["deck"].startswith(f"{CHEAP}/{CORNERS[1]}/")
               or not item["deck"].endswith(f"/{stage}")]
    message = f"no {stage} run of {CHEAP} at {CORNERS[1]}, a corner that the build made, though it ran at {CORNERS[0]}"
    with pytest.raises(cost.CostError, match=message):
        cost.predict(cost.tally(records), char, CORNERS, [CHEAP])


def test_swept_cell_without_tables_carries_its_logic_run(tmp_path):
    char = tmp_path / "char"
    records = []
    build_cell(char, records, CHEAP, CORNERS[0], CHEAP_RUNS)
    build_sweeps(records, SWEPT, CORNERS[0], {"capacitance": 0.3, "gateload": 6.0})
    records.append(record(SWEPT, CORNERS[0], "logic", 8, 0.25))
    prediction = cost.predict(cost.tally(records), char, CORNERS, [CHEAP, SWEPT])
    assert [cell.cell for cell in prediction.cells] == [CHEAP]
    assert prediction.not_priced == (SWEPT,)
    assert [(sweep.cell, sweep.stage) for sweep in prediction.sweeps] == [
        (SWEPT, "logic"), (SWEPT, "capacitance"), (SWEPT, "gateload")]
    assert prediction.build_cpu_s * 1000 == pytest.approx(1500.0 + 3 * (250.0 + 300.0 + 6000.0))


def test_logic_run_without_tables_or_sweeps_fails(tmp_path):
    char = tmp_path / "char"
    records = []
    build_cell(char, records, CHEAP, CORNERS[0], CHEAP_RUNS)
    records.append(record(SWEPT, CORNERS[0], "logic", 8, 0.25))
    with pytest.raises(cost.CostError, match=f"logic runs of {SWEPT} have neither"):
        cost.predict(cost.tally(records), char, CORNERS, [CHEAP, SWEPT])


def ladder_record(corner, cpu_s, cell=DEAR):
    return {"deck": f"{cell}/{corner}/ladder", "points": 3, "cpu_s": cpu_s, "peak_mb": 133.6, "finished": 0.0}


def test_ladder_deck_is_a_stage_of_its_own(tmp_path):
    assert cost.stage_of(f"{DEAR}/{CORNERS[0]}/ladder") == (CORNERS[0], DEAR, "ladder")
    (tmp_path / "ladder.json").write_text(json.dumps(ladder_record(CORNERS[0], 10.36)))
    records = cost.read_records(tmp_path)
    assert cost.tally(records)[(CORNERS[0], DEAR, "ladder")].points == 3


@pytest.mark.parametrize("deck", [
    f"{DEAR}/ladder",
    f"{DEAR}/{CORNERS[0]}/ladder/round00",
    f"{DEAR}/{CORNERS[0]}/rise/ladder",
    f"lib/{DEAR}/{CORNERS[0]}/ladder",
    f"{DEAR}//ladder",
    f"/{CORNERS[0]}/ladder",
    f"{DEAR}/{CORNERS[0]}/Ladder",
])
def test_garbled_ladder_deck_is_rejected(tmp_path, deck):
    with pytest.raises(cost.CostError, match="nor SUBJECT/CORNER/ladder, nor CELL/CORNER/EDGE/SWEEP"):
        cost.stage_of(deck)
    (tmp_path / "bad.json").write_text(json.dumps(dict(ladder_record(CORNERS[0], 10.0), deck=deck)))
    with pytest.raises(cost.CostError, match="deck name"):
        cost.read_records(tmp_path)


@pytest.mark.parametrize("dear, cheap", [(CORNERS[0], CORNERS[1]), (CORNERS[1], CORNERS[0])])
@pytest.mark.parametrize("reverse", [False, True])
def test_ladder_is_priced_at_the_mean_per_corner_in_both_orders(tmp_path, dear, cheap, reverse):
    char = tmp_path / "char"
    records = []
    build_cell(char, records, CHEAP, CORNERS[0], CHEAP_RUNS)
    build_cell(char, records, CHEAP, CORNERS[1], CHEAP_RUNS)
    records += [ladder_record(dear, 12.0), ladder_record(cheap, 8.0)]
    if reverse:
        records.reverse()
    prediction = cost.predict(cost.tally(records), char, CORNERS, [CHEAP])
    (ladder,) = prediction.ladders
    assert (ladder.stage, ladder.cell, ladder.corners) == ("ladder", DEAR, 3)
    assert [cell.cell for cell in prediction.cells] == [CHEAP]
    # 3 corners of the mean 10.0 s, where either corner alone would give 36 s or 24 s
    assert ladder.cpu_per_corner * 1000 == pytest.approx(10000.0)
    assert ladder.cpu_s * 1000 == pytest.approx(30000.0)
    assert ladder.cpu_s * 1000 != pytest.approx(36000.0, abs=1.0)
    assert ladder.cpu_s * 1000 != pytest.approx(24000.0, abs=1.0)
    assert ladder.points == pytest.approx(9.0, abs=1e-9)
    assert prediction.build_cpu_s * 1000 == pytest.approx(1500.0 + 30000.0)
    assert prediction.build_points == pytest.approx(3 * 42 + 9, abs=1e-9)
    assert prediction.bench_cpu_s == 0


@pytest.mark.parametrize("ran, lacks", [(CORNERS[0], CORNERS[1]), (CORNERS[1], CORNERS[0])])
def test_ladder_missing_at_a_built_corner_fails(tmp_path, ran, lacks):
    char = tmp_path / "char"
    records = []
    build_cell(char, records, CHEAP, CORNERS[0], CHEAP_RUNS)
    build_cell(char, records, CHEAP, CORNERS[1], CHEAP_RUNS)
    records.append(ladder_record(ran, 10.0))
    message = f"no ladder run of {DEAR} at {lacks}, a corner that the build made, though it ran at {ran}"
    with pytest.raises(cost.CostError, match=message):
        cost.predict(cost.tally(records), char, CORNERS, [CHEAP])


def test_build_without_ladder_runs_is_priced_as_before(tmp_path, tool, capsys):
    char = tmp_path / "char"
    records = []
    build_cell(char, records, CHEAP, CORNERS[0], CHEAP_RUNS)
    build_fit(records, CORNERS[0], {"chain": 6.0, "ring": 1.5, "threshold": 0.6})
    prediction = cost.predict(cost.tally(records), char, CORNERS, [CHEAP])
    assert prediction.ladders == ()
    assert prediction.build_cpu_s * 1000 == pytest.approx(1500.0 + 3 * 8100.0)
    assert prediction.build_points == pytest.approx(3 * 42 + 3 * 5, abs=1e-9)
    tool.print_prediction(prediction)
    printed = capsys.readouterr().out.splitlines()
    assert "gate-rc ladders not priced, because none were built" in printed
    assert not any(line.startswith("gate-rc ladder ") for line in printed)


def test_ladder_is_printed_as_a_build_stage(tmp_path, tool, capsys):
    char = tmp_path / "char"
    records = []
    build_cell(char, records, CHEAP, CORNERS[0], CHEAP_RUNS)
    records.append(ladder_record(CORNERS[0], 12.0))
    tool.print_prediction(cost.predict(cost.tally(records), char, CORNERS, [CHEAP]))
    printed = capsys.readouterr().out.splitlines()
    first = [line.split()[0] for line in printed]
    assert printed[first.index("total") - 1].split() == [DEAR, "3", "12.00", "9", "0.60"]
    assert "0.6 CPU minutes, 0.3 minutes on 2 cores, for the build of 1 cells and 1 ladder run at 3 corners" in printed


def test_bench_decks_are_accepted_in_the_bench_tally(tmp_path):
    records = bench_records(DEAR, CORNERS[0], 9.0)
    for item in records:
        assert cost.bench_stage_of(item["deck"])[0] == CORNERS[0]
    assert cost.bench_stage_of(f"{DEAR}/{CORNERS[0]}/rise/bench") == (CORNERS[0], DEAR, "bench")
    for index, item in enumerate(records):
        (tmp_path / f"{index}.json").write_text(json.dumps(item))
    benches = cost.tally_benches({(CORNERS[0], DEAR): cost.read_records(tmp_path, bench=True)})
    row = benches[(CORNERS[0], DEAR)]
    assert (row.decks, row.points, row.cpu_s * 1000, row.peak_mb) == (9, 18, pytest.approx(9000.0), 43.0)
    with pytest.raises(cost.CostError, match="deck name"):
        cost.read_records(tmp_path)


@pytest.mark.parametrize("deck", [
    f"{DEAR}/{CORNERS[0]}/rise/gateload",
    f"{DEAR}/{CORNERS[0]}/rise/round00",
    f"{CHEAP}/{CORNERS[0]}/ring",
    f"devices/{CORNERS[0]}/threshold",
    f"{DEAR}/{CORNERS[0]}/rise/benches",
])
def test_bench_tally_rejects_other_decks(deck):
    with pytest.raises(cost.CostError, match="is not an le bench deck"):
        cost.bench_stage_of(deck)
    records = [dict(bench_records(DEAR, CORNERS[0], 1.0)[0], deck=deck)]
    with pytest.raises(cost.CostError, match="is not an le bench deck"):
        cost.tally_benches({(CORNERS[0], DEAR): records})


@pytest.mark.parametrize("deck", [f"{DEAR}/{CORNERS[1]}/rise/bench", f"{SWEPT}/{CORNERS[0]}/logic"])
def test_bench_run_of_another_corner_or_cell_fails(deck):
    records = bench_records(DEAR, CORNERS[0], 1.0) + [dict(bench_records(DEAR, CORNERS[0], 1.0)[0], deck=deck)]
    with pytest.raises(cost.CostError, match="belongs to another corner or cell"):
        cost.tally_benches({(CORNERS[0], DEAR): records})


def test_bench_stages_are_tallied_apart_and_sum_to_the_bench():
    records = bench_records(DEAR, CORNERS[0], 9.0)
    runs = {(CORNERS[0], DEAR): records}
    stages = cost.tally_bench_stages(runs)
    assert sorted(stages) == [(CORNERS[0], DEAR, stage) for stage in sorted(cost.LE_BENCH_STAGES)]
    # the unit inverter's logic and capacitance runs count in the bench's own stages
    summary = {stage: (row.decks, row.points, row.cpu_s * 1000, row.peak_mb)
               for (_, _, stage), row in stages.items()}
    assert summary == {"logic": (2, 4, pytest.approx(2000.0), 36.0), "chain": (1, 2, pytest.approx(1000.0), 37.0),
                       "capacitance": (4, 8, pytest.approx(4000.0), 41.0),
                       "bench": (2, 4, pytest.approx(2000.0), 43.0)}
    whole = cost.tally_benches(runs)[(CORNERS[0], DEAR)]
    assert (whole.decks, whole.points, whole.cpu_s * 1000, whole.peak_mb) == (9, 18, pytest.approx(9000.0), 43.0)


def test_bench_stage_peak_is_the_larger_in_both_orders():
    first, second = bench_records(DEAR, CORNERS[0], 9.0)[-2:]
    for records in ([first, second], [second, first]):
        row = cost.tally_bench_stages({(CORNERS[0], DEAR): records})[(CORNERS[0], DEAR, "bench")]
        assert row.peak_mb == 43.0


def test_bench_stage_tally_rejects_another_kind_and_a_foreign_run():
    with pytest.raises(cost.CostError, match="bench kind 'twin'"):
        cost.tally_bench_stages({}, "twin")
    records = [dict(bench_records(DEAR, CORNERS[0], 1.0)[0], deck=f"{DEAR}/{CORNERS[1]}/rise/bench")]
    with pytest.raises(cost.CostError, match="belongs to another corner or cell"):
        cost.tally_bench_stages({(CORNERS[0], DEAR): records})


def test_bench_stages_are_printed(tool, capsys):
    tool.print_bench_stages({"le": cost.tally_bench_stages({(CORNERS[0], DEAR): bench_records(DEAR, CORNERS[0],
                                                                                                9.0)})})
    printed = capsys.readouterr().out.splitlines()
    assert printed[0] == "bench stages"
    assert [line.split()[3] for line in printed[2:]] == ["bench", "capacitance", "chain", "logic"]
    assert printed[2].split() == [CORNERS[0], "le", DEAR, "bench", "2", "4", "2.0", "43.0"]


def priced_benches(tmp_path, runs, built=CORNERS[:2], cells=None):
    char = tmp_path / "char"
    records = []
    for corner in built:
        build_cell(char, records, CHEAP, corner, CHEAP_RUNS)
    benches = cost.tally_benches(runs)
    return cost.predict(cost.tally(records), char, CORNERS, [CHEAP], benches, cells)


@pytest.mark.parametrize("dear, cheap", [(CORNERS[0], CORNERS[1]), (CORNERS[1], CORNERS[0])])
@pytest.mark.parametrize("reverse", [False, True])
def test_benches_are_priced_at_the_mean_per_corner_in_both_orders(tmp_path, dear, cheap, reverse):
    runs = {(dear, DEAR): bench_records(DEAR, dear, 30.0), (cheap, DEAR): bench_records(DEAR, cheap, 10.0),
            (dear, SWEPT): bench_records(SWEPT, dear, 6.0), (cheap, SWEPT): bench_records(SWEPT, cheap, 2.0)}
    if reverse:
        runs = dict(reversed(list(runs.items())))
    prediction = priced_benches(tmp_path, runs, cells=[DEAR, SWEPT])
    benches = {bench.cell: bench for bench in prediction.benches}
    assert list(benches) == [DEAR, SWEPT]
    # 3 corners of the means 20.0 s and 4.0 s
    assert benches[DEAR].cpu_per_corner * 1000 == pytest.approx(20000.0)
    assert benches[DEAR].cpu_s * 1000 == pytest.approx(60000.0)
    assert benches[SWEPT].cpu_s * 1000 == pytest.approx(12000.0)
    assert benches[DEAR].points == pytest.approx(3 * 18, abs=1e-9)
    # either corner alone would give 90 s or 30 s
    assert benches[DEAR].cpu_s * 1000 != pytest.approx(90000.0, abs=1.0)
    assert benches[DEAR].cpu_s * 1000 != pytest.approx(30000.0, abs=1.0)
    assert prediction.build_cpu_s * 1000 == pytest.approx(1500.0)
    assert prediction.bench_cpu_s * 1000 == pytest.approx(72000.0)
    assert prediction.cpu_s * 1000 == pytest.approx(73500.0)


def test_bench_missing_at_a_built_corner_fails(tmp_path):
    runs = {(CORNERS[0], DEAR): bench_records(DEAR, CORNERS[0], 30.0)}
    message = f"no le bench of {DEAR} at {CORNERS[1]}, a corner that the build made, though it ran at {CORNERS[0]}"
    with pytest.raises(cost.CostError, match=message):
        priced_benches(tmp_path, runs)


def test_bench_run_nowhere_fails(tmp_path):
    runs = {(corner, DEAR): bench_records(DEAR, corner, 30.0) for corner in CORNERS[:2]}
    message = f"no le bench of {SWEPT} at {CORNERS[0]}, a corner that the build made, so"
    with pytest.raises(cost.CostError, match=message):
        priced_benches(tmp_path, runs, cells=[DEAR, SWEPT])


def test_bench_at_a_corner_the_build_did_not_make_fails(tmp_path):
    runs = {(corner, DEAR): bench_records(DEAR, corner, 30.0) for corner in CORNERS}
    with pytest.raises(cost.CostError, match=f"le benches ran at {CORNERS[2]}, where the build made nothing"):
        priced_benches(tmp_path, runs)


def test_gate_rc_bench_is_tallied_apart_from_the_le_benches(tmp_path):
    assert cost.bench_stage_of(f"{DEAR}/{CORNERS[0]}/ladder") == (CORNERS[0], DEAR, "ladder")
    (tmp_path / "ladder.json").write_text(json.dumps(ladder_record(CORNERS[0], 10.36)))
    records = cost.read_records(tmp_path, bench=True)
    benches = cost.tally_benches({(CORNERS[0], DEAR): records}, "gate-rc")
    row = benches[(CORNERS[0], DEAR)]
    assert (row.decks, row.points, row.cpu_s * 1000, row.peak_mb) == (1, 3, pytest.approx(10360.0), 133.6)
    with pytest.raises(cost.CostError, match="which the le bench does not run"):
        cost.tally_benches({(CORNERS[0], DEAR): records})


@pytest.mark.parametrize("deck, message", [
    (f"{DEAR}/{CORNERS[1]}/ladder", "belongs to another corner or cell"),
    (f"{CHEAP}/{CORNERS[0]}/ladder", "belongs to another corner or cell"),
    (f"{DEAR}/{CORNERS[0]}/rise/bench", "which the gate-rc bench does not run"),
])
def test_gate_rc_bench_run_of_another_corner_cell_or_bench_fails(deck, message):
    records = [ladder_record(CORNERS[0], 10.0), dict(ladder_record(CORNERS[0], 10.0), deck=deck)]
    with pytest.raises(cost.CostError, match=f"the gate-rc bench of {DEAR} at {CORNERS[0]} holds the run .*{message}"):
        cost.tally_benches({(CORNERS[0], DEAR): records}, "gate-rc")


@pytest.mark.parametrize("dear, cheap", [(CORNERS[0], CORNERS[1]), (CORNERS[1], CORNERS[0])])
@pytest.mark.parametrize("reverse", [False, True])
def test_gate_rc_bench_is_priced_at_the_mean_per_corner_in_both_orders(tmp_path, dear, cheap, reverse):
    char = tmp_path / "char"
    records = []
    for corner in CORNERS[:2]:
        build_cell(char, records, CHEAP, corner, CHEAP_RUNS)
    le = {(corner, DEAR): bench_records(DEAR, corner, 30.0) for corner in CORNERS[:2]}
    ladders = {(dear, DEAR): [ladder_record(dear, 12.0)], (cheap, DEAR): [ladder_record(cheap, 8.0)]}
    if reverse:
        ladders = dict(reversed(list(ladders.items())))
    prediction = cost.predict(cost.tally(records), char, CORNERS, [CHEAP], cost.tally_benches(le), None,
                              cost.tally_benches(ladders, "gate-rc"))
    assert [(bench.stage, bench.cell) for bench in prediction.benches] == [("le bench", DEAR), ("gate-rc bench", DEAR)]
    gate_rc = prediction.benches[1]
    # 3 corners of the mean 10.0 s, where either corner alone would give 36 s or 24 s
    assert gate_rc.cpu_per_corner * 1000 == pytest.approx(10000.0)
    assert gate_rc.cpu_s * 1000 == pytest.approx(30000.0)
    assert gate_rc.cpu_s * 1000 != pytest.approx(36000.0, abs=1.0)
    assert gate_rc.cpu_s * 1000 != pytest.approx(24000.0, abs=1.0)
    assert gate_rc.points == pytest.approx(9.0, abs=1e-9)
    assert prediction.build_cpu_s * 1000 == pytest.approx(1500.0)
    assert prediction.bench_cpu_s * 1000 == pytest.approx(90000.0 + 30000.0)
    assert prediction.points == pytest.approx(3 * 42 + 3 * 18 + 9, abs=1e-9)


def test_gate_rc_bench_missing_at_a_built_corner_fails(tmp_path):
    ladders = cost.tally_benches({(CORNERS[0], DEAR): [ladder_record(CORNERS[0], 10.0)]}, "gate-rc")
    char = tmp_path / "char"
    records = []
    for corner in CORNERS[:2]:
        build_cell(char, records, CHEAP, corner, CHEAP_RUNS)
    message = f"no gate-rc bench of {DEAR} at {CORNERS[1]}, a corner that the build made, though it ran at {CORNERS[0]}"
    with pytest.raises(cost.CostError, match=message):
        cost.predict(cost.tally(records), char, CORNERS, [CHEAP], gate_rc=ladders)


def test_both_bench_kinds_are_printed(tmp_path, tool, capsys):
    le = cost.tally_benches({(CORNERS[0], DEAR): bench_records(DEAR, CORNERS[0], 9.0)})
    ladders = cost.tally_benches({(CORNERS[0], DEAR): [ladder_record(CORNERS[0], 12.0)]}, "gate-rc")
    tool.print_benches({"le": le, "gate-rc": ladders})
    char = tmp_path / "char"
    records = []
    build_cell(char, records, CHEAP, CORNERS[0], CHEAP_RUNS)
    tool.print_prediction(cost.predict(cost.tally(records), char, CORNERS, [CHEAP], le, None, ladders))
    printed = capsys.readouterr().out.splitlines()
    assert printed[0] == "le and gate-rc benches, apart from the build"
    assert printed[2].split() == [CORNERS[0], "le", DEAR, "9", "18", "9.0", "43.0"]
    assert printed[3].split() == [CORNERS[0], "gate-rc", DEAR, "1", "3", "12.0", "133.6"]
    assert printed[4].split() == ["total", "10", "21", "21.0", "133.6"]
    heading = printed.index(next(line for line in printed if line.startswith("gate-rc bench ")))
    assert printed[heading + 1].split() == [DEAR, "3", "12.00", "9", "0.60"]
    # 1.5 s of build, 27 s of le bench and 36 s of gate-rc bench
    assert "1.1 CPU minutes, 0.5 minutes on 2 cores, with the 1 le bench and 1 gate-rc bench at 3 corners" in printed
    assert "gate-rc bench not priced, because it was not run" not in printed
    assert "paths bench not priced, because it was not run" in printed


def test_minutes_are_printed_with_and_without_the_benches(tmp_path, tool, capsys):
    runs = {(corner, DEAR): bench_records(DEAR, corner, 60.0) for corner in CORNERS[:2]}
    prediction = priced_benches(tmp_path, runs)
    tool.print_prediction(prediction, ["xnor2_2_wrong_sense"])
    printed = capsys.readouterr().out.splitlines()
    # 1.5 s of build and 180 s of benches
    assert "0.0 CPU minutes, 0.0 minutes on 2 cores, for the build of 1 cells at 3 corners" in printed
    assert "3.0 CPU minutes, 1.5 minutes on 2 cores, with the 1 le bench at 3 corners" in printed
    assert any(line.startswith("signoff also replays its faults (xnor2_2_wrong_sense)") and "not priced" in line
               for line in printed)
    assert printed[printed.index(next(line for line in printed if line.startswith("le bench"))) + 1].split() == [
        DEAR, "3", "60.00", "54", "3.00"]


def test_benches_not_run_are_not_priced_as_zero(tmp_path, tool, capsys):
    char = tmp_path / "char"
    records = []
    build_cell(char, records, CHEAP, CORNERS[0], CHEAP_RUNS)
    prediction = cost.predict(cost.tally(records), char, CORNERS, [CHEAP])
    assert prediction.benches == ()
    tool.print_prediction(prediction)
    printed = capsys.readouterr().out.splitlines()
    assert "le benches not priced, because none were run" in printed
    assert not any("with the" in line for line in printed)


FAKE_BENCH = """#!{python}
import json, os, sys
from pathlib import Path
cell = "cmp4" if "paths" in sys.argv else sys.argv[sys.argv.index("--cell") + 1]
if {failing!r} in (cell, sys.argv[sys.argv.index("bench") + 1]):
    sys.exit(3)
corner = os.environ["SIGNOFF_CORNER"]
cache = Path(os.environ["SIGNOFF_DIR"]) / "ep" / "cache"
cache.mkdir(parents=True)
seen = {{name: os.environ[name] for name in os.environ if name.startswith("SIGNOFF_")}}
(Path(os.environ["SIGNOFF_DIR"]) / "seen.json").write_text(json.dumps(dict(seen, argv=sys.argv[1:])))
if "gate-rc" in sys.argv:
    deck, figures = "/ladder", ["closed_form_worst_pct = 61.9", "branch_scaling_worst_pct = 16.2"]
elif "paths" in sys.argv:
    deck, figures = "/paths", ["sta_vs_spice_worst_pct = 6.8"]
else:
    deck, figures = "/rise/bench", ["unseen_worst = 0.5", "gp_worst = 0.05"]
(cache / "a.json").write_text(json.dumps({{"deck": cell + "/" + corner + deck, "points": 5, "cpu_s": 2.0,
                                          "peak_mb": 30.0}}))
print("\\n".join(figures))
"""


def fake_ep(tmp_path, failing):
    ep = tmp_path / "ep"
    ep.write_text(FAKE_BENCH.format(python=sys.executable, failing=failing))
    ep.chmod(0o755)
    return ep


def test_benches_run_on_the_build_header_at_each_built_corner(tmp_path, tool, capsys):
    build = tmp_path / "build"
    corner = Corner(CORNERS[2], "tt", 1.8, -55.0)
    arguments = argparse.Namespace(config="signoff/hd.toml", jobs=2)
    runs, ladders, timed = tool.run_benches(fake_ep(tmp_path, "none"), arguments, build, [corner], [DEAR])
    assert [item["deck"] for item in runs[(CORNERS[2], DEAR)]] == [f"{DEAR}/{CORNERS[2]}/rise/bench"]
    assert (ladders, timed) == ({}, {})
    seen = json.loads((build / "bench_runs" / CORNERS[2] / DEAR / "seen.json").read_text())
    assert seen["SIGNOFF_HEADER"] == str(build / "models" / "tt.spice")
    assert seen["SIGNOFF_NETLIST"] == str(build / "netlist" / f"{DEAR}.spice")
    assert (seen["SIGNOFF_CORNER"], float(seen["SIGNOFF_VDD"]), float(seen["SIGNOFF_TEMP"])) == (CORNERS[2], 1.8, -55.0)
    assert seen["SIGNOFF_DIR"] == str(build / "bench_runs" / CORNERS[2] / DEAR)
    assert seen["argv"] == ["--config", "signoff/hd.toml", "--build", str(build), "bench", "le", "--cell", DEAR,
                            "--jobs", "2"]
    printed = capsys.readouterr().out
    assert f"le bench {DEAR} at {CORNERS[2]}: unseen_worst = 0.5, gp_worst = 0.05" in printed


def test_failing_bench_fails_the_cost_after_the_others(tmp_path, tool, capsys):
    build = tmp_path / "build"
    corner = Corner(CORNERS[0], "tt", 1.8, 25.0)
    arguments = argparse.Namespace(config="signoff/hd.toml", jobs=None)
    with pytest.raises(SystemExit, match=f"the le benches of {DEAR} at {CORNERS[0]} failed"):
        tool.run_benches(fake_ep(tmp_path, DEAR), arguments, build, [corner], [DEAR, SWEPT])
    assert (build / "bench_runs" / CORNERS[0] / SWEPT / "ep" / "cache" / "a.json").exists()
    assert f"le bench {DEAR} at {CORNERS[0]} exited 3" in capsys.readouterr().out


GATE_RC_ARGUMENTS = ["bench", "gate-rc", "--cell", DEAR, "--split", "1,4,16,64", "--branches", "1,2,4"]


def test_gate_rc_bench_runs_beside_the_le_benches(tmp_path, tool, capsys):
    build = tmp_path / "build"
    corner = Corner(CORNERS[2], "tt", 1.8, -55.0)
    arguments = argparse.Namespace(config="signoff/hd.toml", jobs=2)
    runs, ladders, timed = tool.run_benches(fake_ep(tmp_path, "none"), arguments, build, [corner], [DEAR],
                                            (DEAR, GATE_RC_ARGUMENTS))
    assert [item["deck"] for item in runs[(CORNERS[2], DEAR)]] == [f"{DEAR}/{CORNERS[2]}/rise/bench"]
    assert [item["deck"] for item in ladders[(CORNERS[2], DEAR)]] == [f"{DEAR}/{CORNERS[2]}/ladder"]
    folder = build / "bench_runs" / CORNERS[2] / "gate_rc"
    seen = json.loads((folder / "seen.json").read_text())
    assert seen["SIGNOFF_HEADER"] == str(build / "models" / "tt.spice")
    assert seen["SIGNOFF_NETLIST"] == str(build / "netlist" / f"{DEAR}.spice")
    assert (seen["SIGNOFF_CORNER"], float(seen["SIGNOFF_VDD"]), float(seen["SIGNOFF_TEMP"])) == (CORNERS[2], 1.8, -55.0)
    assert seen["SIGNOFF_DIR"] == str(folder)
    assert seen["argv"] == ["--config", "signoff/hd.toml", "--build", str(build), *GATE_RC_ARGUMENTS, "--jobs", "2"]
    printed = capsys.readouterr().out
    assert (f"gate-rc bench {DEAR} at {CORNERS[2]}: closed_form_worst_pct = 61.9, "
            f"branch_scaling_worst_pct = 16.2") in printed


def test_failing_gate_rc_bench_fails_the_cost_by_corner(tmp_path, tool, capsys):
    build = tmp_path / "build"
    corners = [Corner(CORNERS[0], "tt", 1.8, 25.0), Corner(CORNERS[1], "tt", 1.8, 125.0)]
    arguments = argparse.Namespace(config="signoff/hd.toml", jobs=None)
    with pytest.raises(SystemExit, match=f"cost: the gate-rc bench at {CORNERS[0]}, {CORNERS[1]} failed"):
        tool.run_benches(fake_ep(tmp_path, "gate-rc"), arguments, build, corners, [DEAR], (DEAR, GATE_RC_ARGUMENTS))
    assert (build / "bench_runs" / CORNERS[1] / DEAR / "ep" / "cache" / "a.json").exists()
    assert f"gate-rc bench {DEAR} at {CORNERS[1]} exited 3" in capsys.readouterr().out


def test_gate_rc_bench_is_found_in_the_configuration(tool):
    assert tool.gate_rc_bench("signoff/hd.toml") == (DEAR, GATE_RC_ARGUMENTS)


UNNAMED = re.escape("no single [[bench]] named gate_rc")


@pytest.mark.parametrize("entry, message", [
    ('name = "le_inv_16"\ncell = "X"\ncommand = "ep bench le --cell X"', UNNAMED),
    ('name = "gate_rc"\ncommand = "ep bench gate-rc"', UNNAMED),
    ('name = "gate_rc"\ncell = "X"\ncommand = "make gate-rc"', "is not ep bench gate-rc"),
    ('name = "gate_rc"\ncell = "X"\ncommand = "ep bench gate-rc --cell \'X"', "does not split into words"),
    ('name = "gate_rc"\ncell = "X"\ncommand = "ep bench gate-rc --cell Y"', "runs Y, where its entry names X"),
])
def test_unusable_gate_rc_entry_fails_plainly(tmp_path, tool, entry, message):
    (tmp_path / "hd.toml").write_text(f"[[bench]]\n{entry}\n")
    with pytest.raises(cost.CostError, match=message):
        tool.gate_rc_bench(str(tmp_path / "hd.toml"))


def test_gate_rc_entry_without_a_cell_option_runs_its_cell(tmp_path, tool):
    (tmp_path / "hd.toml").write_text('[[bench]]\nname = "gate_rc"\ncell = "X"\n'
                                      'command = ".venv/bin/python -m epsilon_sheet.cli bench gate-rc --split 1,4"\n')
    assert tool.gate_rc_bench(str(tmp_path / "hd.toml")) == ("X", ["bench", "gate-rc", "--split", "1,4", "--cell", "X"])


PINS = {CHEAP: ("A",), DEAR: ("A",), SWEPT: ("A", "B", "C")}


SETUPS = ("inv_1-light", "inv_1-heavy", "nand3_2-light", "nand3_2-heavy", "inv_16-light", "inv_16-heavy")
DRIVERS = (CHEAP, "sky130_fd_sc_hd__nand3_2", DEAR)


def fanout_record(cell, corner, pin, cpu_s, setup=None):
    deck = f"{cell}/{corner}/fanout/{pin}" + (f"/{setup}" if setup else "")
    return {"deck": deck, "points": 8, "cpu_s": cpu_s, "peak_mb": 26.0, "finished": 0.0}


def lumped_record(corner, cpu_s, driver=CHEAP):
    return {"deck": f"{driver}/{corner}/lumped", "points": 100, "cpu_s": cpu_s, "peak_mb": 19.8, "finished": 0.0}


def build_fanout(records, cell, corner, cpu_s):
    for pin in PINS[cell]:
        for setup in SETUPS:
            records.append(fanout_record(cell, corner, pin, cpu_s / len(PINS[cell]) / len(SETUPS), setup))


def build_lumped(records, corner, cpu_s):
    """Each driver's lumped loads, which share cpu_s as 1, 2 and 3 parts."""
    for part, driver in enumerate(DRIVERS, 1):
        records.append(lumped_record(corner, cpu_s * part / 6, driver))


@pytest.mark.parametrize("deck, stage", [
    (f"{SWEPT}/{CORNERS[0]}/fanout/A/inv_1-light", (CORNERS[0], SWEPT, "fanout")),
    (f"{SWEPT}/{CORNERS[0]}/fanout/C1/nand3_2-heavy", (CORNERS[0], SWEPT, "fanout")),
    (f"{SWEPT}/{CORNERS[0]}/fanout/B1/inv_16-light", (CORNERS[0], SWEPT, "fanout")),
    (f"{SWEPT}/{CORNERS[0]}/fanout/A", (CORNERS[0], SWEPT, "fanout")),
    (f"{CHEAP}/{CORNERS[1]}/lumped", (CORNERS[1], CHEAP, "lumped")),
    (f"{DEAR}/{CORNERS[1]}/lumped", (CORNERS[1], DEAR, "lumped")),
])
def test_fanout_and_lumped_decks_are_stages_of_their_own(tmp_path, deck, stage):
    assert cost.stage_of(deck) == stage
    (tmp_path / "run.json").write_text(json.dumps(dict(fanout_record(SWEPT, CORNERS[0], "A", 1.0), deck=deck)))
    assert [item["deck"] for item in cost.read_records(tmp_path)] == [deck]
    with pytest.raises(cost.CostError, match="is not an le bench deck"):
        cost.bench_stage_of(deck)


def test_fanout_decks_of_a_cell_share_one_row():
    records = []
    build_fanout(records, SWEPT, CORNERS[0], 3.0)
    build_lumped(records, CORNERS[0], 4.8)
    stages = cost.tally(records)
    fanout = stages[(CORNERS[0], SWEPT, "fanout")]
    assert (fanout.decks, fanout.points, fanout.cpu_s * 1000) == (18, 144, pytest.approx(3000.0))
    lumped = stages[(CORNERS[0], DEAR, "lumped")]
    assert (lumped.decks, lumped.points, lumped.cpu_s * 1000) == (1, 100, pytest.approx(2400.0))
    assert set(stages) == {(CORNERS[0], SWEPT, "fanout"), *((CORNERS[0], driver, "lumped") for driver in DRIVERS)}


@pytest.mark.parametrize("deck", [
    f"{DEAR}/{CORNERS[0]}/fanout",
    f"{DEAR}/{CORNERS[0]}/fanout/",
    f"{DEAR}/{CORNERS[0]}/fanout/A/round00",
    f"{DEAR}/{CORNERS[0]}/Fanout/A",
    f"{DEAR}/{CORNERS[0]}/fanout/1A",
    f"{DEAR}/{CORNERS[0]}/fanout/A-B",
    f"{DEAR}//fanout/A",
    f"/{CORNERS[0]}/fanout/A",
    f"{DEAR}/{CORNERS[0]}/rise/fanout",
    f"{DEAR}/{CORNERS[0]}/fanouts/A",
    f"{DEAR}/{CORNERS[0]}/fanout/A/inv_2-light",
    f"{DEAR}/{CORNERS[0]}/fanout/A/inv_1-middle",
    f"{DEAR}/{CORNERS[0]}/fanout/A/inv_1_light",
    f"{DEAR}/{CORNERS[0]}/fanout/A/inv_1-light/round00",
    f"{DEAR}/{CORNERS[0]}/fanout/A/",
    f"{DEAR}/{CORNERS[0]}/fanout/inv_1-light",
    f"{CHEAP}/{CORNERS[0]}/lumped/round00",
    f"{CHEAP}/{CORNERS[0]}/fall/lumped",
    f"{CHEAP}/{CORNERS[0]}/Lumped",
    f"{CHEAP}/lumped",
    f"/{CORNERS[0]}/lumped",
])
def test_garbled_fanout_or_lumped_deck_is_rejected(tmp_path, deck):
    message = ("nor CELL/CORNER/fanout/PIN/SETUP with SETUP one of inv_1-light, inv_1-heavy, nand3_2-light, "
               "nand3_2-heavy, inv_16-light, inv_16-heavy, nor CELL/CORNER/fanout/PIN of an earlier build, "
               "nor DRIVER/CORNER/lumped")
    with pytest.raises(cost.CostError, match=message):
        cost.stage_of(deck)
    (tmp_path / "good.json").write_text(json.dumps(fanout_record(DEAR, CORNERS[0], "A", 1.0)))
    (tmp_path / "bad.json").write_text(json.dumps(dict(fanout_record(DEAR, CORNERS[0], "A", 1.0), deck=deck)))
    with pytest.raises(cost.CostError, match="deck name"):
        cost.read_records(tmp_path)


def fanned_build(tmp_path, dear, cheap, reverse=False):
    """inv_1 and inv_16 built at two corners, with fanout decks and lumped loads dearer at one than at the other."""
    char = tmp_path / "char"
    records = []
    for corner in (dear, cheap):
        build_cell(char, records, CHEAP, corner, CHEAP_RUNS)
        build_cell(char, records, DEAR, corner, DEAR_RUNS)
    build_fanout(records, CHEAP, dear, 0.7)
    build_fanout(records, CHEAP, cheap, 0.3)
    build_fanout(records, DEAR, dear, 14.0)
    build_fanout(records, DEAR, cheap, 2.0)
    build_lumped(records, dear, 10.0)
    build_lumped(records, cheap, 4.0)
    if reverse:
        records.reverse()
    return char, records


@pytest.mark.parametrize("dear, cheap", [(CORNERS[0], CORNERS[1]), (CORNERS[1], CORNERS[0])])
@pytest.mark.parametrize("reverse", [False, True])
def test_fanout_and_lumped_are_priced_at_every_corner_in_both_orders(tmp_path, dear, cheap, reverse):
    char, records = fanned_build(tmp_path, dear, cheap, reverse)
    prediction = cost.predict(cost.tally(records), char, CORNERS, [CHEAP, DEAR])
    cells = {cell.cell: cell for cell in prediction.cells}
    # the means 0.5 s and 8.0 s, where either corner alone would give 0.7 s or 0.3 s and 14 s or 2 s
    assert cells[CHEAP].fanout_cpu_s * 1000 == pytest.approx(500.0)
    assert cells[DEAR].fanout_cpu_s * 1000 == pytest.approx(8000.0)
    assert (cells[CHEAP].fanout_points, cells[DEAR].fanout_points) == (48.0, 48.0)
    # 3 corners of 0.5 s and 0.5 s of cell, and of 21.2 s and 8.0 s
    assert cells[CHEAP].cpu_s * 1000 == pytest.approx(3000.0)
    assert cells[DEAR].cpu_s * 1000 == pytest.approx(87600.0)
    assert cells[DEAR].cpu_s * 1000 != pytest.approx(3 * 35200.0, abs=1.0)
    assert cells[DEAR].cpu_s * 1000 != pytest.approx(3 * 23200.0, abs=1.0)
    (lumped,) = prediction.lumped
    assert (lumped.stage, lumped.corners, lumped.points) == ("lumped", 3, 900.0)
    assert lumped.cpu_per_corner * 1000 == pytest.approx(7000.0)
    assert lumped.cpu_s * 1000 != pytest.approx(30000.0, abs=1.0)
    assert lumped.cpu_s * 1000 != pytest.approx(12000.0, abs=1.0)
    assert prediction.build_cpu_s * 1000 == pytest.approx(3000.0 + 87600.0 + 21000.0)
    assert prediction.build_points == pytest.approx(3 * (42 + 48) + 3 * (308 + 48) + 900, abs=1e-9)
    assert [cell.cell for cell in prediction.cells] == [CHEAP, DEAR]


def test_unfanned_build_is_priced_as_before(tmp_path):
    char = tmp_path / "char"
    records = []
    build_cell(char, records, CHEAP, CORNERS[0], CHEAP_RUNS)
    prediction = cost.predict(cost.tally(records), char, CORNERS, [CHEAP])
    assert prediction.lumped == ()
    assert prediction.cells[0].fanout_cpu_s == 0
    assert prediction.cpu_s * 1000 == pytest.approx(1500.0)


@pytest.mark.parametrize("lacks", [CORNERS[0], CORNERS[1]])
def test_fanout_missing_at_a_built_corner_fails(tmp_path, lacks):
    char, records = fanned_build(tmp_path, CORNERS[0], CORNERS[1])
    records = [item for item in records if not item["deck"].startswith(f"{DEAR}/{lacks}/fanout/A/")]
    with pytest.raises(cost.CostError, match=f"{DEAR} at {lacks}: no fanout points recorded, though the build"):
        cost.predict(cost.tally(records), char, CORNERS, [CHEAP, DEAR])


def test_fanout_of_no_points_fails(tmp_path):
    char, records = fanned_build(tmp_path, CORNERS[0], CORNERS[1])
    records = [dict(item, points=0) if item["deck"].startswith(f"{CHEAP}/{CORNERS[1]}/fanout/A/") else item
               for item in records]
    with pytest.raises(cost.CostError, match=f"{CHEAP} at {CORNERS[1]}: no fanout points"):
        cost.predict(cost.tally(records), char, CORNERS, [CHEAP, DEAR])


@pytest.mark.parametrize("ran, lacks", [(CORNERS[0], CORNERS[1]), (CORNERS[1], CORNERS[0])])
@pytest.mark.parametrize("driver", DRIVERS)
def test_lumped_missing_at_a_built_corner_fails(tmp_path, ran, lacks, driver):
    char, records = fanned_build(tmp_path, CORNERS[0], CORNERS[1])
    records = [item for item in records if item["deck"] != f"{driver}/{lacks}/lumped"]
    message = f"no lumped run of {driver} at {lacks}, a corner that the build made, though it ran at {ran}"
    with pytest.raises(cost.CostError, match=message):
        cost.predict(cost.tally(records), char, CORNERS, [CHEAP, DEAR])


def test_lumped_without_fanout_fails(tmp_path):
    char = tmp_path / "char"
    records = []
    build_cell(char, records, CHEAP, CORNERS[0], CHEAP_RUNS)
    records.append(lumped_record(CORNERS[0], 4.0))
    with pytest.raises(cost.CostError, match=f"{CHEAP} at {CORNERS[0]}: no fanout points"):
        cost.predict(cost.tally(records), char, CORNERS, [CHEAP])


def test_no_lumped_run_at_all_fails(tmp_path):
    char, records = fanned_build(tmp_path, CORNERS[0], CORNERS[1])
    records = [item for item in records if not item["deck"].endswith("/lumped")]
    with pytest.raises(cost.CostError, match=f"no lumped run at {CORNERS[0]}, a corner that the build made"):
        cost.predict(cost.tally(records), char, CORNERS, [CHEAP, DEAR])


def test_lumped_at_a_corner_without_tables_fails(tmp_path):
    char, records = fanned_build(tmp_path, CORNERS[0], CORNERS[1])
    records.append(lumped_record(CORNERS[2], 4.0))
    with pytest.raises(cost.CostError, match=f"lumped runs at {CORNERS[2]} have no transition tables"):
        cost.predict(cost.tally(records), char, CORNERS, [CHEAP, DEAR])


def test_fanout_of_a_cell_without_tables_fails(tmp_path):
    char, records = fanned_build(tmp_path, CORNERS[0], CORNERS[1])
    build_fanout(records, SWEPT, CORNERS[0], 3.0)
    with pytest.raises(cost.CostError, match=f"fanout runs of {SWEPT} have no transition tables"):
        cost.predict(cost.tally(records), char, CORNERS, [CHEAP, DEAR, SWEPT])


def test_fanout_and_lumped_are_printed_in_the_build(tmp_path, tool, capsys):
    char, records = fanned_build(tmp_path, CORNERS[0], CORNERS[1])
    tool.print_prediction(cost.predict(cost.tally(records), char, CORNERS, [CHEAP, DEAR]))
    printed = capsys.readouterr().out.splitlines()
    assert printed[0].endswith("CPU per point and each cell's fanout decks and lumped-load run at its mean CPU per "
                               "built corner")
    assert printed[1].split()[-4:] == ["s", "points", "CPU", "min"]
    assert printed[2].split() == [CHEAP, "2", "20.0", "10.0", "0.10", "0.50", "270", "0.05"]
    assert printed[3].split() == [DEAR, "6", "50.0", "70.0", "0.20", "8.00", "1068", "1.46"]
    heading = printed.index(next(line for line in printed if line.startswith("lumped loads")))
    assert printed[heading + 1].split() == ["lumped", "3", "7.00", "900", "0.35"]
    assert printed[heading + 2].split() == ["total", "8", "2238", "1.86"]
    assert "1.9 CPU minutes, 0.9 minutes on 2 cores, for the build of 2 cells and the lumped loads at 3 corners" in printed
    assert "fanout and lumped-load runs not priced, because none were built" not in printed


def paths_record(corner, cpu_s, subject="cmp4"):
    return {"deck": f"{subject}/{corner}/paths", "points": 56, "cpu_s": cpu_s, "peak_mb": 61.5, "finished": 0.0}


def test_paths_bench_is_tallied_as_its_own_kind(tmp_path):
    assert cost.bench_stage_of(f"cmp4/{CORNERS[0]}/paths") == (CORNERS[0], "cmp4", "paths")
    (tmp_path / "paths.json").write_text(json.dumps(paths_record(CORNERS[0], 60.2)))
    records = cost.read_records(tmp_path, bench=True)
    timed = cost.tally_benches({(CORNERS[0], "cmp4"): records}, "paths")
    row = timed[(CORNERS[0], "cmp4")]
    assert (row.decks, row.points, row.cpu_s * 1000, row.peak_mb) == (1, 56, pytest.approx(60200.0), 61.5)
    with pytest.raises(cost.CostError, match="which the le bench does not run"):
        cost.tally_benches({(CORNERS[0], "cmp4"): records})
    with pytest.raises(cost.CostError, match="which the gate-rc bench does not run"):
        cost.tally_benches({(CORNERS[0], "cmp4"): records}, "gate-rc")
    with pytest.raises(cost.CostError, match="deck name"):
        cost.read_records(tmp_path)


@pytest.mark.parametrize("deck, message", [
    (f"cmp4/{CORNERS[1]}/paths", "belongs to another corner or cell"),
    (f"cmp2/{CORNERS[0]}/paths", "belongs to another corner or cell"),
    (f"cmp4/{CORNERS[0]}/ladder", "which the paths bench does not run"),
    (f"cmp4/{CORNERS[0]}/logic", "which the paths bench does not run"),
    (f"cmp4/{CORNERS[0]}/rise/bench", "which the paths bench does not run"),
])
def test_paths_bench_run_of_another_corner_or_kind_fails(deck, message):
    records = [paths_record(CORNERS[0], 60.0), dict(paths_record(CORNERS[0], 1.0), deck=deck)]
    with pytest.raises(cost.CostError, match=f"the paths bench of cmp4 at {CORNERS[0]} holds the run .*{message}"):
        cost.tally_benches({(CORNERS[0], "cmp4"): records}, "paths")


@pytest.mark.parametrize("deck", [
    f"cmp4/{CORNERS[0]}/Paths",
    f"cmp4/{CORNERS[0]}/paths/round00",
    f"cmp4//paths",
    f"cmp4/paths",
    f"cmp4/{CORNERS[0]}/rise/paths",
])
def test_garbled_paths_deck_is_rejected(deck):
    with pytest.raises(cost.CostError, match="nor the paths bench's DESIGN/CORNER/CASE/partN or SUBJECT/CORNER/paths"):
        cost.bench_stage_of(deck)
    with pytest.raises(cost.CostError, match="is not an le bench deck"):
        cost.tally_benches({(CORNERS[0], "cmp4"): [dict(paths_record(CORNERS[0], 1.0), deck=deck)]}, "paths")


def test_unknown_bench_kind_fails():
    with pytest.raises(cost.CostError, match="bench kind 'path' is not one of le, gate-rc, paths"):
        cost.tally_benches({}, "path")


@pytest.mark.parametrize("dear, cheap", [(CORNERS[0], CORNERS[1]), (CORNERS[1], CORNERS[0])])
@pytest.mark.parametrize("reverse", [False, True])
def test_paths_bench_is_added_at_every_corner_in_both_orders(tmp_path, dear, cheap, reverse):
    char = tmp_path / "char"
    records = []
    for corner in CORNERS[:2]:
        build_cell(char, records, CHEAP, corner, CHEAP_RUNS)
    le = {(corner, DEAR): bench_records(DEAR, corner, 30.0) for corner in CORNERS[:2]}
    ladders = {(corner, DEAR): [ladder_record(corner, 10.0)] for corner in CORNERS[:2]}
    timed = {(dear, "cmp4"): [paths_record(dear, 72.0)], (cheap, "cmp4"): [paths_record(cheap, 48.0)]}
    if reverse:
        timed = dict(reversed(list(timed.items())))
    prediction = cost.predict(cost.tally(records), char, CORNERS, [CHEAP], cost.tally_benches(le), None,
                              cost.tally_benches(ladders, "gate-rc"), cost.tally_benches(timed, "paths"))
    assert [(bench.stage, bench.cell) for bench in prediction.benches] == [
        ("le bench", DEAR), ("gate-rc bench", DEAR), ("paths bench", "cmp4")]
    paths = prediction.benches[2]
    # 3 corners of the mean 60 s, where either corner alone would give 216 s or 144 s
    assert paths.corners == 3
    assert paths.cpu_per_corner * 1000 == pytest.approx(60000.0)
    assert paths.cpu_s * 1000 == pytest.approx(180000.0)
    assert paths.cpu_s * 1000 != pytest.approx(216000.0, abs=1.0)
    assert paths.cpu_s * 1000 != pytest.approx(144000.0, abs=1.0)
    assert paths.points == pytest.approx(3 * 56, abs=1e-9)
    assert prediction.build_cpu_s * 1000 == pytest.approx(1500.0)
    assert prediction.bench_cpu_s * 1000 == pytest.approx(90000.0 + 30000.0 + 180000.0)
    assert prediction.cpu_s * 1000 == pytest.approx(1500.0 + 90000.0 + 30000.0 + 180000.0)
    assert prediction.points == pytest.approx(3 * 42 + 3 * 18 + 9 + 168, abs=1e-9)


@pytest.mark.parametrize("ran, lacks", [(CORNERS[0], CORNERS[1]), (CORNERS[1], CORNERS[0])])
def test_paths_bench_missing_at_a_built_corner_fails(tmp_path, ran, lacks):
    char = tmp_path / "char"
    records = []
    for corner in CORNERS[:2]:
        build_cell(char, records, CHEAP, corner, CHEAP_RUNS)
    timed = cost.tally_benches({(ran, "cmp4"): [paths_record(ran, 60.0)]}, "paths")
    message = f"no paths bench of cmp4 at {lacks}, a corner that the build made, though it ran at {ran}"
    with pytest.raises(cost.CostError, match=message):
        cost.predict(cost.tally(records), char, CORNERS, [CHEAP], paths=timed)


def test_paths_bench_at_a_corner_the_build_did_not_make_fails(tmp_path):
    char = tmp_path / "char"
    records = []
    build_cell(char, records, CHEAP, CORNERS[0], CHEAP_RUNS)
    timed = cost.tally_benches({(corner, "cmp4"): [paths_record(corner, 60.0)] for corner in CORNERS[:2]}, "paths")
    with pytest.raises(cost.CostError, match=f"paths benches ran at {CORNERS[1]}, where the build made nothing"):
        cost.predict(cost.tally(records), char, CORNERS, [CHEAP], paths=timed)


def test_paths_bench_is_printed_with_the_others(tmp_path, tool, capsys):
    le = cost.tally_benches({(CORNERS[0], DEAR): bench_records(DEAR, CORNERS[0], 9.0)})
    ladders = cost.tally_benches({(CORNERS[0], DEAR): [ladder_record(CORNERS[0], 12.0)]}, "gate-rc")
    timed = cost.tally_benches({(CORNERS[0], "cmp4"): [paths_record(CORNERS[0], 60.0)]}, "paths")
    tool.print_benches({"le": le, "gate-rc": ladders, "paths": timed})
    char = tmp_path / "char"
    records = []
    build_cell(char, records, CHEAP, CORNERS[0], CHEAP_RUNS)
    tool.print_prediction(cost.predict(cost.tally(records), char, CORNERS, [CHEAP], le, None, ladders, timed))
    printed = capsys.readouterr().out.splitlines()
    assert printed[0] == "le, gate-rc and paths benches, apart from the build"
    assert printed[4].split() == [CORNERS[0], "paths", "cmp4", "1", "56", "60.0", "61.5"]
    assert printed[5].split() == ["total", "11", "77", "81.0", "133.6"]
    heading = printed.index(next(line for line in printed if line.startswith("paths bench ")))
    assert printed[heading + 1].split() == ["cmp4", "3", "60.00", "168", "3.00"]
    assert printed[heading + 2].split() == ["build", "and", "benches", "357", "4.08"]
    # 1.5 s of build, 27 s of le bench, 36 s of gate-rc bench and 180 s of paths bench
    assert ("4.1 CPU minutes, 2.0 minutes on 2 cores, with the 1 le bench, 1 gate-rc bench and 1 paths bench "
            "at 3 corners") in printed
    assert not any("not priced, because it was not run" in line for line in printed)


def write_netlists(build, cells):
    (build / "netlist").mkdir(parents=True, exist_ok=True)
    for cell in cells:
        (build / "netlist" / f"{cell}.spice").write_text(f".subckt {cell} A VGND VNB VPB VPWR Y\n.ends")


def test_paths_bench_runs_on_every_cell_at_each_built_corner(tmp_path, tool, capsys):
    build = tmp_path / "build"
    write_netlists(build, [CHEAP, DEAR])
    corners = [Corner(CORNERS[0], "tt", 1.8, 25.0), Corner(CORNERS[2], "tt", 1.8, -55.0)]
    arguments = argparse.Namespace(config="signoff/hd.toml", jobs=2)
    runs, ladders, timed = tool.run_benches(fake_ep(tmp_path, "none"), arguments, build, corners, [], None,
                                            ((DEAR, CHEAP), ["bench", "paths"]))
    assert (runs, ladders) == ({}, {})
    assert {key: [item["deck"] for item in records] for key, records in timed.items()} == {
        (CORNERS[0], "cmp4+chains"): [f"cmp4/{CORNERS[0]}/paths"],
        (CORNERS[2], "cmp4+chains"): [f"cmp4/{CORNERS[2]}/paths"]}
    folder = build / "bench_runs" / CORNERS[2] / "paths"
    seen = json.loads((folder / "seen.json").read_text())
    assert seen["SIGNOFF_HEADER"] == str(build / "models" / "tt.spice")
    assert seen["SIGNOFF_DIR"] == str(folder)
    assert (seen["SIGNOFF_CORNER"], float(seen["SIGNOFF_VDD"]), float(seen["SIGNOFF_TEMP"])) == (CORNERS[2], 1.8, -55.0)
    assert seen["argv"] == ["--config", "signoff/hd.toml", "--build", str(build), "bench", "paths", "--jobs", "2"]
    netlist = Path(seen["SIGNOFF_NETLIST"])
    assert [line for line in netlist.read_text().splitlines() if line.startswith(".subckt")] == [
        f".subckt {DEAR} A VGND VNB VPB VPWR Y", f".subckt {CHEAP} A VGND VNB VPB VPWR Y"]
    assert (f"paths bench cmp4+chains at {CORNERS[2]}: sta_vs_spice_worst_pct = 6.8, le_path_worst_pct not given"
            in capsys.readouterr().out)
    assert cost.tally_benches(timed, "paths")[(CORNERS[2], "cmp4+chains")].points == 5


def test_failing_paths_bench_fails_the_cost_by_corner(tmp_path, tool, capsys):
    build = tmp_path / "build"
    write_netlists(build, [CHEAP])
    corners = [Corner(CORNERS[0], "tt", 1.8, 25.0), Corner(CORNERS[1], "tt", 1.8, 125.0)]
    arguments = argparse.Namespace(config="signoff/hd.toml", jobs=None)
    with pytest.raises(SystemExit, match=f"cost: the paths bench at {CORNERS[0]}, {CORNERS[1]} failed"):
        tool.run_benches(fake_ep(tmp_path, "paths"), arguments, build, corners, [DEAR], None,
                         ((CHEAP,), ["bench", "paths"]))
    assert (build / "bench_runs" / CORNERS[1] / DEAR / "ep" / "cache" / "a.json").exists()
    assert f"paths bench cmp4+chains at {CORNERS[1]} exited 3" in capsys.readouterr().out


@pytest.mark.parametrize("text, message", [
    (None, "needs"),
    ("* nothing here\n", f"holds no subcircuit of {DEAR}"),
    (f".subckt {DEAR}_2 A Y\n.ends\n", f"holds no subcircuit of {DEAR}"),
])
def test_paths_bench_without_a_cell_netlist_runs_nothing(tmp_path, tool, text, message):
    build = tmp_path / "build"
    write_netlists(build, [CHEAP])
    if text is not None:
        (build / "netlist" / f"{DEAR}.spice").write_text(text)
    arguments = argparse.Namespace(config="signoff/hd.toml", jobs=None)
    with pytest.raises(cost.CostError, match=message):
        tool.run_benches(fake_ep(tmp_path, "none"), arguments, build, [Corner(CORNERS[0], "tt", 1.8, 25.0)],
                         [CHEAP], None, ((CHEAP, DEAR), ["bench", "paths"]))
    assert not (build / "bench_runs" / CORNERS[0]).exists()


def test_paths_bench_is_found_in_the_configuration(tool):
    cells, arguments = tool.paths_bench("signoff/hd.toml")
    assert arguments == ["bench", "paths"]
    assert len(cells) == 10
    assert {DEAR, CHEAP, SWEPT, "sky130_fd_sc_hd__nor2_1"} <= set(cells)


@pytest.mark.parametrize("entry, message", [
    ('name = "gate_rc"\ncell = "X"\ncommand = "ep bench gate-rc --cell X"', "no single \\[\\[bench\\]\\] named paths"),
    ('name = "paths"\ncommand = "ep bench paths"', "no single \\[\\[bench\\]\\] named paths"),
    ('name = "paths"\ncell = []\ncommand = "ep bench paths"', "no single \\[\\[bench\\]\\] named paths"),
    ('name = "paths"\ncell = ["X"]\ncommand = "ep bench le --cell X"', "is not ep bench paths"),
    ('name = "paths"\ncell = "X"\ncommand = "ep bench paths"', "is not a list of distinct cell names"),
    ('name = "paths"\ncell = ["X", "X"]\ncommand = "ep bench paths"', "is not a list of distinct cell names"),
    ('name = "paths"\ncell = ["X", 3]\ncommand = "ep bench paths"', "is not a list of distinct cell names"),
])
def test_unusable_paths_entry_fails_plainly(tmp_path, tool, entry, message):
    (tmp_path / "hd.toml").write_text(f"[[bench]]\n{entry}\n")
    with pytest.raises(cost.CostError, match=message):
        tool.paths_bench(str(tmp_path / "hd.toml"))


def test_gate_rc_entry_with_a_list_of_cells_fails(tmp_path, tool):
    (tmp_path / "hd.toml").write_text('[[bench]]\nname = "gate_rc"\ncell = ["X", "Y"]\n'
                                      'command = "ep bench gate-rc --cell X"\n')
    with pytest.raises(cost.CostError, match="is not one cell name"):
        tool.gate_rc_bench(str(tmp_path / "hd.toml"))


def cache_run(cache, digest, deck, finished, cpu_s=1.0, points=8):
    cache.mkdir(parents=True, exist_ok=True)
    (cache / f"{digest}.json").write_text(json.dumps({"deck": deck, "points": points, "cpu_s": cpu_s,
                                                      "peak_mb": 30.0, "finished": finished}))


def named_char(char, corner, cell, digests):
    target = char / corner / f"{cell}.json"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(json.dumps({"cell": cell, "runs": [{"deck": "", "digest": digest} for digest in digests]}))


@pytest.mark.parametrize("reverse", [False, True])
def test_built_cache_keeps_the_runs_of_the_last_build(tmp_path, reverse):
    cache, char = tmp_path / "cache", tmp_path / "char"
    corner = CORNERS[0]
    # an earlier build's round and fanout runs, a round it no longer runs, and a fit run it ran again
    runs = [("old_round", f"{CHEAP}/{corner}/rise/round00", 1.0), ("new_round", f"{CHEAP}/{corner}/rise/round00", 2.0),
            ("stale_round", f"{CHEAP}/{corner}/rise/round03", 1.5),
            ("old_fanout", f"{CHEAP}/{corner}/fanout/A", 1.0), ("new_fanout", f"{CHEAP}/{corner}/fanout/A", 2.0),
            ("old_lumped", f"{CHEAP}/{corner}/lumped", 1.0), ("new_lumped", f"{CHEAP}/{corner}/lumped", 2.0),
            ("old_chain", f"{CHEAP}/{corner}/chain", 1.0), ("new_chain", f"{CHEAP}/{corner}/chain", 2.0)]
    if reverse:
        runs.reverse()
    for digest, deck, finished in runs:
        cache_run(cache, digest, deck, finished, cpu_s=finished)
    named_char(char, corner, CHEAP, ["new_round", "new_fanout", "new_lumped"])
    records, left = cost.build_runs(cache, char)
    assert left == 5
    assert sorted((item["deck"], item["finished"]) for item in records) == [
        (f"{CHEAP}/{corner}/chain", 2.0), (f"{CHEAP}/{corner}/fanout/A", 2.0), (f"{CHEAP}/{corner}/lumped", 2.0),
        (f"{CHEAP}/{corner}/rise/round00", 2.0)]


def test_built_cache_lacking_a_named_run_fails(tmp_path):
    cache, char = tmp_path / "cache", tmp_path / "char"
    cache_run(cache, "round", f"{CHEAP}/{CORNERS[0]}/rise/round00", 1.0)
    named_char(char, CORNERS[0], CHEAP, ["round", "gone"])
    with pytest.raises(cost.CostError, match="names 1 runs that .* lacks, such as gone"):
        cost.build_runs(cache, char)


@pytest.mark.parametrize("text, message", [
    ("{not json", "does not read as JSON"),
    ('{"cell": "X"}', "names no runs by digest"),
    ('{"runs": [{"deck": "X"}]}', "names no runs by digest"),
])
def test_built_cache_with_a_garbled_char_file_fails(tmp_path, text, message):
    cache, char = tmp_path / "cache", tmp_path / "char"
    cache_run(cache, "round", f"{CHEAP}/{CORNERS[0]}/rise/round00", 1.0)
    (char / CORNERS[0]).mkdir(parents=True)
    (char / CORNERS[0] / f"{CHEAP}.json").write_text(text)
    with pytest.raises(cost.CostError, match=message):
        cost.build_runs(cache, char)


def test_built_cache_without_char_files_or_times_fails(tmp_path):
    cache, char = tmp_path / "cache", tmp_path / "char"
    cache_run(cache, "chain", f"{CHEAP}/{CORNERS[0]}/chain", 1.0)
    with pytest.raises(cost.CostError, match="no char files"):
        cost.build_runs(cache, char)
    named_char(char, CORNERS[0], CHEAP, [])
    cache_run(cache, "chain", f"{CHEAP}/{CORNERS[0]}/chain", None)
    with pytest.raises(cost.CostError, match="finished None is not a time"):
        cost.build_runs(cache, char)
    with pytest.raises(cost.CostError, match="no run records"):
        cost.build_runs(tmp_path / "empty", char)


def test_the_paths_bench_decks_of_each_design_part_are_tallied_as_paths():
    assert cost.bench_stage_of(f"chains/{CORNERS[0]}/chains_300ps/part2") == (CORNERS[0], "chains", "paths")
    assert cost.bench_stage_of(f"cmp4/{CORNERS[0]}/cmp4/part0") == (CORNERS[0], "cmp4", "paths")
    for deck in (f"chains/{CORNERS[0]}/chains_300ps/piece2", f"chains/{CORNERS[0]}/chains_300ps/part",
                 f"/{CORNERS[0]}/chains_300ps/part2"):
        with pytest.raises(cost.CostError, match="is not an le bench deck"):
            cost.bench_stage_of(deck)
    records = [dict(paths_record(CORNERS[0], 60.2), deck=f"chains/{CORNERS[0]}/chains_50ps/part0"),
               dict(paths_record(CORNERS[0], 40.0), deck=f"cmp4/{CORNERS[0]}/cmp4/part0")]
    timed = cost.tally_benches({(CORNERS[0], "cmp4"): records}, "paths")
    assert timed[(CORNERS[0], "cmp4")].decks == 2
    assert timed[(CORNERS[0], "cmp4")].cpu_s == pytest.approx(100.2, rel=1e-12, abs=0)
    stray = [dict(paths_record(CORNERS[0], 1.0), deck=f"inv_1/{CORNERS[0]}/chains_50ps/part0")]
    with pytest.raises(cost.CostError, match="belongs to another corner or cell"):
        cost.tally_benches({(CORNERS[0], "cmp4"): stray}, "paths")
