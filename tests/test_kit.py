import hashlib
import json
import re
import subprocess

import pytest

from epsilon_sheet import kit as kit_module
from epsilon_sheet.kit import HEADER_NUMBERS, HEADER_STRINGS, Kit, KitError

PICOSECOND = 1e-12
FEMTOFARAD = 1e-15

CELLS = ["inv_1", "inv_16", "nand3_2", "a21oi_4", "o211ai_1", "mux2i_1", "xnor2_2", "buf_1", "nand2_1", "nor2_1"]


HEADER = {
    "delay_model": '"table_lookup"', "time_unit": '"1ns"', "voltage_unit": '"1V"',
    "leakage_power_unit": '"1nW"', "current_unit": '"1mA"', "pulling_resistance_unit": '"1kohm"',
    "default_fanout_load": "1.0", "default_max_transition": "1.5", "in_place_swap_mode": '"match_footprint"',
    "input_threshold_pct_fall": "50.0", "input_threshold_pct_rise": "50.0",
    "nom_process": "1.0", "nom_temperature": "25.0", "nom_voltage": "1.8",
    "output_threshold_pct_fall": "50.0", "output_threshold_pct_rise": "50.0",
    "slew_derate_from_library": "0.5",
    "slew_lower_threshold_pct_fall": "20.0", "slew_lower_threshold_pct_rise": "20.0",
    "slew_upper_threshold_pct_fall": "80.0", "slew_upper_threshold_pct_rise": "80.0",
}

PRIMITIVES = """primitive fake_not (Y, A);
    output Y;
    input A;
    table
        0 : 1;
        1 : 0;
    endtable
endprimitive
"""

# Like the kit's own models, the power-pin variants give x while their supplies float,
# so a table comes only from the FUNCTIONAL branch.
VERILOG = """`ifdef FUNCTIONAL
module sky130_fd_sc_hd__fake_inverter (Y, A);
    output Y;
    input A;
    fake_not not0 (Y, A);
endmodule

module sky130_fd_sc_hd__fake_unknown (Y, A);
    output Y;
    input A;
    assign Y = (A === 1'b1) ? 1'bx : 1'b1;
endmodule
`else
module sky130_fd_sc_hd__fake_inverter (Y, A, VPWR, VGND);
    output Y;
    input A, VPWR, VGND;
    assign Y = (VPWR === 1'b1 && VGND === 1'b0) ? ~A : 1'bx;
endmodule

module sky130_fd_sc_hd__fake_unknown (Y, A, VPWR, VGND);
    output Y;
    input A, VPWR, VGND;
    assign Y = (VPWR === 1'b1 && VGND === 1'b0) ? 1'b1 : 1'bx;
endmodule
`endif
"""


def build_kit(root, leave_out=()):
    library = root / "nokit" / "libs.ref" / "sky130_fd_sc_hd"
    header = "".join(f"    {key} : {value};\n" for key, value in HEADER.items() if key not in leave_out)
    if "capacitive_load_unit" not in leave_out:
        header += '    capacitive_load_unit(1.0, "pf");\n'
    files = {
        library / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib":
            f'library ("sky130_fd_sc_hd__tt_025C_1v80") {{\n{header}    voltage_map("VPWR", 1.8);\n}}\n',
        library / "spice" / "sky130_fd_sc_hd.spice": ".subckt sky130_fd_sc_hd__fake_inverter A Y\n.ends\n",
        library / "lef" / "sky130_fd_sc_hd.lef": "MACRO sky130_fd_sc_hd__fake_inverter\n  SIZE 1 BY 2 ;\n"
                                                  "END sky130_fd_sc_hd__fake_inverter\n",
        library / "verilog" / "sky130_fd_sc_hd.v": VERILOG,
        library / "verilog" / "primitives.v": PRIMITIVES,
        root / "nokit" / "libs.tech" / "combined" / "sky130.lib.spice": ".lib tt\n.endl\n",
    }
    for path, text in files.items():
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return Kit("nokit", root)


@pytest.fixture(scope="module")
def kit():
    return Kit()


def test_a_kit_that_is_not_here_fails_by_name():
    with pytest.raises(KitError, match="nokit"):
        Kit("nokit")
    with pytest.raises(KitError, match="nolibrary"):
        Kit(library="nolibrary")


