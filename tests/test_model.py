import numpy as np
import pytest

from imacal import agreement, model, ntf, spectrum


def held(folder, charge, buffer, ones, frames=60, vo=None, mode="fast"):
    """The model's pin after holding a code of `ones` units (units 0 up) for many frames."""
    code = (1 << ones) - 1
    start = model.VREFN + 0.3 * ones if vo is None else vo
    result = model.run_codes(folder, model.parameter_text(charge, buffer, mode), [code] * frames, start)
    return result


# SETTLED LEVELS

def test_ideal_levels_are_the_references_in_steps_of_300_mv(tmp_path):
    charge, buffer = model.ideal_parameters()
    for ones in (0, 3, 8):
        result = held(tmp_path / str(ones), charge, buffer, ones, frames=4)
        assert result["pin"] == pytest.approx(0.3 + 0.3 * ones, abs=1e-9)
        assert result["out_of_range"] == 0


def test_ota_offset_and_buffer_offset_reach_the_pin_with_their_signs(tmp_path):
    charge, buffer = model.ideal_parameters(vos=1e-3, buffer_offset=-2e-3)
    result = held(tmp_path, charge, buffer, 4, frames=200)
    assert result["vg"][-1] == pytest.approx(1.5 + 1e-3, abs=1e-9)
    assert result["pin"][-1] == pytest.approx(1.5 + 1e-3 - 2e-3, abs=2e-8)


def test_finite_gain_moves_the_level_by_its_share(tmp_path):
    charge, buffer = model.ideal_parameters(gain=1e3)
    result = held(tmp_path, charge, buffer, 8, frames=300, vo=2.7)
    # VO = level + (VG - VCM) with VG - VCM = -(VO - VCM) / A
    expected = 1.5 + 1.2 / (1 + 1e-3)
    assert result["vo"][-1] == pytest.approx(expected, abs=1e-7)


def test_a_small_unit_lowers_its_code_by_its_charge_share(tmp_path):
    units = [0.9 * 250e-15] + [250e-15] * 7
    charge, buffer = model.ideal_parameters(units=units)
    result = held(tmp_path, charge, buffer, 1, frames=300)
    expected = (0.9 * 250e-15 * 2.7 + 7 * 250e-15 * 0.3) / sum(units)
    assert result["vo"][-1] == pytest.approx(expected, abs=1e-7)
    assert expected < 0.6


def test_injected_charge_moves_vo_by_its_share_of_the_units(tmp_path):
    charge, buffer = model.ideal_parameters()
    for mode in ("slow", "fast"):
        charge["modes"][mode]["q_inj_c"] = 1e-15
    result = held(tmp_path, charge, buffer, 4, frames=300)
    assert result["vo"][-1] == pytest.approx(1.5 - 1e-15 / 2e-12, abs=1e-7)


def test_dct_moves_a_fifth_of_a_step_a_frame(tmp_path):
    charge, buffer = model.ideal_parameters()
    result = held(tmp_path, charge, buffer, 8, frames=3, vo=0.3)
    # H(z) = 1 / (1 + a - a z^-1) with a = 4
    assert result["vo"] == pytest.approx([0.3 + 2.4 * (1 - 0.8 ** n) for n in (1, 2, 3)], abs=1e-9)


def test_slow_slewing_leaves_the_step_short(tmp_path):
    charge, buffer = model.ideal_parameters()
    charge["modes"]["fast"].update(slew_v_per_s=1e6, tau_s=5e-9, ph2_s=180e-9)
    result = held(tmp_path, charge, buffer, 8, frames=1, vo=0.3)
    # a 0.48 V step at 1 V/us moves 0.18 V in 180 ns
    assert result["vo"][0] == pytest.approx(0.3 + 0.18, abs=1e-9)


def test_linear_settling_leaves_its_exponential(tmp_path):
    charge, buffer = model.ideal_parameters()
    charge["modes"]["fast"].update(slew_v_per_s=1e12, tau_s=60e-9, ph2_s=180e-9)
    result = held(tmp_path, charge, buffer, 8, frames=1, vo=0.3)
    assert result["vo"][0] == pytest.approx(0.3 + 0.48 * (1 - np.exp(-3)), abs=1e-9)


def test_third_harmonic_term_is_added_at_the_tone_amplitude(tmp_path):
    charge, buffer = model.ideal_parameters()
    buffer["modes"]["fast"]["harmonics_v"]["3"] = 1e-4
    top = held(tmp_path / "top", charge, buffer, 8, frames=2)
    # x = (2.7 - 1.5) / 1.0695 lies beyond the tone's swing and is clamped to 1, where T3 = 1
    assert top["pin"][-1] == pytest.approx(2.7 + 1e-4, abs=1e-9)
    inside = held(tmp_path / "inside", charge, buffer, 2, frames=2)
    x = (0.9 - 1.5) / 1.0695
    assert inside["pin"][-1] == pytest.approx(0.9 + 1e-4 * (4 * x ** 3 - 3 * x), abs=1e-9)


# TONE

def test_ideal_model_reads_the_bit_true_sqnr(tmp_path):
    charge, buffer = model.ideal_parameters()
    result = model.run_tone(tmp_path, model.parameter_text(charge, buffer, "fast"), "fast")
    words = model.tone_words()
    levels = ntf.logic_model(words, ntf.design()[2])[0]
    assert np.array_equal(result["ones"] - 4, levels)
    assert model.tone_sndr_db(result) == pytest.approx(spectrum.model_sndr_db(levels[-51200:].astype(float)), abs=0.5)


