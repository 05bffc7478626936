import re

import numpy
import pytest

from epsilon_sheet import decks, fanout
from epsilon_sheet.cells import State
from epsilon_sheet.config import Corner
from epsilon_sheet.raw import Plot

PICO = 1e-12
FEMTO = 1e-15
VDD = 1.8
CORNER = Corner("tt_025C_1v80", "tt", VDD, 25.0)
LOADS = numpy.array(fanout.LUMPED_LOADS)
LABELS = [setup.label for setup in fanout.SETUPS]
INV_1, NAND3_2, INV_16 = (driver.name for driver in fanout.DRIVERS)
NAND2_1 = "sky130_fd_sc_hd__nand2_1"

# drivers whose delay is linear in their load, unequal on the two edges and from one driver to the next
SLOPE = {INV_1: {"rise": 2.0, "fall": 1.5}, NAND3_2: {"rise": 1.1, "fall": 1.3}, INV_16: {"rise": 0.2, "fall": 0.15}}
OFFSET = {INV_1: {"rise": 10.0, "fall": 8.0}, NAND3_2: {"rise": 14.0, "fall": 12.0},
          INV_16: {"rise": 30.0, "fall": 25.0}}


def into(driver, edge, load):
    """The driver's delay into a capacitor, in seconds."""
    return (OFFSET[driver][edge] + SLOPE[driver][edge] * load / FEMTO) * PICO


def lumped():
    return {driver: {edge: numpy.array([into(driver, edge, load) for load in LOADS]) for edge in fanout.EDGES}
            for driver in SLOPE}


def fanout_delays(per_copy):
    """Each deck's delays into n copies that each act as per_copy[label][n] farads on both edges."""
    return {setup.label: {(edge, count): into(setup.driver.name, edge, count * per_copy[setup.label][count])
                          for edge in fanout.EDGES for count in fanout.FANOUTS}
            for setup in fanout.SETUPS}


def copies_acting_as(farads):
    return {label: {count: farads for count in fanout.FANOUTS} for label in LABELS}


def charge(farads):
    return {"rise_f": farads, "fall_f": farads}


def worst_error(value, per_copy, edge):
    """The worst relative error of a figure over every deck and count, worked out by hand."""
    return max(abs(into(setup.driver.name, edge, count * value) - into(setup.driver.name, edge, count * actual))
               / into(setup.driver.name, edge, count * actual)
               for setup in fanout.SETUPS for count, actual in per_copy[setup.label].items())


# the rule

def test_every_decks_matched_capacitance_is_read_back_from_its_own_drivers_lumped_delays():
    per_copy = {label: {count: (2.0 + 0.1 * index + 0.01 * count) * FEMTO for count in fanout.FANOUTS}
                for index, label in enumerate(LABELS)}
    result = fanout.matched_capacitance(lumped(), fanout_delays(per_copy), charge(2.0 * FEMTO), "inv")
    assert result["fanout"] == 4
    assert list(result["decks"]) == LABELS
    for index, setup in enumerate(fanout.SETUPS):
        deck = result["decks"][setup.label]
        assert deck["driver"] == setup.driver.cell and deck["weight"] == setup.weight
        for count in fanout.FANOUTS:
            for edge in fanout.EDGES:
                assert deck["fanouts"][str(count)][f"{edge}_f"] / FEMTO == pytest.approx(
                    2.0 + 0.1 * index + 0.01 * count, rel=1e-9, abs=0)
    # nand3_2 into 8 copies of 2.38 fF: 14 ps and 1.1 ps per fF
    assert result["decks"][f"{NAND3_2}-heavy"]["delay_s"]["rise/8"] / PICO == pytest.approx(14 + 1.1 * 8 * 2.38,
                                                                                             rel=1e-9, abs=0)
    for edge in fanout.EDGES:
        assert set(result[edge]["candidates"]) == {"charge", *LABELS}
        assert set(result[edge]["candidates"]["charge"]["deck_worst_pct"]) == set(LABELS)


def test_a_decks_figure_that_holds_every_deck_is_written():
    per_copy = copies_acting_as(3.0 * FEMTO)
    result = fanout.matched_capacitance(lumped(), fanout_delays(per_copy), charge(2.0 * FEMTO), "inv")
    for edge in fanout.EDGES:
        # six equal figures, so the first deck's is written
        assert result[edge]["written"] == LABELS[0]
        assert result[f"{edge}_f"] / FEMTO == pytest.approx(3.0, rel=1e-9, abs=0)
        assert result[edge]["candidates"][LABELS[0]]["worst_pct"] == pytest.approx(0.0, abs=1e-9)
        assert result[edge]["candidates"]["charge"]["worst_pct"] == pytest.approx(
            100 * worst_error(2.0 * FEMTO, per_copy, edge), rel=1e-9, abs=0)
    # inv_1 into eight copies is the charge's worst on the rise, 42 ps against 58 ps
    assert result["rise"]["candidates"]["charge"]["worst_pct"] == pytest.approx(100 * 16 / 58, rel=1e-9, abs=0)


