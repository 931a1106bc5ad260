import io

import numpy as np

from imacal import codes, record

SLOT = codes.SLOT_SECONDS
AVDD = 3.3
DVDD = 1.2
EDGE = 0.2e-9
TAKE_DELAY = 0.3e-9
SHIFTER_DELAY = 2e-9
SETTLE_TAU = 10e-9
FAST = {"slots": 8, "ph1": (1, 3), "ph2": 4}
SLOW = {"slots": 40, "ph1": (1, 19), "ph2": 20}


def frame_layout(frames, first_edge, speed):
    """Start time and slot map of each frame: the first frame after reset runs slow in both modes.

    speed is one mode for every later frame, or a list of modes for frames 1 on.
    """
    modes = list(speed) if isinstance(speed, (list, tuple)) else [speed] * (frames - 1)
    if len(modes) < frames - 1:
        raise ValueError(f"{len(modes)} modes for {frames - 1} frames after the first")
    layouts = [SLOW] + [FAST if mode else SLOW for mode in modes[:frames - 1]]
    starts = first_edge + SLOT * np.concatenate([[0], np.cumsum([layout["slots"] for layout in layouts[:-1]])])
    return starts, layouts


def digital(points, low, high, initial=0):
    """Breakpoints of a logic signal with EDGE-long ramps, from (time, level) changes."""
    times = [0.0]
    values = [high if initial else low]
    level = initial
    for time, new in points:
        if new == level:
            continue
        times += [time, time + EDGE]
        values += [high if level else low, high if new else low]
        level = new
    return np.array(times), np.array(values)


def make(frame_codes, pin=None, speed=1, first_edge=268.55e-9, initial=codes.VCM, tail_slots=0,
         bit_override=None, drop_ph1=None, extra_columns=None):
    """A whole-circuit record as the decks write it, for the given code per frame.

    pin gives the pin voltage per frame, held over the whole frame; without it the
    pin follows the ideal DCT DAC, settling in PH2 with SETTLE_TAU. bit_override
    (frame, bit, fraction of AVDD) parks one bit between the rails in one frame;
    drop_ph1 removes one frame's PH1 pulse.
    """
    frame_codes = np.asarray(frame_codes, dtype=int)
    frames = frame_codes.size
    starts, layouts = frame_layout(frames, first_edge, speed)
    stop = starts[-1] + layouts[-1]["slots"] * SLOT + tail_slots * SLOT

    # EVENTS
    take = []
    ph1 = []
    bits = [[] for _ in range(codes.UNITS)]
    ph2_starts = []
    for frame, (start, layout) in enumerate(zip(starts, layouts)):
        take += [(start + TAKE_DELAY, 1), (start + SLOT + TAKE_DELAY, 0)]
        if frame != drop_ph1:
            first, last = layout["ph1"]
            ph1 += [(start + first * SLOT + SHIFTER_DELAY, 1), (start + last * SLOT + SHIFTER_DELAY, 0)]
        for bit in range(codes.UNITS):
            bits[bit].append((start + SHIFTER_DELAY, (frame_codes[frame] >> bit) & 1))
        ph2_starts.append(start + layout["ph2"] * SLOT + SHIFTER_DELAY)
    signals = {"v(take)": digital(take, 0, DVDD), "v(xcore.ph1_h)": digital(ph1, 0, AVDD)}
    for bit in range(codes.UNITS):
        signals[f"v(xcore.b{bit})"] = digital(bits[bit], 0, AVDD)

    # TIME POINTS
    breakpoints = np.concatenate([times for times, _ in signals.values()] + [ph2_starts, starts])
    uniform = np.arange(0, stop, SLOT / 8)
    time = np.unique(np.concatenate([uniform, breakpoints, breakpoints + EDGE / 2, [stop]]))
    time = time[time <= stop]

    columns = {"time": time}
    for name, (times, values) in signals.items():
        columns[name] = np.interp(time, times, values)
    if bit_override is not None:
        frame, bit, fraction = bit_override
        inside = (time > starts[frame] + SHIFTER_DELAY + EDGE) & (time < starts[frame] + 3 * SLOT + SHIFTER_DELAY)
        columns[f"v(xcore.b{bit})"][inside] = fraction * AVDD

    # PIN
    if pin is not None:
        index = np.clip(np.searchsorted(starts, time, side="right") - 1, 0, frames - 1)
        columns["v(out)"] = np.where(time < starts[0], pin[0], np.asarray(pin, dtype=float)[index])
    else:
        ideal = codes.ideal_output(frame_codes, initial)
        previous = np.concatenate([[initial], ideal[:-1]])
        index = np.searchsorted(ph2_starts, time, side="right") - 1
        settling = np.exp(-(time - np.asarray(ph2_starts)[np.maximum(index, 0)]) / SETTLE_TAU)
        value = ideal[np.maximum(index, 0)] + (previous[np.maximum(index, 0)] - ideal[np.maximum(index, 0)]) * settling
        columns["v(out)"] = np.where(index < 0, initial, value)

    columns["v(avdd)"] = np.full(time.size, AVDD)
    columns["v(dvdd)"] = np.full(time.size, DVDD)
    columns.update(extra_columns or {})
    columns["v(stoptime)"] = np.full(time.size, stop)
    return columns, starts


def text(columns):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    stream = io.StringIO()
    np.savetxt(stream, table, fmt="% .12e", header=" ".join(f"{name:<19}" for name in names), comments=" ")
    return stream.getvalue()


def write(path, columns):
    path.write_text(text(columns))
    return path


def parse(columns, path="synthetic.txt"):
    return record.parse(path, text(columns), codes.CODE_COLUMNS)
