# The agree bench with a first-order buffer

With the buffer's dynamics a first-order lag at the pin's level in both modes, CI's agree bench read 2.862 mV at
code 2 at ss_cold (limit 2 mV) and -1.91 mV at code 8. The bench holds each code for three slow frames and
reads the last slot of each, which sees the step's shape: the AC runs there show a zeta of 0.7 to 1 at 1.5 to
1.9 MHz, and a single lag of the same low-frequency delay (up to 238 ns) settles far slower at the frame's end.

Fix: the slow mode takes the second order, a2 p'' + a1 p' + p = B(v) with a1 and a2 at the pin's level; the fast
mode keeps the first order, which follows the fast tones' frame means better (doc/notes/confirmed-sndr.md).
The agree bench at ss_cold then read 0.724 mV at code 2 and 0.254 mV at code 8.
