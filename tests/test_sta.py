import json
import math
import shutil
import subprocess
from dataclasses import replace
from pathlib import Path

import pytest

from epsilon_sheet import sta, vectors
from epsilon_sheet.manifest import ROOT

FIXTURES = Path(__file__).parent / "fixtures" / "sta"
REPORT = (FIXTURES / "cmp4_tt_025C_1v80.report").read_text()
BLACK_BOX_REPORT = (FIXTURES / "cmp4_without_xnor2_2.report").read_text()
XNOR = "sky130_fd_sc_hd__xnor2_2"
PORTS = ("a[3]", "a[2]", "a[1]", "a[0]", "b[3]", "b[2]", "b[1]", "b[0]")


def timed_vector(name, port, edge, output, output_edge, held):
    return vectors.Vector(name, port, edge, output, output_edge, held, (), "")


def comparator_vector(name, port, edge, output, output_edge, bits):
    others = [other for other in PORTS if other != port]
    return timed_vector(name, port, edge, output, output_edge, tuple(zip(others, (int(bit) for bit in bits))))


VECTORS = (
    comparator_vector("a2_rise_eq_0000100", "a[2]", "rise", "eq", "rise", "0000100"),
    comparator_vector("a3_fall_gt_0000000", "a[3]", "fall", "gt", "fall", "0000000"),
    comparator_vector("b0_rise_lt_0000000", "b[0]", "rise", "lt", "rise", "0000000"),
)
NAMES = {vector.name: vector for vector in VECTORS}


def picoseconds(seconds):
    return seconds * 1e12


def femtofarads(farads):
    return farads * 1e15


def changed(text, old, new):
    assert old in text, f"{old!r} is not in the text"
    return text.replace(old, new, 1)


# Vector file

def test_vector_lines_match_the_committed_vector_file():
    assert sta.vector_lines(VECTORS) == (FIXTURES / "vectors.txt").read_text()


def test_vector_lines_take_a_vector_without_held_inputs():
    assert sta.vector_lines([timed_vector("in_rise", "in", "rise", "out", "fall", ())]) == "in_rise in rise out fall\n"


@pytest.mark.parametrize("vectors, message", [
    ([], "no vector"),
    ([VECTORS[0], VECTORS[0]], "given twice"),
    ([replace(VECTORS[0], edge="up")], "neither rise nor fall"),
    ([replace(VECTORS[0], output_edge="")], "neither rise nor fall"),
    ([replace(VECTORS[0], name="a2 rise")], "cannot be written"),
    ([replace(VECTORS[0], output="{eq}")], "cannot be written"),
    ([replace(VECTORS[0], held=(("a[3]", 2),))], "not 0 or 1"),
    ([replace(VECTORS[0], held=(("a[3]", True),))], "not 0 or 1"),
    ([replace(VECTORS[0], held=(("a[3]", "1"),))], "not 0 or 1"),
    ([replace(VECTORS[0], held=(("a[3]", 0), ("a[3]", 1)))], "twice"),
    ([replace(VECTORS[0], held=(("a[2]", 0),))], "its own input"),
    ([replace(VECTORS[0], held=(("a[3]",),))], "not a bit and a value"),
])
def test_vector_lines_refuse_a_bad_vector(vectors, message):
    with pytest.raises(sta.StaError, match=message):
        sta.vector_lines(vectors)


# Report of the mapped comparator

