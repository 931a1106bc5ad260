import numpy as np
import pytest

import whole_record
from imacal import codes, record

SLOT = codes.SLOT_SECONDS


STATIC = codes.static_program(1)


@pytest.fixture(scope="module")
def program_one():
    """Codes and record of the static word at -0.45 of full scale."""
    therms = codes.bit_true_therm(STATIC, 96)
    columns, starts = whole_record.make(therms)
    return therms, whole_record.parse(columns), starts


# PROGRAM WORDS
def test_program_words():
    assert list(codes.program_words(0, 3)) == [0, 0, 0]
    for level, word in enumerate(codes.STATIC_WORDS):
        static = codes.program_words(codes.static_program(level), 90)
        assert static[0] == static[89] == word
    assert codes.STATIC_WORDS == (-29491, -14746, 0, 14746, 29491)
    tone = codes.program_words(2, 1281)
    assert tone[0] == 0 and tone[1] == 143 and tone[320] == 29204 and tone[960] == -29204
    assert tone[1280] == 0
    with pytest.raises(ValueError):
        codes.program_word(3, 0)
    # the static program needs its level
    with pytest.raises(ValueError):
        codes.program_word(1, 0)
    for level in (-1, 5, True):
        with pytest.raises(ValueError):
            codes.static_program(level)


def test_first_frames_of_the_bit_true_run():
    # Frame 0 runs from the reset state with level 0, so the DWA gives four units from unit 0.
    assert list(codes.bit_true_therm(0, 4)) == [0x0F, 0xF0, 0x0F, 0xF0]
    with pytest.raises(ValueError):
        codes.bit_true_therm(0, 0)


# CODES AT THE SWITCHES
def test_codes_of_a_record(program_one):
    therms, data, starts = program_one
    frames = codes.frame_codes(data)
    assert len(frames) == therms.size
    assert list(frames.codes) == list(therms)
    assert frames.starts == pytest.approx(starts + whole_record.TAKE_DELAY + whole_record.EDGE / 2, abs=1e-12)
    # First frame slow: PH1 over slots 1 to 18, then fast: slots 1 and 2
    middle = whole_record.SHIFTER_DELAY + whole_record.EDGE / 2 - whole_record.TAKE_DELAY - whole_record.EDGE / 2
    assert frames.samples[0] - frames.starts[0] == pytest.approx(10 * SLOT + middle, abs=1e-12)
    assert frames.samples[1] - frames.starts[1] == pytest.approx(2 * SLOT + middle, abs=1e-12)
    assert frames.ends[:-1] == pytest.approx(frames.starts[1:])
    assert codes.code_errors(frames.codes, STATIC) == 0


@pytest.mark.parametrize("speed", [0, 1])
def test_frame_starts_in_both_modes(speed):
    therms = codes.bit_true_therm(2, 12)
    columns, starts = whole_record.make(therms, speed=speed)
    frames = codes.frame_codes(whole_record.parse(columns))
    lengths = np.diff(frames.starts) / SLOT
    assert lengths == pytest.approx([40] + [8 if speed else 40] * 10)
    assert list(frames.codes) == list(therms)


def test_last_frame_needs_its_whole_length():
    therms = codes.bit_true_therm(2, 12)
    whole, _ = whole_record.make(therms)
    assert len(codes.frame_codes(whole_record.parse(whole))) == 12
    cut = {name: values[whole["time"] < whole["time"][-1] - 2 * SLOT] for name, values in whole.items()}
    cut["v(stoptime)"][:] = cut["time"][-1]
    assert len(codes.frame_codes(whole_record.parse(cut))) == 11


def test_swapped_bit_order_is_an_error(program_one):
    therms = program_one[0]
    reversed_bits = [int(f"{code:08b}"[::-1], 2) for code in therms]
    columns, _ = whole_record.make(reversed_bits)
    frames = codes.frame_codes(whole_record.parse(columns))
    assert codes.code_errors(frames.codes, STATIC) > len(therms) // 2


def test_frame_off_by_one_is_an_error(program_one):
    therms = program_one[0]
    assert codes.code_errors(therms[1:], STATIC) > len(therms) // 2
    assert codes.code_errors(therms[1:], STATIC, first_frame=1) == 0
    assert codes.code_errors(therms[:-1], STATIC, first_frame=1) > len(therms) // 2


