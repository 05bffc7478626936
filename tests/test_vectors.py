import itertools
import json
import re
from pathlib import Path

import pytest

from epsilon_sheet import cells, netlist, vectors
from epsilon_sheet.netlist import CellFunction
from epsilon_sheet.vectors import LOWEST, VectorError

FIXTURES = Path(__file__).parent / "fixtures" / "paths"
DIGEST = "0123456789abcdef" * 4


def cell(name, inputs, rule):
    truth = {bits: rule(dict(zip(inputs, bits))) for bits in itertools.product((0, 1), repeat=len(inputs))}
    states = cells.sensitising_states(list(inputs), truth)
    return CellFunction(name, tuple(inputs), "Y", truth, cells.conditional(states))


FUNCTIONS = {function.name: function for function in (
    cell("inv", ["A"], lambda v: 1 - v["A"]),
    cell("nand2", ["A", "B"], lambda v: 1 - (v["A"] & v["B"])),
    cell("nand3", ["A", "B", "C"], lambda v: 1 - (v["A"] & v["B"] & v["C"])),
    cell("nor2", ["A", "B"], lambda v: 1 - (v["A"] | v["B"])),
    cell("xnor2", ["A", "B"], lambda v: 1 - (v["A"] ^ v["B"])),
    cell("mux2i", ["A0", "A1", "S"], lambda v: 1 - (v["A1"] if v["S"] else v["A0"])),
)}


def instance(cell_name, name, **pins):
    connections = ",\n".join(f"    .{pin}({net})" for pin, net in pins.items())
    return f"  {cell_name} {name} (\n{connections}\n  );\n"


# y = xnor(p1, nand(p0, q)) and z = q ? p1 : p0 by two nand paths from q. u meets its own inverse in
# _7_, whose output k is always 1, so u reaches z in the structure and never toggles it. In _9_,
# x = xnor(q, q | !p0) = q | p0, and its pin B is held at 0 only while q is 0, so "A with B=0" and
# "B with A=1" never happen.
PICK = ("module pick(PORTS);\n  input [1:0] p;\n  input q;\n  input u;\n  output y;\n  output z;\n  output x;\n"
        "  wire m;\n  wire nq;\n  wire ha;\n  wire hb;\n  wire nu;\n  wire k;\n"
        + instance("nand2", "_1_", A="p[0]", B="q", Y="m")
        + instance("xnor2", "_2_", A="p[1]", B="m", Y="y")
        + instance("inv", "_3_", A="q", Y="nq")
        + instance("nand2", "_4_", A="q", B="p[1]", Y="ha")
        + instance("nand2", "_5_", A="nq", B="p[0]", Y="hb")
        + instance("inv", "_6_", A="u", Y="nu")
        + instance("nand2", "_7_", A="u", B="nu", Y="k")
        + instance("nand3", "_8_", A="ha", B="hb", C="k", Y="z")
        + instance("xnor2", "_9_", A="q", B="hb", Y="x")
        + "endmodule\n")


def pick(ports="p, q, u, y, z, x"):
    return netlist.read_verilog(PICK.replace("PORTS", ports))


def by_name(finding):
    return {vector.name: vector for vector in finding.vectors}


def test_pick_finds_the_worked_list():
    finding = vectors.find_vectors(pick(), FUNCTIONS)
    assert [vector.name for vector in finding.vectors] == [
        "p1_rise_y_000", "p1_rise_z_010", "p1_fall_y_000", "p1_fall_z_010",
        "p0_rise_y_010", "p0_rise_z_000", "p0_rise_x_000", "p0_fall_y_010", "p0_fall_z_000", "p0_fall_x_000",
        "q_rise_y_010", "q_rise_z_010", "q_rise_x_000", "q_fall_y_010", "q_fall_z_010", "q_fall_x_000",
        "p1_rise_y_110", "p1_fall_y_110", "p0_fall_y_110", "p0_rise_y_110"]
    assert [vector.reason for vector in finding.vectors[16:]] == [
        "_2_ A with B=0, rise", "_2_ A with B=0, fall", "_2_ B with A=1, rise", "_2_ B with A=1, fall"]
    assert all(vector.reason == LOWEST for vector in finding.vectors[:16])
    assert finding.unreached == ("u",)
    assert finding.uncovered == (
        "_9_ A with B=0, rise", "_9_ A with B=0, fall", "_9_ B with A=1, rise", "_9_ B with A=1, fall")
    assert finding.inputs == ("p[1]", "p[0]", "q", "u")
    assert finding.outputs == ("y", "z", "x")


