import re
from pathlib import Path

import pytest

from layout.merge_fingers import NetlistError, main, merge

CASE = Path(__file__).resolve().parent / "cases" / "fingers.spice"


def devices(text):
    return {words[0]: words for words in (line.split() for line in text.splitlines()) if words and words[0].startswith("Xmerged")}


def parameters(words):
    return dict(word.split("=", 1) for word in words[6:])


def test_parallel_fingers_merge_with_their_junctions():
    text, fingers, count = merge(CASE.read_text())
    assert (fingers, count) == (4, 2)
    merged = devices(text)
    nmos = next(words for words in merged.values() if words[5] == "sg13_hv_nmos")
    assert nmos[1:5] == ["out", "inp", "tail", "avss"]
    values = parameters(nmos)
    assert values["w"] == "7u" and values["ng"] == "3" and values["l"] == "1u"
    # the turned finger's source area is drain area of the merged device
    assert float(values["ad"]) == pytest.approx(1e-12 + 1e-12 + 1e-12)
    assert float(values["as"]) == pytest.approx(2e-12 + 3e-12 + 2e-12)
    assert float(values["pd"]) == pytest.approx(4e-6 + 4e-6 + 4e-6)
    assert float(values["ps"]) == pytest.approx(6e-6 + 8e-6 + 6e-6)


def test_other_elements_are_kept():
    text, _, _ = merge(CASE.read_text())
    assert "Cw0 avdd out 1.5e-14" in text
    assert "X4 out avss avss rppd l=10u w=1u b=0" in text
    assert text.rstrip().endswith(".ends pair")
    assert not re.search(r"^X[0-3] ", text, re.MULTILINE)


def test_different_gates_stay_apart():
    text, _, count = merge(CASE.read_text().replace("X2 out inp", "X2 out inn"))
    assert count == 3


def test_garbled_input_fails(tmp_path):
    with pytest.raises(NetlistError):
        merge(CASE.read_text().replace("w=3u", "w=3x"))
    with pytest.raises(NetlistError):
        merge(CASE.read_text().replace(".ends pair", ""))
    with pytest.raises(NetlistError):
        merge(CASE.read_text() + "V1 a b 1\n")
    with pytest.raises(NetlistError):
        merge("* nothing\n.ends\n")
    assert main([str(tmp_path / "missing.spice"), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()
