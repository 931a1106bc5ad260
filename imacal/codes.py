import math
from dataclasses import dataclass
from functools import lru_cache

import numpy as np

from imacal import ntf

# PROGRAMS OF THE BENCH WRAPPER
# Program 1 holds one of the static words, chosen by the wrapper's +level; here it is (1, level).
FRAMES_PER_TONE = 1280
TONE_AMPLITUDE = 29204.0
STATIC_WORDS = (-29491, -14746, 0, 14746, 29491)
PROGRAMS = (0, 1, 2)

# BENCH CLOCK AND DAC
SLOT_SECONDS = 1 / 20.48e6
FRAME_SLOTS_SLOW = 40
FRAME_SLOTS_FAST = 8
UNITS = 8
VCM = 1.5
LEVEL_STEP = 0.3  # VREFP - VREFN over the eight units
RATIO = 4.0  # CF over the sum of the units

# THRESHOLDS
# Fractions of the own supply at the sampling instant: below LOW is 0, above HIGH is 1.
LOW = 0.2
HIGH = 0.8
END_TOLERANCE = 0.02  # of a slot
BIT_COLUMNS = tuple(f"v(xcore.b{index})" for index in range(UNITS))
CODE_COLUMNS = ("v(take)", "v(xcore.ph1_h)", "v(avdd)", "v(dvdd)") + BIT_COLUMNS


class CodeError(ValueError):
    pass


def static_program(level):
    """The program that holds static word number level."""
    if isinstance(level, bool) or level not in range(len(STATIC_WORDS)):
        raise ValueError(f"level must be one of 0 to {len(STATIC_WORDS) - 1}, got {level!r}")
    return (1, int(level))


def static_level(program):
    """The level of a static-word program, or None for another program."""
    return program[1] if isinstance(program, tuple) else None


def program_word(program, frame):
    """DIN that the wrapper presents while the frame counter holds frame, as imacal_cosim."""
    if isinstance(program, tuple) and len(program) == 2 and program[0] == 1 and program[1] in range(len(STATIC_WORDS)):
        return STATIC_WORDS[program[1]]
    if program == 1:
        raise ValueError("program 1 needs its level: use static_program(level)")
    if program == 2:
        # Same expression as the wrapper's, evaluated with the C library's sin.
        return math.floor(TONE_AMPLITUDE * math.sin(6.283185307179586 * frame / FRAMES_PER_TONE) + 0.5)
    if program == 0:
        return 0
    raise ValueError(f"unknown program {program!r}, expected one of {PROGRAMS}")


def program_words(program, count):
    return np.array([program_word(program, frame) for frame in range(count)], dtype=np.int64)


@lru_cache(maxsize=1)
def loop():
    return ntf.design()[2]


@lru_cache(maxsize=8)
def _bit_true(program, frames):
    levels, therms = ntf.logic_model(program_words(program, frames), loop())
    levels.setflags(write=False)
    therms.setflags(write=False)
    return levels, therms


def bit_true_levels(program, frames):
    """Quantizer levels, -4 to 4, of frames 0 to frames - 1 of one continuous run, frame 0 as in bit_true_therm."""
    if frames < 1:
        raise ValueError(f"frames must be positive, got {frames}")
    return _bit_true(program, int(frames))[0]


def bit_true_therm(program, frames):
    """THERM of frames 0 to frames - 1 of one continuous run, frame 0 at the first DIN_TAKE after reset."""
    if frames < 1:
        raise ValueError(f"frames must be positive, got {frames}")
    return _bit_true(program, int(frames))[1]


# RECORD CROSSINGS