def split_decks(middle):
    """Light decks act as 3.3 fF a copy and heavy decks as 2.7 fF, except that nand3_2's light deck acts as
    middle at four copies, so that its figure lies between the others."""
    per_copy = {setup.label: {count: (3.3 if setup.weight == "light" else 2.7) * FEMTO for count in fanout.FANOUTS}
                for setup in fanout.SETUPS}
    per_copy[f"{NAND3_2}-light"][4] = middle
    return per_copy


@pytest.mark.parametrize("charge_ff, written", [(3.6, f"{NAND3_2}-light"), (2.99, "charge")])
def test_the_figure_of_least_worst_error_is_written_whichever_is_better(charge_ff, written):
    per_copy = split_decks(3.0 * FEMTO)
    result = fanout.matched_capacitance(lumped(), fanout_delays(per_copy), charge(charge_ff * FEMTO), "inv")
    for edge in fanout.EDGES:
        candidates = result[edge]["candidates"]
        assert result[edge]["written"] == written
        assert result[f"{edge}_f"] == candidates[written]["capacitance_f"]
        assert candidates[written]["worst_pct"] == min(candidate["worst_pct"] for candidate in candidates.values())
        assert candidates[f"{NAND3_2}-light"]["capacitance_f"] / FEMTO == pytest.approx(3.0, rel=1e-9, abs=0)
        for name in ("charge", f"{NAND3_2}-light"):
            assert candidates[name]["worst_pct"] == pytest.approx(
                100 * worst_error(candidates[name]["capacitance_f"], per_copy, edge), rel=1e-9, abs=0)


def test_the_worst_error_is_taken_over_every_deck_and_count():
    # Every deck's figure at four copies is 3.0 fF, but inv_16's heavy deck acts as 6 fF a copy at eight copies,
    # where 3.1 fF of charge lies a little closer.
    per_copy = copies_acting_as(3.0 * FEMTO)
    per_copy[f"{INV_16}-heavy"][8] = 6.0 * FEMTO
    result = fanout.matched_capacitance(lumped(), fanout_delays(per_copy), charge(3.1 * FEMTO), "inv")
    for edge in fanout.EDGES:
        assert result[edge]["written"] == "charge"
        candidates = result[edge]["candidates"]
        for label in LABELS:
            assert candidates[label]["deck_worst_pct"][f"{INV_16}-heavy"] == candidates[label]["worst_pct"]
            assert candidates[label]["deck_worst_pct"][f"{INV_1}-light"] == pytest.approx(0.0, abs=1e-9)
    # inv_16 into 8 copies: 30 ps and 0.2 ps per fF, at 24.8 fF against 48 fF
    assert result["rise"]["candidates"]["charge"]["worst_pct"] == pytest.approx(
        100 * (0.2 * (48 - 24.8)) / (30 + 0.2 * 48), rel=1e-9, abs=0)


def test_an_exact_tie_keeps_the_charge():
    per_copy = split_decks(3.0 * FEMTO)
    delays = fanout_delays(per_copy)
    # the charge is the deck's own figure to the last bit
    tied = {f"{edge}_f": fanout.matched_load(lumped()[NAND3_2], edge, delays[f"{NAND3_2}-light"][(edge, 4)], "inv") / 4
            for edge in fanout.EDGES}
    result = fanout.matched_capacitance(lumped(), delays, tied, "inv")
    for edge in fanout.EDGES:
        candidates = result[edge]["candidates"]
        assert candidates["charge"]["worst_pct"] == candidates[f"{NAND3_2}-light"]["worst_pct"]
        assert result[edge]["written"] == "charge"


@pytest.mark.parametrize("deck_pct, written", [
    (4.0, "charge"),
    (numpy.nextafter(4.0, 0.0), f"{INV_16}-light"),
    (numpy.nextafter(4.0, 5.0), "charge"),
    (3.0, f"{INV_16}-light"),
])
def test_a_deck_takes_the_figure_only_when_its_worst_lies_below_the_charges(deck_pct, written):
    worst = {label: 9.0 for label in LABELS}
    worst.update({"charge": 4.0, f"{INV_16}-light": deck_pct})
    assert fanout.chosen(worst) == written


def test_of_two_equal_decks_the_earlier_is_written():
    worst = {label: 9.0 for label in LABELS}
    worst.update({"charge": 4.0, f"{INV_16}-heavy": 3.0, f"{INV_1}-heavy": 3.0})
    assert fanout.chosen(worst) == f"{INV_1}-heavy"
    worst[f"{INV_16}-heavy"] = 2.0
    assert fanout.chosen(worst) == f"{INV_16}-heavy"


@pytest.mark.parametrize("deck_pct, searched_pct, written", [
    (9.0, 4.0, "charge"), (3.0, 3.0, f"{INV_16}-light"), (3.0, numpy.nextafter(3.0, 0.0), fanout.LEAST)])
