import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import whole_record
from imacal import codes

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import whole_post  # noqa: E402

MIDSCALE_FRAMES = 8


def midscale_record(offset_mv=0.0, current_ua=700.0, speed=1):
    therms = codes.bit_true_therm(0, MIDSCALE_FRAMES)
    columns, _ = whole_record.make(therms, speed=speed)
    columns["v(out)"] = columns["v(out)"] + 1e-3 * offset_mv
    columns["i(vavdd)"] = np.full(columns["time"].size, -1e-6 * current_ua)
    return columns


# MIDSCALE
@pytest.mark.parametrize("offset", [2.5, -4.0])
def test_midscale_error_keeps_its_sign(offset):
    data = whole_record.parse(midscale_record(offset))
    figures = whole_post.midscale(data, codes.frame_codes(data))
    assert figures["error_mv"] == pytest.approx(offset, abs=0.01)
    assert figures["code_errors"] == 0


def test_midscale_reads_an_error_still_settling_through_the_pole():
    therms = codes.bit_true_therm(0, MIDSCALE_FRAMES)
    ideal = codes.ideal_output(therms, codes.VCM)
    approach, previous = [], 0.0
    for _ in range(MIDSCALE_FRAMES):
        previous = (3e-3 + codes.RATIO * previous) / (1 + codes.RATIO)
        approach.append(previous)
    columns, _ = whole_record.make(therms, pin=ideal + np.array(approach))
    columns["i(vavdd)"] = np.full(columns["time"].size, -700e-6)
    data = whole_record.parse(columns)
    figures = whole_post.midscale(data, codes.frame_codes(data))
    assert figures["error_mv"] == pytest.approx(3.0, abs=0.01)
    # the pin itself has not reached it by the window's end
    assert approach[whole_post.MIDSCALE_FIRST + whole_post.MIDSCALE_FRAMES - 1] < 2.8e-3


def test_midscale_current():
    data = whole_record.parse(midscale_record(current_ua=812.0))
    assert whole_post.midscale(data, codes.frame_codes(data))["idd_ua"] == pytest.approx(812.0, rel=1e-6)


# SPEED TOGGLED
TOGGLE_MODES = [1] * 6 + [0] * 4 + [1] * 12


def toggle_figures(modes, offset_mv=0.0):
    therms = codes.bit_true_therm(0, len(modes) + 1)
    columns, _ = whole_record.make(therms, speed=modes)
    columns["v(out)"] = columns["v(out)"] + 1e-3 * offset_mv
    columns["i(vavdd)"] = np.full(columns["time"].size, -700e-6)
    data = whole_record.parse(columns)
    return whole_post.toggle(data, codes.frame_codes(data))


def test_toggle_counts_the_mode_changes():
    figures = toggle_figures(TOGGLE_MODES, 2.0)
    assert figures["mode_changes"] == 2
    assert figures["slow_frames"] == 4 and figures["fast_frames"] == 18
    assert figures["error_mv"] == pytest.approx(2.0, abs=0.01)
    assert figures["peak_mv"] == pytest.approx(2.0, abs=0.01)
    assert figures["code_errors"] == 0


def test_toggle_without_a_change():
    figures = toggle_figures([1] * 22, -3.0)
    assert figures["mode_changes"] == 0 and figures["slow_frames"] == 0
    assert figures["error_mv"] == pytest.approx(-3.0, abs=0.01)


def test_toggle_refuses_a_short_record():
    with pytest.raises(ValueError):
        toggle_figures([1] * 6)


# FAILURES
def run_post(tmp_path, bench, columns=None, text=None):
    if columns is not None:
        whole_record.write(tmp_path / whole_post.RECORD, columns)
    elif text is not None:
        (tmp_path / whole_post.RECORD).write_text(text)
    return subprocess.run([sys.executable, str(ROOT / "benches" / "whole_post.py"), bench], capture_output=True,
                          text=True, env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})


def test_missing_record_gives_no_figure(tmp_path):
    result = run_post(tmp_path, "midscale")
    assert result.returncode != 0 and "error_mv" not in result.stdout


def test_garbled_record_gives_no_figure(tmp_path):
    result = run_post(tmp_path, "midscale", text=" time v(out)\n 0 1.5\n 1e-9 oops\n")
    assert result.returncode != 0 and "error_mv" not in result.stdout


def test_short_record_gives_no_figure(tmp_path):
    columns = midscale_record()
    columns["v(stoptime)"] = columns["v(stoptime)"] * 1.5
    result = run_post(tmp_path, "midscale", columns)
    assert result.returncode != 0 and "idd_ua" not in result.stdout


def test_whole_record_prints_figures(tmp_path):
    result = run_post(tmp_path, "midscale", midscale_record(1.0))
    assert result.returncode == 0, result.stderr
    assert "error_mv = 1" in result.stdout and "code_errors = 0" in result.stdout


# THE COMMAND THAT RUNS A DECK
def run_command(arguments, env):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "whole_run.py"), *arguments], capture_output=True,
                          text=True, env={"PATH": "/usr/bin:/bin", **env})


def test_command_without_signoff_gives_no_figure(tmp_path):
    result = run_command(["midscale"], {"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode != 0 and "error_mv" not in result.stdout


def test_command_refuses_an_unknown_bench(tmp_path):
    result = run_command(["tone"], {"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 2 and "usage" in result.stderr
