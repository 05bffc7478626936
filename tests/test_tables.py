import math

import numpy
import pytest

from epsilon_sheet import tables
from epsilon_sheet.tables import Miss


PICO = 1e-12
FEMTO = 1e-15

SLEWS = [10 * PICO, 100 * PICO, 400 * PICO, 1500 * PICO]
LOADS = [0.5 * FEMTO, 4 * FEMTO, 20 * FEMTO]


def plane(slew, load):
    return 15 * PICO + 0.3 * slew + 2000 * load + 4e12 * slew * load


PLANE = [[plane(slew, load) for load in LOADS] for slew in SLEWS]


def test_plane_corners_all_differ():
    values = numpy.array(PLANE).ravel()
    assert len(set(values)) == values.size


@pytest.mark.parametrize(
    "slew, load",
    [
        (55 * PICO, 2 * FEMTO),
        (250 * PICO, 11 * FEMTO),
        (1200 * PICO, 3 * FEMTO),
        (30 * PICO, 17 * FEMTO),
        (1499 * PICO, 19.9 * FEMTO),
    ],
)
def test_bilinear_reproduces_plane(slew, load):
    found = tables.bilinear(SLEWS, LOADS, PLANE, slew, load)
    assert found / PICO == pytest.approx(plane(slew, load) / PICO, rel=1e-12, abs=0)


def test_bilinear_on_grid_and_far_corner():
    found = tables.bilinear(SLEWS, LOADS, PLANE, SLEWS[1], LOADS[1])
    assert found / PICO == pytest.approx(PLANE[1][1] / PICO, rel=1e-12, abs=0)
    found = tables.bilinear(SLEWS, LOADS, PLANE, SLEWS[-1], LOADS[-1])
    assert found / PICO == pytest.approx(PLANE[-1][-1] / PICO, rel=1e-12, abs=0)
    found = tables.bilinear(SLEWS, LOADS, PLANE, SLEWS[0], LOADS[0])
    assert found / PICO == pytest.approx(PLANE[0][0] / PICO, rel=1e-12, abs=0)


def test_bilinear_by_hand_from_four_entries():
    slews = [0.0, 100 * PICO, 200 * PICO]
    loads = [0.0, 10 * FEMTO, 20 * FEMTO]
    table = [
        [5 * PICO, 8 * PICO, 13 * PICO],
        [9 * PICO, 10 * PICO, 20 * PICO],
        [12 * PICO, 30 * PICO, 50 * PICO],
    ]
    # quarter down, half across
    # 0.75*0.5*10 + 0.75*0.5*20 + 0.25*0.5*30 + 0.25*0.5*50 = 21.25 ps
    found = tables.bilinear(slews, loads, table, 125 * PICO, 15 * FEMTO)
    assert found / PICO == pytest.approx(21.25, rel=1e-12, abs=0)


@pytest.mark.parametrize(
    "slew, load, message",
    [
        (9 * PICO, 2 * FEMTO, "slew .* outside"),
        (1501 * PICO, 2 * FEMTO, "slew .* outside"),
        (100 * PICO, 0.4 * FEMTO, "load .* outside"),
        (100 * PICO, 21 * FEMTO, "load .* outside"),
        (math.nan, 2 * FEMTO, "not a number"),
    ],
)
def test_bilinear_outside_axes(slew, load, message):
    with pytest.raises(ValueError, match=message):
        tables.bilinear(SLEWS, LOADS, PLANE, slew, load)


@pytest.mark.parametrize(
    "slews, loads, message",
    [
        ([10 * PICO, 100 * PICO, 100 * PICO, 1500 * PICO], LOADS, "slew axis is not strictly ascending"),
        ([10 * PICO, 400 * PICO, 100 * PICO, 1500 * PICO], LOADS, "slew axis is not strictly ascending"),
        (SLEWS, [20 * FEMTO, 4 * FEMTO, 0.5 * FEMTO], "load axis is not strictly ascending"),
        (SLEWS, [0.5 * FEMTO, math.nan, 20 * FEMTO], "load axis holds NaN"),
    ],
)
def test_bilinear_garbled_axes(slews, loads, message):
    with pytest.raises(ValueError, match=message):
        tables.bilinear(slews, loads, PLANE, 100 * PICO, 2 * FEMTO)


