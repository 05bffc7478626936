import json
import re
import shutil
from pathlib import Path

import pytest

from epsilon_sheet import manifest, paths, pending, sdf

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
    assert text.startswith("epsilon-sheet timed paths of chain at tt_025C_1v80\n")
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


# ngspice node names

def design_of(inputs, outputs=("y",)):
    gate = netlist.Instance("_1_", "sky130_fd_sc_hd__nand2_1", (("A", inputs[0]), ("B", inputs[1]), ("Y", outputs[0])))
    return netlist.Netlist("clash", tuple(inputs), tuple(outputs), (gate,))


@pytest.mark.parametrize("inputs, clash", [(("a[3]", "a_3"), "a_3"), (("a", "VPWR"), "vpwr"), (("a", "vgnd"), "vgnd"),
                                           (("a", "Vnb"), "vnb")])
def test_nets_that_share_an_ngspice_node_fail(inputs, clash):
    assert paths.spice_nets(design_of(("a", "b")))["b"] == "b"
    with pytest.raises(paths.PathError, match=re.escape(f"nets share the ngspice names ['{clash}']")):
        paths.spice_nets(design_of(inputs))


# the timed set of ep write

FIXTURES = Path(__file__).parent / "fixtures" / "paths"


@pytest.fixture(scope="module")
def comparator():
    design = netlist.read_verilog((FIXTURES / "cmp4.v").read_text())
    functions = netlist.read_functions(FIXTURES / "char", paths.used_cells(design))
    return design, functions, vectors.find_vectors(design, functions)


def timed_build(tmp_path, comparator):
    build = tmp_path / "build"
    target = paths.netlist_path(build)
    target.parent.mkdir(parents=True)
    shutil.copy(FIXTURES / "cmp4.v", target)
    digest = manifest.file_digest(target)
    paths.vectors_path(build).write_text(json.dumps(vectors.write_vectors(comparator[2], digest)))
    liberty = build / "lib" / f"{CORNER.name}.lib"
    liberty.parent.mkdir()
    liberty.write_text("library (tt) {}\n")
    record = {"netlist_sha256": digest, "liberty": {"sha256": manifest.file_digest(liberty)},
              "paths": {vector.name: None for vector in comparator[2].vectors}}
    paths.sta_path(build, CORNER.name).write_text(json.dumps(record))
    return build, target, liberty


def test_the_timed_set_of_the_files_it_timed_is_read(tmp_path, comparator):
    build, _, _ = timed_build(tmp_path, comparator)
    design, finding, found, _ = paths.timed_set(build, CORNER.name)
    assert design == comparator[0] and finding == comparator[2]
    assert set(found) == {vector.name for vector in finding.vectors}


def test_an_opensta_record_of_another_netlist_fails(tmp_path, comparator):
    build, target, _ = timed_build(tmp_path, comparator)
    target.write_text(target.read_text().replace("/* Generated by Yosys", "/* Mapped by Yosys"))
    with pytest.raises(paths.PathError, match="timed another netlist than .*cmp4.v: run ep write"):
        paths.timed_set(build, CORNER.name)


def test_an_opensta_record_of_another_liberty_fails(tmp_path, comparator):
    build, _, liberty = timed_build(tmp_path, comparator)
    liberty.write_text("library (tt) { }\n")
    with pytest.raises(paths.PathError, match=f"timed another Liberty than .*{CORNER.name}.lib: run ep write"):
        paths.timed_set(build, CORNER.name)
    liberty.unlink()
    with pytest.raises(paths.PathError, match="timed another Liberty"):
        paths.timed_set(build, CORNER.name)


# the per-vector COND filter of the playback

XNOR_DELAYS = (Path(__file__).parent / "cases" / "sdf" / "xnor2_2_cond.sdf").read_text()


