import numpy
import pytest

from epsilon_sheet import fanout
from epsilon_sheet.cells import State
from epsilon_sheet.config import Corner
from epsilon_sheet.kit import Kit
from epsilon_sheet.raw import Plot

PICO = 1e-12
FEMTO = 1e-15
VDD = 1.8
CORNER = Corner("tt_025C_1v80", "tt", VDD, 25.0)
LOADS = numpy.array(fanout.LUMPED_LOADS)

# a driver whose delay is linear in its load, unequal on the two edges
SLOPE = {"rise": 2.0 * PICO / FEMTO, "fall": 1.5 * PICO / FEMTO}
OFFSET = {"rise": 10 * PICO, "fall": 8 * PICO}


def lumped():
    return {edge: OFFSET[edge] + SLOPE[edge] * LOADS for edge in fanout.EDGES}


def into(edge, load):
    return OFFSET[edge] + SLOPE[edge] * load


def fanout_delays(per_copy):
    """Delays into n copies that each act as per_copy[edge][n] farads."""
    return {(edge, count): into(edge, count * per_copy[edge][count])
            for edge in fanout.EDGES for count in fanout.FANOUTS}


def flat(rise, fall):
    return {"rise": {count: rise for count in fanout.FANOUTS}, "fall": {count: fall for count in fanout.FANOUTS}}


def test_matched_capacitance_is_read_back_from_the_lumped_delays():
    delays = fanout_delays(flat(3.0 * FEMTO, 1.7 * FEMTO))
    result = fanout.matched_capacitance(lumped(), delays, {"rise_f": 2.0 * FEMTO, "fall_f": 2.0 * FEMTO}, "inv")
    for count in fanout.FANOUTS:
        assert result["fanouts"][str(count)]["rise_f"] / FEMTO == pytest.approx(3.0, rel=1e-9, abs=0)
        assert result["fanouts"][str(count)]["fall_f"] / FEMTO == pytest.approx(1.7, rel=1e-9, abs=0)
    assert result["fanout"] == 4
    assert result["delay_s"]["rise/8"] / PICO == pytest.approx(10 + 2 * 24, rel=1e-9, abs=0)


def test_the_rule_writes_the_matched_figure_where_it_holds_the_delays_closer():
    delays = fanout_delays(flat(3.0 * FEMTO, 1.7 * FEMTO))
    result = fanout.matched_capacitance(lumped(), delays, {"rise_f": 2.0 * FEMTO, "fall_f": 2.0 * FEMTO}, "inv")
    for edge, matched in (("rise", 3.0), ("fall", 1.7)):
        assert result[edge]["written"] == "matched"
        assert result[f"{edge}_f"] / FEMTO == pytest.approx(matched, rel=1e-9, abs=0)
        assert result[edge]["matched_worst_pct"] == pytest.approx(0.0, abs=1e-9)
    # at 8 copies of 2 fF against 3 fF: 42 ps against 58 ps
    assert result["rise"]["charge_worst_pct"] == pytest.approx(100 * 16 / 58, rel=1e-9, abs=0)


def test_the_rule_writes_the_charge_figure_where_it_holds_the_delays_closer():
    # Every count but 4 sees the charge figure, so the matched one is right only at 4 copies.
    per_copy = flat(2.0 * FEMTO, 2.0 * FEMTO)
    per_copy["rise"][4] = 2.5 * FEMTO
    per_copy["fall"][4] = 1.6 * FEMTO
    result = fanout.matched_capacitance(lumped(), fanout_delays(per_copy),
                                        {"rise_f": 2.0 * FEMTO, "fall_f": 2.0 * FEMTO}, "inv")
    for edge in fanout.EDGES:
        assert result[edge]["written"] == "charge"
        assert result[f"{edge}_f"] / FEMTO == pytest.approx(2.0, rel=1e-9, abs=0)
    assert result["rise"]["matched_f"] / FEMTO == pytest.approx(2.5, rel=1e-9, abs=0)
    # rise: 26 ps against 30 ps at 4 copies, and 50 ps against 42 ps at 8
    assert result["rise"]["charge_worst_pct"] == pytest.approx(100 * 4 / 30, rel=1e-9, abs=0)
    assert result["rise"]["matched_worst_pct"] == pytest.approx(100 * 8 / 42, rel=1e-9, abs=0)


def test_an_exact_tie_keeps_the_charge_figure():
    delays = fanout_delays(flat(2.0 * FEMTO, 2.0 * FEMTO))
    result = fanout.matched_capacitance(lumped(), delays, {"rise_f": 2.0 * FEMTO, "fall_f": 2.0 * FEMTO}, "inv")
    assert result["rise"]["written"] == "charge"


@pytest.mark.parametrize("load, passes", [(LOADS[-1], True), (LOADS[-1] * 1.001, False),
                                          (LOADS[0], True), (LOADS[0] * 0.999, False)])
