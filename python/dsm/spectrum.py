# ============================================================
# spectrum.py -- tones and harmonics of coherent records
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
