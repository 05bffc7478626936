import pytest
from liberty.parser import parse_liberty

import second_simulation

CORNER = "tt_025C_1v80"
CELL = "sky130_fd_sc_hd__inv_16"
PIN = "A"
# Six copies is a count that the fanout decks never ran, and inv_16's two edges differ by 40% there.
COPIES = 6
PICOFARAD = 1e-12
# The delay-matched figure moves with the count (inv_16 A rise, 32.9 fF per copy at one copy and 39.9 fF at
# eight), so one written figure holds six copies only to a few percent. The full-swing charge misses by 17% on
# the rise and 22% on the fall there, and a swap of the edges by more.
TOLERANCE = 0.05


@pytest.fixture(scope="module")
def pin(built):
    library = parse_liberty(built(f"lib/{CORNER}.lib").read_text())
    assert library.get_attributes("capacitive_load_unit") == [[1, "pf"]]
    return library.get_group("cell", CELL).get_group("pin", PIN)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_the_written_capacitance_gives_the_driver_its_delay_into_the_gates(pin, kit, tmp_path, edge):
    slews, _ = kit.index_grid("sky130_fd_sc_hd__inv_1")
    _, loads = kit.index_grid(CELL)
    slew, load = slews[len(slews) // 2], loads[len(loads) // 2]
    written = pin[f"{edge}_capacitance"] * PICOFARAD
    into_gates = second_simulation.fanout_delay(tmp_path, CELL, PIN, {}, COPIES, edge, slew, load)
    into_capacitor = second_simulation.fanout_delay(tmp_path, CELL, PIN, {}, COPIES, edge, slew, load,
                                                    lumped=COPIES * written)
    assert into_capacitor * 1e12 == pytest.approx(into_gates * 1e12, rel=TOLERANCE, abs=0), (
        f"{edge}: {COPIES} copies of {CELL} {PIN} take {into_gates * 1e12:.2f} ps, and {COPIES} times the written "
        f"{written * 1e15:.2f} fF takes {into_capacitor * 1e12:.2f} ps")
