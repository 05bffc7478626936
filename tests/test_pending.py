import json

import pytest

from epsilon_sheet import pending
from epsilon_sheet.manifest import file_digest

MISS = {"cell": "sky130_fd_sc_hd__inv_1", "corner": "tt_025C_1v80", "arc": "A-Y", "edge": "rise",
        "quantity": "delay", "ratio": 1.31, "simulated": 1.0e-10, "interpolated": 1.065e-10,
        "slew_s": 9e-10, "load_f": 2e-15}


def lib_folder(tmp_path, misses=()):
    folder = tmp_path / "lib"
    folder.mkdir()
    (folder / "tt_025C_1v80.misses.json").write_text(json.dumps(list(misses)))
    return folder


def test_unbuilt_accuracy_rows_may_stand(tmp_path):
    text = ("hd:spec:le_unseen_inv_16  not built yet, ep bench le\n"
            "hd:spec:path_delay  not built yet, the path views\n")
    assert pending.check(text, [], lib_folder(tmp_path)) == []


def test_accuracy_row_with_its_bench_fails(tmp_path):
    text = "hd:spec:le_unseen_inv_16  not built yet\nhd:spec:le_gp_inv_16  measured 0.12\n"
    problems = pending.check(text, ["le_inv_16"], lib_folder(tmp_path))
    assert len(problems) == 1 and "le_unseen_inv_16" in problems[0]


def test_wildcard_spec_row_covering_a_built_bench_fails(tmp_path):
    problems = pending.check("hd:spec:*  not built yet\n", ["paths"], lib_folder(tmp_path))
    assert any("path_delay" in problem for problem in problems)


def test_delay_slew_and_reference_items_never_stand(tmp_path):
    text = ("hd:arcs:sky130_fd_sc_hd__inv_1/tt_025C_1v80/delay/A-Y/rise  x\n"
            "hd:arcs:sky130_fd_sc_hd__inv_1/tt_025C_1v80/slew/A-Y/fall/between  x\n"
            "hd:reference  x\n"
            "hd:arcs:sky130_fd_sc_hd__inv_1/tt_025C_1v80/leakage/A  x\n")
    problems = pending.check(text, [], lib_folder(tmp_path))
    assert len(problems) == 3
    assert not any("leakage" in problem for problem in problems)


def test_a_miss_must_be_listed_and_a_listed_miss_must_still_miss(tmp_path):
    folder = lib_folder(tmp_path, [MISS])
    key = pending.miss_key(MISS)
    assert key == "miss:sky130_fd_sc_hd__inv_1/A-Y/rise/tt_025C_1v80"
    assert pending.check(f"{key}  {pending.miss_reason(MISS)}\n", [], folder) == []
    assert "not listed" in pending.check("", [], folder)[0]
    stale = tmp_path / "stale"
    stale.mkdir()
    (stale / "tt_025C_1v80.misses.json").write_text("[]")
    assert "must go" in pending.check(f"{key}  old\n", [], stale)[0]


def test_miss_reason_names_the_error():
    reason = pending.miss_reason(MISS)
    assert "1.31 of the arc bound" in reason and "900.0 ps" in reason and "2.00 fF" in reason


def test_missing_build_and_garbled_rows_fail(tmp_path):
    with pytest.raises(pending.PendingError):
        pending.check("", [], tmp_path / "nothing")
    with pytest.raises(pending.PendingError, match="line 1"):
        pending.parse("hd:spec:path_delay\n")
    garbled = tmp_path / "lib"
    garbled.mkdir()
    (garbled / "tt_025C_1v80.misses.json").write_text("[{")
    with pytest.raises(pending.PendingError):
        pending.check("", [], garbled)


# listed figures

FIGURE = "figure:vth0/sky130_fd_pr__nfet_01v8/tt_025C_1v80"
LISTED = f"{FIGURE}  V_T 0.739 V against vth0 + delvto 0.562 V, 0.177 V apart\n"


def test_an_unlisted_figure_that_meets_its_test_passes():
    assert pending.figure_verdict("", FIGURE, False, "0.739 V") == "pass"


def test_a_listed_figure_that_misses_with_its_value_stands():
    assert pending.figure_verdict(LISTED, FIGURE, True, "0.739 V") == "listed"


def test_an_unlisted_figure_that_misses_fails():
    with pytest.raises(pending.PendingError, match="misses .0.739 V. but is not listed"):
        pending.figure_verdict("", FIGURE, True, "0.739 V")


