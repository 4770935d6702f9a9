# ============================================================
# test_sndr.py -- coherent bins, SNDR and RMS agreement
# ============================================================

import numpy as np
import pytest

from dsm.measure import MeasurementError
from dsm.spectrum import coherent_bin, largest_tone, rms_error_pct, sndr_db, spectrum_dbfs

COUNT = 65536
CLOCK = 2.048e6
TONE = 33


def record(tones, count=COUNT, offset=0.1):
    index = np.arange(count)
    return offset + sum(level * np.sin(2 * np.pi * frequency * index / count + 0.7 * number)
                        for number, (frequency, level) in enumerate(tones.items()))


# ------------------------------------------------------------ coherent bin

@pytest.mark.parametrize("tone_hz, expected", [
    (1000, 33),       # bin 32.0, even, goes up
    (990, 31),        # bin 31.68
    (1060, 33),       # bin 33.92
    (1070, 35),       # bin 34.24
    (94, 3),
    (4000, 129),      # bin 128.0
])
def test_coherent_bin_is_the_nearest_odd_bin(tone_hz, expected):
    assert coherent_bin(COUNT, CLOCK, tone_hz) == expected


def test_coherent_bin_scales_with_the_record():
    assert coherent_bin(2 * COUNT, CLOCK, 1000) == 65
    assert coherent_bin(COUNT, 2 * CLOCK, 1000) == 17
    assert coherent_bin(float(COUNT), CLOCK, 1000.0) == 33


def test_coherent_bin_visits_every_phase():
    for tone_hz in (100, 1000, 3999, 1.02e6):
        assert np.gcd(coherent_bin(COUNT, CLOCK, tone_hz), COUNT) == 1


@pytest.mark.parametrize("cycles, clock_hz, tone_hz, message", [
    (0, CLOCK, 1000, "not positive"),
    (-COUNT, CLOCK, 1000, "not positive"),
    (COUNT + 0.5, CLOCK, 1000, "whole number"),
    ("65536", CLOCK, 1000, "not a number"),
    (None, CLOCK, 1000, "not a number"),
    (float("nan"), CLOCK, 1000, "whole number"),
    (True, CLOCK, 1000, "not a number"),
    (COUNT, 0, 1000, "clock frequency"),
    (COUNT, -CLOCK, 1000, "clock frequency"),
    (COUNT, float("inf"), 1000, "clock frequency"),
    (COUNT, CLOCK, 0, "tone frequency"),
    (COUNT, CLOCK, -1000, "tone frequency"),
    (COUNT, CLOCK, "1 kHz", "tone frequency"),
    (COUNT, CLOCK, CLOCK / 2, "half the"),
    (COUNT, CLOCK, CLOCK, "half the"),
    (65, 1.0, 0.499, "no odd bin"),
])
def test_coherent_bin_refuses_bad_input(cycles, clock_hz, tone_hz, message):
    with pytest.raises(MeasurementError, match=message):
        coherent_bin(cycles, clock_hz, tone_hz)


# ------------------------------------------------------------ SNDR known answers

def test_in_band_tone_sets_the_noise():
    assert sndr_db(record({TONE: 0.5, 90: 5e-5}), TONE) == pytest.approx(80, abs=1e-6)
    assert sndr_db(record({TONE: 0.25, 90: 5e-5}), TONE) == pytest.approx(80 - 6.0206, abs=1e-3)
    assert sndr_db(record({TONE: 0.5, 90: 1e-4}), TONE) == pytest.approx(80 - 6.0206, abs=1e-3)


def test_tones_outside_the_band_are_not_noise():
    reference = sndr_db(record({TONE: 0.5, 90: 5e-5}), TONE)
    outside = record({TONE: 0.5, 90: 5e-5, 1: 0.1, 130: 0.1, 5000: 0.5})
    assert sndr_db(outside, TONE) == pytest.approx(reference, abs=1e-6)
    assert sndr_db(record({TONE: 0.5, 90: 5e-5}), TONE, noise_bins=(3, 64)) > 200


