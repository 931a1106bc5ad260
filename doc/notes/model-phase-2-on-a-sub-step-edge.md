# PH2 starting on a sub-step's edge

The model found the first sub-step of PH2 by testing whether the sub-step's start lay before PH2's start. With
PH2 exactly half a fast frame, the start fell on a sub-step's edge, rounding put both tests on the same side,
the sub-step kept the last frame's integral, and the buffer's table was left once a frame. The tone's real PH2
(190.4 ns at ss_cold) never fell on an edge, so no bench figure moved.

Fix: a flag marks the first sub-step in PH2. tests/test_model_tone.py holds an ideal core with PH2 at half the
frame, whose pin must be the ideal pin; a second test there caught that a pin without dynamics had been
integrated as a ramp between sub-steps, which now holds B(v) over each.
