import pytest
from liberty.parser import parse_liberty

import second_simulation

CORNER = "tt_025C_1v80"
INV_1 = "sky130_fd_sc_hd__inv_1"
VDD = 1.8
FEMTO = 1e-15
PICO = 1e-12
# the library's units, which the header must confirm
NANOWATT, PICOFARAD, NANOSECOND = 1e-9, 1e-12, 1e-9


@pytest.fixture(scope="module")
def inv_1(built):
    library = parse_liberty(built(f"lib/{CORNER}.lib").read_text())
    assert library["leakage_power_unit"] == "1nW"
    assert library.get_attributes("capacitive_load_unit") == [[1, "pf"]]
    assert library["time_unit"] == "1ns"
    return library.get_group("cell", INV_1)


@pytest.fixture(scope="module")
def middle(kit):
    slews, loads = kit.index_grid(INV_1)
    return slews[len(slews) // 2], loads[len(loads) // 2]


@pytest.fixture(scope="module")
def independent(middle, tmp_path_factory):
    folder = tmp_path_factory.mktemp("second")
    return {edge: second_simulation.inv_1_edge(folder, edge, *middle) for edge in ("rise", "fall")}


def entry(group, slew, load):
    """The table entry at a grid point, which must be on both axes."""
    slews = list(group.get_array("index_1")[0] * NANOSECOND)
    loads = list(group.get_array("index_2")[0] * PICOFARAD)
    row = [number for number, value in enumerate(slews) if abs(value - slew) < 1e-6 * slew]
    column = [number for number, value in enumerate(loads) if abs(value - load) < 1e-6 * load]
    assert len(row) == 1 and len(column) == 1, f"slew {slew} or load {load} is not on the axes"
    return group.get_array("values")[row[0], column[0]]


@pytest.mark.parametrize("when, level", [("!A", 0), ("A", 1)])
def test_leakage_per_state_is_that_of_the_lone_devices(inv_1, tmp_path, when, level):
    states = {group["when"]: group["value"] for group in inv_1.get_groups("leakage_power")}
    lone = second_simulation.lone_device_leakage(tmp_path, level)
    assert states[when] * NANOWATT / PICO == pytest.approx(lone / PICO, rel=0.02, abs=0)


def test_pin_capacitance_is_the_second_simulation_pin_charge(inv_1, independent):
    pin = inv_1.get_group("pin", "A")
    rising = independent["fall"]["input_charge"] / VDD
    falling = -independent["rise"]["input_charge"] / VDD
    assert pin["capacitance"] * PICOFARAD / FEMTO == pytest.approx((rising + falling) / 2 / FEMTO, rel=0.02, abs=0)


def test_internal_power_at_the_middle_point_is_the_second_simulation_energy(inv_1, middle, independent):
    power = inv_1.get_group("pin", "Y").get_group("internal_power")
    # library energy unit: capacitance unit times volt squared, so pJ
    rise = entry(power.get_group("rise_power"), *middle) * PICOFARAD
    fall = entry(power.get_group("fall_power"), *middle) * PICOFARAD
    expected_rise = independent["rise"]["supplied"] - VDD * independent["rise"]["load_charge"]
    expected_fall = independent["fall"]["supplied"]
    assert rise / FEMTO == pytest.approx(expected_rise / FEMTO, rel=0.03, abs=0)
    assert fall / FEMTO == pytest.approx(expected_fall / FEMTO, rel=0.03, abs=0)
