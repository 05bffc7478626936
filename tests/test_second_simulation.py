import pytest

import second_simulation
from epsilon_sheet import config, decks
from epsilon_sheet.characterize import Cell, input_edge
from epsilon_sheet.runner import Runner

INV_1 = "sky130_fd_sc_hd__inv_1"
INV_16 = "sky130_fd_sc_hd__inv_16"
BUF_1 = "sky130_fd_sc_hd__buf_1"
PICO = 1e-12
FEMTO = 1e-15
VDD = 1.8


@pytest.fixture(scope="module")
def bench(tmp_path_factory, kit):
    build = tmp_path_factory.mktemp("build")
    corner = config.corner("tt_025C_1v80")
    runner = Runner(build, 2)
    opened = {}

    def open_cell(name):
        if name not in opened:
            cell = Cell(kit, corner, name, runner, build)
            cell.logic()
            cell.max_load = kit.max_capacitance(name, cell.output)
            opened[name] = cell
        return opened[name]

    return open_cell


@pytest.fixture(scope="module")
def middle(bench):
    """inv_1 at the kit grid's middle slew and load, on both output edges."""
    inv = bench(INV_1)
    slews, loads = inv.kit.index_grid(INV_1)
    slew, load = slews[len(slews) // 2], loads[len(loads) // 2]
    state = inv.states[0]
    measured = {}
    for output_edge in ("rise", "fall"):
        point = decks.Point(state, input_edge(state, output_edge), slew, load)
        measured[output_edge] = inv.sweep(output_edge, [point], f"middle_{output_edge}")
    return inv, slew, load, measured


@pytest.fixture(scope="module")
def independent(middle, tmp_path_factory):
    _, slew, load, _ = middle
    folder = tmp_path_factory.mktemp("second")
    return {edge: second_simulation.inv_1_edge(folder, edge, slew, load) for edge in ("rise", "fall")}


def sweep(cell, output_edge, slew, loads):
    state = cell.states[0]
    points = [decks.Point(state, input_edge(state, output_edge), slew, load) for load in loads]
    return [cell.sweep(output_edge, points, "check")[point] for point in points]


def test_supply_energy_at_the_heaviest_load_is_the_load_energy(bench):
    inv = bench(INV_1)
    heavy, light = inv.max_load, inv.max_load / 64
    heavy_rise, light_rise = sweep(inv, "rise", 50 * PICO, [heavy, light])
    load_energy = heavy * VDD ** 2
    assert heavy_rise["supplied"] / FEMTO == pytest.approx(load_energy / FEMTO, rel=0.03, abs=0)
    # what is left is internal energy, which must hardly move with the load (leakage over the
    # window is a few 1e-5 fJ)
    assert heavy_rise["energy"] / FEMTO == pytest.approx((heavy_rise["supplied"] - load_energy) / FEMTO, abs=1e-3)
    assert abs(heavy_rise["energy"]) < 0.03 * load_energy
    assert abs(heavy_rise["energy"] - light_rise["energy"]) < 0.02 * load_energy


@pytest.mark.parametrize("level", [0, 1])
def test_leakage_of_inv_1_is_that_of_its_lone_devices(bench, tmp_path, level):
    inv = bench(INV_1)
    lone = second_simulation.lone_device_leakage(tmp_path, level)
    # with A high the pull-up's drain junction leaks into VPB, so a dropped VPB current fails here
    assert inv.leakage[(level,)] / PICO == pytest.approx(lone / PICO, rel=0.02, abs=0)


def test_internal_energy_of_a_rise_is_the_supply_energy_less_the_load_charge(middle, independent):
    _, _, load, measured = middle
    found = next(iter(measured["rise"].values()))
    other = independent["rise"]
    assert other["final"] == pytest.approx(VDD, abs=0.01)
    internal = other["supplied"] - VDD * other["load_charge"]
    assert found["energy"] / FEMTO == pytest.approx(internal / FEMTO, rel=0.03, abs=0)
    assert found["supplied"] / FEMTO == pytest.approx(other["supplied"] / FEMTO, rel=0.03, abs=0)


def test_internal_energy_of_a_fall_is_the_whole_supply_energy(middle, independent):
    _, _, load, measured = middle
    found = next(iter(measured["fall"].values()))
    other = independent["fall"]
    assert other["final"] == pytest.approx(0.0, abs=0.01)
    # the load discharges into VGND, so no C_L·V_DD² may come off a fall
    assert found["energy"] / FEMTO == pytest.approx(other["supplied"] / FEMTO, rel=0.03, abs=0)


def test_pin_capacitance_is_the_second_simulation_pin_charge(middle, independent):
    inv, _, _, measured = middle
    found = inv.capacitance(measured)["A"]
    # inv_1's input rises on an output fall
    assert found["rise_f"] / FEMTO == pytest.approx(independent["fall"]["input_charge"] / VDD / FEMTO, rel=0.02, abs=0)
    assert found["fall_f"] / FEMTO == pytest.approx(-independent["rise"]["input_charge"] / VDD / FEMTO, rel=0.02, abs=0)


def test_inv_16_input_is_sixteen_inv_1_inputs(bench):
    inv_1, inv_16 = bench(INV_1), bench(INV_16)
    load = 4 * FEMTO
    for output_edge in ("rise", "fall"):
        small = sweep(inv_1, output_edge, 50 * PICO, [load])[0]["capacitance"]
        large = sweep(inv_16, output_edge, 50 * PICO, [16 * load])[0]["capacitance"]
        assert large / small == pytest.approx(16.0, rel=0.03, abs=0), output_edge


def test_rise_and_fall_capacitance_agree(bench):
    inv = bench(INV_1)
    rise = sweep(inv, "fall", 50 * PICO, [4 * FEMTO])[0]["capacitance"]
    fall = sweep(inv, "rise", 50 * PICO, [4 * FEMTO])[0]["capacitance"]
    assert rise / FEMTO == pytest.approx(fall / FEMTO, rel=0.15, abs=0)
    assert 1 * FEMTO < rise < 4 * FEMTO


# A buffer's output edge stays fast after a slow input ramp. With ngspice's default step control
# this point came out 3.8 ps slow, as the step that suits the ramp was also taken across the edge.
def test_a_fast_output_edge_after_the_slowest_ramp_is_that_of_a_fine_fixed_step(bench, tmp_path):
    buffer = bench(BUF_1)
    slews, loads = buffer.kit.index_grid(BUF_1)
    measured = sweep(buffer, "fall", slews[-1], [loads[0]])[0]["transition"]
    reference = second_simulation.buf_1_fall_transition(tmp_path, slews[-1], loads[0])
    assert measured / PICO == pytest.approx(reference / PICO, abs=0.5)
