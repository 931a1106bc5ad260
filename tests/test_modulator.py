import shutil
import subprocess

import numpy as np
import pytest

import logic_harness
import logic_reset
from imacal import ntf


@pytest.fixture(scope="module")
def loop():
    return ntf.design()[2]


@pytest.fixture(scope="module")
def simulation(tmp_path_factory):
    directory = tmp_path_factory.mktemp("logic")
    return logic_harness.build(directory, "logic_tb.sv"), directory


@pytest.mark.parametrize("case", logic_harness.bench_cases(), ids=lambda case: case["name"])
def test_rtl_matches_bit_true_model(simulation, loop, case):
    vvp, directory = simulation
    result = logic_harness.run_case(vvp, directory, case, loop)
    assert result["level_misses"].size == 0, f"levels differ from frame {result['level_misses'][:5]}"
    assert result["therm_misses"].size == 0, f"THERM differs from frame {result['therm_misses'][:5]}"
    assert result["phase_failures"] == []


def test_levels_span_the_quantizer(simulation, loop):
    vvp, directory = simulation
    case = logic_harness.bench_cases()[0]
    result = logic_harness.run_case(vvp, directory, case, loop)
    assert set(np.unique(result["levels"])) <= set(range(-4, 5))
    assert result["levels"].min() <= -3 and result["levels"].max() >= 3


@pytest.mark.parametrize("speed", [0, 1])
def test_frame_timing_and_speed_change(simulation, speed):
    vvp, directory = simulation
    words = np.zeros(60, dtype=int)
    _, _, slots = logic_harness.run_frames(vvp, directory, words, speed, 30, True, f"timing{speed}")
    assert logic_harness.phase_failures(slots) == []

    starts = np.flatnonzero(slots[:, 0] == 1)
    lengths = np.diff(starts)
    modes = slots[starts[:-1], 3]
    assert set(lengths[modes == 0]) == {40}
    assert set(lengths[modes == 1]) == {8}
    assert modes[0] == 0  # the first frame after reset is slow
    assert modes[-1] == 1 - speed


def test_phase_checker_sees_a_wrong_frame():
    fast = [[1, 0, 0, 1, 1]] + [[0, 1, 0, 1, 1]] * 2 + [[0, 0, 0, 1, 1]] + [[0, 0, 1, 1, 1]] * 4
    good = np.array(fast * 3)
    assert logic_harness.phase_failures(good) == []
    late = good.copy()
    late[11, 1] = 1  # PH1 one slot too long in the second frame
    assert logic_harness.phase_failures(late)
    overlap = good.copy()
    overlap[4, 1] = 1
    overlap[4, 2] = 1
    assert any("together" in failure for failure in logic_harness.phase_failures(overlap))


def test_reset_leaves_no_unknown_output(tmp_path):
    unknown, failures, log = logic_reset.reset_test(tmp_path)
    assert unknown == 0, log
    assert failures == 0, log


def test_reset_test_sees_the_unknown_word_of_always_star(tmp_path):
    copy = tmp_path / "copy"
    (copy / "benches").mkdir(parents=True)
    shutil.copy(logic_harness.WRAPPER, copy / "benches")
    patch = logic_harness.ROOT / "tests" / "faults" / "wrapper_din_always_star.patch"
    result = subprocess.run(["patch", "-p1", "-d", str(copy), "-i", str(patch)], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    unknown, _, log = logic_reset.reset_test(tmp_path, copy / "benches" / "imacal_cosim.sv")
    assert unknown > 0
    assert "wrapper output bit 0 of program 0 is x" in log


def test_rtl_synthesises_to_flops_without_latches(tmp_path):
    sources = " ".join(str(path) for path in logic_harness.RTL_FILES)
    script = tmp_path / "synth.ys"
    script.write_text(
        f"read_slang -I {logic_harness.ROOT / 'rtl'} {sources} --top imacal_logic\n"
        "synth -top imacal_logic -flatten\n"
        "check -assert\n"
        "select -assert-none t:$dlatch t:$_DLATCH_*\n"
        "stat\n"
    )
    result = subprocess.run(["yosys", "-q", "-s", str(script)], capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr


# RECOVERY FROM OVERLOAD

def overload_words():
    return np.concatenate([np.repeat([ntf.FULL_SCALE, -ntf.FULL_SCALE - 1], 300), ntf.sine_words(-1, 3, 3840)])


def test_recovery_of_the_bit_true_loop_reads_no_failure():
    words = overload_words()
    levels = ntf.logic_model(words)[0]
    assert logic_harness.recovery_failures(words, levels, 600 + 256) == []


def test_levels_stuck_at_full_scale_fail_recovery():
    words = overload_words()
    levels = ntf.logic_model(words)[0].copy()
    levels[2000:] = 4
    assert len(logic_harness.recovery_failures(words, levels, 600 + 256)) == 10


def test_levels_one_tenth_low_fail_recovery():
    words = overload_words()
    levels = ntf.logic_model(words)[0] - 0.1
    assert logic_harness.recovery_failures(words, levels, 600 + 256)


def test_recovery_needs_two_tone_periods():
    words = overload_words()
    with pytest.raises(ValueError, match="frames after the overload"):
        logic_harness.recovery_failures(words, ntf.logic_model(words)[0], 3000)
