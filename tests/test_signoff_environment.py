import pytest

from epsilon_sheet.config import ConfigError, Corner
from epsilon_sheet.signoff_environment import SignoffEnvironmentError, bench_corner, environment

SIGNOFF = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice", "SIGNOFF_CORNER": "tt_025C_1v80",
           "SIGNOFF_DIR": "run", "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "25"}


def test_environment_with_a_variable_missing_fails(monkeypatch):
    for name, value in SIGNOFF.items():
        monkeypatch.setenv(name, value)
    assert environment() == SIGNOFF
    monkeypatch.delenv("SIGNOFF_VDD")
    with pytest.raises(SignoffEnvironmentError, match="SIGNOFF_VDD is not set"):
        environment()
    monkeypatch.setenv("SIGNOFF_VDD", "")
    with pytest.raises(SignoffEnvironmentError, match="SIGNOFF_VDD is not set"):
        environment()


@pytest.fixture
def configuration(tmp_path, monkeypatch):
    (tmp_path / "hd.toml").write_text('[[corner]]\nname = "tt_025C_1v80"\nprocess = "tt"\nvdd = 1.8\ntemp = 25.0\n')
    monkeypatch.chdir(tmp_path)
    return "hd.toml"


def test_bench_corner_matching_the_configuration(configuration):
    assert bench_corner(SIGNOFF, configuration) == Corner("tt_025C_1v80", "tt", 1.8, 25.0)


def test_bench_corner_with_another_vdd_or_temperature_fails(configuration):
    with pytest.raises(SignoffEnvironmentError, match="at 1.6 V and 25.0 C, where hd.toml gives 1.8 V"):
        bench_corner(dict(SIGNOFF, SIGNOFF_VDD="1.6"), configuration)
    with pytest.raises(SignoffEnvironmentError, match="at 1.800001 V"):
        bench_corner(dict(SIGNOFF, SIGNOFF_VDD="1.800001"), configuration)
    with pytest.raises(SignoffEnvironmentError, match="and 100.0 C, where"):
        bench_corner(dict(SIGNOFF, SIGNOFF_TEMP="100"), configuration)


def test_bench_corner_garbled_or_unknown_fails(configuration):
    with pytest.raises(SignoffEnvironmentError, match="not a number"):
        bench_corner(dict(SIGNOFF, SIGNOFF_VDD="1v8"), configuration)
    with pytest.raises(ConfigError, match="nokit_025C_1v80 is not in hd.toml"):
        bench_corner(dict(SIGNOFF, SIGNOFF_CORNER="nokit_025C_1v80"), configuration)
