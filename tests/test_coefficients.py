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
    (INVERTING, "rise"): {"g_s": 1.9, "p_s": 2.4, "alpha": 1.0, "product": 0.31, "kappa": 0.8},
    (INVERTING, "fall"): {"g_s": 1.4, "p_s": 2.9, "alpha": 1.0, "product": 0.05, "kappa": 0.0},
    (FOLLOWING, "rise"): {"g_s": 2.3, "p_s": 4.1, "alpha": 1.0, "product": 0.22, "kappa": 2.5},
    (FOLLOWING, "fall"): {"g_s": 2.1, "p_s": 4.6, "alpha": 1.0, "product": 0.12, "kappa": 0.15},
}


def synthetic_delay(known, point):
    """The step points lie on t_out and the ramps on the saturating form with the known coefficients."""
    t_out = TAU * (known["g_s"] * point.fanout + known["p_s"])
    if point.slew == gateload.step_slew(CONVENTIONS, point.edge):
        return t_out
    return known["alpha"] * t_out + known["product"] * coefficients.coupling(t_out, point.slew, known["kappa"])


def measured(known=KNOWN):
    found = {}
    for edge in gateload.EDGES:
        points = coefficients.sweep_points(CONVENTIONS, STATES, edge, RATIOS, CHAIN)
        found[edge] = [(point, synthetic_delay(known[(point.state, edge)], point)) for point in points]
    return found


def fit(found=None, terms=None):
    return coefficients.fit_cell(CELL, "Y", STATES, found or measured(), TAU, CHAIN,
                                 terms or {"rise": 0.15, "fall": 0.149}, CONVENTIONS)


def close(value, rel=1e-9):
    return pytest.approx(value, rel=rel, abs=0)


# sweep

def test_the_sweep_holds_the_step_the_chain_slews_and_h_2_at_s_fo2():
    points = coefficients.sweep_points(CONVENTIONS, STATES, "rise", RATIOS, CHAIN)
    assert len(points) == 2 * (4 * 4 + 1)
    inverting = [point for point in points if point.state == INVERTING]
    assert {point.edge for point in inverting} == {"fall"}
    assert sorted({round(point.slew / PICO, 9) for point in inverting}) == [0.6, 37.0, 48.0, 70.0, 114.0]
    assert [(point.fanout, round(point.slew / PICO, 9)) for point in inverting if point.slew == CHAIN["fall"][2]] \
        == [(2, 48.0)]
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
        # With alpha at 1 the step points lie off the saturating curve only by the term of a 0.6 ps ramp, so the
        # fit comes near the known coefficients but not onto them.
        assert entry["g_s"] == close(known["g_s"])
        assert entry["p_s"] == close(known["p_s"])
        assert entry["alpha"] == close(known["alpha"], rel=1e-2)
        assert entry["alpha_prime_term"] == close(known["product"], rel=5e-2)
        assert entry["kappa"] == pytest.approx(known["kappa"], rel=0.1, abs=0.02)
        sweep = entry["sweep"]
        t_out = [TAU * (entry["g_s"] * point["h"] + entry["p_s"]) for point in sweep]
        alone = coefficients.fit_slope(t_out, [point["t_in_s"] for point in sweep],
                                       [point["delay_s"] for point in sweep], "alone")
        assert (entry["alpha"], entry["alpha_prime_term"], entry["kappa"]) == (alone["alpha"], alone["product"],
                                                                               alone["kappa"])
        document = coefficients.fit_document(t_out, [point["t_in_s"] for point in sweep],
                                             [point["delay_s"] for point in sweep], "alone")
        assert (entry["document"]["alpha"], entry["document"]["alpha_prime_term"]) == (document["alpha"],
                                                                                       document["product"])
        assert entry["slope_term"] == terms[edge]
        if terms[edge] == 0.15:
            assert entry["alpha_prime"] == close(entry["alpha_prime_term"] / 0.15)
        else:
            assert entry["alpha_prime"] is None
        assert len(entry["sweep"]) == 17
        assert set(entry["document"]) >= {"alpha", "alpha_prime_term", "residual_s", "residual_worst_ratio"}


