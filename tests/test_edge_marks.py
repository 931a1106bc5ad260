import re
from pathlib import Path

from imacal import segment

ROOT = Path(__file__).resolve().parent.parent
PHASE = (ROOT / "rtl" / "imacal_phase.sv").read_text()
LOGIC = (ROOT / "benches" / "fixtures" / "fixed_mode.inc").read_text()


def slot_map(name):
    return int(re.search(rf"localparam logic \[5:0\] {name} = 6'd(\d+);", PHASE).group(1))


def mode_param(name):
    """(fast, slow) of a logic.inc parameter written as {speed > 0.5 ? FAST : SLOW}."""
    found = re.search(rf"\b{name}=\{{speed > 0.5 \? (\d+) : (\d+)\}}", LOGIC)
    assert found, f"no parameter {name} in fixed_mode.inc"
    return int(found.group(1)), int(found.group(2))


def test_marks_follow_the_slot_map():
    # the slot after PH1 and the first of PH2, in each mode
    assert mode_param("ph1off") == (slot_map("FAST_PH1_LAST") + 1, slot_map("SLOW_PH1_LAST") + 1)
    assert mode_param("ph2on") == (slot_map("FAST_PH2_FIRST"), slot_map("SLOW_PH2_FIRST"))
    # frame 0 is slow in both modes
    slow_marks = re.findall(r"\{frame0 \+ (\d+)\*slot - markfar\}", LOGIC)
    assert [int(slot) for slot in slow_marks] == [slot_map("SLOW_PH1_LAST") + 1, slot_map("SLOW_PH2_FIRST")]


def test_frames_start_where_the_records_say():
    first = segment.FIRST_EDGE_SLOTS
    assert re.search(rf"frame0=\{{{first}\*slot\}}", LOGIC)
    frame1 = first + slot_map("SLOW_LAST") + 1
    assert re.search(rf"frame1=\{{{frame1}\*slot\}}", LOGIC)
    fast, slow = slot_map("FAST_LAST") + 1, slot_map("SLOW_LAST") + 1
    assert re.search(rf"frame2=\{{\({frame1} \+ \(speed > 0.5 \? {fast} : {slow}\)\)\*slot\}}", LOGIC)
    assert segment.FRAME_SLOTS == {0: slow, 1: fast}