def test_reconvergent_select_takes_the_lowest_side():
    # q moves z only while p1 and p0 differ, and 010 lies below 100
    vector = by_name(vectors.find_vectors(pick(), FUNCTIONS))["q_rise_z_010"]
    assert (vector.input, vector.edge, vector.output, vector.output_edge) == ("q", "rise", "z", "fall")
    assert vector.held == (("p[1]", 0), ("p[0]", 1), ("u", 0))
    assert vector.toggles == ("_1_/B", "_1_/Y", "_3_/A", "_3_/Y", "_4_/A", "_2_/B", "_2_/Y", "_5_/A", "_5_/Y",
                              "_8_/B", "_8_/Y", "_9_/A", "_9_/B")


def test_second_xnor_state_needs_a_higher_side():
    found = by_name(vectors.find_vectors(pick(), FUNCTIONS))
    # With p0 = q = 1, m is 0 and y follows !p1, and z follows p1 through _4_
    vector = found["p1_rise_y_110"]
    assert vector.held == (("p[0]", 1), ("q", 1), ("u", 0))
    assert vector.output_edge == "fall"
    assert vector.toggles == ("_4_/B", "_4_/Y", "_2_/A", "_2_/Y", "_8_/A", "_8_/Y")
    # With p1 = 1, y follows m, and m rises as p0 falls
    vector = found["p0_fall_y_110"]
    assert vector.held == (("p[1]", 1), ("q", 1), ("u", 0))
    assert vector.output_edge == "rise"


def test_ties_go_to_the_earlier_port():
    # p0 and q both reach _2_ B with A=1 at side 110, and the earlier port wins in either order
    assert "p0_fall_y_110" in by_name(vectors.find_vectors(pick(), FUNCTIONS))
    found = by_name(vectors.find_vectors(pick("q, p, u, y, z, x"), FUNCTIONS))
    assert found["q_fall_y_110"].reason == "_2_ B with A=1, rise"
    assert found["q_fall_y_110"].held == (("p[1]", 1), ("p[0]", 1), ("u", 0))
    assert not any(name.startswith("p0_fall_y_") and found[name].reason != LOWEST for name in found)


# o = a & (b ^ c), so a moves o with b, c at 01 and at 10
MASK = ("module mask(PORTS);\n  input a;\n  input b;\n  input c;\n  output o;\n  wire e;\n  wire na;\n"
        + instance("xnor2", "g1", A="b", B="c", Y="e")
        + instance("inv", "g2", A="a", Y="na")
        + instance("nor2", "g3", A="e", B="na", Y="o")
        + "endmodule\n")


@pytest.mark.parametrize("ports, held", [
    ("a, b, c, o", (("b", 0), ("c", 1))),
    ("a, c, b, o", (("c", 0), ("b", 1))),
])
def test_lower_of_two_sides_in_both_port_orders(ports, held):
    found = by_name(vectors.find_vectors(netlist.read_verilog(MASK.replace("PORTS", ports)), FUNCTIONS))
    assert found["a_rise_o_01"].held == held
    assert found["a_rise_o_01"].output_edge == "rise"
    assert "a_rise_o_10" not in found


# n = !(!(i0 & t) & i1) and o = xnor(n, s). To move n with s = 1, i1 needs side 010 and i0 needs 111,
# so taking input bits before side values would pick i0. Output w comes first and only t moves it.
ORDER = ("module order(i0, i1, s, t, w, o);\n  input i0;\n  input i1;\n  input s;\n  input t;\n  output w;\n"
         "  output o;\n  wire a;\n  wire n;\n"
         + instance("inv", "g0", A="t", Y="w")
         + instance("nand2", "g1", A="i0", B="t", Y="a")
         + instance("nand2", "g2", A="a", B="i1", Y="n")
         + instance("xnor2", "g3", A="n", B="s", Y="o")
         + "endmodule\n")


