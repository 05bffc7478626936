import math
import shutil
from pathlib import Path

import pytest

from epsilon_sheet import decks, effort, gateload, raw
from epsilon_sheet.cells import State
from epsilon_sheet.config import Corner
from epsilon_sheet.decks import Point
from epsilon_sheet.effort import EffortError
from epsilon_sheet.kit import Kit
from epsilon_sheet.runner import RAW_NAME, Deck, Result, Runner

PICO = 1e-12
FEMTO = 1e-15
VDD = 1.8
CASE = Path(__file__).parent / "cases" / "raw" / "three_plots.raw"
CONVENTIONS = {
    "input_threshold_pct_rise": 50.0, "input_threshold_pct_fall": 50.0,
    "output_threshold_pct_rise": 50.0, "output_threshold_pct_fall": 50.0,
    "slew_lower_threshold_pct_rise": 20.0, "slew_upper_threshold_pct_rise": 80.0,
    "slew_lower_threshold_pct_fall": 20.0, "slew_upper_threshold_pct_fall": 80.0,
    "slew_derate_from_library": 1.0,
}
# three_plots.sp charges 100 fF through 1k, 2k and 4k from a 50 ps ramp that starts at 100 ps
RESISTANCES = (1e3, 2e3, 4e3)
CASE_CAPACITANCE = 100 * FEMTO
CASE_RAMP = 50 * PICO
FOLLOWER = State("in", (), "positive_unate")


class ConventionKit:
    def conventions(self):
        return dict(CONVENTIONS)


# load counts

@pytest.mark.parametrize("gates", [0.4, 1.0, 1.72, 6.59])
def test_the_whole_load_is_gates_fraction_included(gates):
    loads, tails = gateload.load_counts(gates, 3, "a21oi_4")
    assert loads == pytest.approx(gates, rel=1e-15, abs=0)
    assert tails == pytest.approx(3 * gates, rel=1e-15, abs=0)


@pytest.mark.parametrize("gates, fanout", [(0.0, 2), (-1.5, 2), (float("nan"), 2), (2.0, 0), (2.0, float("nan"))])
def test_an_empty_or_garbled_load_fails(gates, fanout):
    with pytest.raises(EffortError, match=r"nand2_1 h = 2: a load of .* gates at h = "):
        gateload.load_counts(gates, fanout, "nand2_1 h = 2")


# entry keys

def test_an_entry_key_names_its_side_state():
    state = State("B1", (("A1", 1), ("A2", 0)), "negative_unate")
    assert gateload.entry_key("sky130_fd_sc_hd__a21oi_4", "Y", state, "rise") == "a21oi_4/B1-Y/A1&!A2/rise"


def test_an_entry_without_a_side_state_is_none():
    state = State("A", (), "negative_unate")
    assert gateload.entry_key("sky130_fd_sc_hd__inv_1", "Y", state, "fall") == "inv_1/A-Y/none/fall"


# raw files of the sweeps

def result(path, points=3, name="xnor2_1/tt_025C_1v80/rise/gateload"):
    return Result(Deck(name, "", [], points), f"{'sweep':0<64}", path, True, 0.0, 0.0)


def sweep_points(count=3, pin="in"):
    state = State(pin, (), "positive_unate")
    return [gateload.LoadPoint(state, "rise", CASE_RAMP * 0.6, 2.0, 1.0) for _ in range(count)]


def broken(tmp_path, kind):
    path = tmp_path / "sweep.raw"
    if kind == "garbled":
        path.write_bytes(b"Title: cut short\nPlotname")
    elif kind == "short":
        shutil.copyfile(CASE, path)
    return path


BROKEN = [
    ("missing", 3, "cannot read raw file"),
    ("garbled", 3, "ends inside the header"),
    ("short", 4, "holds 3 plots for 4"),
]


@pytest.mark.parametrize("kind, points, message", BROKEN)
def test_a_broken_sweep_fails_with_its_deck(tmp_path, kind, points, message):
    found = result(broken(tmp_path, kind), points)
    with pytest.raises(EffortError, match=rf"xnor2_1/tt_025C_1v80/rise/gateload \(sweep0000000\): .*{message}"):
        gateload.read_delays(ConventionKit(), found, sweep_points(points), "a", "rise", VDD)


