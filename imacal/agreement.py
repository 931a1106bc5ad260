import numpy as np

from imacal import codes

LEVELS = 9
BIAS_FRAMES = 4  # lead-in at the code before the run's first, for the bias, the references and the DCT's start
FRAMES_PER_CODE = 3  # the first carries the step and is not averaged
AVERAGED = (1, 2)  # frames of each code that are averaged
FRAME_SECONDS = 40 * codes.SLOT_SECONDS  # slow mode
RUNS = ((0, 4), (5, 8))  # first and last code of each transistor run; the runs go side by side


def lead_code(first):
    """The code of a run's lead-in frames: the one before its first code, so each code is still a step up."""
    return max(first - 1, 0)


def code_sequence(first=0, last=LEVELS - 1):
    """Thermometer codes a frame for one run: the lead-in, then first to last each for FRAMES_PER_CODE frames.

    Code k sets units 0 to k - 1, so the transistors and the model use the same units.
    """
    if not 0 <= first <= last < LEVELS:
        raise ValueError(f"codes {first} to {last} are not a run of the nine")
    ones = [lead_code(first)] * BIAS_FRAMES + [level for level in range(first, last + 1)
                                                for _ in range(FRAMES_PER_CODE)]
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


def code_levels(pin, first=0, last=LEVELS - 1):
    """The settled output of codes first to last, from one pin value a frame of code_sequence(first, last)."""
    expected = code_sequence(first, last).size
    pin = np.asarray(pin, dtype=float)
    if pin.shape != (expected,):
        raise ValueError(f"{pin.size} frames of the pin, {expected} needed")
    levels = transfer_levels(pin)
    result = []
    for level in range(first, last + 1):
        start = BIAS_FRAMES + (level - first) * FRAMES_PER_CODE
        # entry n of levels is frame n + 1
        result.append(np.mean([levels[start + frame - 1] for frame in AVERAGED]))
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
