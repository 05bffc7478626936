import itertools

import pytest
from liberty.parser import parse_liberty

from epsilon_sheet import cells, netlist, sta, vectors
from epsilon_sheet.manifest import ROOT
from epsilon_sheet.tables import bilinear

CORNER = "tt_025C_1v80"
XNOR = "sky130_fd_sc_hd__xnor2_2"
# the library's units, which the header must confirm
NANOSECOND, PICOFARAD = 1e-9, 1e-12
PICOSECOND = 1e-12
TOLERANCE_PS = 0.1


def timed_vector(name, port, edge, output, output_edge, held):
    return vectors.Vector(name, port, edge, output, output_edge, held, (), "")


def plain(value):
    return getattr(value, "value", value)


@pytest.fixture(scope="module")
def library_path(built):
    return built(f"lib/{CORNER}.lib")


@pytest.fixture(scope="module")
def library(library_path):
    parsed = parse_liberty(library_path.read_text())
    assert plain(parsed["time_unit"]) == "1ns"
    assert parsed.get_attributes("capacitive_load_unit") == [[1, "pf"]]
    return parsed


@pytest.fixture(scope="module")
def mapped(built):
    path = built("paths/cmp4.v")
    return path, netlist.read_verilog(path.read_text())


@pytest.fixture(scope="module")
def functions(built, mapped):
    _, design = mapped
    names = sorted({instance.cell for instance in design.instances})
    folders = {built(f"char/{CORNER}/{name}.json").parent for name in names}
    assert len(folders) == 1
    return netlist.read_functions(folders.pop(), names)


def choose(design, functions):
    """The first vector, by instance name and held state, that toggles a port wired to an xnor2_2 and reaches an output."""
    for instance in sorted((each for each in design.instances if each.cell == XNOR), key=lambda each: each.name):
        connections = dict(instance.pins)
        toggled = next((connections[pin] for pin in ("A", "B") if connections[pin] in design.inputs), None)
        if toggled is None:
            continue
        others = [bit for bit in design.inputs if bit != toggled]
        for bits in itertools.product((0, 1), repeat=len(others)):
            held = tuple(zip(others, bits))
            before = netlist.evaluate(design, functions, {**dict(held), toggled: 0})
            after = netlist.evaluate(design, functions, {**dict(held), toggled: 1})
            if before[connections["Y"]] == after[connections["Y"]]:
                continue
            for output in design.outputs:
                if before[output] != after[output]:
                    edge = "rise" if after[output] else "fall"
                    name = f"{toggled.replace('[', '').replace(']', '')}_rise_{output}_{''.join(map(str, bits))}"
                    return timed_vector(name, toggled, "rise", output, edge, held), (before, after)
    pytest.fail(f"no vector of the mapped comparator toggles an {XNOR} input from a port")


def timing_group(library, cell, related, output, sense, side):
    """The one timing group of the arc whose sense matches and whose when holds in the side state."""
    pin = library.get_group("cell", cell).get_group("pin", output)
    found = []
    for group in pin.get_groups("timing"):
        if plain(group["related_pin"]) != related or plain(group["timing_sense"]) != sense:
            continue
        if "when" in group and not cells.evaluate(plain(group["when"]), side):
            continue
        found.append(group)
    assert len(found) == 1, f"{cell} {related} to {output} {sense} in {side}: {len(found)} timing groups"
    return found[0]


def lookup(library, group, table, slew_s, load_f):
    """The table at an input slew and load in seconds and farads, in ps, after checking its axes."""
    values = group.get_group(table)
    template = library.get_group("lu_table_template", plain(values.args[0]))
    assert plain(template["variable_1"]) == "input_net_transition"
    assert plain(template["variable_2"]) == "total_output_net_capacitance"
    slews = values.get_array("index_1")[0]
    loads = values.get_array("index_2")[0]
    return bilinear(slews, loads, values.get_array("values"), slew_s / NANOSECOND, load_f / PICOFARAD) \
        * NANOSECOND / PICOSECOND