def test_report_gives_the_delays_and_points():
    paths = sta.read_report(REPORT, NAMES)
    assert list(paths) == list(NAMES)
    assert picoseconds(paths["a2_rise_eq_0000100"].delay_s) == pytest.approx(411.859, abs=1e-6)
    assert picoseconds(paths["a3_fall_gt_0000000"].delay_s) == pytest.approx(240.004, abs=1e-6)
    assert picoseconds(paths["b0_rise_lt_0000000"].delay_s) == pytest.approx(313.786, abs=1e-6)

    points = paths["a2_rise_eq_0000100"].points
    assert [point.pin for point in points] == [
        "a[2]", "_39_/A", "_39_/Y", "_44_/A", "_44_/Y", "_45_/A", "_45_/Y",
        "_53_/B1", "_53_/Y", "_63_/A", "_63_/Y", "eq",
    ]
    assert [point.edge for point in points[::2]] == ["rise", "rise", "fall", "rise", "fall", "rise"]
    assert femtofarads(points[0].capacitance_f) == pytest.approx(11.726, abs=1e-6)
    assert points[1].capacitance_f is None
    assert points[-1].capacitance_f is None

    # _44_/Y: 69.190 ps at _44_/A plus the nand2_1 delay of 75.300 ps
    nand = points[4]
    assert nand.edge == "fall"
    assert picoseconds(nand.time_s) == pytest.approx(69.190 + 75.300, abs=1e-6)
    assert picoseconds(nand.slew_s) == pytest.approx(65.917, abs=1e-6)
    assert femtofarads(nand.capacitance_f) == pytest.approx(8.107, abs=1e-6)
    assert picoseconds(points[-1].time_s) == picoseconds(paths["a2_rise_eq_0000100"].delay_s)


def test_report_takes_the_vectors_as_a_list():
    assert sta.read_report(REPORT, VECTORS) == sta.read_report(REPORT, NAMES)


def test_report_in_picoseconds_and_femtofarads_is_converted():
    text = changed(changed(REPORT, " time 1ns\n", " time 1ps\n"), " capacitance 1pF\n", " capacitance 1fF\n")
    path = sta.read_report(text, NAMES)["a2_rise_eq_0000100"]
    assert picoseconds(path.delay_s) == pytest.approx(0.411859, abs=1e-9)
    assert femtofarads(path.points[0].capacitance_f) == pytest.approx(0.011726, abs=1e-9)


@pytest.mark.parametrize("old, new, message", [
    ("0.075300    0.144490 v _44_/Y", "0.07S300    0.144490 v _44_/Y", "line 21: vector a2_rise_eq_0000100: line is not understood"),
    ("v _44_/Y (sky130_fd_sc_hd__nand2_1)", "v _44_/Y sky130_fd_sc_hd__nand2_1", "not understood"),
    ("Path Type: max", "Path Type: min", "expected 'Path Type: max'"),
    ("        Cap        Slew       Delay        Time   Description\n",
     "       Slew        Cap       Delay        Time   Description\n", "columns"),
    ("0.411859   data arrival time", "0.411860   data arrival time", "arrival time is not"),
    ("0.000000    0.000000 ^ input external delay\n   0.011726",
     "0.000000    0.001000 ^ input external delay\n   0.011726", "after time zero"),
    ("   0.008107    0.065917", "               0.065917", "alternate"),
    ("v _45_/A (sky130_fd_sc_hd__inv_1)", "v _46_/A (sky130_fd_sc_hd__inv_1)", "another instance"),
    ("^ a[2] (in)", "^ a[2] (sky130_fd_sc_hd__inv_1)", "does not start at the input port"),
    (" distance 1um\n", " distance 1um\n length 1um\n", "not understood"),
    ("(Path is unconstrained)\n\n\nvector a3", "\n\nvector a3", "does not close"),
])
def test_garbled_report_fails(old, new, message):
    with pytest.raises(sta.StaError, match=message):
        sta.read_report(changed(REPORT, old, new), NAMES)


@pytest.mark.parametrize("time, passes", [("0.144492", True), ("0.144493", False), ("0.144487", False)])
def test_times_must_add_up_within_rounding(time, passes):
    text = changed(REPORT, "0.075300    0.144490 v _44_/Y", f"0.075300    {time} v _44_/Y")
    text = changed(text, "0.000000    0.144490 v _45_/A", f"0.000000    {time} v _45_/A")
    if passes:
        assert sta.read_report(text, NAMES)["a2_rise_eq_0000100"].points[4].time_s == pytest.approx(
            float(time) * 1e-9, abs=0)
    else:
        with pytest.raises(sta.StaError, match="is not the time above plus the delay"):
            sta.read_report(text, NAMES)