@pytest.mark.parametrize("slews, loads, message", [([100 * PICO], LOADS, "slew axis"),
                                                    (SLEWS, [4 * FEMTO], "load axis")])
def test_a_one_point_axis_is_refused(slews, loads, message):
    with pytest.raises(ValueError, match=f"{message} must be a list of at least 2 values"):
        tables.centres(slews, loads)


def test_bilinear_wrong_shape():
    with pytest.raises(ValueError, match="does not match"):
        tables.bilinear(SLEWS, LOADS, numpy.array(PLANE).T, 100 * PICO, 2 * FEMTO)
    with pytest.raises(ValueError, match="does not match"):
        tables.bilinear(SLEWS, LOADS, PLANE[:-1], 100 * PICO, 2 * FEMTO)


def test_bilinear_nan_in_table():
    table = numpy.array(PLANE)
    table[2, 1] = math.nan
    with pytest.raises(ValueError, match="NaN"):
        tables.bilinear(SLEWS, LOADS, table, 100 * PICO, 2 * FEMTO)


def test_bound_floor_and_percent():
    assert tables.bound(100 * PICO) / PICO == pytest.approx(5, rel=1e-6, abs=0)
    assert tables.bound(-100 * PICO) / PICO == pytest.approx(5, rel=1e-6, abs=0)
    assert tables.bound(10 * PICO) == 2 * PICO
    assert tables.bound(39.8 * PICO) == 2 * PICO
    assert tables.bound(40.2 * PICO) / PICO == pytest.approx(2.01, rel=1e-6, abs=0)
    with pytest.raises(ValueError):
        tables.bound(math.nan)


def test_centres_row_major():
    found = tables.centres([1.0, 2.0, 4.0], [10.0, 20.0, 40.0])
    assert found == [(1.5, 15.0), (1.5, 30.0), (3.0, 15.0), (3.0, 30.0)]


def test_centres_unsorted_axis():
    with pytest.raises(ValueError, match="slew axis"):
        tables.centres([2.0, 1.0, 4.0], [10.0, 20.0])


def flat(value, slews=SLEWS, loads=LOADS):
    return [[value] * len(loads) for _ in slews]


def simulated_at(value, slews=SLEWS, loads=LOADS):
    return {centre: value for centre in tables.centres(slews, loads)}


@pytest.mark.parametrize(
    "table_value, simulated_value, misses",
    [
        # 2 ps floor governs
        (21.02 * PICO, 20 * PICO, True),
        (20.98 * PICO, 20 * PICO, False),
        (20.6 * PICO, 20 * PICO, False),
        # 5% governs
        (205.1 * PICO, 200 * PICO, True),
        (204.9 * PICO, 200 * PICO, False),
        (202 * PICO, 200 * PICO, False),
    ],
)
def test_centre_misses_just_past_half_the_bound(table_value, simulated_value, misses):
    found = tables.centre_misses(SLEWS, LOADS, flat(table_value), simulated_at(simulated_value))
    if misses:
        assert len(found) == len(tables.centres(SLEWS, LOADS))
        assert found[0].ratio == pytest.approx(0.51, rel=1e-9, abs=0)
        assert found[0].interpolated / PICO == pytest.approx(table_value / PICO, rel=1e-12, abs=0)
        assert found[0].simulated == simulated_value
    else:
        assert found == []


# The cases sit under the 2 ps floor, where a 1 ps miss is exactly half the bound in
# floating point. Half of a 5% bound does not come out exact.
@pytest.mark.parametrize("table_value, misses", [(2 * PICO, False), (2.000002 * PICO, True)])
def test_centre_misses_at_exactly_half_the_bound(table_value, misses):
    found = tables.centre_misses(SLEWS, LOADS, flat(table_value), simulated_at(1 * PICO))
    assert len(found) == (len(tables.centres(SLEWS, LOADS)) if misses else 0)


def test_centre_misses_on_plane_table():
    simulated = {centre: plane(*centre) for centre in tables.centres(SLEWS, LOADS)}
    assert tables.centre_misses(SLEWS, LOADS, PLANE, simulated) == []