def test_a_listed_figure_that_meets_its_test_must_leave_the_list():
    with pytest.raises(pending.PendingError, match="the row must go"):
        pending.figure_verdict(LISTED, FIGURE, False, "0.739 V")


def test_a_row_that_states_another_value_fails():
    with pytest.raises(pending.PendingError, match="does not give the measured 0.741 V"):
        pending.figure_verdict(LISTED, FIGURE, True, "0.741 V")


def test_a_row_of_another_figure_lists_nothing():
    other = LISTED.replace("nfet_01v8", "pfet_01v8")
    with pytest.raises(pending.PendingError, match="not listed"):
        pending.figure_verdict(other, FIGURE, True, "0.739 V")


def test_a_row_without_a_reason_fails():
    with pytest.raises(pending.PendingError, match="has no reason"):
        pending.figure_verdict(f"{FIGURE}\n", FIGURE, True, "0.739 V")


# logical-effort entries

ENTRY = "nand3_2/A-Y/B&C/rise"
OTHER = "nand3_2/B-Y/A&C/fall"


def bench_record(corner="tt_025C_1v80", unseen=0.5, gp=0.05, key=ENTRY, digest="0" * 64):
    return {"cell": "sky130_fd_sc_hd__nand3_2", "corner": {"name": corner}, "model": {"sha256": digest},
            "entries": {key: {"unseen_worst": unseen, "gp": {"worst": gp}}}}


TYPICAL = "tt_025C_1v80"
HOT = "tt_125C_1v80"
COLD = "tt_n55C_1v80"


def row(check, corner=TYPICAL, key=ENTRY):
    return f"{check}:{corner}/{key}"


def test_an_unlisted_held_out_miss_fails():
    problems = pending.check_benches("", [bench_record(unseen=1.001)])
    assert problems == [f"{row('le_unseen')} misses (1.001 of the bound at {TYPICAL}) but is not listed"]


def test_an_unlisted_entry_inside_both_bounds_passes():
    assert pending.check_benches("", [bench_record(unseen=0.999, gp=0.0999)]) == []


def test_a_listed_held_out_miss_with_its_value_stands():
    text = f"{row('le_unseen')}  1.001 of the bound at {TYPICAL}, the B input's late turn-on\n"
    assert pending.check_benches(text, [bench_record(unseen=1.001)]) == []


def test_a_listed_held_out_entry_inside_its_bound_must_go():
    text = f"{row('le_unseen')}  1.001 of the bound at {TYPICAL}\n"
    problems = pending.check_benches(text, [bench_record(unseen=0.999)])
    assert len(problems) == 1 and "must go" in problems[0]


def test_a_listed_held_out_miss_with_a_stale_value_fails():
    text = f"{row('le_unseen')}  1.200 of the bound at {TYPICAL}\n"
    problems = pending.check_benches(text, [bench_record(unseen=1.001)])
    assert len(problems) == 1 and f"does not give the measured 1.001 of the bound at {TYPICAL}" in problems[0]


def test_le_gp_follows_its_own_limit():
    assert pending.check_benches("", [bench_record(gp=0.0999)]) == []
    problems = pending.check_benches("", [bench_record(gp=0.1001)])
    assert problems == [f"{row('le_gp')} misses (0.100 tau at {TYPICAL}) but is not listed"]
    listed = f"{row('le_gp')}  0.100 tau at {TYPICAL}, the bench's line is steeper\n"
    assert pending.check_benches(listed, [bench_record(gp=0.1001)]) == []
    problems = pending.check_benches(listed, [bench_record(gp=0.0999)])
    assert len(problems) == 1 and "must go" in problems[0]
    stale = f"{row('le_gp')}  0.140 tau at {TYPICAL}\n"
    problems = pending.check_benches(stale, [bench_record(gp=0.1001)])
    assert len(problems) == 1 and "does not give the measured 0.100 tau" in problems[0]


def test_a_listed_gp_miss_leaves_the_held_out_check_alone():
    text = f"{row('le_gp')}  0.150 tau at {TYPICAL}\n"
    problems = pending.check_benches(text, [bench_record(unseen=1.3, gp=0.15)])
    assert problems == [f"{row('le_unseen')} misses (1.300 of the bound at {TYPICAL}) but is not listed"]


