import pytest

from epsilon_sheet import config, decks
from epsilon_sheet.characterize import Cell
from epsilon_sheet.kit import Kit
from epsilon_sheet.runner import Runner

INV_1 = "sky130_fd_sc_hd__inv_1"
INV_16 = "sky130_fd_sc_hd__inv_16"


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    build = tmp_path_factory.mktemp("build")
    kit = Kit()
    corner = config.corner("tt_025C_1v80")
    runner = Runner(build, 2)

    def open_cell(name):
        cell = Cell(kit, corner, name, runner, build)
        cell.logic()
        cell.max_load = kit.max_capacitance(name, cell.output)
        return cell

    return open_cell


def sweep(cell, output_edge, slew, loads):
    state = cell.states[0]
    edge = "rise" if output_edge == "fall" else "fall"
    points = [decks.Point(state, edge, slew, load) for load in loads]
    return [cell.sweep(output_edge, points, "check")[point] for point in points]


def test_supply_energy_at_the_heaviest_load_is_the_load_energy(bench):
    inv = bench(INV_1)
    heavy, light = inv.max_load, inv.max_load / 64
    heavy_rise, light_rise = sweep(inv, "rise", 50e-12, [heavy, light])
    load_energy = heavy * 1.8 ** 2
    assert heavy_rise["supplied"] == pytest.approx(load_energy, rel=0.03)
    # what is left is internal energy, which must not grow with the load
    assert heavy_rise["energy"] == pytest.approx(heavy_rise["supplied"] - load_energy)
    assert abs(heavy_rise["energy"]) < 0.03 * load_energy
    assert abs(heavy_rise["energy"] - light_rise["energy"]) < 0.02 * load_energy


def test_inv_16_input_is_sixteen_inv_1_inputs(bench):
    inv_1, inv_16 = bench(INV_1), bench(INV_16)
    load = 4e-15
    for output_edge in ("rise", "fall"):
        small = sweep(inv_1, output_edge, 50e-12, [load])[0]["capacitance"]
        large = sweep(inv_16, output_edge, 50e-12, [16 * load])[0]["capacitance"]
        assert large / small == pytest.approx(16.0, rel=0.03), output_edge


def test_rise_and_fall_capacitance_agree(bench):
    inv = bench(INV_1)
    rise = sweep(inv, "fall", 50e-12, [4e-15])[0]["capacitance"]
    fall = sweep(inv, "rise", 50e-12, [4e-15])[0]["capacitance"]
    assert rise == pytest.approx(fall, rel=0.15)
    assert 1e-15 < rise < 4e-15
