import pytest

from epsilon_sheet import config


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


def test_cell_lists_hold_full_kit_names():
    names = config.cell_list()
    assert names and all(name.startswith("sky130_fd_sc_hd__") for name in names)
    assert len(names) == len(set(names))
