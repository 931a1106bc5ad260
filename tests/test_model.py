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
        charge["modes"][mode]["charge_c"] = [1e-15] * 3
    result = held(tmp_path, charge, buffer, 4, frames=300)
    assert result["vo"][-1] == pytest.approx(1.5 - 1e-15 / 2e-12, abs=1e-7)


def test_held_charge_follows_the_level(tmp_path):
    # 1 fC at 0.6 V and none from 1.5 V up: code 1 moves, code 4 does not
    charge, buffer = model.ideal_parameters()
    for mode in ("slow", "fast"):
        charge["modes"][mode]["charge_c"] = [1e-15, 0.0, 0.0]
    low = held(tmp_path / "low", charge, buffer, 1, frames=300)
    middle = held(tmp_path / "middle", charge, buffer, 4, frames=300)
    assert low["vo"][-1] == pytest.approx(0.6 - 1e-15 / 2e-12, abs=1e-7)
    assert middle["vo"][-1] == pytest.approx(1.5, abs=1e-7)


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


def test_hold_offset_enters_the_frame_mean_by_the_hold_share(tmp_path):
    charge, buffer = model.ideal_parameters()
    charge["modes"]["fast"]["glitch_v"] = [1e-3, 1e-3, 1e-3]
    result = held(tmp_path, charge, buffer, 4, frames=8)
    hold = 390.625e-9 - 180e-9
    # the ideal buffer of 20 MHz is settled long before the frame ends
    assert result["pin"][-1] == pytest.approx(1.5 + 1e-3 * hold / 390.625e-9, abs=2e-6)
    assert result["pin_last"][-1] == pytest.approx(1.5, abs=1e-6)


def test_a_slow_buffer_lags_a_step_by_its_first_coefficient(tmp_path):
    charge, buffer = model.ideal_parameters()
    charge["modes"]["fast"].update(slew_v_per_s=1e12, tau_s=1e-12)
    fast = buffer["modes"]["fast"]
    fast["lag_s"] = [50e-9] * 17
    fast["curvature_s2"] = [(5e-9) ** 2] * 17
    result = held(tmp_path, charge, buffer, 8, frames=1, vo=0.3)
    # VO steps by 0.48 V at PH2's start, 180 ns before the frame's end; the pin follows nearly as
    # exp(-t / a1), so the frame mean lacks about 0.48 a1 (1 - exp(-180 ns / a1)) / T
    step, ph2, frame = 0.48, 180e-9, 390.625e-9
    expected = 0.3 + step * ph2 / frame - step * 50e-9 * (1 - np.exp(-ph2 / 50e-9)) / frame
    assert result["pin"][0] == pytest.approx(expected, abs=3e-3)
    assert result["pin"][0] < 0.3 + step * ph2 / frame - 0.03


def test_buffer_slew_limits_a_large_step(tmp_path):
    charge, buffer = model.ideal_parameters()
    charge["modes"]["fast"].update(slew_v_per_s=1e12, tau_s=1e-12)
    buffer["modes"]["fast"]["rise_v_per_s"] = 1e6
    result = held(tmp_path, charge, buffer, 8, frames=1, vo=0.3)
    # 1 V/us over the 180 ns of PH2: the pin rises 0.18 V along a ramp
    assert result["pin"][0] == pytest.approx(0.3 + 0.5 * 0.18 * 180e-9 / 390.625e-9, abs=2e-3)


def test_jump_moves_vo_against_its_step_at_ph2_start(tmp_path):
    charge, buffer = model.ideal_parameters()
    charge["modes"]["fast"].update(slew_v_per_s=1e12, tau_s=20e-9)
    plain = held(tmp_path / "plain", charge, buffer, 8, frames=1, vo=0.3)
    charge["modes"]["fast"]["jump"] = -0.5
    jumped = held(tmp_path / "jumped", charge, buffer, 8, frames=1, vo=0.3)
    # the OTA starts from 1.5 times the step short: the frame mean lacks 0.5 of the step's tau area
    lost = 0.5 * 0.48 * 20e-9 / 390.625e-9
    assert plain["pin"][0] - jumped["pin"][0] == pytest.approx(lost, rel=0.1)


def test_switches_leave_the_static_staircase(tmp_path):
    charge, buffer = model.ideal_parameters()
    vo = np.asarray(buffer["modes"]["fast"]["vo_v"])
    buffer["modes"]["fast"]["out_v"] = list(vo + np.where(vo > 1.9, 3.5e-3, 0.0))
    buffer["modes"]["fast"]["lag_s"] = [80e-9] * 17
    charge["modes"]["fast"]["glitch_v"] = [1e-3, 2e-3, 1e-3]
    text = model.parameter_text(charge, buffer, "fast", terms=())
    assert "path 0" in text and "dynamics 0" in text and "noise 0.0" in text
    result = model.run_codes(tmp_path, text, [255] * 4, 2.7)
    # no glitch and no lag: the pin is the straight line through the curve at 2.7 V
    line = model.straight_line(vo, vo + np.where(vo > 1.9, 3.5e-3, 0.0))
    assert result["pin"][-1] == pytest.approx(np.interp(2.7, vo, line), abs=1e-6)


def test_straight_line_drops_the_handover_step():
    vo = np.linspace(0.2, 2.8, 2601)
    out = 0.999 * vo + 1e-3 + np.where(vo > 1.5, 1e-3, 0.0)
    line = model.straight_line(vo, out)
    assert np.ptp(np.diff(line)) < 1e-12
    assert line[-1] - line[0] == pytest.approx(0.999 * 2.6 + 1e-3 * 2.6 / 2.2 * 1.0, rel=0.05)


def test_unknown_term_fails():
    charge, buffer = model.ideal_parameters()
    with pytest.raises(ValueError, match="unknown terms"):
        model.parameter_text(charge, buffer, "fast", terms=("path", "ringing"))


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


def test_record_of_six_columns_fails(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text("1 0 0.3 1.5 0.3 0.3\n2 0 0.3 1.5 0.3 0.3\n# out_of_range 0\n")
    with pytest.raises(ValueError, match="7 needed"):
        model.read_record(path, 2)


def test_negative_buffer_lag_fails():
    charge, buffer = model.ideal_parameters()
    buffer["modes"]["fast"]["lag_s"][3] = -1e-9
    with pytest.raises(ValueError, match="positive"):
        model.parameter_text(charge, buffer, "fast")


def test_garbled_parameter_file_stops_the_model(tmp_path):
    charge, buffer = model.ideal_parameters()
    text = model.parameter_text(charge, buffer, "fast").replace("tau ", "tua ")
    with pytest.raises(RuntimeError, match="unknown parameter tua"):
        model.run_codes(tmp_path, text, [0] * 4, 0.3)


def test_record_without_its_closing_line_fails(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text("1 0 0.3 1.5 0.3 0.3 0.3\n2 0 0.3 1.5 0.3 0.3 0.3\n")
    with pytest.raises(ValueError, match="closing line"):
        model.read_record(path, 2)


def test_record_with_a_missing_frame_fails(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text("1 0 0.3 1.5 0.3 0.3 0.3\n3 0 0.3 1.5 0.3 0.3 0.3\n# out_of_range 0\n")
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
