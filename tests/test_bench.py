import json
import math

import pytest

from epsilon_sheet import bench, gateload
from epsilon_sheet.bench import BenchError
from epsilon_sheet.cells import State
from epsilon_sheet.effort import FANOUTS
from epsilon_sheet.gateload import LoadPoint

PICO = 1e-12
CELL = "sky130_fd_sc_hd__nand2_1"
OUTPUT = "Y"
STATE_A = State("A", (("B", 1),), "negative_unate")
STATE_B = State("B", (("A", 1),), "negative_unate")
KEY_A = "nand2_1/A-Y/B/rise"
KEY_B = "nand2_1/B-Y/A/rise"
WHERE = "model/tt_025C_1v80.json"

# synthetic model and bench
TAU = 10 * PICO
BENCH_TAU = 12 * PICO
SLEWS = {1: 15 * PICO, 2: 20 * PICO, 6: 50 * PICO, 8: 60 * PICO}
LINE_SLEWS = {1: 15 * PICO, 2: 20 * PICO, 3: 30 * PICO, 4: 40 * PICO, 6: 50 * PICO, 8: 60 * PICO}
# off the line, with zero sum and zero sum over h, so the least-squares line ignores it
WOBBLE = {1: 0.1, 2: 0.0, 3: -0.1, 4: 0.0, 6: -0.1, 8: 0.1}


def entry(g=1.2, p=2.0):
    return {"g_s": 1.0, "p_s": 1.0, "alpha": 1.0, "alpha_prime_term": 0.5, "second_term": 0.0, "kappa": 0.0,
            "g": g, "p": p, "document": {"alpha": 1.1, "alpha_prime_term": 0.4}}


def model_delay(fanout, slew):
    """10 ps (h + 1) + 0.5 t_in, the synthetic entry by hand."""
    return TAU * (fanout + 1.0) + 0.5 * slew


def sweep(state, errors=None, g=1.25, p=2.2):
    """Fourteen held-out points with the model's delay plus errors[(h, slew fanout)], then the line's six."""
    errors = errors or {}
    pairs = []
    for fanout, slew_fanout in bench.HELD_OUT_POINTS:
        slew = SLEWS[slew_fanout]
        delay = model_delay(fanout, slew) + errors.get((fanout, slew_fanout), 0.0)
        pairs.append((LoadPoint(state, "fall", slew, fanout, 1.0), delay))
    for fanout in FANOUTS:
        delay = BENCH_TAU * (g * fanout + p + WOBBLE[fanout])
        pairs.append((LoadPoint(state, "fall", LINE_SLEWS[fanout], fanout, 1.0), delay))
    return pairs


def judge(cell_model, measured, states=(STATE_A,)):
    return bench.judge(CELL, OUTPUT, list(states), cell_model, TAU, BENCH_TAU, measured, WHERE)


# error ratio

def test_bound_is_five_percent_above_forty_ps():
    assert bench.error_ratio(105 * PICO, 100 * PICO) == pytest.approx(1.0, abs=1e-9)
    assert bench.error_ratio(95 * PICO, 100 * PICO) == pytest.approx(1.0, abs=1e-9)


def test_bound_is_two_ps_below_forty_ps():
    assert bench.error_ratio(21 * PICO, 20 * PICO) == pytest.approx(0.5, abs=1e-9)
    assert bench.error_ratio(18 * PICO, 20 * PICO) == pytest.approx(1.0, abs=1e-9)


def test_ratio_just_past_and_just_inside_the_bound():
    assert bench.error_ratio(105.01 * PICO, 100 * PICO) > bench.UNSEEN_LIMIT
    assert bench.error_ratio(104.99 * PICO, 100 * PICO) < bench.UNSEEN_LIMIT
    assert bench.error_ratio(22.01 * PICO, 20 * PICO) > bench.UNSEEN_LIMIT
    assert bench.error_ratio(21.99 * PICO, 20 * PICO) < bench.UNSEEN_LIMIT


