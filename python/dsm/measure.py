# ============================================================
# measure.py -- bitstream, settling and offset measurements
# ============================================================

import numpy as np

CLOCK_PERIOD = 488.28125e-9


class MeasurementError(Exception):
    """A simulation output that cannot give the figure asked for."""


def _samples(values, name):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{name}: not numbers ({error})") from None
    if array.ndim != 1 or array.size == 0:
        raise MeasurementError(f"{name}: expected a non-empty sequence, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name}: holds nan or inf")
    return array


# ------------------------------------------------------------ bitstream mean

def triangular_weights(count):
    # Boxcars of count/2 and count/2 + 1 convolved, so a pattern whose period
    # divides count/2 gets exactly its plain mean.
    if count < 2:
        raise MeasurementError(f"triangular mean needs at least 2 samples, got {count}")
    index = np.arange(count)
    return np.minimum(index + 1, count - index).astype(float)


def triangular_mean(values):
    samples = _samples(values, "triangular mean")
    weights = triangular_weights(samples.size)
    return float(np.dot(weights, samples) / weights.sum())


def bits_to_levels(bits):
    """dout of 0 and 1 as y of -1 and +1."""
    samples = _samples(bits, "bitstream")
    if not np.all((samples == 0) | (samples == 1)):
        raise MeasurementError("bitstream: values other than 0 and 1")
    return 2 * samples - 1


def mean_error_pct(mean, ideal):
    if ideal == 0:
        raise MeasurementError("mean error against an ideal of 0 has no percentage")
    return 100 * abs(mean - ideal) / abs(ideal)


# ------------------------------------------------------------ waveform sampling

