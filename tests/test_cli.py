import pytest

from epsilon_sheet import config
from epsilon_sheet.cli import joined_temperatures, main, parser, selected_cells, selected_corners, written_views
from epsilon_sheet.config import ConfigError, Corner
from epsilon_sheet.manifest import ROOT

SPECIFICATION_SIM = ["sim", "--cells", "cells/flight.txt", "--corner", "tt", "--temp", "-55,25,125"]
CORNERS = [Corner("tt_025C_1v80", "tt", 1.8, 25.0), Corner("tt_125C_1v80", "tt", 1.8, 125.0),
           Corner("tt_n55C_1v80", "tt", 1.8, -55.0), Corner("ss_100C_1v60", "ss", 1.6, 100.0)]
CONFIGURED = "tt_025C_1v80 (tt, 25 C), tt_125C_1v80 (tt, 125 C), tt_n55C_1v80 (tt, -55 C)"


def parsed(argv):
    return parser().parse_args(joined_temperatures(argv))


def names(corners):
    return [corner.name for corner in corners]


def test_the_specification_sim_line_selects_the_flight_cells_at_three_tt_corners(monkeypatch):
    monkeypatch.chdir(ROOT)
    arguments = parsed(SPECIFICATION_SIM)
    assert arguments.temp == [-55.0, 25.0, 125.0]
    assert names(selected_corners(arguments)) == ["tt_025C_1v80", "tt_125C_1v80", "tt_n55C_1v80"]
    assert selected_cells(arguments) == config.flight_cells()
    assert len(selected_cells(arguments)) == 6


def test_a_process_alone_takes_all_its_corners_and_a_name_only_its_own():
    assert names(config.select_corners(CORNERS, ["tt"], [])) == ["tt_025C_1v80", "tt_125C_1v80", "tt_n55C_1v80"]
    assert names(config.select_corners(CORNERS, ["tt"], [125.0])) == ["tt_125C_1v80"]
    assert names(config.select_corners(CORNERS, ["ss"], [100.0])) == ["ss_100C_1v60"]
    assert names(config.select_corners(CORNERS, ["tt_n55C_1v80"], [])) == ["tt_n55C_1v80"]
    assert names(config.select_corners(CORNERS, [], [100.0, 25.0])) == ["tt_025C_1v80", "ss_100C_1v60"]


@pytest.mark.parametrize("requested, temperatures, message", [
    (["tt"], [-40.0], "no corner of process tt at -40 C"),
    (["tt"], [25.0, -40.0], "no corner of process tt at -40 C"),
    (["ss"], [25.0], "no corner of process ss at 25 C"),
    ([], [-40.0], "no corner at -40 C"),
    (["ff"], [25.0], "corner ff is not in signoff/hd.toml as a name or a process"),
])
def test_a_process_or_temperature_that_no_corner_has_fails_with_the_corners_named(requested, temperatures, message):
    with pytest.raises(ConfigError, match=message) as raised:
        config.select_corners(CORNERS, requested, temperatures)
    assert str(raised.value).endswith(f"{CONFIGURED}, ss_100C_1v60 (ss, 100 C)")


@pytest.mark.parametrize("requested, temperatures", [(["tt_025C_1v80"], [25.0]), (["tt_025C_1v80", "tt"], [])])
def test_corner_names_are_not_mixed_with_processes_or_temperatures(requested, temperatures):
    with pytest.raises(ConfigError, match="cannot be mixed"):
        config.select_corners(CORNERS, requested, temperatures)


@pytest.mark.parametrize("command", ["sim", "fit", "write", "all"])
def test_every_command_with_corners_refuses_minus_forty(command, tmp_path, capsys):
    assert main(["--build", str(tmp_path), command, "--corner", "tt", "--temp", "-40"]) == 1
    error = capsys.readouterr().err
    assert f"no corner of process tt at -40 C is in signoff/hd.toml, and its corners are {CONFIGURED}" in error
    assert not any(tmp_path.iterdir())


@pytest.mark.parametrize("text", ["-55;25", "25,", "warm", ""])
def test_a_garbled_temperature_list_is_refused(text, capsys):
    with pytest.raises(SystemExit):
        parsed(["sim", "--corner", "tt", "--temp", text])
    assert "--temp takes degrees Celsius" in capsys.readouterr().err


def test_cells_take_names_and_list_files_with_comments(tmp_path):
    listed = tmp_path / "few.txt"
    listed.write_text("# two of the support cells\nsky130_fd_sc_hd__inv_1  # the unit\n\nsky130_fd_sc_hd__buf_1\n")
    assert config.named_cells(["sky130_fd_sc_hd__nor2_1", str(listed)]) == [
        "sky130_fd_sc_hd__nor2_1", "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__buf_1"]


def test_a_missing_or_empty_cell_list_fails(tmp_path):
    with pytest.raises(ConfigError, match="cell list cells/none.txt not found"):
        config.named_cells(["cells/none.txt"])
    empty = tmp_path / "empty.txt"
    empty.write_text("# nothing\n\n")
    with pytest.raises(ConfigError, match="names no cell"):
        config.named_cells([str(empty)])


