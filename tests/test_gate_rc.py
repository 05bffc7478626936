import math
from types import SimpleNamespace

import numpy
import pytest

from epsilon_sheet import gate_rc, raw
from epsilon_sheet.config import Corner
from epsilon_sheet.gate_rc import GateRcError

# an arbitrary gate, with N and P parts far apart so that a swapped share shows
R_N, R_P = 1000.0, 3000.0
C_N, C_P = 10e-15, 30e-15


def equation_four(splits):
    """The bracket of equation (4) as the document prints it, in units of R C."""
    return (splits * (splits + 1) / 2 + splits * (splits + 1) * (2 * splits + 1) / 6) / (2 * splits ** 3)


def test_the_document_sum_at_64_slices_is_4_7_percent_above_the_limit():
    assert gate_rc.document_factor(64) == pytest.approx(equation_four(64), rel=1e-12, abs=0)
    assert gate_rc.document_factor(64) == pytest.approx(0.17456, abs=5e-6)
    assert gate_rc.document_factor(64) / gate_rc.LIMIT_FACTOR - 1.0 == pytest.approx(0.047, abs=5e-4)
    # one slice is the single link, R C
    assert gate_rc.document_factor(1) == pytest.approx(1.0, rel=1e-12, abs=0)


def test_the_closed_form_uses_the_limit_of_the_document_sum():
    assert equation_four(100000) == pytest.approx(gate_rc.LIMIT_FACTOR, rel=1e-4, abs=0)
    at_64 = gate_rc.closed_form(R_N, R_P, C_N, C_P, 1, "rise", gate_rc.document_factor(64))
    limit = gate_rc.closed_form(R_N, R_P, C_N, C_P, 1, "rise")
    assert at_64 / limit == pytest.approx(0.17456 * 6, abs=5e-5)


def test_the_branching_sums_give_a_quarter_at_two_branches():
    # equation (12): each branch has R/I and C/I, so its time constant is R C / I^2
    for branches in (2, 4):
        by_sums = (1.0 / branches) * (1.0 / branches)
        for edge in ("rise", "fall"):
            ratio = (gate_rc.closed_form(R_N, R_P, C_N, C_P, branches, edge)
                     / gate_rc.closed_form(R_N, R_P, C_N, C_P, 1, edge))
            assert ratio == pytest.approx(by_sums, rel=1e-12, abs=0), (
                f"the closed form at I = {branches} is {ratio:.4f} of that at I = 1, where equation (12) gives "
                f"{'a quarter' if branches == 2 else '1/16'}")


PICO, FEMTO = 1e-12, 1e-15
VDD = 1.8
CELL = "sky130_fd_sc_hd__inv_16"
NFET, PFET = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"


@pytest.fixture(scope="module")
def inv_16(kit):
    return kit.subcircuit(CELL)


@pytest.fixture(scope="module")
def devices(inv_16):
    return gate_rc.merged_devices(CELL, *inv_16)


# shares and the closed form

def test_the_edge_shares_follow_the_side_that_switches():
    assert gate_rc.edge_share(C_N, C_P, "rise") == pytest.approx(0.75, rel=1e-12, abs=0)
    assert gate_rc.edge_share(C_N, C_P, "fall") == pytest.approx(0.25, rel=1e-12, abs=0)
    assert gate_rc.edge_share(C_P, C_N, "rise") == pytest.approx(0.25, rel=1e-12, abs=0)
    assert gate_rc.edge_share(C_P, C_N, "fall") == pytest.approx(0.75, rel=1e-12, abs=0)


def test_the_closed_form_at_one_branch_matches_the_hand_value():
    assert gate_rc.closed_form(R_N, R_P, C_N, C_P, 1, "rise") / PICO == pytest.approx(13.8629436111989, abs=1e-6)
    assert gate_rc.closed_form(R_N, R_P, C_N, C_P, 1, "fall") / PICO == pytest.approx(4.62098120373297, abs=1e-6)
    assert gate_rc.closed_form(R_N, R_P, C_P, C_N, 1, "rise") / PICO == pytest.approx(4.62098120373297, abs=1e-6)
    assert gate_rc.closed_form(R_N, R_P, C_P, C_N, 1, "fall") / PICO == pytest.approx(13.8629436111989, abs=1e-6)