def test_one_wrong_code_counts_once():
    therms = codes.bit_true_therm(2, 40).copy()
    therms[17] ^= 0x10
    columns, _ = whole_record.make(therms)
    assert codes.code_errors(codes.frame_codes(whole_record.parse(columns)).codes, 2) == 1


@pytest.mark.parametrize("fraction", [0.5, 0.3, 0.75])
def test_bit_between_the_rails_fails(fraction):
    columns, _ = whole_record.make(codes.bit_true_therm(2, 20), bit_override=(7, 3, fraction))
    with pytest.raises(codes.CodeError, match="bit 3 of frame 7"):
        codes.frame_codes(whole_record.parse(columns))


def test_missing_ph1_pulse_fails():
    columns, _ = whole_record.make(codes.bit_true_therm(2, 20), drop_ph1=5)
    with pytest.raises(codes.CodeError, match="frame 5"):
        codes.frame_codes(whole_record.parse(columns))


def test_take_of_the_wrong_width_fails():
    columns, _ = whole_record.make(codes.bit_true_therm(2, 20))
    take = columns["v(take)"]
    time = columns["time"]
    rise = time[np.argmax(take > 1)]
    stretched = (time > rise) & (time < rise + 1.5 * SLOT)
    columns["v(take)"] = np.where(stretched, whole_record.DVDD, take)
    with pytest.raises(codes.CodeError, match="DIN_TAKE of frame 0"):
        codes.frame_codes(whole_record.parse(columns))


@pytest.mark.parametrize("missing", ["v(take)", "v(xcore.b7)", "v(xcore.ph1_h)", "v(avdd)"])
def test_missing_column_fails(missing):
    columns, _ = whole_record.make(codes.bit_true_therm(2, 10))
    del columns[missing]
    data = record.parse("synthetic.txt", whole_record.text(columns), ())
    with pytest.raises(record.RecordError, match="no column"):
        codes.frame_codes(data)


def test_record_without_frames_fails():
    columns, _ = whole_record.make(codes.bit_true_therm(2, 10))
    columns["v(take)"][:] = 0.5 * whole_record.DVDD
    with pytest.raises(codes.CodeError, match="0 rising edges"):
        codes.frame_codes(whole_record.parse(columns))


# IDEAL DCT DAC
def test_ideal_output_by_hand():
    assert codes.dac_levels([0x00, 0x0F, 0xFF, 0x81]) == pytest.approx([0.3, 1.5, 2.7, 0.9])
    assert codes.ideal_output([0xFF, 0xFF, 0x00], 1.5) == pytest.approx([1.74, 1.932, 1.6056])
    assert codes.ideal_output([0xFF], 1.5, ratio=2) == pytest.approx([1.9])
    with pytest.raises(ValueError):
        codes.dac_levels([256])


def test_ideal_output_settles_to_the_level():
    output = codes.ideal_output(np.full(200, 0x3F), 0.3)
    assert output[-1] == pytest.approx(2.1, abs=1e-9)
    # 0.8 of the step is left after one frame
    assert output[0] == pytest.approx(2.1 - 0.8 * 1.8)


def test_hann_weights():
    assert codes.hann_weights(2) == pytest.approx([1, 1])
    half = np.sqrt(0.5)
    assert codes.hann_weights(4) == pytest.approx([1 - half, 1 + half, 1 + half, 1 - half])
    with pytest.raises(ValueError):
        codes.hann_weights(1)


def test_window_means_of_a_ramp():
    ramp = np.arange(40.0)
    assert codes.window_means(ramp, 2 * ramp, 10, 4) == pytest.approx((11.5, 23.0))
    # Uneven weights: the middle frames count more
    steps = np.array([0, 0, 0, 1, 0, 0], dtype=float)
    measured, _ = codes.window_means(steps, steps, 2, 4)
    assert measured == pytest.approx((1 + np.sqrt(0.5)) / 4)
    with pytest.raises(ValueError):
        codes.window_means(ramp, ramp, 38, 4)
    with pytest.raises(ValueError):
        codes.window_means(ramp, ramp[:20], 15, 8)


