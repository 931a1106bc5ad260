import numpy as np
import pytest

from imacal import tone


def record(frames, per_frame, function):
    step = tone.FRAME_SECONDS / per_frame
    time = np.arange(frames * per_frame + 1) * step
    return time, function(time)


def test_frame_means_of_a_ramp():
    time, value = record(4, 8, lambda t: t / tone.FRAME_SECONDS)
    means = tone.frame_means(time, value, tone.FRAME_SECONDS, 4)
    assert means == pytest.approx([0.4375, 1.4375, 2.4375, 3.4375])


def test_known_sndr_at_the_pin():
    # Tone of 1 V and a 3rd harmonic of 1 mV: -60 dB of distortion in band.
    rng = np.random.default_rng(3)
    n = np.arange(tone.FRAMES)
    phase = 2 * np.pi * n / tone.FRAMES
    samples = 1.5 + np.sin(phase) + 1e-3 * np.sin(3 * phase) + 1e-7 * rng.standard_normal(n.size)
    time = (np.arange(n.size * 4 + 1)) * tone.FRAME_SECONDS / 4
    value = np.repeat(np.append(samples, samples[-1]), 4)[: time.size]
    means = tone.frame_means(time, value, tone.FRAME_SECONDS, tone.FRAMES)
    result = tone.sndr_db(means, tone.TONE_BIN, tone.BAND_BINS, window="none")
    assert result == pytest.approx(60.0, abs=0.1)

    # Twice the harmonic must read 6 dB worse.
    doubled = 1.5 + np.sin(phase) + 2e-3 * np.sin(3 * phase)
    assert tone.sndr_db(doubled, tone.TONE_BIN, tone.BAND_BINS, window="none") == pytest.approx(54.0, abs=0.1)


def test_short_record_fails():
    time, value = record(10, 8, np.sin)
    with pytest.raises(ValueError, match="frames"):
        tone.frame_means(time, value, tone.FRAME_SECONDS, tone.FRAMES)


def test_uneven_time_fails():
    time = np.array([0.0, 1e-9, 3e-9, 4e-9])
    with pytest.raises(ValueError, match="uniform"):
        tone.frame_means(time, np.zeros(4), tone.FRAME_SECONDS, 1)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(OSError):
        tone.read_wrdata(tmp_path / "absent.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1.5\n1e-9 oops\n")
    with pytest.raises(ValueError):
        tone.read_wrdata(garbled)
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(ValueError):
        tone.read_wrdata(empty)
