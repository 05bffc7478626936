import itertools
from pathlib import Path

import numpy
import pytest

from epsilon_sheet import cells, characterize, decks, fanout, measure, tables
from epsilon_sheet.characterize import Cell, CharacterizationError
from epsilon_sheet.decks import input_edge
from epsilon_sheet.config import Corner
from epsilon_sheet.kit import Kit
from epsilon_sheet.raw import Plot
from epsilon_sheet.runner import Deck, Result

PICO = 1e-12
FEMTO = 1e-15
VDD = 1.8
CORNER = Corner("tt_025C_1v80", "tt", VDD, 25.0)
RAW_CASE = Path(__file__).parent / "cases" / "raw" / "three_plots.raw"

# The kit's derate is 1.0 and its thresholds are the same on both edges, so a derate applied
# the wrong way or a threshold keyed by the wrong edge moves no figure of the kit. These
# conventions differ by edge and derate by a half, and only synthetic waveforms use them.
CONVENTIONS = {
    "input_threshold_pct_rise": 40.0, "input_threshold_pct_fall": 60.0,
    "output_threshold_pct_rise": 45.0, "output_threshold_pct_fall": 55.0,
    "slew_lower_threshold_pct_rise": 10.0, "slew_upper_threshold_pct_rise": 90.0,
    "slew_lower_threshold_pct_fall": 30.0, "slew_upper_threshold_pct_fall": 70.0,
    "slew_derate_from_library": 0.5,
}

INVERTER = """.subckt fake_inv A VGND VNB VPB VPWR Y
X0 VGND A Y VNB nfet w=0.65 l=0.15
X1 VPWR A Y VPB pfet w=1 l=0.15
.ends"""

BUFFER = """.subckt fake_buf A VGND VNB VPB VPWR X
X0 VGND A n1 VNB nfet w=0.65 l=0.15
X1 VPWR A n1 VPB pfet w=1 l=0.15
X2 VGND n1 X VNB nfet w=0.65 l=0.15
X3 VPWR n1 X VPB pfet w=1 l=0.15
.ends"""

# Y = !((A1 & A2) | B1), so B1 has three side states
AOI = """.subckt fake_aoi A1 A2 B1 VGND VNB VPB VPWR Y
X0 n1 A1 Y VNB nfet w=0.65 l=0.15
X1 VGND A2 n1 VNB nfet w=0.65 l=0.15
X2 VGND B1 Y VNB nfet w=0.65 l=0.15
X3 VPWR A1 n2 VPB pfet w=1 l=0.15
X4 VPWR A2 n2 VPB pfet w=1 l=0.15
X5 n2 B1 Y VPB pfet w=1 l=0.15
.ends"""

# Y = !(A ^ B), so each pin changes sense with the other
XNOR = """.subckt fake_xnor A B VGND VNB VPB VPWR Y
X0 VGND A n1 VNB nfet w=0.65 l=0.15
X1 n1 B Y VNB nfet w=0.65 l=0.15
X2 VPWR A Y VPB pfet w=1 l=0.15
X3 VPWR B Y VPB pfet w=1 l=0.15
.ends"""

RULES = {
    "fake_inv": lambda levels: 1 - levels["A"],
    "fake_buf": lambda levels: levels["A"],
    "fake_aoi": lambda levels: 1 - ((levels["A1"] & levels["A2"]) | levels["B1"]),
    "fake_xnor": lambda levels: 1 - (levels["A"] ^ levels["B"]),
}
NETLISTS = {"fake_inv": INVERTER, "fake_buf": BUFFER, "fake_aoi": AOI, "fake_xnor": XNOR}


class FakeKit:
    def __init__(self, slews, loads, conventions=CONVENTIONS, verilog_rule=None):
        self.slews = list(slews)
        self.loads = list(loads)
        self._conventions = dict(conventions)
        self.verilog_rule = verilog_rule

    def conventions(self):
        return dict(self._conventions)

    def subcircuit(self, name):
        text = NETLISTS[name]
        return text.splitlines()[0].split()[2:], text

    def model_header(self, process):
        return f"* no models for {process}\n"

    def index_grid(self, name):
        return list(self.slews), list(self.loads)

    def max_capacitance(self, name, pin):
        return self.loads[-1]

    def area(self, name):
        return 3.75

    def functional_outputs(self, name, inputs, output):
        rule = self.verilog_rule or RULES[name]
        return {bits: rule(dict(zip(inputs, bits))) for bits in itertools.product((0, 1), repeat=len(inputs))}


def open_cell(tmp_path, name="fake_inv", kit=None, runner=None):
    kit = kit or FakeKit([10 * PICO, 100 * PICO, 1000 * PICO], [1 * FEMTO, 10 * FEMTO, 100 * FEMTO])
    return Cell(kit, CORNER, name, runner, tmp_path)


# operating points

def operating_points(cell, currents):
    """One op plot per input vector; currents maps a vector to (i_vpwr, i_vpb, {pin: i_in})."""
    plots = []
    for vector in cells.vectors(cell.inputs):
        bits = tuple(vector[pin] for pin in cell.inputs)
        output = RULES[cell.name](vector) * VDD
        i_vpwr, i_vpb, inputs = currents(bits)
        names = [f"v({pin.lower()})" for pin in cell.inputs] + [f"v({cell.output.lower()})", "i(vvpwr)", "i(vvpb)"]
        values = [vector[pin] * VDD for pin in cell.inputs] + [output, i_vpwr, i_vpb]
        names += [f"i({decks.source_name(pin)})" for pin in cell.inputs]
        values += [inputs.get(pin, 0.0) for pin in cell.inputs]
        plots.append(Plot("op", "Operating Point", "real", names, numpy.array([values])))
    return plots