def test_the_document_block_gives_alpha_prime_itself():
    # On the document's additive form alpha' is the product over the slope term. The 0.6 ps step ramp lies off
    # that form by product times 0.6 ps, which moves the fitted alpha' by well under a percent.
    terms = {"rise": 0.4, "fall": 0.25}
    additive = {key: dict(known, kappa=0.0) for key, known in KNOWN.items()}
    entries = fit(measured(additive), terms)
    for (state, edge), known in additive.items():
        document = entries[gateload.entry_key(CELL, "Y", state, edge)]["document"]
        assert document["alpha_prime"] == close(known["product"] / terms[edge], rel=1e-2)
    # On the saturating form the document's product differs from the model's, and alpha' follows its own
    saturating = fit(terms=terms)
    for (state, edge), known in KNOWN.items():
        entry = saturating[gateload.entry_key(CELL, "Y", state, edge)]
        document = entry["document"]
        assert document["alpha_prime"] == close(document["alpha_prime_term"] / terms[edge], rel=1e-12)
        if known["kappa"] > 0.5:
            assert document["alpha_prime"] != close(entry["alpha_prime"], rel=0.1)
    low = fit(measured(additive), {"rise": 0.149, "fall": 0.25})
    assert low[gateload.entry_key(CELL, "Y", INVERTING, "rise")]["document"]["alpha_prime"] is None


def test_kappa_0_is_the_documents_form_exactly():
    t_out = [TAU * (1.5 * h + 2) for h in (1, 2, 4, 8)] * 3
    t_in = [slew * PICO for slew in (1, 60, 150) for _ in range(4)]
    delays = [0.9 * out + 0.2 * slew for out, slew in zip(t_out, t_in)]
    found = coefficients.fit_slope(t_out, t_in, delays, "additive")
    assert found["kappa"] == 0.0
    assert found["alpha"] == close(0.9) and found["product"] == close(0.2)
    document = coefficients.fit_document(t_out, t_in, delays, "additive")
    assert document["alpha"] == close(0.9) and document["product"] == close(0.2) and document["kappa"] == 0.0


@pytest.mark.parametrize("kappa", [0.0123, 0.8, 37.0])
def test_the_kappa_search_finds_a_known_kappa_between_grid_points(kappa):
    t_out = [TAU * (1.5 * h + 2) for h in (1, 2, 4, 8)] * 3
    t_in = [slew * PICO for slew in (1, 60, 150) for _ in range(4)]
    delays = [0.9 * out + 0.3 * coefficients.coupling(out, slew, kappa) for out, slew in zip(t_out, t_in)]
    found = coefficients.fit_slope(t_out, t_in, delays, "known kappa")
    assert found["kappa"] == close(kappa, rel=2e-3)
    assert found["alpha"] == close(0.9, rel=1e-4) and found["product"] == close(0.3, rel=1e-3)


def test_a_kappa_past_the_grids_top_fails_by_name():
    t_out = [TAU * (1.5 * h + 2) for h in (1, 2, 4, 8)] * 3
    t_in = [slew * PICO for slew in (1, 60, 150) for _ in range(4)]
    delays = [0.9 * out + 0.3 * coefficients.coupling(out, slew, 1e4) for out, slew in zip(t_out, t_in)]
    with pytest.raises(EffortError, match=re.escape("far/A-Y/none/fall: the slope fit is best at the kappa grid's top "
                                                    "(100)")):
        coefficients.fit_slope(t_out, t_in, delays, "far/A-Y/none/fall")


SECOND_KNOWN = [(0.95, 0.4, -0.12, 0.05), (1.02, 0.25, 0.3, 0.6), (0.9, 0.35, -0.4, 4.0)]


@pytest.mark.parametrize("alpha, product, second, kappa", SECOND_KNOWN)
def test_a_sweep_with_a_second_term_gives_back_its_coefficients(alpha, product, second, kappa):
    t_out = [TAU * (1.5 * h + 2) for h in (1, 2, 4, 8)] * 4
    t_in = [slew * PICO for slew in (1, 40, 90, 180) for _ in range(4)]
    delays = [alpha * out + product * coefficients.coupling(out, slew, kappa)
              + second * coefficients.saturated(out, slew, kappa) for out, slew in zip(t_out, t_in)]
    found = coefficients.fit_slope(t_out, t_in, delays, "second")
    assert found["kappa"] == close(kappa, rel=2e-3)
    assert (found["alpha"], found["product"], found["second"]) == (close(alpha, rel=1e-3), close(product, rel=1e-2),
                                                                   close(second, rel=2e-2))
    assert found["residual_worst_ratio"] < 1e-2