@pytest.mark.parametrize("position", range(4), ids=["Rgn", "Rgp", "Cgn", "Cgp"])
@pytest.mark.parametrize("bad", [0.0, -1.0, math.nan], ids=["zero", "negative", "nan"])
def test_the_closed_form_refuses_a_resistance_or_capacitance_that_is_not_positive(position, bad):
    values = [R_N, R_P, C_N, C_P]
    values[position] = bad if position < 2 else bad * FEMTO
    with pytest.raises(GateRcError, match="not a positive number"):
        gate_rc.closed_form(*values, 1, "rise")


@pytest.mark.parametrize("branches", [0, 1.5, True])
def test_the_closed_form_refuses_a_branch_count_that_is_not_a_whole_number(branches):
    with pytest.raises(GateRcError, match="whole number"):
        gate_rc.closed_form(R_N, R_P, C_N, C_P, branches, "rise")


def test_the_closed_form_refuses_an_edge_other_than_rise_or_fall():
    with pytest.raises(ValueError, match="'both'"):
        gate_rc.closed_form(R_N, R_P, C_N, C_P, 1, "both")


# Elmore sum

def test_the_elmore_factor_is_one_link_at_one_slice_and_tends_to_a_third():
    assert gate_rc.elmore_factor(1) == pytest.approx(1.0, rel=1e-12, abs=0)
    # (1 + 1) + (3 + 0) over 8
    assert gate_rc.elmore_factor(2) == pytest.approx(0.625, rel=1e-12, abs=0)
    assert gate_rc.elmore_factor(4096) == pytest.approx(gate_rc.ELMORE_LIMIT_FACTOR, abs=1e-3)


@pytest.mark.parametrize("factor", [gate_rc.document_factor, gate_rc.elmore_factor])
def test_the_sums_refuse_zero_slices(factor):
    with pytest.raises(GateRcError, match="N must be"):
        factor(0)


# worst figure

def test_the_worst_figure_is_the_largest_in_either_order():
    assert gate_rc.worst({(1, "rise"): 3.0, (2, "fall"): 7.5}, "closed-form") == ((2, "fall"), 7.5)
    assert gate_rc.worst({(2, "fall"): 7.5, (1, "rise"): 3.0}, "closed-form") == ((2, "fall"), 7.5)
    assert gate_rc.worst({(4, "rise"): 12.0, (2, "fall"): 7.5}, "closed-form") == ((4, "rise"), 12.0)


def test_the_worst_figure_refuses_nan_and_an_empty_table():
    with pytest.raises(GateRcError, match="not numbers"):
        gate_rc.worst({(1, "rise"): 3.0, (2, "fall"): math.nan}, "closed-form")
    with pytest.raises(GateRcError, match="no closed-form figures"):
        gate_rc.worst({}, "closed-form")


# errors against the closed form

def ladder(splits, branches, dt_ps, closed_form_ps):
    return {"splits": splits, "branches": branches,
            "dt_s": {edge: value * PICO for edge, value in zip(("rise", "fall"), dt_ps)},
            "closed_form_s": {edge: value * PICO for edge, value in zip(("rise", "fall"), closed_form_ps)}}


# The N = 16 ladders come last, so that a filter which let them in would overwrite the N = 64 figures.
LADDERS = [
    ladder(64, 1, (10.0, 8.0), (12.0, 6.0)),
    ladder(64, 2, (2.5, 2.4), (3.0, 1.5)),
    ladder(64, 4, (0.8, 0.4), (0.75, 0.375)),
    ladder(16, 1, (5.0, 5.0), (12.0, 6.0)),
    ladder(16, 2, (1.0, 4.0), (3.0, 1.5)),
    ladder(16, 4, (0.5, 0.5), (0.75, 0.375)),
]


