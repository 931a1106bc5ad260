import numpy as np
import pytest

from imacal import model, model_tone, tone, tone_bins

HALF_FRAME = 4 * model.SLOT_SECONDS


def ideal(ph2=HALF_FRAME):
    charge, output = model.ideal_parameters()
    for mode in ("slow", "fast"):
        charge["modes"][mode]["ph2_s"] = ph2
    return {"charge": charge, "buffer": output}


# KNOWN ANSWER
# With no error term an ideal core's pin steps at PH2's start, half way through the fast frame: the ideal pin.
@pytest.mark.parametrize("segments", [None, 24])
def test_an_ideal_core_without_terms_gives_the_ideal_pin(tmp_path, segments):
    if segments:
        pin, vo = model_tone.run_segments(ideal(), tmp_path, segments, terms=())
    else:
        pin, vo = model_tone.run(ideal(), tmp_path, terms=())
    assert np.max(np.abs(pin - tone.ideal_pin())) < 1e-6


def test_a_later_step_shows_in_the_bins(tmp_path):
    # PH2 a slot shorter: the pin holds the last VO a slot longer, a lag of one slot
    pin, _ = model_tone.run(ideal(ph2=3 * model.SLOT_SECONDS), tmp_path, terms=())
    harmonics, _ = tone_bins.error_bins(pin, tone.ideal_pin())
    slope_bin = 2 * np.pi / 1280 * (10 ** (model.TONE_DBFS / 20) * 1.2) * model.SLOT_SECONDS / (8 * model.SLOT_SECONDS)
    assert abs(harmonics[1]) == pytest.approx(slope_bin, rel=0.05)


def test_the_record_reads_back_for_a_comparison(tmp_path):
    pin, vo = model_tone.run(ideal(), tmp_path / "run", terms=())
    model_tone.save(tmp_path / "frames.npz", pin, vo)
    found = tone_bins.read_frames(tmp_path / "frames.npz")
    assert found["frame"][0] == model_tone.FIRST_KEPT and found["pin"].size == model_tone.KEPT


def test_segments_that_leave_frames_out_fail(tmp_path, monkeypatch):
    real_plan = model_tone.segment.plan
    monkeypatch.setattr(model_tone.segment, "plan", lambda count: real_plan(count)[1:])
    with pytest.raises(RuntimeError, match="kept frames out"):
        model_tone.run_segments(ideal(), tmp_path, 24, terms=())