def test_the_second_term_by_hand_at_one_point():
    # t_out = 100 ps, t_in = 50 ps and kappa = 2, so t_out + kappa t_in = 200 ps
    assert coefficients.saturated(100 * PICO, 50 * PICO, 2.0) / PICO == close(50 ** 2 * 100 / 200 ** 2)
    assert coefficients.saturated(100 * PICO, 50 * PICO, 0.0) / PICO == close(25.0)


def test_a_second_term_whose_kappa_lies_past_the_grids_top_fails_by_name():
    t_out = [TAU * (1.5 * h + 2) for h in (1, 2, 4, 8)] * 4
    t_in = [slew * PICO for slew in (1, 40, 90, 180) for _ in range(4)]
    delays = [0.9 * out + 0.3 * coefficients.coupling(out, slew, 3e3) + 0.5 * coefficients.saturated(out, slew, 3e3)
              for out, slew in zip(t_out, t_in)]
    with pytest.raises(EffortError, match=re.escape("far/A-Y/none/rise: the slope fit is best at the kappa grid's top")):
        coefficients.fit_slope(t_out, t_in, delays, "far/A-Y/none/rise")


@pytest.mark.parametrize("heavier_first", [True, False])
def test_the_fit_weights_each_point_by_its_bound(heavier_first):
    # Two places, each measured twice. The fit meets each place at the mean of its two delays weighted by
    # 1 / bound squared: 30 ps has the 2 ps floor and 50 ps a bound of 2.5 ps.
    places = [(30 * PICO, 1 * PICO), (30 * PICO, 100 * PICO)]
    pairs = [(30 * PICO, 50 * PICO), (60 * PICO, 100 * PICO)]
    t_out, t_in, delays = [], [], []
    for (out, slew), (light, heavy) in zip(places, pairs):
        for delay in ((heavy, light) if heavier_first else (light, heavy)):
            t_out.append(out)
            t_in.append(slew)
            delays.append(delay)
    found = coefficients.fit_document(t_out, t_in, delays, "weighted")
    first = found["alpha"] * 30 * PICO + found["product"] * 1 * PICO
    second = found["alpha"] * 30 * PICO + found["product"] * 100 * PICO
    assert first / PICO == pytest.approx((30 / 4 + 50 / 6.25) / (1 / 4 + 1 / 6.25), rel=1e-9, abs=0)
    assert second / PICO == pytest.approx((60 / 9 + 100 / 25) / (1 / 9 + 1 / 25), rel=1e-9, abs=0)


def test_the_worst_residual_is_given_in_units_of_the_bound():
    t_out = [TAU * (1.5 * h + 2) for h in (1, 2, 4, 8)] * 3
    t_in = [slew * PICO for slew in (1, 60, 150) for _ in range(4)]
    delays = [0.9 * out + 0.2 * slew for out, slew in zip(t_out, t_in)]
    delays[5] += 3 * PICO
    found = coefficients.fit_document(t_out, t_in, delays, "one off")
    ratios = [abs(value) / max(0.05 * delay, 2 * PICO) for value, delay in zip(found["residual"], delays)]
    assert found["residual_worst_ratio"] == close(max(ratios))
    assert found["residual_worst_s"] == close(max(abs(value) for value in found["residual"]))


def test_a_missing_step_point_fails_with_the_entry_key():
    found = measured()
    step = gateload.step_slew(CONVENTIONS, "rise")
    found["rise"] = [(point, delay) for point, delay in found["rise"]
                     if not (point.state == FOLLOWING and point.fanout == 4 and point.slew == step)]
    with pytest.raises(EffortError, match=re.escape("xnor2_1/A-Y/B/rise: step points at h = [1, 2, 8], not")):
        fit(found)


def test_a_missing_sized_path_point_fails_with_the_entry_key():
    found = measured()
    found["fall"] = [(point, delay) for point, delay in found["fall"]
                     if not (point.state == FOLLOWING and point.fanout == 2 and point.slew == CHAIN["fall"][2])]
    with pytest.raises(EffortError, match=re.escape("xnor2_1/A-Y/B/fall: 0 sweep points at h = 2 and t_in = s_FO2")):
        fit(found)