def test_leakage_is_the_power_of_every_source(tmp_path):
    cell = open_cell(tmp_path)
    # The kit's devices draw no gate current at an operating point, so a dropped input-source
    # term shows only here, where A high draws 0.5 pA from its source.
    currents = {(0,): (-1e-12, -2e-12, {}), (1,): (-3e-12, -5e-12, {"A": -0.5e-12})}
    cell._run = lambda deck: operating_points(cell, currents.__getitem__)
    cell.logic()
    assert cell.leakage[(0,)] / PICO == pytest.approx(VDD * 3, rel=1e-9, abs=0)
    assert cell.leakage[(1,)] / PICO == pytest.approx(VDD * 8.5, rel=1e-9, abs=0)


@pytest.mark.parametrize("current", [0.0, 1e-13])
def test_leakage_that_is_not_positive_fails(tmp_path, current):
    cell = open_cell(tmp_path)
    cell._run = lambda deck: operating_points(cell, lambda bits: (current, 0.0, {}))
    with pytest.raises(CharacterizationError, match="leakage power .* is not a positive number"):
        cell.logic()


def test_a_truth_table_unlike_the_kit_verilog_fails(tmp_path):
    kit = FakeKit([10 * PICO, 100 * PICO], [1 * FEMTO, 10 * FEMTO], verilog_rule=lambda levels: levels["A"])
    cell = open_cell(tmp_path, kit=kit)
    cell._run = lambda deck: operating_points(cell, lambda bits: (-1e-12, -1e-12, {}))
    with pytest.raises(cells.LogicError, match="differs from the kit's functional Verilog"):
        cell.logic()


class FixedRunner:
    def __init__(self, raw):
        self.raw = raw

    def run(self, deck_list):
        return [Result(deck, "0" * 64, self.raw, True, 0.0, 0.0) for deck in deck_list]


def test_a_raw_file_with_fewer_plots_than_points_fails(tmp_path):
    cell = open_cell(tmp_path, runner=FixedRunner(RAW_CASE))
    assert len(cell._run(Deck("fake_inv/check", "", [], 3))) == 3
    with pytest.raises(CharacterizationError, match="holds 3 plots for 4 points"):
        cell._run(Deck("fake_inv/check", "", [], 4))


# one transient

def linear(time, begin, length, edge):
    rising = VDD * numpy.clip((time - begin) / length, 0.0, 1.0)
    return rising if edge == "rise" else VDD - rising


def transient(point, output_edge, output_ramp, output_start, extra=None, final=None):
    """A synthetic plot of one point: straight input ramp, straight output ramp, no currents."""
    time = numpy.linspace(0.0, 2e-9, 20001)
    ramp_time = decks.ramp(point.slew, CONVENTIONS, point.edge)
    vin = linear(time, 100 * PICO, ramp_time, point.edge)
    if final is None:
        vout = linear(time, output_start, output_ramp, output_edge)
    elif output_edge == "rise":
        vout = final * numpy.clip((time - output_start) / output_ramp, 0.0, 1.0)
    else:
        vout = VDD - (VDD - final) * numpy.clip((time - output_start) / output_ramp, 0.0, 1.0)
    columns = {"time": time, "v(a)": vin, "v(y)": vout, "i(vvpwr)": numpy.zeros_like(time),
               "i(vvpb)": numpy.zeros_like(time), "i(vin_a)": numpy.zeros_like(time)}
    columns.update(extra(time) if extra else {})
    return Plot("tran", "Transient Analysis", "real", list(columns), numpy.column_stack(list(columns.values())))


def inverter_cell(tmp_path, leakage=None):
    cell = open_cell(tmp_path)
    cell.leakage = leakage or {(0,): 1e-15, (1,): 1e-15}
    cell.states = cells.sensitising_states(cell.inputs, {(0,): 1, (1,): 0})
    return cell


