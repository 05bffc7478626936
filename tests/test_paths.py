import shutil

import pytest

from epsilon_sheet import manifest, paths, pending

CONVENTIONS = {"seconds_per_time_unit": 1e-9, "farads_per_cap_unit": 1e-12}
SDC = "# cmp4\nset_input_transition 0.05 [all_inputs]\nset_load 0.005 [all_outputs]\n"


def test_the_constraints_are_read_in_the_library_units():
    found = paths.read_constraints(SDC, CONVENTIONS)
    assert found["transition_s"] * 1e12 == pytest.approx(50.0, abs=1e-9)
    assert found["load_f"] * 1e15 == pytest.approx(5.0, abs=1e-9)


def test_the_committed_constraints_are_50_ps_and_5_ff():
    found = paths.read_constraints(paths.SDC.read_text(), CONVENTIONS)
    assert (round(found["transition_s"] * 1e12, 9), round(found["load_f"] * 1e15, 9)) == (50.0, 5.0)


@pytest.mark.parametrize("text, message", [
    (SDC + "set_input_delay 0.1 [all_inputs]\n", "is not read by the path bench"),
    (SDC.replace("set_load 0.005 [all_outputs]\n", ""), "sets no load_f"),
    (SDC + "set_load 0.006 [all_outputs]\n", "sets load_f a second time"),
    (SDC.replace("0.05", "-0.05"), "must be positive"),
    (SDC.replace("0.05", "fast"), "is not a number"),
    ("", "sets no load_f, transition_s"),
])
def test_constraints_the_bench_cannot_follow_fail(text, message):
    with pytest.raises(paths.PathError, match=message):
        paths.read_constraints(text, CONVENTIONS)


@pytest.mark.parametrize("net, name", [("a[3]", "a_3"), ("eq", "eq"), ("_05_", "n_05_")])
def test_nets_get_ngspice_names(net, name):
    assert paths.spice_net(net) == name


def test_a_net_without_an_ngspice_name_fails():
    with pytest.raises(paths.PathError, match="has no ngspice name"):
        paths.spice_net("a.b")


def test_the_error_is_taken_against_ngspice():
    assert paths.error_pct(110e-12, 100e-12) == pytest.approx(10.0, rel=1e-9, abs=0)
    assert paths.error_pct(90e-12, 100e-12) == pytest.approx(10.0, rel=1e-9, abs=0)


@pytest.mark.parametrize("order", [("a3_rise_eq_0001000", "b0_fall_lt_0000000"),
                                   ("b0_fall_lt_0000000", "a3_rise_eq_0001000")])
def test_the_worst_vector_is_found_in_either_order(order):
    errors = dict(zip(order, (4.2, 7.9) if order[0].startswith("a3") else (7.9, 4.2)))
    figure = paths.worst(errors, 10.0)
    assert figure["vector"] == "b0_fall_lt_0000000"
    assert figure["value"] == pytest.approx(7.9, rel=1e-12, abs=0)


@pytest.mark.parametrize("sta, passes", [(110.0e-12, True), (110.002e-12, False)])
def test_an_error_just_past_ten_percent_fails(sta, passes):
    errors = {"a3_rise_eq_0001000": paths.error_pct(sta, 100e-12), "a2_rise_gt_0000000": 3.0}
    figure = paths.worst(errors, 10.0)
    assert figure["passes"] is passes
    assert figure["vector"] == "a3_rise_eq_0001000"


def test_no_timed_vector_or_no_limit_fails():
    with pytest.raises(paths.PathError, match="no vector is timed"):
        paths.worst({}, 10.0)
    with pytest.raises(paths.PathError, match="no limit for path_delay"):
        paths.worst({"a3_rise_eq_0001000": 1.0}, None)


PENDING = ("path:tt_n55C_1v80/a3_rise_eq_0001000  o211ai_1 is left out at tt_n55C_1v80\n"
           "le_unseen:tt_025C_1v80/a21oi_4/B1-Y/!A1&!A2/rise  held-out error\n")


def test_path_rows_are_read_by_corner():
    assert paths.listed(PENDING, "tt_n55C_1v80") == {"a3_rise_eq_0001000"}
    assert paths.listed(PENDING, "tt_025C_1v80") == set()


