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


# TONE HARMONICS
@pytest.mark.parametrize("order, extra", [(3, -4e-5), (3, 2e-5), (2, 5e-5), (2, -3e-5)])
def test_an_in_phase_extra_harmonic_adds_to_the_static_one(order, extra):
    # In phase with the tone, the extra harmonic adds to S_k with its sign; S_3 is negative here.
    data = tone_record(cubic, 400.0, lambda angle: extra * numpy.cos(order * angle))
    tone = buffer_transfer.tone_harmonics(data, 400.0)
    static = buffer_transfer.static_harmonics(buffer_transfer.SWEEP, cubic(buffer_transfer.SWEEP))
    # Referred to the fundamental's phase, the tone's harmonic is real.
    assert tone[order].real == pytest.approx(static[order] + extra, rel=1e-4)
    assert abs(tone[order].imag) < 1e-9


# DYNAMICS
def second_order(frequency, a1, a2, gain=1.0):
    s = 2j * numpy.pi * frequency
    return gain / (1 + a1 * s + a2 * s * s)


def ac_text(levels, a1, a2):
    frequency = numpy.logspace(5, numpy.log10(3e8), 70)
    blocks = []
    for level in levels:
        gain = second_order(frequency, a1(level), a2(level))
        rows = "\n".join(f" {f:.12e} {g.real:.12e} {g.imag:.12e}" for f, g in zip(frequency, gain))
        blocks.append(" frequency gain_real gain_imag\n" + rows)
    return "\n".join(blocks) + "\n"


@pytest.mark.parametrize("a1, a2", [(50e-9, 25e-9 ** 2), (100e-9, 20e-9 ** 2)])
def test_fit_returns_the_coefficients_of_a_second_order_response(a1, a2):
    frequency = numpy.logspace(5, 8, 61)
    found = buffer_transfer.fit_dynamics(frequency, second_order(frequency, a1, a2, gain=0.999))
    assert found == (pytest.approx(a1, rel=1e-6), pytest.approx(a2, rel=1e-6))


def test_fit_refuses_a_response_that_rises():
    frequency = numpy.logspace(5, 8, 61)
    with pytest.raises(buffer_transfer.TransferError, match="not both positive"):
        buffer_transfer.fit_dynamics(frequency, 1 / second_order(frequency, 50e-9, 1e-16))


def test_ac_blocks_read_each_level_in_order(tmp_path):
    path = tmp_path / "model_buffer_ac.txt"
    levels = buffer_transfer.DYNAMICS_LEVELS
    path.write_text(ac_text(levels, lambda level: 40e-9 + 10e-9 * level, lambda level: 1e-16))
    blocks = buffer_transfer.ac_blocks(path)
    fits = [buffer_transfer.fit_dynamics(f, g) for f, g in blocks]
    assert [a1 for a1, _ in fits] == pytest.approx(40e-9 + 10e-9 * levels, rel=1e-6)


def test_ac_blocks_refuse_a_missing_level_and_a_garbled_line(tmp_path):
    path = tmp_path / "model_buffer_ac.txt"
    path.write_text(ac_text(buffer_transfer.DYNAMICS_LEVELS[:-1], lambda level: 5e-8, lambda level: 1e-16))
    with pytest.raises(buffer_transfer.TransferError, match="32 levels, 33 needed"):
        buffer_transfer.ac_blocks(path)
    text = ac_text(buffer_transfer.DYNAMICS_LEVELS, lambda level: 5e-8, lambda level: 1e-16).splitlines()
    text[5] = " 1e5 oops 0"
    path.write_text("\n".join(text))
    with pytest.raises(buffer_transfer.TransferError, match="line 6"):
        buffer_transfer.ac_blocks(path)


def step_record(rise, fall):
    time = numpy.linspace(0, 4e-6, 8001)
    up = numpy.clip(0.3 + rise * (time - 100e-9), 0.3, 2.7)
    down = numpy.clip(2.7 - fall * (time - 2e-6), 0.3, 2.7)
    return time, numpy.where(time < 2e-6, up, down)


@pytest.mark.parametrize("rise, fall", [(4e6, 12e6), (12e6, 4e6)])
def test_slew_rates_of_a_step_in_both_orders(rise, fall):
    time, out = step_record(rise, fall)
    assert buffer_transfer.slew_rates(time, out) == (pytest.approx(rise, rel=1e-3), pytest.approx(fall, rel=1e-3))


def test_slew_rates_refuse_a_short_record():
    time, out = step_record(4e6, 4e6)
    with pytest.raises(buffer_transfer.TransferError, match="misses an edge"):
        buffer_transfer.slew_rates(time[:3000], out[:3000])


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
                                       "tone_thd_dbc": float("nan"), "noise_v_per_rthz": 1e-8})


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
elif "model_buffer_ac.txt" in deck:
    if (source / "ac.txt").exists():
        shutil.copy(source / "ac.txt", "model_buffer_ac.txt")
    shutil.copy(source / "step.txt", "model_buffer_step.txt")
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
    (source / "ac.txt").write_text(ac_text(buffer_transfer.DYNAMICS_LEVELS, lambda level: 50e-9,
                                           lambda level: 20e-9 ** 2))
    time, out = step_record(4e6, 12e6)
    (source / "step.txt").write_text(record_text(time, out, stop=4e-6))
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
        assert set(figures) == {"vo_v", "out_v", "step_mv", "vos_v", "tone_hz", "amplitude_v", "levels_v", "lag_s",
                                "curvature_s2", "rise_v_per_s", "fall_v_per_s", "static_thd_dbc", "tone_thd_dbc",
                                "noise_v_per_rthz"}
        assert len(figures["vo_v"]) == len(figures["out_v"]) == 2601
        assert figures["tone_hz"] == buffer_transfer.MODES[mode]["tone_hz"]
        assert figures["vos_v"] == pytest.approx(1e-3, abs=1e-12)
        assert figures["noise_v_per_rthz"] == pytest.approx(4e-8)
        assert figures["tone_thd_dbc"] == pytest.approx(figures["static_thd_dbc"], abs=0.01)
        assert figures["lag_s"] == pytest.approx([50e-9] * buffer_transfer.DYNAMICS_LEVELS.size, rel=1e-6)
        assert figures["rise_v_per_s"] == pytest.approx(4e6, rel=1e-3)
        assert figures["fall_v_per_s"] == pytest.approx(12e6, rel=1e-3)
    assert [entry["name"] for entry in result["runs"]] == [
        f"{mode}/{deck}" for mode in ("slow", "fast")
        for deck in ("model_buffer_dc.sp", "model_buffer_tone.sp", "model_buffer_ac.sp")]
    deck = (tmp_path / "run" / "fast" / "model_buffer_tone.sp").read_text()
    assert deck.splitlines()[1:3] == [".include header.spice", ".include cells.spice"]
    assert "tone_hz=2000" in deck


@pytest.mark.parametrize("missing", ["dc.txt", "tone_fast.txt", "ac.txt"])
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
