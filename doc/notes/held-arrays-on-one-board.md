# Held arrays on one reference board

The first held-charge table of model_glitch came from ten switch arrays, each with its own bias, OTA and
buffer, on one set of reference boards. At ss_cold it read 0.02 to 1.26 fC a frame, and the model on the tone's
codes then put VO 0.6 mV below the transistors' at every level: ten arrays drew ten times the single core's
charge through one bond wire and one 100 nF capacitor, so the references sagged more at the end of PH1 than
the core's own do.

Fix: each held array has its own three boards. The table then read -0.75 to +0.10 fC, and VO's harmonics on the
tone's codes came within 12.5 uV of the transistors' (doc/notes/confirmed-sndr.md).
