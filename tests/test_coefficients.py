import re

import pytest

from epsilon_sheet import coefficients, gateload
from epsilon_sheet.cells import State
from epsilon_sheet.decks import input_edge
from epsilon_sheet.effort import FANOUTS, EffortError

PICO = 1e-12
TAU = 16 * PICO
CELL = "sky130_fd_sc_hd__xnor2_1"
CONVENTIONS = {
    "slew_lower_threshold_pct_rise": 20.0, "slew_upper_threshold_pct_rise": 80.0,
    "slew_lower_threshold_pct_fall": 20.0, "slew_upper_threshold_pct_fall": 80.0,
    "slew_derate_from_library": 1.0,
}
# xnor2 A->Y inverts with B low and follows with B high, so one output edge comes from both input edges
INVERTING = State("A", (("B", 0),), "negative_unate")
FOLLOWING = State("A", (("B", 1),), "positive_unate")
STATES = (INVERTING, FOLLOWING)
RATIOS = {"A": 1.8}

# chain slews s_FO(h) = offset + slope h, unequal for the two input edges
SLEW_LINE = {"rise": (20 * PICO, 15 * PICO), "fall": (26 * PICO, 11 * PICO)}
CHAIN = {edge: {fanout: offset + slope * fanout for fanout in FANOUTS}
         for edge, (offset, slope) in SLEW_LINE.items()}

KNOWN = {
    (INVERTING, "rise"): {"g_s": 1.9, "p_s": 2.4, "alpha": 1.02, "product": 0.31},
    (INVERTING, "fall"): {"g_s": 1.4, "p_s": 2.9, "alpha": 0.97, "product": 0.05},
    (FOLLOWING, "rise"): {"g_s": 2.3, "p_s": 4.1, "alpha": 1.05, "product": 0.22},
    (FOLLOWING, "fall"): {"g_s": 2.1, "p_s": 4.6, "alpha": 0.94, "product": 0.12},
}


def synthetic_delay(known, point):
    """The step points lie on t_out and the ramps follow alpha t_out + product t_in, plus a residual.

    The step points miss the model by (1 - alpha) t_out - product t_step. The same miss is added at the
    s_FO1 and s_FO8 ramps of each h with weights that add to -1 and whose slew-weighted sum is -t_step.
    The residual is then orthogonal to both columns, so least squares returns alpha and the product exactly.
    """
    step = gateload.step_slew(CONVENTIONS, point.edge)
    first, last = CHAIN[point.edge][1], CHAIN[point.edge][8]
    t_out = TAU * (known["g_s"] * point.fanout + known["p_s"])
    if point.slew == step:
        return t_out
    miss = (1 - known["alpha"]) * t_out - known["product"] * step
    weight = {first: -(last - step) / (last - first), last: -(step - first) / (last - first)}.get(point.slew, 0.0)
    return known["alpha"] * t_out + known["product"] * point.slew + weight * miss


def measured(known=KNOWN):
    found = {}
    for edge in gateload.EDGES:
        points = coefficients.sweep_points(CONVENTIONS, STATES, edge, RATIOS, CHAIN)
        found[edge] = [(point, synthetic_delay(known[(point.state, edge)], point)) for point in points]
    return found


def fit(found=None, terms=None):
    return coefficients.fit_cell(CELL, "Y", STATES, found or measured(), TAU, CHAIN,
                                 terms or {"rise": 0.15, "fall": 0.149}, CONVENTIONS)


def close(value):
    return pytest.approx(value, rel=1e-9, abs=0)


# sweep

def test_the_sweep_holds_the_step_and_the_chain_slews_of_the_input_edge():
    points = coefficients.sweep_points(CONVENTIONS, STATES, "rise", RATIOS, CHAIN)
    assert len(points) == 2 * 4 * 4
    inverting = [point for point in points if point.state == INVERTING]
    assert {point.edge for point in inverting} == {"fall"}
    assert sorted({round(point.slew / PICO, 9) for point in inverting}) == [0.6, 37.0, 70.0, 114.0]
    assert sorted({point.fanout for point in inverting}) == [1, 2, 4, 8]
    assert all(point.gates == pytest.approx(1.8 * point.fanout, abs=0) for point in points)


