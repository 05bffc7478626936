import pytest

import model_card
from epsilon_sheet.kit import Kit

CARDS = """* two bins that meet at w = 1 um
.subckt fake_nfet d g s b mult=1
.param l = 1 w = 1
Mfake d g s b fake_model l = {l} w = {w}
.model fake_model.1 nmos
+ level = 54 lmin = 1.5E-7 lmax = 1.8E-7 wmin = 5.5E-7
+ wmax = 1E-6 version = 4.5
+ ngcon = 1 vth0 = 0.56 k1 = 0.54
.model fake_model.2 nmos
+ level = 54 lmin = 1.5E-7 lmax = 1.8E-7 wmin = 1E-6
+ wmax = 3E-6 version = 4.5
+ ngcon = 1 vth0 = 0.61 k1 = 0.54
.ends fake_nfet
"""


@pytest.fixture
def cards(tmp_path):
    path = tmp_path / "models.spice"
    path.write_text(CARDS)
    return [path]


@pytest.mark.parametrize("width, name", [(0.65, "fake_model.1"), (0.999, "fake_model.1"), (1.0, "fake_model.2"),
                                         (2.999, "fake_model.2")])
def test_the_bin_holds_its_lower_bound_and_not_its_upper(cards, width, name):
    assert model_card.bin_in_use(cards, "fake_nfet", width, 0.15).name == name


@pytest.mark.parametrize("width, length", [(3.0, 0.15), (0.65, 0.18), (0.54, 0.15), (0.65, 0.149)])
def test_a_size_past_every_bin_fails(cards, width, length):
    with pytest.raises(model_card.CardError, match="lies in 0 bins"):
        model_card.bin_in_use(cards, "fake_nfet", width, length)


def test_the_bin_gives_its_vth0(cards):
    assert model_card.bin_in_use(cards, "fake_nfet", 1.0, 0.15).vth0 == pytest.approx(0.61, abs=0)


def test_a_device_that_no_file_defines_fails(cards):
    with pytest.raises(model_card.CardError, match="defines sky130_fd_pr__nfet_nokit"):
        model_card.bin_in_use(cards, "sky130_fd_pr__nfet_nokit", 0.65, 0.15)


def test_a_card_without_a_plain_vth0_fails(tmp_path):
    path = tmp_path / "models.spice"
    path.write_text(CARDS.replace("vth0 = 0.61", "vth0 = {0.61+sw_vth}"))
    with pytest.raises(model_card.CardError, match="fake_model.2 .* vth0 = .* is not a number"):
        model_card.bin_in_use([path], "fake_nfet", 1.0, 0.15)


def test_a_card_without_bounds_fails(tmp_path):
    path = tmp_path / "models.spice"
    path.write_text(CARDS.replace("+ wmax = 3E-6 version = 4.5\n", "+ version = 4.5\n"))
    with pytest.raises(model_card.CardError, match="fake_model.2 .* has no wmax"):
        model_card.bin_in_use([path], "fake_nfet", 1.0, 0.15)


def test_the_kit_bins_of_the_cell_sizes():
    files = Kit().header_files("tt")
    assert model_card.bin_in_use(files, "sky130_fd_pr__nfet_01v8", 0.65, 0.15).name == "nshort_model.40"
    assert model_card.bin_in_use(files, "sky130_fd_pr__pfet_01v8_hvt", 1.0, 0.15).name == "phighvt_model.32"