@pytest.mark.parametrize("output_edge", ["rise", "fall"])
def test_thresholds_are_keyed_by_edge_and_the_derate_divides(tmp_path, output_edge):
    cell = inverter_cell(tmp_path)
    edge = input_edge(cell.states[0], output_edge)
    point = decks.Point(cell.states[0], edge, 80 * PICO, 5 * FEMTO)
    output_ramp, output_start = 300 * PICO, 150 * PICO
    found = cell.measure_point(transient(point, output_edge, output_ramp, output_start), point, output_edge)

    # by hand from the straight ramps
    ramp_time = decks.ramp(point.slew, CONVENTIONS, edge)
    in_fraction = CONVENTIONS[f"input_threshold_pct_{edge}"] / 100
    out_fraction = CONVENTIONS[f"output_threshold_pct_{output_edge}"] / 100
    if edge == "fall":
        in_fraction = 1 - in_fraction
    if output_edge == "fall":
        out_fraction = 1 - out_fraction
    delay = (output_start + out_fraction * output_ramp) - (100 * PICO + in_fraction * ramp_time)
    span = (CONVENTIONS[f"slew_upper_threshold_pct_{output_edge}"]
            - CONVENTIONS[f"slew_lower_threshold_pct_{output_edge}"]) / 100
    transition = span * output_ramp / CONVENTIONS["slew_derate_from_library"]
    assert found["delay"] / PICO == pytest.approx(delay / PICO, abs=0.01)
    assert found["transition"] / PICO == pytest.approx(transition / PICO, abs=0.01)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_a_table_slew_survives_the_input_ramp_and_the_measurement(edge):
    slew = 120 * PICO
    ramp_time = decks.ramp(slew, CONVENTIONS, edge)
    time = numpy.linspace(0.0, 2e-9, 20001)
    measured = measure.transition(
        time, linear(time, 100 * PICO, ramp_time, edge), VDD, edge, "ramp",
        CONVENTIONS[f"slew_lower_threshold_pct_{edge}"] / 100, CONVENTIONS[f"slew_upper_threshold_pct_{edge}"] / 100)
    # Liberty's table slew times the derate is the time between the thresholds
    assert measured / PICO == pytest.approx(slew * CONVENTIONS["slew_derate_from_library"] / PICO, abs=0.01)
    assert ramp_time / PICO == pytest.approx({"rise": 75.0, "fall": 150.0}[edge], abs=1e-6)


@pytest.mark.parametrize("output_edge, miss, fails", [
    ("rise", 0.019, False), ("rise", 0.021, True), ("fall", 0.019, False), ("fall", 0.021, True)])
def test_the_output_must_settle_within_two_percent(tmp_path, output_edge, miss, fails):
    cell = inverter_cell(tmp_path)
    edge = input_edge(cell.states[0], output_edge)
    point = decks.Point(cell.states[0], edge, 80 * PICO, 5 * FEMTO)
    final = VDD * (1 - miss) if output_edge == "rise" else VDD * miss
    plot = transient(point, output_edge, 300 * PICO, 150 * PICO, final=final)
    if fails:
        with pytest.raises(measure.MeasureError, match="did not settle"):
            cell.measure_point(plot, point, output_edge)
    else:
        cell.measure_point(plot, point, output_edge)


def pulse(time, begin, length, charge):
    """A square current pulse that carries the given charge."""
    return numpy.where((time >= begin) & (time < begin + length), charge / length, 0.0)


@pytest.mark.parametrize("output_edge", ["rise", "fall"])
def test_internal_energy_takes_off_leakage_in_order_and_the_load_only_on_a_rise(tmp_path, output_edge):
    # The kit's cells leak a few pW, which is far below a fJ over a transient, so the order of
    # the leakage states shows only here. A low leaks 1 uW and A high 3 uW, and the wrong order
    # moves the energy by 2 uW times the difference of the two windows.
    leakage = {(0,): 1e-6, (1,): 3e-6}
    cell = inverter_cell(tmp_path, leakage)
    edge = input_edge(cell.states[0], output_edge)
    point = decks.Point(cell.states[0], edge, 80 * PICO, 5 * FEMTO)
    before, after = leakage[(0,) if edge == "rise" else (1,)], leakage[(1,) if edge == "rise" else (0,)]
    crossing = 100 * PICO + 0.5 * decks.ramp(point.slew, CONVENTIONS, edge)
    load_charge = point.load * VDD if output_edge == "rise" else 0.0
    core_charge, bulk_charge = 4 * FEMTO, 1.5 * FEMTO

    def currents(time):
        steady = numpy.where(time < crossing, before, after) / VDD
        return {"i(vvpwr)": -(steady + pulse(time, 150 * PICO, 300 * PICO, core_charge + load_charge)),
                "i(vvpb)": -pulse(time, 150 * PICO, 300 * PICO, bulk_charge)}

    found = cell.measure_point(transient(point, output_edge, 300 * PICO, 150 * PICO, currents), point, output_edge)
    expected = (core_charge + bulk_charge) * VDD
    assert found["energy"] / FEMTO == pytest.approx(expected / FEMTO, rel=1e-3, abs=0)
    stop = 2e-9
    supplied = expected + load_charge * VDD + before * crossing + after * (stop - crossing)
    assert found["supplied"] / FEMTO == pytest.approx(supplied / FEMTO, rel=1e-3, abs=0)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_pin_capacitance_is_the_charge_from_the_input_source(tmp_path, edge):
    cell = inverter_cell(tmp_path)
    output_edge = "fall" if edge == "rise" else "rise"
    point = decks.Point(cell.states[0], edge, 80 * PICO, 5 * FEMTO)
    charge = 3.6 * FEMTO
    # a rising input draws charge from its source, and a falling one returns it
    sign = -1.0 if edge == "rise" else 1.0

    def currents(time):
        return {"i(vin_a)": sign * pulse(time, 100 * PICO, 100 * PICO, charge)}

    found = cell.measure_point(transient(point, output_edge, 300 * PICO, 150 * PICO, currents), point, output_edge)
    assert found["capacitance"] / FEMTO == pytest.approx(2.0, rel=1e-3, abs=0)


# the characterisation's choices

SLEWS = [10 * PICO, 100 * PICO, 1000 * PICO]
LOADS = [1 * FEMTO, 10 * FEMTO, 100 * FEMTO]