# fit

@pytest.mark.parametrize("terms", [{"rise": 0.15, "fall": 0.149}, {"rise": 0.149, "fall": 0.15}])
def test_a_synthetic_sweep_gives_back_its_coefficients(terms):
    entries = fit(terms=terms)
    assert set(entries) == {"xnor2_1/A-Y/!B/rise", "xnor2_1/A-Y/!B/fall", "xnor2_1/A-Y/B/rise", "xnor2_1/A-Y/B/fall"}
    for (state, edge), known in KNOWN.items():
        entry = entries[gateload.entry_key(CELL, "Y", state, edge)]
        assert entry["edge"] == edge and entry["input_edge"] == input_edge(state, edge)
        assert entry["g_s"] == close(known["g_s"])
        assert entry["p_s"] == close(known["p_s"])
        assert entry["alpha"] == close(known["alpha"])
        assert entry["alpha_prime_term"] == close(known["product"])
        assert entry["slope_term"] == terms[edge]
        if terms[edge] == 0.15:
            assert entry["alpha_prime"] == close(known["product"] / 0.15)
        else:
            assert entry["alpha_prime"] is None
        assert entry["residual_worst_s"] > 0.1 * PICO
        assert len(entry["sweep"]) == 16


def test_the_hand_sizing_line_of_each_entry_uses_the_slews_of_its_input_edge():
    entries = fit()
    for (state, edge), known in KNOWN.items():
        entry = entries[gateload.entry_key(CELL, "Y", state, edge)]
        offset, slope = SLEW_LINE[input_edge(state, edge)]
        assert entry["g"] == close(known["alpha"] * known["g_s"] + known["product"] * slope / TAU)
        assert entry["p"] == close(known["alpha"] * known["p_s"] + known["product"] * offset / TAU)
        assert entry["line"]["h"] == list(FANOUTS)
        assert entry["line"]["t_in_s"] == [CHAIN[input_edge(state, edge)][fanout] for fanout in FANOUTS]


@pytest.mark.parametrize("shift", [0.5 * PICO, -0.5 * PICO])
def test_the_worst_residual_is_the_largest_of_either_sign(shift):
    plain = {key: dict(known, alpha=1.0, product=0.0) for key, known in KNOWN.items()}
    found = measured(plain)
    pairs = found["fall"]
    first = next(index for index, (point, _) in enumerate(pairs)
                 if point.state == FOLLOWING and point.fanout == 2 and point.slew == CHAIN["fall"][4])
    second = next(index for index, (point, _) in enumerate(pairs)
                  if point.state == FOLLOWING and point.fanout == 8 and point.slew == CHAIN["fall"][8])
    pairs[first] = (pairs[first][0], pairs[first][1] + shift)
    pairs[second] = (pairs[second][0], pairs[second][1] - 0.6 * shift)
    entry = fit(found)["xnor2_1/A-Y/B/fall"]
    worst = max(entry["residual_s"], key=abs)
    assert entry["residual_worst_s"] == abs(worst) and entry["residual_worst_s"] > 0.4 * PICO
    assert (worst > 0) == (shift > 0)


def test_a_missing_step_point_fails_with_the_entry_key():
    found = measured()
    step = gateload.step_slew(CONVENTIONS, "rise")
    found["rise"] = [(point, delay) for point, delay in found["rise"]
                     if not (point.state == FOLLOWING and point.fanout == 4 and point.slew == step)]
    with pytest.raises(EffortError, match=re.escape("xnor2_1/A-Y/B/rise: step points at h = [1, 2, 8], not")):
        fit(found)


def test_a_nan_delay_fails_with_the_entry_key():
    found = measured()
    point, _ = found["fall"][-1]
    found["fall"][-1] = (point, float("nan"))
    with pytest.raises(EffortError, match=re.escape("xnor2_1/A-Y/B/fall: the sweep holds NaN")):
        fit(found)


# hand sizing