def crossings(time, value, threshold, rising):
    """Times where value crosses threshold in one direction, linearly interpolated."""
    above = value > threshold
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    fraction = (threshold[index] - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def strobe_edges(time, value, supply):
    """Rising edges of a strobe, with hysteresis between LOW and HIGH of its supply.

    An edge counts once the strobe has been below LOW since the last one; its
    time is the crossing of half the supply.
    """
    state = np.where(value < LOW * supply, 0, np.where(value > HIGH * supply, 1, -1))
    resolved = np.flatnonzero(state >= 0)
    if resolved.size == 0:
        return np.array([])
    steps = np.flatnonzero((state[resolved][:-1] == 0) & (state[resolved][1:] == 1))
    edges = []
    half = 0.5 * supply
    for step in steps:
        first, last = resolved[step], resolved[step + 1]
        times = crossings(time[first:last + 1], value[first:last + 1], half[first:last + 1], True)
        edges.append(times[-1])
    return np.array(edges)


def interpolate(record, name, instants):
    return np.interp(instants, record.time, record[name])


@dataclass(frozen=True)
class Frames:
    starts: np.ndarray  # rising edge of DIN_TAKE
    ends: np.ndarray  # next rising edge, or the start plus the length of the frame before
    samples: np.ndarray  # middle of the PH1 pulse
    codes: np.ndarray  # THERM at the switches, bit i for unit i

    def __len__(self):
        return self.codes.size


def frame_codes(record):
    """Codes at the switches per frame of a whole-circuit record.

    Frames start at the rising edges of DIN_TAKE after reset. The eight bits are
    sampled in the middle of the frame's PH1 pulse. A frame counts when it is
    whole: its end is the next DIN_TAKE, or for the last frame its start plus the
    length of the frame before, which the record must reach.
    """
    for name in CODE_COLUMNS:
        record[name]
    time = record.time
    starts = strobe_edges(time, record["v(take)"], record["v(dvdd)"])
    if starts.size < 2:
        raise CodeError(f"{record.path}: {starts.size} rising edges of DIN_TAKE, two or more needed")
    # The bridges delay each edge by a fraction of a nanosecond, so a record that stops on the
    # clock edge ending its last frame still counts that frame.
    ends = np.append(starts[1:], starts[-1] + (starts[-1] - starts[-2]))
    if ends[-1] > time[-1] + END_TOLERANCE * SLOT_SECONDS:
        starts, ends = starts[:-1], ends[:-1]
    ends[-1] = min(ends[-1], time[-1])

    # DIN_TAKE is one slot wide
    falls = crossings(time, record["v(take)"], 0.5 * record["v(dvdd)"], False)
    following = np.searchsorted(falls, starts, side="right")
    widths = np.where(following < falls.size, falls[np.minimum(following, falls.size - 1)] - starts, np.inf)
    wrong = np.flatnonzero(np.abs(widths / SLOT_SECONDS - 1) > 0.1)
    if wrong.size:
        raise CodeError(f"{record.path}: DIN_TAKE of frame {wrong[0]} is {widths[wrong[0]] * 1e9:.2f} ns wide, "
                        f"not one slot of {SLOT_SECONDS * 1e9:.2f} ns")

    # PH1 PULSE OF EACH FRAME
    ph1 = record["v(xcore.ph1_h)"]
    half = 0.5 * record["v(avdd)"]
    rises = crossings(time, ph1, half, True)
    drops = crossings(time, ph1, half, False)
    samples = np.empty(starts.size)
    for frame, (start, end) in enumerate(zip(starts, ends)):
        rise = rises[(rises >= start) & (rises < end)]
        drop = drops[(drops >= start) & (drops < end)]
        if rise.size != 1 or drop.size != 1 or drop[0] <= rise[0]:
            raise CodeError(f"{record.path}: frame {frame} at {start * 1e6:.4f} us holds {rise.size} rising "
                            f"and {drop.size} falling PH1 edges, one pulse expected")
        samples[frame] = 0.5 * (rise[0] + drop[0])

    # BITS AT THE SAMPLING INSTANTS
    supply = interpolate(record, "v(avdd)", samples)
    codes = np.zeros(samples.size, dtype=np.int64)
    for bit, name in enumerate(BIT_COLUMNS):
        value = interpolate(record, name, samples) / supply
        between = np.flatnonzero((value > LOW) & (value < HIGH))
        if between.size:
            frame = between[0]
            raise CodeError(f"{record.path}: bit {bit} of frame {frame} sits at {value[frame]:.2f} of AVDD "
                            f"at {samples[frame] * 1e6:.4f} us, between the rails")
        codes |= (value >= HIGH).astype(np.int64) << bit
    return Frames(starts, ends, samples, codes)


def code_errors(codes, program, first_frame=0):
    """Frames whose code differs from the continuous bit-true run, by absolute frame index.

    codes[k] is the code of the k-th frame after reset, which is absolute frame
    first_frame + k of the continuous run.
    """
    codes = np.asarray(codes, dtype=np.int64)
    if codes.ndim != 1 or codes.size == 0:
        raise ValueError("no codes to compare")
    if first_frame < 0:
        raise ValueError(f"first_frame must not be negative, got {first_frame}")
    reference = bit_true_therm(program, first_frame + codes.size)[first_frame:]
    return int(np.count_nonzero(codes != reference))


# IDEAL DCT DAC

def ones(codes):
    codes = np.asarray(codes, dtype=np.int64)
    if np.any((codes < 0) | (codes >= 1 << UNITS)):
        raise ValueError("codes must lie in 0..255")
    return np.array([bin(int(code)).count("1") for code in codes.ravel()]).reshape(codes.shape)


def dac_levels(codes):
    return VCM + LEVEL_STEP * (ones(codes) - UNITS // 2)


def ideal_output(codes, initial, ratio=RATIO):
    """VO after each frame's PH2: VO[n] = (V_dac[n] + a VO[n-1]) / (1 + a), from VO[-1] = initial."""
    levels = dac_levels(codes)
    output = np.empty(levels.size)
    previous = float(initial)
    for frame, level in enumerate(levels):
        previous = (level + ratio * previous) / (1 + ratio)
        output[frame] = previous
    return output


def transfer_errors(pin, ideal, ratio=RATIO):
    """Error of each frame's charge transfer at the pin: d[n] = (1 + a) e[n] - a e[n-1], e = pin - ideal.

    A charge error that comes back every frame moves VO through the DCT's pole,
    e[n] = (d + a e[n-1]) / (1 + a), so e reaches d only after tens of frames
    while d is d from the first frame. Entry n is the error of frame n + 1.
    """
    pin = np.asarray(pin, dtype=float)
    ideal = np.asarray(ideal, dtype=float)
    if pin.ndim != 1 or pin.shape != ideal.shape:
        raise ValueError(f"pin and ideal need one value a frame each, got shapes {pin.shape} and {ideal.shape}")
    if pin.size < 2:
        raise ValueError(f"transfer errors need two or more frames, got {pin.size}")
    if not np.all(np.isfinite(pin)):
        raise ValueError("the pin holds a value that is not a number")
    error = pin - ideal
    return (1 + ratio) * error[1:] - ratio * error[:-1]


# PIN PER FRAME

def interval_means(time, value, starts, stops):
    """Mean of a piecewise-linear record over each interval [start, stop)."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    starts = np.asarray(starts, dtype=float)
    stops = np.asarray(stops, dtype=float)
    if np.any(stops <= starts):
        raise ValueError("every interval must have a positive length")
    if starts.size and (starts.min() < time[0] or stops.max() > time[-1]):
        raise ValueError("an interval lies outside the record")
    area = np.concatenate([[0.0], np.cumsum(np.diff(time) * 0.5 * (value[1:] + value[:-1]))])

    def integral(instants):
        index = np.clip(np.searchsorted(time, instants, side="right") - 1, 0, time.size - 2)
        point = np.interp(instants, time, value)
        return area[index] + (instants - time[index]) * 0.5 * (value[index] + point)

    return (integral(stops) - integral(starts)) / (stops - starts)


def pin_last_slot(record, frames, column="v(out)"):
    """Mean of the pin over the last slot of each frame, the end of PH2, where VO has settled."""
    return interval_means(record.time, record[column], frames.ends - SLOT_SECONDS, frames.ends)


def pin_frame_mean(record, frames, column="v(out)"):
    return interval_means(record.time, record[column], frames.starts, frames.ends)


# HANN WINDOW OVER FRAMES

def hann_weights(count):
    """Hann window sampled at frame centres: zero weight just outside both ends."""
    if count < 2:
        raise ValueError(f"a window needs two or more frames, got {count}")
    return 1 - np.cos(2 * np.pi * (np.arange(count) + 0.5) / count)


def window_mean(values, first, count):
    """Hann-weighted mean of one value a frame over frames first to first + count - 1."""
    values = np.asarray(values, dtype=float)
    if first < 0 or first + count > values.size:
        raise ValueError(f"window of frames {first} to {first + count - 1} outside the {values.size} frames recorded")
    weights = hann_weights(count)
    return float(np.dot(weights, values[first:first + count]) / weights.sum())


def window_means(pin, ideal, first, count):
    """Hann-weighted means of the measured pin and of the ideal VO over frames first to first + count - 1."""
    return window_mean(pin, first, count), window_mean(ideal, first, count)