def test_a_load_past_the_lumped_range_fails(load, passes):
    if passes:
        assert fanout.lumped_delay(lumped(), "rise", load, "inv") == pytest.approx(into("rise", load), rel=1e-9, abs=0)
    else:
        with pytest.raises(fanout.FanoutError, match="lies outside the lumped loads"):
            fanout.lumped_delay(lumped(), "rise", load, "inv")


def test_a_delay_past_the_lumped_range_fails():
    heaviest = lumped()["fall"][-1]
    with pytest.raises(fanout.FanoutError, match="lies outside the lumped loads"):
        fanout.matched_load(lumped(), "fall", heaviest * 1.001, "inv")
    assert fanout.matched_load(lumped(), "fall", heaviest, "inv") / FEMTO == pytest.approx(LOADS[-1] / FEMTO, rel=1e-9,
                                                                                          abs=0)


def ramp(time, start, end, rising):
    shape = numpy.clip((time - start) / (end - start), 0.0, 1.0)
    return VDD * (shape if rising else 1 - shape)


def lumped_plot(edge, delay):
    """The driver's input ramp and an output that crosses 50% delay after the input does."""
    time = numpy.linspace(0, 400 * PICO, 4001)
    input_rising = fanout.driver_input(edge) == "rise"
    vin = ramp(time, 20 * PICO, 60 * PICO, input_rising)
    vfan = ramp(time, 20 * PICO + delay, 60 * PICO + delay, not input_rising)
    return Plot("tran", "Transient Analysis", "real", ["time", "v(in)", "v(fan)"], numpy.array([time, vin, vfan]).T)


CONVENTIONS = {"input_threshold_pct_rise": 50.0, "input_threshold_pct_fall": 50.0,
               "output_threshold_pct_rise": 50.0, "output_threshold_pct_fall": 50.0}


def test_lumped_delays_are_read_per_edge_in_load_order():
    plots = [lumped_plot(edge, (10 + index) * PICO) for index in range(len(LOADS)) for edge in fanout.EDGES]
    found = fanout.read_lumped(plots, VDD, CONVENTIONS, "lumped")
    assert found["rise"][3] / PICO == pytest.approx(13.0, abs=1e-6)
    assert found["fall"][-1] / PICO == pytest.approx(10.0 + len(LOADS) - 1, abs=1e-6)


def test_lumped_delays_that_do_not_grow_with_the_load_fail():
    plots = [lumped_plot(edge, (10 + index) * PICO) for index in range(len(LOADS)) for edge in fanout.EDGES]
    plots[11] = lumped_plot("fall", 9 * PICO)
    with pytest.raises(fanout.FanoutError, match="the fall delay does not grow"):
        fanout.read_lumped(plots, VDD, CONVENTIONS, "lumped")


def test_a_lumped_run_with_a_missing_plot_fails():
    plots = [lumped_plot(edge, (10 + index) * PICO) for index in range(len(LOADS)) for edge in fanout.EDGES]
    with pytest.raises(fanout.FanoutError, match=f"{len(plots) - 1} plots for {len(plots)} points"):
        fanout.read_lumped(plots[:-1], VDD, CONVENTIONS, "lumped")


def test_a_fanout_copy_that_does_not_switch_fails():
    state = State("A", (), "negative_unate")
    points = [fanout.FanoutPoint("rise", 1)]
    plot = lumped_plot("rise", 20 * PICO)
    stuck = Plot("tran", "Transient Analysis", "real", ["time", "v(in)", "v(fan)", "v(out)"],
                 numpy.column_stack([plot.data, numpy.full(len(plot.data), VDD)]))
    with pytest.raises(fanout.FanoutError, match="copy output"):
        fanout.read_fanout([stuck], points, state, VDD, CONVENTIONS, "inv")
    settled = Plot("tran", "Transient Analysis", "real", ["time", "v(in)", "v(fan)", "v(out)"],
                   numpy.column_stack([plot.data, numpy.zeros(len(plot.data))]))
    found = fanout.read_fanout([settled], points, state, VDD, CONVENTIONS, "inv")
    assert found[("rise", 1)] / PICO == pytest.approx(20.0, abs=1e-6)


def test_the_fanout_deck_holds_the_side_inputs_and_counts_the_copies():
    kit = Kit()
    state = State("A", (("B", 1),), "negative_unate")
    deck, points = fanout.fanout_deck(kit, CORNER, "sky130_fd_sc_hd__nand2_1", "header.spice", state, "Y",
                                      2.3 * FEMTO)
    assert deck.text.startswith("epsilon-sheet fanout of sky130_fd_sc_hd__nand2_1 pin A at tt_025C_1v80\n")
    assert "vside_b side_b 0 1.8" in deck.text
    assert [(point.edge, point.fanout) for point in points] == [(edge, count) for count in fanout.FANOUTS
                                                                for edge in fanout.EDGES]
    assert deck.text.count("alterparam copies=") == len(points)
    assert " m={copies}" in deck.text