def test_without_a_slope_term_the_hand_sizing_line_is_the_step_line():
    entry = {"g_s": 1.7, "p_s": 3.2, "alpha": 1.0, "alpha_prime_term": 0.0}
    slews = {fanout: (30 + 5 * fanout ** 2) * PICO for fanout in FANOUTS}
    found = coefficients.hand_sizing(entry, TAU, slews, "step only")
    assert found["g"] == pytest.approx(1.7, abs=1e-9)
    assert found["p"] == pytest.approx(3.2, abs=1e-9)


def test_slews_growing_with_h_steepen_the_hand_sizing_line():
    entry = {"g_s": 1.7, "p_s": 3.2, "alpha": 0.9, "alpha_prime_term": 0.3}
    slews = {fanout: (20 + 15 * fanout) * PICO for fanout in FANOUTS}
    found = coefficients.hand_sizing(entry, TAU, slews, "sloped")
    # t(h) = 0.9 tau (1.7 h + 3.2) + 0.3 (20 ps + 15 ps h) with tau = 16 ps
    #      = tau ((1.53 + 4.5 / 16) h + (2.88 + 6 / 16)) = tau (1.81125 h + 3.255), a line the fit meets exactly
    assert found["g"] == pytest.approx(1.81125, abs=1e-9)
    assert found["p"] == pytest.approx(3.255, abs=1e-9)
    assert max(abs(value) for value in found["residual"]) / PICO < 1e-6


def test_a_chain_without_a_slew_at_some_h_fails():
    entry = {"g_s": 1.7, "p_s": 3.2, "alpha": 1.0, "alpha_prime_term": 0.1}
    slews = {fanout: 40 * PICO for fanout in FANOUTS if fanout != 6}
    with pytest.raises(EffortError, match=re.escape("short chain: the chain gives no slew at h = [6]")):
        coefficients.hand_sizing(entry, TAU, slews, "short chain")


# line

def test_the_line_through_exact_delays():
    fanouts = [1, 1, 2]
    slope, intercept, residual = coefficients.line(fanouts, [TAU * (2.5 * h + 1.5) for h in fanouts], TAU, "two")
    assert slope == pytest.approx(2.5, abs=1e-9) and intercept == pytest.approx(1.5, abs=1e-9)
    assert max(abs(value) for value in residual) / PICO < 1e-9


@pytest.mark.parametrize("fanouts", [[4, 4, 4], [2]])
def test_a_line_needs_two_different_fanouts(fanouts):
    with pytest.raises(EffortError, match="two different fanouts"):
        coefficients.line(fanouts, [50 * PICO] * len(fanouts), TAU, "one fanout")


@pytest.mark.parametrize("delays, tau, message", [
    ([10 * PICO, float("nan"), 30 * PICO], TAU, "delays .* are not all finite"),
    ([10 * PICO, float("inf"), 30 * PICO], TAU, "delays .* are not all finite"),
    ([10 * PICO, 20 * PICO, 30 * PICO], 0.0, "tau 0.0 is not a positive time"),
    ([10 * PICO, 20 * PICO, 30 * PICO], -TAU, "tau .* is not a positive time"),
    ([10 * PICO, 20 * PICO, 30 * PICO], float("nan"), "tau nan is not a positive time"),
])
def test_a_garbled_delay_or_tau_fails(delays, tau, message):
    with pytest.raises(EffortError, match=f"garbled: {message}"):
        coefficients.line([1, 2, 4], delays, tau, "garbled")


def test_delays_and_fanouts_of_unequal_length_fail():
    with pytest.raises(EffortError, match="2 delays for 3 fanouts"):
        coefficients.line([1, 2, 4], [10 * PICO, 20 * PICO], TAU, "short")


# step and slope fits

@pytest.mark.parametrize("delays", [[40 * PICO] * 4, [40 * PICO, 39 * PICO, 38 * PICO, 37 * PICO]])
def test_a_step_delay_that_does_not_grow_with_h_fails(delays):
    with pytest.raises(EffortError, match="does not grow with h"):
        coefficients.fit_step([1, 2, 4, 8], delays, TAU, "flat")


