# ============================================================
# test_characterise.py -- model parameters from block figures
# ============================================================

import pytest

from dsm.characterise import CharacterisationError, deck_text, flat_names, mismatch_header, noise_terms
from dsm.measure import MeasurementError


# ------------------------------------------------------------ noise terms

def test_noise_terms_recover_white_and_flicker():
    white, flicker = 16e-9 ** 2, 4e-12
    low = (white + flicker / 1e3) ** 0.5 * 1e9
    high = (white + flicker / 1e5) ** 0.5 * 1e9
    found_white, found_flicker = noise_terms(low, high)
    assert found_white == pytest.approx(white, rel=1e-9)
    assert found_flicker == pytest.approx(flicker, rel=1e-9)


def test_noise_terms_swapped_densities_give_no_flicker():
    # a density that rises with frequency is not 1/f
    white, flicker = noise_terms(17.0, 64.0)
    assert flicker == 0
    assert white == pytest.approx((64e-9) ** 2)


def test_noise_terms_factor_of_two_in_density():
    _, flicker = noise_terms(64.0, 16.0)
    _, doubled = noise_terms(128.0, 32.0)
    assert doubled == pytest.approx(4 * flicker)


@pytest.mark.parametrize("low, high", [(0.0, 16.0), (64.0, 0.0), (float("nan"), 16.0)])
def test_noise_terms_reject_missing_densities(low, high):
    with pytest.raises(CharacterisationError):
        noise_terms(low, high)


# ------------------------------------------------------------ decks and headers

def test_deck_text_drops_includes_and_renames(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("* bench -- title\n.include ../spice/dsm_top.spice\nv1 a 0 1\nprint v(xdut.xota.cmc)\n.end\n")
    text = deck_text(deck, "/h.spice", "/n.spice", [("xdut.xota.", "xdut.xota_")])
    lines = text.splitlines()
    assert lines[1:3] == [".include /h.spice", ".include /n.spice"]
    assert "dsm_top" not in text
    assert "xdut.xota_cmc" in text
    assert lines[-1] == ".end"


def test_mismatch_header_switches_mismatch_on(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param MC_MM_SWITCH=0\n.option seed=1 \n.temp 27\n")
    text = mismatch_header(header, tmp_path, 4).read_text()
    assert ".param MC_MM_SWITCH=1" in text and "MC_MM_SWITCH=0" not in text
    assert text.count(".option seed=") == 1 and ".option seed=4" in text


def test_mismatch_header_without_switch_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* garbled\n.temp 27\n")
    with pytest.raises(MeasurementError):
        mismatch_header(header, tmp_path, 1)


def test_flat_names_only_for_the_extracted_integrator():
    netlist = (".subckt dsm_int1 a b\nm1 xota_cmc a b b nfet\n.ends\n"
               ".subckt dsm_int2 a b\nxota a b dsm_ota2\n.ends\n")
    assert flat_names(netlist, "dsm_int1", "xint1") == [("xdut.xota.", "xdut.xota_"), ("xint1.xota.", "xint1.xota_")]
    assert flat_names(netlist, "dsm_int2", "xint2") == []
    assert flat_names(netlist, "dsm_quant", "xquant") == []
