import pytest
from liberty.parser import parse_liberty

from epsilon_sheet import config, netlist, paths
from epsilon_sheet.manifest import ROOT

CORNERS = [corner.name for corner in config.corners(ROOT / "signoff" / "hd.toml", ROOT) if corner.lib]


@pytest.mark.parametrize("corner", CORNERS)
def test_yosys_maps_the_comparator_with_no_unmapped_cell(built, tmp_path, corner):
    library = built(f"lib/{corner}.lib")
    cells = {group.args[0] for group in parse_liberty(library.read_text()).get_groups("cell")}
    target = paths.map_design(library, tmp_path / "cmp4.v")
    design = netlist.read_verilog(target.read_text())
    used = [instance.cell for instance in design.instances]
    assert used, "the mapped comparator holds no cell"
    assert sorted(set(used) - cells) == []
    assert design.inputs == tuple(f"{port}[{bit}]" for port in "ab" for bit in (3, 2, 1, 0))
    assert design.outputs == ("eq", "gt", "lt")