@pytest.mark.parametrize("larger_first", [True, False])
def test_centre_misses_largest_ratio_first(larger_first):
    grid = tables.centres(SLEWS, LOADS)
    simulated = {centre: plane(*centre) for centre in grid}
    first, last = grid[0], grid[-1]
    small, large = 1.03, 1.04
    simulated[first] *= large if larger_first else small
    simulated[last] *= small if larger_first else large
    found = tables.centre_misses(SLEWS, LOADS, PLANE, simulated)
    assert len(found) == 2
    assert found[0].ratio > found[1].ratio
    assert (found[0].slew, found[0].load) == (first if larger_first else last)
    assert (found[1].slew, found[1].load) == (last if larger_first else first)


def test_centre_misses_matches_keys_within_tolerance():
    simulated = {(slew * (1 + 1e-9), load * (1 - 1e-9)): 20 * PICO for slew, load in tables.centres(SLEWS, LOADS)}
    assert tables.centre_misses(SLEWS, LOADS, flat(20 * PICO), simulated) == []


def test_centre_misses_missing_centre():
    simulated = simulated_at(20 * PICO)
    del simulated[tables.centres(SLEWS, LOADS)[4]]
    with pytest.raises(ValueError, match="no simulated value at the centre"):
        tables.centre_misses(SLEWS, LOADS, flat(20 * PICO), simulated)


@pytest.mark.parametrize("garbled", [math.nan, None, "20p"])
def test_centre_misses_garbled_value(garbled):
    simulated = simulated_at(20 * PICO)
    simulated[tables.centres(SLEWS, LOADS)[2]] = garbled
    with pytest.raises(ValueError, match="simulated value at slew"):
        tables.centre_misses(SLEWS, LOADS, flat(20 * PICO), simulated)


def axis(count, step=10 * PICO):
    return [step * (number + 1) for number in range(count)]


def miss(slew, load, ratio):
    return Miss(slew=slew, load=load, simulated=0.0, interpolated=0.0, ratio=ratio)


def test_extend_adds_slew_and_load_sorted():
    slews, loads = tables.extend([10 * PICO, 100 * PICO], [1 * FEMTO, 8 * FEMTO], miss(55 * PICO, 4.5 * FEMTO, 0.7),
                                 ("slew", "load"))
    assert slews == [10 * PICO, 55 * PICO, 100 * PICO]
    assert loads == [1 * FEMTO, 4.5 * FEMTO, 8 * FEMTO]


@pytest.mark.parametrize("axes, slew_added, load_added", [(("slew",), True, False), (("load",), False, True)])
def test_extend_adds_only_the_named_axis(axes, slew_added, load_added):
    slews, loads = tables.extend([10 * PICO, 100 * PICO], [1 * FEMTO, 8 * FEMTO], miss(55 * PICO, 4.5 * FEMTO, 0.7),
                                 axes)
    assert (55 * PICO in slews) == slew_added and len(slews) == 2 + slew_added
    assert (4.5 * FEMTO in loads) == load_added and len(loads) == 2 + load_added


@pytest.mark.parametrize("count, grows", [(12, True), (13, False)])
def test_extend_count_limit_at_twelve_and_thirteen_points(count, grows):
    slews, loads = tables.extend(axis(count), axis(count, FEMTO), miss(15 * PICO, 1.5 * FEMTO, 0.7), ("slew", "load"))
    assert len(slews) == len(loads) == count + grows
    assert (15 * PICO in slews) == grows and (1.5 * FEMTO in loads) == grows


def test_extend_limit_on_each_axis():
    slews, loads = tables.extend(axis(12), axis(13, FEMTO), miss(15 * PICO, 1.5 * FEMTO, 0.7), ("slew", "load"))
    assert len(slews) == 13 and 15 * PICO in slews
    assert loads == axis(13, FEMTO)


def test_extend_adds_nothing_when_the_named_axis_is_full():
    slews, loads = tables.extend(axis(13), axis(7, FEMTO), miss(15 * PICO, 1.5 * FEMTO, 0.7), ("slew",))
    assert (slews, loads) == (axis(13), axis(7, FEMTO))


