import numpy as np
import pytest

from imacal import ntf


@pytest.fixture(scope="module")
def design():
    return ntf.design()


def test_out_of_band_gain(design):
    zeros, poles, loop, _ = design
    assert ntf.out_of_band_gain(zeros, poles) == pytest.approx(ntf.H_INF, abs=0.01)
    realized_zeros, realized_poles = ntf.loop_ntf(*loop.values())
    assert ntf.out_of_band_gain(realized_zeros, realized_poles) == pytest.approx(ntf.H_INF, abs=0.03)
    assert np.all(np.abs(realized_poles) < 1)


def test_coefficients_are_short_signed_digits(design):
    loop = design[2]
    for digits in (loop.c1, loop.c2, loop.g):
        assert 1 <= len(digits) <= 3
    for counts in (loop.a2_counts, loop.a3_counts):
        value = counts / ntf.LEVEL_COUNTS
        assert ntf.digits_value(ntf.signed_digits(value, 3, -13)) == value


def test_generated_include_is_current(design):
    assert ntf.COEFFICIENTS_PATH.read_text() == ntf.coefficients_text(design[2])


def test_formula_figure():
    # 9 levels (3 bits), third order, OSR 128: 146 dB, 145.95 dB before rounding
    assert ntf.formula_sqnr() == pytest.approx(146.0, abs=0.1)
    assert ntf.formula_sqnr() == pytest.approx(145.95, abs=0.01)


@pytest.mark.parametrize("arguments, expected", [
    ({"order": 1, "bits": 1, "osr": 64}, 7.78 - 5.17 + 54.19),
    ({"order": 3, "bits": 3, "osr": 64}, 19.82 - 21.38 + 126.43),
    ({"order": 3, "bits": 4, "osr": 128}, 25.84 - 21.38 + 147.50),
    ({"order": 2, "bits": 3, "osr": 128}, 19.82 - 12.90 + 105.36),
])
def test_formula_terms(arguments, expected):
    assert ntf.formula_sqnr(**arguments) == pytest.approx(expected, abs=0.02)


def test_scaling_by_digits_truncates_like_the_rtl():
    digits = ((1, 0), (1, -1), (-1, -3))
    assert ntf.scale_by_digits(-9, digits) == -9 + (-5) - (-2)
    assert ntf.scale_by_digits(9, digits) == 9 + 4 - 1


@pytest.mark.parametrize("amplitude", [-1, -0.5])
def test_no_saturation_in_long_sine_runs(design, amplitude):
    modulator = ntf.Modulator(design[2])
    modulator.run(ntf.sine_words(amplitude, 51, 2**16))
    assert modulator.saturations == [0, 0, 0]
    limits = [1 << (width - 1) for width in design[2].widths]
    assert all(peak < limit * 0.6 for peak, limit in zip(modulator.peaks, limits))


def test_sqnr_at_minus_one_dbfs(design):
    zeros, poles, loop, _ = design
    sqnr, _ = ntf.bit_true_sqnr(loop, -1, length=2**16, settle=1024)
    # 2^16 frames under a Hann-squared window read a few dB below the 2^18-frame figure
    assert sqnr > 110
    assert ntf.predicted_sqnr(*ntf.loop_ntf(*loop.values()), -1) > 120


@pytest.mark.parametrize("word", [ntf.FULL_SCALE, -ntf.FULL_SCALE - 1])
def test_recovers_from_overload(design, word):
    result = ntf.overload_run(design[2], word, overload_frames=2048, length=2**14)
    assert sum(result["overload_saturations"]) > 0
    assert result["recovery_frames"] is not None and result["recovery_frames"] < 1000
    assert result["sqnr_after"] > 100


@pytest.mark.parametrize("word", [-32768, -32000, -1, 0, 1, 31500, 32767])
def test_static_word_mean(design, word):
    levels = ntf.Modulator(design[2]).run(np.full(2**14, word))
    assert levels[2**12:].mean() * ntf.LEVEL_COUNTS == pytest.approx(word, abs=2)


def test_dwa_rotates_and_covers_every_unit():
    dwa = ntf.Dwa()
    assert dwa.step(-1) == 0b0000_0111
    assert dwa.step(0) == 0b0111_1000
    assert dwa.step(4) == 0xFF
    assert dwa.step(-4) == 0
    assert dwa.step(-3) == 0b1000_0000
    assert dwa.pointer == 0