def test_a_nan_delay_fails_with_the_entry_key():
    found = measured()
    point, _ = found["fall"][-1]
    found["fall"][-1] = (point, float("nan"))
    with pytest.raises(EffortError, match=re.escape("xnor2_1/A-Y/B/fall:")):
        fit(found)


# hand sizing

def test_the_sized_path_line_by_hand_on_four_points():
    # delays / tau of 3, 4, 7 and 10 at h = 1, 2, 4, 8: mean h 3.75, Sxx 28.75 and Sxy 29
    found = coefficients.hand_sizing([TAU * value for value in (3, 4, 7, 10)], TAU, "by hand")
    assert found["g"] == pytest.approx(29 / 28.75, rel=1e-12, abs=0)
    assert found["p"] == pytest.approx(6 - 3.75 * 29 / 28.75, rel=1e-12, abs=0)
    assert found["delay_s"] == [TAU * value for value in (3, 4, 7, 10)]


def test_the_hand_sizing_line_runs_through_the_measured_diagonal():
    found = measured()
    offsets = {1: 1.5, 2: -2.0, 4: 0.5, 8: 3.0}
    for edge, pairs in found.items():
        for index, (point, delay) in enumerate(pairs):
            if point.state == INVERTING and point.slew == CHAIN[point.edge].get(point.fanout):
                pairs[index] = (point, delay + offsets[point.fanout] * PICO)
    entries = fit(found)
    for (state, edge), known in KNOWN.items():
        entry = entries[gateload.entry_key(CELL, "Y", state, edge)]
        slews = CHAIN[input_edge(state, edge)]
        diagonal = [synthetic_delay(known, gateload.LoadPoint(state, input_edge(state, edge), slews[fanout], fanout,
                                                              1.8))
                    + (offsets[fanout] * PICO if state == INVERTING else 0.0) for fanout in (1, 2, 4, 8)]
        g, p, _ = coefficients.line([1, 2, 4, 8], diagonal, TAU, "diagonal")
        assert entry["g"] == close(g) and entry["p"] == close(p)
        assert entry["line"]["h"] == [1, 2, 4, 8]
        assert entry["line"]["t_in_s"] == [slews[fanout] for fanout in (1, 2, 4, 8)]
        model = entry["model_line"]
        assert model["delay_s"] == [coefficients.predict(entry, TAU, fanout, slews[fanout]) for fanout in (1, 2, 4, 8)]
        if state == FOLLOWING:
            assert model["g"] == close(g, rel=5e-3) and model["p"] == close(p, rel=5e-3)


def test_a_chain_without_a_slew_at_h_2_fails():
    found = measured()
    with pytest.raises(EffortError, match=re.escape("sized: the chain gives no slew at h = 2")):
        coefficients.sizing_points(found["rise"], {fanout: CHAIN["fall"][fanout] for fanout in (1, 4, 8)}, "sized")


def test_the_model_and_the_documents_form_by_hand_at_one_point():
    entry = {"g_s": 1.5, "p_s": 2.0, "alpha": 0.9, "alpha_prime_term": 0.3, "second_term": -0.2, "kappa": 0.5,
             "document": {"alpha": 1.1, "alpha_prime_term": 0.1}}
    # t_out = 16 ps (1.5 4 + 2) = 128 ps, and t_in = 64 ps, so t_out + kappa t_in = 160 ps
    assert coefficients.predict(entry, TAU, 4, 64 * PICO) / PICO == pytest.approx(
        0.9 * 128 + 0.3 * 64 * 128 / 160 - 0.2 * 64 ** 2 * 128 / 160 ** 2, rel=1e-12, abs=0)
    assert coefficients.predict_document(entry, TAU, 4, 64 * PICO) / PICO == pytest.approx(
        1.1 * 128 + 0.1 * 64, rel=1e-12, abs=0)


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
    with pytest.raises(EffortError, match=r"no input fall slew at h = \[2, 4\]"):
        coefficients.sweep_points(CONVENTIONS, STATES, "rise", RATIOS, short)