@pytest.mark.parametrize("text", ["", "\n\n", "   \n"])
def test_empty_report_fails(text):
    with pytest.raises(sta.StaError, match="empty"):
        sta.read_report(text, NAMES)


def test_truncated_report_fails():
    with pytest.raises(sta.StaError, match="truncated"):
        sta.read_report(REPORT.replace("vectors reported 3\n", ""), NAMES)
    cut = REPORT[:REPORT.index("   0.002039    0.027128")]
    with pytest.raises(sta.StaError, match="truncated"):
        sta.read_report(cut, NAMES)


def test_closing_line_with_another_count_fails():
    with pytest.raises(sta.StaError, match="counts 2 vectors"):
        sta.read_report(changed(REPORT, "vectors reported 3", "vectors reported 2"), NAMES)


def test_line_after_the_closing_line_fails():
    with pytest.raises(sta.StaError, match="follows the closing line"):
        sta.read_report(REPORT + "vector a2_rise_eq_0000100\n", NAMES)


def blocks(text):
    head, _, rest = text.partition("vector ")
    body, _, closing = ("vector " + rest).rpartition("vectors reported")
    parts = ["vector " + part for part in body.split("vector ") if part]
    return head, parts, "vectors reported" + closing


def test_repeated_vector_fails():
    head, parts, _ = blocks(REPORT)
    text = head + "".join(parts + parts[:1]) + "vectors reported 4\n"
    with pytest.raises(sta.StaError, match="a2_rise_eq_0000100 is reported twice"):
        sta.read_report(text, NAMES)


def test_missing_vector_fails():
    head, parts, _ = blocks(REPORT)
    text = head + "".join(parts[1:]) + "vectors reported 2\n"
    with pytest.raises(sta.StaError, match="lacks the vectors a2_rise_eq_0000100"):
        sta.read_report(text, NAMES)


def test_vector_not_asked_for_fails():
    names = {name: vector for name, vector in NAMES.items() if name != "b0_rise_lt_0000000"}
    with pytest.raises(sta.StaError, match="b0_rise_lt_0000000 was not asked for"):
        sta.read_report(REPORT, names)


def test_vector_before_the_units_fails():
    text = changed(REPORT, " time 1ns\n", "")
    with pytest.raises(sta.StaError, match="before the time and capacitance units"):
        sta.read_report(text, NAMES)


@pytest.mark.parametrize("old, new", [
    (" time 1ns\n", " time 10ps\n"),
    (" time 1ns\n", " time 1nF\n"),
    (" capacitance 1pF\n", " capacitance 1pH\n"),
    (" capacitance 1pF\n", " capacitance 1kF\n"),
])
def test_unit_that_cannot_be_converted_fails(old, new):
    with pytest.raises(sta.StaError, match="cannot be converted"):
        sta.read_report(changed(REPORT, old, new), NAMES)


def test_repeated_unit_fails():
    with pytest.raises(sta.StaError, match="not understood"):
        sta.read_report(changed(REPORT, " time 1ns\n", " time 1ns\n time 1ps\n"), NAMES)


def test_output_edge_other_than_the_vector_fails():
    text = changed(REPORT, "^ eq (out)", "v eq (out)")
    with pytest.raises(sta.StaError, match="output edge is not the vector's rise"):
        sta.read_report(text, NAMES)
    names = dict(NAMES, a2_rise_eq_0000100=replace(NAMES["a2_rise_eq_0000100"], output_edge="fall"))
    with pytest.raises(sta.StaError, match="output edge is not the vector's fall"):
        sta.read_report(REPORT, names)


def test_input_edge_other_than_the_vector_fails():
    names = dict(NAMES, a3_fall_gt_0000000=replace(NAMES["a3_fall_gt_0000000"], edge="rise"))
    with pytest.raises(sta.StaError, match="input edge is not the vector's rise"):
        sta.read_report(REPORT, names)