@pytest.mark.parametrize("kind, points, message", BROKEN)
def test_a_broken_capacitance_run_fails_with_its_deck(tmp_path, kind, points, message):
    found = {"rise": result(broken(tmp_path, kind), points, "xnor2_1/tt_025C_1v80/rise/capacitance")}
    by_edge = {"rise": [Point(FOLLOWER, "rise", 30 * PICO, 2 * FEMTO)] * points}
    with pytest.raises(EffortError, match=rf"xnor2_1/tt_025C_1v80/rise/capacitance \(sweep0000000\): .*{message}"):
        gateload.read_capacitance(found, by_edge, VDD)


def test_the_delays_of_the_rc_case_are_those_of_a_ramp_into_rc():
    delays = gateload.read_delays(ConventionKit(), result(CASE), sweep_points(), "a", "rise", VDD)
    for resistance, delay in zip(RESISTANCES, delays):
        tau = resistance * CASE_CAPACITANCE
        # after the ramp ends, v(a) = V (1 - tau / T (e^(T / tau) - 1) e^(-t / tau)) from the ramp's start
        crossing = tau * math.log(2 * tau / CASE_RAMP * (math.exp(CASE_RAMP / tau) - 1))
        assert delay / PICO == pytest.approx((crossing - CASE_RAMP / 2) / PICO, abs=0.5)


def test_a_sweep_without_the_pin_voltage_fails_at_its_point():
    with pytest.raises(EffortError, match=r"b  input rise, h = 2, slew 30.0 ps: .*no variable 'v\(b\)'"):
        gateload.read_delays(ConventionKit(), result(CASE), sweep_points(pin="b"), "a", "rise", VDD)


def test_the_pin_capacitance_of_the_rc_case_is_its_capacitor(tmp_path):
    path = tmp_path / "renamed.raw"
    path.write_bytes(CASE.read_bytes().replace(b"\ti(vin)\t", b"\ti(vin_in)\t"))
    assert raw.read(path)[0]["i(vin_in)"].size > 0
    by_edge = {"rise": [Point(FOLLOWER, "rise", 30 * PICO, 2 * FEMTO)] * 3}
    found = gateload.read_capacitance({"rise": result(path)}, by_edge, VDD)
    assert found["in"]["rise"] / FEMTO == pytest.approx(CASE_CAPACITANCE / FEMTO, abs=0.1)


def test_the_pin_capacitance_is_the_mean_of_both_edges():
    found = {"A": {"rise": 2.0 * FEMTO, "fall": 3.0 * FEMTO}, "B": {"rise": 5.0 * FEMTO, "fall": 1.0 * FEMTO}}
    assert gateload.mean_capacitance(found, "A", "mean") / FEMTO == pytest.approx(2.5, rel=1e-12, abs=0)
    assert gateload.mean_capacitance(found, "B", "mean") / FEMTO == pytest.approx(3.0, rel=1e-12, abs=0)
    with pytest.raises(EffortError, match=r"pin A has capacitance for \['rise'\], not both edges"):
        gateload.mean_capacitance({"A": {"rise": 2.0 * FEMTO}}, "A", "one edge")


def test_a_charge_of_the_wrong_sign_fails(tmp_path):
    # the rc case charges its capacitor on a rising input, so read as a falling input its charge has the wrong sign
    path = tmp_path / "renamed.raw"
    path.write_bytes(CASE.read_bytes().replace(b"\ti(vin)\t", b"\ti(vin_in)\t"))
    by_edge = {"fall": [Point(FOLLOWER, "fall", 30 * PICO, 2 * FEMTO)] * 3}
    with pytest.raises(EffortError, match="in input fall: pin capacitance -.* F is not positive"):
        gateload.read_capacitance({"fall": result(path)}, by_edge, VDD)


def test_a_capacitance_run_without_the_pin_current_fails():
    by_edge = {"rise": [Point(FOLLOWER, "rise", 30 * PICO, 2 * FEMTO)] * 3}
    with pytest.raises(EffortError, match=r"in input rise: .*no variable 'i\(vin_in\)'"):
        gateload.read_capacitance({"rise": result(CASE)}, by_edge, VDD)


# fractional multiplier