def test_noise_band_holds_both_edge_bins():
    # a coherent tone on an edge bin leaves five sixths of its power inside
    expected = 10 * np.log10(0.5**2 / (5 / 6 * 5e-4**2))
    assert sndr_db(record({TONE: 0.5, 128: 5e-4}), TONE) == pytest.approx(expected, abs=1e-6)
    assert sndr_db(record({TONE: 0.5, 3: 5e-4}), TONE) == pytest.approx(expected, abs=1e-6)


def test_hann_skirt_of_a_tone_next_to_the_signal_bins():
    # Hann spreads a coherent tone over three bins in powers 1:4:1, so a tone
    # at TONE + 3 leaves one sixth of its power in the signal bins.
    signal, spur = 0.5, 0.005
    expected = 10 * np.log10((6 * signal**2 + spur**2) / (5 * spur**2))
    assert sndr_db(record({TONE: signal, TONE + 3: spur}), TONE) == pytest.approx(expected, abs=1e-6)
    assert sndr_db(record({TONE: signal, TONE - 3: spur}), TONE) == pytest.approx(expected, abs=1e-6)
    assert abs(expected - 40.0) > 0.7


def test_off_bin_blocker_does_not_leak_into_the_band():
    # a rectangular window would spread this out-of-band tone over every bin
    clean = record({TONE: 0.5, 90: 5e-5})
    blocked = record({TONE: 0.5, 90: 5e-5, 1000.5: 1.0})
    assert sndr_db(blocked, TONE) == pytest.approx(sndr_db(clean, TONE), abs=0.01)


def test_white_noise_gives_the_expected_ratio():
    generator = np.random.default_rng(5)
    amplitude, sigma = 0.5, 1e-3
    noise_bins = 128 - 3 + 1 - 5
    expected = 10 * np.log10((amplitude**2 / 2) / (sigma**2 * 2 * noise_bins / COUNT))
    measured = sndr_db(record({TONE: amplitude}) + generator.normal(0, sigma, COUNT), TONE)
    assert measured == pytest.approx(expected, abs=0.3)


def test_signal_at_the_band_edges():
    assert sndr_db(record({5: 0.5, 90: 5e-5}), 5) == pytest.approx(80, abs=1e-6)
    assert sndr_db(record({126: 0.5, 90: 5e-5}), 126) == pytest.approx(80, abs=1e-6)


# ------------------------------------------------------------ SNDR errors

@pytest.mark.parametrize("samples, tone_bin, noise_bins, message", [
    (None, TONE, (3, 128), "missing"),
    ([], TONE, (3, 128), "non-empty"),
    ("garbled", TONE, (3, 128), "not numbers"),
    (np.r_[record({TONE: 0.5}, count=1024)[:-1], np.nan], TONE, (3, 128), "nan"),
    (record({3: 0.5}, count=256), 3, (3, 128), "too short"),
    (record({TONE: 0.5}, count=4096), TONE, (3, 2048), "too short"),
    (record({TONE: 0.5}), 4, (3, 128), "not inside the noise band"),
    (record({TONE: 0.5}), 127, (3, 128), "not inside the noise band"),
    (record({TONE: 0.5}), -33, (3, 128), "not inside the noise band"),
    (record({TONE: 0.5}), 33.5, (3, 128), "whole number"),
    (record({TONE: 0.5}), TONE, (0, 128), "above DC"),
    (record({TONE: 0.5}), TONE, (128, 3), "above DC"),
    (record({TONE: 0.5}), TONE, (3,), "pair of bins"),
    (record({TONE: 0.5}), TONE, None, "pair of bins"),
    (np.zeros(COUNT), TONE, (3, 128), "no power in the signal bins"),
])
def test_sndr_refuses_bad_input(samples, tone_bin, noise_bins, message):
    with pytest.raises(MeasurementError, match=message):
        sndr_db(samples, tone_bin, noise_bins)


# ------------------------------------------------------------ RMS agreement

