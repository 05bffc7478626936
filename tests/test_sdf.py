import shutil

import pytest

from epsilon_sheet import netlist, sdf, sta, vectors
from epsilon_sheet.manifest import ROOT
from test_sta import HANDMADE, PAIR

# the cells in ns, an inverter and an xnor whose side state sets the sense
MODELS = """`timescale 1ns/1fs
module inverter (A, Y);
    input A;
    output Y;
    assign Y = !A;
    specify
        (A -=> Y) = (0.030000, 0.020000);
    endspecify
endmodule
module exclusive (A, B, Y);
    input A;
    input B;
    output Y;
    assign Y = (!A & !B) | (A & B);
    specify
        if (!B) (A -=> Y) = (0.050000, 0.040000);
        if (B) (A +=> Y) = (0.060000, 0.045000);
        if (!A) (B -=> Y) = (0.051000, 0.041000);
        if (A) (B +=> Y) = (0.061000, 0.046000);
    endspecify
endmodule
"""

CHAIN = """module chain (in, side, out);
  input in;
  input side;
  output out;
  wire middle;
  inverter first (.A(in), .Y(middle));
  exclusive second (.A(middle), .B(side), .Y(out));
endmodule
"""

FUNCTIONS = {
    "inverter": netlist.CellFunction("inverter", ("A",), "Y", {(0,): 1, (1,): 0}, False),
    "exclusive": netlist.CellFunction("exclusive", ("A", "B"), "Y",
                                      {(0, 0): 1, (0, 1): 0, (1, 0): 0, (1, 1): 1}, True),
}


def delay_file(first="(IOPATH A Y (0.047:0.047:0.047) (0.031:0.031:0.031))", timescale="1ns",
               interconnect="0.000:0.000:0.000", second=None, top=True):
    if second is None:
        second = """(COND B (IOPATH A Y (0.070:0.070:0.070) (0.065:0.065:0.065)))
    (COND !B (IOPATH A Y (0.090:0.090:0.090) (0.042:0.042:0.042)))
    (COND A (IOPATH B Y (0.066:0.066:0.066) (0.077:0.077:0.077)))
    (COND !A (IOPATH B Y (0.076:0.076:0.076) (0.034:0.034:0.034)))"""
    ports = f"""
 (CELL
  (CELLTYPE "chain")
  (INSTANCE)
  (DELAY
   (ABSOLUTE
    (INTERCONNECT in first/A ({interconnect}))
    (INTERCONNECT second/Y out ({interconnect})))))""" if top else ""
    return f"""(DELAYFILE
 (SDFVERSION "3.0")
 (DESIGN "chain")
 (DIVIDER /)
 (TIMESCALE {timescale}){ports}
 (CELL
  (CELLTYPE "inverter")
  (INSTANCE first)
  (DELAY
   (ABSOLUTE
    {first})))
 (CELL
  (CELLTYPE "exclusive")
  (INSTANCE second)
  (DELAY
   (ABSOLUTE
    {second})))
)
"""


@pytest.fixture(scope="module")
def design():
    return netlist.read_verilog(CHAIN)


def levels(design, values):
    return netlist.evaluate_unknown(design, FUNCTIONS, values)


def kept_values(tree):
    """Each instance's IOPATH values as min:typ:max strings, after the per-vector filter."""
    found = {}
    for cell in sdf.entries(tree, "CELL"):
        instance = sdf.one(cell, "INSTANCE", "cell")
        for delay in sdf.entries(cell, "DELAY"):
            for group in delay[1:]:
                for item in group[1:]:
                    assert item[0] == "IOPATH"
                    found[(instance[1], item[1], item[2])] = (item[3][0], item[4][0])
    return found


# reading and writing

def test_the_file_round_trips_through_render(design):
    tree = sdf.parse(delay_file())
    assert sdf.parse(sdf.render(tree)) == tree


def test_render_keeps_an_atom_that_follows_a_list():
    tree = ["CELL", "first", ["X", "1"], "tail", ["DELAY", ["ABSOLUTE", ["IOPATH", "A", "Y", ["1"], ["2"]]]]]
    assert sdf.parse(f"(DELAYFILE {sdf.render(tree)})")[1] == tree


