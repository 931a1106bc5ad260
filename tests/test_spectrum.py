import numpy as np
import pytest

from imacal.spectrum import sndr_db

LENGTH = 2**16
OSR = 128
BAND = LENGTH // (2 * OSR)
TONE = 51


def tone(amplitude=1.0, frequency_bin=TONE, length=LENGTH):
    return amplitude * np.sin(2 * np.pi * frequency_bin * np.arange(length) / length + 0.3)


@pytest.mark.parametrize("window", ["none", "hann", "hann2"])
def test_tonal_error_reads_its_ratio(window):
    error = 1e-3 * np.sin(2 * np.pi * 3 * TONE * np.arange(LENGTH) / LENGTH)
    assert sndr_db(tone() + error, TONE, BAND, window) == pytest.approx(60.0, abs=0.2)


@pytest.mark.parametrize("window", ["none", "hann"])
def test_white_error_reads_its_ratio(window):
    # A long record keeps the in-band noise estimate within a few hundredths of a dB.
    length = 2**20
    band = length // (2 * OSR)
    sigma = 1e-3
    noise = np.random.default_rng(7).normal(0, sigma, length)
    expected = 10 * np.log10(0.5 / (sigma**2 / OSR))
    measured = sndr_db(tone(1.0, 1001, length) + noise, 1001, band, window)
    assert measured == pytest.approx(expected, abs=0.2)


def test_double_error_costs_six_db():
    noise = np.random.default_rng(3).normal(0, 1e-4, LENGTH)
    single = sndr_db(tone() + noise, TONE, BAND)
    double = sndr_db(tone() + 2 * noise, TONE, BAND)
    assert single - double == pytest.approx(20 * np.log10(2), abs=0.2)


def test_error_outside_band_is_ignored():
    inside = 1e-3 * np.sin(2 * np.pi * 3 * TONE * np.arange(LENGTH) / LENGTH)
    outside = 0.1 * np.sin(2 * np.pi * (BAND * 4) * np.arange(LENGTH) / LENGTH)
    assert sndr_db(tone() + inside + outside, TONE, BAND, "hann") == pytest.approx(60.0, abs=0.2)


def test_tone_at_first_bin_without_window():
    length = 1280
    error = 1e-2 * np.sin(2 * np.pi * 3 * np.arange(length) / length)
    assert sndr_db(tone(1.0, 1, length) + error, 1, 5, "none") == pytest.approx(40.0, abs=0.2)


@pytest.mark.parametrize(
    "samples",
    [
        [],
        np.zeros(0),
        np.full(LENGTH, np.nan),
        np.concatenate([tone()[:-1], [np.inf]]),
        np.ones((2, LENGTH)),
        "garbled",
        np.zeros(8),
    ],
)
def test_garbled_input_raises(samples):
    with pytest.raises((ValueError, TypeError)):
        sndr_db(samples, TONE, BAND)


def test_silent_record_raises():
    with pytest.raises(ValueError):
        sndr_db(np.zeros(LENGTH), TONE, BAND)


@pytest.mark.parametrize(
    "tone_bin, band_bins, window",
    [(1, 5, "hann"), (TONE, LENGTH, "hann"), (2.5, BAND, "none"), (BAND + 1, BAND, "none"), (TONE, BAND, "blackman")],
)
def test_bad_bins_or_window_raise(tone_bin, band_bins, window):
    with pytest.raises(ValueError):
        sndr_db(tone(), tone_bin, band_bins, window)
