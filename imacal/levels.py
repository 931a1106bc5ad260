from pathlib import Path

from imacal import codes, record, segment

RECORD = "whole_record.txt"
INCLUDE = "word.inc"
COLUMNS = codes.CODE_COLUMNS + ("v(out)",)

# WORD RUNS
# Each static word runs from reset with the logic loaded at the word's frame 64 of the bit-true loop
# and the DCT at its ideal state there, so that the pin starts settled: 0.8^64 of the step from
# midscale is left. Frame 0 after reset is slow and frames 1 and 2 carry the fast mode's change of
# bias, so the Hann window holds frames 4 to 11, both halves of the DWA's alternation equally.
FIRST_FRAME = 64
LEAD_IN = 4
WINDOW = 8
LEVELS = tuple(range(len(codes.STATIC_WORDS)))


class LevelsError(ValueError):
    pass


def word_part(level):
    return segment.Segment(level, FIRST_FRAME, LEAD_IN, WINDOW)


def word_folder(base, level):
    return Path(base) / f"word{level}"


def word_level(level):
    """The pin voltage that the static word stands for."""
    return codes.VCM + codes.LEVEL_STEP * 4 * codes.STATIC_WORDS[level] / 32768


def prepare(base, speed):
    """Write each word's folder with the deck lines that start it settled."""
    folders = []
    for level in LEVELS:
        folder = word_folder(base, level)
        folder.mkdir(parents=True, exist_ok=True)
        text = segment.include_text(word_part(level), codes.static_program(level), speed=speed)
        (folder / INCLUDE).write_text(text)
        folders.append(folder)
    return folders


def measure(data, level):
    """Averaged pin, its ideal level for the codes applied, and the code errors of one word's record."""
    part = word_part(level)
    program = codes.static_program(level)
    frames = codes.frame_codes(data)
    if len(frames) < part.frames:
        raise LevelsError(f"{data.path}: {len(frames)} whole frames, {part.frames} needed")
    pin = codes.pin_last_slot(data, frames)
    ideal = codes.ideal_output(frames.codes, segment.initial_output(program, FIRST_FRAME))
    measured, reference = codes.window_means(pin, ideal, LEAD_IN, WINDOW)
    errors = codes.code_errors(frames.codes, program, FIRST_FRAME)
    return measured, reference, errors, len(frames)


def evaluate(base):
    """Figures of the five word runs under base, and one line a word."""
    worst = worst_raw = 0.0
    errors = frames = 0
    lines = []
    for level in LEVELS:
        data = record.read(word_folder(base, level) / RECORD, COLUMNS)
        measured, reference, word_errors, word_frames = measure(data, level)
        error = 1e3 * (measured - reference)
        raw = 1e3 * (measured - word_level(level))
        lines.append(f"word {codes.STATIC_WORDS[level]}: pin {measured:.5f} V, ideal {reference:.5f} V, "
                     f"error {error:.3f} mV, raw error {raw:.3f} mV, {word_errors} code errors")
        worst = max(worst, abs(error))
        worst_raw = max(worst_raw, abs(raw))
        errors += word_errors
        frames += word_frames
    figures = {"error_mv": worst, "raw_error_mv": worst_raw, "code_errors": errors, "frames": frames}
    return figures, lines


def report(figures, lines):
    values = [f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}"
              for name, value in figures.items()]
    return "\n".join([*lines, *values])

