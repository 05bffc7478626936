import json

import pytest

import model_card
import second_simulation
from epsilon_sheet import config, effort
from epsilon_sheet.manifest import ROOT

CORNERS = [corner for corner in config.corners(ROOT / "signoff" / "hd.toml", ROOT) if corner.lib]
RING_BOUND = 0.10
THRESHOLD_BOUND = 0.15


@pytest.fixture(scope="module")
def models(built):
    return {corner.name: json.loads(built(f"model/{corner.name}.json").read_text()) for corner in CORNERS}


@pytest.mark.parametrize("corner", CORNERS, ids=lambda corner: corner.name)
def test_the_ring_oscillator_stage_is_the_chain_line_at_fanout_one(models, judge, corner):
    model = models[corner.name]
    line = model["tau"]["value"] * (1.0 + model["p_inv"]["value"])
    ring = model["ring"]["stage_delay"]["value"]
    error = abs(ring - line) / line
    judge(f"figure:ring/{corner.name}", error > RING_BOUND, f"{error:.1%}",
          f"ring stage {ring * 1e12:.2f} ps against tau (1 + p_inv) {line * 1e12:.2f} ps, {error:.1%} apart")


@pytest.mark.parametrize("device", effort.read_devices())
@pytest.mark.parametrize("corner", CORNERS, ids=lambda corner: corner.name)
def test_the_threshold_is_near_the_card_vth0_of_the_bin_in_use(models, judge, kit, corner, device, tmp_path):
    entry = models[corner.name]["v_t"][device]
    card = model_card.bin_in_use(kit.header_files(corner.process), device, entry["width_um"], entry["length_um"])
    header = tmp_path / "models.spice"
    header.write_text(kit.model_header(corner.process))
    used = second_simulation.device_in_use(tmp_path, header, device, entry["width_um"], entry["length_um"],
                                           corner.temp)
    # ngspice simulates the card that the reader picked
    assert used["vth0"] == pytest.approx(card.vth0, abs=5e-6)
    assert (used["lmin"], used["lmax"], used["wmin"], used["wmax"]) == pytest.approx(
        (card.lmin, card.lmax, card.wmin, card.wmax), rel=1e-6, abs=0)
    reference = abs(card.vth0 + used["delvto"])
    difference = abs(entry["value"] - reference)
    judge(f"figure:vth0/{device}/{corner.name}", difference > THRESHOLD_BOUND, f"V_T {entry['value']:.3f} V",
          f"V_T {entry['value']:.3f} V against vth0 + delvto {reference:.3f} V of {card.name}, "
          f"{difference:.3f} V apart")


@pytest.mark.parametrize("device", effort.read_devices())
@pytest.mark.parametrize("corner", CORNERS, ids=lambda corner: corner.name)
def test_the_threshold_is_bsim4_own_vth_at_the_largest_slope(models, kit, corner, device, tmp_path):
    entry = models[corner.name]["v_t"][device]
    header = tmp_path / "models.spice"
    header.write_text(kit.model_header(corner.process))
    vth = second_simulation.bsim4_threshold(tmp_path, header, device, entry["width_um"], entry["length_um"],
                                            corner.temp, entry["gate_at_max_gm_v"], entry["polarity"], corner.vdd)
    assert abs(entry["value"] - vth) <= THRESHOLD_BOUND, f"V_T {entry['value']:.3f} V against BSIM4's vth {vth:.3f} V"


HAND_SIZING_BOUND = 0.1


def unit_entries(model):
    cell = model["cells"][effort.UNIT_CELL]
    return [cell["entries"][f"inv_1/A-Y/none/{edge}"] for edge in ("rise", "fall")]


@pytest.mark.parametrize("corner", CORNERS, ids=lambda corner: corner.name)
def test_the_unit_inverter_hand_sizing_g_averages_one(models, judge, corner):
    rise, fall = unit_entries(models[corner.name])
    mean = (rise["g"] + fall["g"]) / 2.0
    judge(f"figure:inv_1_g/{corner.name}", abs(mean - 1.0) > HAND_SIZING_BOUND, f"mean g {mean:.3f}",
          f"inv_1 hand-sizing g {rise['g']:.3f} (rise) and {fall['g']:.3f} (fall) average {mean:.3f}")


@pytest.mark.parametrize("corner", CORNERS, ids=lambda corner: corner.name)
def test_the_unit_inverter_hand_sizing_p_averages_p_inv(models, judge, corner):
    model = models[corner.name]
    rise, fall = unit_entries(model)
    mean = (rise["p"] + fall["p"]) / 2.0
    p_inv = model["p_inv"]["value"]
    judge(f"figure:inv_1_p/{corner.name}", abs(mean - p_inv) > HAND_SIZING_BOUND, f"mean p {mean:.3f}",
          f"inv_1 hand-sizing p {rise['p']:.3f} (rise) and {fall['p']:.3f} (fall) average {mean:.3f} "
          f"against p_inv {p_inv:.3f}")


@pytest.mark.parametrize("corner", CORNERS, ids=lambda corner: corner.name)
@pytest.mark.parametrize("name", config.flight_cells(ROOT) + [effort.UNIT_CELL])
def test_the_model_keeps_an_entry_for_every_arc_state_and_edge(built, models, corner, name):
    characterised = json.loads(built(f"char/{corner.name}/{name}.json").read_text())
    short = name.split("__", 1)[-1]
    expected = {f"{short}/{arc['related_pin']}-{arc['pin']}/{when or 'none'}/{edge}"
                for arc in characterised["arcs"] for when in arc["states"] for edge in ("rise", "fall")}
    assert set(models[corner.name]["cells"][name]["entries"]) == expected


CAPACITANCE_BOUND = 0.01
SIXTEEN_FINGERS_BOUND = 0.02


@pytest.mark.parametrize("corner", CORNERS, ids=lambda corner: corner.name)
@pytest.mark.parametrize("name", config.flight_cells(ROOT) + [effort.UNIT_CELL])
def test_the_fit_input_capacitance_is_the_written_pin_capacitance(built, models, corner, name):
    characterised = json.loads(built(f"char/{corner.name}/{name}.json").read_text())
    for pin, fitted in models[corner.name]["cells"][name]["c_in_f"].items():
        written = characterised["capacitance"][pin]
        mean = (written["rise_f"] + written["fall_f"]) / 2.0
        assert fitted * 1e15 == pytest.approx(mean * 1e15, rel=CAPACITANCE_BOUND, abs=0), pin


@pytest.mark.parametrize("corner", CORNERS, ids=lambda corner: corner.name)
def test_inv_16_presents_sixteen_inv_1_inputs(models, corner):
    fitted = models[corner.name]["cells"]
    ratio = fitted["sky130_fd_sc_hd__inv_16"]["c_in_f"]["A"] / fitted[effort.UNIT_CELL]["c_in_f"]["A"]
    assert ratio == pytest.approx(16.0, rel=SIXTEEN_FINGERS_BOUND, abs=0)