def test_a_large_handover_step_costs_sndr(tmp_path):
    charge, buffer = model.ideal_parameters()
    vo = np.asarray(buffer["modes"]["fast"]["vo_v"])
    buffer["modes"]["fast"]["out_v"] = list(vo + np.where(vo > 1.9, 3.5e-3, 0.0))
    result = model.run_tone(tmp_path, model.parameter_text(charge, buffer, "fast"), "fast")
    # a 3.5 mV step limits SNDR at -1 dBFS to about 63 dB (architecture, Blocks)
    assert 55 < model.tone_sndr_db(result) < 70


# FAILURES

def test_missing_parameter_fails(tmp_path):
    charge, buffer = model.ideal_parameters()
    del charge["modes"]["fast"]["tau_s"]
    with pytest.raises(ValueError, match="tau_s"):
        model.parameter_text(charge, buffer, "fast")


def test_seven_units_fail(tmp_path):
    charge, buffer = model.ideal_parameters(units=[250e-15] * 7)
    with pytest.raises(ValueError, match="7 unit"):
        model.parameter_text(charge, buffer, "fast")


def test_short_ota_table_fails():
    charge, buffer = model.ideal_parameters()
    charge["ota_vo_v"] = charge["ota_vo_v"][100:]
    charge["ota_vg_v"] = charge["ota_vg_v"][100:]
    with pytest.raises(ValueError, match="OTA table spans"):
        model.parameter_text(charge, buffer, "fast")


def test_garbled_parameter_file_stops_the_model(tmp_path):
    charge, buffer = model.ideal_parameters()
    text = model.parameter_text(charge, buffer, "fast").replace("tau ", "tua ")
    with pytest.raises(RuntimeError, match="unknown parameter tua"):
        model.run_codes(tmp_path, text, [0] * 4, 0.3)


def test_record_without_its_closing_line_fails(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text("1 0 0.3 1.5 0.3\n2 0 0.3 1.5 0.3\n")
    with pytest.raises(ValueError, match="closing line"):
        model.read_record(path, 2)


def test_record_with_a_missing_frame_fails(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text("1 0 0.3 1.5 0.3\n3 0 0.3 1.5 0.3\n# out_of_range 0\n")
    with pytest.raises(ValueError, match="skips"):
        model.read_record(path, 2)


# AGREEMENT MEASURE

def test_code_sequence_holds_each_code_three_frames_after_the_bias_frames():
    sequence = agreement.code_sequence()
    assert sequence.size == 4 + 27
    assert list(sequence[:7]) == [0, 0, 0, 0, 0, 0, 0]
    assert list(sequence[-3:]) == [255, 255, 255]
    assert bin(int(sequence[4 + 3 * 5])).count("1") == 5


def test_code_levels_of_an_ideal_dct_with_a_lagging_pin():
    sequence = agreement.code_sequence()
    levels = 0.3 + 0.3 * np.array([bin(int(code)).count("1") for code in sequence])
    vo = []
    previous = 0.3
    for level in levels:
        previous = (level + 4 * previous) / 5
        vo.append(previous)
    vo = np.array(vo)
    # a buffer lag in proportion to each frame's VO step cancels on the held frames
    step = np.diff(np.concatenate([[0.3], vo]))
    pin = vo - 0.05 * step + 2e-3
    assert agreement.code_levels(pin) == pytest.approx(0.3 + 0.3 * np.arange(9) + 2e-3, abs=1e-12)


def test_a_later_run_leads_in_at_the_code_before_its_first():
    sequence = agreement.code_sequence(5, 8)
    assert sequence.size == 4 + 12
    assert list(sequence[:5]) == [15, 15, 15, 15, 31]
    assert agreement.lead_code(0) == 0


def test_code_levels_of_a_later_run_from_its_lead_in():
    sequence = agreement.code_sequence(5, 8)
    levels = 0.3 + 0.3 * np.array([bin(int(code)).count("1") for code in sequence])
    vo = []
    previous = 1.5 - 4e-3  # the start misses the lead-in level; the transfer level does not see it
    for level in levels:
        previous = (level + 4 * previous) / 5
        vo.append(previous)
    pin = np.array(vo) + 1e-3
    assert agreement.code_levels(pin, 5, 8) == pytest.approx(0.3 + 0.3 * np.arange(5, 9) + 1e-3, abs=1e-12)


def test_the_transistor_runs_hold_each_of_the_nine_codes_once_in_order():
    held = [level for first, last in agreement.RUNS for level in range(first, last + 1)]
    assert held == list(range(agreement.LEVELS))


def test_code_sequence_refuses_codes_outside_the_nine():
    with pytest.raises(ValueError, match="not a run"):
        agreement.code_sequence(6, 9)
    with pytest.raises(ValueError, match="not a run"):
        agreement.code_sequence(5, 4)


def test_largest_error_keeps_its_sign_and_code_in_both_orders():
    base = 0.3 + 0.3 * np.arange(9)
    high = base.copy()
    high[2] += 1.5e-3
    high[6] -= 0.5e-3
    assert agreement.largest_error(base, high) == (pytest.approx(1.5e-3), 2)
    assert agreement.largest_error(high, base) == (pytest.approx(-1.5e-3), 2)


def test_code_levels_refuse_a_short_record():
    with pytest.raises(ValueError, match="frames of the pin"):
        agreement.code_levels(np.zeros(20))


def test_largest_error_refuses_a_nan():
    levels = np.zeros(9)
    levels[3] = np.nan
    with pytest.raises(ValueError, match="not a number"):
        agreement.largest_error(levels, np.zeros(9))