def test_the_closed_form_errors_count_only_the_largest_n():
    errors = gate_rc.closed_form_errors(LADDERS, 64)
    assert errors == pytest.approx({(1, "rise"): 20.0, (1, "fall"): 25.0, (2, "rise"): 20.0, (2, "fall"): 37.5,
                                    (4, "rise"): 6.25, (4, "fall"): 6.25}, rel=1e-9, abs=0)


def test_the_branch_errors_compare_the_ratio_to_the_closed_form_ratio():
    errors = gate_rc.branch_errors(LADDERS, 64)
    assert set(errors) == {(2, "rise"), (2, "fall"), (4, "rise"), (4, "fall")}
    # 2.5/10 against 3/12
    assert errors[(2, "rise")] == pytest.approx(0.0, abs=1e-9)
    # 2.4/8 against 1.5/6, in % of 0.25
    assert errors[(2, "fall")] == pytest.approx(20.0, rel=1e-9, abs=0)
    assert errors[(4, "rise")] == pytest.approx(28.0, rel=1e-9, abs=0)
    assert errors[(4, "fall")] == pytest.approx(20.0, rel=1e-9, abs=0)


def test_the_branch_errors_need_one_branch_at_the_largest_n():
    # the I = 1 ladder at N = 16 must not stand in for the missing one at N = 64
    without = [entry for entry in LADDERS if (entry["splits"], entry["branches"]) != (64, 1)]
    with pytest.raises(GateRcError, match="N = 64, I = 1"):
        gate_rc.branch_errors(without, 64)


# merged devices

def test_the_fingers_of_inv_16_merge_into_one_n_and_one_p_device(devices):
    n, p = devices["n"], devices["p"]
    assert (n.model, n.fingers, n.sizes) == (NFET, 16, "w=650000u l=150000u")
    assert (p.model, p.fingers, p.sizes) == (PFET, 16, "w=1e+06u l=150000u")
    assert n.finger_width_um == pytest.approx(0.65, rel=1e-12, abs=0)
    assert p.finger_width_um == pytest.approx(1.0, rel=1e-12, abs=0)
    assert n.width_um == pytest.approx(10.4, rel=1e-12, abs=0)
    assert p.width_um == pytest.approx(16.0, rel=1e-12, abs=0)
    assert n.length_um == pytest.approx(0.15, rel=1e-12, abs=0)
    assert p.length_um == pytest.approx(0.15, rel=1e-12, abs=0)


def test_the_gate_resistance_of_the_merged_devices_by_hand(devices):
    # Rsh W/L: 48.2 ohm/sq x 10.4 um / 0.15 um and 48.2 ohm/sq x 16 um / 0.15 um
    assert gate_rc.gate_resistance(48.2, devices["n"]) == pytest.approx(3341.8666666667, rel=1e-12, abs=0)
    assert gate_rc.gate_resistance(48.2, devices["p"]) == pytest.approx(5141.3333333333, rel=1e-12, abs=0)
    # one link of N = 64, I = 2 is the branch's resistance over N
    assert gate_rc.link_resistance(48.2, devices["n"], 64, 2) == pytest.approx(48.2 * 10.4 / 128 / 0.15, rel=1e-12,
                                                                                abs=0)


def test_the_netlist_devices_of_the_kit_netlist_are_the_merged_devices(kit, devices):
    assert gate_rc.netlist_devices(kit.spice_path, CELL) == devices


FINGER = "X4 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u"


def without_pfets(text):
    return "\n".join(line for line in text.splitlines() if "pfet" not in line)


GARBLED = {
    "another width": (lambda text: text.replace(FINGER, FINGER.replace("w=650000u", "w=420000u")), [],
                      "n fingers of .* differ"),
    "gate on another node": (lambda text: text.replace(FINGER, FINGER.replace(" Y A ", " Y VGND ")), [],
                             "X4 joins Y VGND VGND VNB"),
    "no pfet": (without_pfets, [], "has no pfet"),
    "extra parameter": (lambda text: text.replace(FINGER, FINGER + " nf=2"), [], "X4 has the parameters"),
    "two inputs": (lambda text: text.replace(FINGER, FINGER.replace(" Y A ", " Y B ")), ["B"],
                   r"inputs \['A', 'B'\]"),
}