def figures(delay, transition, energy, capacitance=2 * FEMTO):
    return {"delay": delay, "transition": transition, "energy": energy, "capacitance": capacitance,
            "supplied": energy}


@pytest.mark.parametrize("reverse", [False, True])
def test_the_merged_table_takes_the_slowest_state_with_its_slew_and_energy(tmp_path, reverse):
    cell = open_cell(tmp_path, "fake_aoi", FakeKit(SLEWS, LOADS))
    cell.states = cells.sensitising_states(
        cell.inputs, {bits: RULES["fake_aoi"](dict(zip(cell.inputs, bits)))
                      for bits in itertools.product((0, 1), repeat=3)})
    group = [state for state in cell.states if state.pin == "B1"]
    first, second = group[0], group[1]
    measured = {}
    for row, slew in enumerate(SLEWS):
        for column, load in enumerate(LOADS):
            # the first state is slower on the upper left, the second elsewhere
            slower_first = row + column < 2
            for state, number in ((first, 1), (second, 2)):
                slow = slower_first == (state is first)
                delay = (30 if slow else 20) * PICO + row * PICO
                point = decks.Point(state, input_edge(state, "fall"), slew, load)
                measured[point] = figures(delay, number * 10 * PICO, number * FEMTO)
            third = decks.Point(group[2], input_edge(group[2], "fall"), slew, load)
            measured[third] = figures(5 * PICO, 70 * PICO, 7 * FEMTO)
    ordered = [second, first, group[2]] if reverse else [first, second, group[2]]
    table = cell.merged(ordered, "fall", measured, SLEWS, LOADS)
    for row in range(3):
        for column in range(3):
            number = 1 if row + column < 2 else 2
            assert table["delay"][row][column] / PICO == pytest.approx(30 + row, abs=1e-9)
            assert table["transition"][row][column] / PICO == pytest.approx(number * 10, abs=1e-9)
            assert table["energy"][row][column] / FEMTO == pytest.approx(number, abs=1e-9)
            assert ordered[table["state"][row][column]] is (first if number == 1 else second)


def plane(slew, load):
    return 5 * PICO + 0.01 * slew + 100 * load + 2e10 * slew * load


class SyntheticSweep:
    """Bilinear delays with bumps at chosen points, so that only the bumps miss, and an optional curve."""

    def __init__(self, bumps, curve=None):
        self.bumps = bumps
        self.curve = curve
        self.calls = []

    def delay(self, slew, load):
        value = plane(slew, load) + (self.curve(slew, load) if self.curve else 0.0)
        for (bump_slew, bump_load), size in self.bumps.items():
            if tables._close(slew, bump_slew) and tables._close(load, bump_load):
                value += size
        return value

    def __call__(self, output_edge, points, label):
        self.calls.append((label, list(points)))
        return {point: figures(self.delay(point.slew, point.load), 2 * plane(point.slew, point.load),
                               plane(point.slew, point.load) * 1e-3)
                for point in points}


def inverter_with_sweep(tmp_path, kit, bumps, curve=None):
    cell = open_cell(tmp_path, kit=kit)
    cell.states = cells.sensitising_states(cell.inputs, {(0,): 1, (1,): 0})
    cell.groups = cell.group_states()
    sweep = SyntheticSweep(bumps, curve)
    cell.sweep = sweep
    return cell, sweep


def bump_for(ratio, slew, load):
    # the 2 ps floor sets the bound below 40 ps
    assert plane(slew, load) < 38 * PICO
    return ratio * 2 * PICO


@pytest.mark.parametrize("ratio, refines", [(0.49, False), (0.51, True)])
def test_refinement_starts_just_past_half_the_bound(tmp_path, ratio, refines):
    centre = tables.centres(SLEWS, LOADS)[1]
    cell, sweep = inverter_with_sweep(tmp_path, FakeKit(SLEWS, LOADS), {centre: bump_for(ratio, *centre)})
    results, _ = cell.characterize_edge("fall")
    slews, loads, _, residual = results[id(cell.groups[0])]
    if refines:
        assert centre[0] in slews and centre[1] in loads
        assert len(sweep.calls) > 1
    else:
        assert (slews, loads) == (SLEWS, LOADS)
        assert len(sweep.calls) == 1
        assert residual[0][1].ratio == pytest.approx(ratio, rel=1e-6, abs=0)


@pytest.mark.parametrize("larger_first", [True, False])
def test_refinement_adds_the_worst_centre_first(tmp_path, larger_first):
    grid = tables.centres(SLEWS, LOADS)
    upper_left, lower_right = grid[0], grid[-1]
    worst, other = (upper_left, lower_right) if larger_first else (lower_right, upper_left)
    bumps = {worst: bump_for(0.9, *worst), other: bump_for(0.7, *other)}
    cell, sweep = inverter_with_sweep(tmp_path, FakeKit(SLEWS, LOADS), bumps)
    cell.characterize_edge("fall")
    second_round = next(points for label, points in sweep.calls if label == "round01")

    # the worst centre's slew and load join the axes, and the other centre's do not
    def on_row(slew):
        return any(tables._close(point.slew, slew) and point.load in LOADS for point in second_round)

    def on_column(load):
        return any(tables._close(point.load, load) and point.slew in SLEWS for point in second_round)

    assert on_row(worst[0]) and on_column(worst[1])
    assert not on_row(other[0]) and not on_column(other[1])