@pytest.mark.parametrize("text, message", [
    (delay_file()[:-3], "ends inside an open parenthesis"),
    (delay_file() + ")", "has no opening one"),
    ('(DELAYFILE (DESIGN "chain))', "unterminated string"),
    ("(CELL)", "not one DELAYFILE"),
    ("", "not one DELAYFILE"),
])
def test_a_garbled_file_fails(text, message):
    with pytest.raises(sdf.SdfError, match=message):
        sdf.parse(text)


@pytest.mark.parametrize("timescale", ["1ps", "100ps", "10ns", "1us"])
def test_a_timescale_other_than_1_ns_fails(design, timescale):
    with pytest.raises(sdf.SdfError, match="TIMESCALE"):
        sdf.vector_file(sdf.parse(delay_file(timescale=timescale)), design, levels(design, {"in": None, "side": 0}),
                        "in_rise")


def test_a_file_without_a_timescale_fails(design):
    text = delay_file().replace(" (TIMESCALE 1ns)\n", "")
    with pytest.raises(sdf.SdfError, match="TIMESCALE"):
        sdf.check_header(sdf.parse(text))


@pytest.mark.parametrize("divider", [".", ":", ""])
def test_a_divider_other_than_the_slash_fails(divider):
    text = delay_file().replace(" (DIVIDER /)\n", f" (DIVIDER {divider})\n")
    assert f"(DIVIDER {divider})" in text
    with pytest.raises(sdf.SdfError, match="DIVIDER"):
        sdf.check_header(sdf.parse(text))


@pytest.mark.parametrize("value, message", [("0.1:0.2", "not min:typ:max"), ("a:b:c", "not a number"),
                                            ("nan:nan:nan", "not finite")])
def test_a_garbled_value_fails(value, message):
    with pytest.raises(sdf.SdfError, match=message):
        sdf.triple([value], "test")


# conditions

@pytest.mark.parametrize("text, pins, value", [
    ("!B", {"B": 0}, 1), ("!B", {"B": 1}, 0), ("!B", {"B": None}, None),
    ("A1&!A2&C1", {"A1": 0, "A2": None, "C1": 1}, 0),
    ("A1&!A2&C1", {"A1": 1, "A2": None, "C1": 1}, None),
    ("A1&&A2", {"A1": 1, "A2": 1}, 1),
    ("A|B", {"A": 1, "B": None}, 1), ("A||B", {"A": 0, "B": None}, None),
    ("(A^B)", {"A": 1, "B": 0}, 1), ("~A", {"A": 1}, 0), ("1'b1&A", {"A": 1}, 1),
])
def test_conditions_follow_three_valued_logic(text, pins, value):
    assert sdf.condition_value(text, pins, "test") == value


@pytest.mark.parametrize("text, pins, value", [
    ("(A ^ A)", {"A": 0}, 0), ("(A ^ A)", {"A": 1}, 0),
    ("A^B", {"A": 0, "B": 0}, 0), ("A^B", {"A": 1, "B": 1}, 0),
    ("A^B", {"A": 0, "B": 1}, 1), ("A^B", {"A": 1, "B": 0}, 1),
    ("!(A^B)", {"A": 1, "B": 1}, 1), ("A^B", {"A": 1, "B": None}, None),
])
def test_xor_is_0_on_equal_levels_and_1_on_unequal_ones(text, pins, value):
    assert sdf.condition_value(text, pins, "test") == value


@pytest.mark.parametrize("text, message", [("A&", "not an expression"), ("A B", "text after"),
                                           ("(A", "unbalanced"), ("C", "not a pin"), ("A+B", "cannot be read")])
def test_a_condition_that_cannot_be_read_fails(text, message):
    with pytest.raises(sdf.SdfError, match=message):
        sdf.condition_value(text, {"A": 1, "B": 0}, "test")


# per-vector file

@pytest.mark.parametrize("side, rise, fall", [(0, "0.090:0.090:0.090", "0.042:0.042:0.042"),
                                              (1, "0.070:0.070:0.070", "0.065:0.065:0.065")])
