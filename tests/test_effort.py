import json
import re

import numpy
import pytest
from scipy.special import erf

import second_simulation
from epsilon_sheet import effort
from epsilon_sheet.config import ConfigError, Corner, flight_cells
from epsilon_sheet.effort import EffortError
from epsilon_sheet.runner import Deck, Result

PICO = 1e-12
VDD = 1.8
CORNER = Corner("tt_025C_1v80", "tt", VDD, 25.0)
COLD = Corner("tt_n55C_1v80", "tt", VDD, -55.0)
CONVENTIONS = {
    "input_threshold_pct_rise": 50.0, "input_threshold_pct_fall": 50.0,
    "output_threshold_pct_rise": 50.0, "output_threshold_pct_fall": 50.0,
    "slew_lower_threshold_pct_rise": 20.0, "slew_upper_threshold_pct_rise": 80.0,
    "slew_lower_threshold_pct_fall": 20.0, "slew_upper_threshold_pct_fall": 80.0,
    "slew_derate_from_library": 1.0,
}
DEVICES = ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"]
SIZES = {"n": (0.65, 0.15), "p": (1.0, 0.15)}

# synthetic chain
TAU = 15 * PICO
P_INV = 0.6
RING_PERIOD = 265 * PICO


def skew(fanout):
    """Half the gap between the rise and fall delays, unequal at every fanout."""
    return (2.0 + 1.5 * fanout) * PICO


def synthetic_delays(fanout):
    line = TAU * (fanout + P_INV)
    return {"rise": line - skew(fanout), "fall": line + skew(fanout)}


def synthetic_slew(fanout, edge):
    return (25.0 + 20.0 * fanout + (5.0 if edge == "fall" else 0.0)) * PICO


# raw files

def write_raw(path, plots):
    """A binary raw file, one plot per table of named columns with the scale first."""
    content = b""
    for index, columns in enumerate(plots):
        names = list(columns)
        data = numpy.column_stack([numpy.asarray(columns[name], dtype=float) for name in names])
        header = [f"Title: synthetic {index}", "Date: none", "Plotname: synthetic", "Flags: real",
                  f"No. Variables: {len(names)}", f"No. Points: {data.shape[0]}", "Variables:"]
        header += [f"\t{number}\t{name}\tvoltage" for number, name in enumerate(names)]
        content += ("\n".join(header) + "\nBinary:\n").encode() + data.astype("<f8").tobytes()
    path.write_bytes(content)
    return path


def ramp(time, centre, full, low, high):
    return numpy.interp(time, [centre - full / 2, centre + full / 2], [low, high])


def chain_plot(silent=None):
    time = numpy.arange(0.0, effort.CHAIN_STOP + 0.5 * PICO, 0.5 * PICO)
    columns = {"time": time}
    first, second = 0.6e-9, effort.CHAIN_SECOND_EDGE + 0.6e-9
    for fanout in effort.FANOUTS:
        delays = synthetic_delays(fanout)
        rise_full = synthetic_slew(fanout, "rise") / 0.6
        fall_full = synthetic_slew(fanout, "fall") / 0.6
        vin = numpy.where(time < effort.CHAIN_SECOND_EDGE, ramp(time, first, rise_full, 0, VDD),
                          ramp(time, second, fall_full, VDD, 0))
        vout = numpy.where(time < effort.CHAIN_SECOND_EDGE,
                           ramp(time, first + delays["rise"], 20 * PICO, VDD, 0),
                           ramp(time, second + delays["fall"], 20 * PICO, 0, VDD))
        if fanout == silent:
            vout = numpy.full_like(time, VDD)
        input_node, output_node = effort.measured_nodes(fanout)
        columns[f"v({input_node})"] = vin
        columns[f"v({output_node})"] = vout
    return columns


def ring_plot():
    time = numpy.arange(0.0, effort.RING_STOP, 0.5 * PICO)
    return {"time": time, "v(ring0)": 0.5 * VDD + 0.5 * VDD * numpy.sin(2 * numpy.pi * time / RING_PERIOD)}


