# ============================================================
# settling.py -- slew rate and time constant of a step
# ============================================================

from dataclasses import dataclass

import numpy as np

from .measure import MeasurementError, _samples, crossing_times, sample_at

MIN_WINDOW_POINTS = 20
MIN_TAIL_POINTS = 8
MIN_STEP = 1e-3
FLOOR = 2e-3
TAIL_TOP = 0.3
SLEW_KNEE = 0.8
TAIL_RESIDUAL = 0.05


@dataclass
class Step:
    step_v: float
    slew_v_per_us: float
    tau_ns: float
    window_ns: float
    start_ns: float
    kick_v: float
    slewing: bool
    final_error_v: float

    def figures(self):
        return {
            "step_v":        self.step_v,
            "slew_v_per_us": self.slew_v_per_us,
            "tau_ns":        self.tau_ns,
            "window_ns":     self.window_ns,
            "start_ns":      self.start_ns,
            "kick_v":        self.kick_v,
            "slewing":       int(self.slewing),
            "final_error_v": self.final_error_v,
        }


# ------------------------------------------------------------ integrating window

def phase_windows(time, phase, vdd):
    """(rise, fall) of every complete high pulse of a phase."""
    rises = crossing_times(time, phase, vdd / 2, rising=True)
    falls = crossing_times(time, phase, vdd / 2, rising=False)
    windows = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            windows.append((float(rise), float(later[0])))
    if not windows:
        raise MeasurementError("the phase has no complete high pulse")
    return windows


def largest_step_window(time, state, windows):
    changes = [abs(float(np.diff(sample_at(time, state, window))[0])) for window in windows]
    return windows[int(np.argmax(changes))]


# ------------------------------------------------------------ exponential tail

def _exponential_fit(time, values, tau):
    """Least-squares final value and amplitude of values = final - a exp(-t/tau)."""
    basis = np.column_stack([np.ones_like(time), -np.exp(-(time - time[0]) / tau)])
    coefficients, *_ = np.linalg.lstsq(basis, values, rcond=None)
    residual = values - basis @ coefficients
    return coefficients, float(np.sqrt(np.mean(residual ** 2)))


def fit_tail(time, values, tau_guess):
    """Time constant, final value and rms residual of an exponential tail,
    with the final value free, so an unsettled tail still fits."""
    span = time[-1] - time[0]
    low, high = np.log(max(tau_guess / 20, span / 1e4)), np.log(max(tau_guess * 20, span))
    golden = (np.sqrt(5) - 1) / 2
    for _ in range(80):
        left = high - golden * (high - low)
        right = low + golden * (high - low)
        if _exponential_fit(time, values, np.exp(left))[1] < _exponential_fit(time, values, np.exp(right))[1]:
            high = right
        else:
            low = left
    tau = float(np.exp((low + high) / 2))
    (final, _), residual = _exponential_fit(time, values, tau)
    return tau, float(final), residual


# ------------------------------------------------------------ step figures

def step_response(time, state, phase, vdd):
    """Figures of the largest step of state within one high pulse of phase."""
    time = _samples(time, "time")
    state = _samples(state, "state")
    phase = _samples(phase, "phase")
    if not (time.size == state.size == phase.size):
        raise MeasurementError(f"time, state and phase have {time.size}, {state.size} and {phase.size} points")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time is not strictly increasing")

    start, end = largest_step_window(time, state, phase_windows(time, phase, vdd))
    inside = (time > start) & (time < end)
    if np.count_nonzero(inside) < MIN_WINDOW_POINTS:
        raise MeasurementError(f"{np.count_nonzero(inside)} points in the integrating window, "
                               f"fewer than {MIN_WINDOW_POINTS}")
    x_start, x_end = sample_at(time, state, [start, end])
    t = np.concatenate([[start], time[inside], [end]])
    x = np.concatenate([[x_start], state[inside], [x_end]])
    step = float(x_end - x_start)
    if abs(step) < MIN_STEP:
        raise MeasurementError(f"the state moves {step * 1e3:.3f} mV in the window, no step")

    # Progress toward the end value, 0 to |step|, and the error left.
    sign = np.sign(step)
    progress = sign * (x - x_start)
    error = abs(step) - progress
    slope = np.gradient(progress, t)

    # first guess from the 10 % and 1 % error crossings
    def first_below(level):
        below = np.flatnonzero(error <= level)
        if below.size == 0:
            raise MeasurementError(f"the error never falls below {level * 1e3:.3f} mV in the window")
        return below[0]

    # The bottom-plate step first kicks the output away from its end value
    # through Ci, so slewing is timed from the largest error, not the phase edge.
    start_index = int(np.argmax(error[: first_below(0.5 * abs(step)) + 1]))
    step_start = t[start_index]
    peak_error = float(error[start_index])
    ten, one = first_below(0.1 * abs(step)), first_below(0.01 * abs(step))
    tau = max((t[one] - t[ten]) / np.log(10), (t[-1] - t[0]) / 1e4)
    peak_slope = float(np.max(slope[start_index:]))

    # Tail from below the slewing knee (or 30 % of the step) to the window end.
    for _ in range(3):
        knee = peak_slope * tau
        top = min(TAIL_TOP * abs(step), 0.5 * knee)
        tail = np.arange(first_below(top), t.size)
        if tail.size < MIN_TAIL_POINTS:
            raise MeasurementError(f"{tail.size} points in the exponential tail, fewer than {MIN_TAIL_POINTS}")
        tau, final, residual = fit_tail(t[tail], progress[tail], tau)
        if residual > TAIL_RESIDUAL * top:
            raise MeasurementError(f"the tail is not exponential: rms residual {residual * 1e3:.3f} mV "
                                   f"over {top * 1e3:.3f} mV")

        # Slewing where the error stays above the knee, away from the first 2 %.
        knee = peak_slope * tau
        slewing = knee < SLEW_KNEE * peak_error
        if slewing:
            region = (error > 1.2 * knee) & (error < 0.9 * peak_error)
            region[:start_index] = False
            if np.count_nonzero(region) >= 3:
                peak_slope = float(np.median(slope[region]))
            else:
                slewing = False

    if not slewing:
        peak_slope = float((final - progress[start_index]) / tau)
    if not np.isfinite(tau) or tau <= 0:
        raise MeasurementError(f"time constant {tau} s from the tail")

    return Step(step_v=step, slew_v_per_us=peak_slope * 1e-6, tau_ns=tau * 1e9,
                window_ns=(end - start) * 1e9, start_ns=float(step_start - start) * 1e9,
                kick_v=peak_error - abs(step),
                slewing=bool(slewing), final_error_v=float(final - abs(step)))
