import numpy as np
import pytest

from imacal import codes
from imacal.spectrum import MODEL_BAND_WIDTH, MODEL_FRAMES, model_sndr_db, model_harmonics_dbc, sndr_db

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


# MODEL RECORD, BLACKMAN WINDOW
MODEL_TONE = 40
MODEL_SETTLE = 2000


def model_tone(amplitude=1.0, frequency_bin=MODEL_TONE):
    return amplitude * np.sin(2 * np.pi * frequency_bin * np.arange(MODEL_FRAMES) / MODEL_FRAMES + 0.3)


@pytest.mark.parametrize("harmonic", [2, 3, 4])
def test_model_harmonic_counts_as_distortion(harmonic):
    # 1 mV on 1 V, read over the band's 200 bins from its 191 open ones
    error = 1e-3 * np.sin(2 * np.pi * harmonic * MODEL_TONE * np.arange(MODEL_FRAMES) / MODEL_FRAMES)
    expected = 60.0 - 10 * np.log10(200 / 191)
    assert model_sndr_db(model_tone() + error) == pytest.approx(expected, abs=0.01)
    assert model_sndr_db(model_tone() + 2 * error) == pytest.approx(expected - 20 * np.log10(2), abs=0.01)


def test_model_white_error_reads_its_ratio():
    # One record's 191 noise bins scatter its figure by about 0.5 dB, so the noise of 16 records is averaged.
    sigma = 1e-4
    expected = 10 * np.log10(0.5 / (sigma**2 / OSR))
    generator = np.random.default_rng(11)
    noises = [generator.normal(0, sigma, MODEL_FRAMES) for _ in range(16)]
    ratios = [10 ** (-model_sndr_db(model_tone() + noise) / 10) for noise in noises]
    assert -10 * np.log10(np.mean(ratios)) == pytest.approx(expected, abs=0.4)
    assert model_sndr_db(model_tone() + noises[0]) - model_sndr_db(model_tone() + 2 * noises[0]) == pytest.approx(
        20 * np.log10(2), abs=0.02)


def test_model_offset_and_out_of_band_error_are_ignored():
    noise = np.random.default_rng(5).normal(0, 1e-4, MODEL_FRAMES)
    reference = model_sndr_db(model_tone() + noise)
    assert model_sndr_db(1.5 + model_tone() + noise) == pytest.approx(reference, abs=0.01)
    outside = 0.1 * np.sin(2 * np.pi * 2000 * np.arange(MODEL_FRAMES) / MODEL_FRAMES)
    assert model_sndr_db(model_tone() + noise + outside) == pytest.approx(reference, abs=0.01)


def test_model_tone_off_its_bins_reads_low():
    assert model_sndr_db(model_tone(1e-3) + model_tone(1.0, 60)) < -50


@pytest.mark.parametrize(
    "samples",
    [
        None,
        [],
        model_tone()[:-1280],
        np.concatenate([model_tone(), model_tone()[:1280]]),
        np.full(MODEL_FRAMES, np.nan),
        np.concatenate([model_tone()[:-1], [np.nan]]),
        np.concatenate([model_tone()[:-1], [np.inf]]),
        np.ones((2, MODEL_FRAMES)),
        "garbled",
        ["1.0"] * (MODEL_FRAMES - 1) + ["one"],
    ],
)
def test_model_bad_record_raises(samples):
    with pytest.raises((ValueError, TypeError)):
        model_sndr_db(samples)


def test_model_silent_record_raises():
    with pytest.raises(ValueError):
        model_sndr_db(np.zeros(MODEL_FRAMES))


@pytest.fixture(scope="module")
def tone_levels():
    """Levels of the bit-true loop on the -1 dBFS tone of 1280 frames a period, 200 periods after settling."""
    frames = 200 * codes.FRAMES_PER_TONE
    return codes.bit_true_levels(2, MODEL_SETTLE + frames)[MODEL_SETTLE:].astype(float)


def test_model_sndr_of_ideal_codes_from_any_start_frame(tone_levels):
    # The bit-true SQNR as imacal/ntf.py measures it (Hann squared) over the whole stream
    reference = sndr_db(tone_levels, 5 * MODEL_TONE, 5 * MODEL_BAND_WIDTH, "hann2")
    assert reference > 115
    sums = np.convolve(tone_levels, np.ones(MODEL_FRAMES), "valid")[:codes.FRAMES_PER_TONE]
    balanced = int(np.flatnonzero(sums == 0)[0])
    unbalanced = int(np.flatnonzero(np.abs(sums) == 1)[0])
    for start in (balanced, unbalanced):
        record = tone_levels[start:start + MODEL_FRAMES]
        assert model_sndr_db(record) == pytest.approx(reference, abs=1.0)
    # A rectangular window on the same whole periods reads the unbalanced record's own noise as leakage
    rectangular = sndr_db(tone_levels[unbalanced:unbalanced + MODEL_FRAMES], MODEL_TONE, MODEL_BAND_WIDTH, "none")
    assert rectangular < reference - 20


def test_model_harmonics_read_their_levels():
    frames = np.arange(MODEL_FRAMES)
    third = 1e-4 * np.cos(2 * np.pi * 3 * MODEL_TONE * frames / MODEL_FRAMES)
    second = 2e-3 * np.sin(2 * np.pi * 2 * MODEL_TONE * frames / MODEL_FRAMES + 1.0)
    harmonics = model_harmonics_dbc(1.5 + model_tone() + third + second)
    assert harmonics[3] == pytest.approx(-80.0, abs=0.01)
    assert harmonics[2] == pytest.approx(20 * np.log10(2e-3), abs=0.01)
    assert harmonics[4] < -200 and harmonics[5] < -200


def test_model_harmonics_refuse_a_short_record():
    with pytest.raises(ValueError):
        model_harmonics_dbc(model_tone()[:1000])
