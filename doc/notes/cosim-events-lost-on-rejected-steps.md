# Logic events lost when ngspice rejects a time step

In the first tone run in eight segments the record of one segment held a frame with two PH1 pulses and no
DIN_TAKE. Three segments also stopped with "Timestep too small ... trouble with node vrefp"; that failure came
back later without any time reversal and has its own note (tone-segment-stopped-at-vrefp.md).

- Cause: d_cosim advances Icarus to the end of each trial time step. When ngspice then rejects a step that ended
  on a rising clock edge, Icarus has already run that edge and cannot go back ("time reversal ... in Icarus
  Shim VPI"), and the output events of the edge are lost. The segment logs held 9 to 48 such messages each, and
  the midscale run, whose pin hardly moves, none.
- Fix: benches/fixtures/logic.inc adds a pulse source on its own resistor whose corners are breakpoints 2 ns and
  0.5 ns before every rising clock edge, so the step onto the edge is short and is not rejected. A rerun of the
  failing segment to 22.5 us gave no time reversal, no abort and no code error, for about 8% more CPU time.
- Every whole-circuit post script still counts the frames whose code at the switches differs from the bit-true
  loop, so a lost event shows as a code error and not as a figure.
- Later change: the marks cost 13 time points in each slot where nothing switches, half of a slow frame. They
  now stand only before the four edges of a frame where the logic's outputs change (slot 0, slot 1, the slot
  after PH1 and the first of PH2), from a repeating PWL source whose slots tests/test_edge_marks.py checks
  against the phase generator's slot map. With a pulse source, and with the first version of the PWL source,
  ngspice left out the 0.5 ns mark now and then at the start of a period (one to four of 52 frame starts in a
  12-frame midscale record); the repeat now starts in a quiet part of slot 1, and a check of the records of
  both modes found both marks before every active edge. A slow frame went from 18 to 8 points a slot, a fast
  one from 41 to 37.