def test_the_searched_figure_loses_a_tie_to_the_charge_and_to_every_deck(deck_pct, searched_pct, written):
    worst = {label: 9.0 for label in LABELS}
    worst.update({"charge": 4.0, f"{INV_16}-light": deck_pct, fanout.LEAST: searched_pct})
    assert fanout.chosen(worst) == written


@pytest.mark.parametrize("label", LABELS)
def test_a_missing_deck_fails(label):
    delays = fanout_delays(copies_acting_as(3.0 * FEMTO))
    delays.pop(label)
    with pytest.raises(fanout.FanoutError, match=f"no fanout deck {label}"):
        fanout.matched_capacitance(lumped(), delays, charge(2.0 * FEMTO), "inv")


def test_a_missing_drivers_lumped_loads_fail():
    loads = lumped()
    loads.pop(NAND3_2)
    with pytest.raises(fanout.FanoutError, match=f"no lumped loads of the driver {NAND3_2}"):
        fanout.matched_capacitance(loads, fanout_delays(copies_acting_as(3.0 * FEMTO)), charge(2.0 * FEMTO), "inv")


@pytest.mark.parametrize("garbled", [float("nan"), float("inf"), 0.0, -12 * PICO, "12e-12", None, True])
def test_a_garbled_delay_fails(garbled):
    delays = fanout_delays(copies_acting_as(3.0 * FEMTO))
    if garbled is None:
        delays[f"{INV_16}-heavy"].pop(("fall", 2))
    else:
        delays[f"{INV_16}-heavy"][("fall", 2)] = garbled
    with pytest.raises(fanout.FanoutError, match=f"{INV_16}-heavy gives .* fall delay into 2 copies, not a positive"):
        fanout.matched_capacitance(lumped(), delays, charge(2.0 * FEMTO), "inv")


@pytest.mark.parametrize("load, passes", [(LOADS[-1], True), (LOADS[-1] * 1.001, False),
                                          (LOADS[0], True), (LOADS[0] * 0.999, False)])
def test_a_load_past_the_lumped_range_fails(load, passes):
    loads = lumped()[INV_1]
    if passes:
        assert fanout.lumped_delay(loads, "rise", load, "inv") == pytest.approx(into(INV_1, "rise", load), rel=1e-9,
                                                                                abs=0)
    else:
        with pytest.raises(fanout.FanoutError, match="lies outside the lumped loads"):
            fanout.lumped_delay(loads, "rise", load, "inv")


def test_a_delay_past_the_lumped_range_fails():
    loads = lumped()[INV_16]
    heaviest, lightest = loads["fall"][-1], loads["fall"][0]
    for delay in (heaviest * 1.001, lightest * 0.999):
        with pytest.raises(fanout.FanoutError, match="lies outside the lumped loads"):
            fanout.matched_load(loads, "fall", delay, "inv")
    assert fanout.matched_load(loads, "fall", heaviest, "inv") / FEMTO == pytest.approx(LOADS[-1] / FEMTO, rel=1e-9,
                                                                                        abs=0)
    assert fanout.matched_load(loads, "fall", lightest, "inv") / FEMTO == pytest.approx(LOADS[0] / FEMTO, rel=1e-9,
                                                                                       abs=0)


def test_a_figure_whose_eight_copies_lie_past_a_drivers_lumped_range_fails():
    top = LOADS[-1] / 8
    fanout.matched_capacitance(lumped(), fanout_delays(copies_acting_as(3.0 * FEMTO)), charge(top), "inv")
    with pytest.raises(fanout.FanoutError, match="8 copies rise: .* lies outside the lumped loads"):
        fanout.matched_capacitance(lumped(), fanout_delays(copies_acting_as(3.0 * FEMTO)), charge(top * 1.001), "inv")


# judged through the copies

# Each driver's output slew is linear in its load, and each copy's table delay is linear in that slew.
SLEW_OFFSET = {INV_1: {"rise": 20.0, "fall": 16.0}, NAND3_2: {"rise": 28.0, "fall": 24.0},
               INV_16: {"rise": 12.0, "fall": 10.0}}
SLEW_SLOPE = {INV_1: {"rise": 2.5, "fall": 2.0}, NAND3_2: {"rise": 1.6, "fall": 1.8},
              INV_16: {"rise": 0.25, "fall": 0.2}}
COPY_OFFSET = {"light": {"rise": 22.0, "fall": 18.0}, "heavy": {"rise": 61.0, "fall": 54.0}}
COPY_SLOPE = {"light": 0.25, "heavy": 0.4}


def slew_into(driver, edge, load):
    return (SLEW_OFFSET[driver][edge] + SLEW_SLOPE[driver][edge] * load / FEMTO) * PICO


def copy_delay(weight, edge, slew):
    return (COPY_OFFSET[weight][edge] + COPY_SLOPE[weight] * slew / PICO) * PICO


def predicted(setup, edge, load):
    """The driver's delay into a capacitor and the copy's table delay at the driver's slew into it."""
    driver = setup.driver.name
    return into(driver, edge, load) + copy_delay(setup.weight, edge, slew_into(driver, edge, load))


