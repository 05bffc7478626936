import json

import pytest

from epsilon_sheet import cost

CORNERS = ["tt_025C_1v80", "tt_125C_1v80", "tt_n55C_1v80"]
CHEAP = "sky130_fd_sc_hd__inv_1"
DEAR = "sky130_fd_sc_hd__inv_16"

# one arc with one state: 2 tables per corner, 20 points per table at 10 ms a point
CHEAP_RUNS = {"states": [["A"]], "logic": (2, 0.1), "rise": (20, 0.2), "fall": (20, 0.2)}
# arcs with two states and one: 6 tables per corner, 50 points per table at 70 ms a point
DEAR_RUNS = {"states": [["B", "C"], ["A"]], "logic": (8, 0.2), "rise": (150, 10.5), "fall": (150, 10.5)}


def record(cell, corner, stage, points, cpu_s, peak_mb=30.0):
    deck = f"{cell}/{corner}/logic" if stage == "logic" else f"{cell}/{corner}/{stage}/round00"
    return {"deck": deck, "points": points, "cpu_s": cpu_s, "peak_mb": peak_mb, "finished": 0.0}


def write_char(char, corner, cell, states):
    target = char / corner / f"{cell}.json"
    target.parent.mkdir(parents=True, exist_ok=True)
    arcs = [{"related_pin": f"P{index}", "pin": "Y", "states": when} for index, when in enumerate(states)]
    target.write_text(json.dumps({"cell": cell, "arcs": arcs}))


def build_cell(char, records, cell, corner, runs):
    write_char(char, corner, cell, runs["states"])
    for stage in cost.STAGES:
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


@pytest.mark.parametrize("stage", cost.STAGES)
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
