import collections
import itertools
import json
from pathlib import Path

import pytest

from epsilon_sheet import cells, netlist
from epsilon_sheet.netlist import CellFunction, NetlistError

FIXTURES = Path(__file__).parent / "fixtures" / "paths"
INV = "sky130_fd_sc_hd__inv_1"
NAND2 = "sky130_fd_sc_hd__nand2_1"
NOR2 = "sky130_fd_sc_hd__nor2_1"
XNOR2 = "sky130_fd_sc_hd__xnor2_2"


def cell(name, inputs, rule):
    truth = {bits: rule(dict(zip(inputs, bits))) for bits in itertools.product((0, 1), repeat=len(inputs))}
    states = cells.sensitising_states(list(inputs), truth)
    return CellFunction(name, tuple(inputs), "Y", truth, cells.conditional(states))


FUNCTIONS = {
    INV: cell(INV, ["A"], lambda v: 1 - v["A"]),
    NAND2: cell(NAND2, ["A", "B"], lambda v: 1 - (v["A"] & v["B"])),
    NOR2: cell(NOR2, ["A", "B"], lambda v: 1 - (v["A"] | v["B"])),
}

# g2 is written before the g1 that drives its input n
SMALL = """module pair(a, b, c, y, z);
  input a;
  input b;
  input c;
  output y;
  output z;
  wire n;
  sky130_fd_sc_hd__nor2_1 g2 (
    .A(n),
    .B(c),
    .Y(y)
  );
  sky130_fd_sc_hd__nand2_1 g1 (
    .A(a),
    .B(b),
    .Y(n)
  );
  assign z = n;
endmodule
"""


def cmp4_text():
    return (FIXTURES / "cmp4.v").read_text()


def test_cmp4_ports_and_cells():
    design = netlist.read_verilog(cmp4_text())
    assert design.module == "cmp4"
    assert design.inputs == ("a[3]", "a[2]", "a[1]", "a[0]", "b[3]", "b[2]", "b[1]", "b[0]")
    assert design.outputs == ("eq", "gt", "lt")
    assert design.assigns == ()
    assert len(design.instances) == 34
    counts = collections.Counter(instance.cell.removeprefix("sky130_fd_sc_hd__") for instance in design.instances)
    assert counts == {"inv_1": 9, "nand2_1": 6, "nor2_1": 12, "o211ai_1": 5, "xnor2_2": 2}
    first, last = design.instances[0], design.instances[-1]
    assert (first.name, first.cell, first.pins) == ("_31_", INV, (("A", "a[3]"), ("Y", "_00_")))
    assert last.name == "_64_"
    assert last.pins == (("A1", "_22_"), ("A2", "_30_"), ("B1", "_27_"), ("C1", "_24_"), ("Y", "gt"))
    assert last.net("C1") == "_24_"
    with pytest.raises(NetlistError, match="no pin D1"):
        last.net("D1")


def test_cmp4_compares_in_every_state():
    design = netlist.read_verilog(cmp4_text())
    functions = netlist.read_functions(FIXTURES / "char", {instance.cell for instance in design.instances})
    assert {name.removeprefix("sky130_fd_sc_hd__"): function.conditional for name, function in functions.items()} == {
        "inv_1": False, "nand2_1": False, "nor2_1": False, "o211ai_1": False, "xnor2_2": True}
    for bits in itertools.product((0, 1), repeat=8):
        levels = netlist.evaluate(design, functions, dict(zip(design.inputs, bits)))
        a = int("".join(map(str, bits[:4])), 2)
        b = int("".join(map(str, bits[4:])), 2)
        assert (levels["eq"], levels["gt"], levels["lt"]) == (int(a == b), int(a > b), int(a < b))


def test_buses_assigns_and_constants():
    text = """module top(d, q, k);
  input [1:0] d;
  output [2:0] q;
  output k;
  wire [1:0] w;
  assign w = d;
  assign q[2] = w[0];
  assign q[1] = 1'h1;
  sky130_fd_sc_hd__nand2_1 g (.A(w[1]), .B(1'b1), .Y(q[0]));
  assign k = 1'b0;
endmodule
"""
    design = netlist.read_verilog(text)
    assert design.inputs == ("d[1]", "d[0]")
    assert design.outputs == ("q[2]", "q[1]", "q[0]", "k")
    assert design.assigns == (("w[1]", "d[1]"), ("w[0]", "d[0]"), ("q[2]", "w[0]"), ("q[1]", "1'b1"), ("k", "1'b0"))
    levels = netlist.evaluate(design, FUNCTIONS, {"d[1]": 1, "d[0]": 0})
    assert [levels[bit] for bit in design.outputs] == [0, 1, 0, 0]
    levels = netlist.evaluate(design, FUNCTIONS, {"d[1]": 0, "d[0]": 1})
    assert [levels[bit] for bit in design.outputs] == [1, 1, 1, 0]