def test_a_delay_that_is_not_a_number_fails():
    with pytest.raises(BenchError, match="not a number"):
        bench.error_ratio(math.nan, 100 * PICO)
    with pytest.raises(BenchError, match="not a number"):
        bench.error_ratio(100 * PICO, math.nan)
    with pytest.raises(BenchError, match="not a number"):
        bench.error_ratio(100 * PICO, math.inf)


# worst

def test_worst_picks_the_larger_in_either_order():
    assert bench.worst({"a": 0.7, "b": 0.3}, set(), "le_unseen") == ("a", 0.7)
    assert bench.worst({"b": 0.3, "a": 0.7}, set(), "le_unseen") == ("a", 0.7)
    assert bench.worst({"a": 0.3, "b": 0.7}, set(), "le_unseen") == ("b", 0.7)


def test_an_excluded_worst_leaves_the_next():
    assert bench.worst({"a": 1.4, "b": 0.3, "c": 0.5}, {"a"}, "le_unseen") == ("c", 0.5)
    assert bench.worst({"c": 0.5, "b": 0.3, "a": 1.4}, {"a"}, "le_unseen") == ("c", 0.5)


def test_excluding_an_entry_the_cell_lacks_fails():
    with pytest.raises(BenchError, match="does not have: .'z'."):
        bench.worst({"a": 0.7, "b": 0.3}, {"z"}, "le_gp")


def test_excluding_every_entry_fails():
    with pytest.raises(BenchError, match="no figure is left"):
        bench.worst({"a": 0.7, "b": 0.3}, {"a", "b"}, "le_gp")


# listed

def test_listed_takes_only_its_check_cell_and_corner():
    text = ("le_unseen:tt_025C_1v80/inv_1/A-Y/none/rise  1.20 of the bound at tt_025C_1v80\n"
            "le_unseen:tt_n55C_1v80/inv_1/A-Y/none/fall  1.10 of the bound at tt_n55C_1v80\n"
            "le_gp:tt_025C_1v80/inv_1/A-Y/none/fall  0.140 tau at tt_025C_1v80\n"
            "le_unseen:tt_025C_1v80/inv_16/A-Y/none/rise  1.30 of the bound at tt_025C_1v80\n"
            "le_unseen:tt_025C_1v80/nand2_1/A-Y/B/rise  1.05 of the bound at tt_025C_1v80\n"
            "hd:spec:le_unseen_inv_1  not built yet\n")
    cell = "sky130_fd_sc_hd__inv_1"
    assert bench.listed(text, "le_unseen", cell, "tt_025C_1v80") == {"inv_1/A-Y/none/rise"}
    assert bench.listed(text, "le_unseen", cell, "tt_n55C_1v80") == {"inv_1/A-Y/none/fall"}
    assert bench.listed(text, "le_unseen", cell, "tt_125C_1v80") == set()
    assert bench.listed(text, "le_gp", cell, "tt_025C_1v80") == {"inv_1/A-Y/none/fall"}
    assert bench.listed(text, "le_gp", cell, "tt_n55C_1v80") == set()
    assert bench.listed(text, "le_gp", "sky130_fd_sc_hd__inv_16", "tt_025C_1v80") == set()
    assert bench.listed(text, "le_unseen", "sky130_fd_sc_hd__inv_16", "tt_025C_1v80") == {"inv_16/A-Y/none/rise"}


def test_an_entry_listed_at_one_corner_is_still_judged_at_the_others():
    unseen = {KEY_A: 1.4, KEY_B: 0.3}
    text = f"le_unseen:tt_n55C_1v80/{KEY_A}  1.400 of the bound at tt_n55C_1v80\n"
    assert bench.worst(unseen, bench.listed(text, "le_unseen", CELL, "tt_n55C_1v80"), "le_unseen") == (KEY_B, 0.3)
    for corner in ("tt_025C_1v80", "tt_125C_1v80"):
        assert bench.worst(unseen, bench.listed(text, "le_unseen", CELL, corner), "le_unseen") == (KEY_A, 1.4)


# judge