# drain current with one g_m peak at 0.65 V, extrapolating to 0.55 V before the drain correction
def current(gate):
    return 1e-4 * numpy.logaddexp(0.0, (gate - 0.55) / 0.02) * 0.02 / (1.0 + 0.5 * numpy.maximum(gate - 0.65, 0) ** 2)


def device_plot(index, model, dip=False):
    gate = numpy.arange(0.0, VDD + 0.0025, 0.005)
    drain = current(gate)
    if dip:
        drain[200] = drain[199] - 2 * effort.CURRENT_RESOLUTION
    if effort.polarity(model) == "n":
        return {f"v(gate{index})": gate, f"i(vdrain{index})": -drain}
    return {f"v(gate{index})": VDD - gate, f"i(vdrain{index})": drain}


class ChainKit:
    def conventions(self):
        return dict(CONVENTIONS)


def results(tmp_path, chain=None, ring=None, devices=None, missing=(), garbled=()):
    plots = {"chain": [chain or chain_plot()], "ring": [ring or ring_plot()],
             "threshold": devices or [device_plot(index, model) for index, model in enumerate(DEVICES)]}
    found = {}
    for kind, content in plots.items():
        deck = Deck(f"subject/{CORNER.name}/{kind}", "", [], len(content))
        path = tmp_path / f"{kind}.raw"
        if kind in garbled:
            path.write_bytes(b"Title: cut short\nPlotname")
        elif kind not in missing:
            write_raw(path, content)
        found[kind] = Result(deck, f"{kind:0<64}"[:64], path, True, 0.0, 0.0)
    return found


def model_of(tmp_path, corner=CORNER, **changes):
    return effort.corner_model(ChainKit(), corner, results(tmp_path, **changes), DEVICES, SIZES)


# chain fit

def test_the_chain_fit_returns_the_line_of_the_mean_delay():
    delays = {edge: [synthetic_delays(fanout)[edge] for fanout in effort.FANOUTS] for edge in ("rise", "fall")}
    line = effort.fit_chain(effort.FANOUTS, delays)
    assert line["tau"] / PICO == pytest.approx(TAU / PICO, abs=1e-6)
    assert line["p_inv"] == pytest.approx(P_INV, abs=1e-6)
    # the rise delays alone give another slope, so a fit of one edge would not pass
    rise = effort.fit_chain(effort.FANOUTS, {"rise": delays["rise"], "fall": delays["rise"]})
    assert abs(rise["tau"] - TAU) / PICO > 1.0


def test_the_chain_fit_needs_two_fanouts():
    with pytest.raises(EffortError, match="two different fanouts"):
        effort.fit_chain([4, 4], {"rise": [1e-10, 1e-10], "fall": [1e-10, 1e-10]})


def test_a_delay_that_does_not_grow_with_fanout_fails():
    with pytest.raises(EffortError, match="does not grow with fanout"):
        effort.fit_chain([1, 2], {"rise": [3e-11, 2e-11], "fall": [3e-11, 2e-11]})


def test_a_missing_delay_fails():
    with pytest.raises(EffortError, match="5 mean delays for 6 fanouts"):
        effort.fit_chain(effort.FANOUTS, {"rise": [1e-11] * 5, "fall": [1e-11] * 5})


# measured stage

def test_the_input_slew_is_divided_by_the_slew_derate():
    plot = chain_plot()
    vin, vout = (plot[f"v({node})"] for node in effort.measured_nodes(4))
    conventions = dict(CONVENTIONS, slew_derate_from_library=0.5)
    stage = effort.chain_stage(plot["time"], vin, vout, VDD, conventions, "derated")
    for edge in ("rise", "fall"):
        assert stage[edge]["slew"] / PICO == pytest.approx(synthetic_slew(4, edge) / 0.5 / PICO, abs=0.01)