def test_rms_error_against_the_reference():
    reference = np.tile([1.0, -1.0], 100)
    assert rms_error_pct(reference, 1.1 * reference) == pytest.approx(10, abs=1e-9)
    assert rms_error_pct(1.1 * reference, reference) == pytest.approx(100 / 11, abs=1e-9)
    assert rms_error_pct(reference, 2 * reference) == pytest.approx(100, abs=1e-9)
    assert rms_error_pct(2 * reference, reference) == pytest.approx(50, abs=1e-9)


def test_rms_counts_the_mean_and_ignores_the_sign():
    assert rms_error_pct(np.ones(200), np.tile([1.0, -1.0], 100)) == pytest.approx(0, abs=1e-12)
    assert rms_error_pct(np.ones(200), np.full(200, -1.5)) == pytest.approx(50, abs=1e-9)
    phase = 2 * np.pi * np.arange(200) / 20
    assert rms_error_pct(np.sin(phase), 0.8 * np.sin(phase + 1)) == pytest.approx(20, abs=1e-9)


@pytest.mark.parametrize("reference, other, message", [
    (np.ones(200), np.ones(199), "200 samples and the other 199"),
    (np.ones(199), np.ones(200), "199 samples and the other 200"),
    ([], [], "non-empty"),
    (None, np.ones(200), "reference is missing"),
    (np.ones(200), None, "other is missing"),
    (np.r_[np.ones(199), np.nan], np.ones(200), "reference: holds nan"),
    (np.ones(200), np.r_[np.nan, np.ones(199)], "other: holds nan"),
    (np.zeros(200), np.ones(200), "reference RMS is zero"),
    ("x1", np.ones(2), "not numbers"),
])
def test_rms_error_refuses_bad_input(reference, other, message):
    with pytest.raises(MeasurementError, match=message):
        rms_error_pct(reference, other)


# ------------------------------------------------------------ spectrum and tones

def noisy(tones, sigma=1e-5, seed=3):
    return record(tones) + np.random.default_rng(seed).normal(0, sigma, COUNT)


def test_spectrum_reads_a_full_scale_sine_at_zero():
    spectrum = spectrum_dbfs(record({TONE: 1.0}))
    assert spectrum[TONE] == pytest.approx(0, abs=1e-9)
    assert spectrum[TONE + 1] == pytest.approx(-6.0206, abs=1e-3)
    assert spectrum_dbfs(record({TONE: 0.5}))[TONE] == pytest.approx(-6.0206, abs=1e-3)
    assert spectrum_dbfs(record({TONE: 0.5}), full_scale=0.5)[TONE] == pytest.approx(0, abs=1e-9)


def test_largest_tone_is_picked_in_either_order():
    assert largest_tone(noisy({20: 1e-3, 100: 1e-4}))[0] == 20
    assert largest_tone(noisy({20: 1e-4, 100: 1e-3}))[0] == 100
    index, height, level = largest_tone(noisy({40: 1e-3}))
    assert index == 40
    assert level == pytest.approx(-60, abs=0.05)
    assert height > 60


def test_largest_tone_height_tracks_the_floor():
    quiet = largest_tone(noisy({40: 1e-3}, sigma=1e-5))[1]
    loud = largest_tone(noisy({40: 1e-3}, sigma=2e-5))[1]
    assert quiet - loud == pytest.approx(6.02, abs=1.5)


def test_no_tone_stays_near_the_floor():
    index, height, level = largest_tone(noisy({}))
    assert 3 <= index <= 128
    assert height < 12


def test_dc_input_does_not_raise_the_floor_of_the_lowest_bins():
    index, height, level = largest_tone(noisy({6: 1e-3}) + 0.02)
    assert index == 6
    assert height > 60


@pytest.mark.parametrize("samples, noise_bins, span, message", [
    (None, (3, 128), 8, "missing"),
    (np.ones(256), (3, 128), 8, "too short"),
    (noisy({}), (3,), 8, "pair of bins"),
    (noisy({}), (3, 128), 0, "not positive"),
    ([0.0, float("nan")] * 300, (3, 128), 8, "nan"),
])
def test_largest_tone_refuses_bad_input(samples, noise_bins, span, message):
    with pytest.raises(MeasurementError, match=message):
        largest_tone(samples, noise_bins, span)
