Design review
=============

The plan was reviewed once before any design work, by reviewers who had no part in it and who read only the
specification and the plan. They worked concrete cases through it by hand and with small behavioural sums, ran
no circuit simulation, and reported only faults they could show with a failing case. Every finding below was fixed
in the plan before the blocks were drawn up, and no requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The offset difference of the NMOS and PMOS input pairs of the buffer is a step in its transfer curve where
       the pairs hand over. At 2.5 mV per pair the step has a sigma of about 3.5 mV, which alone limits SNDR at
       -1 dBFS to 62 to 64 dB. The THD row runs without mismatch and cannot see it.
     - high
     - sigma(Vos_N - Vos_P) of at most 0.4 mV with the summing mirrors, from about 1000 um2 per NMOS and 400 um2
       per PMOS input device in common centroid. Their gate capacitance is part of the OTA load in settle and
       ota_loop.
     - Bench buffer_step: DC sweep from 0.3 to 2.7 V over 16 mismatch samples, printing the largest handover
       step (row buffer_handover_step). The sndr rows take the buffer curve of each mismatch sample once the
       model exists.
   * - R2
     - The beta-multiplier current goes as 1/(uCox R^2), so it is about 0.5 times typical at ss_cold. An OTA
       sized at ss_hot settles in 160 to 210 ns at ss_cold.
     - high
     - Every current-set budget is met at 0.5 times the typical bias. Slew rate of 12 V/us or more and beta GBW
       of 8 MHz or more at ss_cold, and 280 uA for the fast-mode OTA at tt.
     - Bench settle at every corner prints the slew rate beside the settling time. Bench startup prints the
       settled bias currents at every corner.
   * - R3
     - Linear settling of a two-pole loop at 60 degrees of phase margin takes 7.9/wu, not six time constants,
       and the old budget had no room for the level-shifter delay.
     - high
     - The phase-2 loop is designed for 70 degrees or more (5.5/wu, about 110 ns), with 40 ns of slewing and
       10 ns of level-shifter delay, counted from the PH2 edge of the logic.
     - Benches settle and ota_loop at every corner, side by side.
   * - R4
     - With AVDD up and DVDD at 0 V the level shifters settle by their own imbalance. PH1 and PH2 both on with
       mixed bits short VREFP to VREFN through four switches.
     - medium
     - Break-before-make on AVDD. The shifted PH1 and PH2 are gated against each other by a NOR latch after the
       level shifters, and the bits are gated with the gated PH1.
     - Bench powerup: AVDD first with DVDD at 0 V, then the reverse order, printing the peak reference current
       and the overlap of the gated phases (rows powerup_overlap and powerup_reference_current).
   * - R5
     - Bottom-plate charge injection reaches VO as q/Cu, five times a one-frame kick, and a plain hv NMOS switch
       gives 1.2 to 2 mV that the midscale budget had left out.
     - medium
     - Bottom-plate switches are transmission gates with half-size dummies, budgeted at 1 mV of output error.
     - Bench midscale at every corner without mismatch gives the mean error, and the midscale_error row runs 16
       mismatch samples in both modes.
   * - R6
     - The CPU table counted frames, not clock edges, and left out the planted faults and the cores of the flow.
     - medium
     - Each whole-circuit deck is timed once per mode at tt before it is committed. Static words are averaged
       with a Hann window after settling. Faults aim at short rows.
     - The bench table of the README holds the measured CPU time of each whole-circuit deck and of the whole
       sign-off run.

Review of the first landing
---------------------------

