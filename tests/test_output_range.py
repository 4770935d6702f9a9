# ============================================================
# test_output_range.py -- half-gain output of an op-amp sweep
# ============================================================

import numpy as np
import pytest

from dsm.measure import MeasurementError, half_gain_output, output_range

POINTS = 33
STEP = 0.05


def branch(edge, sign=1.0, gain0=3000.0):
    # Gain falls as 1/(1 + (v/edge)^4), so exactly half at v = edge.
    vout = sign * STEP * np.arange(POINTS)
    return vout, gain0 / (1 + (vout / edge) ** 4)


def sweep(up_edge, down_edge):
    up_v, up_g = branch(up_edge)
    down_v, down_g = branch(down_edge, sign=-1.0)
    return np.concatenate([up_v, down_v]), np.concatenate([up_g, down_g])


# ------------------------------------------------------------ known answers

def test_half_gain_at_the_known_edge():
    vout, gain = branch(1.3)
    assert half_gain_output(vout, gain) == pytest.approx(1.3, abs=0.005)


def test_negative_branch_gives_a_magnitude():
    vout, gain = branch(0.9, sign=-1.0)
    assert half_gain_output(vout, gain) == pytest.approx(0.9, abs=0.005)


def test_factor_of_two_in_range():
    assert half_gain_output(*branch(1.2)) == pytest.approx(2 * half_gain_output(*branch(0.6)), rel=0.02)


def test_gain_scale_does_not_move_the_range():
    assert half_gain_output(*branch(1.0, gain0=30.0)) == pytest.approx(half_gain_output(*branch(1.0)), abs=1e-9)


@pytest.mark.parametrize("up, down", [(1.3, 0.8), (0.8, 1.3)])
def test_range_is_the_smaller_branch_in_either_order(up, down):
    assert output_range(*sweep(up, down), POINTS) == pytest.approx(0.8, abs=0.005)


# ------------------------------------------------------------ bad sweeps

def test_no_crossing_in_the_sweep_fails():
    with pytest.raises(MeasurementError):
        half_gain_output(*branch(5.0))


def test_jump_to_another_operating_point_fails():
    vout, gain = branch(1.3)
    vout[10] = 0.05
    with pytest.raises(MeasurementError):
        half_gain_output(vout, gain)


def test_swapped_branches_fail():
    vout, gain = sweep(1.3, 0.8)
    swapped = np.concatenate([vout[POINTS:], vout[:POINTS]])
    with pytest.raises(MeasurementError):
        output_range(swapped, gain, POINTS)


@pytest.mark.parametrize("damage", ["nan", "short", "empty"])
def test_garbled_sweep_fails(damage):
    vout, gain = sweep(1.3, 0.8)
    if damage == "nan":
        gain[5] = np.nan
    elif damage == "short":
        vout = vout[:-1]
    else:
        vout, gain = [], []
    with pytest.raises(MeasurementError):
        output_range(vout, gain, POINTS)