def slew_parabola(slew, load):
    return 40 * PICO * (slew / SLEWS[-1]) ** 2


def load_parabola(slew, load):
    return 40 * PICO * (load / LOADS[-1]) ** 2


@pytest.mark.parametrize("curve, slews_grow, loads_grow", [
    (slew_parabola, True, False),
    (load_parabola, False, True),
    (lambda slew, load: slew_parabola(slew, load) + load_parabola(slew, load), True, True),
])
def test_a_centre_miss_adds_only_the_axis_that_is_curved(tmp_path, curve, slews_grow, loads_grow):
    cell, sweep = inverter_with_sweep(tmp_path, FakeKit(SLEWS, LOADS), {}, curve)
    results, _ = cell.characterize_edge("fall")
    slews, loads, _, residual = results[id(cell.groups[0])]
    assert (len(slews) > len(SLEWS)) == slews_grow and (len(loads) > len(LOADS)) == loads_grow
    assert residual[0][1].ratio <= 0.5
    # every edge midpoint that was simulated lies on the final grid
    for label, points in sweep.calls:
        if label.endswith("edges"):
            for point in points:
                assert point.slew in slews or point.load in loads


def test_the_edge_midpoints_of_the_worst_centre_run_after_its_round(tmp_path):
    centre = tables.centres(SLEWS, LOADS)[1]
    cell, sweep = inverter_with_sweep(tmp_path, FakeKit(SLEWS, LOADS), {centre: bump_for(0.9, *centre)})
    cell.characterize_edge("fall")
    assert [label for label, _ in sweep.calls][:3] == ["round00", "round00edges", "round01"]
    expected = {spot for pair in tables.edge_midpoints(SLEWS, LOADS, *centre).values() for spot in pair}
    assert {(point.slew, point.load) for point in sweep.calls[1][1]} == expected


# Thirteen points on each axis leave refinement no room, so the bumps stay in the residual.
FULL_SLEWS = [10 * PICO * 1.3 ** number for number in range(13)]
FULL_LOADS = [1 * FEMTO * 1.25 ** number for number in range(13)]


def full_run(tmp_path, bumps, name="fake_inv"):
    cell = open_cell(tmp_path, name, FakeKit(FULL_SLEWS, FULL_LOADS))
    sweep = SyntheticSweep(bumps)
    cell.sweep = sweep
    cell._run = lambda deck: operating_points(cell, lambda bits: (-1e-12, -1e-12, {}))
    # the fanout decks drive the pin from the kit's inv_1, which the fake kit does not hold
    def fanout_capacitance(charge, by_edge=None):
        sweep.fanout_tables = by_edge
        return {pin: dict(edges) for pin, edges in charge.items()}

    cell.fanout_capacitance = fanout_capacitance
    return cell.run(), sweep


def test_the_fanout_figures_are_judged_through_the_cells_own_tables(tmp_path):
    data, sweep = full_run(tmp_path, {})
    tables_by_edge = sweep.fanout_tables
    assert set(tables_by_edge) == {"rise", "fall"}
    for edge in ("rise", "fall"):
        (slews, loads, table, _), = tables_by_edge[edge].values()
        assert (slews, loads) == (data["arcs"][0][edge]["slews_s"], data["arcs"][0][edge]["loads_f"])
        assert table["delay"].tolist() == data["arcs"][0][edge]["delay_s"]


@pytest.mark.parametrize("larger_first", [True, False])
def test_the_reported_residual_is_the_worst(tmp_path, larger_first):
    grid = tables.centres(FULL_SLEWS, FULL_LOADS)
    first, last = grid[3], grid[100]
    worst, other = (first, last) if larger_first else (last, first)
    data, sweep = full_run(tmp_path, {worst: bump_for(1.2, *worst), other: bump_for(0.9, *other)})
    assert len(sweep.calls) == 2
    for edge in ("rise", "fall"):
        assert data["arcs"][0][edge]["worst_centre_ratio"] == pytest.approx(1.2, rel=1e-6, abs=0)
    assert {miss["edge"] for miss in data["misses"]} == {"rise", "fall"}
    for miss in data["misses"]:
        assert (miss["slew_s"], miss["load_f"]) == worst
        assert miss["ratio"] == pytest.approx(1.2, rel=1e-6, abs=0)
        assert miss["quantity"] == "delay"


@pytest.mark.parametrize("ratio, listed", [(0.99, False), (1.01, True)])
def test_a_miss_is_listed_just_past_the_full_bound(tmp_path, ratio, listed):
    centre = tables.centres(FULL_SLEWS, FULL_LOADS)[50]
    data, _ = full_run(tmp_path, {centre: bump_for(ratio, *centre)})
    assert len(data["misses"]) == (2 if listed else 0)
    assert data["arcs"][0]["rise"]["worst_centre_ratio"] == pytest.approx(ratio, rel=1e-6, abs=0)


# pin capacitance

def capacitance_sweep(cell, values):
    """Every grid point of both output edges, with the pin charge that values gives it."""
    measured = {"rise": {}, "fall": {}}
    slews, loads = cell.kit.index_grid(cell.name)
    for number, state in enumerate(cell.states):
        for edge in ("rise", "fall"):
            output_edge = edge if state.sense == "positive_unate" else ("fall" if edge == "rise" else "rise")
            for slew in slews:
                for load in loads:
                    point = decks.Point(state, edge, slew, load)
                    measured[output_edge][point] = figures(0.0, 0.0, 0.0, values(number, edge, slew, load))
    return measured