The landed netlists and benches were read and run again at tt and at the five corners. The findings continue the
table. The column "Test or run" names what exists in the project now; what is still open stands in
signoff/pending or in the notes below the table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R7
     - The bench wrapper computed DIN in ``always @*``, which Icarus does not run at time 0, so the first
       DIN_TAKE loaded X and the integrators stayed unknown. The midscale figures came from that state.
     - critical
     - DIN from ``always_comb``. Every whole-circuit post script reads the code at the switches in each frame,
       after the level shifters, and compares it with the bit-true loop.
     - Rows midscale_code_errors, levels_code_errors and tone_code_errors (at most 0). The Icarus reset test
       drives the wrapper with each program and fails on any X or Z; the planted patch
       wrapper_din_always_star.patch brings the old wrapper back in a copy, and the test catches it.
   * - R8
     - The buffer's local loops rang at about 30 MHz at tt and oscillated in most mismatch samples.
     - high
     - The cascoded-Miller local loop is damped (doc/notes/buffer-local-loop-oscillation.md).
     - Bench buffer_ring (full-scale and one-level steps) with its own rows at every corner and over 16
       mismatch samples in both modes; midscale over 16 samples in both modes.
   * - R9
     - The settle figure was the buffer's kickback into the OTA, not the OTA's settling.
     - high
     - Damping of R8 first; with the damped buffer as the OTA's load settle reads 56 to 66 ns at every corner.
     - Bench settle at every corner, beside buffer_ring.
   * - R10, R18
     - A transient that aborted still printed figures, and ``linearize`` padded a short tone record with zeros.
     - high
     - The whole-circuit decks write raw records with their stop time; imacal/record.py refuses a record short
       of its stop time, and the post scripts then print no figure. The powerup deck checks its last time point
       before it measures.
     - tests/test_record.py and tests/test_whole_post.py (a record short of its stop time gives no figure). The
       decks still stop at times with a time step of 1e-19 s at vrefp (cause not found,
       doc/notes/tone-segment-stopped-at-vrefp.md); the commands of the whole-circuit benches
       (benches/tone_segments.py, levels_words.py, whole_run.py and powerup_run.py) run such a transient once
       more with `reltol=5e-4 xtrtol=7` and print that they did; a tone segment goes on from its first missing
       kept frame instead of its start.
   * - R11, R14, R16
     - The whole-circuit decks cost 3.8 to 6 s a frame, so the tone and levels runs did not fit in CI.
     - high
     - The maximum time step is one slot where nothing switches, bridge drivers replace the kit buffers where
       the deck does not test them, and the tone runs as segments inside one command run.
       KLU replaces Sparse; the edge marks stand only before the logic's active edges; midscale reads the
       charge-transfer error, which needs no wait for the DCT's pole; settle rolls in for three frames at a
       0.2 ns step (doc/notes/whole-circuit-run-time.md, third round). The whole-circuit decks run at trtol 50,
       each levels word runs settled for 12 frames, midscale for 8, and the tone as 24 short segments eight at
       a time (fourth round). The CI runs of 01fc3ab and e2b0a13 took 23 and 27 minutes on 8 cores.
     - The tone bench prints its own wall and CPU time; the bench table of the README lists the CI run.
   * - R12
     - The printed formula SQNR used 2^(L+1) where the standard formula has 2L+1.
     - low
     - imacal/ntf.py prints the standard formula (145.95 dB for N = 3, L = 3, OSR 128) beside the bit-true SQNR.
     - tests/test_ntf.py.
   * - R13
     - The power-up deck held the references at their values while AVDD was 0 V, which tested the bench.
     - medium
     - The references ramp with AVDD through their pin impedance in both orders.
     - Bench powerup, rows powerup_overlap and powerup_reference_current, at every corner.
   * - R15
     - Sixteen frames a word cannot reach 15 mV against the word's own level, even for an ideal DAC.
     - high
     - error_mv is taken against the ideal DCT output for the codes applied in the averaging window; the raw
       error against the word's level is printed beside it. Each word now runs on its own from the bit-true
       state of its frame 64 with the DCT set to its ideal state there, so the pin starts settled
       (doc/notes/levels-error-from-the-dct-residual.md).
     - tests/test_codes.py and tests/test_levels.py on synthetic ideal-DAC records.
   * - R17
     - A segment compared with a reference restarted from its own state file cannot see an error in that file.
     - low
     - Each segment's codes are compared with one continuous bit-true run by absolute frame index, and the kept
       record holds exactly 1280 frames.
     - tests/test_segment.py with the planted patches segment_state_late.patch and wrapper_pointer_missing.patch.

Review of the third landing and of the model plan
-------------------------------------------------