def stages(path, design, states, library):
    """Each cell of the path with its input and output points, its pins and its side state."""
    instances = {instance.name: instance for instance in design.instances}
    points = path.points
    assert len(points) % 2 == 0
    found = []
    for start, end in zip(points[1:-1:2], points[2:-1:2]):
        name, _, related = start.pin.rpartition("/")
        other, _, output = end.pin.rpartition("/")
        assert name == other, (start.pin, end.pin)
        instance = instances[name]
        connections = dict(instance.pins)
        cell = library.get_group("cell", instance.cell)
        inputs = [plain(pin.args[0]) for pin in cell.get_groups("pin") if plain(pin["direction"]) == "input"]
        side = {}
        for pin in inputs:
            levels = {state[connections[pin]] for state in states}
            if pin == related:
                assert levels == {0, 1}, f"{start.pin} does not toggle"
            else:
                assert len(levels) == 1, f"side input {name}/{pin} toggles"
                side[pin] = levels.pop()
        found.append((instance.cell, related, output, start, end, side))
    return found


@pytest.fixture(scope="module")
def timed(library_path, mapped, functions, tmp_path_factory):
    path_file, design = mapped
    vector, states = choose(design, functions)
    folder = tmp_path_factory.mktemp("sta") / "run"
    paths = sta.run_sta(library_path, path_file, "cmp4", ROOT / "sta" / "cmp4.sdc", [vector], folder)
    assert paths[vector.name] is not None
    return vector, states, paths[vector.name]


def test_xnor_vector_is_the_sum_of_its_table_lookups(library, mapped, timed):
    _, design = mapped
    vector, states, path = timed
    cells_on_path = stages(path, design, states, library)
    assert XNOR in [cell for cell, *_ in cells_on_path], f"{vector.name} does not pass through an {XNOR}"

    total = 0.0
    swapped = []
    driver = path.points[0]
    for cell, related, output, start, end, side in cells_on_path:
        assert start.slew_s / PICOSECOND == pytest.approx(driver.slew_s / PICOSECOND, abs=1e-6), start.pin
        driver = end
        sense = "positive_unate" if start.edge == end.edge else "negative_unate"
        group = timing_group(library, cell, related, output, sense, side)
        delay = lookup(library, group, f"cell_{end.edge}", start.slew_s, end.capacitance_f)
        transition = lookup(library, group, f"{end.edge}_transition", start.slew_s, end.capacitance_f)
        assert (end.time_s - start.time_s) / PICOSECOND == pytest.approx(delay, abs=TOLERANCE_PS), end.pin
        assert end.slew_s / PICOSECOND == pytest.approx(transition, abs=TOLERANCE_PS), end.pin
        total += delay

        other_edge = "fall" if end.edge == "rise" else "rise"
        swapped.append(lookup(library, group, f"cell_{other_edge}", start.slew_s, end.capacitance_f) - delay)
        if cell == XNOR:
            other_sense = "negative_unate" if sense == "positive_unate" else "positive_unate"
            flipped = {pin: 1 - value for pin, value in side.items()}
            other = timing_group(library, cell, related, output, other_sense, flipped)
            swapped.append(lookup(library, other, f"cell_{end.edge}", start.slew_s, end.capacitance_f) - delay)

    assert path.delay_s / PICOSECOND == pytest.approx(total, abs=TOLERANCE_PS)
    # A swapped edge or sense must move the sum by more than the tolerance, or the check above would not see it
    assert min(abs(change) for change in swapped) > TOLERANCE_PS, swapped


def test_ports_carry_the_sdc_slew_and_load(timed):
    vector, _, path = timed
    first, last = path.points[0], path.points[-1]
    assert (first.pin, first.edge) == (vector.input, vector.edge)
    assert (last.pin, last.edge) == (vector.output, vector.output_edge)
    assert first.slew_s / PICOSECOND == pytest.approx(50.0, abs=1e-6)
    assert path.points[-2].capacitance_f / 1e-15 == pytest.approx(5.0, abs=1e-6)
