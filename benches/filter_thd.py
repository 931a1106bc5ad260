import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from imacal import filter_frames  # noqa: E402

RECORD = "filter_thd.txt"
PERIOD_FRAMES = 1280
HARMONICS = range(2, 10)
INPUT_V = 1.0695
INPUT_TOLERANCE = 0.01


def harmonics(path):
    """Amplitudes of vf at the tone and its harmonics 2 to 9, from one period of frame samples."""
    data = filter_frames.read(path, ["v(vo)", "v(vf)"])
    samples = filter_frames.frame_samples(data, ["v(vo)", "v(vf)"], PERIOD_FRAMES)
    source = abs(filter_frames.tone(samples["v(vo)"], 1))
    if abs(source / INPUT_V - 1) > INPUT_TOLERANCE:
        raise filter_frames.FrameError(f"{path}: the input tone is {source:.4g} V, not {INPUT_V} V")
    return {order: abs(filter_frames.tone(samples["v(vf)"], order)) for order in [1, *HARMONICS]}


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        amplitude = harmonics(Path(folder) / RECORD)
    except filter_frames.FrameError as error:
        print(error, file=sys.stderr)
        return 1
    fundamental = amplitude[1]
    power = sum(amplitude[order] ** 2 for order in HARMONICS)
    print(f"tone_v = {fundamental:.6f}")
    for order in (2, 3):
        print(f"h{order}_dbc = {20 * np.log10(amplitude[order] / fundamental + 1e-300):.2f}")
    print(f"thd_dbc = {10 * np.log10(power / fundamental ** 2 + 1e-300):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
