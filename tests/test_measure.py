import numpy
import pytest

from epsilon_sheet import measure
from epsilon_sheet.measure import MeasureError


VDD = 1.8
WHERE = "inv_1 A->Y rise slew 1e-11 load 5e-16"
PICO = 1e-12
FEMTO = 1e-15


def ramp(time, begin, length, edge):
    rising = VDD * numpy.clip((time - begin) / length, 0.0, 1.0)
    return rising if edge == "rise" else VDD - rising


# 1.333 ps steps
TIME = numpy.linspace(0.0, 2e-9, 1501)


def test_crossing_rise_interpolates_between_samples():
    t = numpy.array([0.0, 1e-9, 2e-9])
    v = numpy.array([0.0, 0.4, 1.8])
    expected = 1e-9 + 0.5 / 1.4 * 1e-9
    found = measure.crossing(t, v, 0.9, "rise", WHERE)
    assert found / PICO == pytest.approx(expected / PICO, rel=1e-12, abs=0)


def test_crossing_fall_interpolates_between_samples():
    t = numpy.array([0.0, 1e-9, 2e-9])
    v = numpy.array([1.8, 1.2, 0.0])
    found = measure.crossing(t, v, 0.9, "fall", WHERE)
    assert found / PICO == pytest.approx(1250, rel=1e-12, abs=0)


def test_crossing_through_sample_on_level_counts_once():
    t = numpy.array([0.0, 1e-9, 2e-9, 3e-9])
    assert measure.crossing(t, [0.0, 0.9, 1.8, 1.8], 0.9, "rise", WHERE) == 1e-9
    assert measure.crossing(t, [0.0, 0.9, 0.9, 1.8], 0.9, "rise", WHERE) == 1e-9
    assert measure.crossing(t, [1.8, 1.8, 0.9, 0.0], 0.9, "fall", WHERE) == 2e-9


def test_crossing_ignores_touch_of_level():
    t = numpy.array([0.0, 1e-9, 2e-9, 3e-9])
    v = numpy.array([0.0, 0.9, 0.5, 1.3])
    found = measure.crossing(t, v, 0.9, "rise", WHERE)
    assert found / PICO == pytest.approx(2500, rel=1e-12, abs=0)


def test_crossing_missing_names_the_point():
    t = numpy.array([0.0, 1e-9, 2e-9])
    with pytest.raises(MeasureError, match="missing crossing") as caught:
        measure.crossing(t, [0.0, 0.5, 0.8], 0.9, "rise", WHERE)
    assert WHERE in str(caught.value)


def test_crossing_in_wrong_direction_is_missing():
    t = numpy.array([0.0, 1e-9, 2e-9])
    with pytest.raises(MeasureError, match="missing crossing"):
        measure.crossing(t, [1.8, 1.0, 0.0], 0.9, "rise", WHERE)
    with pytest.raises(MeasureError, match="missing crossing"):
        measure.crossing(t, [0.0, 1.0, 1.8], 0.9, "fall", WHERE)


def test_crossing_non_monotonic_edge():
    t = numpy.arange(5) * 1e-9
    with pytest.raises(MeasureError, match="non-monotonic edge") as caught:
        measure.crossing(t, [0.0, 1.2, 0.6, 1.2, 1.8], 0.9, "rise", WHERE)
    assert WHERE in str(caught.value)
    with pytest.raises(MeasureError, match="non-monotonic edge"):
        measure.crossing(t, [0.0, 1.2, 0.6, 0.3, 0.0], 0.9, "fall", WHERE)


def test_crossing_non_monotonic_through_samples_on_level():
    t = numpy.arange(7) * 1e-9
    with pytest.raises(MeasureError, match="non-monotonic edge"):
        measure.crossing(t, [0.0, 0.9, 1.8, 0.9, 0.0, 0.9, 1.8], 0.9, "rise", WHERE)