def test_each_corner_is_judged_on_its_own():
    typical, hot = bench_record(TYPICAL, 1.3, 0.12), bench_record(HOT, 1.5, 0.17)
    for records in ([typical, hot], [hot, typical]):
        problems = pending.check_benches("", records)
        assert sorted(problems) == sorted([
            f"{row('le_unseen', TYPICAL)} misses (1.300 of the bound at {TYPICAL}) but is not listed",
            f"{row('le_unseen', HOT)} misses (1.500 of the bound at {HOT}) but is not listed",
            f"{row('le_gp', TYPICAL)} misses (0.120 tau at {TYPICAL}) but is not listed",
            f"{row('le_gp', HOT)} misses (0.170 tau at {HOT}) but is not listed"])


def test_a_key_at_one_corner_leaves_the_other_two_judged():
    text = f"{row('le_unseen', COLD)}  1.100 of the bound at {COLD}\n"
    records = [bench_record(TYPICAL, 0.4), bench_record(HOT, 0.7), bench_record(COLD, 1.1)]
    assert pending.check_benches(text, records) == []
    assert pending.check_benches(text, records[::-1]) == []
    broken = [bench_record(TYPICAL, 1.02), bench_record(HOT, 0.7), bench_record(COLD, 1.1)]
    assert pending.check_benches(text, broken) == [
        f"{row('le_unseen', TYPICAL)} misses (1.020 of the bound at {TYPICAL}) but is not listed"]
    passing = [bench_record(TYPICAL, 0.4), bench_record(HOT, 0.7), bench_record(COLD, 0.9)]
    problems = pending.check_benches(text, passing)
    assert len(problems) == 1 and problems[0].startswith(f"{row('le_unseen', COLD)} is listed but meets its bound")


def test_a_key_without_a_corner_names_no_entry():
    text = f"le_unseen:{ENTRY}  1.100 of the bound at {TYPICAL}\n"
    problems = pending.check_benches(text, [bench_record(TYPICAL, 1.1)])
    assert f"le_unseen:{ENTRY} names no entry of the le benches at a corner that they ran" in problems


def test_a_figure_that_is_not_a_number_fails():
    problems = pending.check_benches("", [bench_record(unseen=float("nan"))])
    assert problems and "le_unseen" in problems[0]
    typical, hot = bench_record(TYPICAL, float("nan")), bench_record(HOT, 1.5)
    assert pending.check_benches("", [typical, hot]) != []


def test_a_row_that_names_no_entry_fails():
    text = (f"{row('le_unseen', key=OTHER)}  1.100 of the bound at {TYPICAL}\n"
            f"{row('le_gp', key=OTHER)}  0.120 tau at {TYPICAL}\n"
            f"{row('le_unseen', HOT)}  1.100 of the bound at {HOT}\n")
    problems = pending.check_benches(text, [bench_record()])
    assert problems == [f"{row('le_unseen', key=OTHER)} names no entry of the le benches at a corner that they ran",
                        f"{row('le_unseen', HOT)} names no entry of the le benches at a corner that they ran",
                        f"{row('le_gp', key=OTHER)} names no entry of the le benches at a corner that they ran"]


# bench records

PAIR = ("sky130_fd_sc_hd__nand3_2", "tt_025C_1v80")


def bench_folders(tmp_path):
    bench_folder, model_folder = tmp_path / "bench" / "le", tmp_path / "model"
    (bench_folder / PAIR[1]).mkdir(parents=True)
    model_folder.mkdir()
    model = model_folder / f"{PAIR[1]}.json"
    model.write_text(json.dumps({"tau": {"value": 1.67e-11}, "cells": {}}))
    return bench_folder, model_folder, file_digest(model)


def write_record(bench_folder, text):
    (bench_folder / PAIR[1] / f"{PAIR[0]}.json").write_text(text)


def test_a_record_of_the_current_model_is_read(tmp_path):
    bench_folder, model_folder, digest = bench_folders(tmp_path)
    write_record(bench_folder, json.dumps(bench_record(digest=digest)))
    records, problems = pending.read_bench_records(bench_folder, model_folder, [PAIR])
    assert problems == [] and len(records) == 1 and ENTRY in records[0]["entries"]


def test_a_missing_bench_record_is_a_problem(tmp_path):
    bench_folder, model_folder, _ = bench_folders(tmp_path)
    records, problems = pending.read_bench_records(bench_folder, model_folder, [PAIR])
    assert records == [] and len(problems) == 1 and "is missing" in problems[0]


