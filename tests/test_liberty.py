import copy
import math
import re
import shutil
import subprocess

import numpy as np
import pytest
from liberty.parser import parse_liberty

from epsilon_sheet.liberty import CAPACITANCE_RULE, render_library, write_library

CORNER = {"name": "tt_025C_1v80", "process": "tt", "vdd": 1.8, "temp": 25.0}

CONVENTIONS = {
    "time_unit": "1ns", "voltage_unit": "1V", "current_unit": "1mA", "leakage_power_unit": "1nW",
    "pulling_resistance_unit": "1kohm", "capacitive_load_unit": (1.0, "pf"), "delay_model": "table_lookup",
    "input_threshold_pct_rise": 50.0, "input_threshold_pct_fall": 50.0,
    "output_threshold_pct_rise": 50.0, "output_threshold_pct_fall": 50.0,
    "slew_lower_threshold_pct_rise": 20.0, "slew_lower_threshold_pct_fall": 20.0,
    "slew_upper_threshold_pct_rise": 80.0, "slew_upper_threshold_pct_fall": 80.0,
    "slew_derate_from_library": 1.0, "nom_process": 1.0, "nom_voltage": 1.8, "nom_temperature": 25.0,
    "default_max_transition": 1.5, "default_fanout_load": 1.0, "in_place_swap_mode": "match_footprint",
    "voltage_map": {"VPWR": 1.8, "VGND": 0.0, "VPB": 1.8, "VNB": 0.0, "KAPWR": 1.8, "VSS": 0.0},
    "seconds_per_time_unit": 1e-9, "farads_per_cap_unit": 1e-12, "watts_per_leakage_unit": 1e-9,
}


def edge_table(slews_ps, loads_ff, offset_ps, resistance, energy_fj):
    slews = np.array(slews_ps, dtype=float)[:, None]
    loads = np.array(loads_ff, dtype=float)[None, :]
    delay_ps = offset_ps + 0.37 * slews + resistance * loads + 0.0013 * slews * loads
    transition_ps = 0.6 * offset_ps + 0.21 * slews + 1.9 * resistance * loads + 0.0007 * slews * loads
    energy_fj = energy_fj + 0.0041 * slews - 0.013 * loads + 0.00002 * slews * loads
    return {
        "slews_s": [value * 1e-12 for value in slews_ps],
        "loads_f": [value * 1e-15 for value in loads_ff],
        "delay_s": (delay_ps * 1e-12).tolist(),
        "transition_s": (transition_ps * 1e-12).tolist(),
        "energy_j": (energy_fj * 1e-15).tolist(),
    }


def inverter():
    rise = edge_table([9, 21, 48, 110, 260, 610, 1450], [0.4, 1.1, 3.2, 8.7, 23, 61, 170], 17, 6.1, 2.3)
    fall = edge_table([9, 15, 33, 70, 150, 330, 720, 1100, 1450], [0.4, 0.9, 2.5, 6.3, 16, 41, 98, 170], 11, 3.4, -0.8)
    rise["delay_s"][2][3] = 47.25e-12
    rise["energy_j"][4][5] = 3.125e-15
    fall["delay_s"][8][0] = -61.5e-12
    return {
        "cell": "sky130_fd_sc_hd__inv_1",
        "area_um2": 3.75,
        "inputs": ["A"],
        "outputs": ["Y"],
        "function": {"Y": "(!A)"},
        "leakage": [{"when": "A", "power_w": 7.3e-12}, {"when": "!A", "power_w": 0.42e-12}],
        "capacitance": {"A": {"rise_f": 2.37e-15, "fall_f": 2.21e-15}},
        "fanout_capacitance": {"A": {"rise_f": 2.61e-15, "fall_f": 1.93e-15}},
        "max_capacitance_f": {"Y": 0.17e-12},
        "max_transition_s": 1.5e-9,
        "arcs": [{"related_pin": "A", "pin": "Y", "sense": "negative_unate", "when": None,
                  "rise": rise, "fall": fall}],
    }