def lumped_slews():
    return {driver: {edge: numpy.array([slew_into(driver, edge, load) for load in LOADS]) for edge in fanout.EDGES}
            for driver in SLOPE}


def through_delays(farads, off=None):
    """Delays through copies that act as farads each, each entry of off (label, count) in percent too fast."""
    found = {setup.label: {(edge, count): predicted(setup, edge, count * farads)
                           for edge in fanout.EDGES for count in fanout.FANOUTS}
             for setup in fanout.SETUPS}
    for (label, count), percent in (off or {}).items():
        for edge in fanout.EDGES:
            found[label][(edge, count)] /= 1 + percent / 100
    return found


def through(farads, off=None):
    return lumped_slews(), through_delays(farads, off), copy_delay


def through_worst(value, farads, setup, edge):
    return max(abs(predicted(setup, edge, count * value) - predicted(setup, edge, count * farads))
               / predicted(setup, edge, count * farads) for count in fanout.FANOUTS)


def test_a_figure_off_the_copies_is_off_through_them_by_the_hand_figure():
    slews, passed, _ = through(3.0 * FEMTO)
    for edge in fanout.EDGES:
        exact = fanout.through_errors(lumped(), slews, passed, edge, 3.0 * FEMTO, copy_delay, "inv")
        assert exact == {label: pytest.approx(0.0, abs=1e-12) for label in LABELS}
        off = fanout.through_errors(lumped(), slews, passed, edge, 3.5 * FEMTO, copy_delay, "inv")
        assert list(off) == LABELS
        for setup in fanout.SETUPS:
            assert 100 * off[setup.label] == pytest.approx(
                100 * through_worst(3.5 * FEMTO, 3.0 * FEMTO, setup, edge), rel=1e-9, abs=0)
    # inv_1 into eight copies of 3 fF: 58 ps, a slew of 80 ps and 42 ps through the light copy, 100 ps in all. At
    # 3.5 fF a copy it is 66 ps, 90 ps and 44.5 ps, 110.5 ps in all.
    off = fanout.through_errors(lumped(), slews, passed, "rise", 3.5 * FEMTO, copy_delay, "inv")
    assert 100 * off[f"{INV_1}-light"] == pytest.approx(10.5, rel=1e-9, abs=0)


@pytest.mark.parametrize("first, last, later", [(7.0, 4.0, 5.0), (4.0, 7.0, 9.0)])
def test_the_worst_error_through_the_copies_is_taken_over_every_deck_and_count(first, last, later):
    off = {(f"{INV_1}-light", 1): first, (f"{INV_1}-light", 8): last, (f"{INV_16}-heavy", 4): later}
    slews, passed, _ = through(3.0 * FEMTO, off)
    expected = {label: 0.0 for label in LABELS}
    expected.update({f"{INV_1}-light": max(first, last), f"{INV_16}-heavy": later})
    for edge in fanout.EDGES:
        found = fanout.through_errors(lumped(), slews, passed, edge, 3.0 * FEMTO, copy_delay, "inv")
        assert {label: 100 * error for label, error in found.items()} == {
            label: pytest.approx(percent, rel=1e-9, abs=1e-9) for label, percent in expected.items()}
    result = fanout.matched_capacitance(lumped(), fanout_delays(copies_acting_as(3.0 * FEMTO)), charge(2.0 * FEMTO),
                                        "inv", through(3.0 * FEMTO, off))
    for edge in fanout.EDGES:
        deck = result[edge]["candidates"][f"{NAND3_2}-light"]
        assert deck["deck_through_worst_pct"] == {label: pytest.approx(percent, rel=1e-6, abs=1e-6)
                                                  for label, percent in expected.items()}
        assert deck["through_worst_pct"] == pytest.approx(max(first, last, later), rel=1e-6, abs=0)


# With every deck's driver acting as 3 fF a copy, the charge of 2 fF is off by 16 ps in 58 ps (27.6%) in inv_1's
# rising delay into eight copies. Through the copies it is off by 2.1 ps in 81.1 ps (2.6%) when they act as 2.1 fF,
# and by 21 ps in 58 ps (36.2%) when they act as 1 fF.
@pytest.mark.parametrize("farads, larger", [(2.1 * FEMTO, "driver"), (1.0 * FEMTO, "through")],
                         ids=["driver error larger", "through error larger"])
