import copy
import math
import re
import shutil
import subprocess

import pytest

from epsilon_sheet import verilog
from epsilon_sheet.verilog import VerilogError, expression, module_text, read_paths, render_models, specify_paths

CORNER = "tt_025C_1v80"
SLEWS_PS = [7.5, 31.25, 150.0]
LOADS_FF = [0.5, 2.5, 12.5]
MIDDLE_SLEW_S = SLEWS_PS[1] * 1e-12
MIDDLE_LOAD_F = LOADS_FF[1] * 1e-15
FEMTOSECOND = 1e-15
XNOR = "sky130_fd_sc_hd__xnor2_1"
XOR = "sky130_fd_sc_hd__xor2_1"


def edge_table(arc_number, edge_number):
    """A 3x3 table whose every entry differs from all others of the cell, in whole femtoseconds."""
    rows = [[50.125 + 18 * arc_number + 9 * edge_number + 3 * row + column for column in range(3)] for row in range(3)]
    return {
        "slews_s": [value * 1e-12 for value in SLEWS_PS],
        "loads_f": [value * 1e-15 for value in LOADS_FF],
        "delay_s": [[value * 1e-12 for value in row] for row in rows],
    }


def arc(number, related_pin, sense, when):
    return {"related_pin": related_pin, "pin": "Y", "sense": sense, "when": when,
            "rise": edge_table(number, 0), "fall": edge_table(number, 1)}


def xnor_cell():
    return {
        "cell": XNOR,
        "inputs": ["A", "B"],
        "outputs": ["Y"],
        "function": {"Y": "(!A&!B) | (A&B)"},
        "arcs": [arc(0, "A", "negative_unate", "!B"), arc(1, "A", "positive_unate", "B"),
                 arc(2, "B", "negative_unate", "!A"), arc(3, "B", "positive_unate", "A")],
    }


def xor_cell():
    return {
        "cell": XOR,
        "inputs": ["A", "B"],
        "outputs": ["Y"],
        "function": {"Y": "(A&!B) | (!A&B)"},
        "arcs": [arc(4, "A", "non_unate", None), arc(5, "B", "non_unate", None)],
    }


def grids():
    axes = ([value * 1e-12 for value in SLEWS_PS], [value * 1e-15 for value in LOADS_FF])
    return {XNOR: axes, XOR: axes}


def middle(cell, related_pin, when, edge):
    found = [each for each in cell["arcs"] if each["related_pin"] == related_pin and each["when"] == when]
    assert len(found) == 1
    return found[0][edge]["delay_s"][1][1]


def rendered():
    return render_models(CORNER, [xnor_cell(), xor_cell()], grids())


def femtoseconds(value_s):
    return value_s / FEMTOSECOND


def nanoseconds(value_s):
    return f"{value_s / 1e-9:.6f}"


# expression

def test_liberty_function_becomes_verilog():
    assert expression("(!A&!B) | (A&B)", ["A", "B"], "xnor2") == "(!A & !B) | (A & B)"


def test_constants_and_xor_are_written():
    assert expression("A^1", ["A"], "cell") == "A ^ 1'b1"
    assert expression("(A|0)", ["A"], "cell") == "(A | 1'b0)"


def test_pin_of_another_cell_fails():
    with pytest.raises(VerilogError, match="'C'"):
        expression("A&C", ["A", "B"], "nand2")


@pytest.mark.parametrize("text", ["A'", "A+B", "A*B", "!A&B'"])
def test_character_the_model_does_not_write_fails(text):
    with pytest.raises(VerilogError, match="does not write"):
        expression(text, ["A", "B"], "cell")


@pytest.mark.parametrize("text", ["(A&B", "A&B)", ")A&B(", "((A)|B"])
def test_unbalanced_parentheses_fail(text):
    with pytest.raises(VerilogError, match="unbalanced"):
        expression(text, ["A", "B"], "cell")


@pytest.mark.parametrize("text", ["", "   ", None])
def test_empty_expression_fails(text):
    with pytest.raises(VerilogError, match="missing or empty"):
        expression(text, ["A", "B"], "cell")


# specify_paths

def test_path_takes_the_middle_entry_of_each_edge():
    cell = xnor_cell()
    paths = specify_paths(cell, MIDDLE_SLEW_S, MIDDLE_LOAD_F)
    assert [(path.related_pin, path.pin, path.when) for path in paths] == \
        [("A", "Y", "!B"), ("A", "Y", "B"), ("B", "Y", "!A"), ("B", "Y", "A")]
    for path, source in zip(paths, cell["arcs"]):
        assert path.cell == XNOR
        assert femtoseconds(path.rise_s) == pytest.approx(femtoseconds(source["rise"]["delay_s"][1][1]), abs=1e-6)
        assert femtoseconds(path.fall_s) == pytest.approx(femtoseconds(source["fall"]["delay_s"][1][1]), abs=1e-6)
        assert path.slew_s / 1e-12 == pytest.approx(SLEWS_PS[1], abs=1e-9)
        assert path.load_f / 1e-15 == pytest.approx(LOADS_FF[1], abs=1e-9)