def replace(old, new):
    text = cmp4_text()
    assert old in text
    return text.replace(old, new, 1)


@pytest.mark.parametrize("text, message", [
    (replace("  wire _00_;\n", "  always @(a) ;\n"), "line 14: statement 'always'"),
    (replace("    .Y(_00_)\n  );", "    .Y(_00_)\n  ;"), "line 48: pin list of _31_ is not closed"),
    (replace("    .Y(_00_)\n  );", "    .Y(_00_)\n"), "line 49: pin list of _31_ is not closed"),
    (replace("  wire _00_;", "  wire \\_00_ ;"), "line 14: escaped identifier"),
    (replace("  input [3:0] a;\n  wire [3:0] a;", "  input [0:3] a;\n  wire [0:3] a;"),
     "line 4: range \\[0:3\\] runs low"),
    (replace("sky130_fd_sc_hd__inv_1 _31_ (", "sky130_fd_sc_hd__inv_1 #(.W(1)) _31_ ("),
     "line 45: unexpected character '#'"),
    (replace("    .A(a[3]),\n    .Y(_00_)", "    .A(a[3]),\n    .A(a[2]),\n    .Y(_00_)"),
     "line 47: pin A of _31_ is connected twice"),
    (replace("    .A(a[3]),", "    .A(a[4]),"), "line 46: bit 4 lies outside a\\[3:0\\]"),
    (replace("    .A(a[3]),", "    .A(a),"), "line 46: pin A of _31_ connects 4 bits"),
    (replace("    .A(a[3]),", "    .A(a[3:2]),"), "line 46: part select"),
    (replace("    .A(a[3]),", "    .A(spare),"), "line 46: net spare is not declared"),
    (replace("    .A(a[3]),", "    .A(),"), "line 46: pin A of _31_ is left open"),
    (replace("    .A(a[3]),", "    .A(2'b01),"), "line 46: constant 2'b01"),
    (replace("  wire _00_;", "  assign _00_ = {a[3], a[2]};"), "line 14: unexpected character '{'"),
    (replace("  wire _01_;", "  wire _00_;"), "line 15: _00_ is declared twice"),
    (replace("  output lt;\n", ""), "port lt of cmp4 has no input or output"),
    (replace("endmodule", ""), "module cmp4 has no endmodule"),
    (replace("endmodule", "endmodule\nmodule spare();\nendmodule"), "line 217: text after endmodule"),
    (replace("  wire _00_;", "  /* spare"), "line 14: block comment is not closed"),
    (replace("  wire _00_;", "  module inner();"), "line 14: a second module starts"),
    (replace("  wire _00_;", "  inout _00_;"), "line 14: statement 'inout'"),
    (replace("module cmp4(a, b, eq, gt, lt);", "module cmp4(input a, b, eq, gt, lt);"),
     "line 3: reserved word 'input' stands in the port list"),
    ("", "line 1: the netlist is empty"),
])
def test_garbled_netlists_fail_at_their_line(text, message):
    with pytest.raises(NetlistError, match=message):
        netlist.read_verilog(text)


@pytest.mark.parametrize("old, new, message", [
    ("  input [3:0] a;\n  wire [3:0] a;", "  input [3:0] a;\n  wire [1:0] a;",
     "line 5: a is declared with two different ranges"),
    ("  input [3:0] a;\n  wire [3:0] a;", "  wire [1:0] a;\n  input [3:0] a;",
     "line 5: a is declared with two different ranges"),
    ("  input [3:0] a;\n  wire [3:0] a;", "  input [3:0] a;\n  wire a;",
     "line 5: a is declared with two different ranges"),
    ("  wire _00_;", "  wire [3:0] _00_;\n  wire [1:0] _00_;", "line 15: _00_ is declared twice"),
])
def test_a_net_declared_with_two_ranges_fails(old, new, message):
    with pytest.raises(NetlistError, match=message):
        netlist.read_verilog(replace(old, new))


def test_small_netlist_evaluates_in_depth_order():
    design = netlist.read_verilog(SMALL)
    assert [instance.name for instance in netlist.topological_order(design, FUNCTIONS)] == ["g1", "g2"]
    assert netlist.evaluate(design, FUNCTIONS, {"a": 1, "b": 1, "c": 0}) == {
        "a": 1, "b": 1, "c": 0, "n": 0, "y": 1, "z": 0}
    assert netlist.evaluate(design, FUNCTIONS, {"a": 1, "b": 1, "c": 1})["y"] == 0
    assert netlist.evaluate(design, FUNCTIONS, {"a": 0, "b": 1, "c": 0})["y"] == 0
    assert netlist.evaluate(design, FUNCTIONS, {"a": 1, "b": 0, "c": 0})["z"] == 1