def test_the_stage_delay_takes_the_thresholds_of_each_edge():
    conventions = dict(CONVENTIONS, input_threshold_pct_rise=30.0, input_threshold_pct_fall=70.0,
                       output_threshold_pct_rise=40.0, output_threshold_pct_fall=60.0)
    time = numpy.arange(0.0, effort.CHAIN_STOP, 0.5 * PICO)
    second = effort.CHAIN_SECOND_EDGE
    early = time < second
    vin = numpy.where(early, ramp(time, 600 * PICO, 100 * PICO, 0, VDD),
                      ramp(time, second + 600 * PICO, 100 * PICO, VDD, 0))
    vout = numpy.where(early, ramp(time, 700 * PICO, 100 * PICO, VDD, 0),
                       ramp(time, second + 680 * PICO, 100 * PICO, 0, VDD))
    stage = effort.chain_stage(time, vin, vout, VDD, conventions, "thresholds")
    # input rise at 30% by 580 ps, output fall to 60% by 690 ps
    assert stage["rise"]["delay"] / PICO == pytest.approx(110, abs=1e-6)
    # input fall to 70% by 580 ps, output rise at 40% by 670 ps
    assert stage["fall"]["delay"] / PICO == pytest.approx(90, abs=1e-6)


# threshold extraction

def test_the_extrapolation_finds_a_known_threshold():
    gate = numpy.arange(0.0, 1.8001, 0.005)
    low, knee = 0.5, 0.2
    excess = gate - low
    drain = numpy.where(excess < 0, 0.0, numpy.where(
        excess < knee, 1e-4 * excess ** 2, 1e-4 * (knee ** 2 + 2 * knee * (excess - knee) - (excess - knee) ** 2)))
    drain = numpy.maximum.accumulate(drain)
    found = effort.threshold(gate, drain, 0.05, "known")
    # the tangent at the knee meets zero current at low + knee / 2, less half the drain voltage
    assert found["gate_at_peak"] == pytest.approx(low + knee, abs=1e-9)
    assert found["v_t"] * 1000 == pytest.approx((low + knee / 2 - 0.025) * 1000, abs=2.0)


def bump_curve(gate, first, second):
    """Drain current whose g_m has two bumps of the given heights, at 0.6 V and 1.2 V."""
    width = 0.08
    slope = [(height, centre) for height, centre in ((first, 0.6), (second, 1.2))]
    return sum(height * width * numpy.sqrt(numpy.pi) / 2 * (1 + erf((gate - centre) / width))
               for height, centre in slope) + 1e-12 * gate


@pytest.mark.parametrize("first, second, peak", [(1e-4, 0.7e-4, 0.6), (0.7e-4, 1e-4, 1.2)])
def test_the_largest_slope_is_taken_first_or_last(first, second, peak):
    gate = numpy.arange(0.0, 1.8001, 0.005)
    drain = bump_curve(gate, first, second)
    found = effort.threshold(gate, drain, 0.05, "two bumps")
    assert found["gate_at_peak"] == pytest.approx(peak, abs=0.0026)
    tangent = numpy.gradient(drain, gate)[round(peak / 0.005)]
    expected = peak - bump_curve(numpy.array([peak]), first, second)[0] / tangent - 0.025
    assert found["v_t"] * 1000 == pytest.approx(expected * 1000, abs=1.0)


@pytest.mark.parametrize("shape", ["first", "last"])
def test_a_slope_largest_at_the_end_of_the_sweep_fails(shape):
    gate = numpy.arange(0.0, 1.0, 0.01)
    drain = 1e-4 * numpy.sqrt(gate + 0.01) if shape == "first" else 1e-4 * gate ** 2
    with pytest.raises(EffortError, match="largest at the end of the sweep"):
        effort.threshold(gate, drain, 0.05, "edge sweep")


def test_a_fall_just_past_the_current_resolution_fails():
    gate = numpy.arange(0.0, 1.8001, 0.005)
    drain = current(gate)
    drain[100] = drain[99] - 1.01 * effort.CURRENT_RESOLUTION
    with pytest.raises(EffortError, match="not monotonic, it falls 1 times, first after"):
        effort.threshold(gate, drain, 0.05, "dip")


