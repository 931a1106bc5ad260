# Tone segment stopped with a time step of 1e-19 s at vrefp

## Cause

The failing attempt ends in NaN, and ngspice starts every retry of the OSDI devices from that NaN.
The node vrefp is only named because it is the first node of the core in ngspice's numbering. The
references' 100 nF plays no part.

We ran tone segment 22 (frames 1229 to 1290, tt, fast mode, the segment that stopped in the CI run of
5b6fec3) by ngspice alone, on the schematic, and through the ngspice shared library with a step
callback that logs each rejected attempt and reads the last two Newton iterates:

- The run stops at 13.6288 us, as in CI, about 5 ns after PH1 rises, as the gated top-plate phase
  turns the reference switches on. The attempt with a 1.28 ns step fails Newton, and so does every
  attempt after it, each at an eighth of the step before, down to 4.9e-19 s. No attempt in that series
  is rejected for truncation error.
- In each of those attempts the last two iterates hold NaN at 2404 of the 2829 unknowns: every node and
  internal node of the core, vrefp, vrefn and vcm included. Only the bridges, the logic's stimulus and
  the sources are finite. ngspice's convergence test names the first NaN node, and the core's first node
  in ngspice's numbering is vrefp. No NaN appears anywhere else in the run.
- ngspice does not put the last accepted solution back after a rejected attempt. Built-in devices start
  a new attempt from their own stored states, but the OSDI devices (PSP and the r3_cmc resistors) read
  the solution vector, which still holds the failed attempt's NaN iterate. So once one attempt ends in
  NaN, every smaller step fails too.
- The same run with the last accepted solution written back after an attempt that ended in NaN, and
  nothing else changed, takes the same step sequence up to 13.6288 us. Its next attempt (160 ps)
  converges, and the run goes on normally past that edge.
- Other tests of the decoupling:

| change at the 100 nF of VREFP | result |
| --- | --- |
| none | stops at 13.6288 us, "vrefp" |
| the capacitor returned to a -10 V source (12.7 V across it, the same circuit) | stops at 13.6288 us, "vrefp" |
| returned to a -100 V source (102.7 V across it) | runs through |
| returned to the 2.7 V source node (0 V across it) | runs through |
| board network (references.inc) in place of 20 Ohm and 100 nF | stops at 3.47 us, "xrefpboard.board", the first node of the core in that deck |

  Forty times the charge on the capacitor gives one pass and one failure, and the same charge in a board
  network still fails. Rounding of the capacitor's charge against C/h does not explain it. Like the
  1 nF capacitor and trtol 7 that passed before, these changes only move the step sequence.

- The power-up deck at ff_cold, AVDD first, with the board network stops the same way at 104.6 us as
  DVDD rises, and its retry too: a 47 ns attempt ends with NaN at 2524 unknowns, and so does every
  smaller one. Writing back the last accepted solution alone does not carry it past, since the OSDI
  devices also read their limiting states from the current state vector. Writing back the solution and
  copying the last accepted states into the current ones does: the next attempt (5.9 ns) converges and
  the run reaches 200 us with one such repair, reading iref_ua = 2.19e-5 (2.17e-5 with 20 Ohm and 100 nF,
  on its retry).
- The NaN itself appears inside the Newton iterations of that 1.28 ns attempt, at the turn-on of the
  reference switches. We have not found which device produces it first: after the first solve the NaN
  has spread through the whole core.

What follows for the benches:

- The failure is a numerical one of the simulator (a NaN iterate kept for the retries), not of the circuit,
  and not of the reference network. A bench network can't remove it.
- The retry with other options stays as a backstop. Every command bench now prints `reruns = N`, the
  number of transients it ran again.
- With the board network and the schematic, the power-up run at ff_cold with AVDD first stopped at
  104.6 us and its retry stopped too. With the extracted buffer and bias it stopped at the same instant
  and passed on the retry. Run again by ngspice alone from that deck, `reltol=3e-4`, `xtrtol=3` and
  trapezoidal integration each stopped as well, and `reltol=5e-4 xtrtol=7 gmin=1e-11` ran through
  (overlap 0 ns, 2.19e-5 uA).
- In the CI run of commit 7f07dc9 two of the 24 tone segments stopped (16 before its first kept frame, 21
  after 33), and segment 16 ran again whole at trtol 7, which held the tone's last wave of segments for
  most of its 2012 s. Run again by ngspice alone with only `gmin=1e-11` added, at the deck's trtol of 50,
  both ran through (204 and 253 s of CPU, records whole).
- imacal/runner.py therefore holds three sets of retry options, tried in turn: `gmin=1e-11` alone, then
  `reltol=5e-4 xtrtol=7`, then both. The extra 10 pS across each junction moved no power-up figure.
- Writing the last accepted solution and states back after an attempt that ended in NaN fixes it at its
  root. That needs the shared library and the layout of ngspice's circuit structure (offsets in this
  build), which is not a public interface, so the benches do not do it yet.

## Board network

benches/fixtures/references.inc now gives every deck that drives VREFP, VREFN or VCM the network a
board presents: the source behind 20 Ohm, 100 nF with 30 mOhm and 0.6 nH, 1 nH and 20 mOhm of trace
and lead, 1.5 nH and 75 mOhm of bond wire, and a 1 pF pad through the 5 Ohm of its ESD diodes. Without
that 5 Ohm the 3.1 nH from the capacitor to the pad and the pad's 1 pF ring at 2.9 GHz with a Q near
450, a decay time of 50 ns against the 98 ns of PH1 in the fast mode, and the deck at trtol 7 ran
more than three times as long.