def test_a_garbled_bench_record_is_a_problem(tmp_path):
    bench_folder, model_folder, digest = bench_folders(tmp_path)
    for text in ('{"corner": {"name": "tt_025C_1v80"}, "entries": {', json.dumps({"corner": {"name": PAIR[1]}}),
                 "[]"):
        write_record(bench_folder, text)
        records, problems = pending.read_bench_records(bench_folder, model_folder, [PAIR])
        assert records == [] and len(problems) == 1 and "does not hold a bench record" in problems[0]


def test_a_record_of_another_corner_is_a_problem(tmp_path):
    bench_folder, model_folder, digest = bench_folders(tmp_path)
    write_record(bench_folder, json.dumps(bench_record("tt_125C_1v80", digest=digest)))
    records, problems = pending.read_bench_records(bench_folder, model_folder, [PAIR])
    assert records == [] and len(problems) == 1 and "holds no entries" in problems[0]


def test_a_record_of_another_model_is_stale(tmp_path):
    bench_folder, model_folder, digest = bench_folders(tmp_path)
    write_record(bench_folder, json.dumps(bench_record(digest=digest)))
    (model_folder / f"{PAIR[1]}.json").write_text(json.dumps({"tau": {"value": 1.70e-11}, "cells": {}}))
    records, problems = pending.read_bench_records(bench_folder, model_folder, [PAIR])
    assert records == [] and len(problems) == 1 and "so it is stale" in problems[0]
    (model_folder / f"{PAIR[1]}.json").unlink()
    records, problems = pending.read_bench_records(bench_folder, model_folder, [PAIR])
    assert records == [] and len(problems) == 1 and "so it is stale" in problems[0]


# gate-resistance ladder rows

LIMITS = {"ladder_closed_form": 5.0, "ladder_branch_scaling": 5.0}


def ladder_record(corner, closed, branching, sources="tree"):
    return {"corner": {"name": corner}, "sources": sources,
            "figures": {"closed_form_worst_pct": {"value": closed},
                        "branch_scaling_worst_pct": {"value": branching}}}


def ladder_rows(closed=None, branching=None):
    text = ""
    if closed:
        text += f"hd:spec:ladder_closed_form  misses by {closed}\n"
    if branching:
        text += f"hd:spec:ladder_branch_scaling  misses by {branching}\n"
    return text


def test_ladder_rows_that_give_every_corner_stand():
    records = [ladder_record("tt_025C_1v80", 61.854, 16.198), ladder_record("tt_125C_1v80", 4.2, 3.1)]
    text = ladder_rows("61.9% at tt_025C_1v80 and 4.2% at tt_125C_1v80",
                       "16.2% at tt_025C_1v80 and 3.1% at tt_125C_1v80")
    assert pending.check_ladders(text, records, LIMITS, "hd") == []


@pytest.mark.parametrize("values", [(5.01, 1.0), (1.0, 5.01)])
def test_a_ladder_figure_just_past_its_limit_must_be_listed(values):
    records = [ladder_record("tt_025C_1v80", values[0], 0.5), ladder_record("tt_125C_1v80", values[1], 0.5)]
    problems = pending.check_ladders("", records, LIMITS, "hd")
    assert problems == ["hd:spec:ladder_closed_form misses (5.0% at "
                        f"{'tt_025C_1v80' if values[0] > 5 else 'tt_125C_1v80'}) but is not listed"]


def test_a_ladder_row_whose_figure_meets_its_limit_must_go():
    records = [ladder_record("tt_025C_1v80", 4.99, 0.5)]
    problems = pending.check_ladders(ladder_rows("4.99% at tt_025C_1v80"), records, LIMITS, "hd")
    assert len(problems) == 1 and "must go" in problems[0] and "ladder_closed_form" in problems[0]


def test_a_ladder_row_that_lacks_a_corner_or_holds_an_old_value_fails():
    records = [ladder_record("tt_025C_1v80", 61.854, 0.5), ladder_record("tt_125C_1v80", 56.1, 0.5)]
    for stated in ("61.9% at tt_025C_1v80", "61.9% at tt_025C_1v80 and 56.0% at tt_125C_1v80"):
        problems = pending.check_ladders(ladder_rows(stated), records, LIMITS, "hd")
        assert len(problems) == 1 and "56.1% at tt_125C_1v80" in problems[0]
    # a corner that meets the limit is stated too
    records[1] = ladder_record("tt_125C_1v80", 4.2, 0.5)
    problems = pending.check_ladders(ladder_rows("61.9% at tt_025C_1v80"), records, LIMITS, "hd")
    assert len(problems) == 1 and "4.2% at tt_125C_1v80" in problems[0]


