import itertools
import json

import pytest
from liberty.parser import parse_liberty

from epsilon_sheet import cells, config

CORNERS = [corner for corner in config.corners() if corner.lib]
CELLS = config.cell_list()


def characterised(built, corner, name):
    return json.loads(built(f"char/{corner.name}/{name}.json").read_text())


@pytest.mark.parametrize("corner", CORNERS, ids=lambda corner: corner.name)
@pytest.mark.parametrize("name", CELLS)
def test_truth_table_and_function_are_the_kit_verilog(built, kit, corner, name):
    data = characterised(built, corner, name)
    inputs, output = data["inputs"], data["outputs"][0]
    expected = kit.functional_outputs(name, inputs, output)
    measured = {tuple(row["inputs"][pin] for pin in inputs): row[output] for row in data["truth"]}
    assert measured == expected
    library = parse_liberty(built(f"lib/{corner.name}.lib").read_text())
    pin = library.get_group("cell", name).get_group("pin", output)
    for bits in itertools.product((0, 1), repeat=len(inputs)):
        assert cells.evaluate(pin["function"].value, dict(zip(inputs, bits))) == expected[bits], bits


def test_every_corner_comes_from_its_own_runs(built):
    decks = {}
    for corner in CORNERS:
        runs = [run for name in CELLS for run in characterised(built, corner, name)["runs"]]
        assert runs and all(f"/{corner.name}/" in run["deck"] for run in runs)
        decks[corner.name] = {run["digest"] for run in runs}
    for first, second in itertools.combinations(decks, 2):
        assert not decks[first] & decks[second], (first, second)


@pytest.mark.parametrize("corner", CORNERS, ids=lambda corner: corner.name)
def test_only_a_corner_outside_the_model_range_is_marked_extrapolated(built, corner):
    text = built(f"lib/{corner.name}.lib").read_text()
    library = parse_liberty(text)
    assert library["nom_temperature"] == pytest.approx(corner.temp, abs=0)
    head = text.split("library (", 1)[0]
    marked = "is extrapolated" in head and "outside the device models' -40 to 125 C range" in head
    assert marked == corner.extrapolated
    for name in CELLS:
        assert ("extrapolated" in characterised(built, corner, name)["corner"]) == corner.extrapolated