def test_side_value_comes_before_the_input_bit():
    finding = vectors.find_vectors(netlist.read_verilog(ORDER), FUNCTIONS)
    assert [(vector.name, vector.reason) for vector in finding.vectors] == [
        ("i0_rise_o_101", LOWEST), ("i0_fall_o_101", LOWEST), ("i1_rise_o_000", LOWEST), ("i1_fall_o_000", LOWEST),
        ("s_rise_o_000", LOWEST), ("s_fall_o_000", LOWEST),
        ("t_rise_w_000", LOWEST), ("t_rise_o_110", LOWEST), ("t_fall_w_000", LOWEST), ("t_fall_o_110", LOWEST),
        ("i1_fall_o_010", "g3 A with B=1, rise"), ("i1_rise_o_010", "g3 A with B=1, fall"),
        ("s_rise_o_010", "g3 B with A=0, rise"), ("s_fall_o_010", "g3 B with A=0, fall")]
    assert finding.uncovered == ()


def test_a_side_pin_that_moves_does_not_hold_its_state():
    # S and A0 share net i, so every state that holds one of them while the other moves is out of reach
    text = "module tie(i, j, o);\n  input i;\n  input j;\n  output o;\n" + instance(
        "mux2i", "g", A0="i", A1="j", S="i", Y="o") + "endmodule\n"
    finding = vectors.find_vectors(netlist.read_verilog(text), FUNCTIONS)
    assert [vector.name for vector in finding.vectors] == ["i_rise_o_1", "i_fall_o_1", "j_rise_o_1", "j_fall_o_1"]
    assert finding.uncovered == tuple(f"g {state}, {edge}" for state in (
        "A0 with A1=0 S=0", "A0 with A1=1 S=0", "A1 with A0=0 S=1", "S with A0=0 A1=1", "S with A0=1 A1=0")
        for edge in vectors.EDGES)


def test_cmp4_vectors():
    design = netlist.read_verilog((FIXTURES / "cmp4.v").read_text())
    functions = netlist.read_functions(FIXTURES / "char", {item.cell for item in design.instances})
    finding = vectors.find_vectors(design, functions)
    found = by_name(finding)
    assert finding.unreached == ()
    assert finding.uncovered == ()
    # Every bit moves every output, so rule one gives 8 bits x 2 edges x 3 outputs
    lowest = [vector for vector in finding.vectors if vector.reason == LOWEST]
    assert len(lowest) == 48
    assert {(vector.input, vector.output) for vector in lowest} == set(itertools.product(design.inputs, design.outputs))
    # a3 moves eq whenever a[2:0] equals b[2:0], which holds with all seven side bits at 0
    vector = found["a3_rise_eq_0000000"]
    assert vector.reason == LOWEST
    assert vector.output_edge == "fall"
    assert vector.held == (("a[2]", 0), ("a[1]", 0), ("a[0]", 0), ("b[3]", 0), ("b[2]", 0), ("b[1]", 0), ("b[0]", 0))
    # The lowest sides of a3 and b3 hold b3 and a3 at 0, so _43_ with its other pin at 1 needs b3 = 1 or a3 = 1
    assert found["a3_rise_eq_0001000"].reason == "_43_ A with B=1, rise"
    assert found["b3_rise_eq_1000000"].reason == "_43_ B with A=1, rise"
    assert found["a2_rise_eq_0000100"].reason == "_39_ A with B=1, rise"
    assert found["b2_rise_eq_0100000"].reason == "_39_ B with A=1, rise"
    assert len(finding.vectors) - len(lowest) == 8
    for name in ("_39_", "_43_"):
        item = next(entry for entry in design.instances if entry.name == name)
        assert item.cell == "sky130_fd_sc_hd__xnor2_2"
        for pin, other in (("A", "B"), ("B", "A")):
            for level, edge in itertools.product((0, 1), vectors.EDGES):
                assert any(covers(design, functions, vector, item, pin, other, level, edge)
                           for vector in finding.vectors), (name, pin, level, edge)


def covers(design, functions, vector, item, pin, other, level, edge):
    held = dict(vector.held)
    first = 0 if vector.edge == "rise" else 1
    before = netlist.evaluate(design, functions, {**held, vector.input: first})
    after = netlist.evaluate(design, functions, {**held, vector.input: 1 - first})
    moved = (0, 1) if edge == "rise" else (1, 0)
    return ((before[item.net(pin)], after[item.net(pin)]) == moved
            and before[item.net(other)] == after[item.net(other)] == level
            and before[item.net("Y")] != after[item.net("Y")]
            and before[vector.output] != after[vector.output])


