import pytest

import second_simulation
from epsilon_sheet import gate_rc
from epsilon_sheet.kit import Kit

QUARTER = 0.25


def test_a_quarter_m_on_both_kit_devices_scales_drain_current_and_gate_charge_by_a_quarter(tmp_path):
    found = second_simulation.fractional_m(tmp_path, QUARTER)
    for side, ratios in found.items():
        for quantity, ratio in ratios.items():
            assert ratio == pytest.approx(QUARTER, rel=0.005, abs=0), f"{side}fet {quantity} scales by {ratio:.5f}"


@pytest.mark.parametrize("temp", [125.0, -55.0])
def test_the_sheet_follows_the_kit_poly_resistor_over_temperature(tmp_path, temp):
    header = tmp_path / "models.spice"
    header.write_text(Kit().model_header("tt"))
    sheet = gate_rc.poly_sheet(header)
    simulated = (second_simulation.poly_resistance(tmp_path, 1.0, 10.0, temp)
                 / second_simulation.poly_resistance(tmp_path, 1.0, 10.0, gate_rc.NOMINAL_TEMPERATURE))
    assert sheet.at(temp) / sheet.at(gate_rc.NOMINAL_TEMPERATURE) == pytest.approx(simulated, rel=1e-5, abs=0)