def middle_only(number, edge, slew, load):
    """2 fF for a rising input and 3 fF for a falling one, only in the first state at the middle point."""
    if number == 0 and slew == SLEWS[1] and load == LOADS[1]:
        return (2.0 if edge == "rise" else 3.0) * FEMTO
    return (5.0 + number + slew / SLEWS[-1] + load / LOADS[-1]) * FEMTO


# inv_1's rise and fall capacitance differ by less than 0.1%, so a swap of the edges shows
# only on these synthetic values.
@pytest.mark.parametrize("name", ["fake_inv", "fake_buf", "fake_aoi"])
def test_capacitance_is_taken_per_input_edge_at_the_middle_point_of_the_first_state(tmp_path, name):
    cell = open_cell(tmp_path, name, FakeKit(SLEWS, LOADS))
    cell.states = cells.sensitising_states(
        cell.inputs, {bits: RULES[name](dict(zip(cell.inputs, bits)))
                      for bits in itertools.product((0, 1), repeat=len(cell.inputs))})
    firsts = {}
    for state in cell.states:
        firsts.setdefault(state.pin, state)

    def values(number, edge, slew, load):
        state = cell.states[number]
        return middle_only(0 if firsts[state.pin] is state else 1, edge, slew, load)

    found = cell.capacitance(capacitance_sweep(cell, values))
    assert set(found) == set(cell.inputs)
    for pin in cell.inputs:
        assert found[pin]["rise_f"] / FEMTO == pytest.approx(2.0, abs=1e-9)
        assert found[pin]["fall_f"] / FEMTO == pytest.approx(3.0, abs=1e-9)


@pytest.mark.parametrize("value", [0.0, -1.0 * FEMTO])
def test_a_capacitance_that_is_not_positive_fails(tmp_path, value):
    cell = open_cell(tmp_path, "fake_inv", FakeKit(SLEWS, LOADS))
    cell.states = cells.sensitising_states(cell.inputs, {(0,): 1, (1,): 0})
    with pytest.raises(CharacterizationError, match="pin capacitance .* is not positive"):
        cell.capacitance(capacitance_sweep(cell, lambda number, edge, slew, load: value))


# side states of the kit's cells

def kit_b1_states(name):
    kit = Kit()
    ports, text = kit.subcircuit(name)
    inputs, output = cells.pin_directions(ports, text)
    states = cells.sensitising_states(inputs, kit.functional_outputs(name, inputs, output))
    return [state for state in states if state.pin == "B1"]


@pytest.mark.parametrize("name", ["sky130_fd_sc_hd__a21oi_4", "sky130_fd_sc_hd__o211ai_1"])
@pytest.mark.parametrize("reverse", [False, True])
def test_the_b1_table_holds_the_slowest_of_its_three_states_at_every_point(tmp_path, name, reverse):
    group = kit_b1_states(name)
    assert len(group) == 3
    measured, slowest = {}, {}
    for row, slew in enumerate(SLEWS):
        for column, load in enumerate(LOADS):
            # each state is slowest somewhere, and the order of the delays turns with the point
            turn = (row + 2 * column) % 3
            for number, state in enumerate(group):
                delay = (20 + 7 * ((number + turn) % 3) + row) * PICO
                point = decks.Point(state, input_edge(state, "rise"), slew, load)
                measured[point] = figures(delay, (number + 1) * 10 * PICO, (number + 1) * FEMTO)
            slowest[(row, column)] = next(state for number, state in enumerate(group) if (number + turn) % 3 == 2)
    ordered = list(reversed(group)) if reverse else group
    cell = open_cell(tmp_path, "fake_inv", FakeKit(SLEWS, LOADS))
    table = cell.merged(ordered, "rise", measured, SLEWS, LOADS)
    for row in range(3):
        for column in range(3):
            state = slowest[(row, column)]
            number = group.index(state)
            assert ordered[table["state"][row][column]] is state
            assert table["delay"][row][column] / PICO == pytest.approx(34 + row, abs=1e-9)
            assert table["transition"][row][column] / PICO == pytest.approx((number + 1) * 10, abs=1e-9)
            assert table["energy"][row][column] / FEMTO == pytest.approx(number + 1, abs=1e-9)


def test_a_pin_that_changes_sense_gets_one_group_per_side_state_with_its_when(tmp_path):
    data, _ = full_run(tmp_path, {}, "fake_xnor")
    found = [(arc["related_pin"], arc["when"], arc["sense"], arc["states"]) for arc in data["arcs"]]
    assert found == [("A", "!B", "negative_unate", ["!B"]), ("A", "B", "positive_unate", ["B"]),
                     ("B", "!A", "negative_unate", ["!A"]), ("B", "A", "positive_unate", ["A"])]


