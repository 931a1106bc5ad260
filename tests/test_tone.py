import re
import subprocess
import sys

import numpy as np
import pytest

import whole_record
from imacal import codes, record, runner, segment, tone

ROOT = whole_record.codes.__file__.rsplit("/imacal/", 1)[0]
COUNT = 4


def pin_of(frames, harmonic=1e-3):
    """Pin per absolute frame: a 1 V tone of one period in 1280 frames and a third harmonic."""
    phase = 2 * np.pi * np.asarray(frames) / segment.KEPT_FRAMES
    return 1.5 + np.sin(phase) + harmonic * np.sin(3 * phase)


def segment_columns(part, harmonic=1e-3, shift=0, flip=None, frames=None):
    """Record of one segment; shift starts its codes that many frames late, flip spoils one code."""
    count = part.frames if frames is None else frames
    therms = codes.bit_true_therm(2, part.first_frame + shift + count)[part.first_frame + shift:].copy()
    if flip is not None:
        therms[flip] ^= 0x01
    absolute = part.first_frame + np.arange(count)
    columns, _ = whole_record.make(therms, pin=pin_of(absolute, harmonic))
    return columns


def measured(part, **options):
    data = record.parse(f"segment{part.index}", whole_record.text(segment_columns(part, **options)), tone.COLUMNS)
    return tone.measure_segment(data, part)


@pytest.fixture(scope="module")
def parts():
    return [measured(part) for part in segment.plan(COUNT)]


# KNOWN ANSWERS
def test_kept_frames_and_their_values(parts):
    for (indices, means, errors), part in zip(parts, segment.plan(COUNT)):
        assert list(indices) == list(range(part.first_kept, part.first_kept + part.kept))
        # The record ramps from one frame's value to the next over one time step
        assert means == pytest.approx(pin_of(indices), abs=1e-4)
        assert errors == 0


def test_sndr_of_the_joined_tone(parts):
    # A third harmonic of 1 mV on 1 V: -60 dB of distortion in band
    assert tone.tone_sndr(tone.join(parts)) == pytest.approx(60.0, abs=0.1)
    doubled = [measured(part, harmonic=2e-3) for part in segment.plan(COUNT)]
    assert tone.tone_sndr(tone.join(doubled)) == pytest.approx(54.0, abs=0.1)


def test_join_orders_by_absolute_frame(parts):
    joined = tone.join(parts)
    assert joined.size == segment.KEPT_FRAMES
    assert tone.join(parts[::-1]) == pytest.approx(joined)
    assert joined == pytest.approx(pin_of(segment.FIRST_KEPT + np.arange(segment.KEPT_FRAMES)), abs=1e-4)


# REFUSED SEGMENTS
def test_overlap_is_refused(parts):
    indices, means, _ = parts[1]
    moved = [parts[0], (indices - 1, means), parts[2], parts[3]]
    with pytest.raises(tone.ToneError, match="twice"):
        tone.join(moved)


def test_gap_is_refused(parts):
    indices, means, _ = parts[1]
    with pytest.raises(tone.ToneError, match="gap"):
        tone.join([parts[0], (indices[1:], means[1:]), parts[2], parts[3]])
    with pytest.raises(tone.ToneError, match="gap"):
        tone.join(parts[:3])


def test_frames_outside_the_record_are_refused(parts):
    indices, means, _ = parts[3]
    with pytest.raises(tone.ToneError, match="outside"):
        tone.join(parts[:3] + [(indices + 1, means)])


def test_short_segment_is_refused():
    part = segment.plan(COUNT)[2]
    data = record.parse("short", whole_record.text(segment_columns(part, frames=part.frames - 1)), tone.COLUMNS)
    with pytest.raises(tone.ToneError, match="327 whole frames, 328 needed"):
        tone.measure_segment(data, part)


def test_code_errors_are_counted():
    part = segment.plan(COUNT)[1]
    assert measured(part, flip=200)[2] == 1
    assert measured(part, flip=3)[2] == 1
    # A segment started one frame late
    assert measured(part, shift=1)[2] > part.frames // 2


# IDEAL CODES OF THE KEPT WINDOW
def window_sums(frames=3 * segment.KEPT_FRAMES):
    """Sum of the bit-true levels of the tone over the kept window from each start frame."""
    levels = codes.bit_true_levels(2, frames)
    return np.convolve(levels, np.ones(segment.KEPT_FRAMES, dtype=np.int64), "valid")


def levels_sndr(first_kept):
    levels = codes.bit_true_levels(2, first_kept + segment.KEPT_FRAMES)[first_kept:]
    return tone.tone_sndr(levels.astype(float))


def test_ideal_pin_is_the_frame_mean_of_an_ideal_dac():
    # A record of the ideal DCT DAC, which settles in PH2 with a 10 ns time constant
    part = segment.Segment(0, 0, 8, 64)
    columns, _ = whole_record.make(codes.bit_true_therm(2, part.frames))
    _, means, _ = tone.measure_segment(whole_record.parse(columns), part)
    assert means == pytest.approx(tone.ideal_pin(2, part.first_kept, part.kept), abs=3e-3)


def test_balanced_window_reads_high():
    sums = window_sums()
    assert sums[segment.FIRST_KEPT] == 0
    assert tone.ideal_sqnr() == pytest.approx(85.06, abs=0.05)
    assert levels_sndr(segment.FIRST_KEPT) > 95
    later = segment.FIRST_KEPT + 1 + int(np.flatnonzero(sums[segment.FIRST_KEPT + 1:] == 0)[0])
    assert levels_sndr(later) > 95
    assert tone.ideal_sqnr(first_kept=later) > 64


