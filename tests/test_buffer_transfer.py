import os
import sys

import numpy
import pytest

from imacal import buffer_transfer, record

AMPLITUDE = buffer_transfer.AMPLITUDE
MIDSCALE = buffer_transfer.MIDSCALE


def cubic(vo, square=2e-4, cube=-3e-4, offset=1e-3):
    """A static curve with known harmonics for a cosine: S_2 = square A^2/2, S_3 = cube A^3/4."""
    x = numpy.asarray(vo) - MIDSCALE
    return numpy.asarray(vo) + offset + square * x ** 2 + cube * x ** 3


def chebyshev(order, x):
    return numpy.cos(order * numpy.arccos(numpy.clip(x, -1, 1)))


def parse(text, stop_column=record.STOP_COLUMN):
    return record.parse("synthetic.txt", text, ["v(out)"], stop_column)


def record_text(time, value, stop=None):
    lines = ["time v(out)" + (" v(stoptime)" if stop is not None else "")]
    for moment, level in zip(time, value):
        lines.append(f"{moment:.15e} {level:.15e}" + (f" {stop:.15e}" if stop is not None else ""))
    return "\n".join(lines) + "\n"


def tone_record(curve, tone_hz, extra=None, phase=0.7, points=6000):
    """The deck's record: the curve driven by a sine, from 0.49 to 2.5 periods, plus extra(angle)."""
    period = 1 / tone_hz
    time = numpy.linspace(0.49 * period, 2.5 * period, points)
    angle = 2 * numpy.pi * tone_hz * time + phase
    value = curve(MIDSCALE + AMPLITUDE * numpy.cos(angle))
    if extra is not None:
        value = value + extra(angle)
    return parse(record_text(time, value, stop=2.5 * period))


def dc_record(curve, grid=buffer_transfer.SWEEP):
    return parse(record_text(grid, curve(grid)), stop_column=None)


# STATIC HARMONICS
def test_static_harmonics_of_a_cubic():
    vo = buffer_transfer.SWEEP
    static = buffer_transfer.static_harmonics(vo, cubic(vo))
    assert static[2] == pytest.approx(2e-4 * AMPLITUDE ** 2 / 2, rel=1e-3)
    assert static[3] == pytest.approx(-3e-4 * AMPLITUDE ** 3 / 4, rel=1e-3)
    assert static[3] < 0
    assert abs(static[4]) < 1e-9 and abs(static[5]) < 1e-9


def test_static_curve_must_hold_the_swing():
    vo = numpy.linspace(1.0, 2.0, 1001)
    with pytest.raises(buffer_transfer.TransferError):
        buffer_transfer.static_harmonics(vo, vo)


# TONE HARMONICS AND CORRECTION
@pytest.mark.parametrize("order, extra", [(3, -4e-5), (3, 2e-5), (2, 5e-5), (2, -3e-5)])
def test_an_in_phase_extra_harmonic_is_the_correction(order, extra):
    # In phase with the tone, the extra harmonic adds to S_k with its sign; S_3 is negative here.
    data = tone_record(cubic, 400.0, lambda angle: extra * numpy.cos(order * angle))
    tone = buffer_transfer.tone_harmonics(data, 400.0)
    static = buffer_transfer.static_harmonics(buffer_transfer.SWEEP, cubic(buffer_transfer.SWEEP))
    # Referred to the fundamental's phase, the tone's harmonic is real.
    assert tone[order].real == pytest.approx(static[order] + extra, rel=1e-4)
    assert abs(tone[order].imag) < 1e-9
    result = buffer_transfer.corrections(tone, static)
    assert result[str(order)] == pytest.approx(extra, rel=1e-3)
    for other in buffer_transfer.HARMONICS:
        if other != order:
            assert abs(result[str(other)]) < 1e-9


def test_a_quadrature_harmonic_adds_its_magnitude_with_the_static_sign():
    quadrature = 6e-5
    data = tone_record(cubic, 2000.0, lambda angle: quadrature * numpy.sin(3 * angle))
    tone = buffer_transfer.tone_harmonics(data, 2000.0)
    static = buffer_transfer.static_harmonics(buffer_transfer.SWEEP, cubic(buffer_transfer.SWEEP))
    expected = -(numpy.hypot(static[3], quadrature) - abs(static[3]))
    assert buffer_transfer.corrections(tone, static)["3"] == pytest.approx(expected, rel=1e-3)
    assert abs(tone[3]) == pytest.approx(numpy.hypot(static[3], quadrature), rel=1e-4)


