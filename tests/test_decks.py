import tomllib

from epsilon_sheet import decks
from epsilon_sheet.cells import State
from epsilon_sheet.config import Corner
from epsilon_sheet.manifest import ROOT

CORNER = Corner("tt_025C_1v80", "tt", 1.8, 25.0)
CONVENTIONS = {"slew_lower_threshold_pct_fall": 20.0, "slew_upper_threshold_pct_fall": 80.0,
               "slew_derate_from_library": 1.0}
PORTS = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]


def rendered():
    state = State("A", (), "negative_unate")
    point = decks.Point(state, "fall", 50e-12, 2e-15)
    logic = decks.logic_deck("inv", CORNER, "header.spice", "inv.spice", PORTS, ["A"])
    transition = decks.transition_deck("inv", CORNER, "rise", "header.spice", "inv.spice", PORTS, ["A"], "Y",
                                       [point], CONVENTIONS, 10e-15, "round00")
    return {"logic": logic.text, "transition": transition.text}


def test_every_deck_runs_at_the_leakage_gmin():
    for name, text in rendered().items():
        assert f".options {decks.OPTIONS}\n" in text, name
    assert decks.OPTIONS == "gmin=1e-15"


def test_transients_run_under_the_tight_step_control():
    assert f".options {decks.STEP_CONTROL}\n" in rendered()["transition"]
    assert "trtol=0.15" in decks.STEP_CONTROL and "chgtol=1e-16" in decks.STEP_CONTROL


def test_signoff_simulates_at_the_same_options():
    configuration = tomllib.loads((ROOT / "signoff" / "hd.toml").read_text())
    assert configuration["spice"]["options"] == decks.OPTIONS


def test_decks_start_with_their_title_line():
    for name, text in rendered().items():
        assert text.splitlines()[0].startswith("epsilon-sheet "), name


def test_input_edge_for_both_senses():
    positive = State("A", (), "positive_unate")
    negative = State("A", (), "negative_unate")
    assert [decks.input_edge(positive, edge) for edge in ("rise", "fall")] == ["rise", "fall"]
    assert [decks.input_edge(negative, edge) for edge in ("rise", "fall")] == ["fall", "rise"]