def test_the_kept_files_define_every_device_of_the_cells(kit):
    defined = kit.defined_models("tt")
    for cell in CELLS:
        devices = kit.devices(f"sky130_fd_sc_hd__{cell}")
        assert devices and {device.lower() for device in devices} <= defined, cell
    header = kit.model_header("tt")
    assert "corners/" not in header and "rescap/" not in header and "specialized_cells" not in header
    with pytest.raises(KitError, match="nocorner"):
        kit.model_header("nocorner")


def test_conventions_come_from_the_tt_header(kit):
    conventions = kit.conventions()
    assert conventions["input_threshold_pct_rise"] == conventions["output_threshold_pct_fall"] == 50.0
    assert conventions["slew_lower_threshold_pct_rise"] == 20.0
    assert conventions["slew_upper_threshold_pct_fall"] == 80.0
    assert conventions["slew_derate_from_library"] == 1.0
    assert conventions["seconds_per_time_unit"] == 1e-9
    assert conventions["farads_per_cap_unit"] == 1e-12
    assert conventions["watts_per_leakage_unit"] == 1e-9


def test_inv_1_grid(kit):
    slews, loads = kit.index_grid("sky130_fd_sc_hd__inv_1")
    assert len(slews) == len(loads) == 7
    assert slews[0] / PICOSECOND == pytest.approx(10.0, abs=1e-6)
    assert slews[-1] / PICOSECOND == pytest.approx(1500.0, abs=1e-6)
    assert slews == sorted(slews) and loads == sorted(loads)
    maximum = kit.max_capacitance("sky130_fd_sc_hd__inv_1", "Y")
    assert loads[-1] / FEMTOFARAD == pytest.approx(maximum / FEMTOFARAD, abs=1e-6)
    with pytest.raises(KitError):
        kit.index_grid("sky130_fd_sc_hd__nocell_1")