| 9-frame midscale deck, tt, fast, schematic, four runs at once | CPU at trtol 50 | error_mv at trtol 50 | CPU at trtol 7 | error_mv at trtol 7 |
| --- | --- | --- | --- | --- |
| 20 Ohm and 100 nF at the port | 33.2 s | 0.19 | 114 s | 0.090 |
| board network, pad without its ESD resistance | 33.8 s | -0.02 | over 300 s (stopped) | |
| board network (references.inc) | 34.4 s | -0.18 | 222 s | 0.041 |

At trtol 7 the two networks read the same midscale error within 0.05 mV, so the 0.37 mV between them
at trtol 50 is the solver's tolerance (note "Whole-circuit decks ran ten times too long", fourth
round), not the network. The whole-circuit
decks run at trtol 50, where the network costs no time; the retry at trtol 7 costs about twice as much
as before.

## Earlier notes

The causes named below were guesses from perturbations of the step sequence; the section above
replaces them.

With the edge marks in place, segment 6 of the tone still stopped at 3.08 us with "Timestep too small ...
trouble with node vrefp", with no time reversal in its log. The same segment without the edge marks ran past
that point, so the failure depends on the history of time steps, not on a fault of the circuit.

- Cause: vrefp carries 100 nF, and the PMOS reference switches dump the units' charge into it at the start of
  each PH1. With the default abstol (1 pA) and vntol (1 uV) Newton did not converge on that node at some steps.
- Fix: benches/fixtures/core.inc sets `abstol=1e-10 vntol=1e-5`. A rerun of segment 6 to 3.6 us then ran
  through with no code error, and its pin in each frame agreed within 0.1 mV with a run at `chgtol=1e-15`.
- Backstop: benches/tone_segments.py runs a segment whose transient stops early once more with
  `chgtol=1e-15`, which also ran the failing case, and prints which segment it reran.
- Midscale and levels: in the CI run of the whole sign-off the same failure stopped one of the 32 midscale
  mismatch runs (slow mode, sample 9, at 23.8 us, 5 ns after a PH1 edge). Both benches now run their deck from
  benches/whole_run.py, which runs a deck that stops early once more.
- Later: with KLU and the shorter lead-in, three of the eight tone segments stopped this way and ran through on
  the retry. `chgtol=1e-15` is now the default of every whole-circuit deck (whole-circuit-run-time.md, third
  round), and the retry uses `reltol=5e-4`.

## Attempts at the cause

We reran that midscale sample alone, where it stops at the same instant every time, and tried:

| change | result |
| --- | --- |
| none | stops at 23.78 us |
| KLU | stops at 6.21 us |
| 20 mOhm in series with each 100 nF | stops at 8.16 us, still "trouble with node vrefp" |
| gmin 1e-10, or itl4 40 (with the series resistance) | stops at the same 8.16 us |
| chgtol 1e-15, reltol 5e-4, trapezoidal, abstol 1e-12, vntol 1e-6, maxord 1, 2 ns maximum step | run through |
| `reset` and a second `run` inside the same ngspice | the logic in Icarus does not start again: no DIN_TAKE |

- At the failing instant a reference PMOS turns on after a 0.9 ns step, while the top plate stands 1.2 V
  below VREFP. Every change of the step sequence passes that instant, and changes of the tolerances that leave
  the sequence as it was do not.
- ngspice names the first node in its numbering that fails the Newton test; the reference nodes are numbered
  first, so vrefp may not be where the iteration goes wrong.
- The power-up deck stops the same way ("vrefppin", as DVDD rises) with a 50 or 200 ns maximum step, and runs
  through with its 10 ns one.
- The cause is not found. The retry stands in, and each retry is printed in the bench's log.
- In the CI run of commit 3518ece the power-up deck stopped the same way at ff_hot, order 0, as DVDD rose,
  after the buffer's schematic lost its wire estimates; the deck had passed all ten runs before. It now runs
  from benches/powerup_run.py with the same retry.

## With a looser truncation tolerance

The whole-circuit decks now run at `xtrtol=25` (whole-circuit-run-time.md, fourth round), which makes the
failure more frequent, and at 50 too frequent:

- At `xtrtol=50` two of nine 81-frame levels runs stopped (tt fast at 30 us, ff_cold slow at 72 us), and in a
  tone run segment 5 stopped at 20.7 us and its retry with `reltol=5e-4` at 3.47 us, both 5 ns after a PH1
  edge with "trouble with node vrefp". That retry stopped the same way each time it was run alone, and passed
  with any one of: 1 nF in place of 100 nF at VREFP, `pivrel=1e-2`, gmin 1e-10, Sparse in place of KLU,
  `xtrtol=25` or `reltol=3e-4`; it is one more sample of a failure that any change of the step sequence passes.
- The retry therefore goes back to the usual truncation tolerance as well: `reltol=5e-4 xtrtol=7`.
- With its 50 ns maximum step the power-up deck stopped in one of ten runs (ff_cold, AVDD first) and passed on
  the retry.
- A tone segment that stops no longer runs again from its start. Its whole frames stand, and the rest of its
  kept frames run as a segment of their own, with its own lead-in, in the segment's folder `rest/`
  (benches/tone_segments.py, `imacal.segment.split`). At trtol 50 segment 22 stops in every run; alone, it stopped
  after 22 of its 54 kept frames, and its rest of 40 frames ran through with no code error.
- With eight tone segments and chgtol at its default (commit ede4f17, reverted), seven of the eight segments
  stopped, and the rests of three stopped again on their retry (`reltol=5e-4 xtrtol=7`, still without chgtol),
  so the tone gave no figure. chgtol=1e-15 stays in every whole-circuit deck. A rest that stops runs again
  from its own start; it does not go on from where it stopped.
