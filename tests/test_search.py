# ============================================================
# test_search.py -- trim search against known offsets
# ============================================================

import pytest

from dsm.measure import MeasurementError
from dsm.search import sar_trim


def linear(untrimmed, lsb=1.0, slope=+1):
    return lambda code: untrimmed + slope * lsb * (code - 15.5)


@pytest.mark.parametrize("untrimmed", [-14.2, -7.0, -0.3, 0.0, 0.4, 3.7, 12.9])
def test_search_lands_within_half_an_lsb(untrimmed):
    # a device offset o is cancelled by the code where o + (c - 15.5) = 0
    code, offset, trials = sar_trim(linear(untrimmed))
    assert abs(offset) <= 0.5 + 1e-9
    assert abs(offset) == pytest.approx(min(abs(linear(untrimmed)(c)) for c in range(32)))
    assert len(trials) <= 7


def test_negative_slope_is_followed():
    code, offset, _ = sar_trim(linear(4.2, slope=-1), slope=-1)
    assert abs(offset) <= 0.5
    assert code == 20


def test_wrong_slope_runs_away_from_zero():
    code, offset, _ = sar_trim(linear(4.2, slope=-1), slope=+1)
    assert code <= 1
    assert abs(offset) > 10


def test_neighbour_check_keeps_the_smaller_magnitude_in_both_orders():
    # offsets at 15 and 16 of unequal size, either way round
    table = {code: (code - 15.8) for code in range(32)}
    code, offset, _ = sar_trim(table.__getitem__)
    assert (code, offset) == (16, pytest.approx(0.2))
    table = {code: (code - 15.2) for code in range(32)}
    code, offset, _ = sar_trim(table.__getitem__)
    assert (code, offset) == (15, pytest.approx(-0.2))


def test_uneven_steps_still_end_near_zero():
    # a DNL of 0.3 LSB at the MSB transition
    offsets = {code: (code - 15.5) + (0.3 if code >= 16 else 0.0) - 0.1 for code in range(32)}
    code, offset, _ = sar_trim(offsets.__getitem__)
    assert abs(offset) == min(abs(value) for value in offsets.values())


def test_out_of_range_limits():
    assert sar_trim(linear(40.0))[0] == 0
    assert sar_trim(linear(-40.0))[0] == 31


def test_failed_trial_stops_the_search():
    def broken(code):
        if code == 8:
            raise MeasurementError("x1 outside +-0.3 V at the window start")
        return code - 15.5

    with pytest.raises(MeasurementError):
        sar_trim(broken)
    with pytest.raises(MeasurementError):
        sar_trim(lambda code: None)
    with pytest.raises(MeasurementError):
        sar_trim(lambda code: float("nan"))
