import json

import pytest

from epsilon_sheet import pending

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
