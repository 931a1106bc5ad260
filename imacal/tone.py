import argparse
import os
import sys
from pathlib import Path

import numpy as np

from imacal import codes, record, segment
from imacal.record import STOP_COLUMN
from imacal.spectrum import sndr_db

RECORD = "whole_record.txt"
INCLUDE = "segment.inc"
# A segment stopped early goes on in this folder inside its own, from its first kept frame that is missing.
REST = "rest"
TONE_BIN = 1
BAND_BINS = 5
HELD_SHARE = 0.5  # of a fast frame before PH2
COLUMNS = codes.CODE_COLUMNS + ("v(out)",)


class ToneError(ValueError):
    pass


def segment_folder(base, part):
    return Path(base) / f"segment{part.index}"


def whole_frames(path):
    """Whole frames of a record that may stop short of its stop time; 0 for one that can't be read."""
    try:
        return len(codes.frame_codes(record.read(path, COLUMNS, stop_column=None)))
    except (OSError, ValueError):
        return 0


def prepare_rest(folder, part, program=segment.TONE_PROGRAM):
    """Split a segment whose record stopped early; write the rest's include in its folder when it has frames."""
    head, rest = segment.split(part, whole_frames(Path(folder) / RECORD))
    path = Path(folder) / REST
    path.mkdir(exist_ok=True)
    if rest.kept:
        (path / INCLUDE).write_text(segment.include_text(rest, program))
    return head, rest


def measure_segment(data, part, program=segment.TONE_PROGRAM, column="v(out)"):
    """Absolute frame indices and frame means of a column over a segment's kept frames, and its code errors.

    Code errors are counted over every whole frame of the record, lead-in included.
    """
    frames = codes.frame_codes(data)
    if len(frames) < part.frames:
        raise ToneError(f"{data.path}: {len(frames)} whole frames, {part.frames} needed "
                        f"({part.lead_in} lead-in and {part.kept} kept)")
    errors = codes.code_errors(frames.codes, program, part.first_frame)
    means = codes.pin_frame_mean(data, frames, column)[part.lead_in:part.frames]
    indices = part.first_kept + np.arange(part.kept)
    return indices, means, errors


def join(parts, first_kept=segment.FIRST_KEPT, kept=segment.KEPT_FRAMES):
    """One record of exactly the kept frames, each once, ordered by absolute frame index."""
    if not parts:
        raise ToneError("no segments to join")
    indices = np.concatenate([np.asarray(part[0]) for part in parts])
    values = np.concatenate([np.asarray(part[1], dtype=float) for part in parts])
    if indices.size != values.size:
        raise ToneError("segment indices and values differ in length")
    counts = np.bincount(indices - first_kept, minlength=kept) if np.all(indices >= first_kept) else None
    if counts is None or counts.size != kept:
        raise ToneError(f"frames outside {first_kept} to {first_kept + kept - 1}")
    if np.any(counts > 1):
        raise ToneError(f"frame {first_kept + int(np.flatnonzero(counts > 1)[0])} is kept twice: segments overlap")
    if np.any(counts == 0):
        raise ToneError(f"frame {first_kept + int(np.flatnonzero(counts == 0)[0])} is missing: gap between segments")
    order = np.argsort(indices)
    return values[order]


def tone_sndr(samples):
    return sndr_db(samples, TONE_BIN, BAND_BINS, window="none")


def ideal_pin(program=segment.TONE_PROGRAM, first_kept=segment.FIRST_KEPT, kept=segment.KEPT_FRAMES):
    """Frame means of an ideal DAC's pin over the kept frames, for the bit-true codes from reset.

    The pin holds the last frame's VO until PH2, half way through a fast frame, and this frame's VO after it.
    """
    return _held_pin(codes.bit_true_therm(program, first_kept + kept), first_kept)


def _held_pin(therm, first_kept):
    if first_kept < 1:
        raise ValueError(f"the first kept frame must follow reset's frame 0, got {first_kept}")
    output = codes.ideal_output(therm, codes.VCM)
    return HELD_SHARE * output[first_kept - 1:-1] + (1 - HELD_SHARE) * output[first_kept:]


