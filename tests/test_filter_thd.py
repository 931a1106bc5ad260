import os
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import filter_thd  # noqa: E402

SLOT = 48.828125e-9
FRAME = 8 * SLOT
FRAMES = 128 + 1280


def tone_record(folder, harmonics, input_v=1.0695, gain=0.999, frames=FRAMES, stop=None):
    """Held frame values of a tone of 1280 frames and a filter output with harmonics in dBc, two points a frame
    and one at the stop time."""
    index = numpy.arange(frames + 1)
    phase = 2 * numpy.pi * index / 1280
    vo = 1.5 + input_v * numpy.sin(phase)
    vf = 1.5 + gain * input_v * numpy.sin(phase - 0.2)
    for order, level in harmonics.items():
        vf += gain * input_v * 10 ** (level / 20) * numpy.sin(order * (phase - 0.2) + 0.7)
    stop_time = frames * FRAME + SLOT if stop is None else stop
    time = numpy.concatenate([index * FRAME + 0.25 * SLOT, index * FRAME + 0.75 * SLOT, [frames * FRAME + SLOT]])
    order = numpy.argsort(time)
    columns = [numpy.concatenate([vo, vo, vo[-1:]])[order], numpy.concatenate([vf, vf, vf[-1:]])[order],
               numpy.full(time.size, FRAME), numpy.full(time.size, SLOT), numpy.full(time.size, stop_time)]
    table = numpy.column_stack([time[order]] + columns)
    numpy.savetxt(folder / filter_thd.RECORD, table, fmt="%.12e",
                  header="time v(vo) v(vf) v(frameperiod) v(slotperiod) v(stoptime)", comments=" ")


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "filter_thd.py")], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stderr
    return {line.split("=")[0].strip(): float(line.split("=")[1]) for line in result.stdout.splitlines()}


# KNOWN ANSWERS
@pytest.mark.parametrize("order, level", [(2, -70.0), (3, -85.0), (9, -60.0)])
def test_single_harmonic(tmp_path, order, level):
    tone_record(tmp_path, {order: level})
    read = figures(run_post(tmp_path))
    assert read["thd_dbc"] == pytest.approx(level, abs=0.05)
    assert read["tone_v"] == pytest.approx(0.999 * 1.0695, abs=1e-5)


def test_factor_of_two_is_seen(tmp_path):
    tone_record(tmp_path, {3: -80.0 + 20 * numpy.log10(2)})
    assert figures(run_post(tmp_path))["h3_dbc"] == pytest.approx(-73.98, abs=0.05)


def test_harmonics_add_in_power(tmp_path):
    tone_record(tmp_path, {2: -70.0, 3: -76.0})
    read = figures(run_post(tmp_path))
    assert read["h2_dbc"] == pytest.approx(-70.0, abs=0.05)
    assert read["h3_dbc"] == pytest.approx(-76.0, abs=0.05)
    assert read["thd_dbc"] == pytest.approx(10 * numpy.log10(10 ** -7 + 10 ** -7.6), abs=0.05)


def test_tenth_harmonic_is_left_out(tmp_path):
    tone_record(tmp_path, {3: -80.0, 10: -40.0})
    assert figures(run_post(tmp_path))["thd_dbc"] == pytest.approx(-80.0, abs=0.05)


# BROKEN INPUTS
def assert_fails(result):
    assert result.returncode != 0
    assert "thd_dbc" not in result.stdout


def test_missing_file_fails(tmp_path):
    assert_fails(run_post(tmp_path))


def test_garbled_file_fails(tmp_path):
    tone_record(tmp_path, {})
    text = (tmp_path / filter_thd.RECORD).read_text().splitlines()
    text[50] = text[50] + " 1.0"
    (tmp_path / filter_thd.RECORD).write_text("\n".join(text))
    assert_fails(run_post(tmp_path))


def test_record_short_of_its_stop_time_fails(tmp_path):
    tone_record(tmp_path, {}, stop=2 * FRAMES * FRAME)
    assert_fails(run_post(tmp_path))


def test_record_shorter_than_a_period_fails(tmp_path):
    tone_record(tmp_path, {}, frames=1000)
    assert_fails(run_post(tmp_path))


def test_wrong_input_amplitude_fails(tmp_path):
    tone_record(tmp_path, {}, input_v=0.5)
    result = run_post(tmp_path)
    assert_fails(result)
    assert "input tone" in result.stderr