@pytest.mark.parametrize("field, value, message", [
    ("input", "a[1]", "startpoint is not the vector's input"),
    ("output", "gt", "endpoint is not the vector's output"),
])
def test_start_or_end_other_than_the_vector_fails(field, value, message):
    names = dict(NAMES, a2_rise_eq_0000100=replace(NAMES["a2_rise_eq_0000100"], **{field: value}))
    with pytest.raises(sta.StaError, match=message):
        sta.read_report(REPORT, names)


@pytest.mark.parametrize("line", [
    "Warning 345: cmp4.sdc line 2, time scale 1e-12 does not match library scale 1e-09.",
    "Warning: cmp4.v line 3, module cmp4 not found.",
    "Error: paths.tcl, 64 no port ne in cmp4",
])
def test_warning_or_error_line_fails(line):
    with pytest.raises(sta.StaError, match=line[:12]):
        sta.read_report(line + "\n" + REPORT, NAMES)
    with pytest.raises(sta.StaError, match=line[:12]):
        sta.read_report(changed(REPORT, "vectors reported 3", line + "\nvectors reported 3"), NAMES)


def test_names_listed_under_another_name_fail():
    with pytest.raises(sta.StaError, match="listed under the name"):
        sta.read_report(REPORT, dict(NAMES, a2_rise_eq_0000100=VECTORS[1]))
    with pytest.raises(sta.StaError, match="without its ports and edges"):
        sta.read_report(REPORT, list(NAMES))
    with pytest.raises(sta.StaError, match="no vector"):
        sta.read_report(REPORT, {})


# Black box

def test_black_box_of_a_named_cell_gives_no_path():
    paths = sta.read_report(BLACK_BOX_REPORT, NAMES, black_boxes=(XNOR,))
    assert paths["a2_rise_eq_0000100"] is None
    assert picoseconds(paths["a3_fall_gt_0000000"].delay_s) == pytest.approx(240.004, abs=1e-6)
    assert picoseconds(paths["b0_rise_lt_0000000"].delay_s) == pytest.approx(314.636, abs=1e-6)


@pytest.mark.parametrize("black_boxes", [(), ("sky130_fd_sc_hd__nand2_1",)])
def test_black_box_of_a_cell_not_named_fails(black_boxes):
    with pytest.raises(sta.StaError, match="Warning 198"):
        sta.read_report(BLACK_BOX_REPORT, NAMES, black_boxes=black_boxes)


def test_black_boxes_given_as_one_string_fail():
    with pytest.raises(sta.StaError, match="one string"):
        sta.read_report(BLACK_BOX_REPORT, NAMES, black_boxes=XNOR)


def test_no_paths_found_without_a_black_box_fails():
    head, parts, closing = blocks(REPORT)
    text = head + "vector a2_rise_eq_0000100\nNo paths found.\n" + "".join(parts[1:]) + closing
    with pytest.raises(sta.StaError, match="finds no path"):
        sta.read_report(text, NAMES, black_boxes=(XNOR,))


def test_no_paths_found_with_more_text_fails():
    text = changed(BLACK_BOX_REPORT, "No paths found.\n", "No paths found.\nPath Type: max\n")
    with pytest.raises(sta.StaError):
        sta.read_report(text, NAMES, black_boxes=(XNOR,))


# Record

def test_record_round_trips_through_json():
    paths = sta.read_report(BLACK_BOX_REPORT, NAMES, black_boxes=(XNOR,))
    data = json.loads(json.dumps(sta.record(paths)))
    assert data["a2_rise_eq_0000100"] is None
    assert data["a3_fall_gt_0000000"]["points"][1]["capacitance_f"] is None
    assert sta.read_record(data) == paths


def recorded():
    return json.loads(json.dumps(sta.record(sta.read_report(REPORT, NAMES))))


