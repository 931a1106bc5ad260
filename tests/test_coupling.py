import subprocess
import sys
from pathlib import Path

import pytest

from imacal import coupling

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests/cases/coupling.spice"
# The case's answers in fF: b0 through both node orders, b1 on vg and a unit's bottom plate.
EXPECTED = {"b0": 0.035, "b1": 0.070, "b2": 0.0, "xunit0_pgate": 0.025, "p1bot": 0.060}


def run(path):
    return subprocess.run([sys.executable, "-m", "imacal.coupling", str(path)], cwd=ROOT, capture_output=True,
                          text=True)


def swapped(text):
    """Every capacitor line with its two nodes in the other order."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        lines.append(" ".join([words[0], words[2], words[1], words[3]]) if line.startswith("C") else line)
    return "\n".join(lines) + "\n"


# KNOWN ANSWER
def test_known_answer():
    totals = coupling.coupling(CASE.read_text())
    for net, value in EXPECTED.items():
        assert totals[net] == pytest.approx(value, rel=1e-9, abs=1e-12), net
    # nets the netlist does not hold are not reported
    assert "xunit5_ngate" not in totals and "p2top" not in totals


def test_command_prints_each_net_and_the_worst():
    result = run(CASE)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert "coupling_fF.b0 = 0.0350" in lines
    assert "coupling_fF.b2 = 0.0000" in lines
    assert "coupling_fF.worst = 0.0700 (b1)" in lines
    assert "budget 0.05 fF a net: 2 of 13 nets over" in lines


# NODE ORDER
def test_both_node_orders_give_the_same_totals():
    assert coupling.coupling(swapped(CASE.read_text())) == pytest.approx(coupling.coupling(CASE.read_text()))


def test_worst_is_picked_in_both_orders(tmp_path):
    # b0 raised over b1, its larger capacitor written victim first; then every line turned round
    text = CASE.read_text().replace("Cw1 xunit0_bottom b0 1.5e-17", "Cw1 xunit0_bottom b0 9e-17")
    for case in (text, swapped(text)):
        path = tmp_path / "raised.spice"
        path.write_text(case)
        result = run(path)
        assert result.returncode == 0, result.stderr
        assert "coupling_fF.b0 = 0.1100" in result.stdout.splitlines()
        assert "coupling_fF.worst = 0.1100 (b0)" in result.stdout.splitlines()


# REFUSED NETLISTS
def refused(tmp_path, text):
    path = tmp_path / "refused.spice"
    path.write_text(text)
    result = run(path)
    assert result.returncode != 0
    assert "coupling_fF" not in result.stdout
    return result.stderr


def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "absent.spice")
    assert result.returncode != 0 and "coupling_fF" not in result.stdout


def test_missing_vg_side_net_fails(tmp_path):
    assert "xunit5_bottom" in refused(tmp_path, CASE.read_text().replace("xunit5_bottom", "xunit5_other"))


def test_garbled_capacitor_lines_fail(tmp_path):
    text = CASE.read_text()
    for garbled in ("Cw9 vg p1bot", "Cw9 vg p1bot 0.06x", "Cw9 vg p1bot 6e-17 6e-17", "Cw9 vg p1bot -6e-17"):
        assert "Cw9" in refused(tmp_path, text.replace("Cw9 vg p1bot 0.06f", garbled))
