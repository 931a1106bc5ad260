from dataclasses import dataclass

import numpy as np

from imacal import codes, ntf

# The run folder holds a link to the logic's image (runner.write_spiceinit).
COSIM = "imacal_cosim.vvp"

# TONE RECORD
TONE_PROGRAM = 2
FIRST_KEPT = 64  # absolute frame of the first kept frame
KEPT_FRAMES = 1280
LEAD_IN = 8  # the bias and amplifiers settle from reset within four frames

# FRAME TIMING OF THE DECKS
# RST_N rises at 150 ns; the third rising clock edge after it, at six slots, starts frame 0,
# which runs slow (40 slots) in both modes because SPEED is synchronised from reset.
FIRST_EDGE_SLOTS = 6
FIRST_FRAME_SLOTS = 40
FRAME_SLOTS = {0: 40, 1: 8}
EDGE_MARGIN = 2e-9  # the bridges' delay and edge after the clock edge


@dataclass(frozen=True)
class Segment:
    index: int
    first_frame: int  # absolute frame at the first DIN_TAKE after reset
    lead_in: int
    kept: int

    @property
    def first_kept(self):
        return self.first_frame + self.lead_in

    @property
    def frames(self):
        return self.lead_in + self.kept


def plan(count, kept=KEPT_FRAMES, first_kept=FIRST_KEPT, lead_in=LEAD_IN):
    """Split the kept frames into count segments side by side, each with its own lead-in."""
    if isinstance(count, bool) or int(count) != count or not 1 <= count <= kept:
        raise ValueError(f"segment count must be an integer from 1 to {kept}, got {count!r}")
    if lead_in < 0 or first_kept < lead_in:
        raise ValueError(f"the first kept frame {first_kept} leaves no room for {lead_in} lead-in frames")
    bounds = first_kept + np.round(np.linspace(0, kept, int(count) + 1)).astype(int)
    return [Segment(index, int(start) - lead_in, lead_in, int(stop - start))
            for index, (start, stop) in enumerate(zip(bounds[:-1], bounds[1:]))]


def split(part, whole_frames):
    """The head that a record cut short after whole_frames whole frames holds, and the segment that goes on from it.

    The head keeps the kept frames that the record holds whole; the rest has a lead-in of its own before the
    first kept frame that the head lacks.
    """
    kept = min(max(int(whole_frames) - part.lead_in, 0), part.kept)
    head = Segment(part.index, part.first_frame, part.lead_in, kept)
    rest = Segment(part.index, part.first_kept + kept - part.lead_in, part.lead_in, part.kept - kept)
    return head, rest


@dataclass(frozen=True)
class State:
    """Registers of the logic and the wrapper at the frame edge that starts first_frame."""

    first_frame: int
    x1: int
    x2: int
    x3: int
    word: int  # DIN taken in the frame before
    pointer: int  # DWA pointer

    def plusargs(self):
        return [f"+first_frame={self.first_frame}", f"+x1={self.x1}", f"+x2={self.x2}", f"+x3={self.x3}",
                f"+word={self.word}", f"+pointer={self.pointer}"]


def state_at(program, first_frame):
    """Bit-true state of absolute frame first_frame, from one continuous run after reset."""
    if isinstance(first_frame, bool) or int(first_frame) != first_frame or first_frame < 0:
        raise ValueError(f"first_frame must be a whole number of frames, got {first_frame!r}")
    first_frame = int(first_frame)
    loop = codes.loop()
    modulator = ntf.Modulator(loop)
    dwa = ntf.Dwa()
    steps = first_frame
    words = codes.program_words(program, steps)

    # The word taken in frame f enters the loop at the edge that starts frame f + 1.
    word = 0
    for frame in range(steps):
        dwa.step(modulator.step(word))
        word = int(words[frame])

    for value, width in zip(modulator.state, loop.widths):
        if not -(1 << (width - 1)) <= value < 1 << (width - 1):
            raise ValueError(f"state {modulator.state} exceeds the register widths {loop.widths}")
    return State(first_frame, *modulator.state, word, dwa.pointer)


def initial_output(program, first_frame, initial=codes.VCM):
    """Ideal VO before absolute frame first_frame, from VO = initial at reset."""
    if first_frame == 0:
        return float(initial)
    therms = codes.bit_true_therm(program, first_frame)
    return float(codes.ideal_output(therms, initial)[-1])


def initial_conditions(program, first_frame):
    """Node voltages for the deck's .ic at the start of a segment: VG at its virtual ground."""
    output = initial_output(program, first_frame)
    return {"xcore.vo": output, "xcore.vg": codes.VCM, "out": output}


def stop_time(frames, speed=1):
    """Transient stop time that holds frames whole frames after reset."""
    if frames < 1:
        raise ValueError(f"frames must be positive, got {frames}")
    slots = FIRST_EDGE_SLOTS + FIRST_FRAME_SLOTS + (frames - 1) * FRAME_SLOTS[speed]
    return slots * codes.SLOT_SECONDS + EDGE_MARGIN


def model_line(state, cosim=COSIM, delay="100p", level=None):
    plusargs = state.plusargs() + ([] if level is None else [f"+level={level}"])
    arguments = " ".join(f'"{argument}"' for argument in [str(cosim), *plusargs])
    return f".model logic d_cosim simulation=\"ivlng\" sim_args=[{arguments}] delay={delay}"


def include_text(segment, program=TONE_PROGRAM, cosim=COSIM, speed=1):
    """Deck lines of one segment: its frames, the logic with the loaded state and the DCT state."""
    state = state_at(program, segment.first_frame)
    conditions = initial_conditions(program, segment.first_frame)
    return "\n".join([
        f"* segment {segment.index}: absolute frames {segment.first_frame} to "
        f"{segment.first_frame + segment.frames - 1}, kept from {segment.first_kept}",
        f".param first_frame={segment.first_frame} lead_in={segment.lead_in} kept={segment.kept} "
        f"stop={stop_time(segment.frames, speed):.6e}",
        model_line(state, cosim, level=codes.static_level(program)),
        ".ic " + " ".join(f"v({node})={value:.6f}" for node, value in conditions.items()),
        "",
    ])