def test_interval_means_of_a_piecewise_linear_record():
    time = np.array([0.0, 1.0, 3.0, 4.0])
    value = np.array([0.0, 2.0, 2.0, 0.0])
    assert codes.interval_means(time, value, [0.0, 0.5, 1.0, 0.0], [1.0, 1.5, 3.0, 4.0]) == pytest.approx(
        [1.0, 1.75, 2.0, 1.5])
    with pytest.raises(ValueError):
        codes.interval_means(time, value, [3.5], [4.5])
    with pytest.raises(ValueError):
        codes.interval_means(time, value, [2.0], [2.0])


def test_pin_per_frame_against_the_ideal_dac(program_one):
    therms, data, _ = program_one
    frames = codes.frame_codes(data)
    ideal = codes.ideal_output(frames.codes, codes.VCM)
    assert codes.pin_last_slot(data, frames) == pytest.approx(ideal, abs=1e-5)
    # The frame mean holds the previous output until PH2
    assert np.max(np.abs(codes.pin_frame_mean(data, frames) - ideal)) > 0.01


def test_reference_before_the_dct_settles(program_one):
    # R15: eight frames after reset the DCT is still on its way from midscale to -0.45 of full
    # scale, yet the pin agrees with the ideal DAC for the same codes.
    therms, data, _ = program_one
    frames = codes.frame_codes(data)
    pin = codes.pin_last_slot(data, frames)
    measured, ideal = codes.window_means(pin, codes.ideal_output(frames.codes, codes.VCM), 4, 8)
    word_level = codes.VCM + 1.2 * -14746 / 32768
    assert abs(measured - ideal) < 1e-5
    assert abs(measured - word_level) > 5e-3


def test_reference_sees_an_offset_and_its_sign(program_one):
    therms, data, _ = program_one
    frames = codes.frame_codes(data)
    ideal = codes.ideal_output(frames.codes, codes.VCM)
    for offset in (+2e-3, -2e-3):
        measured, reference = codes.window_means(codes.pin_last_slot(data, frames) + offset, ideal, 40, 24)
        assert measured - reference == pytest.approx(offset, abs=1e-5)
    # A DCT ratio of 2 instead of 4 reads as a large error while the DCT settles
    _, wrong = codes.window_means(ideal, codes.ideal_output(frames.codes, codes.VCM, ratio=2), 4, 8)
    measured, _ = codes.window_means(ideal, ideal, 4, 8)
    assert abs(measured - wrong) > 5e-3


def pole_response(errors, initial=0.0, ratio=codes.RATIO):
    """Pin minus ideal when each frame's charge transfer is off by errors[n]: the DCT's pole."""
    out, previous = [], initial
    for error in errors:
        previous = (error + ratio * previous) / (1 + ratio)
        out.append(previous)
    return np.array(out)


@pytest.mark.parametrize("error", [2e-3, -3e-3])
def test_transfer_errors_read_a_constant_error_at_once(error):
    ideal = codes.ideal_output(codes.bit_true_therm(STATIC, 40), codes.VCM)
    pin = ideal + pole_response(np.full(40, error))
    # the pin itself is still far from the error after four frames
    assert abs(pin[3] - ideal[3]) < 0.65 * abs(error)
    assert codes.transfer_errors(pin, ideal) == pytest.approx(np.full(39, error), abs=1e-12)
    # a wrong DCT ratio reads otherwise
    assert abs(codes.transfer_errors(pin, ideal, ratio=2)[2] - error) > 0.1 * abs(error)


def test_transfer_errors_of_a_single_kick():
    kicks = np.zeros(12)
    kicks[5] = 1e-3
    ideal = np.full(12, codes.VCM)
    errors = codes.transfer_errors(ideal + pole_response(kicks), ideal)
    assert errors[4] == pytest.approx(1e-3) and np.abs(np.delete(errors, 4)).max() < 1e-15


@pytest.mark.parametrize("pin, ideal", [
    (np.ones(5), np.ones(4)),
    (np.ones(1), np.ones(1)),
    (np.array([1.0, np.nan, 1.0]), np.ones(3)),
    (np.ones((2, 3)), np.ones((2, 3))),
])
def test_transfer_errors_refuse_garbled_input(pin, ideal):
    with pytest.raises(ValueError):
        codes.transfer_errors(pin, ideal)


def test_window_mean_refuses_frames_outside():
    assert codes.window_mean(np.full(8, 2.0), 0, 8) == pytest.approx(2.0)
    with pytest.raises(ValueError):
        codes.window_mean(np.ones(8), 1, 8)
    with pytest.raises(ValueError):
        codes.window_mean(np.ones(8), -1, 4)

