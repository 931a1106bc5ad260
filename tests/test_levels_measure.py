import re
import shutil
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parent.parent / "benches" / "levels.sp"
WORDS = [-29491, -14746, 0, 14746, 29491]
FRAME = 390.625e-9

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def measure(tmp_path, errors_mv, save_out=True):
    """Run the control section of the levels deck on an ideal staircase with the given errors."""
    control = DECK.read_text().split(".control", 1)[1]
    points = []
    for index, (word, error) in enumerate(zip(WORDS, errors_mv)):
        level = 1.5 + 1.2 * word / 32768 + error / 1000
        start = 160e-9 + 64 * index * FRAME
        points += [f"{start + 1e-12:.6e} {level:.6f}", f"{start + 64 * FRAME - 1e-12:.6e} {level:.6f}"]
    deck = tmp_path / "levels_check.sp"
    deck.write_text(
        "levels measurement check\n"
        f"vframe framelength 0 {FRAME}\n"
        f"vout {'out' if save_out else 'other'} 0 pwl(0 {points[0].split()[1]} {' '.join(points)})\n"
        f".tran 6.1035n {160e-9 + 320 * FRAME:.6e}\n"
        f".save v({'out' if save_out else 'other'}) v(framelength)\n"
        ".control" + control
    )
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, timeout=120)
    found = re.findall(r"^error_mv = ([-+0-9.eE]+)\s*$", result.stdout, re.MULTILINE)
    return float(found[0]) if found else None


def test_ideal_levels_read_zero(tmp_path):
    assert measure(tmp_path, [0, 0, 0, 0, 0]) == pytest.approx(0, abs=0.05)


@pytest.mark.parametrize("errors, worst", [
    ([2, 0, 0, 0, 7], 7),
    ([7, 0, 0, 0, 2], 7),
    ([0, -9, 0, 4, 0], 9),
    ([0, 4, 0, -9, 0], 9),
])
def test_worst_word_is_picked(tmp_path, errors, worst):
    assert measure(tmp_path, errors) == pytest.approx(worst, abs=0.1)


def test_missing_output_gives_no_figure(tmp_path):
    assert measure(tmp_path, [0, 0, 0, 0, 0], save_out=False) is None
