import importlib.util
import shutil
import subprocess
import sys

import numpy as np
import pytest

import logic_harness
import whole_record
from imacal import codes, ntf, segment

ROOT = logic_harness.ROOT
FAULTS = ROOT / "tests" / "faults"


@pytest.fixture(scope="module")
def wrapper_vvp(tmp_path_factory):
    directory = tmp_path_factory.mktemp("cosim")
    return logic_harness.build(directory, "cosim_tb.sv", logic_harness.WRAPPER), directory


def patched_copy(directory, relative, patch):
    """Copy one project file under directory and apply a deliberate test bug to the copy."""
    target = directory / relative
    target.parent.mkdir(parents=True, exist_ok=True)
    shutil.copy(ROOT / relative, target)
    result = subprocess.run(["patch", "-p1", "-d", str(directory), "-i", str(patch)], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return target


# PLAN
@pytest.mark.parametrize("count", [4, 5, 6, 8, 24])
def test_plan_covers_every_kept_frame_once(count):
    parts = segment.plan(count)
    kept = np.concatenate([part.first_kept + np.arange(part.kept) for part in parts])
    assert sorted(kept) == list(range(segment.FIRST_KEPT, segment.FIRST_KEPT + segment.KEPT_FRAMES))
    assert all(part.first_frame == part.first_kept - segment.LEAD_IN for part in parts)


def test_plan_of_four():
    parts = segment.plan(4)
    # eight lead-in frames before each quarter of the 1280 kept frames, the first kept being frame 64
    assert [part.first_frame for part in parts] == [56, 376, 696, 1016]
    assert [part.frames for part in parts] == [328] * 4


def test_split_of_a_segment_stopped_early():
    part = segment.plan(4)[1]  # frames 376 to 703, kept from 384
    head, rest = segment.split(part, 100)
    assert (head.first_frame, head.lead_in, head.kept) == (376, 8, 92)
    assert (rest.first_frame, rest.first_kept, rest.kept) == (468, 476, 228)
    assert head.kept + rest.kept == part.kept and rest.first_kept == head.first_kept + head.kept
    # no kept frame yet: the rest is the segment itself; every frame there: nothing is left
    assert segment.split(part, 5)[1] == part
    assert segment.split(part, 400)[1].kept == 0


@pytest.mark.parametrize("count", [0, 1281, 2.5, True])
def test_plan_refuses_a_bad_count(count):
    with pytest.raises(ValueError):
        segment.plan(count)


# STATE
def test_state_of_frame_zero_is_the_reset_state():
    assert segment.state_at(2, 0) == segment.State(0, 0, 0, 0, 0, 0)


@pytest.mark.parametrize("first_frame", [1, 2, 33, 352, 991])
def test_state_continues_the_continuous_run(first_frame):
    # Stepping on from the state must give the continuous run's THERM, shifted by first_frame.
    state = segment.state_at(2, first_frame)
    modulator = ntf.Modulator(codes.loop())
    modulator.state = [state.x1, state.x2, state.x3]
    dwa = ntf.Dwa()
    dwa.pointer = state.pointer
    words = codes.program_words(2, first_frame + 40)
    word = state.word
    therms = []
    for frame in range(first_frame, first_frame + 40):
        therms.append(dwa.step(modulator.step(word)))
        word = int(words[frame])
    assert codes.code_errors(therms, 2, first_frame) == 0
    assert codes.code_errors(therms, 2, first_frame + 1) > 20


def test_state_refuses_a_bad_frame():
    for first_frame in (-1, 2.5):
        with pytest.raises(ValueError):
            segment.state_at(2, first_frame)


def test_initial_output():
    assert segment.initial_output(2, 0) == codes.VCM
    therms = codes.bit_true_therm(2, 352)
    assert segment.initial_output(2, 352) == pytest.approx(codes.ideal_output(therms, codes.VCM)[-1])
    # The pin follows the -1 dBFS tone with the DCT's lag of a few frames
    tone = codes.VCM + 1.2 * 29204 / 32768 * np.sin(2 * np.pi * 352 / 1280)
    assert segment.initial_output(2, 352) == pytest.approx(tone, abs=0.01)
    conditions = segment.initial_conditions(2, 352)
    assert conditions["xcore.vo"] == conditions["out"] == segment.initial_output(2, 352)
    assert conditions["xcore.vg"] == codes.VCM


def test_include_text():
    part = segment.plan(4)[1]
    text = segment.include_text(part)
    state = segment.state_at(2, 376)
    assert f".param first_frame=376 lead_in=8 kept=320 stop={segment.stop_time(328):.6e}" in text
    assert f'"+first_frame=376" "+x1={state.x1}" "+x2={state.x2}" "+x3={state.x3}" ' \
           f'"+word={state.word}" "+pointer={state.pointer}"' in text
    assert "+level" not in text
    assert f"v(xcore.vo)={segment.initial_output(2, 376):.6f}" in text


@pytest.mark.parametrize("speed", [0, 1])
def test_stop_time_holds_the_frames(speed):
    therms = codes.bit_true_therm(2, 30)
    columns, starts = whole_record.make(therms, speed=speed, first_edge=6 * codes.SLOT_SECONDS)
    end = columns["time"][-1]
    assert end < segment.stop_time(30, speed) < end + 0.1 * codes.SLOT_SECONDS
    # 352 fast frames: 6 + 40 + 351 * 8 slots
    assert segment.stop_time(352) == pytest.approx(2854 * codes.SLOT_SECONDS + 2e-9)


# WRAPPER IN ICARUS
@pytest.mark.parametrize("program, frames", [(0, 48), (codes.static_program(1), 120),
                                             (codes.static_program(4), 120), (2, 1344)])
def test_wrapper_matches_the_bit_true_run(wrapper_vvp, program, frames):
    vvp, directory = wrapper_vvp
    level = codes.static_level(program)
    select, plusargs = (program, []) if level is None else (1, [f"+level={level}"])
    therms = logic_harness.run_wrapper(vvp, directory, select, frames, plusargs, name=f"program{select}_{level}")
    assert codes.code_errors(therms, program) == 0
    assert codes.code_errors(therms[1:], program) > frames // 2


def test_static_words_loaded_at_a_later_frame(wrapper_vvp):
    vvp, directory = wrapper_vvp
    program = codes.static_program(3)
    state = segment.state_at(program, 64)
    therms = logic_harness.run_wrapper(vvp, directory, 1, 12, state.plusargs() + ["+level=3"], name="level3")
    assert codes.code_errors(therms, program, 64) == 0
    # the plusarg chooses the word: another level's codes differ
    assert codes.code_errors(therms, codes.static_program(2), 64) > 6


@pytest.mark.parametrize("count", [4, 8])
def test_segments_continue_the_continuous_run(wrapper_vvp, count):
    vvp, directory = wrapper_vvp
    for part in segment.plan(count):
        state = segment.state_at(2, part.first_frame)
        therms = logic_harness.run_wrapper(vvp, directory, 2, part.frames, state.plusargs(), name=f"s{part.index}")
        assert codes.code_errors(therms, 2, part.first_frame) == 0


def test_missing_plusarg_stops_the_wrapper(wrapper_vvp):
    vvp, directory = wrapper_vvp
    arguments = [argument for argument in segment.state_at(2, 352).plusargs() if not argument.startswith("+pointer")]
    with pytest.raises(RuntimeError, match="without \\+pointer"):
        logic_harness.run_wrapper(vvp, directory, 2, 40, arguments)


# DELIBERATE TEST BUGS
def test_state_one_frame_late_is_caught(wrapper_vvp, tmp_path):
    vvp, directory = wrapper_vvp
    copy = patched_copy(tmp_path, "imacal/segment.py", FAULTS / "segment_state_late.patch")
    specification = importlib.util.spec_from_file_location("segment_state_late", copy)
    faulty = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(faulty)
    assert "segment_state_late" not in sys.modules

    for part in segment.plan(4):
        state = faulty.state_at(2, part.first_frame)
        assert state.first_frame == part.first_frame
        therms = logic_harness.run_wrapper(vvp, directory, 2, part.frames, state.plusargs(), name="late")
        assert codes.code_errors(therms, 2, part.first_frame) > part.frames // 2


def test_pointer_left_at_reset_is_caught(tmp_path):
    copy = patched_copy(tmp_path, "benches/imacal_cosim.sv", FAULTS / "wrapper_pointer_missing.patch")
    vvp = logic_harness.build(tmp_path, "cosim_tb.sv", copy)
    errors = 0
    for part in segment.plan(4):
        state = segment.state_at(2, part.first_frame)
        therms = logic_harness.run_wrapper(vvp, tmp_path, 2, part.frames, state.plusargs(), name="pointer")
        errors += codes.code_errors(therms, 2, part.first_frame)
        if state.pointer == 0:
            assert codes.code_errors(therms, 2, part.first_frame) == 0
    assert any(segment.state_at(2, part.first_frame).pointer for part in segment.plan(4))
    assert errors > 100
