import ast

import pytest

from epsilon_sheet.manifest import ROOT

BESIDE_THE_CHARACTERISATION = ("effort", "gateload", "coefficients", "bench", "kitfiles", "decks", "gate_rc",
                               "signoff_environment")


def imported(module):
    tree = ast.parse((ROOT / "epsilon_sheet" / f"{module}.py").read_text())
    names = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.ImportFrom) and node.level == 1 and node.module:
            names.add(node.module)
        elif isinstance(node, ast.ImportFrom) and node.level == 1:
            names.update(alias.name for alias in node.names)
        elif isinstance(node, ast.Import):
            names.update(alias.name for alias in node.names)
    return names


@pytest.mark.parametrize("module", BESIDE_THE_CHARACTERISATION)
def test_the_fit_and_the_benches_do_not_import_the_characterisation(module):
    assert "characterize" not in imported(module)


def test_the_import_reader_sees_a_relative_import():
    assert "characterize" in imported("cli")


def test_the_ladder_and_the_le_bench_stand_side_by_side():
    assert "bench" not in imported("gate_rc")
    assert "gate_rc" not in imported("bench")
    assert not {"bench", "gate_rc"} & imported("signoff_environment")