@pytest.mark.parametrize("values, message", [
    ({"a": 1, "b": 1}, "missing for \\['c'\\]"),
    ({"a": 1, "b": 1, "c": 0, "d": 0}, "unknown bits \\['d'\\]"),
    ({"a": 1, "b": 2, "c": 0}, "input b is set to 2"),
])
def test_input_values_must_match_the_ports(values, message):
    design = netlist.read_verilog(SMALL)
    with pytest.raises(NetlistError, match=message):
        netlist.evaluate(design, FUNCTIONS, values)


@pytest.mark.parametrize("old, new, message", [
    (".A(a),\n    .B(b),\n    .Y(n)", ".A(a),\n    .B(y),\n    .Y(n)", "combinational loop.*g2/Y, g1/Y"),
    (".A(a),\n    .B(b),\n    .Y(n)", ".A(a),\n    .B(z),\n    .Y(n)", "combinational loop"),
    ("  assign z = n;\n", "  wire m;\n  assign z = m;\n", "net m is read by assign but nothing drives it"),
    ("  assign z = n;\n", "", "output z is not driven"),
    ("  assign z = n;\n", "  assign z = n;\n  assign n = c;\n", "net n is driven twice, by g1/Y and by assign n"),
    (".B(b),\n    .Y(n)", ".B(b),\n    .Y(c)", "net c is driven twice, by input port and by g1/Y"),
    (".B(b),\n    .Y(n)", ".Y(n)", "pins missing \\['B'\\]"),
    (".B(b),\n    .Y(n)", ".B(b),\n    .C(a),\n    .Y(n)", "not on the cell \\['C'\\]"),
    ("sky130_fd_sc_hd__nand2_1 g1", "sky130_fd_sc_hd__nand3_1 g1", "no logic for cell sky130_fd_sc_hd__nand3_1"),
])
def test_broken_logic_fails(old, new, message):
    assert old in SMALL
    design = netlist.read_verilog(SMALL.replace(old, new, 1))
    with pytest.raises(NetlistError, match=message):
        netlist.evaluate(design, FUNCTIONS, {"a": 1, "b": 1, "c": 0})


def write_table(folder, name, change):
    data = json.loads((FIXTURES / "char" / f"{name}.json").read_text())
    change(data)
    (folder / f"{name}.json").write_text(json.dumps(data))


def test_truth_tables_from_the_fixture():
    functions = netlist.read_functions(FIXTURES / "char", [XNOR2, NAND2, XNOR2])
    assert sorted(functions) == [NAND2, XNOR2]
    assert functions[XNOR2].inputs == ("A", "B")
    assert functions[XNOR2].output == "Y"
    assert functions[XNOR2].truth == {(0, 0): 1, (0, 1): 0, (1, 0): 0, (1, 1): 1}
    assert functions[XNOR2].conditional
    assert not functions[NAND2].conditional


@pytest.mark.parametrize("change, message", [
    (lambda data: data.pop("truth"), "key 'truth' is missing"),
    (lambda data: data.pop("inputs"), "key 'inputs' is missing"),
    (lambda data: data["truth"].pop(), "3 rows, not 4"),
    (lambda data: data["truth"].__setitem__(3, data["truth"][2]), "appears twice"),
    (lambda data: data["truth"][0].__setitem__("Y", 2), "level other than 0 or 1"),
    (lambda data: data["truth"][0]["inputs"].pop("B"), "does not give every input once"),
    (lambda data: data.__setitem__("outputs", ["Y", "Z"]), "do not name one pin"),
    (lambda data: data.__setitem__("cell", NAND2), f"records cell {NAND2}"),
    (lambda data: [row.__setitem__("Y", 1 - row["inputs"]["A"]) for row in data["truth"]], "follow B"),
])
def test_garbled_truth_tables_fail(tmp_path, change, message):
    write_table(tmp_path, XNOR2, change)
    with pytest.raises(NetlistError, match=message):
        netlist.read_functions(tmp_path, [XNOR2])


def test_missing_truth_table_fails(tmp_path):
    with pytest.raises(NetlistError, match="no truth table for sky130_fd_sc_hd__nand3_2"):
        netlist.read_functions(FIXTURES / "char", [XNOR2, "sky130_fd_sc_hd__nand3_2"])
    (tmp_path / f"{XNOR2}.json").write_text("{")
    with pytest.raises(NetlistError, match="not JSON"):
        netlist.read_functions(tmp_path, [XNOR2])