def test_a_wobble_within_the_current_resolution_is_flat():
    gate = numpy.arange(0.0, 1.8001, 0.005)
    drain = numpy.maximum(current(gate), 9e-15)
    drain[5] = 9e-15 - 0.99 * effort.CURRENT_RESOLUTION
    assert effort.threshold(gate, drain, 0.05, "floor")["v_t"] > 0.5


@pytest.mark.parametrize("gate, drain, message", [
    ([0.0, 0.1, 0.2, 0.3, 0.4], [0, 1, 2, 3], "5 gate samples against 4 currents"),
    ([0.0, 0.1, 0.2, 0.3, 0.4], [0, 1, float("nan"), 3, 4], "NaN or inf"),
    ([0.0, 0.1, 0.1, 0.3, 0.4], [0, 1, 2, 3, 4], "does not rise"),
    ([0.0, 0.1, 0.2, 0.3, 0.4], [0, 0, 0, 0, 0], "no drain current"),
])
def test_a_garbled_sweep_fails(gate, drain, message):
    with pytest.raises(EffortError, match=message):
        effort.threshold(gate, drain, 0.05, "garbled")


# ring

def test_the_ring_period_is_that_of_the_waveform():
    plot = ring_plot()
    assert effort.ring_period(plot["time"], plot["v(ring0)"], VDD, "ring") / PICO == pytest.approx(
        RING_PERIOD / PICO, abs=0.01)


@pytest.mark.parametrize("spread, fails", [(0.0099, False), (0.0101, True)])
def test_a_ring_that_has_not_settled_fails(spread, fails):
    periods = [250e-12] * 4 + [250e-12, 250e-12, 250e-12 * (1 + spread), 250e-12]
    edges = numpy.concatenate([[0.0], numpy.cumsum(periods)]) + 10e-12
    time = numpy.sort(numpy.concatenate([edges - 1e-12, edges + 1e-12]))
    level = numpy.where(numpy.isin(time, edges + 1e-12), VDD, 0.0)
    if fails:
        with pytest.raises(EffortError, match="has not settled"):
            effort.ring_period(time, level, VDD, "uneven ring")
    else:
        assert effort.ring_period(time, level, VDD, "uneven ring") > 0


def test_the_ring_skips_its_start_up_periods_and_needs_every_edge():
    periods = [400e-12, 320e-12] + [250e-12] * effort.RING_PERIODS
    edges = numpy.concatenate([[0.0], numpy.cumsum(periods)]) + 10e-12
    time = numpy.sort(numpy.concatenate([edges - 1e-12, edges + 1e-12]))
    level = numpy.where(numpy.isin(time, edges + 1e-12), VDD, 0.0)
    assert effort.ring_period(time, level, VDD, "starting ring") / PICO == pytest.approx(250, abs=1e-6)
    # without its last edge
    with pytest.raises(EffortError, match="6 rising edges .* fewer than the 7 needed"):
        effort.ring_period(time[:-2], level[:-2], VDD, "short ring")


def test_a_ring_that_stops_fails():
    time = numpy.linspace(0.0, effort.RING_STOP, 400)
    level = numpy.where(time < 0.5e-9, 0.0, VDD)
    with pytest.raises(EffortError, match="1 rising edges .* so the ring does not oscillate"):
        effort.ring_period(time, level, VDD, "stopped ring")


# whole corner