def record(corner, untimed, vectors=("a3_rise_eq_0001000", "a2_rise_gt_0000000")):
    return {"corner": corner, "vectors": set(vectors), "untimed": set(untimed)}


def test_a_listed_untimed_vector_stands():
    assert pending.check_paths(PENDING, [record("tt_n55C_1v80", {"a3_rise_eq_0001000"}),
                                         record("tt_025C_1v80", set())]) == []


def test_a_listed_vector_that_is_timed_must_go():
    problems = pending.check_paths(PENDING, [record("tt_n55C_1v80", set())])
    assert problems == ["path:tt_n55C_1v80/a3_rise_eq_0001000 is listed but OpenSTA times the vector, so the row "
                        "must go"]


def test_an_untimed_vector_that_is_not_listed_is_reported():
    problems = pending.check_paths(PENDING, [record("tt_n55C_1v80", {"a3_rise_eq_0001000"}),
                                             record("tt_025C_1v80", {"a2_rise_gt_0000000"})])
    assert problems == ["path:tt_025C_1v80/a2_rise_gt_0000000 is not timed by OpenSTA but is not listed"]


def test_a_row_for_an_unknown_vector_or_corner_is_reported():
    text = PENDING.replace("a3_rise_eq_0001000", "a3_rise_eq_1111111")
    assert "names a vector that the paths bench does not hold" in pending.check_paths(
        text, [record("tt_n55C_1v80", set())])[0]
    assert "names a corner that no paths bench record holds" in pending.check_paths(PENDING, [])[0]


# deck and measurement on a two-inverter chain

import numpy

from epsilon_sheet import netlist, vectors
from epsilon_sheet.config import Corner
from epsilon_sheet.raw import Plot

CHAIN = """module chain(a, b, y);
  input a;
  input b;
  output y;
  wire _0_;
  sky130_fd_sc_hd__inv_1 _1_ (
    .A(a),
    .Y(_0_)
  );
  sky130_fd_sc_hd__nand2_1 _2_ (
    .A(_0_),
    .B(b),
    .Y(y)
  );
endmodule
"""
SUBCIRCUITS = (".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\n.ends\n"
               ".subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y\n.ends\n")
KIT_CONVENTIONS = {"slew_lower_threshold_pct_rise": 20.0, "slew_upper_threshold_pct_rise": 80.0,
                   "slew_derate_from_library": 1.0, "input_threshold_pct_rise": 50.0,
                   "input_threshold_pct_fall": 50.0, "output_threshold_pct_rise": 50.0,
                   "output_threshold_pct_fall": 50.0}
CORNER = Corner("tt_025C_1v80", "tt", 1.8, 25.0)
VECTOR = vectors.Vector("a_rise_y_1", "a", "rise", "y", "rise", (("b", 1),), ("_1_/A", "_1_/Y", "_2_/A", "_2_/Y"),
                        vectors.LOWEST)


def chain_deck(tmp_path, chosen=(VECTOR,)):
    (tmp_path / "cells.spice").write_text(SUBCIRCUITS)
    return paths.bench_deck(netlist.read_verilog(CHAIN), list(chosen), CORNER, tmp_path / "header.spice",
                            tmp_path / "cells.spice", KIT_CONVENTIONS,
                            {"transition_s": 50e-12, "load_f": 5e-15})


def test_the_deck_wires_the_cells_by_their_port_order_and_holds_the_side_inputs(tmp_path):
    deck, names = chain_deck(tmp_path)
    text = deck.text
    assert text.startswith("epsilon-sheet timed paths of cmp4 at tt_025C_1v80\n")
    assert "xn_1_ a VGND VNB VPB VPWR n_0_ sky130_fd_sc_hd__inv_1\n" in text
    assert "xn_2_ n_0_ b VGND VNB VPB VPWR y sky130_fd_sc_hd__nand2_1\n" in text
    assert "cy y 0 5e-15\n" in text
    # a rises, b is held high, each as a 50 ps slew from 20% to 80%
    assert "alterparam a_from=0\nalterparam a_to=1.8\nalterparam b_from=1.8\nalterparam b_to=1.8\n" in text
    assert "ramp=8.333333e-11" in text
    assert names == {"_0_": "n_0_", "a": "a", "b": "b", "y": "y"}


