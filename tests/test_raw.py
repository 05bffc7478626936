import math
import re
from pathlib import Path

import numpy
import pytest

from epsilon_sheet.raw import Plot, RawError, read

CASE = Path(__file__).parent / "cases" / "raw" / "three_plots.raw"

# deck values in three_plots.sp
CAPACITANCE = 100e-15
RAMP_START = 100e-12
RAMP_TIME = 50e-12
SUPPLY = 1.8
RESISTANCES = (1e3, 2e3, 4e3)
STOP_TIMES = (1.5e-9, 3e-9, 6e-9)
POINTS = (89, 163, 313)
NAMES = ["time", "v(in)", "v(a)", "i(vin)"]

PICO = 1e-12
FEMTO = 1e-15


def rc_node(time, tau):
    # RC response to the PWL ramp, in closed form
    slope = SUPPLY / RAMP_TIME
    elapsed = numpy.asarray(time) - RAMP_START
    rising = slope * (elapsed - tau * (1 - numpy.exp(-elapsed / tau)))
    settling = SUPPLY - slope * tau * math.expm1(RAMP_TIME / tau) * numpy.exp(-elapsed / tau)
    return numpy.where(elapsed < 0, 0.0, numpy.where(elapsed < RAMP_TIME, rising, settling))


def plot_starts(content):
    return [match.start() for match in re.finditer(rb"Title: three_plots", content)]


def write_copy(tmp_path, content):
    path = tmp_path / "copy.raw"
    path.write_bytes(content)
    return path


def edit_header(tmp_path, plot, old, new):
    content = CASE.read_bytes()
    start = plot_starts(content)[plot]
    end = content.index(b"Binary:\n", start)
    header = content[start:end]
    assert old in header
    return write_copy(tmp_path, content[:start] + header.replace(old, new, 1) + content[end:])


def test_committed_file_holds_three_plots():
    plots = read(CASE)
    assert len(plots) == 3
    for index, plot in enumerate(plots):
        assert plot.index == index
        assert plot.path == str(CASE)
        assert plot.title == "three_plots rc charge at three resistances"
        assert plot.plotname == "Transient Analysis"
        assert plot.flags == "real"
        assert plot.names == NAMES
        assert plot.data.dtype == numpy.float64
        assert plot.data.shape == (POINTS[index], 4)
        assert plot["time"][0] == 0.0
        assert plot["time"][-1] / PICO == pytest.approx(STOP_TIMES[index] / PICO, rel=1e-9, abs=0)
        assert numpy.all(numpy.diff(plot["time"]) > 0)


def test_rc_node_follows_each_resistance():
    # 3 mV covers the trapezoidal error of 20 ps steps against a 100 ps time constant
    tolerance = 3e-3
    at_400ps = []
    for plot, resistance in zip(read(CASE), RESISTANCES):
        tau = resistance * CAPACITANCE
        time = plot["time"]
        assert numpy.max(numpy.abs(plot["v(a)"] - rc_node(time, tau))) < tolerance
        at_400ps.append(numpy.interp(400e-12, time, plot["v(a)"]))
        # the source delivers C times the swing
        charge = numpy.trapezoid(plot["i(vin)"], time)
        assert charge / FEMTO == pytest.approx(-CAPACITANCE * SUPPLY / FEMTO, rel=5e-3, abs=0)
    # 1.8 - 3.6 (e^0.5 - 1) e^-3 for 1k, and likewise for 2k and 4k
    assert at_400ps == pytest.approx([1.6837, 1.3437, 0.8943], abs=tolerance)


def test_lookup_ignores_case_and_accepts_bare_node_names():
    plot = read(CASE)[1]
    node = plot.data[:, 2]
    for name in ("v(a)", "V(A)", "a", "A", " v(a) "):
        assert numpy.array_equal(plot[name], node)
        assert name in plot
    assert numpy.array_equal(plot["TIME"], plot.data[:, 0])
    assert numpy.array_equal(plot["I(VIN)"], plot.data[:, 3])
    assert numpy.array_equal(plot["In"], plot.data[:, 1])
    assert "v(y)" not in plot
    assert "vin" not in plot
    assert 3 not in plot