def test_the_xnor_keeps_the_entry_of_the_side_state_it_holds(design, side, rise, fall):
    tree, kept = sdf.vector_file(sdf.parse(delay_file()), design, levels(design, {"in": None, "side": side}),
                                 "in_rise")
    text = sdf.render(tree)
    assert "COND" not in text and "INTERCONNECT" not in text
    values = kept_values(tree)
    assert values[("second", "A", "Y")] == (rise, fall)
    assert values[("first", "A", "Y")] == ("0.047:0.047:0.047", "0.031:0.031:0.031")
    # B to Y is chosen in the state of A, which the toggling input leaves unknown, so both stay open
    assert values[("second", "B", "Y")] == ("0.076000:0.076000:0.076000", "0.077000:0.077000:0.077000")
    assert ("second", "A", "Y", ["!B" if side == 0 else "B"]) in kept


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_open_conditions_keep_the_largest_of_each_value_in_either_order(design, order):
    entries = ["(COND B (IOPATH A Y (0.010:0.070:0.080) (0.065:0.066:0.067)))",
               "(COND !B (IOPATH A Y (0.020:0.060:0.090) (0.042:0.043:0.044)))"]
    second = "\n".join(entries[index] for index in order)
    tree, _ = sdf.vector_file(sdf.parse(delay_file(second=second)), design,
                              levels(design, {"in": 0, "side": None}), "side_rise")
    assert kept_values(tree)[("second", "A", "Y")] == ("0.020000:0.070000:0.090000", "0.065000:0.066000:0.067000")


def test_an_arc_whose_conditions_all_fail_is_dropped(design):
    second = "(COND B (IOPATH A Y (0.070:0.070:0.070) (0.065:0.065:0.065)))"
    tree, kept = sdf.vector_file(sdf.parse(delay_file(second=second)), design,
                                 levels(design, {"in": None, "side": 0}), "in_rise")
    assert ("second", "A", "Y") not in kept_values(tree)
    assert kept == []


@pytest.mark.parametrize("interconnect", ["0.001:0.001:0.001", "0.000:0.000:0.000001", "-0.001::"])
def test_an_interconnect_that_is_not_zero_fails(design, interconnect):
    with pytest.raises(sdf.SdfError, match="is not zero"):
        sdf.vector_file(sdf.parse(delay_file(interconnect=interconnect)), design,
                        levels(design, {"in": None, "side": 0}), "in_rise")


@pytest.mark.parametrize("old, new, message", [
    ("(INSTANCE first)", "(INSTANCE third)", "has no such instance"),
    ('(CELLTYPE "inverter")', '(CELLTYPE "buffer")', "is not the instance's inverter"),
    ('(CELLTYPE "chain")', '(CELLTYPE "other")', "the top CELL is other"),
    ("(ABSOLUTE\n    (IOPATH A Y", "(INCREMENT\n    (IOPATH A Y", "only ABSOLUTE"),
    ("(COND !B (IOPATH A Y", "(COND !B (PORT A", "not COND with one expression"),
    ("(IOPATH A Y (0.047", "(PORT A Y (0.047", "PORT entries are not played"),
    ("(COND !A (IOPATH B Y (0.076:0.076:0.076) (0.034:0.034:0.034)))",
     "(COND !A (IOPATH B Y (0.076:0.076:0.076) (0.034:0.034:0.034)))\n    (IOPATH B Y (0.1) (0.1))",
     "both COND and plain IOPATH"),
    ("(COND B (IOPATH A Y", "(COND !B (IOPATH A Y", "both hold"),
])
def test_an_entry_the_playback_cannot_follow_fails(design, old, new, message):
    text = delay_file()
    assert old in text
    with pytest.raises(sdf.SdfError, match=message):
        sdf.vector_file(sdf.parse(text.replace(old, new)), design, levels(design, {"in": None, "side": 0}),
                        "in_rise")


