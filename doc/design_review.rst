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
