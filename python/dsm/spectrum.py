# ============================================================
# spectrum.py -- tones, harmonics and SNDR of coherent records
# ============================================================

import numpy as np

from .measure import MeasurementError, _samples


def _bin(order, cycles, count):
    # a harmonic above half the rate folds back into the first Nyquist zone
    index = (order * cycles) % count
    return min(index, count - index)


def harmonics_dbfs(samples, cycles, full_scale, orders=(2, 3, 4, 5)):
    """Amplitude of the tone and of each harmonic order in dB against a
    full-scale amplitude. The record must hold exactly `cycles` periods of the
    tone, so that a rectangular window leaves every harmonic in one bin."""
    values = _samples(samples, "record")
    count = values.size
    if int(cycles) != cycles or not 0 < cycles < count / 2:
        raise MeasurementError(f"{cycles} periods in {count} samples is not a coherent tone")
    if not full_scale > 0:
        raise MeasurementError(f"full scale {full_scale} is not positive")
    if np.gcd(int(cycles), count) != 1:
        raise MeasurementError(f"{cycles} periods in {count} samples repeat the same phases")

    amplitude = 2 * np.abs(np.fft.rfft(values - values.mean())) / count
    result = {}
    for order in (1, *orders):
        index = _bin(order, int(cycles), count)
        if index == 0 or (order > 1 and index == cycles):
            raise MeasurementError(f"harmonic {order} folds onto DC or the tone in {count} samples")
        level = amplitude[index] / (2 if 2 * index == count else 1)
        result[order] = 20 * np.log10(max(level, 1e-30) / full_scale)
    return result


# ------------------------------------------------------------ coherent tone

def _whole(value, name):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise MeasurementError(f"{name} {value!r} is not a number")
    if not np.isfinite(value) or value != int(value):
        raise MeasurementError(f"{name} {value!r} is not a whole number")
    return int(value)


def coherent_bin(cycles, clock_hz, tone_hz):
    """Odd FFT bin nearest tone_hz in a record of `cycles` clock periods."""
    count = _whole(cycles, "record length")
    for name, value in (("clock", clock_hz), ("tone", tone_hz)):
        if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, float, np.integer, np.floating)):
            raise MeasurementError(f"{name} frequency {value!r} is not a number")
        if not (np.isfinite(value) and value > 0):
            raise MeasurementError(f"{name} frequency {value!r} Hz is not positive")
    if count <= 0:
        raise MeasurementError(f"record length {count} is not positive")
    if tone_hz >= clock_hz / 2:
        raise MeasurementError(f"tone of {tone_hz} Hz is at or above half the {clock_hz} Hz clock")

    # A tone exactly on an even bin goes to the odd bin above it.
    index = 2 * int(np.floor(tone_hz * count / clock_hz / 2)) + 1
    if not index < count / 2:
        raise MeasurementError(f"no odd bin below half the rate holds {tone_hz} Hz in {count} samples")
    return index


# ------------------------------------------------------------ SNDR

def _hann_power(samples, name, top_bin):
    if samples is None:
        raise MeasurementError(f"{name} is missing")
    values = _samples(samples, name)
    count = values.size
    if count <= 2 * top_bin:
        raise MeasurementError(f"{name} of {count} samples is too short to reach bin {top_bin}")
    window = np.hanning(count + 1)[:count]
    return np.abs(np.fft.rfft(values * window)) ** 2


def _band(noise_bins):
    try:
        low, high = (_whole(value, "noise band edge") for value in noise_bins)
    except (TypeError, ValueError):
        raise MeasurementError(f"noise band {noise_bins!r} is not a pair of bins") from None
    if not 1 <= low <= high:
        raise MeasurementError(f"noise band {low} to {high} is not a range of bins above DC")
    return low, high


def sndr_db(samples, tone_bin, noise_bins=(3, 128)):
    """SNDR of a coherent record: tone in bins tone_bin +-2, noise in the rest
    of noise_bins (inclusive), Hann window."""
    low, high = _band(noise_bins)
    tone = _whole(tone_bin, "tone bin")
    power = _hann_power(samples, "record", high)
    if not (low <= tone - 2 and tone + 2 <= high):
        raise MeasurementError(f"signal bins {tone - 2} to {tone + 2} are not inside the noise band {low} to {high}")

    band = np.zeros(power.size, dtype=bool)
    band[low:high + 1] = True
    signal_bins = np.zeros(power.size, dtype=bool)
    signal_bins[tone - 2:tone + 3] = True
    signal = power[signal_bins].sum()
    noise = power[band & ~signal_bins].sum()
    if not signal > 0:
        raise MeasurementError(f"no power in the signal bins {tone - 2} to {tone + 2}")
    if not noise > 0:
        return float("inf")
    return float(10 * np.log10(signal / noise))


# ------------------------------------------------------------ RMS agreement

def rms_error_pct(reference, other):
    """RMS of other against the RMS of reference, in %."""
    for name, values in (("reference", reference), ("other", other)):
        if values is None:
            raise MeasurementError(f"{name} is missing")
    first = _samples(reference, "reference")
    second = _samples(other, "other")
    if first.size != second.size:
        raise MeasurementError(f"reference has {first.size} samples and the other {second.size}")
    reference_rms = np.sqrt(np.mean(first ** 2))
    if reference_rms == 0:
        raise MeasurementError("reference RMS is zero")
    return float(100 * abs(np.sqrt(np.mean(second ** 2)) - reference_rms) / reference_rms)


# ------------------------------------------------------------ spectrum and tones

def spectrum_dbfs(samples, full_scale=1.0):
    """Hann power spectrum per bin, 0 dBFS at the peak bin of a coherent
    full-scale sine."""
    if not full_scale > 0:
        raise MeasurementError(f"full scale {full_scale} is not positive")
    power = _hann_power(samples, "record", 1)
    count = 2 * (power.size - 1) if power.size > 1 else 1
    peak = (full_scale * count / 4) ** 2
    return 10 * np.log10(np.maximum(power / peak, 1e-30))


def largest_tone(samples, noise_bins=(3, 128), span=8):
    """In-band bin standing highest above the median of its neighbours.
    Returns the bin, its height above that floor (dB) and the tone's level
    (dBFS, the bin and its two neighbours)."""
    low, high = _band(noise_bins)
    span = _whole(span, "floor span")
    if span < 1:
        raise MeasurementError(f"floor span {span} is not positive")
    power = _hann_power(samples, "record", high + 2 + span)
    count = 2 * (power.size - 1)

    # The floor skips bins below the band, where a DC input leaks.
    heights = np.empty(high - low + 1)
    for position, index in enumerate(range(low, high + 1)):
        neighbours = np.r_[max(low, index - 2 - span):max(low, index - 2),
                           index + 3:index + 3 + span]
        floor = np.median(power[neighbours])
        heights[position] = np.inf if floor <= 0 else power[index] / floor
    best = int(np.argmax(heights))
    index = low + best
    tone = power[index - 1:index + 2].sum() / (3 * count**2 / 32)
    height = 10 * np.log10(heights[best]) if heights[best] > 0 else -np.inf
    return index, float(height), float(10 * np.log10(max(tone, 1e-30)))
