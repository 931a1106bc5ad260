import subprocess
import sys
from pathlib import Path

import pytest

import whole_record
from imacal import codes, levels, segment

FRAMES = levels.LEAD_IN + levels.WINDOW


def word_columns(level, error_mv=0.0, speed=1, codes_of=None, frames=FRAMES):
    """Record of one word's run: the ideal DCT from the word's settled start, with an error added to the pin."""
    program = codes.static_program(level if codes_of is None else codes_of)
    therms = codes.bit_true_therm(program, levels.FIRST_FRAME + frames)[levels.FIRST_FRAME:]
    start = segment.initial_output(codes.static_program(level), levels.FIRST_FRAME)
    columns, _ = whole_record.make(therms, speed=speed, initial=start)
    columns["v(out)"] = columns["v(out)"] + 1e-3 * error_mv
    return columns


def write_words(folder, errors_mv, speed=1, **options):
    for level, error in enumerate(errors_mv):
        path = levels.word_folder(folder, level)
        path.mkdir(parents=True, exist_ok=True)
        whole_record.write(path / levels.RECORD, word_columns(level, error, speed, **options))
    return folder


# FIGURES
def test_ideal_words_read_zero(tmp_path):
    figures, lines = levels.evaluate(write_words(tmp_path, [0, 0, 0, 0, 0]))
    assert figures["error_mv"] == pytest.approx(0, abs=0.01)
    assert figures["code_errors"] == 0
    assert figures["frames"] == 5 * FRAMES
    # settled at the start, the ideal pin is near the word's own level too, less the shaped
    # quantisation noise that an 8-frame window leaves (6.4 mV), against 270 mV after a step
    assert figures["raw_error_mv"] < 10
    assert len(lines) == 5


@pytest.mark.parametrize("errors, worst", [
    ([2, 0, 0, 0, 7], 7),
    ([7, 0, 0, 0, 2], 7),
    ([0, -9, 0, 4, 0], 9),
    ([0, 4, 0, -9, 0], 9),
])
def test_worst_word_is_picked(tmp_path, errors, worst):
    assert levels.evaluate(write_words(tmp_path, errors))[0]["error_mv"] == pytest.approx(worst, abs=0.01)


def test_slow_mode_words(tmp_path):
    figures = levels.evaluate(write_words(tmp_path, [0, 0, 3, 0, 0], speed=0))[0]
    assert figures["error_mv"] == pytest.approx(3, abs=0.01)


def test_error_keeps_its_sign(tmp_path):
    write_words(tmp_path, [0, 0, -4, 0, 0])
    _, lines = levels.evaluate(tmp_path)
    assert "error -4.000 mV" in lines[2]


def test_raw_error_is_against_the_word_level():
    assert levels.word_level(0) == pytest.approx(1.5 - 1.2 * 29491 / 32768)
    assert levels.word_level(2) == pytest.approx(1.5)
    assert levels.word_level(4) == pytest.approx(1.5 + 1.2 * 29491 / 32768)


# CODE CHECK
def test_codes_of_another_word_are_code_errors(tmp_path):
    write_words(tmp_path, [0, 0, 0, 0, 0])
    path = levels.word_folder(tmp_path, 3)
    whole_record.write(path / levels.RECORD, word_columns(3, codes_of=4))
    assert levels.evaluate(tmp_path)[0]["code_errors"] > FRAMES // 2


# FAILURES
def test_short_record_fails(tmp_path):
    write_words(tmp_path, [0, 0, 0, 0, 0])
    path = levels.word_folder(tmp_path, 1)
    whole_record.write(path / levels.RECORD, word_columns(1, frames=FRAMES - 2))
    with pytest.raises(ValueError):
        levels.evaluate(tmp_path)


def test_missing_word_fails(tmp_path):
    write_words(tmp_path, [0, 0, 0, 0, 0])
    (levels.word_folder(tmp_path, 4) / levels.RECORD).unlink()
    with pytest.raises((OSError, ValueError)):
        levels.evaluate(tmp_path)


# DECK LINES
@pytest.mark.parametrize("speed", [0, 1])
def test_prepare_loads_each_word(tmp_path, speed):
    folders = levels.prepare(tmp_path, speed)
    assert [folder.name for folder in folders] == [f"word{level}" for level in range(5)]
    for level, folder in enumerate(folders):
        text = (folder / levels.INCLUDE).read_text()
        assert f'"+level={level}"' in text
        assert f'"+first_frame={levels.FIRST_FRAME}"' in text
        assert f'"+word={codes.STATIC_WORDS[level]}"' in text
        assert f"stop={segment.stop_time(FRAMES, speed):.6e}" in text
        start = segment.initial_output(codes.static_program(level), levels.FIRST_FRAME)
        assert f"v(xcore.vo)={start:.6f}" in text
        # 64 frames of the word leave its DCT settled
        assert abs(start - levels.word_level(level)) < 0.02


# THE COMMAND
def test_command_without_signoff_gives_no_figure(tmp_path):
    command = Path(levels.__file__).resolve().parent.parent / "benches" / "levels_words.py"
    result = subprocess.run([sys.executable, str(command)], capture_output=True, text=True,
                            env={"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode != 0 and "error_mv" not in result.stdout