@pytest.mark.parametrize("edit, message", [
    (lambda data: data["a2_rise_eq_0000100"].pop("delay_s"), "missing keys \\['delay_s'\\]"),
    (lambda data: data["a2_rise_eq_0000100"]["points"][3].pop("slew_s"), "missing keys \\['slew_s'\\]"),
    (lambda data: data["a2_rise_eq_0000100"].update(delay_ps=1.0), "unknown keys \\['delay_ps'\\]"),
    (lambda data: data["a2_rise_eq_0000100"].update(delay_s=math.nan), "not a finite number"),
    (lambda data: data["a2_rise_eq_0000100"]["points"][2].update(time_s=math.inf), "not a finite number"),
    (lambda data: data["a2_rise_eq_0000100"]["points"][0].update(capacitance_f=-math.inf), "not a finite number"),
    (lambda data: data["a2_rise_eq_0000100"]["points"][0].update(slew_s="5e-11"), "not a finite number"),
    (lambda data: data["a2_rise_eq_0000100"]["points"][0].update(edge="up"), "neither rise nor fall"),
    (lambda data: data["a2_rise_eq_0000100"].update(points=[]), "not a list of points"),
    (lambda data: data.update(b0_rise_lt_0000000=[]), "not a table"),
])
def test_read_record_fails_on_a_bad_entry(edit, message):
    data = recorded()
    edit(data)
    with pytest.raises(sta.StaError, match=message):
        sta.read_record(data)


def test_empty_record_fails():
    with pytest.raises(sta.StaError):
        sta.read_record({})
    with pytest.raises(sta.StaError):
        sta.record({})


def test_record_refuses_a_non_finite_delay():
    with pytest.raises(sta.StaError, match="not a finite number"):
        sta.record({"vector": sta.Path(math.nan, ())})


# End to end on a handwritten library

# index_1 is the input slew in ns (0.01, 0.09) and index_2 the load in pF (0.001, 0.009)
HANDMADE = """library (handmade) {
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1, pf);
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    nom_process : 1;
    nom_voltage : 1.8;
    nom_temperature : 25;
    lu_table_template (square) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.09");
        index_2 ("0.001, 0.009");
    }
    cell (inverter) {
        area : 1;
        pin (A) {
            direction : input;
            capacitance : 0.002;
        }
        pin (Y) {
            direction : output;
            function : "!A";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                cell_rise (square) {
                    values ("0.024, 0.068", "0.040, 0.092");
                }
                rise_transition (square) {
                    values ("0.014, 0.058", "0.030, 0.080");
                }
                cell_fall (square) {
                    values ("0.020, 0.060", "0.036, 0.084");
                }
                fall_transition (square) {
                    values ("0.012, 0.052", "0.026, 0.074");
                }
            }
        }
    }
    cell (nand2) {
        area : 2;
        pin (A) {
            direction : input;
            capacitance : 0.003;
        }
        pin (B) {
            direction : input;
            capacitance : 0.0025;
        }
        pin (Y) {
            direction : output;
            function : "!(A&B)";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                cell_rise (square) {
                    values ("0.030, 0.070", "0.050, 0.110");
                }
                rise_transition (square) {
                    values ("0.016, 0.080", "0.040, 0.128");
                }
                cell_fall (square) {
                    values ("0.022, 0.046", "0.034, 0.066");
                }
                fall_transition (square) {
                    values ("0.011, 0.041", "0.021, 0.057");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                cell_rise (square) {
                    values ("0.032, 0.076", "0.054, 0.118");
                }
                rise_transition (square) {
                    values ("0.018, 0.084", "0.044, 0.132");
                }
                cell_fall (square) {
                    values ("0.026, 0.050", "0.038, 0.072");
                }
                fall_transition (square) {
                    values ("0.013, 0.043", "0.023, 0.061");
                }
            }
        }
    }
}
"""

PAIR = """module pair (in, side, out);
  input in;
  input side;
  output out;
  wire middle;
  inverter first (.A(in), .Y(middle));
  nand2 second (.A(middle), .B(side), .Y(out));
endmodule
"""

IN_RISE = timed_vector("in_rise_out_rise", "in", "rise", "out", "rise", (("side", 1),))


@pytest.fixture
def handmade(tmp_path):
    liberty = tmp_path / "handmade.lib"
    liberty.write_text(HANDMADE)
    netlist = tmp_path / "pair.v"
    netlist.write_text(PAIR)
    return liberty, netlist