def test_a_cell_missing_from_the_netlist_fails(tmp_path):
    (tmp_path / "cells.spice").write_text(SUBCIRCUITS.split(".ends\n")[0] + ".ends\n")
    with pytest.raises(paths.PathError, match="no subcircuit of sky130_fd_sc_hd__nand2_1"):
        paths.bench_deck(netlist.read_verilog(CHAIN), [VECTOR], CORNER, tmp_path / "header.spice",
                         tmp_path / "cells.spice", KIT_CONVENTIONS, {"transition_s": 50e-12, "load_f": 5e-15})


def ramp(time, start, width, rising, vdd=1.8):
    shape = numpy.clip((time - start) / width, 0.0, 1.0)
    return vdd * (shape if rising else 1 - shape)


def chain_plot(output_delay, node_delay=30e-12, settle=True):
    time = numpy.linspace(0, 1e-9, 2001)
    a = ramp(time, 20e-12, 83.333e-12, True)
    node = ramp(time, 20e-12 + node_delay, 60e-12, False)
    y = ramp(time, 20e-12 + output_delay, 60e-12, True) if settle else numpy.full(time.size, 0.0)
    b = numpy.full(time.size, 1.8)
    return Plot("tran", "Transient Analysis", "real", ["time", "v(a)", "v(b)", "v(n_0_)", "v(y)"],
                numpy.column_stack([time, a, b, node, y]))


def sta_path():
    from epsilon_sheet.sta import Path as StaPath, Point
    return StaPath(80e-12, (Point("a", "rise", 0.0, 50e-12, None), Point("_1_/Y", "fall", 31e-12, 40e-12, 2e-15),
                            Point("y", "rise", 80e-12, 45e-12, 5e-15)))


def test_the_delay_and_arrivals_are_taken_from_the_input_crossing():
    design = netlist.read_verilog(CHAIN)
    names = paths.spice_nets(design)
    delay, arrivals = paths.measure_vector(chain_plot(75e-12), VECTOR, design, names, 1.8, KIT_CONVENTIONS,
                                           sta_path(), "a_rise_y_1")
    # both edges cross 50% halfway along their ramps
    assert delay * 1e12 == pytest.approx(75.0 + 30.0 - 41.6665, abs=1e-3)
    assert [arrival["pin"] for arrival in arrivals] == ["a", "_1_/Y", "y"]
    measured = [arrival["ngspice_s"] * 1e12 for arrival in arrivals]
    assert measured == pytest.approx([0.0, 30.0 + 30.0 - 41.6665, 75.0 + 30.0 - 41.6665], abs=1e-3)
    assert [arrival["sta_s"] * 1e12 for arrival in arrivals] == pytest.approx([0.0, 31.0, 80.0], abs=1e-9)
    assert paths.error_pct(80e-12, delay) == pytest.approx(100 * (80 - 63.3335) / 63.3335, rel=1e-4, abs=0)


def test_an_output_that_does_not_toggle_fails():
    design = netlist.read_verilog(CHAIN)
    with pytest.raises(paths.PathError, match="did not settle"):
        paths.measure_vector(chain_plot(75e-12, settle=False), VECTOR, design, paths.spice_nets(design), 1.8,
                             KIT_CONVENTIONS, sta_path(), "a_rise_y_1")


def test_an_output_that_starts_at_the_wrong_level_fails():
    design = netlist.read_verilog(CHAIN)
    wrong = vectors.Vector("a_rise_y_1", "a", "rise", "y", "fall", (("b", 1),), (), vectors.LOWEST)
    with pytest.raises(paths.PathError, match="starts at 0.000 V, not at logic 1"):
        paths.measure_vector(chain_plot(75e-12), wrong, design, paths.spice_nets(design), 1.8, KIT_CONVENTIONS,
                             None, "a_rise_y_1")