def test_first_path_is_the_exact_middle_entry():
    path = specify_paths(xnor_cell(), MIDDLE_SLEW_S, MIDDLE_LOAD_F)[0]
    # rise of arc 0 at row 1 and column 1, and fall 9 ps above it
    assert femtoseconds(path.rise_s) == pytest.approx(54125.0, abs=1e-6)
    assert femtoseconds(path.fall_s) == pytest.approx(63125.0, abs=1e-6)


@pytest.mark.parametrize("scale, found", [(1 + 5e-10, True), (1 - 5e-10, True), (1 + 2e-9, False), (1 - 2e-9, False)])
def test_middle_slew_is_matched_within_a_part_per_billion(scale, found):
    cell = xnor_cell()
    if found:
        assert len(specify_paths(cell, MIDDLE_SLEW_S * scale, MIDDLE_LOAD_F)) == 4
    else:
        with pytest.raises(VerilogError, match="no slew"):
            specify_paths(cell, MIDDLE_SLEW_S * scale, MIDDLE_LOAD_F)


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("axis, what", [("slews_s", "slew"), ("loads_f", "load")])
def test_table_without_the_middle_point_fails(edge, axis, what):
    cell = xnor_cell()
    cell["arcs"][2][edge][axis][1] *= 1.1
    with pytest.raises(VerilogError, match=f"B->Y when !A {edge}: the table holds no {what}"):
        specify_paths(cell, MIDDLE_SLEW_S, MIDDLE_LOAD_F)


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("value", [0.0, -1e-15, -0.0, math.nan, math.inf, None, "54e-12"])
def test_delay_that_is_no_positive_number_fails(edge, value):
    cell = xnor_cell()
    cell["arcs"][1][edge]["delay_s"][1][1] = value
    with pytest.raises(VerilogError, match=f"A->Y when B {edge}: delay"):
        specify_paths(cell, MIDDLE_SLEW_S, MIDDLE_LOAD_F)


def test_smallest_positive_delay_passes():
    cell = xnor_cell()
    cell["arcs"][1]["rise"]["delay_s"][1][1] = 1e-15
    assert femtoseconds(specify_paths(cell, MIDDLE_SLEW_S, MIDDLE_LOAD_F)[1].rise_s) == pytest.approx(1.0, abs=1e-9)


def test_arc_given_twice_fails():
    cell = xnor_cell()
    cell["arcs"].append(copy.deepcopy(cell["arcs"][3]))
    with pytest.raises(VerilogError, match="given twice"):
        specify_paths(cell, MIDDLE_SLEW_S, MIDDLE_LOAD_F)


def test_same_pins_under_other_conditions_are_not_twice():
    cell = xnor_cell()
    assert len({(path.related_pin, path.when) for path in specify_paths(cell, MIDDLE_SLEW_S, MIDDLE_LOAD_F)}) == 4


@pytest.mark.parametrize("sense", ["positive", "unate", None, "NEGATIVE_UNATE"])
def test_unknown_sense_fails(sense):
    cell = xnor_cell()
    cell["arcs"][0]["sense"] = sense
    with pytest.raises(VerilogError, match="timing_sense"):
        specify_paths(cell, MIDDLE_SLEW_S, MIDDLE_LOAD_F)


# module_text and render_models

def test_side_state_picks_the_polarity_and_condition():
    cell = xnor_cell()
    lines = [line.strip() for line in module_text(cell, MIDDLE_SLEW_S, MIDDLE_LOAD_F).splitlines()]
    negative = (f"if (!B) (A -=> Y) = ({nanoseconds(middle(cell, 'A', '!B', 'rise'))}, "
                f"{nanoseconds(middle(cell, 'A', '!B', 'fall'))});")
    positive = (f"if (B) (A +=> Y) = ({nanoseconds(middle(cell, 'A', 'B', 'rise'))}, "
                f"{nanoseconds(middle(cell, 'A', 'B', 'fall'))});")
    assert negative == "if (!B) (A -=> Y) = (0.054125, 0.063125);"
    assert negative in lines
    assert positive in lines
    assert lines.index("// cell_rise and cell_fall of A to Y when !B at 31.25 ps and 2.5 fF") == lines.index(negative) - 1
    assert "assign Y = (!A & !B) | (A & B);" in lines
    assert lines[0] == f"module {XNOR} (A, B, Y);"
    assert lines[-1] == "endmodule"