def test_a_candidate_is_judged_by_the_larger_of_its_two_errors(farads, larger):
    per_copy = copies_acting_as(3.0 * FEMTO)
    result = fanout.matched_capacitance(lumped(), fanout_delays(per_copy), charge(2.0 * FEMTO), "inv",
                                        through(farads))
    for edge in fanout.EDGES:
        candidates = result[edge]["candidates"]
        for name, candidate in candidates.items():
            value = candidate["capacitance_f"]
            driver = 100 * worst_error(value, per_copy, edge)
            passing = 100 * max(through_worst(value, farads, setup, edge) for setup in fanout.SETUPS)
            assert candidate["driver_worst_pct"] == pytest.approx(driver, rel=1e-9, abs=1e-9)
            assert candidate["through_worst_pct"] == pytest.approx(passing, rel=1e-9, abs=1e-9)
            assert candidate["worst_pct"] == pytest.approx(max(driver, passing), rel=1e-9, abs=1e-9)
        charge_figure = candidates["charge"]
        assert (charge_figure["driver_worst_pct"] > charge_figure["through_worst_pct"]) == (larger == "driver")
        assert charge_figure["worst_pct"] == charge_figure[f"{larger}_worst_pct"]
        # every deck's figure holds the driver exactly, so only its error through the copies counts
        assert candidates[LABELS[0]]["worst_pct"] == candidates[LABELS[0]]["through_worst_pct"] > 1.0
    assert result["rise"]["candidates"]["charge"]["worst_pct"] == pytest.approx(
        100 * 16 / 58 if larger == "driver" else 100 * 21 / 58, rel=1e-9, abs=0)


def hand_optimum(driver_farads, through_farads, edge):
    """The figure between the two at which the worst driver error, falling towards driver_farads, meets the worst
    error through the copies, growing from through_farads. Both are worst at eight copies."""
    count = fanout.FANOUTS[-1]
    # relative errors per fF of the figure
    driver_rate = max(SLOPE[setup.driver.name][edge] * count
                      / (into(setup.driver.name, edge, count * driver_farads) / PICO) for setup in fanout.SETUPS)
    through_rate = max((predicted(setup, edge, count * (through_farads + FEMTO))
                        - predicted(setup, edge, count * through_farads))
                       / predicted(setup, edge, count * through_farads) for setup in fanout.SETUPS)
    return (driver_rate * driver_farads + through_rate * through_farads) / (driver_rate + through_rate)


def test_the_searched_figure_is_written_when_neither_the_charge_nor_a_deck_holds_both_delays():
    # The driver takes every deck's figure, 3 fF, and the copies' delays take 2.4 fF. The rising optimum is
    # 2.72 fF, where inv_1's error into eight copies, 16/58 per fF below 3 fF, meets the error through eight light
    # copies, 21/87.4 per fF above 2.4 fF.
    result = fanout.matched_capacitance(lumped(), fanout_delays(copies_acting_as(3.0 * FEMTO)), charge(2.0 * FEMTO),
                                        "inv", through(2.4 * FEMTO))
    assert hand_optimum(3.0 * FEMTO, 2.4 * FEMTO, "rise") / FEMTO == pytest.approx(2.7207, abs=1e-4)
    for edge in fanout.EDGES:
        candidates = result[edge]["candidates"]
        searched = candidates[fanout.LEAST]
        assert result[edge]["written"] == fanout.LEAST
        assert result[f"{edge}_f"] == searched["capacitance_f"]
        assert all(candidate["worst_pct"] > searched["worst_pct"] + 1.0
                   for name, candidate in candidates.items() if name != fanout.LEAST)
        # the search runs from the charge's 2 fF to the decks' 3 fF
        step_ff = (3.0 - 2.0) / (fanout.SEARCH_POINTS - 1)
        assert 2.0 < searched["capacitance_f"] / FEMTO < 3.0
        assert searched["capacitance_f"] / FEMTO == pytest.approx(
            hand_optimum(3.0 * FEMTO, 2.4 * FEMTO, edge) / FEMTO, abs=step_ff)


def test_a_charge_that_is_exactly_best_is_kept_over_the_searched_figure():
    # Through copies that act as 1 fF the error grows from the charge upwards faster than the driver's falls, so
    # the search ends on its first figure, the charge itself.
    result = fanout.matched_capacitance(lumped(), fanout_delays(copies_acting_as(3.0 * FEMTO)), charge(2.0 * FEMTO),
                                        "inv", through(1.0 * FEMTO))
    for edge in fanout.EDGES:
        candidates = result[edge]["candidates"]
        assert candidates[fanout.LEAST]["capacitance_f"] == candidates["charge"]["capacitance_f"] == 2.0 * FEMTO
        assert candidates[fanout.LEAST]["worst_pct"] == candidates["charge"]["worst_pct"]
        assert result[edge]["written"] == "charge"
        assert result[f"{edge}_f"] == 2.0 * FEMTO


# reading the runs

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


def growing_plots():
    return [lumped_plot(edge, (10 + index) * PICO) for index in range(len(LOADS)) for edge in fanout.EDGES]


def test_lumped_delays_are_read_per_edge_in_load_order():
    found = fanout.read_lumped(growing_plots(), VDD, CONVENTIONS, "lumped")
    assert found["rise"][3] / PICO == pytest.approx(13.0, abs=1e-6)
    assert found["fall"][-1] / PICO == pytest.approx(10.0 + len(LOADS) - 1, abs=1e-6)


@pytest.mark.parametrize("edge, index, delay_ps", [("fall", 5, 14.0), ("fall", 5, 13.5),
                                                   ("rise", len(LOADS) - 1, 10.0 + len(LOADS) - 2)])