def test_held_out_ratio_by_hand():
    # 3 at s_FO2: the model gives 10 ps x 4 + 0.5 x 20 ps = 50 ps, ngspice 48 ps, bound 2.4 ps
    # 1.5 at s_FO2: the model gives 35 ps, ngspice 36 ps, bound the 2 ps floor
    errors = {(3, 2): -2 * PICO, (1.5, 2): 1 * PICO}
    found = judge({"entries": {KEY_A: entry()}}, {"rise": sweep(STATE_A, errors)})
    assert list(found) == [KEY_A]
    unseen = {(item["h"], item["t_in_s"]): item for item in found[KEY_A]["unseen"]}
    assert len(unseen) == 14
    assert unseen[(3, 20 * PICO)]["t_model_s"] / PICO == pytest.approx(50.0, abs=1e-9)
    assert unseen[(3, 20 * PICO)]["t_ngspice_s"] / PICO == pytest.approx(48.0, abs=1e-9)
    assert unseen[(3, 20 * PICO)]["ratio"] == pytest.approx(2 / 2.4, abs=1e-9)
    assert unseen[(1.5, 20 * PICO)]["ratio"] == pytest.approx(0.5, abs=1e-9)
    assert unseen[(6, 50 * PICO)]["ratio"] == pytest.approx(0.0, abs=1e-9)
    assert found[KEY_A]["unseen_worst"] == pytest.approx(2 / 2.4, abs=1e-9)


def test_the_documents_form_is_judged_at_the_same_points_by_hand():
    # 3 at s_FO2: the document's form gives 1.1 x 40 ps + 0.4 x 20 ps = 52 ps against ngspice's 48 ps
    # 8 at s_FO6: it gives 1.1 x 90 ps + 0.4 x 50 ps = 119 ps against the model's 115 ps
    errors = {(3, 2): -2 * PICO}
    found = judge({"entries": {KEY_A: entry()}}, {"rise": sweep(STATE_A, errors)})[KEY_A]
    unseen = {(item["h"], item["t_in_s"]): item for item in found["unseen"]}
    assert unseen[(3, 20 * PICO)]["t_document_s"] / PICO == pytest.approx(52.0, abs=1e-9)
    assert unseen[(3, 20 * PICO)]["document_ratio"] == pytest.approx(4 / 2.4, abs=1e-9)
    assert unseen[(8, 50 * PICO)]["document_ratio"] == pytest.approx(4 / 5.75, abs=1e-9)
    assert found["document_unseen_worst"] == max(item["document_ratio"] for item in found["unseen"])
    assert found["unseen_worst"] == pytest.approx(2 / 2.4, abs=1e-9)


@pytest.mark.parametrize("document", [None, "kept", {"alpha": 1.1}, {"alpha": "one", "alpha_prime_term": 0.4},
                                      {"alpha": math.nan, "alpha_prime_term": 0.4}])
def test_a_missing_or_garbled_document_block_is_refused(document):
    garbled = entry()
    if document is None:
        del garbled["document"]
    else:
        garbled["document"] = document
    message = "the model entry holds no document block" if document in (None, "kept") else "the document block"
    with pytest.raises(BenchError, match=f"{KEY_A}: {message}"):
        judge({"entries": {KEY_A: garbled}}, {"rise": sweep(STATE_A)})


@pytest.mark.parametrize("name, value, message", [
    ("second_term", None, "slope coefficients are garbled"), ("second_term", "none", "slope coefficients are garbled"),
    ("second_term", math.nan, "are not all numbers"), ("kappa", math.inf, "are not all numbers")])
def test_a_missing_or_garbled_slope_coefficient_is_refused(name, value, message):
    garbled = entry()
    if value is None:
        del garbled[name]
    else:
        garbled[name] = value
    with pytest.raises(BenchError, match=f"{KEY_A}: the model entry's slope coefficients"):
        judge({"entries": {KEY_A: garbled}}, {"rise": sweep(STATE_A)})