@pytest.mark.parametrize("garbling", GARBLED)
def test_a_garbled_inv_16_is_refused(inv_16, garbling):
    change, more_ports, message = GARBLED[garbling]
    ports, text = inv_16
    assert FINGER in text
    with pytest.raises(GateRcError, match=message):
        gate_rc.merged_devices(CELL, ports + more_ports, change(text))


def test_a_missing_netlist_is_refused(tmp_path):
    with pytest.raises(GateRcError, match="cannot be read"):
        gate_rc.netlist_devices(tmp_path / "missing.spice", CELL)


# poly sheet

def test_the_poly_sheet_of_the_kit_header(kit, tmp_path):
    header = tmp_path / "tt.spice"
    header.write_text(kit.model_header("tt"))
    sheet = gate_rc.poly_sheet(header)
    assert sheet.nominal == pytest.approx(48.2, rel=1e-12, abs=0)
    assert sheet.tc1 == pytest.approx(8.916e-4, rel=1e-12, abs=0)
    assert sheet.tc2 == pytest.approx(8.443e-7, rel=1e-12, abs=0)
    assert sheet.at(27.0) == pytest.approx(48.2, rel=1e-12, abs=0)
    # 48.2 (1 + 8.916e-4 * 98 + 8.443e-7 * 98^2)
    assert sheet.at(125.0) == pytest.approx(52.80239903704, rel=1e-12, abs=0)
    # 48.2 (1 - 8.916e-4 * 82 + 8.443e-7 * 82^2)
    assert sheet.at(-55.0) == pytest.approx(44.94967508824, rel=1e-12, abs=0)


HEADER = """\
* synthetic corner
.param mc_switch = 0
.param sw_rp1 = {52.0 + mc_switch*GAUSS(4.0, 0.025, 1)}
.include models.spice
"""

MODELS = """\
.param tcone = 1.5e-3 $ first order
.param tctwo = {AGAUSS(2e-6, 1e-7, 3)}
.subckt sky130_fd_pr__res_generic_po r0 r1
.param w = 1 l = 0 r = 0 tc1 = {tcone} tc2 = {tctwo}
+ r_tot = {sw_rp1*l/w+r}
r0 r0 r1 r = {r_tot} tc1 = {tc1} tc2 = {tc2}
.ends sky130_fd_pr__res_generic_po
"""


def synthetic_header(folder, header=HEADER, models=MODELS):
    (folder / "models.spice").write_text(models)
    path = folder / "header.spice"
    path.write_text(header)
    return path


def test_a_random_draw_counts_at_its_mean(tmp_path):
    header = synthetic_header(tmp_path)
    sheet = gate_rc.poly_sheet(header)
    # the GAUSS term is switched off, and the AGAUSS of tc2 stands at its mean
    assert sheet.nominal == pytest.approx(52.0, rel=1e-12, abs=0)
    assert sheet.tc1 == pytest.approx(1.5e-3, rel=1e-12, abs=0)
    assert sheet.tc2 == pytest.approx(2e-6, rel=1e-12, abs=0)
    assert set(sheet.files) == {str(header.resolve()), str((tmp_path / "models.spice").resolve())}


SPOILED = {
    "sw_rp1 in two files": (HEADER, MODELS.replace(".param tcone", ".param sw_rp1 = 50.0\n.param tcone"),
                            "sw_rp1 is given 2 different values"),
    "no sw_rp1": (HEADER.replace(".param sw_rp1", "* .param sw_rp1"), MODELS, "no .param gives sw_rp1"),
    "no tc2": (HEADER, MODELS.replace(" tc2 = {tctwo}", ""), "gives no tc2"),
    "r_tot without sw_rp1": (HEADER.replace("sw_rp1 =", "rsheet ="), MODELS.replace("sw_rp1*l", "rsheet*l"),
                             "does not take its resistance from sw_rp1"),
    "missing include": (HEADER.replace("models.spice", "gone.spice"), MODELS, "gone.spice is missing"),
    "unknown function": (HEADER.replace("52.0 +", "52.0*exp(0) +"), MODELS, "cannot evaluate 'exp"),
}