def test_non_unate_arc_has_no_polarity():
    cell = xor_cell()
    lines = [line.strip() for line in module_text(cell, MIDDLE_SLEW_S, MIDDLE_LOAD_F).splitlines()]
    assert f"(A => Y) = ({nanoseconds(middle(cell, 'A', None, 'rise'))}, " \
           f"{nanoseconds(middle(cell, 'A', None, 'fall'))});" in lines
    assert not any(line.startswith("if ") for line in lines)


def test_models_open_with_the_generator_and_timescale():
    text = rendered()
    lines = text.splitlines()
    assert lines[0].startswith(f"// Specify models of {CORNER}, generated by {verilog.GENERATOR}")
    assert "`timescale 1ns/1fs" in lines
    assert lines.index("`timescale 1ns/1fs") < lines.index(f"module {XNOR} (A, B, Y);")
    assert text.count("endmodule") == 2


def test_each_cell_takes_the_middle_of_its_own_grid():
    cell = xnor_cell()
    slews = [value * 1e-12 for value in [3.0, *SLEWS_PS, 400.0]]
    loads = [value * 1e-15 for value in LOADS_FF]
    for each in cell["arcs"]:
        for edge in ("rise", "fall"):
            table = each[edge]
            table["slews_s"] = list(slews)
            table["delay_s"] = [[1e-12, 2e-12, 3e-12], *table["delay_s"], [4e-12, 5e-12, 6e-12]]
    # five slews put the middle at index 2, which holds the old row 1
    text = render_models(CORNER, [cell], {XNOR: (slews, loads)})
    assert "if (!B) (A -=> Y) = (0.054125, 0.063125);" in text


@pytest.mark.parametrize("name", ["1cell", "sky130_fd_sc_hd__xnor2-1", "cell$", "", None])
def test_cell_name_that_is_no_identifier_fails(name):
    cell = xnor_cell()
    cell["cell"] = name
    with pytest.raises(VerilogError, match="not a Verilog identifier"):
        module_text(cell, MIDDLE_SLEW_S, MIDDLE_LOAD_F)


@pytest.mark.parametrize("side, pin", [("inputs", "A[0]"), ("inputs", "2A"), ("outputs", "Y.n"), ("outputs", "")])
def test_pin_that_is_no_identifier_fails(side, pin):
    cell = xnor_cell()
    cell[side][0] = pin
    with pytest.raises(VerilogError, match="not a Verilog identifier"):
        module_text(cell, MIDDLE_SLEW_S, MIDDLE_LOAD_F)


def test_output_without_function_fails():
    cell = xnor_cell()
    cell["function"] = {"X": "(A&B)"}
    with pytest.raises(VerilogError, match="output Y has no function"):
        module_text(cell, MIDDLE_SLEW_S, MIDDLE_LOAD_F)


def test_empty_cell_list_fails():
    with pytest.raises(VerilogError, match="no cell"):
        render_models(CORNER, [], grids())


# read_paths

def test_paths_read_back_with_their_entry():
    cells = [xnor_cell(), xor_cell()]
    expected = [path for cell in cells for path in specify_paths(cell, MIDDLE_SLEW_S, MIDDLE_LOAD_F)]
    found = read_paths(rendered())
    assert len(found) == len(expected) == 6
    for path, source in zip(found, expected):
        assert (path.cell, path.related_pin, path.pin, path.when) == \
            (source.cell, source.related_pin, source.pin, source.when)
        assert femtoseconds(path.rise_s) == pytest.approx(femtoseconds(source.rise_s), abs=1e-6)
        assert femtoseconds(path.fall_s) == pytest.approx(femtoseconds(source.fall_s), abs=1e-6)
        assert path.slew_s / 1e-12 == pytest.approx(SLEWS_PS[1], abs=1e-9)
        assert path.load_f / 1e-15 == pytest.approx(LOADS_FF[1], abs=1e-9)


def test_path_without_its_comment_fails():
    lines = rendered().splitlines()
    number = lines.index("        // cell_rise and cell_fall of A to Y when B at 31.25 ps and 2.5 fF")
    del lines[number]
    with pytest.raises(VerilogError, match="without the comment"):
        read_paths("\n".join(lines))


@pytest.mark.parametrize("old, new", [(" of A to Y when B ", " of B to Y when B "),
                                      (" of A to Y when B ", " of A to Z when B ")])