@pytest.mark.parametrize("total", [1, -1])
def test_unbalanced_window_is_refused(total):
    sums = window_sums()
    first_kept = segment.FIRST_KEPT + int(np.flatnonzero(sums[segment.FIRST_KEPT:] == total)[0])
    # the modulator's own noise leaks through the rectangular window
    assert levels_sndr(first_kept) < 65
    message = f"kept frames {first_kept} to {first_kept + segment.KEPT_FRAMES - 1} sum to {total:+d},"
    with pytest.raises(tone.ToneError, match=re.escape(message)):
        tone.ideal_sqnr(first_kept=first_kept)


def test_bench_prints_no_figure_for_an_unbalanced_window(tmp_path, capsys):
    # A static word's kept levels are far from summing to zero
    write_segments(tmp_path)
    program = codes.static_program(3)
    total = int(codes.bit_true_levels(program, segment.FIRST_KEPT + segment.KEPT_FRAMES)[segment.FIRST_KEPT:].sum())
    assert runner.print_figures("tone", lambda: tone.evaluate(tmp_path, COUNT, program), tone.report, 0, 0) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert output.err.splitlines() == [
        f"tone: the levels of kept frames 64 to 1343 sum to {total:+d}, not zero, so the rectangular window "
        "would read the modulator's own noise as leakage; no figure"]


# WHOLE SCRIPT
def write_segments(folder, spoil=None):
    for part in segment.plan(COUNT):
        path = tone.segment_folder(folder, part)
        path.mkdir(parents=True)
        columns = segment_columns(part)
        if part.index == spoil:
            keep = columns["time"] < columns["time"][-1] - 100 * codes.SLOT_SECONDS
            columns = {name: values[keep] for name, values in columns.items() if name != "v(stoptime)"}
            columns["v(stoptime)"] = np.full(keep.sum(), segment_columns(part)["time"][-1])
        whole_record.write(path / tone.RECORD, columns)


def run(folder, action="measure"):
    return subprocess.run([sys.executable, "-m", "imacal.tone", action, "--segments", str(COUNT),
                           "--folder", str(folder)], cwd=ROOT, capture_output=True, text=True, timeout=300)


def test_script_prints_the_figures(tmp_path):
    write_segments(tmp_path)
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert "sndr_db = 60.00" in lines
    # the ideal DAC's pin for the bit-true codes of the kept frames
    assert "ideal_sqnr_db = 85.06" in lines
    assert "code_errors = 0" in lines
    assert "frames = 1280" in lines


@pytest.mark.parametrize("case", ["missing", "cut short"])
def test_script_prints_no_figure_for_a_bad_segment(tmp_path, case):
    write_segments(tmp_path, spoil=2 if case == "cut short" else None)
    if case == "missing":
        (tone.segment_folder(tmp_path, segment.plan(COUNT)[3]) / tone.RECORD).unlink()
    result = run(tmp_path)
    assert result.returncode != 0
    assert "sndr_db" not in result.stdout and "code_errors" not in result.stdout
    assert ("cannot read" if case == "missing" else "short of its stop time") in result.stderr


def cut_short(columns, frames_kept):
    """A record that stops inside frame frames_kept (counted from reset), its stop column unchanged."""
    takes = columns["time"][np.flatnonzero(np.diff((columns["v(take)"] > 0.6).astype(int)) > 0) + 1]
    keep = columns["time"] < takes[frames_kept] + 3 * codes.SLOT_SECONDS
    return {name: values[keep] for name, values in columns.items()}


def write_continued(folder, stopped=2, whole=100):
    """Segments whose segment `stopped` stopped after `whole` whole frames and went on in its rest folder."""
    write_segments(folder)
    part = segment.plan(COUNT)[stopped]
    path = tone.segment_folder(folder, part)
    whole_record.write(path / tone.RECORD, cut_short(segment_columns(part), whole))
    head, rest = tone.prepare_rest(path, part)
    whole_record.write(path / tone.REST / tone.RECORD, segment_columns(rest))
    return head, rest


def test_segment_stopped_early_goes_on_from_its_rest(tmp_path):
    head, rest = write_continued(tmp_path)
    assert tone.whole_frames(tone.segment_folder(tmp_path, head) / tone.RECORD) == 100
    assert (head.kept, rest.first_kept) == (92, head.first_kept + 92)
    assert (tone.segment_folder(tmp_path, head) / tone.REST / tone.INCLUDE).exists()
    figures, lines = tone.evaluate(tmp_path, COUNT)
    assert figures["frames"] == segment.KEPT_FRAMES and figures["code_errors"] == 0
    assert figures["sndr_db"] == pytest.approx(60.0, abs=0.1)
    assert sum("from rest/" in line for line in lines) == 1


def test_rest_without_its_record_gives_no_figure(tmp_path):
    head, _ = write_continued(tmp_path)
    (tone.segment_folder(tmp_path, head) / tone.REST / tone.RECORD).unlink()
    with pytest.raises((OSError, ValueError)):
        tone.evaluate(tmp_path, COUNT)


def test_rest_started_a_frame_late_is_caught(tmp_path):
    head, rest = write_continued(tmp_path)
    whole_record.write(tone.segment_folder(tmp_path, head) / tone.REST / tone.RECORD, segment_columns(rest, shift=1))
    assert tone.evaluate(tmp_path, COUNT)[0]["code_errors"] > rest.frames // 2


def test_prepare_writes_each_segment(tmp_path):
    result = run(tmp_path, "prepare")
    assert result.returncode == 0, result.stderr
    for part in segment.plan(COUNT):
        text = (tone.segment_folder(tmp_path, part) / tone.INCLUDE).read_text()
        assert text == segment.include_text(part)
        assert f"+first_frame={part.first_frame}" in text