@pytest.mark.parametrize("spoiling", SPOILED)
def test_a_spoiled_model_header_is_refused(tmp_path, spoiling):
    header, models, message = SPOILED[spoiling]
    with pytest.raises(GateRcError, match=message):
        gate_rc.poly_sheet(synthetic_header(tmp_path, header, models))


# ladder deck

CORNER = Corner("tt_027C_1v80", "tt", VDD, 27.0)


@pytest.fixture(scope="module")
def deck(kit, devices, tmp_path_factory):
    folder = tmp_path_factory.mktemp("deck")
    return gate_rc.ladder_deck(CELL, CORNER, folder / "header.spice", folder / "cell.spice", devices,
                               gate_rc.PolySheet(48.2, 0.0, 0.0, ()), gate_rc.SPLITS, gate_rc.BRANCHES, 10e-12,
                               kit.conventions())


def instance_lines(deck, prefix):
    return [line.split() for line in deck.text.splitlines() if line.startswith(prefix)]


def multiplier(fields):
    return float(dict(field.split("=", 1) for field in fields if "=" in field)["m"])


def test_the_ladder_deck_opens_with_its_title_line(deck):
    assert deck.text.splitlines()[0] == f"epsilon-sheet gate-resistance ladders of {CELL} at tt_027C_1v80"


def test_every_instance_of_the_ladder_deck_is_a_kit_device(deck):
    instances = instance_lines(deck, "x")
    assert instances
    for fields in instances:
        assert fields[5] in (NFET, PFET), " ".join(fields)
        assert not any(field.startswith("sky130_fd_sc_hd__") for field in fields), " ".join(fields)


def test_the_slices_shorts_and_loads_carry_their_multipliers(deck):
    slices = instance_lines(deck, "xn_n64_") + instance_lines(deck, "xp_n64_")
    assert len(slices) == 128
    assert {multiplier(fields) for fields in slices} == {0.25}
    shorted = instance_lines(deck, "xn_shorted ") + instance_lines(deck, "xp_shorted ")
    assert len(shorted) == 2
    assert {multiplier(fields) for fields in shorted} == {16.0}
    loads = instance_lines(deck, "xload_")
    assert len(loads) == 2 * (len(gate_rc.SPLITS) + 1)
    assert {multiplier(fields) for fields in loads} == {64.0}


def test_the_link_values_step_with_the_branch_count(deck):
    runs, pending = [], {}
    for line in deck.text.splitlines():
        if line.startswith("alterparam "):
            name, value = line.split(None, 1)[1].split("=")
            pending[name] = float(value)
        elif line.startswith("tran "):
            runs.append(pending)
            pending = {}
    assert len(runs) == len(gate_rc.BRANCHES)
    # 48.2 (10.4/(64 * 2))/0.15 over 2
    assert runs[1]["rn_n64"] == pytest.approx(13.0541666667, rel=1e-10, abs=0)
    # 48.2 (16/(64 * 4))/0.15 over 4
    assert runs[2]["rp_n64"] == pytest.approx(5.02083333333, rel=1e-10, abs=0)


@pytest.mark.parametrize("splits, branches", [((1, 4, 16, 64), (2, 4)), ((1, 16, 4, 64), (1, 2, 4)),
                                              ((1, 4, 16, 64), (1, 4, 2)), ((1, 4, 4, 64), (1, 2, 4)),
                                              ((1, 4, 16, 64), (1, 1, 2))],
                         ids=["no one branch", "falling splits", "falling branches", "repeated split",
                              "repeated branch"])
def test_the_counts_must_rise_from_one_branch_without_repeats(splits, branches):
    with pytest.raises(GateRcError):
        gate_rc.check_counts(splits, branches)