def test_a_lumped_delay_that_does_not_grow_between_two_loads_fails(edge, index, delay_ps):
    plots = growing_plots()
    plots[2 * index + fanout.EDGES.index(edge)] = lumped_plot(edge, delay_ps * PICO)
    with pytest.raises(fanout.FanoutError, match=f"the {edge} delay does not grow"):
        fanout.read_lumped(plots, VDD, CONVENTIONS, "lumped")


def test_a_lumped_run_with_a_missing_plot_fails():
    plots = growing_plots()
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


SLEW_CONVENTIONS = dict(CONVENTIONS, slew_lower_threshold_pct_rise=20.0, slew_upper_threshold_pct_rise=80.0,
                        slew_lower_threshold_pct_fall=20.0, slew_upper_threshold_pct_fall=80.0,
                        slew_derate_from_library=1.0)


def edge_plot(edge, begin, length):
    """A driver output that swings full rail in a straight line of length seconds."""
    time = numpy.linspace(0, 600 * PICO, 6001)
    vfan = ramp(time, begin, begin + length, edge == "rise")
    vin = ramp(time, 20 * PICO, 60 * PICO, edge != "rise")
    return Plot("tran", "Transient Analysis", "real", ["time", "v(in)", "v(fan)"], numpy.array([time, vin, vfan]).T)


def twenty_eighty_ps(index, edge):
    """The 20-80% time of the driver's output into the index-th capacitor, unequal on the two edges."""
    return 30.0 + 2.0 * index if edge == "rise" else 25.0 + 3.0 * index


def slew_plots():
    # a straight ramp spends 60% of its length between 20% and 80%
    return [edge_plot(edge, 80 * PICO, twenty_eighty_ps(index, edge) / 0.6 * PICO)
            for index in range(len(LOADS)) for edge in fanout.EDGES]


@pytest.mark.parametrize("derate", [1.0, 0.5])
def test_lumped_slews_are_read_per_capacitor_and_edge_as_liberty_slews(derate):
    found = fanout.read_lumped_slews(slew_plots(), VDD, dict(SLEW_CONVENTIONS, slew_derate_from_library=derate),
                                     "lumped")
    assert set(found) == set(fanout.EDGES)
    for edge in fanout.EDGES:
        assert len(found[edge]) == len(LOADS)
        for index, slew in enumerate(found[edge]):
            assert slew / PICO == pytest.approx(twenty_eighty_ps(index, edge) / derate, abs=1e-6)
    # 30 ps rising and 25 ps falling into the least capacitor, 128 ps and 172 ps into the greatest
    assert found["rise"][0] / PICO == pytest.approx(30.0 / derate, abs=1e-6)
    assert found["fall"][-1] / PICO == pytest.approx(172.0 / derate, abs=1e-6)


@pytest.mark.parametrize("count", [-1, 1])
def test_a_lumped_slew_run_with_a_wrong_plot_count_fails(count):
    plots = slew_plots()
    plots = plots[:count] if count < 0 else plots + plots[:count]
    with pytest.raises(fanout.FanoutError, match=f"{len(plots)} plots for {2 * len(LOADS)} points"):
        fanout.read_lumped_slews(plots, VDD, SLEW_CONVENTIONS, "lumped")


@pytest.mark.parametrize("slew", [0.0, -30 * PICO, float("nan")])
def test_a_lumped_slew_that_is_not_positive_fails(monkeypatch, slew):
    measured = []

    def liberty_slew(*arguments):
        measured.append(arguments)
        return slew if len(measured) == 7 else 40 * PICO

    monkeypatch.setattr(fanout.measure, "liberty_slew", liberty_slew)
    # the seventh plot is the rise into the fourth capacitor
    with pytest.raises(fanout.FanoutError, match=f"{LOADS[3] / FEMTO:.4g} fF rise: slew .* s is not positive"):
        fanout.read_lumped_slews(slew_plots(), VDD, SLEW_CONVENTIONS, "lumped")


def test_a_lumped_slew_run_without_the_driver_output_fails():
    plots = slew_plots()
    plots[9] = Plot("tran", "Transient Analysis", "real", ["time", "v(in)"], plots[9].data[:, :2])
    with pytest.raises(fanout.FanoutError, match=f"{LOADS[4] / FEMTO:.4g} fF fall: .*no variable 'v\\(fan\\)'"):
        fanout.read_lumped_slews(plots, VDD, SLEW_CONVENTIONS, "lumped")


# thresholds unequal on the edges and between input and output, so that each edge's crossing is its own
THROUGH_CONVENTIONS = {"input_threshold_pct_rise": 40.0, "input_threshold_pct_fall": 65.0,
                       "output_threshold_pct_rise": 45.0, "output_threshold_pct_fall": 30.0}