def test_areas_agree_with_the_lef(kit):
    text = kit.lef_path.read_text()
    for cell in ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__inv_16"):
        block = re.search(rf"MACRO {cell}\n.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text, re.S)
        assert kit.area(cell) == pytest.approx(float(block.group(1)) * float(block.group(2)), abs=0)
    assert kit.area("sky130_fd_sc_hd__inv_16") > kit.area("sky130_fd_sc_hd__inv_1")
    with pytest.raises(KitError):
        kit.area("sky130_fd_sc_hd__nocell_1")


def test_subcircuit_ports(kit):
    ports, text = kit.subcircuit("sky130_fd_sc_hd__nand3_2")
    assert ports == ["A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert text.startswith(".subckt sky130_fd_sc_hd__nand3_2") and text.rstrip().endswith(".ends")
    with pytest.raises(KitError):
        kit.subcircuit("sky130_fd_sc_hd__nocell_1")


def test_functional_verilog(kit):
    nand = kit.functional_outputs("sky130_fd_sc_hd__nand3_2", ["A", "B", "C"], "Y")
    assert [bits for bits, value in nand.items() if value == 0] == [(1, 1, 1)]
    assert kit.functional_outputs("sky130_fd_sc_hd__inv_1", ["A"], "Y") == {(0,): 1, (1,): 0}
    with pytest.raises(KitError):
        kit.functional_outputs("sky130_fd_sc_hd__inv_1", ["A"], "Q")
    with pytest.raises(KitError):
        kit.functional_outputs("sky130_fd_sc_hd__nocell_1", ["A"], "Y")


def test_the_header_loads_in_ngspice(kit, tmp_path):
    (tmp_path / "header.spice").write_text(kit.model_header("tt"))
    (tmp_path / "deck.sp").write_text(
        "model header load check\n.include header.spice\n"
        "x1 d g 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\nvd d 0 0.05\nvg g 0 1.8\n"
        ".control\nop\nprint i(vd)\n.endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0
    assert "error" not in result.stdout.lower()
    current = float(re.search(r"i\(vd\)\s*=\s*(\S+)", result.stdout).group(1))
    assert -1e-3 < current < -1e-6


def test_a_header_key_missing_from_the_liberty_fails_by_name(tmp_path):
    # the parsed Liberty is cached by path, so each variant gets its own folder
    present = build_kit(tmp_path / "present").conventions()
    assert present["slew_derate_from_library"] == 0.5
    assert present["farads_per_cap_unit"] == 1e-12
    for key in HEADER_NUMBERS + HEADER_STRINGS + ("capacitive_load_unit",):
        kit = build_kit(tmp_path / key, leave_out=(key,))
        with pytest.raises(KitError, match=f"has no {key}$"):
            kit.conventions()


@pytest.mark.parametrize("written, garbled, message", [
    ('time_unit : "1ns"', 'time_unit : "1as"', "time unit '1as'"),
    ('leakage_power_unit : "1nW"', 'leakage_power_unit : "1kW"', "leakage power unit '1kW'"),
    ('capacitive_load_unit(1.0, "pf")', 'capacitive_load_unit(1.0, "af")', "capacitive load unit '1af'"),
], ids=["time_unit", "leakage_power_unit", "capacitive_load_unit"])
def test_an_unknown_unit_in_the_header_fails_by_name(tmp_path, written, garbled, message):
    kit = build_kit(tmp_path)
    kit.liberty_path.write_text(kit.liberty_path.read_text().replace(written, garbled))
    with pytest.raises(KitError, match=f"cannot read the {message}"):
        kit.conventions()


def test_the_index_grid_comes_from_cell_rise(tmp_path):
    kit = build_kit(tmp_path)
    cell = """    cell ("sky130_fd_sc_hd__fake_inverter") {
        pin ("Y") {
            direction : output;
            timing () {
                related_pin : "A";
                cell_fall ("del_1_2_2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.18");
                    values ("0.1, 0.2", "0.3, 0.4");
                }
                cell_rise ("del_1_2_2") {
                    index_1 ("0.02, 0.75");
                    index_2 ("0.001, 0.09");
                    values ("0.1, 0.2", "0.3, 0.4");
                }
            }
        }
    }
}
"""
    text = kit.liberty_path.read_text()
    kit.liberty_path.write_text(text[:text.rindex("}")] + cell)
    slews, loads = kit.index_grid("sky130_fd_sc_hd__fake_inverter")
    assert [slew / PICOSECOND for slew in slews] == pytest.approx([20.0, 750.0], rel=1e-12, abs=0)
    assert [load / FEMTOFARAD for load in loads] == pytest.approx([1.0, 90.0], rel=1e-12, abs=0)


@pytest.mark.parametrize("path", ["liberty_path", "spice_path", "lef_path", "verilog_path", "models_path"])
def test_a_kit_file_that_is_missing_fails_by_name(tmp_path, path):
    missing = getattr(build_kit(tmp_path), path)
    missing.unlink()
    with pytest.raises(KitError, match=re.escape(f"lacks {missing}")):
        Kit("nokit", tmp_path)


def test_a_missing_primitives_file_fails_by_name(tmp_path):
    kit = build_kit(tmp_path)
    assert kit.functional_outputs("sky130_fd_sc_hd__fake_inverter", ["A"], "Y") == {(0,): 1, (1,): 0}
    kit.primitives_path.unlink()
    with pytest.raises(KitError, match=re.escape(f"lacks {kit.primitives_path}")):
        kit.functional_outputs("sky130_fd_sc_hd__fake_inverter", ["A"], "Y")


def test_functional_outputs_need_iverilog(tmp_path, monkeypatch):
    kit = build_kit(tmp_path / "kit")
    (tmp_path / "empty").mkdir()
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(KitError, match="iverilog and vvp must be on PATH"):
        kit.functional_outputs("sky130_fd_sc_hd__fake_inverter", ["A"], "Y")


def test_a_functional_output_of_x_fails(tmp_path):
    kit = build_kit(tmp_path)
    assert kit.functional_outputs("sky130_fd_sc_hd__fake_inverter", ["A"], "Y") == {(0,): 1, (1,): 0}
    with pytest.raises(KitError, match=re.escape("fake_unknown: the functional Verilog gave ['1', 'x']")):
        kit.functional_outputs("sky130_fd_sc_hd__fake_unknown", ["A"], "Y")


# header cache

FAKE_CELL = """    cell ("sky130_fd_sc_hd__fake_inverter") {
        pin ("Y") {
            direction : output;
            max_capacitance : 0.05;
            timing () {
                related_pin : "A";
                cell_rise ("del_1_2_2") {
                    index_1 ("0.02, 0.75");
                    index_2 ("0.001, 0.09");
                    values ("0.1, 0.2", "0.3, 0.4");
                }
            }
        }
    }
}
"""


def kit_with_cell(root, cache):
    kit = build_kit(root)
    text = kit.liberty_path.read_text()
    kit.liberty_path.write_text(text[:text.rindex("}")] + FAKE_CELL)
    return Kit("nokit", root, header_cache=cache)


def test_the_cached_header_is_the_parsed_one_and_is_read_without_parsing(tmp_path, monkeypatch):
    cache = tmp_path / "build" / "kit"
    first = kit_with_cell(tmp_path, cache)
    parsed = Kit("nokit", tmp_path)
    assert first.conventions() == parsed.conventions()
    assert first.index_grid("sky130_fd_sc_hd__fake_inverter") == parsed.index_grid("sky130_fd_sc_hd__fake_inverter")
    assert first.max_capacitance("sky130_fd_sc_hd__fake_inverter", "Y") / FEMTOFARAD == pytest.approx(50.0, abs=1e-9)
    assert (cache / "sky130_fd_sc_hd__tt_025C_1v80.json").is_file()

    def refuse(path):
        raise AssertionError(f"{path} was parsed again")

    monkeypatch.setattr(kit_module, "read_header", refuse)
    again = Kit("nokit", tmp_path, header_cache=cache)
    assert again.conventions() == parsed.conventions()
    assert again.index_grid("sky130_fd_sc_hd__fake_inverter") == parsed.index_grid("sky130_fd_sc_hd__fake_inverter")


def test_a_cache_of_another_liberty_digest_is_rebuilt(tmp_path):
    cache = tmp_path / "build" / "kit"
    kit = kit_with_cell(tmp_path, cache)
    assert kit.conventions()["slew_derate_from_library"] == 0.5
    kit.liberty_path.write_text(kit.liberty_path.read_text().replace("slew_derate_from_library : 0.5",
                                                                     "slew_derate_from_library : 0.75"))
    kit_module._parsed.cache_clear()
    assert Kit("nokit", tmp_path, header_cache=cache).conventions()["slew_derate_from_library"] == 0.75
    kept = json.loads((cache / "sky130_fd_sc_hd__tt_025C_1v80.json").read_text())
    assert kept["liberty_sha256"] == hashlib.sha256(kit.liberty_path.read_bytes()).hexdigest()


def test_a_cache_of_another_reader_digest_is_rebuilt(tmp_path, monkeypatch):
    cache = tmp_path / "build" / "kit"
    kit_with_cell(tmp_path, cache).conventions()
    target = cache / "sky130_fd_sc_hd__tt_025C_1v80.json"
    kept = json.loads(target.read_text())
    kept["conventions"]["slew_derate_from_library"] = 0.25
    target.write_text(json.dumps(kept))
    assert Kit("nokit", tmp_path, header_cache=cache).conventions()["slew_derate_from_library"] == 0.25
    monkeypatch.setattr(kit_module, "reader_digest", lambda: "0" * 64)
    assert Kit("nokit", tmp_path, header_cache=cache).conventions()["slew_derate_from_library"] == 0.5
    assert json.loads(target.read_text())["reader_sha256"] == "0" * 64


@pytest.mark.parametrize("garbled", ["{\"conventions\": {", "[]", "{\"cells\": {}}", "\xff\xfe"])
def test_a_garbled_cache_fails_with_its_path(tmp_path, garbled):
    cache = tmp_path / "build" / "kit"
    target = cache / "sky130_fd_sc_hd__tt_025C_1v80.json"
    target.parent.mkdir(parents=True)
    target.write_bytes(garbled.encode("latin-1"))
    with pytest.raises(KitError, match=re.escape(f"the kit header cache {target} does not parse")):
        kit_with_cell(tmp_path, cache).conventions()


def test_a_cell_or_pin_that_the_header_lacks_fails_by_name(tmp_path):
    kit = kit_with_cell(tmp_path, tmp_path / "build" / "kit")
    with pytest.raises(KitError, match="cell sky130_fd_sc_hd__nocell is not in"):
        kit.index_grid("sky130_fd_sc_hd__nocell")
    with pytest.raises(KitError, match="has no pin Z"):
        kit.max_capacitance("sky130_fd_sc_hd__fake_inverter", "Z")