def filtered_arcs(comparator, name):
    """The kept conditions and IOPATH values of _43_ after the filter, with the vector's input left unknown."""
    design, functions, finding = comparator
    vector = next(vector for vector in finding.vectors if vector.name == name)
    levels = netlist.evaluate_unknown(design, functions, {**dict(vector.held), vector.input: None})
    tree, kept = sdf.vector_file(sdf.parse(XNOR_DELAYS), design, levels, name)
    values = {}
    for cell in sdf.entries(tree, "CELL"):
        for delay in sdf.entries(cell, "DELAY"):
            for group in delay[1:]:
                for item in group[1:]:
                    values[(item[1], item[2])] = (item[3][0], item[4][0])
    return {(entry[1], entry[2]): entry[3] for entry in kept if entry[0] == "_43_"}, values


def test_a_vector_that_toggles_the_side_input_keeps_both_side_states_open(comparator):
    # b3 toggles the B pin of _43_, so A to Y stays open under B and !B, and a[3] held low keeps only !A
    kept, values = filtered_arcs(comparator, "b3_rise_eq_0000000")
    assert kept == {("A", "Y"): ["B", "!B"], ("B", "Y"): ["!A"]}
    assert values[("A", "Y")] == ("0.090836:0.090836:0.090836", "0.081160:0.081160:0.081160")
    assert values[("B", "Y")] == ("0.076620:0.076620:0.076620", "0.034543:0.034543:0.034543")


def test_a_vector_that_holds_the_side_input_keeps_only_the_held_state(comparator):
    # b[3] is held high, so A to Y keeps COND B alone, and B to Y stays open while a3 toggles
    kept, values = filtered_arcs(comparator, "a3_rise_eq_0001000")
    assert kept == {("A", "Y"): ["B"], ("B", "Y"): ["A", "!A"]}
    assert values[("A", "Y")] == ("0.068394:0.068394:0.068394", "0.081160:0.081160:0.081160")
    assert values[("B", "Y")] == ("0.076620:0.076620:0.076620", "0.076941:0.076941:0.076941")


# chains and their constraints

def test_the_chains_are_timed_at_50_and_300_ps_with_heavy_loads_on_y0_and_y3():
    found = {case.name: paths.read_constraints(case.sdc.read_text(), CONVENTIONS) for case in paths.CHAINS.cases}
    assert {name: round(value["transition_s"] * 1e12, 9) for name, value in found.items()} == {
        "chains_50ps": 50.0, "chains_300ps": 300.0}
    for value in found.values():
        assert round(value["load_f"] * 1e15, 9) == 5.0
        assert {port: round(load * 1e15, 9) for port, load in value["port_loads_f"].items()} == {"y0": 300.0,
                                                                                               "y3": 300.0}


@pytest.mark.parametrize("text, message", [
    (SDC + "set_load 0.3 [get_ports y]\nset_load 0.2 [get_ports y]\n", "sets the load of y a second time"),
    (SDC + "set_load -0.3 [get_ports y]\n", "the load of y must be positive"),
    (SDC + "set_load heavy [get_ports y]\n", "'heavy' is not a number"),
    (SDC + "set_load 0.3 [get_ports y z]\n", "is not read by the path bench"),
])
def test_port_loads_the_bench_cannot_follow_fail(text, message):
    with pytest.raises(paths.PathError, match=re.escape(message)):
        paths.read_constraints(text, CONVENTIONS)


def test_a_port_load_replaces_the_default_on_that_output_only():
    design = netlist.Netlist("pair", ("a",), ("y", "z"), ())
    constraints = paths.read_constraints(SDC + "set_load 0.3 [get_ports {z}]\n", CONVENTIONS)
    loads = paths.output_loads(design, constraints)
    assert {bit: round(load * 1e15, 9) for bit, load in loads.items()} == {"y": 5.0, "z": 300.0}
    with pytest.raises(paths.PathError, match="sets the load of w, which pair has no output of"):
        paths.output_loads(design, dict(constraints, port_loads_f={"w": 1e-13}))