@pytest.mark.parametrize(
    "t, v, message",
    [
        ([0.0, 1e-9, 2e-9], [0.0, numpy.nan, 1.8], "NaN"),
        ([0.0, 1e-9, 2e-9], [0.0, numpy.inf, 1.8], "inf"),
        ([0.0, numpy.nan, 2e-9], [0.0, 0.9, 1.8], "NaN"),
        ([0.0, 1e-9, 2e-9], [0.0, 1.8], "2 waveform samples"),
        ([0.0], [0.0], "at least 2 samples"),
        ([0.0, 1e-9, 1e-9], [0.0, 0.5, 1.8], "strictly increasing"),
        ([0.0, 2e-9, 1e-9], [0.0, 0.5, 1.8], "strictly increasing"),
        ([0.0, 1e-9, 2e-9], ["0", "x", "1.8"], "not numeric"),
    ],
)
def test_crossing_garbled_trace(t, v, message):
    with pytest.raises(MeasureError, match=message) as caught:
        measure.crossing(numpy.array(t), numpy.array(v), 0.9, "rise", WHERE)
    assert WHERE in str(caught.value)


def test_crossing_unknown_edge():
    with pytest.raises(ValueError, match="edge"):
        measure.crossing([0.0, 1.0], [0.0, 1.8], 0.9, "up", WHERE)


def test_edge_returns_each_threshold():
    v = ramp(TIME, 200 * PICO, 100 * PICO, "fall")
    times = measure.edge(TIME, v, VDD, "fall", WHERE)
    assert times["upper"] / PICO == pytest.approx(220, rel=1e-9, abs=0)
    assert times["middle"] / PICO == pytest.approx(250, rel=1e-9, abs=0)
    assert times["lower"] / PICO == pytest.approx(280, rel=1e-9, abs=0)


def test_edge_error_names_point_and_threshold():
    v = numpy.clip(ramp(TIME, 200 * PICO, 100 * PICO, "rise"), 0.0, 1.0)
    with pytest.raises(MeasureError, match="missing crossing") as caught:
        measure.edge(TIME, v, VDD, "rise", WHERE)
    assert WHERE in str(caught.value)
    assert "0.8 of VDD" in str(caught.value)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_transition_of_linear_ramp(edge):
    v = ramp(TIME, 300 * PICO, 100 * PICO, edge)
    found = measure.transition(TIME, v, VDD, edge, WHERE)
    assert found / PICO == pytest.approx(60, rel=1e-9, abs=0)


# thresholds that differ by edge and a derate of a half
KIT = {"input_threshold_pct_rise": 30.0, "input_threshold_pct_fall": 60.0,
       "output_threshold_pct_rise": 40.0, "output_threshold_pct_fall": 70.0,
       "slew_lower_threshold_pct_rise": 10.0, "slew_upper_threshold_pct_rise": 90.0,
       "slew_lower_threshold_pct_fall": 30.0, "slew_upper_threshold_pct_fall": 70.0,
       "slew_derate_from_library": 0.5}


@pytest.mark.parametrize("in_edge, out_edge, out_start, expected",
                         [("rise", "fall", 500, 200), ("fall", "rise", 450, 150)])
def test_kit_delay_takes_the_threshold_of_each_edge(in_edge, out_edge, out_start, expected):
    vin = ramp(TIME, 300 * PICO, 100 * PICO, in_edge)
    vout = ramp(TIME, out_start * PICO, 100 * PICO, out_edge)
    found = measure.kit_delay(TIME, vin, vout, VDD, in_edge, out_edge, KIT, WHERE)
    assert found / PICO == pytest.approx(expected, rel=1e-9, abs=0)


@pytest.mark.parametrize("edge, expected", [("rise", 160), ("fall", 80)])
def test_liberty_slew_takes_the_thresholds_of_its_edge_and_the_derate(edge, expected):
    v = ramp(TIME, 300 * PICO, 100 * PICO, edge)
    assert measure.liberty_slew(TIME, v, VDD, edge, KIT, WHERE) / PICO == pytest.approx(expected, rel=1e-9, abs=0)