def test_a_synthetic_corner_gives_its_tau_p_inv_slews_and_ring(tmp_path):
    model = model_of(tmp_path)
    assert model["tau"]["value"] / PICO == pytest.approx(TAU / PICO, abs=0.01)
    assert model["p_inv"]["value"] == pytest.approx(P_INV, abs=0.001)
    assert model["d_fo4"]["value"] / PICO == pytest.approx(TAU * (4 + P_INV) / PICO, abs=0.02)
    for edge in ("rise", "fall"):
        for fanout in effort.FANOUTS:
            slew = model["s_fo"][edge][str(fanout)]
            assert slew["value"] / PICO == pytest.approx(synthetic_slew(fanout, edge) / PICO, abs=0.01)
            delay = model["chain"]["delay"][edge][str(fanout)]["value"]
            assert delay / PICO == pytest.approx(synthetic_delays(fanout)[edge] / PICO, abs=0.01)
    assert model["ring"]["stage_delay"]["value"] / PICO == pytest.approx(RING_PERIOD / 10 / PICO, abs=0.01)
    assert model["tau"]["run"] == results(tmp_path)["chain"].digest
    assert set(model["runs"].values()) == {f"subject/{CORNER.name}/{kind}" for kind in ("chain", "ring", "threshold")}


def test_every_device_gets_its_threshold_and_slope_term(tmp_path):
    model = model_of(tmp_path)
    gate = numpy.arange(0.0, VDD + 0.0025, 0.005)
    expected = effort.threshold(gate, current(gate), 0.05, "reference")["v_t"]
    for model_name in DEVICES:
        value = model["v_t"][model_name]["value"]
        assert value * 1000 == pytest.approx(expected * 1000, abs=0.01)
        assert model["slope_term"][model_name]["value"] == pytest.approx(1 - 2 * value / VDD, abs=1e-9)
        assert model["v_t"][model_name]["width_um"] == SIZES[effort.polarity(model_name)][0]


def figures(node):
    if isinstance(node, dict):
        if "value" in node and "run" in node:
            yield node
        for value in node.values():
            yield from figures(value)


def test_every_figure_below_the_model_range_is_marked(tmp_path):
    cold = effort.corner_model(ChainKit(), COLD, results(tmp_path), DEVICES, SIZES)
    warm = model_of(tmp_path)
    assert len(list(figures(cold))) == len(list(figures(warm))) > 40
    assert all(entry.get("extrapolated") is True for entry in figures(cold))
    assert not any("extrapolated" in entry for entry in figures(warm))
    assert "extrapolated" in cold["corner"]


@pytest.mark.parametrize("change, message", [
    ({"missing": ("chain",)}, r"subject/tt_025C_1v80/chain \(chain0000000\): .*cannot read raw file"),
    ({"garbled": ("ring",)}, r"subject/tt_025C_1v80/ring \(ring00000000\): .*"),
    ({"chain": chain_plot(silent=4)}, r"subject/tt_025C_1v80/chain \(chain0000000\), h = 4, input rise.*missing"),
    ({"devices": [device_plot(0, DEVICES[0]), device_plot(1, DEVICES[1], dip=True), device_plot(2, DEVICES[2])]},
     r"subject/tt_025C_1v80/threshold \(threshold000\), sky130_fd_pr__pfet_01v8: drain current is not monotonic"),
])
def test_a_broken_run_fails_with_its_name(tmp_path, change, message):
    with pytest.raises(EffortError, match=message):
        model_of(tmp_path, **change)


def test_the_model_file_is_written_and_recorded(tmp_path):
    target = effort.write_model(tmp_path, CORNER, {"tau": 1})
    assert json.loads(target.read_text()) == {"tau": 1}
    assert "model/tt_025C_1v80.json" in json.loads((tmp_path / "manifest.json").read_text())


# decks

def deck_lines(text):
    return [line for line in text.splitlines() if line and line[0] in "xX"]


def gates_on(lines, node):
    """inv_1 inputs on a node: one per cell instance, m per pair of copied devices."""
    count = 0
    for line in lines:
        fields = line.split()
        if fields[-1] == effort.UNIT_CELL and fields[1] == node:
            count += 1
        elif "sky130_fd_pr__nfet_01v8" in fields and fields[2] == node:
            count += int(re.search(r"\bm=(\d+)", line).group(1))
    return count


