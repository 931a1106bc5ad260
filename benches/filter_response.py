import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from imacal import filter_frames  # noqa: E402

RECORD = "filter_response.txt"
WINDOW_FRAMES = 256
BAND_EDGE_CYCLES = 1  # fs/256 over the window
QUARTER_RATE_CYCLES = 64  # fs/4 over the window
# Each tone is 0.5 V at VO; a tone read far weaker means a lost or wrong input.
LEAST_INPUT_V = 0.4


def gains(path):
    """The filter's gain (vf over vo, complex) at fs/256 and at fs/4, from the frame samples of the window."""
    data = filter_frames.read(path, ["v(vo)", "v(vf)"])
    samples = filter_frames.frame_samples(data, ["v(vo)", "v(vf)"], WINDOW_FRAMES)
    result = []
    for cycles in (BAND_EDGE_CYCLES, QUARTER_RATE_CYCLES):
        source = filter_frames.tone(samples["v(vo)"], cycles)
        if abs(source) < LEAST_INPUT_V:
            raise filter_frames.FrameError(f"{path}: the input tone of {cycles} cycles is {abs(source):.3g} V")
        result.append(filter_frames.tone(samples["v(vf)"], cycles) / source)
    return result


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        band_edge, quarter_rate = gains(Path(folder) / RECORD)
    except filter_frames.FrameError as error:
        print(error, file=sys.stderr)
        return 1
    band_edge_db = 20 * np.log10(abs(band_edge))
    print(f"band_edge_db = {band_edge_db:.5f}")
    print(f"droop_db = {abs(band_edge_db):.5f}")
    print(f"attenuation_db = {-20 * np.log10(abs(quarter_rate) + 1e-300):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