def test_overlapping_conditions_fail(design):
    second = """(COND B (IOPATH A Y (0.070:0.070:0.070) (0.065:0.065:0.065)))
    (COND B (IOPATH A Y (0.090:0.090:0.090) (0.042:0.042:0.042)))"""
    with pytest.raises(sdf.SdfError, match="both hold"):
        sdf.vector_file(sdf.parse(delay_file(second=second)), design, levels(design, {"in": None, "side": 1}),
                        "in_rise")


def test_unknown_levels_follow_each_cell_through(design):
    found = levels(design, {"in": None, "side": 1})
    assert (found["middle"], found["out"]) == (None, None)
    assert levels(design, {"in": 1, "side": 1})["out"] == 0


# the figure

@pytest.mark.parametrize("order", [("a3_rise_eq_0000000", "b0_fall_lt_0000000"),
                                   ("b0_fall_lt_0000000", "a3_rise_eq_0000000")])
def test_the_worst_difference_is_found_in_either_order(order):
    differences = dict(zip(order, (0.002, 0.007) if order[0].startswith("a3") else (0.007, 0.002)))
    figure = sdf.worst(differences, 1.0, "sdf_playback")
    assert figure["vector"] == "b0_fall_lt_0000000"
    assert figure["value"] == pytest.approx(0.007, rel=1e-12, abs=0)


@pytest.mark.parametrize("difference, passes", [(1.0, True), (1.001, False)])
def test_a_difference_just_past_1_ps_fails(difference, passes):
    assert sdf.worst({"a3_rise_eq_0000000": difference, "b1_fall_gt_0000000": 0.0}, 1.0,
                     "sdf_playback")["passes"] is passes


def test_no_vector_or_no_limit_gives_no_figure():
    with pytest.raises(sdf.SdfError, match="no vector was played"):
        sdf.worst({}, 1.0, "sdf_playback")
    with pytest.raises(sdf.SdfError, match="no limit for sdf_playback"):
        sdf.worst({"a3_rise_eq_0000000": 0.0}, None, "sdf_playback")


@pytest.mark.parametrize("annotated, difference", [(100_000, 0), (100_003, 3), (99_998, 2)])
def test_a_playback_near_the_sdf_gives_its_difference_in_fs(annotated, difference):
    assert sdf.judge(annotated, 120_000, 100e-12, "test") == difference


@pytest.mark.parametrize("annotated", [120_000, 110_000, 130_000])
def test_a_playback_nearer_the_specify_delay_fails(annotated):
    with pytest.raises(sdf.SdfError, match="not annotated"):
        sdf.judge(annotated, 120_000, 100e-12, "test")


# playback logs

LOG = "change out 1 31000\ntoggle 10000000\nchange out 0 10078000\n"


def test_the_delay_is_taken_from_the_toggle():
    assert sdf.played_delay(LOG, "out", 1, "test") == 78_000


@pytest.mark.parametrize("text, message", [
    (LOG + "SDF ERROR: chain.sdf:18: Unable to match ModPath Z -> Y in playback.circuit.first\n", "SDF ERROR"),
    (LOG + "VPI error: could not find intermodpath\n", "VPI error"),
    ("Warning: something\n" + LOG, "Warning"),
    (LOG + "change out 1 10090000\n", "changes 2 times"),
    ("change out 1 31000\ntoggle 10000000\n", "changes 0 times"),
    ("change out 0 31000\ntoggle 10000000\nchange out 1 10078000\n", "is 0 before the toggle"),
    ("toggle 10000000\nchange out 0 10078000\n", "never set"),
    ("change out 1 31000\nchange out 0 10078000\n", "never toggles"),
    (LOG + "toggle 20000000\n", "toggles a second time"),
    ("change out 1 31000\ntoggle 10000000\nchange out x 10078000\n", "changes to x"),
])
def test_a_log_the_playback_cannot_trust_fails(text, message):
    with pytest.raises(sdf.SdfError, match=message):
        sdf.played_delay(text, "out", 1, "test")


# testbench

