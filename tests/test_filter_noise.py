import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import filter_noise  # noqa: E402


def write_log(folder, band_uv, wide_uv, extra=""):
    (folder / filter_noise.LOG).write_text(
        f"Circuit: filter noise\namplifier_band_uv = {band_uv}\namplifier_wide_uv = {wide_uv}\n{extra}")


def run_post(folder, temperature="27"):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    environment.pop("SIGNOFF_TEMP", None)
    if temperature is not None:
        environment["SIGNOFF_TEMP"] = temperature
    return subprocess.run([sys.executable, str(ROOT / "benches" / "filter_noise.py")], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stderr
    return {line.split("=")[0].strip(): float(line.split("=")[1]) for line in result.stdout.splitlines()}


# KNOWN ANSWERS
def test_quiet_amplifier_leaves_ktc(tmp_path):
    write_log(tmp_path, 0.0, 0.0)
    read = figures(run_post(tmp_path))
    assert read["amplifier_uv"] == 0
    assert read["noise_uv"] == pytest.approx(read["ktc_uv"])
    assert read["ktc_uv"] == pytest.approx(28.5, abs=0.3)


def test_hot_ktc(tmp_path):
    write_log(tmp_path, 0.0, 0.0)
    assert figures(run_post(tmp_path, "125"))["ktc_uv"] == pytest.approx(32.8, abs=0.3)


def test_slow_noise_of_the_first_integrator_counts_twice(tmp_path):
    # In band the first integrator's noise reaches vf about twice (CIN1 + CFB1 over CIN1), the third
    # integrator's and the follower's about once: the largest gains in band are 2.19, 0.24, 1.40, 0.43 and 1.19
    # (first to last), 2.90 as a root sum.
    write_log(tmp_path, 10.0, 0.0)
    assert figures(run_post(tmp_path))["amplifier_uv"] == pytest.approx(29.0, rel=0.01)


def test_factor_of_two_is_seen(tmp_path):
    write_log(tmp_path, 5.0, 100.0)
    single = figures(run_post(tmp_path))["amplifier_uv"]
    write_log(tmp_path, 10.0, 200.0)
    assert figures(run_post(tmp_path))["amplifier_uv"] == pytest.approx(2 * single, rel=1e-3)


# BROKEN INPUTS
def assert_fails(result):
    assert result.returncode != 0
    assert "noise_uv" not in result.stdout


def test_missing_log_fails(tmp_path):
    assert_fails(run_post(tmp_path))


def test_missing_figure_fails(tmp_path):
    (tmp_path / filter_noise.LOG).write_text("amplifier_band_uv = 3.0\n")
    assert_fails(run_post(tmp_path))


def test_figure_printed_twice_fails(tmp_path):
    write_log(tmp_path, 3.0, 50.0, extra="amplifier_wide_uv = 60\n")
    assert_fails(run_post(tmp_path))


def test_garbled_figure_fails(tmp_path):
    write_log(tmp_path, "3.0x", 50.0)
    assert_fails(run_post(tmp_path))


def test_negative_noise_fails(tmp_path):
    write_log(tmp_path, -3.0, 50.0)
    assert_fails(run_post(tmp_path))


def test_missing_temperature_fails(tmp_path):
    write_log(tmp_path, 3.0, 50.0)
    assert_fails(run_post(tmp_path, temperature=None))
