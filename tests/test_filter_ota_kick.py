import math
import re
import subprocess
from pathlib import Path

import pytest

FIGURES = Path(__file__).resolve().parent.parent / "benches/fixtures/filter_ota_kick_figures.inc"

T0 = 200e-9
EDGE = 183e-9


def run(tmp_path, out_source, stop=T0 + 3e-6, marked_stop=None):
    """The kick figures on an output of known shape; returns the figures that ngspice printed."""
    marked_stop = stop if marked_stop is None else marked_stop
    deck = tmp_path / "kick.sp"
    deck.write_text(f"""kick figures on a known output
bout out 0 v = {out_source}
rout out 0 1meg
vmarkedge mark_edge 0 {T0 + EDGE}
vmarkstart mark_start 0 {T0}
vmarkstop mark_stop 0 {marked_stop}
rmarkedge mark_edge 0 1meg
rmarkstart mark_start 0 1meg
rmarkstop mark_stop 0 1meg
.tran 0.1n {stop} 0 0.5n
.include {FIGURES}
.end
""")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    figures = dict((name, float(value)) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    return result, figures


def decay(level, kick, tau):
    return f"{level} - {kick}*exp(-(time-{T0})/{tau})*u(time-{T0})"


# KNOWN ANSWERS
@pytest.mark.parametrize("level, kick, tau", [(2.57, 0.3, 20e-9), (0.43, -0.3, 20e-9), (2.57, 0.7, 30e-9)])
def test_error_at_the_edge(tmp_path, level, kick, tau):
    _, figures = run(tmp_path, decay(level, kick, tau))
    expected = -kick * math.exp(-EDGE / tau) * 1e6
    assert figures["error_signed_uv"] == pytest.approx(expected, rel=0.03)
    assert figures["error_uv"] == pytest.approx(abs(expected), rel=0.03)
    assert figures["kick_mv"] == pytest.approx(abs(kick) * 1e3, rel=0.01)


def test_a_settled_output_reads_zero(tmp_path):
    _, figures = run(tmp_path, "1.5")
    assert figures["error_uv"] == pytest.approx(0, abs=0.01)
    assert figures["kick_mv"] == pytest.approx(0, abs=1e-3)


def test_a_slow_tail_is_caught(tmp_path):
    # 1 mV that decays over 1 us is still 0.83 mV at the edge, although the fast part has gone; the
    # final value, the mean from 2.9 us to 3 us after the kick, still holds 0.05 mV of it
    _, figures = run(tmp_path, decay(2.57, 0.3, 10e-9) + f" - 1e-3*exp(-(time-{T0})/1u)*u(time-{T0})")
    final = (math.exp(-2.9) - math.exp(-3.0)) / 0.1
    assert figures["error_signed_uv"] == pytest.approx(-1e3 * (math.exp(-0.183) - final), rel=0.03)


# A RECORD THAT IS CUT SHORT
def test_a_transient_that_stopped_early_prints_nothing(tmp_path):
    result, figures = run(tmp_path, decay(2.57, 0.3, 20e-9), stop=T0 + 1e-6, marked_stop=T0 + 3e-6)
    assert "error_uv" not in figures and "kick_mv" not in figures
    assert "the transient stopped" in result.stdout


def test_a_deck_without_the_marks_prints_nothing(tmp_path):
    deck = tmp_path / "kick.sp"
    deck.write_text(f"""kick figures with no marks
bout out 0 v = 1.5
rout out 0 1meg
.tran 0.1n 1u
.include {FIGURES}
.end
""")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert not re.search(r"^error_uv = ", result.stdout, re.M)
