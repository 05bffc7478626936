import json
import shutil

import pytest

from epsilon_sheet import cli, fanout, manifest
from epsilon_sheet.characterize import Cell, char_path, reused
from epsilon_sheet.config import Corner
from epsilon_sheet.runner import Runner

CORNER = Corner("tt_025C_1v80", "tt", 1.8, 25.0)
INV_1 = "sky130_fd_sc_hd__inv_1"
FEMTO = 1e-15
STATED = [f"{INV_1}/{CORNER.name}/{deck}" for deck in ("logic", "rise/round00", "fall/round00")] \
    + [f"{driver.cell}/{CORNER.name}/lumped" for driver in fanout.DRIVERS] \
    + [f"{INV_1}/{CORNER.name}/fanout/A/{setup.label}" for setup in fanout.SETUPS]


def never(decks):
    raise AssertionError(f"a reuse check ran {[deck.name for deck in decks]}")


@pytest.fixture
def stated(tmp_path, kit, monkeypatch):
    """An inv_1 char file whose runs name the digests of its stated decks, and a later round of its own."""
    runner = Runner(tmp_path)
    monkeypatch.setattr(runner, "run", never)
    data = {"cell": INV_1, "truth": [{"inputs": {"A": 0}, "Y": 1}, {"inputs": {"A": 1}, "Y": 0}],
            "capacitance": {"A": {"rise_f": 2.3 * FEMTO, "fall_f": 2.2 * FEMTO}}}
    rendered = Cell(kit, CORNER, INV_1, runner, tmp_path).stated_decks(data)
    data["runs"] = [{"deck": deck.name, "digest": runner.digest(deck), "points": deck.points} for deck in rendered]
    data["runs"].append({"deck": f"{INV_1}/{CORNER.name}/rise/round01", "digest": "f" * 64, "points": 12})
    path = char_path(tmp_path, CORNER, INV_1)
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps(data, indent=1))
    manifest.record(tmp_path, path)
    return runner, path, data


def test_a_char_file_whose_entry_sources_and_digests_match_is_reused_as_it_stands(tmp_path, kit, stated):
    runner, path, data = stated
    found, reason = reused(kit, CORNER, INV_1, runner, tmp_path)
    assert found == data
    assert "12 deck digests match" in reason
    assert [run["deck"] for run in data["runs"]] == [*STATED, f"{INV_1}/{CORNER.name}/rise/round01"]
    assert f"{INV_1}/{CORNER.name}/fanout/A/inv_1-light" in STATED
    assert not list((tmp_path / "cache").glob("*.raw"))


@pytest.mark.parametrize("name", STATED)
def test_a_char_file_with_another_deck_digest_is_rebuilt(tmp_path, kit, stated, name):
    runner, path, data = stated
    for run in data["runs"]:
        if run["deck"] == name:
            run["digest"] = "0" * 64
    path.write_text(json.dumps(data, indent=1))
    manifest.record(tmp_path, path)
    found, reason = reused(kit, CORNER, INV_1, runner, tmp_path)
    assert found is None
    assert f"names the run 000000000000 of the deck {name}" in reason


@pytest.mark.parametrize("driver", fanout.DRIVERS, ids=lambda driver: driver.name)
def test_a_char_file_that_lacks_a_stated_run_is_rebuilt(tmp_path, kit, stated, driver):
    runner, path, data = stated
    name = f"{driver.cell}/{CORNER.name}/lumped"
    data["runs"] = [run for run in data["runs"] if run["deck"] != name]
    path.write_text(json.dumps(data, indent=1))
    manifest.record(tmp_path, path)
    found, reason = reused(kit, CORNER, INV_1, runner, tmp_path)
    assert found is None
    assert f"names no run of the deck {name}" in reason


def test_a_grid_that_renders_another_first_round_is_rebuilt(tmp_path, kit, stated, monkeypatch):
    runner, _, _ = stated
    slews, loads = kit.index_grid(INV_1)
    monkeypatch.setattr(kit, "index_grid", lambda cell: (slews, loads[:-1]))
    found, reason = reused(kit, CORNER, INV_1, runner, tmp_path)
    assert found is None
    assert f"of the deck {INV_1}/{CORNER.name}/rise/round00, which now renders as" in reason


def test_a_char_file_of_other_sources_is_rebuilt(tmp_path, kit, stated):
    runner, _, _ = stated
    entries = json.loads((tmp_path / manifest.NAME).read_text())
    entries[f"char/{CORNER.name}/{INV_1}.json"]["sources"] = "0" * 64
    (tmp_path / manifest.NAME).write_text(json.dumps(entries))
    found, reason = reused(kit, CORNER, INV_1, runner, tmp_path)
    assert found is None
    assert "built from other sources" in reason


def test_a_char_file_changed_after_its_manifest_entry_is_rebuilt(tmp_path, kit, stated):
    runner, path, data = stated
    path.write_text(json.dumps(data, indent=2))
    found, reason = reused(kit, CORNER, INV_1, runner, tmp_path)
    assert found is None
    assert "has changed since the build wrote it" in reason


def test_a_char_file_without_a_manifest_entry_is_rebuilt(tmp_path, kit, stated):
    runner, _, _ = stated
    entries = json.loads((tmp_path / manifest.NAME).read_text())
    del entries[f"char/{CORNER.name}/{INV_1}.json"]
    (tmp_path / manifest.NAME).write_text(json.dumps(entries))
    found, reason = reused(kit, CORNER, INV_1, runner, tmp_path)
    assert found is None
    assert "was not written by the build" in reason


def test_a_garbled_char_file_is_rebuilt(tmp_path, kit, stated):
    runner, path, _ = stated
    path.write_text(json.dumps({"cell": INV_1, "runs": []}))
    manifest.record(tmp_path, path)
    found, reason = reused(kit, CORNER, INV_1, runner, tmp_path)
    assert found is None
    assert str(path) in reason


def test_a_missing_char_file_is_built(tmp_path, kit):
    found, reason = reused(kit, CORNER, INV_1, Runner(tmp_path), tmp_path)
    assert found is None
    assert "does not exist" in reason


@pytest.mark.parametrize("reusable", [True, False])
def test_ep_sim_characterises_only_a_cell_whose_char_file_is_not_reused(kit, tmp_path, monkeypatch, capsys, reusable):
    kit.header()
    shutil.copytree(kit.header_cache, tmp_path / "kit")
    built = []
    monkeypatch.setattr(cli, "reused", lambda kit, corner, name, runner, build: (
        ({"runs": [], "misses": []}, "all match") if reusable else (None, "its deck digest differs")))

    def characterize(kit, corner, name, runner, build):
        built.append(name)
        return {"runs": [], "misses": []}, []

    monkeypatch.setattr(cli, "characterize", characterize)
    assert cli.main(["--build", str(tmp_path), "sim", "--cells", INV_1, "--corner", CORNER.name]) == 0
    assert built == ([] if reusable else [INV_1])
    assert ("reused, all match" in capsys.readouterr().out) == reusable