def test_a_step_delay_that_barely_grows_is_fitted():
    delays = [TAU * (1e-3 * h + 2.0) for h in (1, 2, 4, 8)]
    assert coefficients.fit_step([1, 2, 4, 8], delays, TAU, "slight")["g_s"] == pytest.approx(1e-3, rel=1e-6, abs=0)


def test_a_nan_step_delay_fails():
    with pytest.raises(EffortError, match="not all finite"):
        coefficients.fit_step([1, 2, 4, 8], [20 * PICO, float("nan"), 50 * PICO, 90 * PICO], TAU, "nan")


def test_the_slope_fit_gives_back_alpha_and_the_product():
    t_out = [30 * PICO, 50 * PICO, 30 * PICO, 80 * PICO]
    t_in = [1 * PICO, 1 * PICO, 100 * PICO, 60 * PICO]
    delays = [1.1 * out + 0.07 * slew for out, slew in zip(t_out, t_in)]
    alpha, product, residual = coefficients.fit_slope(t_out, t_in, delays, "known")
    assert alpha == close(1.1) and product == close(0.07)


def test_t_out_and_t_in_in_proportion_fail():
    t_out = [30 * PICO, 50 * PICO, 80 * PICO]
    t_in = [value / 2 for value in t_out]
    with pytest.raises(EffortError, match="cannot be told apart"):
        coefficients.fit_slope(t_out, t_in, [40 * PICO, 60 * PICO, 90 * PICO], "rank one")


@pytest.mark.parametrize("t_out, t_in, delays, message", [
    ([30e-12, float("nan"), 80e-12], [1e-12, 50e-12, 90e-12], [3e-11, 6e-11, 9e-11], "NaN or inf"),
    ([30e-12, 50e-12, 80e-12], [1e-12, 50e-12, 90e-12], [3e-11, float("inf"), 9e-11], "NaN or inf"),
    ([30e-12, 50e-12, 80e-12], [1e-12, 50e-12], [3e-11, 6e-11, 9e-11], r"\[3, 2, 3\] values"),
])
def test_a_garbled_slope_sweep_fails(t_out, t_in, delays, message):
    with pytest.raises(EffortError, match=message):
        coefficients.fit_slope(t_out, t_in, delays, "garbled")


@pytest.mark.parametrize("term, shown", [(0.15, True), (0.149, False), (0.6, True), (-0.2, False)])
def test_alpha_prime_alone_only_from_a_term_of_at_least_0_15(term, shown):
    found = coefficients.alpha_prime(0.06, term)
    assert (found == pytest.approx(0.06 / term, rel=1e-12, abs=0)) if shown else found is None


# slope devices

class DeviceKit:
    def __init__(self, *models):
        self.models = models

    def devices(self, cell):
        return set(self.models)


def test_an_nfet_sets_the_rise_and_a_pfet_the_fall():
    kit = DeviceKit("sky130_fd_pr__pfet_01v8_hvt", "sky130_fd_pr__nfet_01v8")
    assert coefficients.slope_devices(kit, "inv") == {"rise": "sky130_fd_pr__nfet_01v8",
                                                      "fall": "sky130_fd_pr__pfet_01v8_hvt"}


def test_two_pfets_and_no_nfet_fail():
    kit = DeviceKit("sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_hvt")
    with pytest.raises(EffortError, match="mixed holds no nfets, so no single V_T sets the term of an output rise"):
        coefficients.slope_devices(kit, "mixed")


def test_two_pfets_beside_an_nfet_fail():
    kit = DeviceKit("sky130_fd_pr__pfet_01v8_hvt", "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
    with pytest.raises(EffortError, match=re.escape("holds ['sky130_fd_pr__pfet_01v8', "
                                                    "'sky130_fd_pr__pfet_01v8_hvt'] pfets")):
        coefficients.slope_devices(kit, "mixed")


def test_a_chain_without_a_slope_sweep_slew_fails():
    short = {"rise": CHAIN["rise"], "fall": {1: CHAIN["fall"][1], 8: CHAIN["fall"][8]}}
    with pytest.raises(EffortError, match=r"no input fall slew at h = \[4\]"):
        coefficients.sweep_points(CONVENTIONS, STATES, "rise", RATIOS, short)