def run(liberty, netlist, folder, vectors=(IN_RISE,), black_boxes=()):
    return sta.run_sta(liberty, netlist, "pair", ROOT / "sta" / "cmp4.sdc", vectors, folder, black_boxes)


def test_sta_is_on_the_path():
    assert shutil.which("sta"), "OpenSTA (sta) is not on PATH"


def test_sta_times_the_pair_as_the_tables_give_it(handmade, tmp_path):
    folder = tmp_path / "run"
    path = run(*handmade, folder)["in_rise_out_rise"]
    assert (folder / "vectors.txt").read_text() == "in_rise_out_rise in rise out rise side 1\n"
    assert (folder / "sta.log").read_text().rstrip().endswith("vectors reported 1")

    first_y, second_y = path.points[2], path.points[4]
    # inverter A rise to Y fall, slew 50 ps halfway along index_1, load nand2 A 3 fF a quarter along index_2
    #   cell_fall       (20 + 0.25 * 40) / 2 + (36 + 0.25 * 48) / 2 = 39 ps
    #   fall_transition (12 + 0.25 * 40) / 2 + (26 + 0.25 * 48) / 2 = 30 ps
    assert first_y.edge == "fall"
    assert femtofarads(first_y.capacitance_f) == pytest.approx(3.0, abs=1e-6)
    assert picoseconds(first_y.time_s) == pytest.approx(39.0, abs=1e-6)
    assert picoseconds(first_y.slew_s) == pytest.approx(30.0, abs=1e-6)
    # nand2 A fall to Y rise, slew 30 ps a quarter along index_1, load 5 fF halfway along index_2
    #   cell_rise       0.75 * (30 + 0.5 * 40) + 0.25 * (50 + 0.5 * 60) = 57.5 ps
    #   rise_transition 0.75 * (16 + 0.5 * 64) + 0.25 * (40 + 0.5 * 88) = 57 ps
    # The held B arc would give 69.5 ps of slew, so 57 ps also shows that B's slew is kept off Y.
    assert second_y.edge == "rise"
    assert femtofarads(second_y.capacitance_f) == pytest.approx(5.0, abs=1e-6)
    assert picoseconds(second_y.time_s - first_y.time_s) == pytest.approx(57.5, abs=1e-6)
    assert picoseconds(second_y.slew_s) == pytest.approx(57.0, abs=1e-6)
    assert picoseconds(path.delay_s) == pytest.approx(39.0 + 57.5, abs=1e-6)
    assert [point.pin for point in path.points] == ["in", "first/A", "first/Y", "second/A", "second/Y", "out"]


def test_sta_with_a_falling_input_uses_the_other_tables(handmade, tmp_path):
    vector = timed_vector("in_fall_out_fall", "in", "fall", "out", "fall", (("side", 1),))
    path = run(*handmade, tmp_path / "run", vectors=(vector,))["in_fall_out_fall"]
    # inverter cell_rise (24 + 0.25 * 44) / 2 + (40 + 0.25 * 52) / 2 = 44 ps
    # rise_transition    (14 + 0.25 * 44) / 2 + (30 + 0.25 * 50) / 2 = 33.75 ps
    # nand2 cell_fall at 33.75 ps, a 0.296875 share along index_1, and 5 fF halfway
    #   (1 - 0.296875) * (22 + 0.5 * 24) + 0.296875 * (34 + 0.5 * 32) = 38.75 ps
    assert picoseconds(path.points[2].slew_s) == pytest.approx(33.75, abs=1e-6)
    assert picoseconds(path.delay_s) == pytest.approx(44.0 + 38.75, abs=1e-6)