def nand3():
    slews = [11, 26, 57, 130, 290, 640, 1480]
    loads = [0.6, 1.7, 4.4, 11, 27, 52, 84]
    states = [f"{'' if a else '!'}A&{'' if b else '!'}B&{'' if c else '!'}C"
              for a in (0, 1) for b in (0, 1) for c in (0, 1)]
    arcs = []
    for index, (pin, when) in enumerate((("A", "B&C"), ("B", None), ("C", None))):
        arcs.append({"related_pin": pin, "pin": "Y", "sense": "negative_unate", "when": when,
                     "rise": edge_table(slews, loads, 24 + 3 * index, 5.2, 4.1 + index),
                     "fall": edge_table(slews, loads, 29 + 2 * index, 4.6, -1.7 + index)})
    return {
        "cell": "sky130_fd_sc_hd__nand3_2",
        "area_um2": 8.76,
        "inputs": ["A", "B", "C"],
        "outputs": ["Y"],
        "function": {"Y": "(!A) | (!B) | (!C)"},
        "leakage": [{"when": when, "power_w": (3.1 + 1.7 * index) * 1e-12} for index, when in enumerate(states)],
        "capacitance": {"A": {"rise_f": 4.41e-15, "fall_f": 4.23e-15}, "B": {"rise_f": 4.52e-15, "fall_f": 4.36e-15},
                        "C": {"rise_f": 4.63e-15, "fall_f": 4.47e-15}},
        "fanout_capacitance": {"A": {"rise_f": 4.71e-15, "fall_f": 3.62e-15},
                               "B": {"rise_f": 4.83e-15, "fall_f": 3.74e-15},
                               "C": {"rise_f": 4.95e-15, "fall_f": 3.86e-15}},
        "max_capacitance_f": {"Y": 0.0845e-12},
        "max_transition_s": 1.5e-9,
        "arcs": arcs,
    }


def render(corner=CORNER, conventions=CONVENTIONS, cells=None):
    return render_library("epsilon_test", corner, conventions, cells if cells is not None else [inverter(), nand3()])


def parsed(**arguments):
    return parse_liberty(render(**arguments))


def inverter_output(library):
    return library.get_group("cell", "sky130_fd_sc_hd__inv_1").get_group("pin", "Y")


def test_tables_read_back_in_library_units(tmp_path):
    path = tmp_path / "epsilon_test.lib"
    write_library(path, "epsilon_test", CORNER, CONVENTIONS, [inverter(), nand3()])
    library = parse_liberty(path.read_text())
    output = inverter_output(library)
    timing = output.get_group("timing")
    power = output.get_group("internal_power")

    cell_rise = timing.get_group("cell_rise")
    assert cell_rise.get_array("values").shape == (7, 7)
    assert cell_rise.get_array("values")[2, 3] == pytest.approx(0.04725, abs=1e-9)
    assert cell_rise.get_array("index_2")[0, 6] == pytest.approx(0.17, abs=1e-9)

    cell_fall = timing.get_group("cell_fall")
    fall = cell_fall.get_array("values")
    assert fall.shape == (9, 8)
    assert np.unique(fall).size == fall.size
    assert fall[8, 0] == pytest.approx(-0.0615, abs=1e-9)
    assert cell_fall.get_array("index_1")[0, 8] == pytest.approx(1.45, abs=1e-9)

    transition = inverter()["arcs"][0]["rise"]["transition_s"][5][1] / 1e-9
    assert timing.get_group("rise_transition").get_array("values")[5, 1] == pytest.approx(transition, rel=1e-6, abs=0)
    assert power.get_group("rise_power").get_array("values")[4, 5] == pytest.approx(0.003125, abs=1e-9)
    assert power.get_group("fall_power").get_array("values").shape == (9, 8)

    pin = library.get_group("cell", "sky130_fd_sc_hd__inv_1").get_group("pin", "A")
    assert pin["capacitance"] == pytest.approx(0.00229, abs=1e-9)
    assert pin["rise_capacitance"] == pytest.approx(0.00261, abs=1e-9)
    assert pin["fall_capacitance"] == pytest.approx(0.00193, abs=1e-9)
    assert output["max_capacitance"] == pytest.approx(0.17, abs=1e-9)