def test_transition_of_non_monotonic_edge_fails():
    v = ramp(TIME, 300 * PICO, 100 * PICO, "rise")
    v[TIME > 1e-9] = 0.1 * VDD
    with pytest.raises(MeasureError, match="non-monotonic edge"):
        measure.transition(TIME, v, VDD, "rise", WHERE)


def test_delay_positive():
    vin = ramp(TIME, 100 * PICO, 100 * PICO, "rise")
    vout = ramp(TIME, 160 * PICO, 40 * PICO, "fall")
    found = measure.delay(TIME, vin, vout, VDD, "rise", "fall", WHERE)
    assert found / PICO == pytest.approx(30, rel=1e-9, abs=0)


def test_delay_negative_is_returned_as_measured():
    vin = ramp(TIME, 100 * PICO, 1000 * PICO, "fall")
    vout = ramp(TIME, 400 * PICO, 100 * PICO, "rise")
    found = measure.delay(TIME, vin, vout, VDD, "fall", "rise", WHERE)
    assert found / PICO == pytest.approx(-150, rel=1e-9, abs=0)


def test_delay_thresholds():
    vin = ramp(TIME, 100 * PICO, 100 * PICO, "rise")
    vout = ramp(TIME, 300 * PICO, 100 * PICO, "rise")
    found = measure.delay(TIME, vin, vout, VDD, "rise", "rise", WHERE, in_threshold=0.3, out_threshold=0.7)
    assert found / PICO == pytest.approx(240, rel=1e-9, abs=0)


def test_delay_names_output_when_output_is_missing():
    vin = ramp(TIME, 100 * PICO, 100 * PICO, "rise")
    vout = numpy.full_like(TIME, VDD)
    with pytest.raises(MeasureError, match="missing crossing") as caught:
        measure.delay(TIME, vin, vout, VDD, "rise", "fall", WHERE)
    assert f"{WHERE} output" in str(caught.value)


def test_integral_bounds_between_samples():
    t = numpy.array([0.0, 1.0, 2.0, 3.0])
    assert measure.integral(t, t, 0.5, 2.5) == pytest.approx(3.0, rel=1e-6, abs=0)
    assert measure.integral(t, [0.0, 2.0, 0.0, 2.0], 0.5, 1.5) == pytest.approx(1.5, rel=1e-6, abs=0)
    assert measure.integral(t, [0.0, 2.0, 0.0, 2.0], 1.25, 1.75) == pytest.approx(0.5, rel=1e-6, abs=0)


def test_integral_whole_trace_by_default():
    t = numpy.array([0.0, 1.0, 2.0, 3.0])
    assert measure.integral(t, [0.0, 2.0, 0.0, 2.0]) == pytest.approx(3.0, rel=1e-6, abs=0)
    assert measure.integral(t, [0.0, 2.0, 0.0, 2.0], 0.0, 3.0) == pytest.approx(3.0, rel=1e-6, abs=0)


@pytest.mark.parametrize("start, stop", [(-0.01, 2.0), (1.0, 3.01), (2.0, 1.0), (numpy.nan, 2.0)])
def test_integral_bad_window(start, stop):
    t = numpy.array([0.0, 1.0, 2.0, 3.0])
    with pytest.raises(MeasureError, match="window"):
        measure.integral(t, t, start, stop)


def test_integral_garbled_trace():
    with pytest.raises(MeasureError, match="NaN"):
        measure.integral([0.0, 1.0, 2.0], [0.0, numpy.nan, 1.0])
    with pytest.raises(MeasureError, match="samples"):
        measure.integral([0.0, 1.0, 2.0], [0.0, 1.0])


