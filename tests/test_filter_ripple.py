import os
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import filter_ripple  # noqa: E402

SLOT = 48.828125e-9
FRAME = 8 * SLOT
FRAMES = 16
STOP = FRAMES * FRAME + SLOT


def ripple_record(folder, vf_amplitude=100e-6, input_amplitude=50e-6, pin_amplitude=0.0, drift=1e-3,
                  stop=STOP, last=STOP, columns=("v(vf)", "v(input)", "v(out)", "v(frameperiod)",
                                                 "v(slotperiod)", "v(stoptime)"), seed=3):
    """Uneven time points with a tone at fs on each node, a level and a slow drift (volts a frame)."""
    rng = numpy.random.default_rng(seed)
    time = numpy.sort(numpy.concatenate([[0.0, last], rng.uniform(0, last, 60000)]))
    drift_part = drift * time / FRAME
    values = {
        "v(vf)": 2.57 + drift_part + vf_amplitude * numpy.sin(2 * numpy.pi * time / FRAME),
        "v(input)": 2.57 + drift_part + input_amplitude * numpy.sin(2 * numpy.pi * 3 * time / FRAME + 1),
        "v(out)": 2.57 + drift_part + pin_amplitude * numpy.sign(numpy.sin(2 * numpy.pi * time / FRAME)),
        "v(frameperiod)": numpy.full(time.size, FRAME), "v(slotperiod)": numpy.full(time.size, SLOT),
        "v(stoptime)": numpy.full(time.size, stop),
    }
    table = numpy.column_stack([time] + [values[name] for name in columns])
    numpy.savetxt(folder / filter_ripple.RECORD, table, fmt="%.12e", header="time " + " ".join(columns),
                  comments=" ")


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "filter_ripple.py")], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stderr
    return {line.split("=")[0].strip(): float(line.split("=")[1]) for line in result.stdout.splitlines()}


# KNOWN ANSWERS
def test_tones_read_their_rms(tmp_path):
    ripple_record(tmp_path, pin_amplitude=20e-6)
    read = figures(run_post(tmp_path))
    assert read["ripple_uv"] == pytest.approx(100 / numpy.sqrt(2), rel=0.01)
    assert read["input_ripple_uv"] == pytest.approx(50 / numpy.sqrt(2), rel=0.01)
    assert read["pin_ripple_uv"] == pytest.approx(20, rel=0.02)


def test_factor_of_two_is_seen(tmp_path):
    ripple_record(tmp_path, vf_amplitude=200e-6)
    assert figures(run_post(tmp_path))["ripple_uv"] == pytest.approx(200 / numpy.sqrt(2), rel=0.01)


def test_drift_and_level_are_not_ripple(tmp_path):
    ripple_record(tmp_path, vf_amplitude=0.0, input_amplitude=0.0, drift=5e-3)
    read = figures(run_post(tmp_path))
    assert read["ripple_uv"] < 0.5
    assert read["input_ripple_uv"] < 0.5


# BROKEN INPUTS
def assert_fails(result):
    assert result.returncode != 0
    assert "ripple_uv" not in result.stdout


def test_missing_file_fails(tmp_path):
    assert_fails(run_post(tmp_path))


def test_garbled_file_fails(tmp_path):
    (tmp_path / filter_ripple.RECORD).write_text("time v(vf)\n0 1\n1 nan\n")
    assert_fails(run_post(tmp_path))


def test_record_short_of_its_stop_time_fails(tmp_path):
    ripple_record(tmp_path, last=STOP / 2)
    assert_fails(run_post(tmp_path))


def test_record_without_pin_fails(tmp_path):
    ripple_record(tmp_path, columns=("v(vf)", "v(input)", "v(frameperiod)", "v(slotperiod)", "v(stoptime)"))
    assert_fails(run_post(tmp_path))


def test_record_shorter_than_the_window_fails(tmp_path):
    ripple_record(tmp_path, stop=4 * FRAME, last=4 * FRAME)
    assert_fails(run_post(tmp_path))