def test_extend_skips_a_value_already_on_the_axis():
    slews, loads = tables.extend([10 * PICO, 55 * PICO, 100 * PICO], [1 * FEMTO, 8 * FEMTO],
                                 miss(55 * PICO * (1 + 1e-7), 4 * FEMTO, 0.9), ("slew", "load"))
    assert slews == [10 * PICO, 55 * PICO, 100 * PICO]
    assert loads == [1 * FEMTO, 4 * FEMTO, 8 * FEMTO]


def test_extend_keeps_values_a_ten_thousandth_apart_as_two_points():
    near_slew, near_load = 100 * PICO * (1 - 1e-4), 8 * FEMTO * (1 + 1e-4)
    slews, loads = tables.extend([10 * PICO, 100 * PICO], [1 * FEMTO, 8 * FEMTO], miss(near_slew, near_load, 0.7),
                                 ("slew", "load"))
    assert slews == [10 * PICO, near_slew, 100 * PICO]
    assert loads == [1 * FEMTO, 8 * FEMTO, near_load]


def test_extend_adds_nothing_without_an_axis():
    assert tables.extend(SLEWS, LOADS, miss(55 * PICO, 4.5 * FEMTO, 0.7), ()) == (SLEWS, LOADS)


def test_extend_garbled():
    with pytest.raises(ValueError, match="load axis"):
        tables.extend(SLEWS, [4 * FEMTO, 1 * FEMTO], miss(55 * PICO, 2 * FEMTO, 0.7), ("slew",))
    with pytest.raises(ValueError, match="no axis named"):
        tables.extend(SLEWS, LOADS, miss(55 * PICO, 4.5 * FEMTO, 0.7), ("temperature",))


# axis choice

GRID_SLEWS = [10 * PICO, 100 * PICO, 400 * PICO]
GRID_LOADS = [1 * FEMTO, 10 * FEMTO, 50 * FEMTO]


def curved(slew_curve, load_curve):
    """A delay that is a plane plus a parabola in slew, in load or in both."""
    def value(slew, load):
        return (20 * PICO + 0.05 * slew + 200 * load + slew_curve * (slew / (400 * PICO)) ** 2
                + load_curve * (load / (50 * FEMTO)) ** 2)
    return value


def evaluated_at(function, spots):
    return {spot: function(*spot) for spot in spots}


def grid_table(function):
    return [[function(slew, load) for load in GRID_LOADS] for slew in GRID_SLEWS]


@pytest.mark.parametrize("slew_curve, load_curve, expected", [
    (60 * PICO, 0.0, ["slew"]),
    (0.0, 60 * PICO, ["load"]),
    (60 * PICO, 60 * PICO, ["slew", "load"]),
])
def test_the_axis_that_the_curvature_lies_on_is_added(slew_curve, load_curve, expected):
    function = curved(slew_curve, load_curve)
    slew, load = 250 * PICO, 30 * FEMTO
    spots = [spot for pair in tables.edge_midpoints(GRID_SLEWS, GRID_LOADS, slew, load).values() for spot in pair]
    ratios = tables.axis_ratios(GRID_SLEWS, GRID_LOADS, grid_table(function), slew, load,
                                evaluated_at(function, spots))
    assert tables.needed_axes(ratios) == expected
    slews, loads = tables.extend(GRID_SLEWS, GRID_LOADS, miss(slew, load, 2.0), tables.needed_axes(ratios))
    assert (slew in slews) == ("slew" in expected) and (load in loads) == ("load" in expected)


def test_edge_midpoints_lie_on_the_new_row_and_column():
    found = tables.edge_midpoints(GRID_SLEWS, GRID_LOADS, 250 * PICO, 5.5 * FEMTO)
    assert found["slew"] == [(250 * PICO, 1 * FEMTO), (250 * PICO, 10 * FEMTO)]
    assert found["load"] == [(100 * PICO, 5.5 * FEMTO), (400 * PICO, 5.5 * FEMTO)]


def test_edge_midpoints_of_a_point_that_is_no_centre():
    with pytest.raises(ValueError, match="midpoint of no interval"):
        tables.edge_midpoints(GRID_SLEWS, GRID_LOADS, 200 * PICO, 5.5 * FEMTO)