def test_conditional_arc_and_leakage_mean():
    cell = parsed().get_group("cell", "sky130_fd_sc_hd__nand3_2")
    assert cell["cell_leakage_power"] == pytest.approx(0.00905, abs=1e-9)
    assert len(cell.get_groups("leakage_power")) == 8
    output = cell.get_group("pin", "Y")
    conditional = [timing for timing in output.get_groups("timing") if "when" in timing]
    assert [(timing["related_pin"], timing["when"], timing["sdf_cond"]) for timing in conditional] == \
        [("A", "B&C", "B&C")]
    assert sorted(group["related_pin"].value for group in output.get_groups("internal_power")) == ["A", "B", "C"]


def test_units_follow_conventions():
    conventions = dict(CONVENTIONS, time_unit="1ps", seconds_per_time_unit=1e-12, capacitive_load_unit=(1.0, "ff"),
                       farads_per_cap_unit=1e-15, leakage_power_unit="1pW", watts_per_leakage_unit=1e-12)
    library = parsed(conventions=conventions)
    assert library.get_attributes("capacitive_load_unit") == [[1, "ff"]]
    output = inverter_output(library)
    delay = output.get_group("timing").get_group("cell_rise").get_array("values")
    assert delay[2, 3] == pytest.approx(47.25, rel=1e-6, abs=0)
    energy = output.get_group("internal_power").get_group("rise_power").get_array("values")
    assert energy[4, 5] == pytest.approx(3.125, rel=1e-6, abs=0)
    cell = library.get_group("cell", "sky130_fd_sc_hd__inv_1")
    assert cell.get_group("pin", "A")["capacitance"] == pytest.approx(2.29, rel=1e-6, abs=0)
    assert cell["cell_leakage_power"] == pytest.approx(3.86, rel=1e-6, abs=0)


def test_unit_that_disagrees_with_its_factor_fails():
    with pytest.raises(ValueError, match="time_unit 1ns disagrees with seconds_per_time_unit"):
        render(conventions=dict(CONVENTIONS, seconds_per_time_unit=1e-12))


def test_hot_corner_sets_operating_conditions():
    corner = {"name": "tt_125C_1v62", "process": "tt", "vdd": 1.62, "temp": 125.0}
    text = render(corner=corner)
    assert text.startswith("/* Generated by epsilon_sheet from ngspice runs at corner tt_125C_1v62")
    library = parse_liberty(text)
    assert library["nom_voltage"] == pytest.approx(1.62, rel=1e-6, abs=0)
    assert library["nom_temperature"] == pytest.approx(125.0, rel=1e-6, abs=0)
    assert library["default_operating_conditions"] == "tt_125C_1v62"
    conditions = library.get_group("operating_conditions", "tt_125C_1v62")
    assert conditions["voltage"] == pytest.approx(1.62, rel=1e-6, abs=0)
    assert conditions["temperature"] == pytest.approx(125.0, rel=1e-6, abs=0)
    assert conditions["process"] == pytest.approx(1.0, rel=1e-6, abs=0)
    assert conditions["tree_type"] == "balanced_tree"
    levels = {net.value: level for net, level in library.get_attributes("voltage_map")}
    assert levels == {"VPWR": 1.62, "VGND": 0, "VPB": 1.62, "VNB": 0, "KAPWR": 1.62, "VSS": 0}
    assert library["slew_upper_threshold_pct_fall"] == pytest.approx(80.0, rel=1e-6, abs=0)


def test_cold_corner_outside_the_model_range_says_so_in_its_header():
    note = "-55 C lies outside the device models' -40 to 125 C range, so every figure at tt_n55C_1v80 is extrapolated"
    corner = {"name": "tt_n55C_1v80", "process": "tt", "vdd": 1.8, "temp": -55.0, "extrapolated": note}
    head = render(corner=corner).split("library (", 1)[0]
    assert f"/* {note} */" in head
    assert "extrapolated" not in render().split("library (", 1)[0]
    with pytest.raises(ValueError, match="cannot be written as a comment"):
        render(corner=dict(corner, extrapolated="ends */ early"))