def test_the_testbench_drives_buses_from_the_most_significant_bit():
    bus = netlist.Netlist("bus", ("a[0]", "a[1]", "b"), ("y",), ())
    assert sdf.plusargs(bus, {"a[0]": 1, "a[1]": 0, "b": 1}, {"a[0]": 0, "a[1]": 1, "b": 1}) == [
        "+a_start=01", "+a_finish=10", "+b_start=1", "+b_finish=1"]
    text = sdf.testbench(bus)
    assert "    reg [1:0] a;" in text and "bus circuit (.a(a), .b(b), .y(y));" in text


@pytest.mark.parametrize("bits, message", [(("a[0]", "a[2]"), "without a gap"), (("a.b",), "no port bit"),
                                           (("c", "c"), "given twice")])
def test_ports_the_testbench_cannot_drive_fail(bits, message):
    with pytest.raises(sdf.SdfError, match=message):
        sdf.port_widths(bits, "test")


# Icarus end to end

def test_icarus_is_on_the_path():
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH"


@pytest.fixture
def compiled(tmp_path, design):
    models, chain, bench = tmp_path / "models.v", tmp_path / "chain.v", tmp_path / "bench.v"
    models.write_text(MODELS)
    chain.write_text(CHAIN)
    bench.write_text(sdf.testbench(design))
    return sdf.compile_playback(models, chain, bench, tmp_path / "chain.vvp")


def played(compiled, design, text, values, edge, folder, name="vector"):
    """The playback delay in fs of the in toggle under the side value, with the SDF given as text."""
    start = {"in": 0 if edge == "rise" else 1, **values}
    finish = {**start, "in": 1 - start["in"]}
    before = netlist.evaluate(design, FUNCTIONS, start)["out"]
    annotation = None
    if text is not None:
        annotation = folder / f"{name}.sdf"
        annotation.write_text(text)
    log = sdf.play(compiled, sdf.plusargs(design, start, finish), annotation, folder, name)
    return sdf.played_delay(log, "out", before, name)


def filtered(design, text, side):
    tree, _ = sdf.vector_file(sdf.parse(text), design, levels(design, {"in": None, "side": side}), "in")
    return sdf.render(tree) + "\n"


@pytest.mark.parametrize("edge, side, expected", [
    # in rises, the inverter falls in 31 ps, and the xnor with B low rises in 90 ps
    ("rise", 0, 31_000 + 90_000),
    # in falls, the inverter rises in 47 ps, and the xnor with B high rises in 70 ps
    ("fall", 1, 47_000 + 70_000),
    # in falls, the inverter rises in 47 ps, and the xnor with B low falls in 42 ps
    ("fall", 0, 47_000 + 42_000),
])
def test_a_known_iopath_plays_in_ps(compiled, design, tmp_path, edge, side, expected):
    assert played(compiled, design, filtered(design, delay_file(), side), {"side": side}, edge, tmp_path) == expected


def test_the_specify_delays_play_without_an_sdf(compiled, design, tmp_path):
    # inverter fall 20 ps, then the xnor A rise with B low 50 ps
    assert played(compiled, design, None, {"side": 0}, "rise", tmp_path) == 70_000


def test_the_max_of_unequal_min_typ_and_max_is_played(compiled, design, tmp_path):
    text = delay_file(first="(IOPATH A Y (0.047:0.047:0.047) (0.010:0.020:0.030))")
    assert played(compiled, design, filtered(design, text, 0), {"side": 0}, "rise", tmp_path) == 30_000 + 90_000


def test_a_renamed_iopath_pin_fails(compiled, design, tmp_path):
    text = filtered(design, delay_file(), 0).replace("(IOPATH A Y (0.047", "(IOPATH Z Y (0.047")
    assert "IOPATH Z Y" in text
    with pytest.raises(sdf.SdfError, match="SDF ERROR"):
        played(compiled, design, text, {"side": 0}, "rise", tmp_path)


def test_an_unannotated_run_fails(compiled, design, tmp_path):
    sta_s = (31_000 + 90_000) * 1e-15
    specify = played(compiled, design, None, {"side": 0}, "rise", tmp_path, "specify")
    unannotated = played(compiled, design, None, {"side": 0}, "rise", tmp_path, "unannotated")
    with pytest.raises(sdf.SdfError, match="not annotated"):
        sdf.judge(unannotated, specify, sta_s, "unannotated")