class NfetKit:
    """The kit's inv_1 with its nfet alone."""

    def __init__(self):
        self.kit = Kit()

    def subcircuit(self, cell):
        ports, text = self.kit.subcircuit(cell)
        lines = text.splitlines()
        kept = [line for line in lines[1:-1] if "sky130_fd_pr__nfet_01v8 " in line]
        return ports, "\n".join([lines[0], *kept, lines[-1]])


def test_half_a_load_draws_half_the_current(tmp_path):
    kit = NfetKit()
    header = tmp_path / "tt.spice"
    header.write_text(kit.kit.model_header("tt"))
    copies = {}
    for label in ("half", "single"):
        copies[label] = effort.counted_copies(kit, effort.UNIT_CELL, label, {"Y": f"{label}_drain"}, label)
        assert len(copies[label]) == 1 and "w=650000u l=150000u" in copies[label][0]
        assert copies[label][0].endswith(f"m={{{label}}}")
    text = "\n".join([
        "fractional multiplier on the kit's nfet_01v8",
        f".include {header}",
        ".param half=0.5 single=1",
        "vgnd VGND 0 0", "vnb VNB 0 0", "vgate A 0 1.8",
        "vhalf half_drain 0 0.9", "vsingle single_drain 0 0.9",
        *copies["half"], *copies["single"],
        ".control", "op", f"write {RAW_NAME} i(vhalf) i(vsingle)", ".endc", ".end", "",
    ])
    ran = Runner(tmp_path / "build", 1).run([Deck("nfet/tt/multiplier", text, [header], 1)])[0]
    (plot,) = raw.read(ran.raw)
    half, single = -plot["i(vhalf)"][0], -plot["i(vsingle)"][0]
    assert single > 100e-6
    assert half / single == pytest.approx(0.5, rel=1e-3, abs=0)


# window of a gate-load point

def test_the_maximum_step_is_2_5_ps_up_to_a_2_5_ns_window_and_a_thousandth_above():
    point = gateload.LoadPoint(FOLLOWER, "rise", 30 * PICO, 1, 1.0)
    stop, step = gateload.window(point, 50 * PICO)
    assert stop / PICO == pytest.approx(20 + 50 + 400 + 250, rel=1e-12, abs=0)
    assert step / PICO == pytest.approx(2.5, rel=1e-12, abs=0)
    heavy = gateload.LoadPoint(FOLLOWER, "rise", 30 * PICO, 8, 1.0)
    stop, step = gateload.window(heavy, 300 * PICO)
    assert stop / PICO == pytest.approx(2720, rel=1e-12, abs=0)
    assert step / PICO == pytest.approx(2.72, rel=1e-12, abs=0)
    # a window just past 2.5 ns takes a step just past 2.5 ps, and one just short of it the floor
    edge = gateload.LoadPoint(FOLLOWER, "rise", 30 * PICO, 8, 1.0)
    stop, step = gateload.window(edge, 80.1 * PICO)
    assert stop / PICO == pytest.approx(2500.1, rel=1e-12, abs=0)
    assert step / PICO == pytest.approx(2.5001, rel=1e-9, abs=0)
    stop, step = gateload.window(edge, 79.9 * PICO)
    assert stop / PICO == pytest.approx(2499.9, rel=1e-12, abs=0)
    assert step / PICO == pytest.approx(2.5, rel=1e-12, abs=0)


def test_the_floor_gives_the_delay_of_a_1_ps_step_at_a_light_load_and_a_step_input(kit, tmp_path, monkeypatch):
    header = tmp_path / "tt.spice"
    header.write_text(kit.model_header("tt"))
    netlist = tmp_path / "inv_1.spice"
    netlist.write_text(kit.subcircuit(effort.UNIT_CELL)[1] + "\n")
    corner = Corner("tt_025C_1v80", "tt", VDD, 25.0)
    state = State("A", (), "negative_unate")
    points = [gateload.LoadPoint(state, "fall", gateload.step_slew(kit.conventions(), "fall"), 1, 1.0)]
    delays = {}
    for label in ("floor", "fine"):
        if label == "fine":
            monkeypatch.setattr(gateload, "MAX_STEP", 1 * PICO)
        deck = gateload.gateload_deck(kit, corner, effort.UNIT_CELL, "rise", header, netlist, points, label)
        step = 2.5 * PICO if label == "floor" else 1 * PICO
        assert f"tran {decks.number(step)} " in deck.text
        result = Runner(tmp_path / label, 1).run([deck])[0]
        delays[label] = gateload.read_delays(kit, result, points, "Y", "rise", VDD)[0]
    assert delays["floor"] / PICO == pytest.approx(delays["fine"] / PICO, abs=0.1)
    assert delays["floor"] != delays["fine"]