@pytest.mark.parametrize("flags, views", [
    ([], {"liberty": True, "specify": True, "sdf": True}),
    (["--liberty"], {"liberty": True, "specify": False, "sdf": False}),
    (["--specify"], {"liberty": False, "specify": True, "sdf": False}),
    (["--liberty", "--specify", "--sdf", "demo/cmp4.v"], {"liberty": True, "specify": True, "sdf": True}),
])
def test_write_takes_its_views_as_flags(flags, views, monkeypatch):
    monkeypatch.chdir(ROOT)
    assert written_views(parsed(["write"] + flags)) == views


def test_ep_all_writes_every_view(monkeypatch):
    monkeypatch.chdir(ROOT)
    assert written_views(parsed(["all"])) == {"liberty": True, "specify": True, "sdf": True}


def test_the_sdf_of_another_design_is_refused(tmp_path, capsys):
    other = tmp_path / "other.v"
    other.write_text("module other; endmodule\n")
    assert main(["--build", str(tmp_path / "build"), "write", "--sdf", str(other)]) == 1
    assert "writes the SDF of demo/cmp4.v" in capsys.readouterr().err
    assert not (tmp_path / "build").exists()


def test_the_views_no_longer_stand_in_pending():
    keys = [line.split()[0] for line in (ROOT / "signoff" / "pending").read_text().splitlines() if line.strip()]
    assert not {"view:specify", "view:sdf", "hd:spec:sdf_playback"} & set(keys)


def test_the_specification_gate_rc_line_parses_its_counts(monkeypatch):
    monkeypatch.chdir(ROOT)
    arguments = parsed(["gate-rc", "--cell", "sky130_fd_sc_hd__inv_16", "--split", "1,4,16,64", "--branches", "1,2,4"])
    assert (arguments.cell, arguments.split, arguments.branches) == ("sky130_fd_sc_hd__inv_16", [1, 4, 16, 64], [1, 2, 4])
    assert names(selected_corners(arguments)) == ["tt_025C_1v80", "tt_125C_1v80", "tt_n55C_1v80"]


@pytest.mark.parametrize("text", ["1,x,16", "0,4", "1,-2", ""])
def test_a_count_that_is_not_a_whole_number_of_at_least_one_is_refused(text, capsys):
    with pytest.raises(SystemExit):
        parsed(["gate-rc", "--split", text])
    assert "--split" in capsys.readouterr().err


def test_the_gate_rc_bench_runs_only_under_signoff(monkeypatch, tmp_path, capsys):
    monkeypatch.chdir(ROOT)
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert main(["--build", str(tmp_path), "bench", "gate-rc"]) == 1
    assert "is not set" in capsys.readouterr().err
    assert not (tmp_path / "bench").exists()


def test_the_le_bench_needs_its_cell(monkeypatch, tmp_path, capsys):
    monkeypatch.chdir(ROOT)
    assert main(["--build", str(tmp_path), "bench", "le"]) == 1
    assert "needs --cell" in capsys.readouterr().err


def test_the_paths_bench_runs_only_under_signoff(monkeypatch, tmp_path, capsys):
    monkeypatch.chdir(ROOT)
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert main(["--build", str(tmp_path), "bench", "paths"]) == 1
    assert "is not set" in capsys.readouterr().err
    assert not (tmp_path / "bench").exists()


@pytest.mark.parametrize("flags, written", [
    (["--liberty"], {"liberty"}), (["--specify"], {"specify"}), (["--sdf", "demo/cmp4.v"], {"sdf"}),
    ([], {"liberty", "specify", "sdf"})])
def test_each_view_is_written_when_asked_for(kit, monkeypatch, tmp_path, flags, written):
    from epsilon_sheet import cli

    monkeypatch.chdir(ROOT)
    conventions = kit.conventions()
    monkeypatch.setattr(cli.Kit, "conventions", lambda _: conventions)
    called = {"liberty": [], "specify": [], "sdf": []}
    monkeypatch.setattr(cli, "write_library", lambda *arguments: called["liberty"].append(arguments))
    monkeypatch.setattr(cli.verilog, "write_models", lambda *arguments: called["specify"].append(arguments)
                        or tmp_path / "models.v")
    monkeypatch.setattr(cli.manifest, "record", lambda *arguments: None)
    finding = cli.paths.vectors.Finding((), (), (), (), ())
    timed = {"cmp4": {"netlist": tmp_path / "cmp4.v", "finding": finding, "corners": {}}}
    monkeypatch.setattr(cli.paths, "write_views", lambda *arguments: called["sdf"].append(arguments) or timed)
    monkeypatch.setattr(cli.json, "loads", lambda text: {"cell": "unit", "misses": [], "arcs": []})
    monkeypatch.setattr(cli.Kit, "index_grid", lambda kit, cell: ([1e-10], [1e-15]))
    for corner in ("tt_025C_1v80", "tt_125C_1v80", "tt_n55C_1v80"):
        for cell in config.cell_list():
            target = tmp_path / "char" / corner / f"{cell}.json"
            target.parent.mkdir(parents=True, exist_ok=True)
            target.write_text("{}")
    assert main(["--build", str(tmp_path), "write"] + flags) == 0
    assert {view for view, calls in called.items() if calls} == written
    assert len(called["sdf"]) == (1 if "sdf" in written else 0)
