import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from imacal import ntf  # noqa: E402

RTL_FILES = [
    ROOT / "rtl" / name
    for name in (
        "imacal_sync.sv",
        "imacal_phase.sv",
        "imacal_modulator.sv",
        "imacal_dwa.sv",
        "imacal_logic.sv",
    )
]
WRAPPER = ROOT / "benches" / "imacal_cosim.sv"
FRAME_SLOTS = {0: 40, 1: 8}
PH1_SLOTS = {0: range(1, 19), 1: range(1, 3)}
PH2_SLOTS = {0: range(20, 40), 1: range(4, 8)}
SPEED_LATENCY_EDGES = 3  # two synchroniser flops, then the frame edge


def build(directory, testbench, wrapper=None):
    """Compile a testbench of tests/ with the RTL, and with the bench wrapper when one is given."""
    directory = Path(directory)
    output = directory / (Path(testbench).stem + ".vvp")
    sources = [ROOT / "tests" / testbench] + ([Path(wrapper)] if wrapper else []) + RTL_FILES
    command = ["iverilog", "-g2012", "-I", str(ROOT / "rtl"), "-o", str(output), *map(str, sources)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not output.exists():
        raise RuntimeError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return output


def simulate(vvp, arguments, timeout=300):
    result = subprocess.run(["vvp", "-n", str(vvp), *arguments], capture_output=True, text=True, timeout=timeout)
    if result.returncode != 0 or "FATAL" in result.stdout or "ERROR" in result.stdout:
        raise RuntimeError(f"vvp failed ({result.returncode}):\n{result.stdout}{result.stderr}")
    return result.stdout


def run_frames(vvp, directory, words, speed=0, speed_change=-1, slot_log=False, name="run", reset_at=-1):
    """Simulate len(words) frames; returns THERM and level per frame and the per-slot outputs."""
    directory = Path(directory)
    words_path = directory / f"{name}.words"
    frame_path = directory / f"{name}.frames"
    slot_path = directory / f"{name}.slots"
    words_path.write_text("".join(f"{int(word) & 0xFFFF:04x}\n" for word in words))
    arguments = [f"+words={words_path}", f"+frames={len(words)}", f"+frame_log={frame_path}",
                 f"+speed={speed}", f"+speed_change={speed_change}", f"+reset_at={reset_at}"]
    if slot_log:
        arguments.append(f"+slot_log={slot_path}")
    simulate(vvp, arguments)

    therms = []
    levels = []
    for line in frame_path.read_text().split("\n"):
        if line.strip():
            therm, level = line.split()
            therms.append(int(therm, 16))
            levels.append(int(level))
    if len(therms) != len(words):
        raise RuntimeError(f"{len(therms)} frames logged for {len(words)} words")
    slots = None
    if slot_log:
        slots = np.loadtxt(slot_path, dtype=int, ndmin=2)
    return np.array(therms), np.array(levels), slots


def model_mismatches(words, therms, levels, loop=None, reset_at=-1):
    """Frames where the RTL differs from the bit-true loop and DWA model.

    After a reset at frame reset_at the model starts again from its reset state with the words that follow.
    """
    if reset_at > 0:
        before = model_mismatches(words[:reset_at], therms[:reset_at], levels[:reset_at], loop)
        after = model_mismatches(words[reset_at:], therms[reset_at:], levels[reset_at:], loop)
        return tuple(np.concatenate([early, late + reset_at]) for early, late in zip(before, after))
    model_levels, model_therms = ntf.logic_model(words, loop)
    level_misses = np.flatnonzero(model_levels != levels)
    therm_misses = np.flatnonzero(model_therms != therms)
    return level_misses, therm_misses


# RECOVERY FROM OVERLOAD
# Once the input is back in range, the levels averaged over a tone period follow the words averaged
# the same way. A modulator stuck in saturation misses by whole levels.
RECOVERY_FRAMES = 1280
RECOVERY_LIMIT = 0.05  # levels


def recovery_failures(words, levels, first):
    """Frames from first on where the running mean of the levels leaves that of the input."""
    words = np.asarray(words, dtype=float)[first:] / ntf.LEVEL_COUNTS
    levels = np.asarray(levels, dtype=float)[first:]
    if words.size < 2 * RECOVERY_FRAMES:
        raise ValueError(f"{words.size} frames after the overload, {2 * RECOVERY_FRAMES} needed")
    kernel = np.ones(RECOVERY_FRAMES) / RECOVERY_FRAMES
    # The level of frame n answers the word taken one frame earlier.
    difference = np.convolve(levels[1:], kernel, "valid") - np.convolve(words[:-1], kernel, "valid")
    return [f"frame {first + index}: running mean {value:+.3f} levels off the input"
            for index, value in enumerate(difference) if abs(value) > RECOVERY_LIMIT][:10]


def phase_failures(slots, speed_changes=()):
    """Check each frame's slot pattern; slots rows are din_take, ph1, ph2, speed_q, speed per clock."""
    failures = []
    starts = np.flatnonzero(slots[:, 0] == 1)
    if starts.size < 2:
        return ["fewer than two frames logged"]
    if np.any(slots[: starts[0], 1:3]):
        failures.append("PH1 or PH2 high before the first frame")

    for number, (start, end) in enumerate(zip(starts[:-1], starts[1:])):
        frame = slots[start:end]
        mode = frame[0, 3]
        if np.any(frame[:, 3] != mode):
            failures.append(f"frame {number}: SPEED_Q changes inside the frame")
        if len(frame) != FRAME_SLOTS[mode]:
            failures.append(f"frame {number}: {len(frame)} slots in mode {mode}")
            continue
        expected_ph1 = np.isin(np.arange(len(frame)), PH1_SLOTS[mode]).astype(int)
        expected_ph2 = np.isin(np.arange(len(frame)), PH2_SLOTS[mode]).astype(int)
        expected_take = (np.arange(len(frame)) == 0).astype(int)
        if np.any(frame[:, 1] != expected_ph1):
            failures.append(f"frame {number}: PH1 slots {np.flatnonzero(frame[:, 1]).tolist()}")
        if np.any(frame[:, 2] != expected_ph2):
            failures.append(f"frame {number}: PH2 slots {np.flatnonzero(frame[:, 2]).tolist()}")
        if np.any(frame[:, 0] != expected_take):
            failures.append(f"frame {number}: DIN_TAKE slots {np.flatnonzero(frame[:, 0]).tolist()}")
    if np.any(slots[:, 1] & slots[:, 2]):
        failures.append("PH1 and PH2 high together")

    # SPEED_Q follows SPEED at the first frame start three or more edges after it moved
    speed_edges = np.flatnonzero(np.diff(slots[:, 4]) != 0) + 1
    for edge in speed_edges:
        candidates = starts[starts >= edge + SPEED_LATENCY_EDGES - 1]
        if candidates.size == 0:
            failures.append(f"no frame start after SPEED moved at slot {edge}")
            continue
        follow = candidates[0]
        if slots[follow, 3] != slots[edge, 4]:
            failures.append(f"SPEED_Q did not take SPEED at the frame start at slot {follow}")
        if np.any(slots[edge:follow, 3] != slots[edge - 1, 3]):
            failures.append(f"SPEED_Q moved before the frame start at slot {follow}")
    return failures


def run_wrapper(vvp, directory, program, frames, plusargs=(), name=None):
    """THERM per frame of the bench wrapper, from the first DIN_TAKE after reset."""
    directory = Path(directory)
    frame_path = directory / f"{name or f'program{program}'}.frames"
    simulate(vvp, [f"+program={program}", f"+frames={frames}", f"+frame_log={frame_path}", *plusargs])
    therms = [int(line, 16) for line in frame_path.read_text().split()]
    if len(therms) != frames:
        raise RuntimeError(f"{len(therms)} frames logged, {frames} asked for")
    return np.array(therms)


# BENCH CASES

def bench_cases(seed=20480):
    """Stimuli of the logic bench: each is compared with the model frame by frame."""
    rng = np.random.default_rng(seed)
    static_words = [0, 1, -1, 16384, -16384, 31500, ntf.FULL_SCALE, -ntf.FULL_SCALE - 1, -32000, 0]
    return [
        {"name": "sine_fast", "words": ntf.sine_words(-1, 5, 3000), "speed": 1, "speed_change": 1500,
         "slot_log": True},
        {"name": "sine_slow", "words": ntf.sine_words(-0.5, 1, 600), "speed": 0, "speed_change": 300,
         "slot_log": True},
        {"name": "static", "words": np.repeat(static_words, 400), "speed": 1, "speed_change": -1,
         "slot_log": False},
        {"name": "random", "words": rng.integers(-32768, 32768, 1500), "speed": 1, "speed_change": -1,
         "slot_log": False},
        # full scale beyond the stable range, then a tone at -1 dBFS
        {"name": "overload", "words": np.concatenate([np.tile(np.repeat([ntf.FULL_SCALE, -ntf.FULL_SCALE - 1], 300), 3),
                                                      ntf.sine_words(-1, 3, 3840)]),
         "speed": 1, "speed_change": -1, "slot_log": False, "recovery_from": 1800 + 256},
        {"name": "reset", "words": ntf.sine_words(-1, 2, 2560), "speed": 1, "speed_change": -1,
         "slot_log": False, "reset_at": 1000},
    ]


def run_case(vvp, directory, case, loop=None):
    reset_at = case.get("reset_at", -1)
    therms, levels, slots = run_frames(vvp, directory, case["words"], case["speed"], case["speed_change"],
                                       case["slot_log"], case["name"], reset_at)
    level_misses, therm_misses = model_mismatches(case["words"], therms, levels, loop, reset_at)
    phases = phase_failures(slots) if slots is not None else []
    if "recovery_from" in case:
        phases += recovery_failures(case["words"], levels, case["recovery_from"])
    return {"level_misses": level_misses, "therm_misses": therm_misses, "phase_failures": phases,
            "levels": levels, "slots": slots}