def test_supply_energy_of_constant_current():
    t = numpy.linspace(0.0, 4e-9, 9)
    current = numpy.full_like(t, -1e-3)
    energy = measure.supply_energy(t, [current], VDD, 1.2e-9, 3.2e-9)
    assert energy / FEMTO == pytest.approx(VDD * 1e-3 * 2e-9 / FEMTO, rel=1e-12, abs=0)


def test_supply_energy_sums_sources():
    t = numpy.linspace(0.0, 4e-9, 9)
    delivering = numpy.full_like(t, -1e-3)
    sinking = numpy.full_like(t, 0.25e-3)
    energy = measure.supply_energy(t, [delivering, sinking], VDD, 1e-9, 3e-9)
    assert energy / FEMTO == pytest.approx(VDD * 0.75e-3 * 2e-9 / FEMTO, rel=1e-12, abs=0)


def test_supply_energy_failures_name_the_measurement():
    t = numpy.linspace(0.0, 4e-9, 9)
    with pytest.raises(MeasureError, match="no supply currents"):
        measure.supply_energy(t, [], VDD, 1e-9, 3e-9)
    broken = numpy.full_like(t, -1e-3)
    broken[4] = numpy.nan
    with pytest.raises(MeasureError, match="supply energy source 1: .*NaN"):
        measure.supply_energy(t, [numpy.full_like(t, -1e-3), broken], VDD, 1e-9, 3e-9)
    with pytest.raises(MeasureError, match="outside the trace"):
        measure.supply_energy(t, [numpy.full_like(t, -1e-3)], VDD, 1e-9, 5e-9)


def test_supply_energy_and_charge_interpolate_the_window_ends():
    t = numpy.linspace(0.0, 4e-9, 9)
    current = -1e6 * t
    # -1 mA per ns from 1.2 ns to 3.2 ns delivers (3.2**2 - 1.2**2) / 2 = 4.4 pC
    found = measure.charge(t, current, 1.2e-9, 3.2e-9)
    assert found / FEMTO == pytest.approx(4400, rel=1e-12, abs=0)
    energy = measure.supply_energy(t, [current], VDD, 1.2e-9, 3.2e-9)
    assert energy / FEMTO == pytest.approx(VDD * 4400, rel=1e-12, abs=0)


def test_charge_is_delivered_charge():
    t = numpy.linspace(0.0, 4e-9, 9)
    current = numpy.full_like(t, -2e-6)
    found = measure.charge(t, current, 0.5e-9, 2.5e-9)
    assert found / FEMTO == pytest.approx(4, rel=1e-12, abs=0)


@pytest.mark.parametrize("final", [0.17, -0.17])
def test_settled_inside_tolerance(final):
    measure.settled([1.8, 0.9, final], 0.0, VDD, WHERE)


@pytest.mark.parametrize("final", [0.19, -0.19])
def test_settled_just_outside_tolerance(final):
    with pytest.raises(MeasureError, match="did not settle") as caught:
        measure.settled([1.8, 0.9, final], 0.0, VDD, WHERE)
    assert WHERE in str(caught.value)


@pytest.mark.parametrize("miss, settles", [(0.999, True), (1.001, False)])
def test_settled_at_the_edge_of_a_given_tolerance(miss, settles):
    final = VDD - miss * 0.02 * VDD
    if settles:
        measure.settled([0.0, final], VDD, VDD, WHERE, tolerance=0.02)
    else:
        with pytest.raises(MeasureError, match="did not settle"):
            measure.settled([0.0, final], VDD, VDD, WHERE, tolerance=0.02)


def test_settled_high_target():
    measure.settled([0.0, 1.63], VDD, VDD, WHERE)
    with pytest.raises(MeasureError, match="did not settle"):
        measure.settled([0.0, 1.61], VDD, VDD, WHERE)


def test_settled_garbled():
    with pytest.raises(MeasureError, match="NaN"):
        measure.settled([0.0, numpy.nan], 0.0, VDD, WHERE)
    with pytest.raises(MeasureError, match="no samples"):
        measure.settled([], 0.0, VDD, WHERE)
