import os
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from imacal import record  # noqa: E402

RECORD = "thd_out.txt"
POINTS = 4000
SPAN_SECONDS = 2e-3  # two periods at 1 kHz
HARMONICS = range(2, 10)
LEAKAGE_LIMIT_DB = -60.0


class RecordError(Exception):
    pass


def read_raw_record(path):
    """The pin on a uniform grid of whole periods ending at the stop time, from a raw named record."""
    try:
        data = record.read(path, ["v(out)"])
    except record.RecordError as error:
        raise RecordError(str(error)) from error
    step = SPAN_SECONDS / POINTS
    grid = data.stop_time - step * numpy.arange(POINTS - 1, -1, -1)
    if data.time[0] > grid[0] + 1e-3 * step:
        raise RecordError(f"{path} starts at {data.time[0]:.9g} s, after the first point of the "
                          f"analysis grid at {grid[0]:.9g} s")
    return grid, numpy.interp(grid, data.time, data["v(out)"])


def thd_dbc(value):
    """Harmonics 2 to 9 against the fundamental, for a record of whole periods."""
    spectrum = numpy.abs(numpy.fft.rfft(value - numpy.mean(value)))
    fundamental = int(numpy.argmax(spectrum[1:])) + 1
    if fundamental * max(HARMONICS) >= len(value) // 2:
        raise RecordError("the ninth harmonic lies above half the sample rate")

    # A record of whole periods leaves nothing beside the fundamental.
    beside = max(spectrum[fundamental - 1] if fundamental > 1 else 0.0, spectrum[fundamental + 1])
    if 20 * numpy.log10(beside / spectrum[fundamental] + 1e-300) > LEAKAGE_LIMIT_DB:
        raise RecordError("the record is not a whole number of periods")

    harmonic_power = sum(spectrum[fundamental * order] ** 2 for order in HARMONICS)
    return 10 * numpy.log10(harmonic_power / spectrum[fundamental] ** 2 + 1e-300)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        _, value = read_raw_record(Path(folder) / RECORD)
        result = thd_dbc(value)
    except RecordError as error:
        print(error, file=sys.stderr)
        return 1
    print(f"thd_dbc = {result:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