# measurements of synthetic runs

TIME = numpy.arange(2001) * PICO
DECK_NAME = f"{CELL}/tt_027C_1v80/ladder"


def at_ps(points, values):
    return numpy.interp(TIME, [point * PICO for point in points], values)


def pulse(begin_ps, value):
    # One step of 1 ps at each end, on the sample grid, so that the trapezoid rule gives value * 100 ps.
    return at_ps([begin_ps, begin_ps + 1, begin_ps + 100, begin_ps + 101], [0.0, value, value, 0.0])


INPUT = at_ps([20, 120, 1000, 1100], [0.0, VDD, VDD, 0.0])


def ladder_columns(label, lag_ps=30.0):
    """The input crosses VDD/2 at 70 ps and 1050 ps, and the output crosses it lag_ps later."""
    return {
        f"v(out_{label})": at_ps([20 + lag_ps, 120 + lag_ps, 1000 + lag_ps, 1100 + lag_ps], [VDD, 0.0, 0.0, VDD]),
        f"i(vpwr_{label})": pulse(20, -0.1e-3) + pulse(1000, -0.5e-3),
        f"i(vsense_n_{label})": pulse(20, 0.18e-3) + pulse(1000, -0.18e-3),
        f"i(vsense_p_{label})": pulse(20, 0.36e-3) + pulse(1000, -0.36e-3),
    }


def ladder_plot(*ladders):
    columns = {"time": TIME, "v(in)": INPUT}
    for ladder_set in ladders:
        columns.update(ladder_set)
    return raw.Plot("ladders", "Transient Analysis", "real", list(columns), numpy.column_stack(list(columns.values())))


def fake_result(path):
    return SimpleNamespace(deck=SimpleNamespace(name=DECK_NAME), digest="0123456789abcdef" * 4, raw=path)


def serve(monkeypatch, plots):
    monkeypatch.setattr(gate_rc.raw, "read", lambda path: plots)


def test_a_clean_ladder_gives_its_delay_gate_capacitance_and_energy(kit):
    found = gate_rc.measure_ladder(ladder_plot(ladder_columns("n4")), "n4", VDD, kit.conventions(), "n4")
    for edge in ("rise", "fall"):
        assert found[edge]["delay_s"] / PICO == pytest.approx(30.0, abs=1e-6)
        # 0.18 mA and 0.36 mA for 100 ps, over 1.8 V
        assert found[edge]["gate_capacitance_f"]["n"] / FEMTO == pytest.approx(10.0, abs=1e-6)
        assert found[edge]["gate_capacitance_f"]["p"] / FEMTO == pytest.approx(20.0, abs=1e-6)
    # 1.8 V times 0.1 mA and 0.5 mA for 100 ps
    assert found["fall"]["energy_j"] / FEMTO == pytest.approx(18.0, abs=1e-6)
    assert found["rise"]["energy_j"] / FEMTO == pytest.approx(90.0, abs=1e-6)


def test_the_ladders_of_every_run_are_read_by_n_and_i(kit, monkeypatch, tmp_path):
    serve(monkeypatch, [ladder_plot(ladder_columns("n4", 40.0), ladder_columns("shorted")),
                        ladder_plot(ladder_columns("n4", 35.0), ladder_columns("shorted"))])
    found = gate_rc.read_ladders(fake_result(tmp_path / "out.raw"), (4,), (1, 2), VDD, kit.conventions())
    assert set(found) == {(4, 1), (None, 1), (4, 2), (None, 2)}
    assert found[(4, 1)]["rise"]["delay_s"] / PICO == pytest.approx(40.0, abs=1e-6)
    assert found[(4, 2)]["fall"]["delay_s"] / PICO == pytest.approx(35.0, abs=1e-6)
    assert found[(None, 2)]["fall"]["delay_s"] / PICO == pytest.approx(30.0, abs=1e-6)