The landed project was cloned and its CI run again, its records and waveforms read, and held-out checks made
(the tone's SNDR from the segment records by another script, THD from the thd records, the buffer's ringing over
mismatch, the RTL over 51,200 frames). The plan of the real-number model was then read and worked through by
arithmetic and short runs. R23 and R25 to R28 concern the model, and their benches came with it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R19
     - In signoff/buffer.toml (kind analog) buffer_pm read "met on the schematic" although the buffer was
       extracted, because buffer_loop holds the undrawn bias; buffer_thd in signoff/imacal.toml ran on the
       buffer's schematic with no pending row.
     - high
     - The bias is drawn by layout/imacal_bias.py. Both drawn cells carry their layout keys in both
       configurations, and every bench simulates their extractions.
     - ``signoff run signoff/buffer.toml`` (DRC and LVS of both cells, buffer_pm extracted at every corner in
       both modes); buffer_thd and every whole-circuit row of signoff/imacal.toml on the extracted cells.
   * - R20
     - Tone segment 22 stopped at 13.6288 us with "Timestep too small, trouble with node vrefp", and the
       retries of the command benches hid the cause.
     - medium
     - Cause found: a Newton attempt at a switching edge ends in NaN, and ngspice starts every smaller step's
       OSDI devices from that NaN again, so the step shrinks to nothing; vrefp is only the first node in the
       numbering (doc/notes/tone-segment-stopped-at-vrefp.md). The cause lies in the simulator, so the
       retries with other options stay, and each command bench prints ``reruns``. The benches now drive the
       references through a board's network (benches/fixtures/references.inc).
     - ``reruns`` of the tone, levels, midscale and powerup benches in the CI run that the README names;
       tests/test_runner.py.
   * - R21
     - The whole-circuit decks run at trtol 50, which moves the tone by 2.7 dB and the settled levels by up to
       1.1 mV; the model's 2 mV agreement row cannot be judged at that tolerance.
     - medium
     - The function rows keep their tolerance. Every bench's tolerance and what its figure moves by against a
       tighter run stand in doc/notes/whole-circuit-run-time.md; the model's parameter runs and the agreement
       bench will run at the usual tolerance.
     - The table in that note (settle and thd run once more at tighter tolerance).
   * - R22
     - A 1280-frame rectangular window reads 61 dB on ideal codes when the window's levels sum to one, against
       101 dB when they sum to zero.
     - high
     - The tone bench refuses a kept window whose levels do not sum to zero and prints ``ideal_sqnr_db``, the
       same measure on an ideal DAC's pin for the bit-true codes of its kept frames. A zero sum alone is not
       enough, since the DCT need not end the window where it started (63.6 dB on an ideal pin for the worst
       such window), so an own row holds ``ideal_sqnr_db`` at 84 dB or more. The model's SNDR uses a Blackman
       window over 51,200 frames (doc/notes/tone-window-on-ideal-codes.md).
     - Row tone_window_ideal_sqnr; tests/test_tone.py on bit-true windows that sum to zero and to +1 and -1;
       tests/test_spectrum.py on the bit-true stream from two start frames, within 1 dB of the Hann-squared
       measure of imacal/ntf.py.
   * - R23
     - One sndr run with settle-style transients in both modes takes about 46 minutes, over signoff's 30.
     - high
     - The OTA's time constant from the ota_loop AC run, slew and injection from one whole-core deck of three
       fast frames (codes 0, 0, 8); the slow mode's slew scaled by the bias ratio. Timed at ss_cold: 92
       CPU-seconds and 77 s of wall time a run.
     - The sndr bench, printing cpu_s.
   * - R24
     - The extracted buffer holds 225 MOS, one a finger, against 39 in its schematic, which made a thd run about
       three times slower and would slow every whole-circuit deck.
     - high
     - ``make merged`` joins the parallel fingers of signoff's own extraction (layout/merge_fingers.py), every
       capacitor kept, and both configurations name the copy in ``extracted``; signoff checks it against the
       schematic and Magic's capacitance.
     - tests/test_merge_fingers.py; the comparison on buffer_loop and thd at tt and ss_cold in
       doc/notes/extracted-fingers-merged.md.
   * - R25
     - From an ideal initial state the pin keeps 0.8^k of its error after k frames, so the agreement bench
       could neither settle nor fit.
     - medium
     - Each code's level from the charge-transfer error (1 + a) e[n] - a e[n-1], as midscale reads it, over
       the two held frames of three. The codes run in slow frames, since in fast ones the pin still lags VO
       into its 100 pF at the end of PH2 (doc/notes/agree-in-the-slow-mode.md).
     - The agree bench at every corner.
   * - R26
     - cap_cmim draws its mismatch inside its subcircuit, so the netlist text gives every unit the same size.
     - low
     - The units, CF and the parasitic at VG come from an AC run of the array in each sample. ngspice draws
       mismatch in instance order, so a sample's units in the array deck are not those of a whole-core deck
       with the same seed, and the injected charge comes from a frame where no unit changes.
     - The sndr bench over four samples, printing unit_spread_pct.
   * - R27
     - A DC sweep of the PH2 loop leaves VG floating, and the operating point fails.
     - low
     - The loop closed at DC through 1 GOhm bench resistors, VG read against VO, in each mode.
     - The sndr bench, printing the gain at 0.3, 1.5 and 2.7 V in each mode.
   * - R28
     - A unit capacitor shrunk by 10% moves no model row, since the model reads the same shrunk unit.
     - low
     - The model's planted fault swaps the outputs of bit 3's level shifter in the composition, which the agree
       bench drives and the model's array runs do not hold.
     - The [[fault]] lvlshift_outputs_swapped, aimed at model_agreement.
   * - R29
     - The operating-point shunts of 1e10 Ohm at VG and the bottom plates leak about 1.7 fC into the DCT each
       slow frame, which lifted every agree level by 0.9 mV against the model.
     - medium
     - The agree deck sets 1e12. The whole-circuit decks keep 1e10, which lifts their slow levels by about
       0.7 mV, since at 1e12 the levels bench stopped and ran again in both modes
       (doc/notes/operating-point-shunt-leak.md).
     - The agree bench at every corner; levels and settle at tt at both values in that note.
   * - R30
     - The whole-circuit tone reads 12 dB below the model at tt in the fast mode.
     - medium
     - The error is in VO at codes 2 and 6 and goes away at trtol 7 in the three segments run again; the
       tone keeps trtol 50 in CI, so function_tone reads low (doc/notes/model-against-the-tone.md).
     - Segments 1, 13 and 20 at trtol 7 against the CI records, and the whole tone at trtol 7 outside CI.

