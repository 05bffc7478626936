import re
import subprocess

import pytest

from epsilon_sheet.kit import Kit, KitError

CELLS = ["inv_1", "inv_16", "nand3_2", "a21oi_4", "o211ai_1", "mux2i_1", "xnor2_2", "buf_1", "nand2_1", "nor2_1"]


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
    assert slews[0] == pytest.approx(10e-12) and slews[-1] == pytest.approx(1.5e-9)
    assert slews == sorted(slews) and loads == sorted(loads)
    assert loads[-1] == pytest.approx(kit.max_capacitance("sky130_fd_sc_hd__inv_1", "Y"))
    with pytest.raises(KitError):
        kit.index_grid("sky130_fd_sc_hd__nocell_1")


def test_areas_agree_with_the_lef(kit):
    text = kit.lef_path.read_text()
    for cell in ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__inv_16"):
        block = re.search(rf"MACRO {cell}\n.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text, re.S)
        assert kit.area(cell) == pytest.approx(float(block.group(1)) * float(block.group(2)))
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