def test_a_missing_raw_file_names_the_deck(kit, tmp_path):
    with pytest.raises(GateRcError, match="cannot be read") as caught:
        gate_rc.read_ladders(fake_result(tmp_path / "out.raw"), (4,), (1,), VDD, kit.conventions())
    assert DECK_NAME in str(caught.value)


def test_a_garbled_raw_file_names_the_deck(kit, tmp_path):
    path = tmp_path / "out.raw"
    path.write_bytes(b"\x00\xffnot a raw file\n" * 8)
    with pytest.raises(GateRcError, match="cannot be read") as caught:
        gate_rc.read_ladders(fake_result(path), (4,), (1,), VDD, kit.conventions())
    assert DECK_NAME in str(caught.value)


def test_a_raw_file_with_another_number_of_runs_is_refused(kit, monkeypatch, tmp_path):
    serve(monkeypatch, [ladder_plot(ladder_columns("n4"), ladder_columns("shorted"))])
    with pytest.raises(GateRcError, match=r"holds 1 runs for I = \[1, 2\]"):
        gate_rc.read_ladders(fake_result(tmp_path / "out.raw"), (4,), (1, 2), VDD, kit.conventions())


def test_a_ladder_that_never_switches_is_named(kit, monkeypatch, tmp_path):
    stuck = ladder_columns("n4")
    stuck["v(out_n4)"] = numpy.full(TIME.size, VDD)
    serve(monkeypatch, [ladder_plot(ladder_columns("n4"), ladder_columns("shorted")),
                        ladder_plot(stuck, ladder_columns("shorted"))])
    with pytest.raises(GateRcError, match="the ladder at N = 4, I = 2") as caught:
        gate_rc.read_ladders(fake_result(tmp_path / "out.raw"), (4,), (1, 2), VDD, kit.conventions())
    assert DECK_NAME in str(caught.value)


@pytest.mark.parametrize("current", [-0.18e-3, 0.0], ids=["reversed", "none"])
def test_a_gate_charge_that_is_not_positive_is_refused(kit, monkeypatch, tmp_path, current):
    columns = ladder_columns("n4")
    columns["i(vsense_n_n4)"] = pulse(20, current) + pulse(1000, -current)
    serve(monkeypatch, [ladder_plot(columns, ladder_columns("shorted"))])
    with pytest.raises(GateRcError, match="the n gate takes .* not positive") as caught:
        gate_rc.read_ladders(fake_result(tmp_path / "out.raw"), (4,), (1,), VDD, kit.conventions())
    assert "the ladder at N = 4, I = 1" in str(caught.value)


def measured_with(kit, monkeypatch, tmp_path, lag_ps):
    serve(monkeypatch, [ladder_plot(ladder_columns("n4", lag_ps), ladder_columns("shorted"))])
    return gate_rc.read_ladders(fake_result(tmp_path / "out.raw"), (4,), (1,), VDD, kit.conventions())


def test_the_ladder_entries_take_delta_t_against_the_shorted_ladder(kit, devices, monkeypatch, tmp_path):
    measured = measured_with(kit, monkeypatch, tmp_path, 40.0)
    (entry,) = gate_rc.ladder_entries(measured, devices, 48.2, {"n": 10 * FEMTO, "p": 20 * FEMTO}, (4,), (1,))
    assert entry["dt_s"]["rise"] / PICO == pytest.approx(10.0, abs=1e-6)
    assert entry["dt_s"]["fall"] / PICO == pytest.approx(10.0, abs=1e-6)


@pytest.mark.parametrize("lag_ps", [20.0, 30.0], ids=["faster", "equal"])
def test_a_ladder_no_slower_than_the_shorted_one_is_named(kit, devices, monkeypatch, tmp_path, lag_ps):
    measured = measured_with(kit, monkeypatch, tmp_path, lag_ps)
    with pytest.raises(GateRcError, match="the ladder at N = 4, I = 1: output rise"):
        gate_rc.ladder_entries(measured, devices, 48.2, {"n": 10 * FEMTO, "p": 20 * FEMTO}, (4,), (1,))