def test_the_corrected_curve_has_the_transient_magnitudes():
    data = tone_record(cubic, 400.0, lambda angle: 3e-5 * numpy.sin(2 * angle) - 2e-5 * numpy.cos(5 * angle))
    tone = buffer_transfer.tone_harmonics(data, 400.0)
    vo = buffer_transfer.SWEEP
    static = buffer_transfer.static_harmonics(vo, cubic(vo))
    result = buffer_transfer.corrections(tone, static)
    x = (vo - MIDSCALE) / AMPLITUDE
    model = cubic(vo) + sum(value * chebyshev(int(order), x) for order, value in result.items())
    corrected = buffer_transfer.static_harmonics(vo, model)
    for order in buffer_transfer.HARMONICS:
        assert abs(corrected[order]) == pytest.approx(abs(tone[order]), abs=2e-8)


def test_harmonics_need_whole_periods_from_the_record():
    period = 1 / 400.0
    time = numpy.linspace(1.0 * period, 2.5 * period, 3000)
    value = MIDSCALE + AMPLITUDE * numpy.cos(2 * numpy.pi * 400.0 * time)
    with pytest.raises(buffer_transfer.TransferError, match="starts at"):
        buffer_transfer.tone_harmonics(parse(record_text(time, value, stop=2.5 * period)), 400.0)


def test_a_pin_that_has_not_settled_is_refused():
    data = tone_record(cubic, 400.0, lambda angle: 1e-4 * numpy.exp(-angle / 6))
    with pytest.raises(buffer_transfer.TransferError, match="not settled"):
        buffer_transfer.tone_harmonics(data, 400.0)


def test_thd_of_known_harmonics():
    harmonics = {1: 1.0, 2: 1e-3, 3: -1e-3j, 4: 0.0, 5: 0.0}
    assert buffer_transfer.thd_dbc(harmonics) == pytest.approx(-60 + 10 * numpy.log10(2), abs=1e-6)


# DC CURVE
def test_handover_step_of_a_sharp_step():
    vo = buffer_transfer.SWEEP
    height = 0.5e-3
    out = vo + 2e-3 + 1e-3 * (vo - MIDSCALE) + numpy.where(vo > 1.5005, height, 0.0)
    # The least-squares line over 2.2 V takes 1.5 h/2.2 V of slope from a step in its middle.
    expected = height * (1 - 1.5 * 0.2 / 2.2) * 1e3
    assert buffer_transfer.handover_step_mv(vo, out) == pytest.approx(expected, rel=0.01)
    assert buffer_transfer.handover_step_mv(vo, 2 * vo - out) == pytest.approx(expected, rel=0.01)


def test_handover_step_of_a_straight_line_is_zero():
    vo = buffer_transfer.SWEEP
    assert buffer_transfer.handover_step_mv(vo, 0.999 * vo + 3e-3) < 1e-9


def test_offset_at_midscale():
    vo = buffer_transfer.SWEEP
    assert buffer_transfer.offset_v(vo, cubic(vo, offset=-0.4e-3)) == pytest.approx(-0.4e-3, abs=1e-12)


def test_dc_record_must_hold_the_whole_sweep():
    short = buffer_transfer.SWEEP[:2000]
    with pytest.raises(buffer_transfer.TransferError, match="sweep holds 2000 points"):
        buffer_transfer.dc_curve(dc_record(cubic, short))
    vo, out = buffer_transfer.dc_curve(dc_record(cubic))
    assert vo.size == 2601 and out[1300] == pytest.approx(1.501, abs=1e-12)


def test_curve_with_a_value_that_is_not_finite_fails():
    vo = buffer_transfer.SWEEP
    out = cubic(vo)
    out[100] = numpy.nan
    with pytest.raises(buffer_transfer.TransferError, match="not finite"):
        buffer_transfer.handover_step_mv(vo, out)


# PRINTED FIGURES
@pytest.mark.parametrize("text", ["", "noise_v_per_rthz = nan\n", "noise_v_per_rthz = 3e-8\nnoise_v_per_rthz = 3e-8\n",
                                  "noise_v_per_rthz = three\n"])
def test_a_missing_or_garbled_noise_figure_fails(tmp_path, text):
    log = tmp_path / "model_buffer_dc.log"
    log.write_text(text)
    with pytest.raises(buffer_transfer.TransferError):
        buffer_transfer.printed_figure(log, "noise_v_per_rthz")


def test_noise_figure_is_read(tmp_path):
    log = tmp_path / "model_buffer_dc.log"
    log.write_text("Note: one\nnoise_v_per_rthz = 6.33417E-08\n")
    assert buffer_transfer.printed_figure(log, "noise_v_per_rthz") == pytest.approx(6.33417e-8)


def test_missing_figure_is_refused():
    with pytest.raises(buffer_transfer.TransferError, match="tone_thd_dbc"):
        buffer_transfer.check_figures({"step_mv": 0.1, "vos_v": 0.0, "static_thd_dbc": -90.0,
                                       "tone_thd_dbc": float("nan"), "noise_v_per_rthz": 1e-8, "harmonics_v": {}})