@pytest.mark.parametrize("value", [float("nan"), None, "garbled"])
def test_an_unreadable_ladder_figure_fails(value):
    records = [ladder_record("tt_025C_1v80", value, 0.5)]
    problems = pending.check_ladders("", records, LIMITS, "hd")
    assert len(problems) == 1 and "closed_form_worst_pct" in problems[0]


def test_a_ladder_row_without_a_limit_fails():
    problems = pending.check_ladders("", [ladder_record("tt_025C_1v80", 1.0, 1.0)],
                                     {"ladder_closed_form": 5.0}, "hd")
    assert problems == ["the configuration gives no limit for ladder_branch_scaling"]


def test_ladder_records_are_read_and_checked_against_the_tree(tmp_path):
    folder = tmp_path / "gate_rc"
    folder.mkdir()
    (folder / "tt_025C_1v80.json").write_text(json.dumps(ladder_record("tt_025C_1v80", 1.0, 1.0)))
    (folder / "tt_125C_1v80.json").write_text(json.dumps(ladder_record("tt_125C_1v80", 1.0, 1.0, "older")))
    (folder / "tt_n55C_1v80.json").write_text("{garbled")
    (folder / "ff_n40C_1v95.json").write_text(json.dumps(ladder_record("tt_025C_1v80", 1.0, 1.0)))
    corners = ["tt_025C_1v80", "tt_125C_1v80", "tt_n55C_1v80", "ff_n40C_1v95", "ss_100C_1v60"]
    records, problems = pending.read_ladder_records(folder, corners, "tree")
    assert [record["corner"]["name"] for record in records] == ["tt_025C_1v80"]
    assert len(problems) == 4
    assert "stale" in problems[0] and "tt_125C_1v80" in problems[0]
    assert "does not hold" in problems[1]
    assert "holds no figures of ff_n40C_1v95" in problems[2]
    assert "missing" in problems[3] and "ss_100C_1v60" in problems[3]


# review points

REVIEWED = "mux2i_1/A1-Y/!A0&S/fall"


def test_a_missed_review_point_stands_with_its_value():
    text = f"le_unseen:{COLD}/{REVIEWED}  {pending.review_text(47, 1.015)}, ngspice 62.98 ps\n"
    assert pending.review_verdict(text, COLD, REVIEWED, 47, 1.015, 1.0) == "listed"
    with pytest.raises(pending.PendingError, match="must stand in signoff/pending giving 'review point 47: 1.020"):
        pending.review_verdict(text, COLD, REVIEWED, 47, 1.02, 1.0)
    with pytest.raises(pending.PendingError, match="must stand"):
        pending.review_verdict(text, TYPICAL, REVIEWED, 47, 1.015, 1.0)


def test_a_review_point_just_past_and_just_inside_the_bound():
    assert pending.review_verdict("", COLD, REVIEWED, 3, 0.9999, 1.0) == "pass"
    with pytest.raises(pending.PendingError, match="must stand"):
        pending.review_verdict("", COLD, REVIEWED, 3, 1.0001, 1.0)


def test_a_row_that_cites_a_passing_review_point_fails():
    text = f"le_unseen:{COLD}/{REVIEWED}  {pending.review_text(47, 1.015)}\n"
    with pytest.raises(pending.PendingError, match="cites review point 47, which is inside its bound"):
        pending.review_verdict(text, COLD, REVIEWED, 47, 0.98, 1.0)
    assert pending.review_verdict(text, COLD, REVIEWED, 12, 0.98, 1.0) == "pass"


def test_the_points_of_two_draws_with_one_index_are_kept_apart():
    text = f"le_unseen:{COLD}/{REVIEWED}  {pending.review_text('0cd4790/3', 1.015)}\n"
    assert "review point 0cd4790/3: 1.015 of the bound" in text
    assert pending.review_verdict(text, COLD, REVIEWED, "0cd4790/3", 1.015, 1.0) == "listed"
    assert pending.review_verdict(text, COLD, REVIEWED, "824d7d1/3", 0.98, 1.0) == "pass"
    with pytest.raises(pending.PendingError, match="must stand in signoff/pending giving 'review point 824d7d1/3"):
        pending.review_verdict(text, COLD, REVIEWED, "824d7d1/3", 1.015, 1.0)
    assert pending.REVIEW_CITATION.search(text) and pending.REVIEW_CITATION.search("review point 47: 1.015 of the bound")


