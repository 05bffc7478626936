import json
import math

import pytest

import second_simulation
from epsilon_sheet import config, decks
from epsilon_sheet.manifest import ROOT

CORNERS = [corner for corner in config.corners(ROOT / "signoff" / "hd.toml", ROOT) if corner.lib]

# sw_rp1 of the kit's parameters_res_nom.spice, and tc1rsgpu and tc2rsgpu of its models_resistors.spice
SHEET = 48.2
TC1, TC2 = 8.916e-4, 8.443e-7
WIDTH = {"n": 16 * 0.65, "p": 16 * 1.0}
LENGTH = 0.15
VDD = 1.8

SINGLE_LINK_BOUND = 0.25
SECOND_SIMULATION_BOUND = 0.01
ENERGY_BAND = (1.0, 1.3)
FALL_ENERGY_SHARE = 0.1


@pytest.fixture(scope="module")
def records(built):
    return {corner.name: json.loads(built(f"gate_rc/{corner.name}.json").read_text()) for corner in CORNERS}


def link(temp, side, splits, branches):
    delta = temp - 27.0
    return SHEET * (1 + TC1 * delta + TC2 * delta * delta) * WIDTH[side] / (splits * branches) / LENGTH


def entry(record, splits, branches):
    (found,) = [item for item in record["ladders"] if item["splits"] == splits and item["branches"] == branches]
    return found


@pytest.mark.parametrize("corner", CORNERS, ids=lambda corner: corner.name)
def test_the_single_link_ladder_against_ln2_r_c_by_hand(records, judge, corner):
    record = records[corner.name]
    single = entry(record, 1, 1)
    # the device that turns on drives the edge, so the P link sets a rise and the N link a fall
    found, missed = [], False
    for edge, side in (("rise", "p"), ("fall", "n")):
        hand = math.log(2) * link(corner.temp, side, 1, 1) * record["gate_capacitance_f"][side]
        dt = single["dt_s"][edge]
        assert single["link_ohm"][side] == pytest.approx(link(corner.temp, side, 1, 1), rel=1e-9, abs=0)
        error = dt / hand - 1.0
        missed |= abs(error) > SINGLE_LINK_BOUND
        found.append(f"{edge} {dt * 1e12:.1f} ps against {hand * 1e12:.1f} ps")
    judge(f"figure:gate_rc_single_link/{corner.name}", missed, ", ".join(found),
          f"Delta t of the N = 1 ladder against ln2 R C of its link, where {SINGLE_LINK_BOUND:.0%} is allowed")


@pytest.mark.parametrize("corner", CORNERS, ids=lambda corner: corner.name)
def test_the_ladder_delay_matches_a_second_simulation_with_the_branches_drawn_apart(records, kit, corner, tmp_path):
    record = records[corner.name]
    found = entry(record, 4, 2)
    links = {side: link(corner.temp, side, 4, 2) for side in WIDTH}
    ramp = decks.ramp(record["input_slew_s"], kit.conventions(), "rise")
    second = second_simulation.ladder_delays(tmp_path, 4, 2, links, ramp, corner.temp, corner.vdd)
    for edge in ("rise", "fall"):
        assert found["dt_s"][edge] * 1e12 == pytest.approx(second[edge] * 1e12, rel=SECOND_SIMULATION_BOUND, abs=0), (
            f"output {edge} at N = 4, I = 2")


@pytest.mark.parametrize("corner", CORNERS, ids=lambda corner: corner.name)
def test_the_supply_energy_charges_the_four_load_gates_once_a_cycle(records, corner):
    record = records[corner.name]
    gates = 4 * sum(record["gate_capacitance_f"].values())
    by_hand = gates * VDD * VDD
    for item in record["ladders"]:
        energy = item["energy_j"]
        ratio = (energy["rise"] + energy["fall"]) / by_hand
        where = f"N = {item['splits']}, I = {item['branches']}"
        assert ENERGY_BAND[0] <= ratio <= ENERGY_BAND[1], f"{where}: a cycle takes {ratio:.3f} of C_L VDD^2"
        # the supply charges the load while the output rises, and hardly works while it falls
        assert energy["rise"] >= by_hand, f"{where}: the output rise takes {energy['rise'] * 1e15:.1f} fJ"
        assert abs(energy["fall"]) < FALL_ENERGY_SHARE * by_hand, f"{where}: the output fall takes {energy['fall'] * 1e15:.1f} fJ"


def test_the_report_names_the_run_of_every_corner(built, records):
    text = built("gate_rc/report.md").read_text()
    for name, record in records.items():
        assert f"## {name}" in text
        assert f"run {record['run']['digest'][:12]}" in text
