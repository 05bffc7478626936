import json
import os
import subprocess

import pytest
from liberty.parser import parse_liberty

from epsilon_sheet import config
from epsilon_sheet.manifest import ROOT

CORNERS = [corner.name for corner in config.corners(ROOT / "signoff" / "hd.toml", ROOT) if corner.lib]


@pytest.mark.parametrize("corner", CORNERS)
def test_yosys_maps_the_comparator_with_no_unmapped_cell(built, tmp_path, corner):
    library = built(f"lib/{corner}.lib")
    cells = {group.args[0] for group in parse_liberty(library.read_text()).get_groups("cell")}
    netlist = tmp_path / "cmp4.json"
    environment = dict(os.environ, LIBERTY=str(library), DESIGN=str(ROOT / "demo" / "cmp4.v"), TOP="cmp4",
                       NETLIST=str(netlist))
    result = subprocess.run(["yosys", "-q", "-c", str(ROOT / "synth" / "map.tcl")], cwd=tmp_path,
                            env=environment, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    module = json.loads(netlist.read_text())["modules"]["cmp4"]
    used = [cell["type"] for cell in module["cells"].values()]
    assert used, "the mapped comparator holds no cell"
    assert sorted(set(used) - cells) == []
    assert sorted(module["ports"]) == ["a", "b", "eq", "gt", "lt"]