def test_a_row_that_cites_a_review_point_may_stand_while_the_bench_passes():
    record = bench_record(COLD, 0.9, key=REVIEWED)
    cited = f"le_unseen:{COLD}/{REVIEWED}  {pending.review_text(47, 1.015)}\n"
    assert pending.check_benches(cited, [record]) == []
    bare = f"le_unseen:{COLD}/{REVIEWED}  0.900 of the bound at {COLD}\n"
    assert "must go" in pending.check_benches(bare, [record])[0]


# paths bench records

def paths_folders(tmp_path, corner=TYPICAL):
    folder, lib = tmp_path / "bench" / "paths", tmp_path / "lib"
    folder.mkdir(parents=True)
    lib.mkdir()
    liberty = lib / f"{corner}.lib"
    liberty.write_text("library (tt) {}\n")
    return folder, lib, file_digest(liberty)


def paths_record(corner, digest):
    vectors = {"a3_rise_eq_0001000": {"sta_s": None}, "a2_rise_gt_0000000": {"sta_s": 2.4e-10}}
    return {"corner": {"name": corner}, "liberty": {"path": f"lib/{corner}.lib", "sha256": digest},
            "designs": {"cmp4": {"design": "cmp4", "vectors": vectors}}}


def test_a_paths_record_of_the_current_liberty_is_read(tmp_path):
    folder, lib, digest = paths_folders(tmp_path)
    (folder / f"{TYPICAL}.json").write_text(json.dumps(paths_record(TYPICAL, digest)))
    records, problems = pending.read_path_records(folder, lib, [TYPICAL])
    assert problems == []
    assert records == [{"corner": TYPICAL, "vectors": {"cmp4/a3_rise_eq_0001000", "cmp4/a2_rise_gt_0000000"},
                        "untimed": {"cmp4/a3_rise_eq_0001000"}}]


def test_a_paths_record_of_another_liberty_is_stale(tmp_path):
    folder, lib, digest = paths_folders(tmp_path)
    (folder / f"{TYPICAL}.json").write_text(json.dumps(paths_record(TYPICAL, digest)))
    (lib / f"{TYPICAL}.lib").write_text("library (tt) { }\n")
    records, problems = pending.read_path_records(folder, lib, [TYPICAL])
    assert records == [] and len(problems) == 1
    assert f"timed another Liberty than {lib / f'{TYPICAL}.lib'}, so it is stale" in problems[0]
    (lib / f"{TYPICAL}.lib").unlink()
    records, problems = pending.read_path_records(folder, lib, [TYPICAL])
    assert records == [] and len(problems) == 1 and "so it is stale" in problems[0]


def test_a_missing_garbled_or_misplaced_paths_record_is_a_problem(tmp_path):
    folder, lib, digest = paths_folders(tmp_path)
    (folder / f"{TYPICAL}.json").write_text(json.dumps({"corner": {"name": TYPICAL}}))
    (folder / f"{HOT}.json").write_text(json.dumps(paths_record(TYPICAL, digest)))
    records, problems = pending.read_path_records(folder, lib, [TYPICAL, HOT, COLD])
    assert records == [] and len(problems) == 3
    assert "does not hold a paths bench record" in problems[0]
    assert f"holds the paths of {TYPICAL}, not of {HOT}" in problems[1]
    assert "is missing" in problems[2]


def test_an_sdf_playback_row_beside_the_paths_bench_fails(tmp_path):
    folder, lib, digest = paths_folders(tmp_path)
    (folder / f"{TYPICAL}.json").write_text(json.dumps(paths_record(TYPICAL, digest)))
    (lib / f"{TYPICAL}.misses.json").write_text("[]")
    text = (f"path:{TYPICAL}/cmp4/a3_rise_eq_0001000  xnor2_2 is left out at {TYPICAL}\n"
            "hd:spec:sdf_playback  not built yet, the Icarus playback\n")

    def checked(benches):
        records, missing = pending.read_path_records(folder, lib, [TYPICAL])
        return pending.check(text, benches, lib) + missing + pending.check_paths(text, records)

    assert checked([]) == []
    assert checked(["paths"]) == [
        "hd:spec:sdf_playback: accuracy row sdf_playback has its bench paths, so it may not stand here"]