def test_every_session_gets_the_same_environment_and_arguments(handmade, tmp_path, monkeypatch):
    sessions = []
    real = subprocess.run

    def recorded(command, **options):
        sessions.append((list(command), dict(options["env"]), sorted(path.name for path in options["cwd"].iterdir())))
        return real(command, **options)

    monkeypatch.setattr(sta.subprocess, "run", recorded)
    monkeypatch.setenv("SDF", "/nowhere/left.sdf")
    run(*handmade, tmp_path / "short")
    monkeypatch.setenv("CALLER_NOISE", "x" * 4096)
    run(*handmade, tmp_path / ("a much longer run folder name" * 3))
    first, second = sessions
    assert first == second
    command, environment, files = first
    assert command == ["sta", "-no_splash", "-exit", "paths.tcl"]
    assert sorted(environment) == ["LIBERTY", "NETLIST", "PATH", "SDC", "TOP", "VECTORS"]
    assert environment["LIBERTY"] == "library.lib" and environment["TOP"] == "pair"
    assert files == ["constraints.sdc", "library.lib", "netlist.v", "paths.tcl", "vectors.txt"]


def test_an_sdf_in_the_callers_environment_stays_out_of_a_run_on_the_liberty(handmade, tmp_path, monkeypatch):
    stray = tmp_path / "stray.sdf"
    stray.write_text("(DELAYFILE (TIMESCALE 1ns))\n")
    monkeypatch.setenv("SDF", str(stray))
    sessions = []

    def stub(command, **options):
        sessions.append((dict(options["env"]), sorted(path.name for path in options["cwd"].iterdir())))
        return subprocess.CompletedProcess(command, 1, stdout="stub\n")

    monkeypatch.setattr(sta.subprocess, "run", stub)
    with pytest.raises(sta.StaError, match="exited with 1"):
        run(*handmade, tmp_path / "run")
    (environment, files), = sessions
    assert "SDF" not in environment
    assert not any(str(stray) in value or "delays.sdf" in value for value in environment.values())
    assert "delays.sdf" not in files


def test_run_folder_is_used_once(handmade, tmp_path):
    folder = tmp_path / "run"
    run(*handmade, folder)
    with pytest.raises(sta.StaError, match="not empty"):
        run(*handmade, folder)


def test_missing_input_file_fails(handmade, tmp_path):
    liberty, netlist = handmade
    with pytest.raises(sta.StaError, match="NETLIST file"):
        run(liberty, tmp_path / "absent.v", tmp_path / "run")


@pytest.mark.parametrize("vector, message", [
    (replace(IN_RISE, held=()), "not the inputs"),
    (replace(IN_RISE, output="side"), "is not an output"),
    (replace(IN_RISE, input="enable"), "not the inputs"),
    (replace(IN_RISE, output="middle"), "no port middle"),
])
def test_bad_vector_stops_the_script(handmade, tmp_path, vector, message):
    with pytest.raises(sta.StaError, match="exited with 1") as caught:
        run(*handmade, tmp_path / "run", vectors=(vector,))
    assert message in str(caught.value)
    assert message in (tmp_path / "run" / "sta.log").read_text()


def test_unsensitised_vector_fails(handmade, tmp_path):
    vector = replace(IN_RISE, held=(("side", 0),))
    with pytest.raises(sta.StaError, match="finds no path"):
        run(*handmade, tmp_path / "run", vectors=(vector,))


def test_library_in_other_units_than_the_sdc_fails(handmade, tmp_path):
    liberty, netlist = handmade
    liberty.write_text(changed(HANDMADE, 'time_unit : "1ns";', 'time_unit : "1ps";'))
    with pytest.raises(sta.StaError, match="Warning 345"):
        run(liberty, netlist, tmp_path / "run")


def test_missing_cell_is_a_black_box_only_when_named(handmade, tmp_path):
    liberty, netlist = handmade
    netlist.write_text(changed(PAIR, "nand2 second", "nand3 second"))
    with pytest.raises(sta.StaError, match="module nand3 not found"):
        run(liberty, netlist, tmp_path / "refused")
    assert run(liberty, netlist, tmp_path / "accepted", black_boxes=("nand3",)) == {"in_rise_out_rise": None}


def test_sta_missing_from_the_path_fails(handmade, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(sta.StaError, match="cannot run sta"):
        run(*handmade, tmp_path / "run")