def test_unknown_name_names_file_plot_and_variables():
    plot = read(CASE)[1]
    with pytest.raises(RawError) as caught:
        plot["v(y)"]
    message = str(caught.value)
    assert str(CASE) in message
    assert "plot 1" in message
    assert "time, v(in), v(a), i(vin)" in message


def test_repeated_name_is_refused(tmp_path):
    plot = read(edit_header(tmp_path, 0, b"\t2\tv(a)\t", b"\t2\tv(in)\t"))[0]
    assert plot.names == ["time", "v(in)", "v(in)", "i(vin)"]
    assert "a" not in plot
    with pytest.raises(RawError, match="plot 0: variable 'in' appears 2 times"):
        plot["in"]


def test_missing_file(tmp_path):
    path = tmp_path / "absent.raw"
    with pytest.raises(RawError, match=re.escape(f"{path}: plot 0: cannot read raw file")):
        read(path)


def test_empty_file(tmp_path):
    path = write_copy(tmp_path, b"")
    with pytest.raises(RawError, match=re.escape(f"{path}: plot 0: raw file is empty")):
        read(path)


@pytest.mark.parametrize(
    ("plot", "old", "new", "message"),
    [
        (0, b"Title:", b"Tittle:", "rather than a Title: line"),
        (1, b"Flags: real\n", b"Flags: real\nStep: 2\n", "unknown header line 'Step: 2'"),
        (1, b"Flags: real\n", b"Flags real\n", "unknown header line 'Flags real'"),
        (2, b"No. Points: 313", b"No. Points: 31.3", "'31.3' is not a whole number"),
        (2, b"No. Points: 313", b"No. Points: -313", "'-313' is not a whole number"),
        (0, b"No. Variables: 4", b"No. Variables: four", "'four' is not a whole number"),
        (0, b"No. Variables: 4\n", b"", "no No. Variables: line"),
        (0, b"Plotname: Transient Analysis\n", b"", "no Plotname: line"),
        (1, b"Plotname:", b"Plotname: x\nPlotname:", "repeats its Plotname: line"),
        (0, b"No. Variables: 4", b"No. Variables: 5", "4 entries but No. Variables is 5"),
        (0, b"No. Variables: 4", b"No. Variables: 3", "more than the 3 entries"),
        (0, b"No. Variables: 4", b"No. Variables: 0", "No. Variables is 0"),
        (1, b"\t2\tv(a)\tvoltage", b"\t3\tv(a)\tvoltage", "expected index 2"),
        (1, b"\t2\tv(a)\tvoltage", b"\t2\tv(a)", "malformed variable line"),
        (2, b"\t2\tv(a)\tvoltage", b"\t2\tv(a)\tvoltage shade=1", "unknown field 'shade=1'"),
        (2, b"Flags: real", b"Flags: real forward", "unknown Flags: 'real forward'"),
        (2, b"Flags: real", b"Flags: real complex", "exactly one of real and complex"),
        (0, b"Flags: real", b"Flags: real unpadded", "must not set nopadding"),
    ],
)
def test_garbled_header(tmp_path, plot, old, new, message):
    path = edit_header(tmp_path, plot, old, new)
    with pytest.raises(RawError) as caught:
        read(path)
    assert f"{path}: plot {plot}: " in str(caught.value)
    assert message in str(caught.value)


def test_variable_attributes_written_by_ngspice_are_accepted(tmp_path):
    path = edit_header(tmp_path, 0, b"\t0\ttime\ttime", b"\t0\ttime\ttime grid=3")
    assert read(path)[0].names == NAMES