def test_a_cond_b_entry_left_in_is_not_played(compiled, design, tmp_path):
    # Icarus 13 passes over COND B without a word, so the xnor keeps its specify delay of 60 ps. The inverter is
    # annotated, so the run lies nearer OpenSTA's 117 ps than the specify 90 ps, and the 1 ps figure must catch it.
    text = delay_file(second="(COND B (IOPATH A Y (0.070:0.070:0.070) (0.065:0.065:0.065)))", top=False)
    delay = played(compiled, design, text, {"side": 1}, "fall", tmp_path)
    specify = played(compiled, design, None, {"side": 1}, "fall", tmp_path, "specify")
    assert (delay, specify) == (47_000 + 60_000, 30_000 + 60_000)
    difference = sdf.judge(delay, specify, (47_000 + 70_000) * 1e-15, "cond")
    assert sdf.worst({"in_fall": difference / 1000}, 1.0, "sdf_playback")["passes"] is False
    filtered_delay = played(compiled, design, filtered(design, delay_file(), 1), {"side": 1}, "fall", tmp_path,
                            "filtered")
    assert filtered_delay == 47_000 + 70_000


@pytest.mark.parametrize("old, new, message", [
    ("assign Y = !A;", "assign Y = !A", "syntax error"),
    # without a timescale the models would play in the testbench's unit or the default one
    ("`timescale 1ns/1fs\n", "", "exited with 0:\nwarning"),
])
def test_models_that_do_not_compile_cleanly_fail(tmp_path, design, old, new, message):
    models, chain, bench = tmp_path / "models.v", tmp_path / "chain.v", tmp_path / "bench.v"
    assert old in MODELS
    models.write_text(MODELS.replace(old, new))
    chain.write_text(CHAIN)
    bench.write_text(sdf.testbench(design))
    with pytest.raises(sdf.SdfError, match=message):
        sdf.compile_playback(models, chain, bench, tmp_path / "chain.vvp")


def test_zero_interconnects_left_in_fail_the_playback(compiled, design, tmp_path):
    with pytest.raises(sdf.SdfError, match="line 1 of the playback"):
        played(compiled, design, delay_file(), {"side": 0}, "rise", tmp_path)


# OpenSTA writes and reads back

IN_RISE = vectors.Vector("in_rise_out_rise", "in", "rise", "out", "rise", (("side", 1),), (), "")


@pytest.fixture
def handmade(tmp_path):
    liberty, pair = tmp_path / "handmade.lib", tmp_path / "pair.v"
    liberty.write_text(HANDMADE)
    pair.write_text(PAIR)
    return liberty, pair


def test_opensta_writes_an_sdf_that_it_reads_back_with_the_same_path(handmade, tmp_path):
    liberty, pair = handmade
    sdc = ROOT / "sta" / "cmp4.sdc"
    written = sdf.write(liberty, pair, "pair", sdc, tmp_path / "pair.sdf", tmp_path / "write")
    tree = sdf.parse(written.read_text())
    assert "".join(sdf.one(tree, "TIMESCALE", "test")[1:]) == "1ns"
    native = sta.run_sta(liberty, pair, "pair", sdc, [IN_RISE], tmp_path / "native")["in_rise_out_rise"]
    annotated = sta.run_sta(liberty, pair, "pair", sdc, [IN_RISE], tmp_path / "annotated",
                            sdf=written)["in_rise_out_rise"]
    # the pair has no side input that toggles, so the graph's slews are the path's
    assert round(annotated.delay_s * 1e15) == round(native.delay_s * 1e15) == 96_500


