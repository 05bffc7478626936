import pytest

from epsilon_sheet import config
from epsilon_sheet.cli import main


def write(folder, name, text):
    path = folder / name
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def test_corners_merge_the_lock_and_the_lib_paths():
    corners = {corner.name: corner for corner in config.corners()}
    assert set(corners) == {"tt_025C_1v80", "tt_125C_1v80", "tt_n55C_1v80"}
    assert corners["tt_025C_1v80"].lib == ("build/lib/tt_025C_1v80.lib",)
    assert corners["tt_n55C_1v80"].temp == -55 and corners["tt_n55C_1v80"].extrapolated
    assert not corners["tt_125C_1v80"].extrapolated


def test_a_missing_include_or_field_fails(tmp_path):
    write(tmp_path, "signoff/a.toml", 'include = "signoff/none.toml"\n')
    with pytest.raises(config.ConfigError, match="none.toml"):
        config.corners("signoff/a.toml", tmp_path)
    write(tmp_path, "signoff/b.toml", '[[corner]]\nname = "tt"\nvdd = 1.8\n')
    with pytest.raises(config.ConfigError, match="process"):
        config.corners("signoff/b.toml", tmp_path)
    write(tmp_path, "signoff/c.toml", '[[corner]\n')
    with pytest.raises(config.ConfigError, match="parse"):
        config.corners("signoff/c.toml", tmp_path)


@pytest.mark.parametrize("name_line", ["", 'name = ""\n'], ids=["missing", "empty"])
def test_a_corner_without_a_name_fails(tmp_path, name_line):
    write(tmp_path, "signoff/a.toml", f'[[corner]]\n{name_line}process = "tt"\nvdd = 1.8\ntemp = 25.0\n')
    with pytest.raises(config.ConfigError, match=r"a \[\[corner\]\] in signoff/a.toml has no name"):
        config.corners("signoff/a.toml", tmp_path)


def test_cell_lists_hold_full_kit_names():
    names = config.cell_list()
    assert names and all(name.startswith("sky130_fd_sc_hd__") for name in names)
    assert len(names) == len(set(names))


def test_an_unknown_corner_fails_by_name(tmp_path, capsys):
    with pytest.raises(config.ConfigError, match="nocorner"):
        config.corner("nocorner")
    assert main(["--build", str(tmp_path), "sim", "--corner", "nocorner"]) == 1
    error = capsys.readouterr().err
    assert "ConfigError" in error and "corner nocorner is not in signoff/hd.toml" in error
    assert not list(tmp_path.rglob("*.raw")) and not (tmp_path / "char").exists()


def test_a_file_included_twice_fails(tmp_path):
    write(tmp_path, "signoff/a.toml", 'include = "signoff/b.toml"\n')
    write(tmp_path, "signoff/b.toml", 'include = "signoff/a.toml"\n')
    with pytest.raises(config.ConfigError, match="signoff/a.toml is included twice"):
        config.corners("signoff/a.toml", tmp_path)
    write(tmp_path, "signoff/self.toml", 'include = "signoff/self.toml"\n')
    with pytest.raises(config.ConfigError, match="signoff/self.toml is included twice"):
        config.corners("signoff/self.toml", tmp_path)


def test_extrapolation_starts_just_past_the_model_range():
    def at(temp):
        return config.Corner("edge", "tt", 1.8, temp).extrapolated

    assert at(-40.01) and at(125.01)
    assert not at(-40.0) and not at(125.0) and not at(25.0)


def test_only_a_corner_outside_the_range_carries_the_extrapolated_note():
    cold = config.Corner("tt_n55C_1v80", "tt", 1.8, -55.0)
    assert cold.as_dict()["extrapolated"] == (
        "-55 C lies outside the device models' -40 to 125 C range, so every figure at tt_n55C_1v80 is extrapolated")
    hot = config.Corner("tt_125C_1v80", "tt", 1.8, 125.0)
    assert "extrapolated" not in hot.as_dict() and hot.extrapolation_note is None


def test_library_cells_come_from_the_locked_specification(tmp_path):
    cells = config.library_cells()
    assert len(cells) == 10 and "sky130_fd_sc_hd__a21oi_4" in cells
    assert set(config.cell_list()) <= set(cells)
    write(tmp_path, "signoff/empty.toml", '[[corner]]\nname = "tt"\n')
    with pytest.raises(config.ConfigError, match="no \\[library\\] cells"):
        config.library_cells("signoff/empty.toml", tmp_path)