def crossing_times(time, values, level, rising=True):
    """Times where values cross level, by linear interpolation."""
    time = _samples(time, "time")
    values = _samples(values, "waveform")
    if time.size != values.size:
        raise MeasurementError(f"time has {time.size} points and the waveform {values.size}")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time is not monotonic")
    above = values > level
    edges = np.flatnonzero(above[1:] & ~above[:-1]) if rising else np.flatnonzero(~above[1:] & above[:-1])
    v0, v1 = values[edges], values[edges + 1]
    t0, t1 = time[edges], time[edges + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def sample_at(time, values, instants):
    time = _samples(time, "time")
    values = _samples(values, "waveform")
    instants = np.asarray(instants, dtype=float)
    if time.size != values.size:
        raise MeasurementError(f"time has {time.size} points and the waveform {values.size}")
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise MeasurementError("a sampling instant lies outside the simulated time")
    return np.interp(instants, time, values)


def bitstream(time, clock, dout, vdd, skew=0.0):
    """dout as 0/1 at each rising clock edge (plus skew seconds)."""
    edges = crossing_times(time, clock, vdd / 2, rising=True) + skew
    edges = edges[(edges >= time[0]) & (edges <= time[-1])]
    levels = sample_at(time, dout, edges)
    if np.any((levels > 0.2 * vdd) & (levels < 0.8 * vdd)):
        raise MeasurementError("dout is between logic levels at a clock edge")
    return (levels > vdd / 2).astype(int)


def dout_bits(time, clock, dout, vdd):
    """dout as 0/1 at each rising clock edge. dout is read a quarter period
    before the edge, which is the value that the edge replaces, away from the
    retiming transition."""
    return bitstream(time, clock, dout, vdd, skew=-CLOCK_PERIOD / 4)


def dc_mean_error(bits, settle, count, ideal):
    """Mean error in % of the triangular mean of y over count cycles after settle."""
    bits = np.asarray(bits)
    if bits.size < settle + count:
        raise MeasurementError(f"the run gave {bits.size} cycles, fewer than {settle} + {count}")
    window = bits_to_levels(bits[settle:settle + count])
    return mean_error_pct(triangular_mean(window), ideal)


# ------------------------------------------------------------ start-up

def settle_cycles(common_modes, states, ranges, window=0.010, final_count=16, health=None):
    """First cycle from which every common mode stays within window of its own
    final value (mean of the last final_count cycles) and every state within
    its range. common_modes and states map names to per-cycle samples.
    health, if given, is a list of (name, ok) checks of the final state; a run
    that fails one, or never settles, returns its length."""
    length = None
    inside = None
    for name, values in {**common_modes, **states}.items():
        samples = _samples(values, name)
        if length is None:
            length = samples.size
        elif samples.size != length:
            raise MeasurementError(f"{name} has {samples.size} cycles, others {length}")
        if name in common_modes:
            if length < final_count + 1:
                raise MeasurementError(f"{name}: {length} cycles leave nothing before the last {final_count}")
            ok = np.abs(samples - samples[-final_count:].mean()) <= window
        else:
            if name not in ranges:
                raise MeasurementError(f"{name} has no range")
            ok = np.abs(samples) <= ranges[name]
        inside = ok if inside is None else inside & ok
    if length is None:
        raise MeasurementError("no common modes or states given")
    if health and not all(ok for _, ok in health):
        return length
    bad = np.flatnonzero(~inside)
    if bad.size == 0:
        return 0
    if bad[-1] == length - 1:
        return length
    return int(bad[-1] + 1)


# ------------------------------------------------------------ offset

def offset_mv(x1_start, x1_end, cycles=16, gain=0.3, limit=0.3):
    """Input-referred offset in mV from the first integrator's drift over
    cycles of alternating bits at zero input."""
    for name, value in (("x1 at the window start", x1_start), ("x1 at the window end", x1_end)):
        if value is None or not np.isfinite(value):
            raise MeasurementError(f"{name} is missing")
    if abs(x1_start) > limit:
        raise MeasurementError(f"x1 is {x1_start:.3f} V at the window start, outside +-{limit} V")
    return -1e3 * (x1_end - x1_start) / (cycles * gain)


# ------------------------------------------------------------ op-amp output range

def half_gain_output(vout, gain):
    """Differential output magnitude (V) at which the op-amp's gain falls to
    half its value at the first point, along one branch of a sweep that steps
    outward from zero output. Interpolated linearly in gain."""
    vout = _samples(vout, "branch output")
    gain = _samples(gain, "branch gain")
    if vout.size != gain.size:
        raise MeasurementError(f"branch output has {vout.size} points and its gain {gain.size}")
    if gain[0] <= 0:
        raise MeasurementError(f"gain at zero output is {gain[0]:g}")
    below = np.flatnonzero(gain < gain[0] / 2)
    if below.size == 0:
        raise MeasurementError(f"gain stays above half to {abs(vout[-1]):.3f} V, the end of the sweep")
    end = below[0]
    magnitude = np.abs(vout[:end + 1])

    # A solver that jumped to another operating point breaks the outward order.
    if np.any(np.diff(magnitude) <= 0):
        raise MeasurementError("branch output does not step outward before the gain falls to half")
    g0, g1 = gain[end - 1], gain[end]
    return float(magnitude[end - 1] + (gain[0] / 2 - g0) * (magnitude[end] - magnitude[end - 1]) / (g1 - g0))


def output_range(vout, gain, points):
    """The smaller half-gain output of the two branches of an output sweep:
    points rows stepping up from zero, then points rows stepping down."""
    vout = _samples(vout, "sweep output")
    gain = _samples(gain, "sweep gain")
    if vout.size != 2 * points or gain.size != 2 * points:
        raise MeasurementError(f"sweep has {vout.size} outputs and {gain.size} gains, not 2 x {points}")
    rising, falling = vout[1:points], vout[points + 1:]
    if np.any(rising <= 0) or np.any(falling >= 0):
        raise MeasurementError("the first branch must step up and the second down from zero")
    return min(half_gain_output(vout[:points], gain[:points]), half_gain_output(vout[points:], gain[points:]))