@pytest.mark.parametrize("cut", [1, 8, 32, 5000])
def test_truncated_data(tmp_path, cut):
    path = write_copy(tmp_path, CASE.read_bytes()[:-cut])
    with pytest.raises(RawError, match=re.escape(f"{path}: plot 2: data truncated")):
        read(path)


def test_truncated_first_plot(tmp_path):
    content = CASE.read_bytes()
    path = write_copy(tmp_path, content[: plot_starts(content)[1] - 1])
    with pytest.raises(RawError, match="plot 0: data truncated, header gives 89 points"):
        read(path)


@pytest.mark.parametrize(
    ("tail", "message"),
    [
        (b"\x00" * 7, "ends inside the header"),
        (b"\n", "rather than a Title: line"),
        (b"Title: three_plots\nDate: ", "ends inside the header"),
        (b"\xff\xfe\n", "is not text"),
    ],
)
def test_trailing_bytes(tmp_path, tail, message):
    path = write_copy(tmp_path, CASE.read_bytes() + tail)
    with pytest.raises(RawError, match=re.escape(f"{path}: plot 3: ") + ".*" + re.escape(message)):
        read(path)


def test_trailing_header_without_data(tmp_path):
    content = CASE.read_bytes()
    header = content[: content.index(b"Binary:\n") + 8]
    path = write_copy(tmp_path, content + header + content[-100:])
    with pytest.raises(RawError, match="plot 3: data truncated"):
        read(path)


def test_ascii_raw_file(tmp_path):
    text = (
        "Title: rc\nDate: today\nPlotname: Transient Analysis\nFlags: real\n"
        "No. Variables: 2\nNo. Points: 1\nVariables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\n"
        "Values:\n 0\t0.000000000000000e+00\n\t1.000000000000000e+00\n\n"
    )
    path = write_copy(tmp_path, text.encode())
    with pytest.raises(RawError, match="plot 0: ASCII raw file .*must write binary"):
        read(path)


def test_nan_is_kept(tmp_path):
    content = bytearray(CASE.read_bytes())
    start = plot_starts(bytes(content))[1]
    data = content.index(b"Binary:\n", start) + 8
    offset = data + (10 * 4 + 2) * 8
    content[offset : offset + 8] = numpy.float64(numpy.nan).tobytes()
    plot = read(write_copy(tmp_path, bytes(content)))[1]
    assert plot.data.shape == (163, 4)
    assert math.isnan(plot["v(a)"][10])
    assert numpy.count_nonzero(numpy.isnan(plot.data)) == 1


def test_complex_plot(tmp_path):
    values = numpy.array([[1e3, 0.5 - 0.25j], [1e4, 0.125 + 1j]], dtype=numpy.complex128)
    header = (
        "Title: ac\nDate: today\nCommand: ngspice-45\nPlotname: AC Analysis\nFlags: complex\n"
        "No. Variables: 2\nNo. Points: 2\nVariables:\n"
        "\t0\tfrequency\tfrequency grid=3\n\t1\tv(a)\tvoltage\nBinary:\n"
    )
    path = write_copy(tmp_path, header.encode() + values.astype("<c16").tobytes())
    (plot,) = read(path)
    assert plot.data.dtype == numpy.complex128
    assert numpy.array_equal(plot.data, values)
    assert plot["A"][0] == 0.5 - 0.25j


def test_many_plots_in_one_file(tmp_path):
    path = write_copy(tmp_path, CASE.read_bytes() * 200)
    plots = read(path)
    assert len(plots) == 600
    assert [plot.data.shape[0] for plot in plots[-3:]] == list(POINTS)
    assert plots[599].index == 599
    assert numpy.array_equal(plots[599].data, plots[2].data)


def test_plot_data_must_match_names():
    with pytest.raises(RawError, match="plot 4: data shape"):
        Plot("t", "Transient Analysis", "real", ["time"], numpy.zeros((3, 2)), "made.raw", 4)
