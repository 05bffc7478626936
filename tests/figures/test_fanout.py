import pytest
from liberty.parser import parse_liberty

import second_simulation

CORNER = "tt_025C_1v80"
CELL = "sky130_fd_sc_hd__inv_16"
PIN = "A"
INV_1 = "sky130_fd_sc_hd__inv_1"
NAND3_2 = "sky130_fd_sc_hd__nand3_2"
# Six copies is a count that the fanout decks never ran, and inv_16's two edges differ by 40% there.
COPIES = 6
PICOFARAD = 1e-12
# The written figure is the rule's least worst over six decks, which it reports itself (inv_16 A at tt_025C_1v80:
# 10.9% on the rise and 6.3% on the fall), so a point past 5% stands in signoff/pending with its figures.
TOLERANCE = 0.05


@pytest.fixture(scope="module")
def pin(built):
    library = parse_liberty(built(f"lib/{CORNER}.lib").read_text())
    assert library.get_attributes("capacitive_load_unit") == [[1, "pf"]]
    return library.get_group("cell", CELL).get_group("pin", PIN)


def compare(pin, kit, judge, folder, edge, weight, driver, held):
    slews, _ = kit.index_grid(driver)
    slew = slews[len(slews) // 2]
    _, loads = kit.index_grid(CELL)
    load = loads[len(loads) // 2] if weight == "middle" else loads[-2]
    written = pin[f"{edge}_capacitance"] * PICOFARAD
    arguments = dict(driver=driver, held=held)
    into_gates = second_simulation.fanout_delay(folder, CELL, PIN, {}, COPIES, edge, slew, load, **arguments)
    into_capacitor = second_simulation.fanout_delay(folder, CELL, PIN, {}, COPIES, edge, slew, load,
                                                    lumped=COPIES * written, **arguments)
    missed = abs(into_capacitor / into_gates - 1.0) > TOLERANCE
    short = driver.split("__", 1)[1]
    judge(f"figure:fanout/{CELL.split('__', 1)[1]}/{PIN}/{edge}/{short}-{weight}/{CORNER}", missed,
          f"{into_gates * 1e12:.2f} ps into the gates against {into_capacitor * 1e12:.2f} ps into {COPIES} times "
          f"{written * 1e15:.2f} fF",
          f"{edge}: {driver} into {COPIES} copies of {CELL} {PIN} at {load * 1e15:.2f} fF each, against the written "
          f"figure, where {TOLERANCE:.0%} is allowed")


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_the_written_capacitance_gives_inv_1_its_delay_into_the_gates(pin, kit, judge, tmp_path, edge):
    compare(pin, kit, judge, tmp_path, edge, "middle", INV_1, ())


# nand3_2 through A into inv_16 inputs that each carry the grid's second-largest load, a stage that the rule
# judged and that timed paths hold
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_the_written_capacitance_gives_nand3_2_its_delay_into_heavily_loaded_gates(pin, kit, judge, tmp_path, edge):
    compare(pin, kit, judge, tmp_path, edge, "heavy", NAND3_2, ("B", "C"))