Review of the plan after the specification
------------------------------------------

The plan's section on the work after the specification was reviewed with the tone records of the whole circuit
at trtol 50 and 7. R37 and R38 belong to the drawn core.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R31
     - The model held one static pin value a frame with Chebyshev terms fitted to a sine, and read 82.68 dB at tt
       in the fast mode against 75.82 dB on transistors at trtol 7.
     - high
     - The model's pin per frame is the mean of a sub-stepped pin: VO's path in PH2, the edge glitches, the held
       charge at each level and the buffer's level-dependent lag and slew, each from a block run of the sndr
       bench (doc/notes/confirmed-sndr.md).
     - `make model-tone` at tt and ss_cold against the trtol-7 tones: each of H2 to H5 within 12.0 uV at tt and
       20.4 uV at ss_cold; model_agreement in CI.
   * - R32
     - CI's tone at trtol 50 reads 70.25 dB at tt against 75.82 dB at trtol 7.
     - medium
     - CI keeps trtol 50 for function_tone; `make tone CORNER=X TRTOL=7` runs it outside CI and prints the
       complex in-band bins of the pin and VO.
     - The tones at tt and ss_cold at trtol 7 (doc/notes/converged-tones.md).
   * - R33
     - sndr_fast at ss_cold spreads from 68.29 to 73.61 dB over 16 samples, and the buffer's loop gain at
       2 kHz sets it.
     - medium
     - Three attempts at a flat input gm, none kept (doc/notes/buffer-margin-at-2khz.md); the whole-circuit H3
       at ss_cold stays at 220.6 uV against the plan's 100 uV.
     - `make terms CORNER=ss_cold` over 16 samples; the sndr rows in CI.
   * - R34
     - A first-order buffer fitted to the ss_cold tone's own frames missed the pin by 2 dB.
     - high
     - The buffer's lag is taken at the pin's own level, from AC runs at 33 levels: a lag taken at VO's level
       rectifies the staircase, and a second-order stage read worse on the tables (three attempts in
       doc/notes/confirmed-sndr.md).
     - tests/test_buffer_table.py on the tt and ss_cold tables of tests/cases: 0.43 and 0.51 dB high, bins within
       25.6 and 17.5 uV; both listed misses of the 0.3 dB and 15 uV limit.
   * - R35
     - A dB figure can't judge 1 dB of agreement, and trtol 7 was not shown converged.
     - medium
     - Compare the complex in-band bins of the pin against the ideal pin of the same codes; run the ss_cold
       tone once more at trtol 3 with reltol 1e-4.
     - The trtol-3 tone: the harmonics move by 2.9 to 15.1 uV from trtol 7; `python3 -m imacal.tone_bins
       compare`.
   * - R36
     - Error terms at -80 dBc each don't add up to 76 dB.
     - medium
     - The model switches each term on alone (frame path, buffer dynamics, handover step, held charge, noise)
       for the worst of 16 samples.
     - `make terms CORNER=ss_cold` (doc/notes/confirmed-sndr.md).
   * - R37
     - CI time is undercounted once ota.toml and dct.toml rerun ota_loop and settle with their own DRC, LVS and
       extraction, and the model's sub-steps cost more than planned.
     - medium
     - One row a drawn-block configuration; every whole-circuit bench prints its CPU time, and the README's bench
       table gives each configuration's wall time from the final CI run.
     - The CI run named in the README's bench table.
   * - R38
     - Removing the drawn cells' wire estimates leaves the nets between blocks bare, and ota_loop's PH2 network of
       kit devices never sees the drawn array.
     - medium
     - The wires between blocks are estimated in spice/imacal_core.sp (parameters that ota_loop reads too);
       ota_loop holds imacal_switches held in phase 2; crossings.toml and tone.toml give every cell its layout.
     - tests/test_core_wires.py; ota_pm in signoff/ota.toml on the extracted OTA, array, bias and buffer.