def test_a_pin_of_several_side_states_gets_a_group_with_its_when_for_each(tmp_path):
    data, _ = full_run(tmp_path, {}, "fake_aoi")
    found = [(arc["related_pin"], arc["when"], arc["sense"], arc["states"]) for arc in data["arcs"]]
    assert found == [("A1", None, "negative_unate", ["A2&!B1"]), ("A2", None, "negative_unate", ["A1&!B1"]),
                     ("B1", "!A1&!A2", "negative_unate", ["!A1&!A2"]),
                     ("B1", "!A1&A2", "negative_unate", ["!A1&A2"]),
                     ("B1", "A1&!A2", "negative_unate", ["A1&!A2"])]


# fanout decks

NAND2_1 = "sky130_fd_sc_hd__nand2_1"


def kit_cell(tmp_path, kit, name):
    cell = Cell(kit, CORNER, name, None, tmp_path)
    cell.states = cells.sensitising_states(cell.inputs, kit.functional_outputs(name, cell.inputs, cell.output))
    return cell


def fanout_texts(cell, charge):
    lumped, pins = cell.fanout_decks(charge)
    return {deck.name: deck.text for _, setups in pins.values() for _, deck, _ in setups}


@pytest.mark.parametrize("larger", ["rise", "fall"])
def test_a_fanout_decks_window_is_set_by_the_larger_of_its_two_edges_charge(tmp_path, kit, larger):
    cell = kit_cell(tmp_path, kit, NAND2_1)
    smaller = "fall" if larger == "rise" else "rise"
    uneven = {pin: {f"{larger}_f": 9.0 * FEMTO, f"{smaller}_f": 2.0 * FEMTO} for pin in cell.inputs}
    found = fanout_texts(cell, uneven)
    assert found == fanout_texts(cell, {pin: {"rise_f": 9.0 * FEMTO, "fall_f": 9.0 * FEMTO} for pin in cell.inputs})
    shorter = fanout_texts(cell, {pin: {"rise_f": 2.0 * FEMTO, "fall_f": 2.0 * FEMTO} for pin in cell.inputs})
    assert set(shorter) == set(found) and all(shorter[name] != text for name, text in found.items())


def test_every_driver_lumped_deck_and_fanout_deck_is_stated(tmp_path, kit):
    cell = kit_cell(tmp_path, kit, NAND2_1)
    truth = kit.functional_outputs(NAND2_1, cell.inputs, cell.output)
    data = {"truth": [{"inputs": dict(zip(cell.inputs, bits)), "Y": value} for bits, value in truth.items()],
            "capacitance": {pin: {"rise_f": 2.3 * FEMTO, "fall_f": 2.2 * FEMTO} for pin in cell.inputs}}
    names = [deck.name for deck in cell.stated_decks(data)]
    where = f"{NAND2_1}/{CORNER.name}"
    assert names[:3] == [f"{where}/logic", f"{where}/rise/round00", f"{where}/fall/round00"]
    assert names[3:6] == [f"{driver.cell}/{CORNER.name}/lumped" for driver in fanout.DRIVERS]
    assert names[6:] == [f"{where}/fanout/{pin}/{setup.label}" for pin in ("A", "B") for setup in fanout.SETUPS]
    assert len(names) == 18


class Workers:
    workers = 3


@pytest.mark.parametrize("through", [False, True], ids=["driver only", "through the copies"])
def test_fanout_capacitance_reads_each_pins_six_decks_against_their_drivers_lumped_loads(tmp_path, kit, monkeypatch,
                                                                                        through):
    cell = kit_cell(tmp_path, kit, "sky130_fd_sc_hd__inv_1")
    loads = numpy.array(fanout.LUMPED_LOADS)
    slopes = {driver.name: number + 1.0 for number, driver in enumerate(fanout.DRIVERS)}
    copy_ps = 20.0

    def delays_of(name, offset_ps=0.0):
        """Each driver's own lumped delays, and copies that act as 3 fF behind a light load and 2 fF behind a
        heavy one."""
        if name.endswith("/lumped"):
            driver = name.split("/")[0].split("__")[-1]
            return {edge: 10 * PICO + slopes[driver] * PICO / FEMTO * loads for edge in fanout.EDGES}
        driver, weight = name.split("/")[-1].split("-")
        per_copy = (3.0 if weight == "light" else 2.0) * FEMTO
        return {(edge, count): (10 + offset_ps) * PICO + slopes[driver] * PICO / FEMTO * count * per_copy
                for edge in fanout.EDGES for count in fanout.FANOUTS}

    cell.runner = Workers()
    ran, tables_asked = [], []
    cell._run = lambda deck: ran.append(deck.name) or deck.name
    monkeypatch.setattr(fanout, "read_lumped", lambda name, *arguments: delays_of(name))
    monkeypatch.setattr(fanout, "read_fanout", lambda name, *arguments: delays_of(name))
    monkeypatch.setattr(fanout, "read_lumped_slews", lambda name, *arguments: {
        edge: numpy.full(len(loads), 50 * PICO) for edge in fanout.EDGES})
    # each copy adds 20 ps at any slew, so that the through errors stay below the driver's
    monkeypatch.setattr(fanout, "read_through", lambda name, *arguments: delays_of(name, copy_ps))
    monkeypatch.setattr(cell, "copy_delay", lambda state, by_edge: tables_asked.append((state, by_edge)) or (
        lambda weight, edge, slew: copy_ps * PICO))
    by_edge = {"rise": {}, "fall": {}} if through else None
    result = cell.fanout_capacitance({"A": {"rise_f": 2.5 * FEMTO, "fall_f": 2.5 * FEMTO}}, by_edge)
    assert sorted(ran) == sorted([f"{driver.cell}/{CORNER.name}/lumped" for driver in fanout.DRIVERS]
                                 + [f"{cell.name}/{CORNER.name}/fanout/A/{setup.label}" for setup in fanout.SETUPS])
    _, grid = kit.index_grid(cell.name)
    for setup in fanout.SETUPS:
        deck = result["A"]["decks"][setup.label]
        expected = 3.0 if setup.weight == "light" else 2.0
        assert deck["fanouts"]["4"]["rise_f"] / FEMTO == pytest.approx(expected, rel=1e-9, abs=0)
        assert deck["load_f"] == (grid[0] if setup.weight == "light" else grid[-2])
    if not through:
        assert tables_asked == []
        # 2.5 fF lies halfway between the light decks' 3 fF and the heavy decks' 2 fF
        for edge in fanout.EDGES:
            assert result["A"][edge]["written"] == "charge"
            assert "through_worst_pct" not in result["A"][edge]["candidates"]["charge"]
        return
    assert tables_asked == [(cell.states[0], by_edge)]
    for edge in fanout.EDGES:
        candidates = result["A"][edge]["candidates"]
        assert set(candidates) == {"charge", fanout.LEAST, *(setup.label for setup in fanout.SETUPS)}
        for candidate in candidates.values():
            assert 0 < candidate["through_worst_pct"] < candidate["driver_worst_pct"] == candidate["worst_pct"]
        # the searched figure balances the light decks against the heavy ones better than 2.5 fF does
        assert result["A"][edge]["written"] == fanout.LEAST
        assert 2.0 < result["A"][f"{edge}_f"] / FEMTO < 3.0