def test_each_table_names_a_template_of_its_own_shape():
    library = parse_liberty(render())
    shapes = {}
    for group in library.groups:
        if group.group_name in ("lu_table_template", "power_lut_template"):
            shapes[group.args[0]] = (len(group.get_array("index_1")[0]), len(group.get_array("index_2")[0]))
    # the inverter's fall tables are 9 by 8, and every other table is 7 by 7
    assert sorted(shapes.values()) == [(7, 7), (7, 7), (9, 8), (9, 8)]
    for cell in library.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            for timing in pin.get_groups("timing") + pin.get_groups("internal_power"):
                for table in timing.groups:
                    rows, columns = table.get_array("values").shape
                    assert shapes[table.args[0]] == (rows, columns), (cell.args[0], table.group_name)


def test_abc_reads_library(tmp_path):
    (tmp_path / "epsilon_test.lib").write_text(render())
    code, output = run_tool(["yosys-abc", "-c", "read_lib -v epsilon_test.lib"], tmp_path)
    assert code == 0, output
    # two cells are too few for ABC to map with, which it says once it has read them both
    assert "only 2 cell classes" in output, output


def run_tool(arguments, cwd):
    assert shutil.which(arguments[0]), f"{arguments[0]} is not on PATH"
    result = subprocess.run(arguments, cwd=cwd, capture_output=True, text=True, timeout=60)
    return result.returncode, result.stdout + result.stderr


def test_opensta_reads_library_and_uses_each_table_index(tmp_path):
    (tmp_path / "epsilon_test.lib").write_text(render())
    (tmp_path / "top.v").write_text(
        "module top (a, y);\n  input a;\n  output y;\n"
        "  sky130_fd_sc_hd__inv_1 u1 (.A(a), .Y(y));\nendmodule\n"
    )
    (tmp_path / "script.tcl").write_text(
        "read_liberty epsilon_test.lib\n"
        "read_verilog top.v\n"
        "link_design top\n"
        "set_input_transition 1.45 [get_ports a]\n"
        "set_load 0.0004 [get_ports y]\n"
        "report_dcalc -from u1/A -to u1/Y -digits 6\n"
    )
    code, output = run_tool(["sta", "-no_init", "-no_splash", "-exit", "script.tcl"], tmp_path)
    assert code == 0, output
    assert "warning" not in output.lower() and "error" not in output.lower(), output
    assert "Table value = -0.061500" in output


def test_yosys_reads_library(tmp_path):
    (tmp_path / "epsilon_test.lib").write_text(render())
    code, output = run_tool(["yosys", "-p", "read_liberty -lib epsilon_test.lib"], tmp_path)
    assert code == 0, output
    assert "warning" not in output.lower(), output
    assert "Imported 2 cell types" in output


def set_entry(table, key, row, column, value):
    table[key][row][column] = value