def test_the_scaled_step_gives_the_delay_of_a_1_ps_step_at_a_heavy_load(kit, tmp_path, monkeypatch):
    header = tmp_path / "tt.spice"
    header.write_text(kit.model_header("tt"))
    netlist = tmp_path / "inv_1.spice"
    netlist.write_text(kit.subcircuit(effort.UNIT_CELL)[1] + "\n")
    corner = Corner("tt_025C_1v80", "tt", VDD, 25.0)
    state = State("A", (), "negative_unate")
    points = [gateload.LoadPoint(state, "fall", 150 * PICO, 8, 1.0)]
    delays = {}
    for label in ("scaled", "fine"):
        if label == "fine":
            monkeypatch.setattr(gateload, "STEPS_PER_WINDOW", 1e9)
            monkeypatch.setattr(gateload, "MAX_STEP", 1 * PICO)
        deck = gateload.gateload_deck(kit, corner, effort.UNIT_CELL, "rise", header, netlist, points, label)
        step = 2.67 * PICO if label == "scaled" else 1 * PICO
        assert f"tran {decks.number(step)} " in deck.text
        result = Runner(tmp_path / label, 1).run([deck])[0]
        delays[label] = gateload.read_delays(kit, result, points, "Y", "rise", VDD)[0]
    assert delays["scaled"] / PICO == pytest.approx(delays["fine"] / PICO, abs=0.1)


# points simulated once

@pytest.mark.parametrize("reverse", [False, True])
def test_distinct_keeps_the_first_order_and_drops_repeats(reverse):
    state = State("A", (), "negative_unate")
    heavy, light = (gateload.LoadPoint(state, "fall", 30 * PICO, fanout, 1.0) for fanout in (8, 1))
    first, second = (light, heavy) if reverse else (heavy, light)
    assert gateload.distinct([first, second, first, second, first]) == [first, second]
    assert gateload.distinct([]) == []


def unit_deck_files(kit, tmp_path):
    header = tmp_path / "tt.spice"
    header.write_text(kit.model_header("tt"))
    netlist = tmp_path / "inv_1.spice"
    netlist.write_text(kit.subcircuit(effort.UNIT_CELL)[1] + "\n")
    return header, netlist


@pytest.mark.parametrize("gates", [0.4, 1.0, 1.72, 6.59])
def test_a_load_of_gates_writes_m_and_no_capacitor(kit, tmp_path, gates):
    header, netlist = unit_deck_files(kit, tmp_path)
    corner = Corner("tt_025C_1v80", "tt", VDD, 25.0)
    state = State("A", (), "negative_unate")
    # at h = 1 each load drives one gate of its own, so the tails count as many gates as the loads
    points = [gateload.LoadPoint(state, "fall", 30 * PICO, 1, gates)]
    deck = gateload.gateload_deck(kit, corner, effort.UNIT_CELL, "rise", header, netlist, points, "gates")
    assert f"alterparam loads={decks.number(gates)}\nalterparam tails={decks.number(gates)}\n" in deck.text
    assert not [line for line in deck.text.splitlines() if line.lower().startswith("c")]
    assert "m={loads}" in deck.text and "m={tails}" in deck.text


def test_a_fraction_of_a_gate_loads_between_the_whole_gates_around_it(kit, tmp_path):
    header, netlist = unit_deck_files(kit, tmp_path)
    corner = Corner("tt_025C_1v80", "tt", VDD, 25.0)
    state = State("A", (), "negative_unate")
    delays = {}
    for gates in (1.0, 1.72, 2.0):
        points = [gateload.LoadPoint(state, "fall", gateload.step_slew(kit.conventions(), "fall"), 1, gates)]
        label = f"gates{gates:g}"
        deck = gateload.gateload_deck(kit, corner, effort.UNIT_CELL, "rise", header, netlist, points, label)
        result = Runner(tmp_path / label, 1).run([deck])[0]
        delays[gates] = gateload.read_delays(kit, result, points, "Y", "rise", VDD)[0] / PICO
    assert delays[1.0] < delays[1.72] < delays[2.0], delays
