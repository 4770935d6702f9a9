# ============================================================
# test_measure.py -- known answers of the measurement code
# ============================================================

import numpy as np
import pytest

from dsm.measure import (MeasurementError, bits_to_levels, bitstream, crossing_times, dc_mean_error,
                         mean_error_pct, offset_mv, settle_cycles, triangular_mean, triangular_weights)


# ------------------------------------------------------------ triangular mean

def test_periodic_pattern_gives_its_mean_exactly():
    y = np.tile([1, 1, 1, -1], 64)
    assert triangular_mean(y) == pytest.approx(0.5, abs=1e-12)


def test_swapped_sign_gives_minus_half():
    y = -np.tile([1, 1, 1, -1], 64)
    assert triangular_mean(y) == pytest.approx(-0.5, abs=1e-12)


def test_weights_favour_the_middle():
    middle = np.zeros(256)
    middle[128] = 1
    edge = np.zeros(256)
    edge[0] = 1
    assert triangular_mean(middle) == pytest.approx(128 / triangular_weights(256).sum())
    assert triangular_mean(edge) == pytest.approx(1 / triangular_weights(256).sum())


def test_weights_are_symmetric_and_sum_as_two_boxcars():
    weights = triangular_weights(256)
    assert np.array_equal(weights, weights[::-1])
    assert weights.sum() == 128 * 129


def test_ramp_gives_its_midpoint():
    assert triangular_mean(np.linspace(0, 1, 256)) == pytest.approx(0.5)


def test_garbled_samples_fail():
    with pytest.raises(MeasurementError):
        triangular_mean([1, float("nan"), 1])
    with pytest.raises(MeasurementError):
        triangular_mean([])
    with pytest.raises(MeasurementError):
        triangular_mean(["a", "b"])


# ------------------------------------------------------------ bitstream levels and error

def test_dout_maps_to_plus_minus_one():
    assert list(bits_to_levels([0, 1, 1])) == [-1, 1, 1]
    with pytest.raises(MeasurementError):
        bits_to_levels([0, 0.5, 1])


def test_mean_error_of_a_perfect_loop_is_zero_and_of_raw_dout_fifty():
    bits = np.tile([1, 1, 1, 0], 72)
    assert dc_mean_error(bits, 32, 256, 0.5) == pytest.approx(0, abs=1e-9)
    # dout read as 0/1 against the +-1 ideal reads 0.75, a 50% error
    assert mean_error_pct(triangular_mean(bits[32:288]), 0.5) == pytest.approx(50)


def test_mean_error_of_a_wrong_sign_loop_is_two_hundred():
    bits = np.tile([0, 0, 0, 1], 72)
    assert dc_mean_error(bits, 32, 256, 0.5) == pytest.approx(200)


def test_short_run_fails():
    with pytest.raises(MeasurementError):
        dc_mean_error(np.ones(100, dtype=int), 32, 256, 0.5)


# ------------------------------------------------------------ waveform sampling

def _clock(periods, period=1.0, vdd=1.8, points=40):
    time = np.linspace(0, periods * period, periods * points + 1)
    clock = np.where((time % period) < period / 2, vdd, 0.0)
    return time, clock


def test_rising_edges_are_found_not_falling_ones():
    time = np.array([0, 1, 2, 3, 4, 5.0])
    wave = np.array([0, 1.8, 1.8, 0, 0, 1.8])
    assert crossing_times(time, wave, 0.9, rising=True) == pytest.approx([0.5, 4.5])
    assert crossing_times(time, wave, 0.9, rising=False) == pytest.approx([2.5])


def test_bitstream_reads_dout_before_each_rising_edge():
    time, clock = _clock(8)
    pattern = [1, 0, 1, 1, 0, 0, 1, 0]
    # dout changes a tenth of a period after each rising edge, to the next pattern value
    dout = np.array([1.8 * pattern[min(int(t - 0.1), 7)] if t >= 0.1 else 0.0 for t in time])
    bits = bitstream(time, clock, dout, 1.8, skew=-0.25)
    # the edges at 1 to 8 (the one at 0 is no crossing) read the value set after the edge before
    assert list(bits) == pattern


