# Agreement bench moved to the slow mode

The agree bench reads each code's settled level from the transfer error (1 + a)·p[n] − a·p[n−1] of the pin,
averaged over the two held frames of each code. Its first cut ran in the fast mode, with the solver options of
the whole-circuit decks, and failed in two ways.

- **The run stopped.** With abstol 1e-10, vntol 1e-5 and chgtol 1e-15 (core.inc's options, at trtol 7) the
  transient stopped with "timestep too small" at the first PH2 edge (2.148 µs, node xcore.xswitches.p2bot),
  with a maximum step of 48.8 ns and of 5 ns alike, and again with the gmin retry. With the settle deck's
  options alone it stopped at 11.5 µs with a 48.8 ns step, and ran through with a 2 ns step in 570 s of CPU.
- **The pin had not settled.** In the fast mode the buffer lags VO into its 100 pF by up to 10 mV at the end
  of PH2 near the low end of the swing (0.4 to 0.5 V). The lag does not scale with the frame's VO step, so it
  does not cancel in the transfer error, and code 2 read 28.9 mV where its VO read 2.0 mV.

Fix: the bench holds its codes in slow frames (40 slots, PH2 977 ns), where the pin settles within PH2, with
the settle deck's options and a maximum step of 10 ns. The held frames of a code then agree to about 0.5 mV,
and VO's own transfer error shows the same spread, so the pin no longer adds to it. We have not traced that
spread to its source. At tt the run took 625 s of CPU for 31 frames, most of it in the four switching edges of each frame
(about 300 time points each). A 25 ns maximum step gave the same levels within 0.1 mV in 592 s.

Later the deck moved to reltol 1e-3, KLU and the bridge drivers of the other whole-circuit decks: 176 s at tt,
with every level within 0.052 mV of the first options at every corner (whole-circuit-run-time.md, seventh
round).

The bench then split its codes into two whole-circuit runs side by side, codes 0 to 4 and 5 to 8, each with four
lead-in frames at the code before its first, from that code's ideal level, and the model holds the same two
sequences. At tt the bench took 93 s of wall time against 146 s, for 213 CPU-seconds against 194. Codes 5 to 8
read up to 1.2 mV lower than in one run, on the transistors and on the model alike, so the transfer level keeps
some of the run's history. The held frames of a code drift by about 0.5 mV a frame, which fits a true ratio
about 1 % from the nominal 4; we have not measured the ratio itself. The differences moved by at most 0.05 mV,
and max_error_mv stayed 0.939 (code 3, in the first run).

Last, the deck's operating-point shunts went from 1e10 to 1e12 Ohm: at 1e10 they lifted every level by about
0.9 mV against the model (doc/notes/operating-point-shunt-leak.md).