@pytest.mark.parametrize("fanout", effort.FANOUTS)
def test_every_chain_stage_drives_h_gates_that_each_drive_h(kit, fanout):
    lines = deck_lines("\n".join(effort.chain_lines(kit, fanout)))
    for stage in range(1, effort.CHAIN_STAGES + 1):
        assert gates_on(lines, effort.stage_node(fanout, stage)) == fanout
        if stage < effort.CHAIN_STAGES and fanout > 1:
            assert gates_on(lines, f"h{fanout}_side{stage}") == (fanout - 1) * fanout


def test_no_multiplier_stands_on_a_cell_instance(kit):
    deck = effort.chain_deck(kit, CORNER, "header.spice", "inv_1.spice")
    for line in deck_lines(deck.text):
        assert not (line.split()[-1] == effort.UNIT_CELL and "m=" in line), line
    assert deck.text.splitlines()[0].startswith("epsilon-sheet ")
    assert deck.name == "sky130_fd_sc_hd__inv_1/tt_025C_1v80/chain"


def test_copies_of_a_cell_with_inner_nodes_are_refused():
    class BufferKit:
        def subcircuit(self, name):
            text = (".subckt fake_buf A VGND VNB VPB VPWR X\nX0 VGND A n1 VNB nfet w=0.65 l=0.15\n"
                    "X1 VPWR A n1 VPB pfet w=1 l=0.15\nX2 VGND n1 X VNB nfet w=0.65 l=0.15\n"
                    "X3 VPWR n1 X VPB pfet w=1 l=0.15\n.ends")
            return text.splitlines()[0].split()[2:], text
    with pytest.raises(EffortError, match=r"reaches inner nodes \['n1'\]"):
        effort.scaled_copies(BufferKit(), "fake_buf", "load", {"A": "a", "X": "x"}, 2)


@pytest.mark.parametrize("count", [0, -1, 1.5])
def test_a_count_that_is_not_a_whole_number_of_copies_is_refused(kit, count):
    with pytest.raises(EffortError, match="copies of"):
        effort.scaled_copies(kit, effort.UNIT_CELL, "load", {"A": "a", "Y": "y"}, count)


def test_the_threshold_deck_biases_each_polarity_from_its_rail():
    deck = effort.threshold_deck(CORNER, "header.spice", DEVICES, SIZES)
    text = deck.text
    assert "vdrain0 drain0 0 0.05" in text and "xdevice0 drain0 gate0 0 0 sky130_fd_pr__nfet_01v8 w=0.65" in text
    assert "vdrain2 drain2 0 1.75" in text and "xdevice2 drain2 gate2 source2 source2" in text
    assert "dc vgate0 0 1.8 0.005" in text and "dc vgate2 1.8 0 -0.005" in text
    assert deck.points == 3 and ".options abstol=1e-15" in text


def test_a_device_that_the_kit_does_not_define_is_named(kit, tmp_path):
    with pytest.raises(EffortError, match="device sky130_fd_pr__nfet_nokit is not defined by the kit's tt models"):
        effort.corner_decks(kit, CORNER, tmp_path, ["sky130_fd_pr__nfet_nokit"], SIZES)


def test_the_device_list_names_the_kit_devices():
    assert effort.read_devices() == DEVICES


def test_a_device_list_of_comments_alone_fails(tmp_path):
    listed = tmp_path / "devices.txt"
    listed.write_text("# sky130_fd_pr__nfet_01v8\n\n")
    with pytest.raises(ConfigError, match="devices.txt names no device"):
        effort.read_devices(listed)


# sizes

def test_the_flight_cells_use_one_size_per_polarity(kit):
    assert effort.device_sizes(kit, flight_cells()) == SIZES


class SizeKit:
    def __init__(self, widths):
        self.widths = widths

    def subcircuit(self, name):
        lines = [f"X{index} VGND A Y VNB sky130_fd_pr__nfet_01v8 w={width}u l=150000u"
                 for index, width in enumerate(self.widths)]
        lines.append("X9 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u")
        text = "\n".join([".subckt sized A VGND VNB VPB VPWR Y", *lines, ".ends"])
        return text.splitlines()[0].split()[2:], text