# copy delays from the cell's own tables

TABLE_SLEWS = [10 * PICO, 40 * PICO, 100 * PICO, 400 * PICO, 1000 * PICO]
# refined loads, so that the grid's 10 fF is the table's third column and not its second
TABLE_LOADS = [1 * FEMTO, 4 * FEMTO, 10 * FEMTO, 40 * FEMTO, 100 * FEMTO]
TABLE_PS = [[12.0, 15.0, 21.0, 48.0, 101.0],
            [17.0, 20.5, 27.0, 55.0, 109.0],
            [25.0, 29.0, 36.5, 66.0, 122.0],
            [58.0, 63.0, 72.0, 104.0, 163.0],
            [121.0, 127.0, 137.5, 173.0, 236.0]]
# the fall table lies 500 ps above the rise table
FALL_PS = 500.0


def copy_tables(cell, kept=range(len(TABLE_LOADS))):
    group, = cell.groups
    loads = [TABLE_LOADS[column] for column in kept]
    rise = numpy.array(TABLE_PS)[:, list(kept)] * PICO
    return {"rise": {id(group): (TABLE_SLEWS, loads, {"delay": rise}, [])},
            "fall": {id(group): (TABLE_SLEWS, loads, {"delay": rise + FALL_PS * PICO}, [])}}


def copy_cell(tmp_path, name):
    cell = open_cell(tmp_path, name, FakeKit(SLEWS, LOADS))
    cell.states = cells.sensitising_states(cell.inputs, {(0,): RULES[name]({"A": 0}), (1,): RULES[name]({"A": 1})})
    cell.groups = cell.group_states()
    return cell


# The light load is the grid's 1 fF (column 0) and the heavy load its 10 fF (column 2).
@pytest.mark.parametrize("weight, slew_ps, delay_ps", [
    ("light", 100, 25.0), ("heavy", 100, 36.5), ("heavy", 1000, 137.5),
    # between 40 and 100 ps
    ("light", 70, 21.0), ("heavy", 70, 31.75),
    # in the last interval
    ("light", 700, 89.5), ("heavy", 700, 104.75),
    # below the first slew along the first interval, and above the last along the last
    ("light", 4, 11.0), ("heavy", 4, 19.8), ("light", 1300, 152.5), ("heavy", 1300, 170.25),
])
@pytest.mark.parametrize("name, pin_edge, output_edge", [
    ("fake_inv", "rise", "fall"), ("fake_inv", "fall", "rise"), ("fake_buf", "rise", "rise"),
    ("fake_buf", "fall", "fall")])
def test_a_copy_delay_is_read_at_the_decks_grid_load_and_interpolated_in_slew(
        tmp_path, weight, slew_ps, delay_ps, name, pin_edge, output_edge):
    cell = copy_cell(tmp_path, name)
    delay = cell.copy_delay(cell.states[0], copy_tables(cell))
    expected = delay_ps + (FALL_PS if output_edge == "fall" else 0.0)
    assert delay(weight, pin_edge, slew_ps * PICO) / PICO == pytest.approx(expected, rel=1e-9, abs=0)


def test_a_copy_table_without_the_decks_load_fails(tmp_path):
    cell = copy_cell(tmp_path, "fake_inv")
    delay = cell.copy_delay(cell.states[0], copy_tables(cell, kept=(0, 1, 3, 4)))
    assert delay("light", "rise", 100 * PICO) / PICO == pytest.approx(25.0 + FALL_PS, rel=1e-9, abs=0)
    with pytest.raises(fanout.FanoutError, match="the fall table holds no load 10 fF"):
        delay("heavy", "rise", 100 * PICO)