def ideal_sqnr(program=segment.TONE_PROGRAM, first_kept=segment.FIRST_KEPT, kept=segment.KEPT_FRAMES):
    """tone_sndr of an ideal DAC's pin over the kept frames; a window whose levels do not sum to zero is refused.

    We measure the ideal DAC's pin, not the levels: the DCT's VO need not end the window where it started either,
    which the levels don't show (85 dB against 100 dB over the bench's kept frames).
    """
    therm = codes.bit_true_therm(program, first_kept + kept)
    total = int((codes.ones(therm[first_kept:]) - codes.UNITS // 2).sum())
    if total:
        raise ToneError(f"the levels of kept frames {first_kept} to {first_kept + kept - 1} sum to {total:+d}, "
                        "not zero, so the rectangular window would read the modulator's own noise as leakage")
    return tone_sndr(_held_pin(therm, first_kept))


def segment_pieces(part, path):
    """A segment's records: (piece, record, stop column), its head and then its rest when it stopped early."""
    if not (path / REST).is_dir():
        return [(part, path / RECORD, STOP_COLUMN)]
    # the record stopped early: its whole frames, then the rest's own record
    head, rest = segment.split(part, whole_frames(path / RECORD))
    return [(head, path / RECORD, None)] + ([(rest, path / REST / RECORD, STOP_COLUMN)] if rest.kept else [])


def kept_means(folder, count, column, program=segment.TONE_PROGRAM, ran=None):
    """Frame means of a column over the kept frames, in frame order, with their total code errors.

    ran, when given, reads the first ran of the count segments alone: a check run's record.
    """
    plan = segment.plan(count)[:ran]
    parts = []
    errors = 0
    for part in plan:
        for piece, name, stop in segment_pieces(part, segment_folder(folder, part)):
            data = record.read(name, COLUMNS + (column,), stop_column=stop)
            indices, means, part_errors = measure_segment(data, piece, program, column)
            parts.append((indices, means))
            errors += part_errors
    return join(parts, plan[0].first_kept, sum(part.kept for part in plan)), errors


def evaluate(folder, count, program=segment.TONE_PROGRAM):
    """Read every segment's record under folder and return the figures and one line per segment."""
    parts = []
    lines = []
    errors = 0
    for part in segment.plan(count):
        pieces = segment_pieces(part, segment_folder(folder, part))
        for piece, name, stop in pieces:
            data = record.read(name, COLUMNS, stop_column=stop)
            indices, means, part_errors = measure_segment(data, piece, program)
            parts.append((indices, means))
            errors += part_errors
            lines.append(f"segment {part.index}: frames {piece.first_frame} to {piece.first_frame + piece.frames - 1}, "
                         f"kept from {piece.first_kept}, {part_errors} code errors"
                         + ("" if len(pieces) == 1 else f", from {name.parent.name}/{name.name}"))
    samples = join(parts)
    figures = {"sndr_db": tone_sndr(samples), "ideal_sqnr_db": ideal_sqnr(program), "code_errors": errors,
               "frames": samples.size}
    return figures, lines


def report(figures, lines):
    """Text of the segment lines and the figures, one `name = value` a line."""
    return "\n".join([*lines, f"sndr_db = {figures['sndr_db']:.2f}",
                      f"ideal_sqnr_db = {figures['ideal_sqnr_db']:.2f}", f"code_errors = {figures['code_errors']}",
                      f"frames = {figures['frames']}"])


def prepare(folder, count, program=segment.TONE_PROGRAM):
    """Write each segment's folder with the deck lines that start it at its first frame."""
    for part in segment.plan(count):
        path = segment_folder(folder, part)
        path.mkdir(parents=True, exist_ok=True)
        (path / INCLUDE).write_text(segment.include_text(part, program))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Prepare or measure the segments of the whole-circuit tone.")
    parser.add_argument("action", choices=["prepare", "measure"])
    parser.add_argument("--segments", type=int, required=True)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    arguments = parser.parse_args(argv)
    try:
        if arguments.action == "prepare":
            prepare(arguments.folder, arguments.segments)
            return 0
        figures, lines = evaluate(arguments.folder, arguments.segments)
    except (OSError, ValueError) as error:
        print(f"tone: {error}", file=sys.stderr)
        return 1
    print(report(figures, lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