def test_missing_waveform_fails():
    time, clock = _clock(4)
    with pytest.raises(MeasurementError):
        bitstream(time, clock, clock[:-3], 1.8)
    with pytest.raises(MeasurementError):
        bitstream(time[::-1], clock, clock, 1.8)


# ------------------------------------------------------------ start-up

def _settling(length, start, final=0.9):
    samples = np.full(length, final)
    samples[:start] = final + 0.1
    return samples


def test_settle_cycle_is_the_first_after_the_last_miss():
    common = {"cm_a": _settling(96, 10), "cm_b": _settling(96, 25)}
    states = {"x1": np.zeros(96)}
    assert settle_cycles(common, states, {"x1": 0.44}) == 25
    assert settle_cycles({"cm_b": common["cm_b"], "cm_a": common["cm_a"]}, states, {"x1": 0.44}) == 25


def test_state_out_of_range_delays_settling():
    common = {"cm": _settling(96, 5)}
    x1 = np.zeros(96)
    x1[40] = 0.5
    assert settle_cycles(common, {"x1": x1}, {"x1": 0.44}) == 41
    x1[40] = -0.5
    assert settle_cycles(common, {"x1": x1}, {"x1": 0.44}) == 41


def test_never_settling_or_unhealthy_run_gives_its_length():
    common = {"cm": np.linspace(0, 1, 96)}
    assert settle_cycles(common, {}, {}) == 96
    steady = {"cm": np.full(96, 1.5)}
    assert settle_cycles(steady, {}, {}) == 0
    assert settle_cycles(steady, {}, {}, health=[("output cm near 0.9 V", False)]) == 96


def test_settling_inputs_must_agree():
    with pytest.raises(MeasurementError):
        settle_cycles({"cm_a": np.zeros(96), "cm_b": np.zeros(90)}, {}, {})
    with pytest.raises(MeasurementError):
        settle_cycles({}, {"x1": np.zeros(96)}, {})
    with pytest.raises(MeasurementError):
        settle_cycles({"cm": [0.9, float("nan")] * 48}, {}, {})


# ------------------------------------------------------------ offset

def test_offset_from_drift():
    # x1 falls 48 mV in 16 cycles of 0.3: a +10 mV offset
    assert offset_mv(0.0, -0.048) == pytest.approx(10)
    assert offset_mv(0.0, +0.048) == pytest.approx(-10)
    assert offset_mv(0.1, 0.1) == pytest.approx(0)


def test_offset_trial_outside_range_or_missing_fails():
    with pytest.raises(MeasurementError):
        offset_mv(0.35, 0.3)
    with pytest.raises(MeasurementError):
        offset_mv(-0.31, 0.0)
    with pytest.raises(MeasurementError):
        offset_mv(None, 0.0)
    with pytest.raises(MeasurementError):
        offset_mv(0.0, float("nan"))


# ------------------------------------------------------------ simulation tables

def test_table_reads_columns_and_fails_on_garbage(tmp_path):
    from dsm.wrdata import read_table

    good = tmp_path / "good.txt"
    good.write_text(" time v(a) v(b)\n 0 1 2\n 1e-9 3 4\n 2e-9 5 6\n")
    table = read_table(good, ["time", "v(b)"])
    assert list(table["v(b)"]) == [2, 4, 6]

    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" time v(a)\n 0 1\n 1e-9 x\n 2e-9 3\n")
    with pytest.raises(MeasurementError):
        read_table(garbled)
    short = tmp_path / "short.txt"
    short.write_text(" time v(a)\n 0 1\n 1e-9\n 2e-9 3\n")
    with pytest.raises(MeasurementError):
        read_table(short)
    with pytest.raises(MeasurementError):
        read_table(good, ["v(c)"])
    with pytest.raises(MeasurementError):
        read_table(tmp_path / "absent.txt")
