# ============================================================
# test_netlist_caps.py -- MIM capacitance read from netlists
# ============================================================

from pathlib import Path

import pytest

from dsm.measure import MeasurementError
from dsm.netlist_caps import capacitance, loop_capacitances, mim_capacitance, mim_parameters, number


def approx(value):
    return pytest.approx(value, rel=1e-6, abs=0)


CASES = Path(__file__).resolve().parent / "cases"
NOMINAL_UNIT = 2e-15 * (12.9 + 0.15) ** 2


def flat():
    return (CASES / "caps_flat.spice").read_text()


def schematic():
    return (CASES / "caps_schematic.spice").read_text()


# ------------------------------------------------------------ kit parameters

def test_nominal_parameters_are_the_kit_values():
    area, growth = mim_parameters(cap="typical")
    assert area == approx(2e-15)
    assert growth == approx(0.15)


def test_cap_setting_moves_the_parameters():
    nominal = mim_capacitance(12.9, 12.9, *mim_parameters(cap="typical"))
    high = mim_capacitance(12.9, 12.9, *mim_parameters(cap="high"))
    low = mim_capacitance(12.9, 12.9, *mim_parameters(cap="low"))
    assert low < nominal < high
    assert high == approx(2.23e-15 * (12.9 + 0.245) ** 2)


def test_header_names_the_cap_file(tmp_path):
    from dsm.netlist_caps import kit_root
    header = tmp_path / "header.spice"
    header.write_text(f".param corner_factor=1\n.include {kit_root()}/parameters_cap_low.spice\n")
    assert mim_parameters(header=header) == approx(mim_parameters(cap="low"))
    assert mim_parameters(header=header.read_text()) == approx(mim_parameters(cap="low"))


def test_header_without_cap_file_raises(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param corner_factor=1\n")
    with pytest.raises(MeasurementError):
        mim_parameters(header=header)


def test_unknown_cap_setting_raises():
    with pytest.raises(MeasurementError):
        mim_parameters(cap="slow")


# ------------------------------------------------------------ reading netlists

def test_flat_netlist_counts_either_orientation():
    assert capacitance(flat(), "dsm_int1", "tp", "bp") == approx(2 * NOMINAL_UNIT)
    assert capacitance(flat(), "DSM_INT1", "X1P", "vgp") == approx(3 * NOMINAL_UNIT)


def test_dummies_tied_to_vss_are_not_counted():
    with pytest.raises(MeasurementError):
        capacitance(flat(), "dsm_int1", "vss", "tp")


def test_continuation_multiplier_and_comment():
    unit = 2e-15 * (4.9 + 0.15) ** 2
    assert capacitance(schematic(), "dsm_summer", "sump", "bup") == approx(unit)
    assert capacitance(schematic(), "dsm_summer", "sump", "bx1p") == approx(2 * unit)
    assert capacitance(schematic(), "dsm_summer", "sump", "bx2p") == approx(unit)


def test_other_subckt_is_not_mixed_in():
    assert capacitance(schematic(), "dsm_other", "a", "b") == approx(2e-15 * 30.15 ** 2)


def test_missing_subckt_raises():
    with pytest.raises(MeasurementError):
        capacitance(flat(), "dsm_int2", "tp", "bp")


def test_missing_net_raises():
    with pytest.raises(MeasurementError):
        capacitance(flat(), "dsm_int1", "tp", "bq")


def test_loop_capacitances_need_every_cell():
    with pytest.raises(MeasurementError):
        loop_capacitances(flat())


def test_number_suffixes():
    assert number("4.9") == approx(4.9)
    assert number("2f") == approx(2e-15)
    assert number("1meg") == approx(1e6)
    with pytest.raises(MeasurementError):
        number("W*2")
