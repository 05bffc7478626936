import json

import pytest

from epsilon_sheet import netlist, paths, sta, vectors

CORNER = "tt_025C_1v80"
LEFT_OUT = "sky130_fd_sc_hd__xnor2_2"


def without_cell(text, cell):
    """The Liberty text with one cell group cut out by its braces."""
    start = text.index(f'cell ("{cell}")')
    depth, index = 0, text.index("{", start)
    while True:
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return text[:start] + text[index + 1:]
        index += 1


def test_a_liberty_without_one_mapped_cell_leaves_its_vectors_to_the_pending_list(built, tmp_path):
    library = tmp_path / f"{CORNER}.lib"
    library.write_text(without_cell(built(f"lib/{CORNER}.lib").read_text(), LEFT_OUT))
    target = built("paths/cmp4.v")
    design = netlist.read_verilog(target.read_text())
    finding = vectors.read_vectors(json.loads(built("paths/cmp4.vectors.json").read_text()))
    assert LEFT_OUT not in paths.library_cells(library)
    found = sta.run_sta(library, target, paths.TOP, paths.SDC, finding.vectors, tmp_path / "sta", [LEFT_OUT])
    untimed = sorted(name for name, path in found.items() if path is None)
    assert untimed, "OpenSTA timed every vector without xnor2_2"
    assert len(untimed) < len(found)
    paths.boxed_vectors(design, finding.vectors, found, [LEFT_OUT])
    with pytest.raises(paths.PathError, match="does not list them"):
        paths.untimed_vectors(found, set(), CORNER)
    assert paths.untimed_vectors(found, set(untimed), CORNER) == untimed
