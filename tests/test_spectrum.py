# ============================================================
# test_spectrum.py -- harmonic levels of coherent records
# ============================================================

import numpy as np
import pytest

from dsm.measure import MeasurementError
from dsm.spectrum import harmonics_dbfs

COUNT = 128
CYCLES = 3


def tone(amplitudes, count=COUNT, cycles=CYCLES, offset=0.2):
    phase = 2 * np.pi * cycles * np.arange(count) / count
    return offset + sum(level * np.sin(order * phase + 0.3 * order)
                        for order, level in amplitudes.items())


def test_known_tone_and_harmonics():
    levels = harmonics_dbfs(tone({1: 0.5, 2: 1e-3, 3: 1e-4}), CYCLES, 1.0)
    assert levels[1] == pytest.approx(20 * np.log10(0.5), abs=1e-6)
    assert levels[2] == pytest.approx(-60, abs=1e-6)
    assert levels[3] == pytest.approx(-80, abs=1e-6)
    assert levels[4] < -250


def test_factor_of_two_in_amplitude_or_full_scale_shows():
    assert harmonics_dbfs(tone({1: 1.0}), CYCLES, 1.0)[1] == pytest.approx(0, abs=1e-6)
    assert harmonics_dbfs(tone({1: 0.5}), CYCLES, 0.5)[1] == pytest.approx(0, abs=1e-6)
    assert harmonics_dbfs(tone({1: 0.5}), CYCLES, 1.0)[1] == pytest.approx(-6.0206, abs=1e-3)


def test_harmonic_above_half_the_rate_folds_back():
    # order 25 of 3 periods is bin 75, which folds to 128 - 75 = 53
    levels = harmonics_dbfs(tone({1: 0.5, 25: 1e-2}), CYCLES, 1.0, orders=(25,))
    assert levels[25] == pytest.approx(-40, abs=1e-6)


@pytest.mark.parametrize("record, cycles", [
    ([], 3),
    ([0.1, float("nan"), 0.2] * 40, 3),
    ("garbled", 3),
    (tone({1: 0.5}), 64),
    (tone({1: 0.5}), 2.5),
    (tone({1: 0.5}), 4),
])
def test_bad_record_fails(record, cycles):
    with pytest.raises(MeasurementError):
        harmonics_dbfs(record, cycles, 1.0)