def instance(name, cell, **pins):
    return netlist.Instance(name, f"sky130_fd_sc_hd__{cell}", tuple(pins.items()))


PARTED = netlist.Netlist("parted", ("x0", "x1", "s"), ("y0", "y1"), (
    instance("a1", "inv_1", A="x0", Y="n1"), instance("b1", "nand2_1", A="x1", B="s", Y="m1"),
    instance("a2", "nand2_1", A="n1", B="s", Y="y0"), instance("b2", "inv_1", A="m1", Y="y1"),
    instance("a3", "inv_1", A="n1", Y="open")))


def test_parts_share_only_inputs_and_each_keeps_its_outputs():
    found = paths.parts(PARTED)
    assert [[member.name for member in part.instances] for part in found] == [["a1", "a2", "a3"], ["b1", "b2"]]
    assert [part.outputs for part in found] == [("y0",), ("y1",)]
    assert all(part.inputs == PARTED.inputs for part in found)
    joined = netlist.Netlist("joined", PARTED.inputs, PARTED.outputs,
                             PARTED.instances + (instance("c1", "nand2_1", A="n1", B="m1", Y="open2"),))
    assert [len(part.instances) for part in paths.parts(joined)] == [6]


def test_an_output_that_no_instance_drives_fails():
    design = netlist.Netlist("parted", PARTED.inputs, PARTED.outputs + ("y2",), PARTED.instances)
    with pytest.raises(paths.PathError, match=re.escape("reaches the outputs ['y2']")):
        paths.parts(design)


def hand_model():
    """g and p of inv_1 and nand2_1, with pin capacitances of 2 fF and 3 fF."""
    entries = {"inv_1/A-Y/none/rise": {"g": 1.0, "p": 0.5}, "inv_1/A-Y/none/fall": {"g": 1.1, "p": 0.6},
               "nand2_1/A-Y/B/rise": {"g": 1.4, "p": 1.0}, "nand2_1/A-Y/B/fall": {"g": 1.5, "p": 1.2},
               "nand2_1/B-Y/A/fall": {"g": 1.3, "p": 0.9}}
    cells = {"sky130_fd_sc_hd__inv_1": {"c_in_f": {"A": 2e-15}, "entries": {}},
             "sky130_fd_sc_hd__nand2_1": {"c_in_f": {"A": 3e-15, "B": 3e-15}, "entries": {}}}
    for key, entry in entries.items():
        cells[f"sky130_fd_sc_hd__{key.split('/')[0]}"]["entries"][key] = entry
    return {"tau": {"value": 10e-12}, "cells": cells}


def hand_functions():
    return {"sky130_fd_sc_hd__inv_1": netlist.CellFunction("sky130_fd_sc_hd__inv_1", ("A",), "Y",
                                                           {(0,): 1, (1,): 0}, False),
            "sky130_fd_sc_hd__nand2_1": netlist.CellFunction(
                "sky130_fd_sc_hd__nand2_1", ("A", "B"), "Y", {(0, 0): 1, (0, 1): 1, (1, 0): 1, (1, 1): 0}, False)}


def test_the_hand_sum_takes_each_stage_at_its_side_state_and_load():
    from epsilon_sheet.sta import Path as StaPath, Point
    vector = vectors.Vector("x0_rise_y0_01", "x0", "rise", "y0", "rise", (("x1", 0), ("s", 1)), (), vectors.LOWEST)
    path = StaPath(90e-12, (Point("x0", "rise", 0.0, 50e-12, None), Point("a1/A", "rise", 0.0, 50e-12, None),
                            Point("a1/Y", "fall", 30e-12, 40e-12, 5e-15), Point("a2/A", "fall", 30e-12, 40e-12, None),
                            Point("a2/Y", "rise", 90e-12, 45e-12, 5e-15), Point("y0", "rise", 90e-12, 45e-12, None)))
    hand = paths.hand_path(PARTED, hand_functions(), vector, path, hand_model(), {"y0": 5e-15, "y1": 5e-15})
    # a1 drives a2 A (3 fF) and a3 (2 fF), h = 5/2; a2 drives the 5 fF port, h = 5/3
    assert [stage["entry"] for stage in hand["stages"]] == ["inv_1/A-Y/none/fall", "nand2_1/A-Y/B/rise"]
    assert [round(stage["h"], 12) for stage in hand["stages"]] == [2.5, round(5 / 3, 12)]
    expected = 10 * (1.1 * 2.5 + 0.6) + 10 * (1.4 * 5 / 3 + 1.0)
    assert hand["delay_s"] * 1e12 == pytest.approx(expected, rel=1e-12, abs=0)


