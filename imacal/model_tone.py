import argparse
import json
import sys
import tempfile
from pathlib import Path

import numpy as np

from imacal import codes, model, segment, tone, tone_bins

# THE WHOLE-CIRCUIT TONE'S OWN CODES
# Program 2 of the bench wrapper in the fast mode from reset, without noise; the kept frames as the tone's.
MODE = "fast"
FIRST_KEPT = segment.FIRST_KEPT
KEPT = segment.KEPT_FRAMES


def run(parameters, folder, terms=model.TERMS):
    """Frame means of the pin and of VO over the tone's kept frames on the model with a sndr run's parameters.

    Line n of the model's record is frame n - 1 after reset; its codes must be the bit-true run's.
    """
    frames = FIRST_KEPT + KEPT
    words = codes.program_words(segment.TONE_PROGRAM, frames)
    text = model.parameter_text(parameters["charge"], parameters["buffer"], MODE, noise=False,
                                terms=tuple(term for term in terms if term != "noise"))
    result = model.run_tone(folder, text, MODE, words=words)
    if result["out_of_range"]:
        raise RuntimeError(f"the model left its tables in {result['out_of_range']} look-ups")
    expected = codes.ones(codes.bit_true_therm(segment.TONE_PROGRAM, frames))
    wrong = np.flatnonzero(result["ones"] != expected)
    if wrong.size:
        raise RuntimeError(f"frame {wrong[0]}: the model's code holds {result['ones'][wrong[0]]} units, "
                           f"the bit-true run {expected[wrong[0]]}")
    return result["pin"][FIRST_KEPT:], result["vo_mean"][FIRST_KEPT:]


def run_segments(parameters, folder, count, terms=model.TERMS):
    """The same frame means with the model started as the tone's segments are.

    Each segment of the tone starts its deck at its first frame with VO at its ideal value, VG at VCM and the
    pin at VO (segment.initial_conditions), and its lead-in of 8 frames doesn't forget that state wholly: the
    DCT keeps about 0.8 of an error a frame. The model run a segment at a time from the same state carries
    the same starts, so that a comparison sees the model's equations and not the segments' presets.
    """
    text = model.parameter_text(parameters["charge"], parameters["buffer"], MODE, noise=False,
                                terms=tuple(term for term in terms if term != "noise"))
    therm = codes.bit_true_therm(segment.TONE_PROGRAM, FIRST_KEPT + KEPT)
    pin = np.full(KEPT, np.nan)
    vo = np.full(KEPT, np.nan)
    for part in segment.plan(count):
        start = segment.initial_conditions(segment.TONE_PROGRAM, part.first_frame)
        frames = slice(part.first_frame, part.first_frame + part.frames)
        result = model.run_codes(Path(folder) / f"segment{part.index}", text, therm[frames], start["xcore.vo"],
                                 name="segment", vg=start["xcore.vg"])
        if result["out_of_range"]:
            raise RuntimeError(f"segment {part.index}: the model left its tables in {result['out_of_range']} look-ups")
        kept = slice(part.first_kept - FIRST_KEPT, part.first_kept - FIRST_KEPT + part.kept)
        pin[kept] = result["pin"][part.lead_in:]
        vo[kept] = result["vo_mean"][part.lead_in:]
    if np.any(np.isnan(pin)):
        raise RuntimeError(f"the {count} segments leave {np.count_nonzero(np.isnan(pin))} kept frames out")
    return pin, vo


def save(path, pin, vo):
    """A frame record in the tone's own format, so that tone_bins compares it with a tone run's."""
    tone_bins.save_frames(path, FIRST_KEPT + np.arange(KEPT), pin, vo, tone.ideal_pin(first_kept=FIRST_KEPT, kept=KEPT))


def main(argv=None):
    parser = argparse.ArgumentParser(description="The model on the whole-circuit tone's own codes.")
    parser.add_argument("--parameters", required=True, help="parameters.json of a sndr run")
    parser.add_argument("--out", required=True, help="the frame record to write, frames.npz of tone_bins")
    parser.add_argument("--segments", type=int, default=None,
                        help="run the model in the tone's segments, of this count, from their presets")
    arguments = parser.parse_args(argv)
    try:
        parameters = json.loads(Path(arguments.parameters).read_text())
        with tempfile.TemporaryDirectory() as folder:
            if arguments.segments:
                pin, vo = run_segments(parameters, folder, arguments.segments)
            else:
                pin, vo = run(parameters, folder)
        save(arguments.out, pin, vo)
    except (OSError, ValueError, KeyError, RuntimeError) as error:
        print(f"model_tone: {error}", file=sys.stderr)
        return 1
    print(f"wrote {KEPT} frames from frame {FIRST_KEPT} to {arguments.out}")
    print(f"sndr_db = {tone.tone_sndr(pin):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