@pytest.mark.parametrize("edit, message", [
    (lambda text: text[: len(text) // 2], "exited with"),
    (lambda text: text.replace("(IOPATH A Y", "(IOPATH Z Y", 1), "Warning"),
])
def test_opensta_refuses_a_garbled_sdf(handmade, tmp_path, edit, message):
    liberty, pair = handmade
    sdc = ROOT / "sta" / "cmp4.sdc"
    written = sdf.write(liberty, pair, "pair", sdc, tmp_path / "pair.sdf", tmp_path / "write")
    garbled = tmp_path / "garbled.sdf"
    garbled.write_text(edit(written.read_text()))
    with pytest.raises(sta.StaError, match=message):
        sta.run_sta(liberty, pair, "pair", sdc, [IN_RISE], tmp_path / "annotated", sdf=garbled)


def test_a_missing_input_of_the_sdf_writer_fails(handmade, tmp_path):
    liberty, _ = handmade
    with pytest.raises(sdf.SdfError, match="NETLIST file"):
        sdf.write(liberty, tmp_path / "none.v", "pair", ROOT / "sta" / "cmp4.sdc", tmp_path / "pair.sdf",
                  tmp_path / "write")


@pytest.mark.parametrize("black_boxes", [(), ("nand2",)])
def test_the_sdf_writer_refuses_a_black_box_of_a_cell_not_left_out(handmade, tmp_path, black_boxes):
    liberty, pair = handmade
    pair.write_text(PAIR.replace("nand2 second", "nand3 second"))
    sdc = ROOT / "sta" / "cmp4.sdc"
    with pytest.raises(sdf.SdfError, match="module nand3 not found"):
        sdf.write(liberty, pair, "pair", sdc, tmp_path / "pair.sdf", tmp_path / "refused", black_boxes)
    written = sdf.write(liberty, pair, "pair", sdc, tmp_path / "pair.sdf", tmp_path / "accepted", ("nand3",))
    assert [sdf.one(cell, "INSTANCE", "test") for cell in sdf.entries(sdf.parse(written.read_text()), "CELL")] \
        == [["INSTANCE"], ["INSTANCE", "first"]]


@pytest.mark.parametrize("values, message", [({"in": None}, "missing for"), ({"in": 2, "side": 0}, "not 0, 1"),
                                             ({"in": 0, "side": 0, "other": 1}, "unknown bits")])
def test_levels_of_a_garbled_vector_fail(design, values, message):
    with pytest.raises(netlist.NetlistError, match=message):
        levels(design, values)


def test_a_controlling_side_value_settles_an_unknown_input():
    gate = netlist.Netlist("gate", ("a", "b"), ("y",), (netlist.Instance("g", "nand", (("A", "a"), ("B", "b"),
                                                                                      ("Y", "y"))),))
    nand = {"nand": netlist.CellFunction("nand", ("A", "B"), "Y", {(0, 0): 1, (0, 1): 1, (1, 0): 1, (1, 1): 0},
                                         False)}
    assert netlist.evaluate_unknown(gate, nand, {"a": None, "b": 0})["y"] == 1
    assert netlist.evaluate_unknown(gate, nand, {"a": None, "b": 1})["y"] is None


# the comparator's xnor2_2

COMPARATOR = ROOT / "tests" / "fixtures" / "paths"
XNOR_FILE = (ROOT / "tests" / "cases" / "sdf" / "xnor2_2_cond.sdf").read_text()


@pytest.mark.parametrize("b3, rise, fall", [(0, "0.090836:0.090836:0.090836", "0.041834:0.041834:0.041834"),
                                            (1, "0.068394:0.068394:0.068394", "0.081160:0.081160:0.081160")])
def test_the_comparator_xnor_keeps_the_state_that_b3_holds(b3, rise, fall):
    comparator = netlist.read_verilog((COMPARATOR / "cmp4.v").read_text())
    functions = netlist.read_functions(COMPARATOR / "char", {item.cell for item in comparator.instances})
    held = {bit: 0 for bit in comparator.inputs}
    held.update({"a[3]": None, "b[3]": b3})
    tree, kept = sdf.vector_file(sdf.parse(XNOR_FILE), comparator,
                                 netlist.evaluate_unknown(comparator, functions, held), "a3_rise")
    assert kept_values(tree)[("_43_", "A", "Y")] == (rise, fall)
    assert ("_43_", "A", "Y", ["B" if b3 else "!B"]) in kept
    assert "COND" not in sdf.render(tree)