@pytest.mark.parametrize("widths", [(650000, 650000, 420000), (420000, 650000, 650000)])
def test_the_commonest_size_leads_in_either_order(widths):
    assert effort.device_sizes(SizeKit(widths), ["sized"])["n"] == (0.65, 0.15)


def test_two_sizes_equally_common_fail():
    with pytest.raises(EffortError, match="as often"):
        effort.device_sizes(SizeKit((650000, 420000)), ["sized"])


@pytest.mark.parametrize("text, value", [("650000u", 0.65), ("1e+06u", 1.0), ("0.15", 0.15), ("2meg", 2e6)])
def test_spice_numbers(text, value):
    assert effort.spice_number(text) == pytest.approx(value, rel=1e-12, abs=0)


@pytest.mark.parametrize("text", ["", "u", "0.6.5u", "{w}"])
def test_a_garbled_spice_number_fails(text):
    with pytest.raises(EffortError, match="not a SPICE number"):
        effort.spice_number(text)


def test_a_device_of_neither_polarity_fails():
    with pytest.raises(EffortError, match="neither an nfet nor a pfet"):
        effort.polarity("sky130_fd_pr__res_generic_po")


# multiplier

def test_a_multiplier_on_the_kit_devices_equals_separate_copies(kit, tmp_path):
    header = tmp_path / "tt.spice"
    header.write_text(kit.model_header("tt"))
    _, netlist = kit.subcircuit(effort.UNIT_CELL)
    ports = netlist.splitlines()[0].split()[2:]

    def stage(label, loads):
        driver = " ".join({"A": f"{label}_in", "Y": f"{label}_out"}.get(port, port) for port in ports)
        return [f"v{label} {label}_in 0 pwl(0 0 20p 0 70p 1.8)", f"x{label} {driver} {effort.UNIT_CELL}", *loads]

    def cell_load(label, index, extra=""):
        nodes = " ".join({"A": f"{label}_out", "Y": f"{label}_o{index}"}.get(port, port) for port in ports)
        return f"x{label}_load{index} {nodes} {effort.UNIT_CELL}{extra}"

    separate = stage("separate", [cell_load("separate", index) for index in range(3)])
    copied = stage("copied", effort.scaled_copies(kit, effort.UNIT_CELL, "copied_load",
                                                   {"A": "copied_out", "Y": "copied_o"}, 3))
    dropped = stage("dropped", [cell_load("dropped", 0, " m=3")])
    single = stage("single", [cell_load("single", 0)])

    def delays(name, stages, labels):
        measures = "\n".join(
            f".meas tran {label} trig v({label}_in) val=0.9 rise=1 targ v({label}_out) val=0.9 fall=1"
            for label in labels)
        deck = (f"multiplier on copies of inv_1\n.include {header}\n{netlist}\n.temp 25\n"
                ".options gmin=1e-15 method=gear trtol=0.15 chgtol=1e-16\n"
                "vvpwr VPWR 0 1.8\nvvpb VPB 0 1.8\nvvgnd VGND 0 0\nvvnb VNB 0 0\n"
                + "\n".join(line for block in stages for line in block)
                + f"\n.tran 0.5p 0.6n 0 0.5p\n{measures}\n.end\n")
        return second_simulation.run(deck, tmp_path, name)

    found = delays("copies", [separate, copied, single], ["separate", "copied", "single"])
    assert found["copied"] / PICO == pytest.approx(found["separate"] / PICO, abs=0.02)
    assert found["separate"] > 1.5 * found["single"]
    # In a deck of cell instances alone, m on the cell subcircuit reaches none of its devices and three
    # loads act as one. Next to a device instance with m it took effect, so it cannot be relied on.
    alone = delays("cells", [dropped, single], ["dropped", "single"])
    assert alone["dropped"] / PICO == pytest.approx(alone["single"] / PICO, abs=0.02)
