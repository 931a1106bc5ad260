import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from imacal import filter_frames  # noqa: E402

RECORD = "filter_ripple.txt"
WINDOW_FRAMES = 8
GRID_POINTS_A_FRAME = 512
COLUMNS = {"v(vf)": "ripple_uv", "v(input)": "input_ripple_uv", "v(out)": "pin_ripple_uv"}


def ripple(path):
    """rms of each node over the last whole frames, its mean and straight trend taken away: with VO held,
    everything left lies at fs and its harmonics, above 2 fc."""
    data = filter_frames.read(path, list(COLUMNS))
    frame = filter_frames.constant(data, filter_frames.FRAME_COLUMN)
    end = np.floor(data.time[-1] / frame + 1e-9) * frame
    start = end - WINDOW_FRAMES * frame
    if start < data.time[0]:
        raise filter_frames.FrameError(f"{path}: the record holds less than {WINDOW_FRAMES} frames")
    grid = start + (np.arange(WINDOW_FRAMES * GRID_POINTS_A_FRAME) + 0.5) * frame / GRID_POINTS_A_FRAME
    result = {}
    for column in COLUMNS:
        value = np.interp(grid, data.time, data[column])
        trend = np.polyval(np.polyfit(grid - start, value, 1), grid - start)
        result[column] = np.sqrt(np.mean((value - trend) ** 2))
    return result


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        result = ripple(Path(folder) / RECORD)
    except filter_frames.FrameError as error:
        print(error, file=sys.stderr)
        return 1
    for column, name in COLUMNS.items():
        print(f"{name} = {result[column] * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
