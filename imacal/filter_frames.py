import numpy as np

from imacal import record

FRAME_COLUMN = "v(frameperiod)"
SLOT_COLUMN = "v(slotperiod)"

# The frame and slot columns are constant sources, solved with the rest (1e-13 seen on the stop time).
CONSTANT_TOLERANCE = 1e-8


class FrameError(ValueError):
    pass


def constant(data, column):
    values = data[column]
    if values[0] <= 0 or np.ptp(values) > CONSTANT_TOLERANCE * values[0]:
        raise FrameError(f"{data.path}: column {column} must hold one positive time")
    return float(values[0])


def read(path, columns):
    """A block record of the filter with its frame and slot columns, checked to reach its stop time."""
    try:
        return record.read(path, list(columns) + [FRAME_COLUMN, SLOT_COLUMN])
    except record.RecordError as error:
        raise FrameError(str(error)) from error


def frame_samples(data, columns, count):
    """Each column once a frame, in the middle of slot 0 (every switch of the filter open), over the last
    count frames whose sample lies inside the record."""
    frame = constant(data, FRAME_COLUMN)
    slot = constant(data, SLOT_COLUMN)
    last = int(np.floor((data.time[-1] - slot / 2) / frame + 1e-9))
    first = last - count + 1
    if first < 0:
        raise FrameError(f"{data.path}: the record holds {last + 1} frames, {count} needed")
    instants = np.arange(first, last + 1) * frame + slot / 2
    if instants[0] < data.time[0]:
        raise FrameError(f"{data.path}: the record starts at {data.time[0]:.9g} s, after frame {first}")
    return {column: np.interp(instants, data.time, data[column]) for column in columns}


def tone(values, cycles):
    """Complex amplitude of a tone of whole cycles in a record of frame samples."""
    values = np.asarray(values, dtype=float)
    if isinstance(cycles, bool) or int(cycles) != cycles or not 0 < cycles < values.size / 2:
        raise FrameError(f"{cycles!r} cycles in {values.size} samples is no whole tone below half the rate")
    phase = np.exp(-2j * np.pi * int(cycles) * np.arange(values.size) / values.size)
    return 2 * np.sum(values * phase) / values.size
