import os
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import filter_response  # noqa: E402

SLOT = 48.828125e-9
FRAME = 8 * SLOT
FRAMES = 384


def held_record(folder, edge_gain=1.0, quarter_gain=1e-6, delay=1, frames=FRAMES, input_v=0.5,
                stop=None, columns=("v(vo)", "v(vf)", "v(frameperiod)", "v(slotperiod)", "v(stoptime)")):
    """Two held tones at fs/256 and fs/4 and a filter output of known complex gain, two points a frame
    and one at the stop time."""
    index = numpy.arange(frames + 1)
    edge = numpy.sin(2 * numpy.pi * index / 256)
    quarter = numpy.sin(2 * numpy.pi * index / 4 + numpy.pi / 4)
    vo = 1.5 + input_v * (edge + quarter)
    shifted = numpy.maximum(index - delay, 0)
    vf = 1.5 + 0.5 * (edge_gain * numpy.sin(2 * numpy.pi * shifted / 256)
                      + quarter_gain * numpy.sin(2 * numpy.pi * shifted / 4 + numpy.pi / 4))
    time = numpy.concatenate([index * FRAME + 0.25 * SLOT, index * FRAME + 0.75 * SLOT, [frames * FRAME + SLOT]])
    vo = numpy.concatenate([vo, vo, vo[-1:]])
    vf = numpy.concatenate([vf, vf, vf[-1:]])
    order = numpy.argsort(time)
    stop_time = frames * FRAME + SLOT if stop is None else stop
    values = {"v(vo)": vo[order], "v(vf)": vf[order],
              "v(frameperiod)": numpy.full(time.size, FRAME), "v(slotperiod)": numpy.full(time.size, SLOT),
              "v(stoptime)": numpy.full(time.size, stop_time)}
    time = time[order]
    keep = time <= frames * FRAME + SLOT
    table = numpy.column_stack([time[keep]] + [values[name][keep] for name in columns])
    numpy.savetxt(folder / filter_response.RECORD, table, fmt="%.12e", header="time " + " ".join(columns),
                  comments=" ")


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "filter_response.py")], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


def figures(result):
    return {line.split("=")[0].strip(): float(line.split("=")[1]) for line in result.stdout.splitlines()}


# KNOWN ANSWERS
@pytest.mark.parametrize("edge_gain, quarter_gain", [(0.99, 1e-4), (0.9, 1e-6), (1.01, 3e-5)])
def test_gains_are_read(tmp_path, edge_gain, quarter_gain):
    held_record(tmp_path, edge_gain, quarter_gain)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    read = figures(result)
    assert read["band_edge_db"] == pytest.approx(20 * numpy.log10(edge_gain), abs=1e-4)
    assert read["droop_db"] == pytest.approx(abs(20 * numpy.log10(edge_gain)), abs=1e-4)
    assert read["attenuation_db"] == pytest.approx(-20 * numpy.log10(quarter_gain), abs=0.05)


def test_factor_of_two_is_seen(tmp_path):
    held_record(tmp_path, 0.5, 2e-4)
    read = figures(run_post(tmp_path))
    assert read["droop_db"] == pytest.approx(6.02, abs=0.01)
    assert read["attenuation_db"] == pytest.approx(73.98, abs=0.05)


def test_gain_above_one_keeps_its_sign(tmp_path):
    held_record(tmp_path, 1.02)
    read = figures(run_post(tmp_path))
    assert read["band_edge_db"] > 0.1
    assert read["droop_db"] == pytest.approx(read["band_edge_db"])


def test_delay_does_not_change_the_gain(tmp_path):
    held_record(tmp_path, 0.98, 1e-5, delay=3)
    read = figures(run_post(tmp_path))
    assert read["droop_db"] == pytest.approx(-20 * numpy.log10(0.98), abs=1e-4)


# BROKEN INPUTS
def assert_fails(result):
    assert result.returncode != 0
    assert "droop_db" not in result.stdout
    assert "attenuation_db" not in result.stdout


def test_missing_file_fails(tmp_path):
    assert_fails(run_post(tmp_path))


def test_empty_file_fails(tmp_path):
    (tmp_path / filter_response.RECORD).write_text("")
    assert_fails(run_post(tmp_path))


def test_garbled_file_fails(tmp_path):
    held_record(tmp_path)
    text = (tmp_path / filter_response.RECORD).read_text().splitlines()
    text[100] = text[100].replace("e-", "x-", 1)
    (tmp_path / filter_response.RECORD).write_text("\n".join(text))
    assert_fails(run_post(tmp_path))


def test_record_short_of_its_stop_time_fails(tmp_path):
    held_record(tmp_path, stop=2 * FRAMES * FRAME)
    result = run_post(tmp_path)
    assert_fails(result)
    assert "short of its stop time" in result.stderr


def test_record_without_frame_column_fails(tmp_path):
    held_record(tmp_path, columns=("v(vo)", "v(vf)", "v(slotperiod)", "v(stoptime)"))
    assert_fails(run_post(tmp_path))


def test_record_too_short_for_the_window_fails(tmp_path):
    held_record(tmp_path, frames=200)
    assert_fails(run_post(tmp_path))


def test_missing_input_tone_fails(tmp_path):
    held_record(tmp_path, input_v=0.0)
    result = run_post(tmp_path)
    assert_fails(result)
    assert "input tone" in result.stderr