def test_a_plot_without_a_net_fails():
    design = netlist.read_verilog(CHAIN)
    plot = chain_plot(75e-12)
    short = Plot(plot.title, plot.plotname, plot.flags, plot.names[:-1], plot.data[:, :-1])
    with pytest.raises(paths.PathError):
        paths.measure_vector(short, VECTOR, design, paths.spice_nets(design), 1.8, KIT_CONVENTIONS, None, "a")


def test_a_pin_that_the_netlist_does_not_hold_fails():
    design = netlist.read_verilog(CHAIN)
    assert paths.pin_net(design, "_2_/A") == "_0_"
    for pin, message in (("_3_/A", "has no instance _3_"), ("_2_/C", "has no pin C"), ("c", "no port of chain")):
        with pytest.raises(paths.PathError, match=message):
            paths.pin_net(design, pin)


def test_an_untimed_vector_must_be_listed_and_a_listed_one_must_exist():
    found = {"a_rise_y_1": None, "a_fall_y_1": sta_path()}
    assert paths.untimed_vectors(found, {"a_rise_y_1"}, "tt_n55C_1v80") == ["a_rise_y_1"]
    with pytest.raises(paths.PathError, match="times no path for a_rise_y_1 at tt_n55C_1v80"):
        paths.untimed_vectors(found, set(), "tt_n55C_1v80")
    with pytest.raises(paths.PathError, match="lists path:tt_n55C_1v80/b_rise_y_1"):
        paths.untimed_vectors(found, {"a_rise_y_1", "b_rise_y_1"}, "tt_n55C_1v80")


def test_an_untimed_vector_must_toggle_a_cell_that_the_liberty_lacks():
    design = netlist.read_verilog(CHAIN)
    paths.boxed_vectors(design, [VECTOR], {VECTOR.name: None}, ["sky130_fd_sc_hd__nand2_1"])
    with pytest.raises(paths.PathError, match="toggles no cell that the Liberty lacks"):
        paths.boxed_vectors(design, [VECTOR], {VECTOR.name: None}, ["sky130_fd_sc_hd__xnor2_2"])


# playback inputs

def playback_build(tmp_path, black_boxes=()):
    build = tmp_path / "build"
    (build / "sdf").mkdir(parents=True)
    (build / "verilog").mkdir()
    delays = paths.sdf_path(build, "tt_025C_1v80")
    delays.write_text("(DELAYFILE (TIMESCALE 1ns))\n")
    paths.models_path(build, "tt_025C_1v80").write_text("`timescale 1ns/1fs\n")
    record = {"sdf": {"sha256": manifest.file_digest(delays)}, "sdf_paths": {"vector": None},
              "black_boxes": list(black_boxes)}
    return build, record


@pytest.mark.parametrize("missing", ["sdf", "verilog"])
def test_playback_without_its_sdf_or_models_fails(tmp_path, missing):
    build, record = playback_build(tmp_path)
    shutil.rmtree(build / missing)
    with pytest.raises(paths.PathError, match="is missing: run ep write"):
        paths.playback(build, "tt_025C_1v80", None, {}, (), record, tmp_path / "work")


def test_playback_of_another_sdf_than_the_timed_one_fails(tmp_path):
    build, record = playback_build(tmp_path)
    paths.sdf_path(build, "tt_025C_1v80").write_text("(DELAYFILE (TIMESCALE 1ps))\n")
    with pytest.raises(paths.PathError, match="is not the SDF that ep write timed"):
        paths.playback(build, "tt_025C_1v80", None, {}, (), record, tmp_path / "work")


def test_playback_without_the_annotated_paths_fails(tmp_path):
    build, record = playback_build(tmp_path)
    del record["sdf_paths"]
    with pytest.raises(paths.PathError, match="lacks 'sdf_paths'"):
        paths.playback(build, "tt_025C_1v80", None, {}, (), record, tmp_path / "work")


def test_playback_at_a_corner_with_black_boxes_fails(tmp_path):
    build, record = playback_build(tmp_path, ["sky130_fd_sc_hd__xnor2_2"])
    with pytest.raises(paths.PathError, match="models lack sky130_fd_sc_hd__xnor2_2"):
        paths.playback(build, "tt_025C_1v80", None, {}, (), record, tmp_path / "work")