def test_the_second_term_is_judged_by_hand():
    bent = entry()
    bent["second_term"] = 0.2
    found = judge({"entries": {KEY_A: bent}}, {"rise": sweep(STATE_A)})[KEY_A]
    # kappa 0 makes the second term t_in^2 / t_out: (20 ps)^2 / 40 ps = 10 ps at h = 3 and t_in = 20 ps
    unseen = {(item["h"], item["t_in_s"]): item for item in found["unseen"]}
    assert unseen[(3, 20 * PICO)]["t_model_s"] / PICO == pytest.approx(50.0 + 0.2 * 10.0, abs=1e-9)


def test_line_difference_by_hand():
    # the bench's line is 12 ps (1.25 h + 2.2) and the model's hand sizing g 1.2, p 2.0
    gp = judge({"entries": {KEY_A: entry()}}, {"rise": sweep(STATE_A)})[KEY_A]["gp"]
    assert gp["g_bench"] == pytest.approx(1.25, abs=1e-9)
    assert gp["p_bench"] == pytest.approx(2.2, abs=1e-9)
    assert gp["delta_g"] == pytest.approx(0.05, abs=1e-9)
    assert gp["delta_p"] == pytest.approx(0.2, abs=1e-9)
    assert gp["worst"] == pytest.approx(0.2, abs=1e-9)
    residual = [value / PICO for value in gp["residual_s"]]
    assert residual == pytest.approx([12 * WOBBLE[fanout] for fanout in FANOUTS], abs=1e-9)


def test_line_difference_takes_the_larger_of_g_and_p():
    gp = judge({"entries": {KEY_A: entry(g=1.0, p=2.15)}}, {"rise": sweep(STATE_A)})[KEY_A]["gp"]
    assert gp["delta_g"] == pytest.approx(0.25, abs=1e-9)
    assert gp["delta_p"] == pytest.approx(0.05, abs=1e-9)
    assert gp["worst"] == pytest.approx(0.25, abs=1e-9)
    gp = judge({"entries": {KEY_A: entry(g=1.3, p=2.0)}}, {"rise": sweep(STATE_A)})[KEY_A]["gp"]
    assert gp["delta_g"] == pytest.approx(-0.05, abs=1e-9)
    assert gp["worst"] == pytest.approx(0.2, abs=1e-9)


def test_judge_keeps_states_apart():
    measured = {"rise": sweep(STATE_A, {(6, 6): 9 * PICO}) + sweep(STATE_B, {(6, 6): -1 * PICO})}
    found = judge({"entries": {KEY_A: entry(), KEY_B: entry()}}, measured, (STATE_A, STATE_B))
    # 6 at s_FO6: the model gives 95 ps, and the bound is 5% of ngspice's 104 ps and 94 ps
    assert found[KEY_A]["unseen_worst"] == pytest.approx(9 / 5.2, abs=1e-9)
    assert found[KEY_B]["unseen_worst"] == pytest.approx(1 / 4.7, abs=1e-9)


def test_a_model_entry_that_is_not_a_number_fails():
    for garbled in (entry(g=math.nan), entry(p=math.nan), dict(entry(), alpha=math.nan)):
        with pytest.raises(BenchError):
            judge({"entries": {KEY_A: garbled}}, {"rise": sweep(STATE_A)})


def test_a_model_that_lacks_an_entry_fails():
    measured = {"rise": sweep(STATE_A) + sweep(STATE_B)}
    with pytest.raises(BenchError, match=f"lacks the entries .'{KEY_B}'."):
        judge({"entries": {KEY_A: entry()}}, measured, (STATE_A, STATE_B))


def test_a_model_with_an_extra_entry_fails():
    extra = "nand2_1/A-Y/B/fall"
    with pytest.raises(BenchError, match=f"holds entries .'{extra}'."):
        judge({"entries": {KEY_A: entry(), extra: entry()}}, {"rise": sweep(STATE_A)})


def test_a_model_without_the_cell_fails():
    with pytest.raises(BenchError, match="holds no entries of sky130_fd_sc_hd__nand2_1"):
        judge(None, {"rise": sweep(STATE_A)})


