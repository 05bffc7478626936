import math
from collections import Counter

import pytest
from liberty.parser import parse_liberty

from epsilon_sheet import verilog

CORNERS = ("tt_025C_1v80", "tt_125C_1v80", "tt_n55C_1v80")
# the library's units, which the header must confirm
NANOSECOND, PICOFARAD = 1e-9, 1e-12
PICOSECOND, FEMTOSECOND, FEMTOFARAD = 1e-12, 1e-15, 1e-15
LIBERTY_DIGITS = 7
COMMENT_DIGITS = 6
PATH_ROUNDING_FS = 0.5


def plain(value):
    return getattr(value, "value", value)


def half_step(value, digits):
    """Half the last place of a value written with this many significant digits."""
    if value == 0:
        return 0.0
    return 0.5 * 10 ** (math.floor(math.log10(abs(value))) - digits + 1)


@pytest.fixture(scope="module", params=CORNERS)
def corner(request):
    return request.param


@pytest.fixture(scope="module")
def paths(built, corner):
    return verilog.read_paths(built(f"verilog/{corner}.v").read_text())


@pytest.fixture(scope="module")
def library(built, corner):
    parsed = parse_liberty(built(f"lib/{corner}.lib").read_text())
    assert plain(parsed["time_unit"]) == "1ns"
    assert parsed.get_attributes("capacitive_load_unit") == [[1, "pf"]]
    return parsed


def timing_groups(library):
    """Every timing group of the library by cell, output pin, related pin and when."""
    found = []
    for cell in library.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            for group in pin.get_groups("timing"):
                when = plain(group["when"]) if "when" in group else None
                found.append(((plain(cell.args[0]), plain(pin.args[0]), plain(group["related_pin"]), when), group))
    return found


def axis_index(axis, value, scale, unit, where):
    """The one index of a Liberty axis that is the comment's value, given both roundings."""
    wanted = value / unit
    matches = []
    for index, entry in enumerate(axis):
        written = entry * scale / unit
        if abs(written - wanted) <= half_step(wanted, COMMENT_DIGITS) + half_step(written, LIBERTY_DIGITS):
            matches.append(index)
    assert len(matches) == 1, f"{where}: {len(matches)} axis entries match {wanted:.6g} among {list(axis)}"
    return matches[0]


def entry_fs(library, group, table, path, where):
    values = group.get_group(table)
    template = library.get_group("lu_table_template", plain(values.args[0]))
    assert plain(template["variable_1"]) == "input_net_transition", where
    assert plain(template["variable_2"]) == "total_output_net_capacitance", where
    row = axis_index(values.get_array("index_1")[0], path.slew_s, NANOSECOND, PICOSECOND, f"{where} {table} slew")
    column = axis_index(values.get_array("index_2")[0], path.load_f, PICOFARAD, FEMTOFARAD, f"{where} {table} load")
    return values.get_array("values")[row][column] * NANOSECOND / FEMTOSECOND


def label(path):
    return f"{path.cell} {path.related_pin}->{path.pin}" + (f" when {path.when}" if path.when else "")


def test_every_path_is_its_liberty_entry(library, paths):
    groups = {}
    for key, group in timing_groups(library):
        groups.setdefault(key, []).append(group)
    for path in paths:
        where = label(path)
        cells = library.get_groups("cell", path.cell)
        assert len(cells) == 1, f"{where}: {len(cells)} cells of that name in the library"
        pins = [pin for pin in cells[0].get_groups("pin", path.pin) if plain(pin["direction"]) == "output"]
        assert len(pins) == 1, f"{where}: {len(pins)} output pins {path.pin}"
        found = groups.get((path.cell, path.pin, path.related_pin, path.when), [])
        assert len(found) == 1, f"{where}: {len(found)} timing groups"
        for table, delay_s in (("cell_rise", path.rise_s), ("cell_fall", path.fall_s)):
            written_fs = entry_fs(library, found[0], table, path, where)
            tolerance_fs = PATH_ROUNDING_FS + half_step(written_fs, LIBERTY_DIGITS)
            assert delay_s / FEMTOSECOND == pytest.approx(written_fs, abs=tolerance_fs), f"{where} {table}"


def test_every_timing_group_has_one_path(library, paths):
    keys = [key for key, _ in timing_groups(library)]
    counts = Counter((path.cell, path.pin, path.related_pin, path.when) for path in paths)
    assert [key for key in keys if counts[key] != 1] == []
    assert sum(counts.values()) == len(paths) == len(keys)
