"""In-band SNDR of the whole-circuit tone run, read from ngspice's wrdata file."""

import os
import sys

import numpy as np

from imacal.spectrum import sndr_db

FRAME_SECONDS = 390.625e-9
FRAMES = 1280
TONE_BIN = 1
BAND_BINS = 5


def read_wrdata(path):
    """Time and value columns of an ngspice wrdata file."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path}: not a table of numbers ({error})") from error
    if data.shape[0] < 2 or data.shape[1] < 2:
        raise ValueError(f"{path}: needs two columns and two rows, has shape {data.shape}")
    return data[:, 0], data[:, 1]


def frame_means(time, value, frame_seconds, frames):
    """Mean of a uniformly sampled record over each of the first whole frames."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    steps = np.diff(time)
    if steps.size == 0 or np.any(steps <= 0):
        raise ValueError("time must rise")
    if np.ptp(steps) > 1e-6 * steps.mean():
        raise ValueError("time steps are not uniform; linearize the record first")

    # Drop the last sample so each sample stands for one step of time.
    index = np.floor((time[:-1] - time[0]) / frame_seconds + 1e-9).astype(int)
    if index[-1] + 1 < frames:
        raise ValueError(f"record holds {index[-1] + 1} frames, {frames} needed")
    keep = index < frames
    counts = np.bincount(index[keep], minlength=frames)
    sums = np.bincount(index[keep], weights=value[:-1][keep], minlength=frames)
    return sums / counts


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    time, value = read_wrdata(os.path.join(folder, "tone_out.txt"))
    samples = frame_means(time, value, FRAME_SECONDS, FRAMES)
    print(f"sndr_db = {sndr_db(samples, TONE_BIN, BAND_BINS, window='none'):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"tone: {error}", file=sys.stderr)
        sys.exit(1)
