import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from imacal import codes, record  # noqa: E402

RECORD = "whole_record.txt"
COLUMNS = codes.CODE_COLUMNS + ("v(out)", "i(vavdd)")

# MIDSCALE
# Frame 0 after reset is a slow frame in either mode, and in the fast mode frames 1 and 2 carry the
# change of bias. The error is the charge-transfer error, which needs no wait for the DCT's pole;
# a Hann window of four frames weighs both halves of the DWA's alternation equally.
MIDSCALE_FIRST = 4
MIDSCALE_FRAMES = 4

# SPEED TOGGLED
# The last eight frames, all in one mode, give the error once the mode has changed twice.
TOGGLE_FRAMES = 8


def read(folder):
    data = record.read(Path(folder) / RECORD, COLUMNS)
    return data, codes.frame_codes(data)


def midscale(data, frames):
    """Pin error at the midscale word and AVDD current over the same whole frames."""
    pin = codes.pin_last_slot(data, frames)
    ideal = codes.ideal_output(frames.codes, codes.VCM)
    errors = codes.transfer_errors(pin, ideal)
    # entry n of errors is frame n + 1
    error = codes.window_mean(errors, MIDSCALE_FIRST - 1, MIDSCALE_FRAMES)
    last = MIDSCALE_FIRST + MIDSCALE_FRAMES - 1
    current = codes.interval_means(data.time, data["i(vavdd)"], frames.starts[MIDSCALE_FIRST:MIDSCALE_FIRST + 1],
                                   frames.ends[last:last + 1])[0]
    return {
        "error_mv": 1e3 * error,
        "idd_ua": -1e6 * current,
        "code_errors": codes.code_errors(frames.codes, 0),
        "frames": len(frames),
    }


def toggle(data, frames):
    """Mode changes seen in the frame lengths, the largest pin error and the error at the end."""
    pin = codes.pin_last_slot(data, frames)
    ideal = codes.ideal_output(frames.codes, codes.VCM)
    slots = np.rint((frames.ends - frames.starts) / codes.SLOT_SECONDS).astype(int)
    if len(frames) < TOGGLE_FRAMES + 2:
        raise ValueError(f"{len(frames)} whole frames, {TOGGLE_FRAMES + 2} or more needed")
    # frame 0 is slow in either mode, so changes count from frame 1
    changes = int(np.count_nonzero(slots[2:] != slots[1:-1]))
    errors = codes.transfer_errors(pin, ideal)
    return {
        "error_mv": 1e3 * codes.window_mean(errors, errors.size - TOGGLE_FRAMES, TOGGLE_FRAMES),
        "peak_mv": 1e3 * float(np.max(np.abs(pin[1:] - ideal[1:]))),
        "mode_changes": changes,
        "slow_frames": int(np.count_nonzero(slots[1:] == codes.FRAME_SLOTS_SLOW)),
        "fast_frames": int(np.count_nonzero(slots[1:] == codes.FRAME_SLOTS_FAST)),
        "code_errors": codes.code_errors(frames.codes, 0),
        "frames": len(frames),
    }


def main(argv):
    if len(argv) != 2 or argv[1] not in ("midscale", "toggle"):
        print("usage: whole_post.py midscale|toggle", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        data, frames = read(folder)
        figures = midscale(data, frames) if argv[1] == "midscale" else toggle(data, frames)
    except (ValueError, OSError) as error:
        print(f"{argv[1]}: {error}; no figure", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