def test_axis_ratios_by_hand():
    # 1 ps over a 2 ps bound on the slew edge, 3 ps over a 2 ps bound on the load edge
    table = [[10 * PICO, 10 * PICO], [10 * PICO, 10 * PICO]]
    slews, loads = [10 * PICO, 30 * PICO], [1 * FEMTO, 3 * FEMTO]
    simulated = {(20 * PICO, 1 * FEMTO): 11 * PICO, (20 * PICO, 3 * FEMTO): 10 * PICO,
                 (10 * PICO, 2 * FEMTO): 10 * PICO, (30 * PICO, 2 * FEMTO): 13 * PICO}
    ratios = tables.axis_ratios(slews, loads, table, 20 * PICO, 2 * FEMTO, simulated)
    assert ratios["slew"] == pytest.approx(0.5, rel=1e-9, abs=0)
    assert ratios["load"] == pytest.approx(1.5, rel=1e-9, abs=0)


@pytest.mark.parametrize("ratios, expected", [
    ({"slew": 0.51, "load": 0.1}, ["slew"]),
    ({"slew": 0.1, "load": 0.51}, ["load"]),
    ({"slew": 0.51, "load": 0.52}, ["slew", "load"]),
    ({"slew": 0.5, "load": 0.2}, ["slew"]),
    ({"slew": 0.2, "load": 0.5}, ["load"]),
    ({"slew": 0.3, "load": 0.3}, ["slew", "load"]),
    ({"slew": 0.0, "load": 0.0}, ["slew", "load"]),
    ({"slew": 3e-16, "load": 0.0}, ["slew", "load"]),
    ({"slew": 0.3, "load": 0.3 - 2e-6}, ["slew"]),
    ({"slew": 0.3 - 2e-6, "load": 0.3}, ["load"]),
])
def test_needed_axes_past_the_share_or_else_the_larger_in_both_orders(ratios, expected):
    assert tables.needed_axes(ratios) == expected


@pytest.mark.parametrize("ratios", [{"slew": math.nan, "load": 0.1}, {"slew": -0.1, "load": 0.1}, {"slew": 0.2}])
def test_needed_axes_garbled(ratios):
    with pytest.raises((ValueError, KeyError)):
        tables.needed_axes(ratios)


def test_axis_ratios_missing_midpoint():
    table = [[10 * PICO, 10 * PICO], [10 * PICO, 10 * PICO]]
    with pytest.raises(ValueError, match="no simulated value"):
        tables.axis_ratios([10 * PICO, 30 * PICO], [1 * FEMTO, 3 * FEMTO], table, 20 * PICO, 2 * FEMTO,
                           {(20 * PICO, 1 * FEMTO): 10 * PICO})


@pytest.mark.parametrize("swapped", [False, True])
def test_slowest_picks_greater_in_both_orders(swapped):
    first = numpy.array([[30.0, 10.0], [5.0, 7.0]]) * PICO
    second = numpy.array([[20.0, 10.0], [6.0, 9.0]]) * PICO
    states = [second, first] if swapped else [first, second]
    values, winners = tables.slowest(states)
    numpy.testing.assert_allclose(values, numpy.array([[30.0, 10.0], [6.0, 9.0]]) * PICO)
    if swapped:
        numpy.testing.assert_array_equal(winners, [[1, 0], [0, 0]])
    else:
        numpy.testing.assert_array_equal(winners, [[0, 0], [1, 1]])


def test_slowest_negative_delays():
    values, winners = tables.slowest([[[-60 * PICO]], [[-40 * PICO]]])
    assert values[0, 0] == -40 * PICO
    assert winners[0, 0] == 1


def test_slowest_garbled():
    with pytest.raises(ValueError, match="shape"):
        tables.slowest([numpy.zeros((2, 2)), numpy.zeros((2, 3))])
    with pytest.raises(ValueError, match="NaN"):
        tables.slowest([numpy.zeros((2, 2)), numpy.array([[0.0, math.nan], [0.0, 0.0]])])
    with pytest.raises(ValueError, match="2-D"):
        tables.slowest([numpy.zeros(2)])
    with pytest.raises(ValueError, match="no side-state tables"):
        tables.slowest([])