def test_inputs_up_to_the_limit():
    def wide(count):
        ports = ", ".join(f"i{index}" for index in range(count))
        lines = [f"module wide({ports}, o);"] + [f"  input i{index};" for index in range(count)]
        return "\n".join(lines + ["  output o;", instance("inv", "g", A="i0", Y="o"), "endmodule"])

    finding = vectors.find_vectors(netlist.read_verilog(wide(vectors.MAX_INPUTS)), FUNCTIONS)
    assert [vector.name for vector in finding.vectors] == ["i0_rise_o_00000000000", "i0_fall_o_00000000000"]
    assert len(finding.unreached) == vectors.MAX_INPUTS - 1
    with pytest.raises(VectorError, match="13 input bits"):
        vectors.find_vectors(netlist.read_verilog(wide(vectors.MAX_INPUTS + 1)), FUNCTIONS)


def test_two_vectors_of_one_name_fail():
    # a[1] rising with a[0] and a1 low and a1 rising with a[1] and a[0] low are both a1_rise_o_00
    text = ("module clash(a, a1, o);\n  input [1:0] a;\n  input a1;\n  output o;\n"
            + instance("xnor2", "g", A="a[1]", B="a1", Y="o") + "endmodule\n")
    with pytest.raises(VectorError, match=re.escape("give the vector names ['a1_fall_o_00', 'a1_rise_o_00']")):
        vectors.find_vectors(netlist.read_verilog(text), FUNCTIONS)


def test_broken_logic_fails():
    functions = dict(FUNCTIONS)
    del functions["nand3"]
    with pytest.raises(VectorError, match="no logic for cell nand3"):
        vectors.find_vectors(pick(), functions)


def test_record_round_trip():
    finding = vectors.find_vectors(pick(), FUNCTIONS)
    record = json.loads(json.dumps(vectors.write_vectors(finding, DIGEST)))
    assert vectors.read_vectors(record) == finding
    assert vectors.read_vectors(record, DIGEST) == finding
    with pytest.raises(VectorError, match="not " + "f" * 64):
        vectors.read_vectors(record, "f" * 64)
    with pytest.raises(VectorError, match="not a sha256"):
        vectors.write_vectors(finding, "f" * 63)


def spoil(record, change):
    record = json.loads(json.dumps(record))
    change(record)
    return record


@pytest.mark.parametrize("change, message", [
    (lambda data: data.pop("uncovered"), "lacks \\['uncovered'\\]"),
    (lambda data: data["vectors"][0].pop("held"), "lacks \\['held'\\]"),
    (lambda data: data["vectors"].append(data["vectors"][0]), "given twice"),
    (lambda data: data["vectors"][0]["held"].pop(), "not the other inputs"),
    (lambda data: data["vectors"][0]["held"].reverse(), "not the other inputs"),
    (lambda data: data["vectors"][0]["held"].__setitem__(0, ["q", 0]), "not the other inputs"),
    (lambda data: data["vectors"][0]["held"][0].__setitem__(1, 2), "level other than 0 or 1"),
    (lambda data: data["vectors"][0]["held"][0].__setitem__(1, True), "level other than 0 or 1"),
    (lambda data: data["vectors"][0].__setitem__("edge", "up"), "edges 'up'"),
    (lambda data: data["vectors"][0].__setitem__("output_edge", "down"), "'down'"),
    (lambda data: data["vectors"][0].__setitem__("output", "w"), "not a port bit"),
    (lambda data: data["vectors"][0].__setitem__("name", "p1_rise_y_001"), "what p1_rise_y_000 names"),
    (lambda data: data["vectors"][0].__setitem__("reason", ""), "gives no reason"),
    (lambda data: data.__setitem__("netlist_sha256", "abc"), "not a sha256"),
    (lambda data: data.__setitem__("unreached", ["v"]), "no input"),
])
def test_garbled_records_fail(change, message):
    record = vectors.write_vectors(vectors.find_vectors(pick(), FUNCTIONS), DIGEST)
    with pytest.raises(VectorError, match=message):
        vectors.read_vectors(spoil(record, change))