def through_plot(input_edge, output_edge, output_begin, with_output=True):
    """A 40 ps input ramp from 20 ps and a 100 ps ramp of the copies' output from output_begin."""
    time = numpy.linspace(0, 600 * PICO, 6001)
    vin = ramp(time, 20 * PICO, 60 * PICO, input_edge == "rise")
    vfan = ramp(time, 40 * PICO, 80 * PICO, input_edge != "rise")
    vout = ramp(time, output_begin, output_begin + 100 * PICO, output_edge == "rise")
    names, columns = ["time", "v(in)", "v(fan)", "v(out)"], [time, vin, vfan, vout]
    if not with_output:
        names, columns = names[:3], columns[:3]
    return Plot("tran", "Transient Analysis", "real", names, numpy.array(columns).T)


def output_begin_ps(point):
    return 100.0 + 10.0 * point.fanout


# The input crosses 40% rising at 36 ps and 65% falling at 34 ps. The copies' output crosses 45% rising 45 ps
# after its ramp begins and 30% falling 70 ps after.
@pytest.mark.parametrize("sense, pin_edge, output_edge, after_ps", [
    ("negative_unate", "rise", "fall", 36.0), ("negative_unate", "fall", "rise", 9.0),
    ("positive_unate", "rise", "rise", 11.0), ("positive_unate", "fall", "fall", 34.0)])
def test_the_delay_through_the_copies_runs_from_the_drivers_input_to_the_copies_output(sense, pin_edge, output_edge,
                                                                                        after_ps):
    state = State("A", (("B", 1),), sense)
    other = State("A", (("B", 1),), "positive_unate" if sense == "negative_unate" else "negative_unate")
    points = [fanout.FanoutPoint(pin_edge, count) for count in fanout.FANOUTS]
    plots = [through_plot(fanout.driver_input(pin_edge), output_edge, output_begin_ps(point) * PICO)
             for point in points]
    found = fanout.read_through(plots, points, state, VDD, THROUGH_CONVENTIONS, "nand")
    assert found == {(pin_edge, point.fanout): pytest.approx((output_begin_ps(point) + after_ps) * PICO, rel=0,
                                                             abs=1e-6 * PICO) for point in points}
    # the copies' output of the other sense runs the wrong way
    with pytest.raises(fanout.FanoutError, match="through the copies: .*missing crossing"):
        fanout.read_through(plots, points, other, VDD, THROUGH_CONVENTIONS, "nand")


def test_a_run_through_the_copies_without_their_output_fails():
    state = State("A", (), "negative_unate")
    points = [fanout.FanoutPoint("rise", 1), fanout.FanoutPoint("fall", 1)]
    plots = [through_plot("fall", "fall", 110 * PICO), through_plot("rise", "rise", 110 * PICO, with_output=False)]
    with pytest.raises(fanout.FanoutError, match="1 copies, A fall through the copies: .*no variable 'v\\(out\\)'"):
        fanout.read_through(plots, points, state, VDD, THROUGH_CONVENTIONS, "inv")
    with pytest.raises(fanout.FanoutError, match="1 plots for 2 points"):
        fanout.read_through(plots[:1], points, state, VDD, THROUGH_CONVENTIONS, "inv")


# decks and windows

def transients(text):
    """(step, stop) of every tran line of a deck, in seconds."""
    return [(float(step), float(stop)) for step, stop, step_again in
            re.findall(r"^tran (\S+) (\S+) 0 (\S+)$", text, re.M) if step == step_again]


@pytest.mark.parametrize("stop, step", [(3e-9, 3e-12), (0.5e-9, 1e-12), (1e-9, 1e-12), (12.5e-9, 12.5e-12)])
def test_the_maximum_step_is_the_window_over_a_thousand_and_never_under_a_picosecond(stop, step):
    assert fanout.max_step(stop) / PICO == pytest.approx(step / PICO, rel=1e-12, abs=0)
    assert transients("\n".join(fanout.edge_lines("rise", VDD, 0.2e-9, stop))) == [
        (pytest.approx(step, rel=1e-6, abs=0), pytest.approx(stop, rel=1e-6, abs=0))]


def nand2_state():
    return State("A", (("B", 1),), "negative_unate")


def test_the_fanout_deck_holds_the_side_inputs_counts_the_copies_and_names_its_setup(kit):
    for setup in fanout.SETUPS:
        deck, points = fanout.fanout_deck(kit, CORNER, NAND2_1, "header.spice", nand2_state(), "Y", 2.3 * FEMTO, setup)
        assert deck.name == f"{NAND2_1}/{CORNER.name}/fanout/A/{setup.label}"
        assert deck.text.startswith(f"epsilon-sheet fanout of {NAND2_1} pin A from {setup.driver.name} with the "
                                    f"{setup.weight} load at tt_025C_1v80\n")
        assert "vside_b side_b 0 1.8" in deck.text
        assert [(point.edge, point.fanout) for point in points] == [(edge, count) for count in fanout.FANOUTS
                                                                    for edge in fanout.EDGES]
        assert deck.text.count("alterparam copies=") == len(points)
        assert " m={copies}" in deck.text
        _, loads = kit.index_grid(NAND2_1)
        assert f"cout out 0 {{copies*{decks.number(loads[0] if setup.weight == 'light' else loads[-2])}}}" in deck.text
        for step, stop in transients(deck.text):
            assert step == pytest.approx(max(1e-12, stop / 1000), rel=1e-6, abs=0)