# WHOLE RUN ON A STAND-IN FOR NGSPICE
FAKE = """\
#!{python}
# stands in for ngspice: copies the prepared record of the deck's kind and mode
import shutil, sys
from pathlib import Path
deck = Path(sys.argv[2]).read_text()
source = Path({source!r})
mode = "fast" if ".param speed=1 " in deck else "slow"
if "model_buffer_dc.txt" in deck:
    if (source / "dc.txt").exists():
        shutil.copy(source / "dc.txt", "model_buffer_dc.txt")
    print("noise_v_per_rthz = 4e-08")
elif (source / f"tone_{{mode}}.txt").exists():
    shutil.copy(source / f"tone_{{mode}}.txt", "model_buffer_tone.txt")
sys.exit(int((source / "fail").exists()))
"""


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    source = tmp_path / "source"
    source.mkdir()
    (source / "dc.txt").write_text(record_text(buffer_transfer.SWEEP, cubic(buffer_transfer.SWEEP)))
    for mode, settings in buffer_transfer.MODES.items():
        tone_hz = settings["tone_hz"]
        period = 1 / tone_hz
        time = numpy.linspace(0.49 * period, 2.5 * period, 5000)
        value = cubic(MIDSCALE + AMPLITUDE * numpy.sin(2 * numpy.pi * tone_hz * time))
        (source / f"tone_{mode}.txt").write_text(record_text(time, value, stop=2.5 * period))
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    script = bin_folder / "ngspice"
    script.write_text(FAKE.format(python=sys.executable, source=str(source)))
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_folder}{os.pathsep}{os.environ['PATH']}")
    return source


def test_run_returns_every_figure(fake_ngspice, tmp_path):
    result = buffer_transfer.run(tmp_path / "run", "header.spice", "cells.spice")
    assert set(result) == {"modes", "runs"}
    assert set(result["modes"]) == {"slow", "fast"}
    for mode, figures in result["modes"].items():
        assert set(figures) == {"vo_v", "out_v", "step_mv", "vos_v", "tone_hz", "amplitude_v", "harmonics_v",
                                "static_thd_dbc", "tone_thd_dbc", "noise_v_per_rthz"}
        assert len(figures["vo_v"]) == len(figures["out_v"]) == 2601
        assert figures["tone_hz"] == buffer_transfer.MODES[mode]["tone_hz"]
        assert figures["vos_v"] == pytest.approx(1e-3, abs=1e-12)
        assert figures["noise_v_per_rthz"] == pytest.approx(4e-8)
        assert figures["tone_thd_dbc"] == pytest.approx(figures["static_thd_dbc"], abs=0.01)
        assert all(abs(value) < 1e-8 for value in figures["harmonics_v"].values())
    assert [entry["name"] for entry in result["runs"]] == [
        "slow/model_buffer_dc.sp", "slow/model_buffer_tone.sp", "fast/model_buffer_dc.sp", "fast/model_buffer_tone.sp"]
    deck = (tmp_path / "run" / "fast" / "model_buffer_tone.sp").read_text()
    assert deck.splitlines()[1:3] == [".include header.spice", ".include cells.spice"]
    assert "tone_hz=2000" in deck


@pytest.mark.parametrize("missing", ["dc.txt", "tone_fast.txt"])
def test_run_fails_on_a_missing_record(fake_ngspice, tmp_path, missing):
    (fake_ngspice / missing).unlink()
    with pytest.raises(buffer_transfer.TransferError, match="cannot read"):
        buffer_transfer.run(tmp_path / "run", "header.spice", "cells.spice")


def test_run_fails_on_a_garbled_record(fake_ngspice, tmp_path):
    text = (fake_ngspice / "tone_slow.txt").read_text().splitlines()
    text[100] = text[100].split()[0] + " 1.5"
    (fake_ngspice / "tone_slow.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(buffer_transfer.TransferError, match="line 101"):
        buffer_transfer.run(tmp_path / "run", "header.spice", "cells.spice")


def test_run_fails_when_ngspice_fails(fake_ngspice, tmp_path):
    (fake_ngspice / "fail").write_text("")
    with pytest.raises(buffer_transfer.TransferError, match="ngspice failed"):
        buffer_transfer.run(tmp_path / "run", "header.spice", "cells.spice")


def test_a_stale_record_is_not_read(fake_ngspice, tmp_path):
    buffer_transfer.run(tmp_path / "run", "header.spice", "cells.spice")
    (fake_ngspice / "tone_slow.txt").unlink()
    with pytest.raises(buffer_transfer.TransferError, match="cannot read"):
        buffer_transfer.run(tmp_path / "run", "header.spice", "cells.spice")