def test_a_stage_without_its_model_entry_fails_and_one_outside_the_model_gives_no_sum():
    from epsilon_sheet.sta import Path as StaPath, Point
    vector = vectors.Vector("x0_rise_y0_00", "x0", "rise", "y0", "rise", (("x1", 0), ("s", 0)), (), vectors.LOWEST)
    path = StaPath(90e-12, (Point("x0", "rise", 0.0, 50e-12, None), Point("a1/A", "rise", 0.0, 50e-12, None),
                            Point("a1/Y", "fall", 30e-12, 40e-12, 5e-15), Point("y0", "fall", 30e-12, 40e-12, None)))
    model = hand_model()
    del model["cells"]["sky130_fd_sc_hd__inv_1"]["entries"]["inv_1/A-Y/none/fall"]
    with pytest.raises(paths.PathError, match="model/ holds no entry inv_1/A-Y/none/fall for stage a1"):
        paths.hand_path(PARTED, hand_functions(), vector, path, model, {})
    del model["cells"]["sky130_fd_sc_hd__inv_1"]
    assert paths.hand_path(PARTED, hand_functions(), vector, path, model, {}) is None


def test_a_pin_on_no_timed_path_is_named_unless_its_cell_is_a_black_box():
    from epsilon_sheet.sta import Path as StaPath, Point
    through_a = StaPath(1e-10, (Point("a2/A", "fall", 0.0, 1e-11, None), Point("a2/Y", "rise", 1e-10, 1e-11, None)))
    through_b = StaPath(1e-10, (Point("b1/B", "fall", 0.0, 1e-11, None), Point("b1/Y", "rise", 1e-10, 1e-11, None)))
    cells = ["sky130_fd_sc_hd__nand2_1"]
    functions = hand_functions()
    assert paths.uncovered_pins(PARTED, functions, [through_a], cells, []) == ["sky130_fd_sc_hd__nand2_1 B"]
    assert paths.uncovered_pins(PARTED, functions, [through_b], cells, []) == ["sky130_fd_sc_hd__nand2_1 A"]
    assert paths.uncovered_pins(PARTED, functions, [through_a, through_b], cells, []) == []
    assert paths.uncovered_pins(PARTED, functions, [], cells, cells) == []
    assert paths.uncovered_pins(PARTED, functions, [], ["sky130_fd_sc_hd__xnor2_2"], []) == [
        "sky130_fd_sc_hd__xnor2_2 (no instance)"]


def test_a_path_that_does_not_leave_a_stage_by_its_output_fails():
    from epsilon_sheet.sta import Path as StaPath, Point
    vector = vectors.Vector("x0_rise_y0_01", "x0", "rise", "y0", "rise", (("x1", 0), ("s", 1)), (), vectors.LOWEST)
    start = (Point("x0", "rise", 0.0, 50e-12, None), Point("a1/A", "rise", 0.0, 50e-12, None))
    for tail, following in (((), "nothing"), ((Point("a2/A", "fall", 30e-12, 40e-12, None),), "a2/A")):
        with pytest.raises(paths.PathError, match=f"leaves a1/A by {following}"):
            paths.hand_path(PARTED, hand_functions(), vector, StaPath(90e-12, start + tail), hand_model(), {})
