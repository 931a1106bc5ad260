# Tone segment stopped with a time step of 1e-19 s at vrefp

With the edge marks in place, segment 6 of the tone still stopped at 3.08 us with "Timestep too small ...
trouble with node vrefp", with no time reversal in its log. The same segment without the edge marks ran past
that point, so the failure depends on the history of time steps, not on a fault of the circuit.

- Cause: vrefp carries 100 nF, and the PMOS reference switches dump the units' charge into it at the start of
  each PH1. With the default abstol (1 pA) and vntol (1 uV) Newton did not converge on that node at some steps.
- Fix: benches/fixtures/core.inc sets `abstol=1e-10 vntol=1e-5`. A rerun of segment 6 to 3.6 us then ran
  through with no code error, and its pin in each frame agreed within 0.1 mV with a run at `chgtol=1e-15`.
- Backstop: benches/tone_segments.py runs a segment whose transient stops early once more with
  `chgtol=1e-15`, which also ran the failing case, and prints which segment it reran.
- Still open: in the CI run of the whole sign-off the same failure stopped one of the 32 midscale mismatch runs
  (slow mode, sample 9, at 23.8 us, 5 ns after a PH1 edge), which has no retry. The midscale_error row stands in
  signoff/pending until the deck converges there. Every failure so far came about 5 ns after the logic's PH1
  edge, when the top-plate switches close onto the references, and `itl4=100` did not help.