BAD_CELLS = [
    ("nan delay", 1, lambda cell: set_entry(cell["arcs"][1]["fall"], "delay_s", 3, 4, math.nan),
     "sky130_fd_sc_hd__nand3_2 arc B->Y fall delay_s: holds a value that is not finite"),
    ("infinite energy", 0, lambda cell: set_entry(cell["arcs"][0]["rise"], "energy_j", 0, 0, math.inf),
     "sky130_fd_sc_hd__inv_1 arc A->Y rise energy_j: holds a value that is not finite"),
    ("nan axis", 0, lambda cell: cell["arcs"][0]["rise"]["loads_f"].__setitem__(2, math.nan),
     "sky130_fd_sc_hd__inv_1 arc A->Y rise loads_f: holds a value that is not finite"),
    ("infinite leakage", 1, lambda cell: cell["leakage"][2].__setitem__("power_w", math.inf),
     "sky130_fd_sc_hd__nand3_2 leakage[2] power_w: value inf is not finite"),
    ("nan capacitance", 1, lambda cell: cell["capacitance"]["C"].__setitem__("fall_f", math.nan),
     "sky130_fd_sc_hd__nand3_2 capacitance C fall_f: value nan is not finite"),
    ("missing row", 0, lambda cell: cell["arcs"][0]["fall"]["transition_s"].pop(),
     "sky130_fd_sc_hd__inv_1 arc A->Y fall transition_s: shape (8, 8) does not match 9 slews by 8 loads"),
    ("transposed table", 0,
     lambda cell: cell["arcs"][0]["fall"].__setitem__("energy_j", np.transpose(cell["arcs"][0]["fall"]["energy_j"])),
     "sky130_fd_sc_hd__inv_1 arc A->Y fall energy_j: shape (8, 9) does not match 9 slews by 8 loads"),
    ("ragged row", 1, lambda cell: cell["arcs"][2]["rise"]["energy_j"][4].pop(),
     "sky130_fd_sc_hd__nand3_2 arc C->Y rise energy_j: not a table of numbers"),
    ("text entry", 1, lambda cell: set_entry(cell["arcs"][2]["rise"], "transition_s", 0, 0, "fast"),
     "sky130_fd_sc_hd__nand3_2 arc C->Y rise transition_s: not a table of numbers"),
    ("repeated load", 1,
     lambda cell: cell["arcs"][1]["rise"]["loads_f"].__setitem__(3, cell["arcs"][1]["rise"]["loads_f"][2]),
     "sky130_fd_sc_hd__nand3_2 arc B->Y rise loads_f: axis is not strictly ascending"),
    ("descending slews", 0, lambda cell: cell["arcs"][0]["fall"]["slews_s"].reverse(),
     "sky130_fd_sc_hd__inv_1 arc A->Y fall slews_s: axis is not strictly ascending"),
    ("unknown sense", 1, lambda cell: cell["arcs"][1].__setitem__("sense", "negative"),
     "sky130_fd_sc_hd__nand3_2 arc B->Y: sense 'negative' is not one of"),
    ("related pin is the output", 0, lambda cell: cell["arcs"][0].__setitem__("related_pin", "Y"),
     "sky130_fd_sc_hd__inv_1 arcs[0]: related_pin 'Y' is not an input"),
    ("related pin unknown", 1, lambda cell: cell["arcs"][2].__setitem__("related_pin", "D"),
     "sky130_fd_sc_hd__nand3_2 arcs[2]: related_pin 'D' is not an input"),
    ("missing edge", 1, lambda cell: cell["arcs"][0].pop("fall"),
     "sky130_fd_sc_hd__nand3_2 arc A->Y when B&C: missing fall edge"),
    ("missing table", 0, lambda cell: cell["arcs"][0]["rise"].pop("transition_s"),
     "sky130_fd_sc_hd__inv_1 arc A->Y rise: missing field 'transition_s'"),
    ("when names the related pin", 1, lambda cell: cell["arcs"][0].__setitem__("when", "A&C"),
     "sky130_fd_sc_hd__nand3_2 arc A->Y when: 'A&C' names 'A'"),
    ("when outside SDF syntax", 1, lambda cell: cell["arcs"][0].__setitem__("when", "B*C"),
     "sky130_fd_sc_hd__nand3_2 arc A->Y when: 'B*C' holds characters"),
    ("function names another pin", 1, lambda cell: cell["function"].__setitem__("Y", "(!A) | (!D)"),
     "sky130_fd_sc_hd__nand3_2 function Y: '(!A) | (!D)' names 'D'"),
    ("arc given twice", 1, lambda cell: cell["arcs"].append(copy.deepcopy(cell["arcs"][1])),
     "sky130_fd_sc_hd__nand3_2 arcs: B->Y when None is given twice"),
    ("missing pin capacitance", 1, lambda cell: cell["capacitance"].pop("C"),
     "sky130_fd_sc_hd__nand3_2 capacitance: missing field 'C'"),
    ("missing fanout figures", 0, lambda cell: cell.pop("fanout_capacitance"),
     "sky130_fd_sc_hd__inv_1: missing field 'fanout_capacitance'"),
    ("missing fanout pin", 1, lambda cell: cell["fanout_capacitance"].pop("B"),
     "sky130_fd_sc_hd__nand3_2 fanout_capacitance: missing field 'B'"),
    ("nan fanout figure", 1, lambda cell: cell["fanout_capacitance"]["A"].__setitem__("rise_f", math.nan),
     "sky130_fd_sc_hd__nand3_2 fanout_capacitance A rise_f: value nan is not finite"),
    ("negative fanout figure", 0, lambda cell: cell["fanout_capacitance"]["A"].__setitem__("fall_f", -1e-15),
     "sky130_fd_sc_hd__inv_1 fanout_capacitance A: fall_f must be positive"),
    ("zero fanout figure", 1, lambda cell: cell["fanout_capacitance"]["C"].__setitem__("rise_f", 0.0),
     "sky130_fd_sc_hd__nand3_2 fanout_capacitance C: rise_f must be positive"),
    ("zero pin charge", 0, lambda cell: cell["capacitance"]["A"].__setitem__("fall_f", 0.0),
     "sky130_fd_sc_hd__inv_1 capacitance A: fall_f must be positive"),
    ("no leakage states", 0, lambda cell: cell.__setitem__("leakage", []),
     "sky130_fd_sc_hd__inv_1 leakage: no input states given"),
]


