# ============================================================
# test_settling.py -- slew and time constant of synthetic steps
# ============================================================

import numpy as np
import pytest

from dsm.measure import MeasurementError
from dsm.settling import step_response
from dsm.wrdata import read_table

VDD = 1.8
RISE = 100e-9
WIDTH = 240e-9
DELAY = 3e-9
STEP = 0.45


def phase(time):
    return np.where((time >= RISE) & (time < RISE + WIDTH), VDD, 0.0)


def ramp_then_exponential(time, slew, tau, step=STEP, kick=0.0):
    """Error that slews at slew V/s down to slew x tau, then decays with tau."""
    elapsed = np.clip(time - RISE - DELAY, 0, None)
    start_error = step + kick
    knee = min(slew * tau, start_error)
    slew_end = (start_error - knee) / slew
    error = np.where(elapsed < slew_end, start_error - slew * elapsed,
                     knee * np.exp(-(elapsed - slew_end) / tau))
    state = step - error
    state[time < RISE + DELAY] = 0.0
    return state


def grid(points=4000):
    return np.linspace(0, RISE + WIDTH + 60e-9, points)


# ------------------------------------------------------------ known answers

def test_ramp_and_exponential_give_their_slew_and_tau():
    time = grid()
    result = step_response(time, ramp_then_exponential(time, 10e6, 15e-9), phase(time), VDD)
    assert result.slewing
    assert result.slew_v_per_us == pytest.approx(10, rel=0.03)
    assert result.tau_ns == pytest.approx(15, rel=0.03)
    assert result.step_v == pytest.approx(STEP, rel=1e-3)
    assert result.window_ns == pytest.approx(WIDTH * 1e9, abs=0.5)


@pytest.mark.parametrize("slew, tau", [(20e6, 15e-9), (5e6, 15e-9), (10e6, 30e-9), (10e6, 7.5e-9)])
def test_a_factor_of_two_is_seen(slew, tau):
    time = grid()
    result = step_response(time, ramp_then_exponential(time, slew, tau), phase(time), VDD)
    assert result.slew_v_per_us == pytest.approx(slew * 1e-6, rel=0.05)
    assert result.tau_ns == pytest.approx(tau * 1e9, rel=0.05)


def test_kick_against_the_step_is_timed_from_the_largest_error():
    time = grid()
    state = ramp_then_exponential(time, 10e6, 15e-9, kick=0.2)
    result = step_response(time, state, phase(time), VDD)
    assert result.kick_v == pytest.approx(0.2, abs=0.01)
    assert result.start_ns == pytest.approx(DELAY * 1e9, abs=0.5)
    assert result.slew_v_per_us == pytest.approx(10, rel=0.05)
    assert result.tau_ns == pytest.approx(15, rel=0.05)


def test_pure_exponential_has_no_slewing():
    time = grid()
    result = step_response(time, ramp_then_exponential(time, 1e12, 12e-9), phase(time), VDD)
    assert not result.slewing
    assert result.tau_ns == pytest.approx(12, rel=0.03)
    assert result.slew_v_per_us * 1e6 * result.tau_ns * 1e-9 == pytest.approx(STEP, rel=0.05)


def test_falling_step_reads_the_same_magnitudes():
    time = grid()
    result = step_response(time, -ramp_then_exponential(time, 10e6, 15e-9), phase(time), VDD)
    assert result.step_v == pytest.approx(-STEP, rel=1e-3)
    assert result.slew_v_per_us == pytest.approx(10, rel=0.03)
    assert result.tau_ns == pytest.approx(15, rel=0.03)


def test_unsettled_tail_still_fits():
    time = grid()
    result = step_response(time, ramp_then_exponential(time, 10e6, 60e-9), phase(time), VDD)
    assert result.tau_ns == pytest.approx(60, rel=0.05)
    assert result.final_error_v > 1e-3


def test_largest_step_of_several_phases_is_taken():
    time = np.linspace(0, 2 * RISE + 2 * WIDTH + 200e-9, 8000)
    early = np.where((time > 20e-9) & (time < 20e-9 + WIDTH), VDD, 0.0)
    state = ramp_then_exponential(time, 10e6, 15e-9)
    result = step_response(time, state, np.maximum(early, phase(time)), VDD)
    assert result.step_v == pytest.approx(STEP, rel=1e-3)


# ------------------------------------------------------------ bad waveforms

def test_missing_table_raises(tmp_path):
    with pytest.raises(MeasurementError):
        read_table(tmp_path / "int1_step.txt", ["time", "v(x1p)"])


def test_garbled_table_raises(tmp_path):
    path = tmp_path / "int1_step.txt"
    path.write_text("time v(x1p) v(x1n) v(p2)\n0 0.9 0.9\n1e-9 0.9 x 0\n2e-9 0.9 0.9 0\n")
    with pytest.raises(MeasurementError):
        read_table(path, ["time", "v(x1p)"])


@pytest.mark.parametrize("corrupt", ["nan", "short", "reversed", "length"])
def test_garbled_arrays_raise(corrupt):
    time = grid()
    state = ramp_then_exponential(time, 10e6, 15e-9)
    clock = phase(time)
    if corrupt == "nan":
        state[2000] = np.nan
    elif corrupt == "short":
        time, state, clock = time[:1000], state[:1000], clock[:1000]
    elif corrupt == "reversed":
        time = time[::-1]
    elif corrupt == "length":
        state = state[:-5]
    with pytest.raises(MeasurementError):
        step_response(time, state, clock, VDD)


def test_no_phase_pulse_raises():
    time = grid()
    with pytest.raises(MeasurementError):
        step_response(time, ramp_then_exponential(time, 10e6, 15e-9), np.zeros_like(time), VDD)


def test_too_few_points_in_the_window_raise():
    time = grid(30)
    with pytest.raises(MeasurementError):
        step_response(time, ramp_then_exponential(time, 10e6, 15e-9), phase(time), VDD)


def test_flat_state_raises():
    time = grid()
    with pytest.raises(MeasurementError):
        step_response(time, np.zeros_like(time), phase(time), VDD)


def test_ringing_tail_raises():
    time = grid()
    elapsed = np.clip(time - RISE - DELAY, 0, None)
    state = STEP * (1 - np.exp(-elapsed / 40e-9) * np.cos(2 * np.pi * elapsed / 40e-9))
    with pytest.raises(MeasurementError):
        step_response(time, state, phase(time), VDD)
