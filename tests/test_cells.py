import itertools

import pytest

from epsilon_sheet import cells
from epsilon_sheet.config import cell_list
from epsilon_sheet.kit import Kit

NAND3 = """.subckt sky130_fd_sc_hd__nand3_2 A B C VGND VNB VPB VPWR Y
X0 a_277_47# C VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR C Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X2 a_277_47# B a_27_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X6 Y A a_27_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X7 VPWR B Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X9 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends"""


def table(inputs, rule):
    return {bits: rule(dict(zip(inputs, bits))) for bits in itertools.product((0, 1), repeat=len(inputs))}


def test_pins_from_the_transistors():
    inputs, output = cells.pin_directions(["A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "Y"], NAND3)
    assert inputs == ["A", "B", "C"]
    assert output == "Y"


def test_a_port_on_no_device_fails():
    with pytest.raises(cells.LogicError):
        cells.pin_directions(["A", "B", "C", "D", "VGND", "VNB", "VPB", "VPWR", "Y"], NAND3)


def test_logic_levels_just_inside_and_past_ten_percent():
    assert cells.logic_value(0.179, 1.8, "x") == 0
    assert cells.logic_value(1.621, 1.8, "x") == 1
    with pytest.raises(cells.LogicError, match="inv_1 A=1"):
        cells.logic_value(0.181, 1.8, "inv_1 A=1")
    with pytest.raises(cells.LogicError):
        cells.logic_value(1.619, 1.8, "x")


def test_nand3_has_one_state_per_pin():
    inputs = ["A", "B", "C"]
    states = cells.sensitising_states(inputs, table(inputs, lambda v: 1 - (v["A"] & v["B"] & v["C"])))
    assert [(s.pin, s.when, s.sense) for s in states] == [
        ("A", "B&C", "negative_unate"), ("B", "A&C", "negative_unate"), ("C", "A&B", "negative_unate")]
    assert not cells.conditional(states)


def test_a21oi_b1_has_three_states():
    inputs = ["A1", "A2", "B1"]
    states = cells.sensitising_states(inputs, table(inputs, lambda v: 1 - ((v["A1"] & v["A2"]) | v["B1"])))
    assert [s.when for s in states if s.pin == "B1"] == ["!A1&!A2", "!A1&A2", "A1&!A2"]


def test_xnor_changes_sense_with_the_side_state():
    inputs = ["A", "B"]
    states = cells.sensitising_states(inputs, table(inputs, lambda v: 1 - (v["A"] ^ v["B"])))
    senses = {(s.pin, s.when): s.sense for s in states}
    assert senses[("A", "B")] == "positive_unate"
    assert senses[("A", "!B")] == "negative_unate"
    assert cells.conditional(states)


def test_a_pin_that_never_matters_fails():
    inputs = ["A", "B"]
    with pytest.raises(cells.LogicError, match="B"):
        cells.sensitising_states(inputs, table(inputs, lambda v: 1 - v["A"]))


def test_functions_reproduce_their_truth_tables():
    cases = {
        ("A",): lambda v: 1 - v["A"],
        ("A", "B", "C"): lambda v: 1 - (v["A"] & v["B"] & v["C"]),
        ("A", "B"): lambda v: 1 - (v["A"] ^ v["B"]),
        ("A1", "A2", "B1"): lambda v: 1 - ((v["A1"] & v["A2"]) | v["B1"]),
        ("A0", "A1", "S"): lambda v: 1 - (v["A1"] if v["S"] else v["A0"]),
    }
    for inputs, rule in cases.items():
        truth = table(list(inputs), rule)
        expression = cells.function(list(inputs), truth)
        for bits, value in truth.items():
            assert cells.evaluate(expression, dict(zip(inputs, bits))) == value, expression


def test_nand3_function_text():
    inputs = ["A", "B", "C"]
    assert cells.function(inputs, table(inputs, lambda v: 1 - (v["A"] & v["B"] & v["C"]))) == \
        "(!A) | (!B) | (!C)"


def kit_states():
    kit = Kit()
    found = {}
    for name in cell_list():
        ports, text = kit.subcircuit(name)
        inputs, output = cells.pin_directions(ports, text)
        found[name.removeprefix("sky130_fd_sc_hd__")] = cells.sensitising_states(
            inputs, kit.functional_outputs(name, inputs, output))
    return found


def test_the_ten_cells_have_thirty_three_arc_states_from_the_kit_verilog():
    found = kit_states()
    assert {name: len(states) for name, states in found.items()} == {
        "inv_16": 1, "nand3_2": 3, "a21oi_4": 5, "o211ai_1": 8, "mux2i_1": 6, "xnor2_2": 4,
        "inv_1": 1, "buf_1": 1, "nand2_1": 2, "nor2_1": 2}
    assert sum(len(states) for states in found.values()) == 33
    assert sorted(name for name, states in found.items() if cells.conditional(states)) == ["mux2i_1", "xnor2_2"]
    assert [(s.when, s.sense) for s in found["xnor2_2"] if s.pin == "A"] == [
        ("!B", "negative_unate"), ("B", "positive_unate")]
    assert [s.when for s in found["a21oi_4"] if s.pin == "B1"] == ["!A1&!A2", "!A1&A2", "A1&!A2"]
    assert [s.when for s in found["o211ai_1"] if s.pin == "B1"] == ["!A1&A2&C1", "A1&!A2&C1", "A1&A2&C1"]