def test_a_state_with_the_wrong_number_of_points_fails():
    with pytest.raises(BenchError, match="bench points at h = "):
        judge({"entries": {KEY_A: entry()}}, {"rise": sweep(STATE_A)[1:]})
    doubled = sweep(STATE_A) + sweep(STATE_A)[:1]
    with pytest.raises(BenchError, match="bench points at h = "):
        judge({"entries": {KEY_A: entry()}}, {"rise": doubled})


def test_a_listed_gp_miss_still_counts_in_unseen_worst():
    # A misses g, p by 0.2 and has the worse held-out error, B meets both
    measured = {"rise": sweep(STATE_A, {(3, 2): -2 * PICO}) + sweep(STATE_B, {(3, 2): -1 * PICO}, g=1.22, p=2.03)}
    found = judge({"entries": {KEY_A: entry(), KEY_B: entry()}}, measured, (STATE_A, STATE_B))
    unseen = {key: item["unseen_worst"] for key, item in found.items()}
    gp = {key: item["gp"]["worst"] for key, item in found.items()}
    corner = "tt_025C_1v80"
    assert bench.worst(gp, bench.listed("", "le_gp", CELL, corner), "le_gp") == (KEY_A, pytest.approx(0.2, abs=1e-9))
    text = f"le_gp:{corner}/{KEY_A}  0.200 tau at {corner}\n"
    gp_key, gp_value = bench.worst(gp, bench.listed(text, "le_gp", CELL, corner), "le_gp")
    assert gp_key == KEY_B and gp_value == pytest.approx(0.03, abs=1e-9)
    before = bench.worst(unseen, bench.listed("", "le_unseen", CELL, corner), "le_unseen")
    after = bench.worst(unseen, bench.listed(text, "le_unseen", CELL, corner), "le_unseen")
    assert before == after == (KEY_A, pytest.approx(2 / 2.4, abs=1e-9))


# model file

def test_model_file_missing_garbled_or_without_cells_fails(tmp_path):
    with pytest.raises(BenchError, match="is missing"):
        bench.read_model(tmp_path / "tt_025C_1v80.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"tau": {"value": 1.5e-11}, "cells": {')
    with pytest.raises(BenchError, match="does not parse"):
        bench.read_model(garbled)
    bare = tmp_path / "bare.json"
    bare.write_text(json.dumps({"tau": {"value": 1.5e-11}}))
    with pytest.raises(BenchError, match="no tau or no cells"):
        bench.read_model(bare)
    listed = tmp_path / "list.json"
    listed.write_text("[1, 2]")
    with pytest.raises(BenchError, match="no tau or no cells"):
        bench.read_model(listed)
    good = tmp_path / "good.json"
    good.write_text(json.dumps({"tau": {"value": 1.5e-11}, "cells": {}}))
    assert bench.read_model(good)["cells"] == {}


def test_points_in_another_order_fail():
    pairs = sweep(STATE_A)
    with pytest.raises(BenchError, match="not the held-out points and the line's"):
        judge({"entries": {KEY_A: entry()}}, {"rise": pairs[14:] + pairs[:14]})


# points simulated once

def test_the_line_point_at_h_6_is_the_one_held_out_point_that_the_bench_simulates_once():
    slews = {fanout: (10.0 + fanout) * 1e-12 for fanout in (1, 2, 3, 4, 6, 8)}
    points = [LoadPoint(STATE_A, "fall", slews[slew_fanout], fanout, 1.0)
              for fanout, slew_fanout in bench.HELD_OUT_POINTS]
    points += [LoadPoint(STATE_A, "fall", slews[fanout], fanout, 1.0) for fanout in FANOUTS]
    once = gateload.distinct(points)
    assert len(points) == 20 and len(once) == 19
    held = bench.HELD_OUT_POINTS.index((6, 6))
    line = len(bench.HELD_OUT_POINTS) + FANOUTS.index(6)
    assert [index for index, point in enumerate(points) if points.count(point) > 1] == [held, line]
    assert once == points[:line] + points[line + 1:]
