import numpy as np

from imacal import codes

LEVELS = 9
BIAS_FRAMES = 4  # at code 0, for the bias and the references
FRAMES_PER_CODE = 3  # the first carries the step and is not averaged
AVERAGED = (1, 2)  # frames of each code that are averaged
FRAME_SECONDS = 40 * codes.SLOT_SECONDS  # slow mode


def code_sequence():
    """Thermometer codes a frame: code 0 for the bias frames, then 0 to 8 each for FRAMES_PER_CODE frames.

    Code k sets units 0 to k - 1, so the transistors and the model use the same units.
    """
    ones = [0] * BIAS_FRAMES + [level for level in range(LEVELS) for _ in range(FRAMES_PER_CODE)]
    return np.array([(1 << count) - 1 for count in ones], dtype=int)


def transfer_levels(pin, ratio=codes.RATIO):
    """Each frame's DAC level seen from the pin: L[n] = (1 + a) p[n] - a p[n-1], entry n for frame n + 1.

    A held code gives its settled output from the first frame, where the pin itself keeps
    a/(1 + a) of its remaining error a frame, and a lag of the buffer in proportion to the
    frame's VO step cancels while the code is held.
    """
    pin = np.asarray(pin, dtype=float)
    if pin.ndim != 1 or pin.size < 2:
        raise ValueError(f"transfer levels need two or more frames, got shape {pin.shape}")
    if not np.all(np.isfinite(pin)):
        raise ValueError("the pin holds a value that is not a number")
    return (1 + ratio) * pin[1:] - ratio * pin[:-1]


def code_levels(pin):
    """The settled output of each of the nine codes, from one pin value a frame of code_sequence()."""
    expected = code_sequence().size
    pin = np.asarray(pin, dtype=float)
    if pin.shape != (expected,):
        raise ValueError(f"{pin.size} frames of the pin, {expected} needed")
    levels = transfer_levels(pin)
    result = []
    for level in range(LEVELS):
        first = BIAS_FRAMES + level * FRAMES_PER_CODE
        # entry n of levels is frame n + 1
        result.append(np.mean([levels[first + frame - 1] for frame in AVERAGED]))
    return np.array(result)


def frame_pins(time, pin, frames, start=0.0):
    """Mean of the pin over the last slot of each slow frame, where VO and the pin have settled in PH2."""
    ends = start + FRAME_SECONDS * np.arange(1, frames + 1)
    return codes.interval_means(time, pin, ends - codes.SLOT_SECONDS, ends)


def largest_error(measured, modelled):
    """The largest difference of the two sets of code levels, with its code, in volts."""
    measured = np.asarray(measured, dtype=float)
    modelled = np.asarray(modelled, dtype=float)
    if measured.shape != (LEVELS,) or modelled.shape != (LEVELS,):
        raise ValueError(f"nine levels a side needed, got {measured.shape} and {modelled.shape}")
    if not (np.all(np.isfinite(measured)) and np.all(np.isfinite(modelled))):
        raise ValueError("a level is not a number")
    difference = modelled - measured
    code = int(np.argmax(np.abs(difference)))
    return float(difference[code]), code
