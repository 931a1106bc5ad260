import importlib.util
import subprocess
import sys

import numpy as np
import pytest

import whole_record
from imacal import runner, tone_bins
from imacal.tone_bins import BinError

ROOT = whole_record.codes.__file__.rsplit("/imacal/", 1)[0]
FRAMES = 1280


def benches_module(name):
    spec = importlib.util.spec_from_file_location(name, f"{ROOT}/benches/{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def ideal(frames=FRAMES):
    phase = 2 * np.pi * np.arange(frames) / FRAMES
    return 1.5 + 1.07 * np.sin(phase)


def harmonic(order, amplitude, degrees, frames=FRAMES):
    return amplitude * np.cos(2 * np.pi * order * np.arange(frames) / FRAMES + np.radians(degrees))


# KNOWN ANSWERS
def test_a_third_harmonic_reads_back_with_its_phase():
    bins, rest = tone_bins.error_bins(ideal() + harmonic(3, 100e-6, 30), ideal())
    assert abs(bins[3]) * 1e6 == pytest.approx(100, abs=1)
    assert np.degrees(np.angle(bins[3])) == pytest.approx(30, abs=0.5)
    assert np.all(np.abs(np.delete(bins, 3)) < 1e-9)
    assert rest.size == 0


def test_twice_the_harmonic_reads_twice():
    bins, _ = tone_bins.error_bins(ideal() + harmonic(3, 200e-6, 30), ideal())
    assert abs(bins[3]) * 1e6 == pytest.approx(200, abs=1)


@pytest.mark.parametrize("swap", [False, True])
def test_a_swapped_sign_turns_the_phase(swap):
    measured, reference = ideal() - harmonic(3, 100e-6, 30), ideal()
    bins, _ = tone_bins.error_bins(*((reference, measured) if swap else (measured, reference)))
    assert np.degrees(np.angle(bins[3])) == pytest.approx(30 if swap else -150, abs=0.5)


def test_dc_and_the_tone_read_as_signed_amplitudes():
    bins, _ = tone_bins.error_bins(ideal() - 50e-6 + harmonic(1, 20e-6, -90), ideal())
    assert bins[0].real * 1e6 == pytest.approx(-50, abs=0.01)
    assert abs(bins[1]) * 1e6 == pytest.approx(20, abs=0.01)
    assert np.degrees(np.angle(bins[1])) == pytest.approx(-90, abs=0.1)


def test_two_periods_put_the_harmonics_on_even_bins_and_the_rest_between():
    frames = 2 * FRAMES
    between = 30e-6 * np.cos(2 * np.pi * 5 * np.arange(frames) / frames)  # half way from H2 to H3
    bins, rest = tone_bins.error_bins(ideal(frames) + harmonic(3, 100e-6, 30, frames) + between, ideal(frames))
    assert abs(bins[3]) * 1e6 == pytest.approx(100, abs=1)
    assert rest.size == 5
    assert tone_bins.rest_rms(rest) * 1e6 == pytest.approx(30 / np.sqrt(2), rel=1e-6)


# REFUSED INPUT
@pytest.mark.parametrize("measured, reference", [(ideal()[:-1], ideal()), (ideal(), ideal()[:-1])])
def test_records_of_unequal_length_fail(measured, reference):
    with pytest.raises(BinError, match="frames"):
        tone_bins.error_bins(measured, reference)


def test_a_record_of_no_whole_period_fails():
    with pytest.raises(BinError, match="whole number"):
        tone_bins.error_bins(ideal()[:1000], ideal()[:1000])


def test_a_record_with_nan_fails():
    spoiled = ideal()
    spoiled[7] = np.nan
    with pytest.raises(BinError, match="NaN"):
        tone_bins.error_bins(spoiled, ideal())


def write(path, **columns):
    np.savez(path, **columns)
    return path


def test_a_missing_column_fails(tmp_path):
    path = write(tmp_path / "frames.npz", frame=np.arange(FRAMES), vo=ideal(), ideal_pin=ideal())
    with pytest.raises(BinError, match="no column pin"):
        tone_bins.read_frames(path)


def test_columns_of_unequal_length_fail(tmp_path):
    path = write(tmp_path / "frames.npz", frame=np.arange(FRAMES), pin=ideal(), vo=ideal()[:-1], ideal_pin=ideal())
    with pytest.raises(BinError, match="unequal length"):
        tone_bins.read_frames(path)


@pytest.mark.parametrize("text", [b"", b"frame pin vo\n1 2 3\n", b"PK\x03\x04garbled"])
def test_a_garbled_file_fails(tmp_path, text):
    path = tmp_path / "frames.npz"
    path.write_bytes(text)
    with pytest.raises(BinError, match="not a frame record"):
        tone_bins.read_frames(path)


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(BinError):
        tone_bins.read_frames(tmp_path / "none.npz")


# SIDE BY SIDE
def records(tmp_path):
    frames = 64 + np.arange(FRAMES)
    first = write(tmp_path / "first.npz", frame=frames, pin=ideal() + harmonic(3, 100e-6, 30), vo=ideal(),
                  ideal_pin=ideal())
    second = write(tmp_path / "second.npz", frame=frames, pin=ideal() + harmonic(3, 40e-6, 30), vo=ideal(),
                   ideal_pin=ideal())
    return first, second


def test_compare_prints_the_difference_per_bin(tmp_path):
    text = tone_bins.compare(*records(tmp_path))
    row = next(line for line in text.splitlines() if line.startswith("| H3 |"))
    assert row == "| H3 | 100.00 at +30.0 | 40.00 at +30.0 | 60.00 at +30.0 |"


def test_compare_refuses_records_of_other_frames(tmp_path):
    first, _ = records(tmp_path)
    other = write(tmp_path / "other.npz", frame=65 + np.arange(FRAMES), pin=ideal(), vo=ideal(), ideal_pin=ideal())
    with pytest.raises(BinError, match="other frames"):
        tone_bins.compare(first, other)


def test_the_command_fails_on_a_garbled_record(tmp_path):
    first, _ = records(tmp_path)
    (tmp_path / "bad.npz").write_text("garbled")
    result = subprocess.run([sys.executable, "-m", "imacal.tone_bins", "compare", str(first), str(tmp_path / "bad.npz")],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert "not a frame record" in result.stderr


# REPORT
def test_the_report_names_its_source_and_the_empty_rest_of_the_band():
    pin, _ = tone_bins.error_bins(ideal() + harmonic(2, 80e-6, 45), ideal())
    vo, _ = tone_bins.error_bins(ideal() + harmonic(2, 30e-6, 45), ideal())
    figures = {"source": tone_bins.SOURCE, "trtol": 3.0, "reltol": 1e-4, "reltol_is_the_deck_own": False,
               "cpu_s": 30000.0, "wall_s": 4000.0, "reruns": 0, "code_errors": 0, "first_frame": 64, "frames": FRAMES,
               "segments": 24, "of_segments": 24, "sndr_db": 76.0, "ideal_sqnr_db": 85.06,
               "bins": {"pin": tone_bins.bin_rows(pin), "vo": tone_bins.bin_rows(vo), "buffer": tone_bins.bin_rows(pin - vo)},
               "rest_of_band": {"bins": 0, "pin_rms_uv": None, "vo_rms_uv": None}}
    text = tone_bins.report_text(figures, "ss_cold")
    assert "transistors: the schematic, with the buffer and bias extracted" in text
    assert "corner = ss_cold\ntrtol = 3\nreltol = 0.0001\ncpu_s = 30000" in text
    assert "| 2 | H2 | 80.00 | +45.0 | 30.00 | +45.0 | 50.00 | +45.0 |" in text
    assert "holds no other bin" in text


# TOLERANCES OF THE BENCH
DECK = "title\n.options klu method=gear xtrtol=50 abstol=1e-10\nv1 a 0 1\n.control\nrun\n.endc\n.end\n"


def test_tolerances_go_in_the_deck_own_options_line():
    text = runner.set_options(DECK, {"xtrtol": 3.0, "reltol": 1e-4})
    assert ".options klu method=gear xtrtol=3 abstol=1e-10 reltol=0.0001\n" in text
    assert text.count(".options") == 1


def test_a_deck_that_sets_no_xtrtol_is_refused():
    with pytest.raises(ValueError, match="xtrtol"):
        runner.set_options(DECK.replace("xtrtol=50 ", ""), {"xtrtol": 7.0})


@pytest.mark.parametrize("run, expected", [(1e-4, "reltol=0.0001 xtrtol=3"), (1e-3, "reltol=0.0005 xtrtol=3")])
def test_no_retry_loosens_the_run_tolerances(run, expected):
    segments = benches_module("tone_segments")
    assert segments.tightened(".options reltol=5e-4 xtrtol=7", {"xtrtol": 3.0, "reltol": run}) == f".options {expected}"
    assert segments.tightened(".options gmin=1e-11", {"xtrtol": 3.0, "reltol": run}) == ".options gmin=1e-11"


@pytest.mark.parametrize("environment", [{"IMACAL_TONE_TRTOL": "seven"}, {"IMACAL_TONE_RELTOL": "-1e-4"},
                                         {"IMACAL_TONE_CHECK_SEGMENTS": "24"}, {"IMACAL_TONE_CHECK_SEGMENTS": "2.5"}])
def test_a_garbled_setting_fails(environment):
    segments = benches_module("tone_segments")
    with pytest.raises(ValueError):
        segments.tolerances(environment)
        segments.check_segments(environment)


def test_ci_sets_no_tolerance():
    segments = benches_module("tone_segments")
    assert segments.tolerances({}) == {}
    assert segments.check_segments({}) is None
