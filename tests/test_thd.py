import os
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import thd_post  # noqa: E402

PERIODS = 2
POINTS = 4000
FREQUENCY = 1e3


def tone(harmonics, amplitude=1.2, offset=1.5, phase=0.3):
    """Whole periods of a sine with harmonics given in dBc by order."""
    time = numpy.arange(POINTS) * PERIODS / FREQUENCY / POINTS
    value = offset + amplitude * numpy.sin(2 * numpy.pi * FREQUENCY * time)
    for order, level in harmonics.items():
        value += amplitude * 10 ** (level / 20) * numpy.sin(2 * numpy.pi * order * FREQUENCY * time + phase * order)
    return time, value


def write(folder, time, value):
    numpy.savetxt(folder / thd_post.RECORD, numpy.column_stack([time, value]), fmt="%.12e")


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "thd_post.py")], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


# KNOWN ANSWERS
@pytest.mark.parametrize("order, level", [(3, -60.0), (2, -40.0), (9, -72.0)])
def test_single_harmonic(order, level):
    _, value = tone({order: level})
    assert thd_post.thd_dbc(value) == pytest.approx(level, abs=0.1)


def test_factor_of_two_in_a_harmonic_is_seen():
    _, value = tone({3: -60.0})
    _, doubled = tone({3: -60.0 + 20 * numpy.log10(2)})
    assert thd_post.thd_dbc(doubled) - thd_post.thd_dbc(value) == pytest.approx(6.02, abs=0.1)


def test_tenth_harmonic_is_left_out():
    _, value = tone({3: -70.0, 10: -30.0})
    assert thd_post.thd_dbc(value) == pytest.approx(-70.0, abs=0.1)


@pytest.mark.parametrize("levels", [{2: -60.0, 3: -70.0}, {2: -70.0, 3: -60.0}])
def test_unequal_harmonics_in_both_orders(levels):
    _, value = tone(levels)
    expected = 10 * numpy.log10(sum(10 ** (level / 10) for level in levels.values()))
    assert thd_post.thd_dbc(value) == pytest.approx(expected, abs=0.1)


def test_record_of_broken_periods_fails():
    time = numpy.arange(POINTS) * 2.37 / FREQUENCY / POINTS
    value = numpy.sin(2 * numpy.pi * FREQUENCY * time)
    with pytest.raises(thd_post.RecordError):
        thd_post.thd_dbc(value)


# WHOLE SCRIPT
def test_record_without_names_fails(tmp_path):
    # A linearized record cannot show that the transient reached its stop time.
    write(tmp_path, *tone({3: -60.0}))
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "thd_dbc" not in result.stdout


def test_missing_file_fails(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "thd_dbc" not in result.stdout


def test_empty_file_fails(tmp_path):
    (tmp_path / thd_post.RECORD).write_text("")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "thd_dbc" not in result.stdout


@pytest.mark.parametrize("text", ["1.0e-3 nan\n" * 100, "time value\n1 2\n", "0 1\n" * 100,
                                  "1.0e-3 0.5 \n1.0e-3 garbled\n" * 50])
def test_garbled_file_fails(tmp_path, text):
    (tmp_path / thd_post.RECORD).write_text(text)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "thd_dbc" not in result.stdout


# RAW RECORD WITH NAMES
STOP = 3.9995e-3


def raw_record(folder, harmonics, last=STOP, start=1.99e-3, seed=5):
    """Uneven time points as a transient leaves them, with the names line and the stop column."""
    rng = numpy.random.default_rng(seed)
    time = numpy.sort(numpy.concatenate([[start, last], rng.uniform(start, last, 40000)]))
    value = 1.5 + 1.2 * numpy.sin(2 * numpy.pi * FREQUENCY * time)
    for order, level in harmonics.items():
        value += 1.2 * 10 ** (level / 20) * numpy.sin(2 * numpy.pi * order * FREQUENCY * time + 0.3 * order)
    table = numpy.column_stack([time, value, numpy.full(time.size, STOP)])
    numpy.savetxt(folder / thd_post.RECORD, table, fmt="%.12e", header="time v(out) v(stoptime)", comments=" ")


@pytest.mark.parametrize("level", [-60.0, -66.0])
def test_raw_record_reads_its_harmonic(tmp_path, level):
    raw_record(tmp_path, {3: level})
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert float(result.stdout.split("=")[1]) == pytest.approx(level, abs=0.1)


def test_raw_record_short_of_its_stop_time_fails(tmp_path):
    raw_record(tmp_path, {3: -60.0}, last=3.5e-3)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "thd_dbc" not in result.stdout
    assert "short of its stop time" in result.stderr


def test_raw_record_starting_late_fails(tmp_path):
    raw_record(tmp_path, {3: -60.0}, start=2.1e-3)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "thd_dbc" not in result.stdout


def test_raw_record_without_stop_column_fails(tmp_path):
    time = numpy.linspace(1.99e-3, STOP, 5000)
    table = numpy.column_stack([time, numpy.sin(2 * numpy.pi * FREQUENCY * time)])
    numpy.savetxt(tmp_path / thd_post.RECORD, table, fmt="%.12e", header="time v(out)", comments=" ")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "thd_dbc" not in result.stdout
