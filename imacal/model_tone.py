import argparse
import json
import sys
import tempfile
from pathlib import Path

import numpy as np

from imacal import codes, model, segment

# THE WHOLE-CIRCUIT TONE'S OWN CODES
# Program 2 of the bench wrapper in the fast mode from reset, without noise; the kept frames as the tone's.
MODE = "fast"
FIRST_KEPT = segment.FIRST_KEPT
KEPT = segment.KEPT_FRAMES


def run(parameters, folder, terms=model.TERMS):
    """Pin frame means of the tone's kept frames on the model with a sndr run's parameters.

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
    return result["pin"][FIRST_KEPT:]


def save(path, pin):
    np.savez(path, pin=np.asarray(pin, dtype=float), first_frame=FIRST_KEPT)


def main(argv=None):
    parser = argparse.ArgumentParser(description="The model on the whole-circuit tone's own codes.")
    parser.add_argument("--parameters", required=True, help="parameters.json of a sndr run")
    parser.add_argument("--out", required=True, help="the .npz to write: pin and first_frame")
    arguments = parser.parse_args(argv)
    try:
        parameters = json.loads(Path(arguments.parameters).read_text())
        with tempfile.TemporaryDirectory() as folder:
            pin = run(parameters, folder)
        save(arguments.out, pin)
    except (OSError, ValueError, KeyError, RuntimeError) as error:
        print(f"model_tone: {error}", file=sys.stderr)
        return 1
    from imacal import tone
    print(f"wrote {KEPT} frames from frame {FIRST_KEPT} to {arguments.out}")
    print(f"sndr_db = {tone.tone_sndr(pin):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