def test_comment_whose_pins_differ_fails(old, new):
    text = rendered().replace(old, new, 1)
    with pytest.raises(VerilogError, match="pin is not the one its comment names"):
        read_paths(text)


@pytest.mark.parametrize("old, new", [(" of A to Y when B ", " of A to Y "), (" of A to Y at ", " of A to Y when B at ")])
def test_comment_whose_condition_is_missing_or_extra_fails(old, new):
    text = rendered().replace(old, new, 1)
    with pytest.raises(VerilogError, match="condition"):
        read_paths(text)


def test_comment_whose_condition_differs_fails():
    # The comment names the entry that the figure test looks up, so it must agree with the path it labels
    text = rendered().replace(" of A to Y when B ", " of A to Y when !B ", 1)
    with pytest.raises(VerilogError, match="condition"):
        read_paths(text)


@pytest.mark.parametrize("path_line", ["if (A) (B +=> Y)", "(B => Y)"])
def test_comment_left_without_its_path_fails(path_line):
    # the second case removes the last path of the file, the first one a path with another comment after it
    lines = rendered().splitlines()
    number = next(index for index, line in enumerate(lines) if line.strip().startswith(path_line))
    del lines[number]
    with pytest.raises(VerilogError, match="no path|before its path"):
        read_paths("\n".join(lines))


@pytest.mark.parametrize("old, new", [("(A -=> Y) = (0.054125, 0.063125);", "(A -=> Y) = (0.054125);"),
                                      ("(A -=> Y) = (0.054125, 0.063125);", "(A -=> Y) = 0.054125;"),
                                      ("(A -=> Y) = (0.054125, 0.063125);", "(A -=> Y) = (54.125ps, 0.063125);"),
                                      ("(A -=> Y)", "(A, B -=> Y)")])
def test_garbled_path_line_fails(old, new):
    text = rendered()
    assert old in text
    with pytest.raises(VerilogError, match="not understood"):
        read_paths(text.replace(old, new, 1))


def test_text_without_paths_fails():
    header = "\n".join(rendered().splitlines()[:4])
    with pytest.raises(VerilogError, match="no specify path"):
        read_paths(header)
    with pytest.raises(VerilogError, match="no specify path"):
        read_paths("")


# iverilog

def run(arguments, cwd):
    assert shutil.which(arguments[0]), f"{arguments[0]} is not on PATH"
    return subprocess.run(arguments, cwd=cwd, capture_output=True, text=True, timeout=60)


def test_models_compile_without_a_word(tmp_path):
    (tmp_path / "models.v").write_text(rendered())
    result = run(["iverilog", "-gspecify", "-Tmax", "-o", "models.vvp", "models.v"], tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout == "" and result.stderr == ""


BENCH = f"""`timescale 1ns/1fs
module bench;
    reg A, B;
    wire Y;
    {XNOR} gate (.A(A), .B(B), .Y(Y));
    initial begin
        $timeformat(-15, 0, "", 0);
        A = 0;
        B = 1;
        #10 A = 1;
        #10 A = 0;
        #10 B = 0;
        #10 A = 1;
        #10 A = 0;
        #10 $finish;
    end
    always @(Y) if ($realtime > 5) $display("change %t %b", $realtime, Y);
endmodule
"""


def test_played_path_waits_for_its_edge_and_side_state(tmp_path):
    cell = xnor_cell()
    (tmp_path / "models.v").write_text(rendered())
    (tmp_path / "bench.v").write_text(BENCH)
    result = run(["iverilog", "-gspecify", "-Tmax", "-o", "bench.vvp", "models.v", "bench.v"], tmp_path)
    assert result.returncode == 0, result.stderr
    result = run(["vvp", "-n", "bench.vvp"], tmp_path)
    assert result.returncode == 0, result.stderr
    changes = [(float(time), int(level)) for time, level in re.findall(r"^change\s+(\d+)\s+([01])$", result.stdout,
                                                                        re.MULTILINE)]
    # A toggles with B high, B falls with A low, then A toggles with B low
    expected = [(10, 1, middle(cell, "A", "B", "rise")),
                (20, 0, middle(cell, "A", "B", "fall")),
                (30, 1, middle(cell, "B", "!A", "rise")),
                (40, 0, middle(cell, "A", "!B", "fall")),
                (50, 1, middle(cell, "A", "!B", "rise"))]
    assert [level for _, level in changes] == [level for _, level, _ in expected], result.stdout
    for (time_fs, _), (start_ns, _, delay_s) in zip(changes, expected):
        assert time_fs - start_ns * 1e6 == pytest.approx(femtoseconds(delay_s), abs=0.5), result.stdout