def test_the_nand3_2_driver_drives_a_and_holds_b_and_c_high(kit):
    text = fanout.driver_lines(kit, fanout.DRIVERS[1])
    lines = text.splitlines()
    assert len(lines) == 12 and all(line.startswith("xdriver_") and line.endswith(" m=1") for line in lines)
    gates = [line.split()[2] for line in lines]
    assert gates.count("in") == 4 and gates.count("VPWR") == 8
    assert "driver_a_27_47#" in text and " B " not in text and " C " not in text
    with pytest.raises(fanout.FanoutError, match="holds B high"):
        fanout.driver_lines(kit, fanout.Driver("sky130_fd_sc_hd__nand3_2", "A", ("B",)))


def test_each_driver_has_its_own_lumped_deck(kit):
    for driver in fanout.DRIVERS:
        deck = fanout.lumped_deck(kit, CORNER, "header.spice", driver)
        assert deck.name == f"{driver.cell}/{CORNER.name}/lumped"
        assert deck.text.startswith(f"epsilon-sheet lumped loads of the {driver.name} driver at tt_025C_1v80\n")
        assert deck.points == 2 * len(LOADS) == 100
        assert deck.text.count("alterparam load=") == deck.points
        assert driver.cell not in fanout.driver_lines(kit, driver)


def stops(deck):
    return [stop for _, stop in transients(deck.text)]


# The transition decks' 8 ns of settling at each cell's max_capacitance: 181.3 fF for inv_1, 1681.8 fF for inv_16,
# 260.0 fF for nand3_2 and 166.6 fF for nand2_1.
@pytest.mark.parametrize("cell, ps_per_ff", [("sky130_fd_sc_hd__inv_1", 44.13), ("sky130_fd_sc_hd__inv_16", 4.757),
                                             ("sky130_fd_sc_hd__nand3_2", 30.77), (NAND2_1, 48.01)])
def test_each_cell_settles_in_its_own_time_per_unit_of_load(kit, cell, ps_per_ff):
    assert fanout.settle_per_farad(kit, cell) * FEMTO / PICO == pytest.approx(ps_per_ff, rel=1e-3, abs=0)


def test_the_driver_settles_into_every_copy_and_each_copy_into_its_own_load(kit):
    # inv_16 drives copies of nand2_1, so the two rates differ tenfold
    driver_rate, copy_rate = 8000 / 1681.83, 8000 / 166.64
    _, loads = kit.index_grid(NAND2_1)
    light, heavy = (fanout.fanout_deck(kit, CORNER, NAND2_1, "header.spice", nand2_state(), "Y", 2.5 * FEMTO,
                                       fanout.Setup(fanout.DRIVERS[2], weight))[0] for weight in fanout.WEIGHTS)
    for deck in (light, heavy):
        found = stops(deck)
        # the points run 1, 1, 2, 2, 4, 4, 8, 8 copies, both edges at each
        per_copy_ps = (found[6] - found[4]) / 4 / PICO
        assert per_copy_ps / 2.5 == pytest.approx(driver_rate, rel=1e-4, abs=0)
    heavier_ps = (stops(heavy)[0] - stops(light)[0]) / PICO
    assert heavier_ps / ((loads[-2] - loads[0]) / FEMTO) == pytest.approx(copy_rate, rel=1e-4, abs=0)
    ramp_time = decks.ramp(fanout.middle_slew(kit, fanout.DRIVERS[2].cell), kit.conventions(), "fall")
    exact = (decks.START + ramp_time + fanout.SETTLE
             + fanout.settle_per_farad(kit, fanout.DRIVERS[2].cell) * 2.5 * FEMTO
             + fanout.settle_per_farad(kit, NAND2_1) * loads[0])
    assert stops(light)[0] / PICO == pytest.approx(exact / PICO, rel=1e-6, abs=0)


def test_the_lumped_window_grows_with_the_drivers_own_rate(kit):
    for driver, rate in zip(fanout.DRIVERS, (8000 / 181.28, 8000 / 260.02, 8000 / 1681.83)):
        found = stops(fanout.lumped_deck(kit, CORNER, "header.spice", driver))
        # both edges at each load, the rise first
        ps_per_ff = (found[-1] - found[1]) / ((LOADS[-1] - LOADS[0]) / FEMTO) / PICO
        assert ps_per_ff == pytest.approx(rate, rel=1e-4, abs=0)


def test_the_header_states_the_rule_in_plain_words():
    for words in ("inv_1, nand3_2 through A with B and C high, and inv_16", "1, 2, 4 and 8 copies",
                  "grid's first load", "second-largest load", "4 copies, divided by 4", "An exact tie keeps the charge",
                  "worst relative error"):
        assert words in fanout.RULE
    assert "*/" not in fanout.RULE