@pytest.mark.parametrize("label, target, damage, message", BAD_CELLS, ids=[case[0] for case in BAD_CELLS])
def test_bad_cell_fails_naming_cell_and_field(label, target, damage, message):
    cells = [inverter(), nand3()]
    damage(cells[target])
    with pytest.raises(ValueError, match=re.escape(message)):
        render(cells=cells)


BAD_SETUPS = [
    ("corner without temperature", {"name": "tt_025C_1v80", "process": "tt", "vdd": 1.8}, CONVENTIONS,
     "corner tt_025C_1v80: missing field 'temp'"),
    ("nan corner supply", dict(CORNER, vdd=math.nan), CONVENTIONS, "corner tt_025C_1v80 vdd: value nan is not finite"),
    ("missing derate", CORNER, {key: value for key, value in CONVENTIONS.items() if key != "slew_derate_from_library"},
     "conventions: missing field 'slew_derate_from_library'"),
    ("voltage map without VNB", CORNER,
     dict(CONVENTIONS, voltage_map={"VPWR": 1.8, "VGND": 0.0, "VPB": 1.8}),
     "conventions voltage_map: missing net VNB"),
    ("garbled time unit", CORNER, dict(CONVENTIONS, time_unit="ns1"), "conventions time_unit: cannot read unit 'ns1'"),
]


@pytest.mark.parametrize("label, corner, conventions, message", BAD_SETUPS, ids=[case[0] for case in BAD_SETUPS])
def test_bad_corner_or_conventions_fail(label, corner, conventions, message):
    with pytest.raises(ValueError, match=re.escape(message)):
        render(corner=corner, conventions=conventions)


def test_axis_just_ascending_passes():
    cell = nand3()
    loads = cell["arcs"][1]["rise"]["loads_f"]
    loads[3] = loads[2] * (1 + 1e-9)
    render(cells=[cell])


def test_header_states_which_capacitance_the_pins_hold():
    head = render().split("library (", 1)[0]
    assert f"/* {CAPACITANCE_RULE} */" in head
    for words in ("keeps the worst relative error least, in a driver's delay and in the delay from the driver's input "
                  "to the copies' output", "the copy's own table delay at the driver's slew",
                  "An exact tie keeps the charge"):
        assert words in CAPACITANCE_RULE
    assert "*/" not in CAPACITANCE_RULE
    assert head.count("/*") == head.count("*/") == 2
