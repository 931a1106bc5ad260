# Whole-circuit decks ran ten times too long

The first midscale run in the fast mode took over 6 minutes of CPU for 25 us of circuit time, which put the
tone bench at about two hours.

- Cause: ngspice tightens trtol from 7 to 1 whenever XSPICE devices are present, and the analog clock source with
  its kit buffer forced fine time steps at every one of the 16 clock edges of a frame.
- Fix: the bench clock is a digital d_osc source into d_cosim, and `xtrtol=7` keeps the usual truncation error
  control. An 8 us window went from 284 s to 52 s of CPU. The level shifters and switch array still see every
  PH1, PH2 and THERM edge through the kit buffers.

## Second round

With the logic repaired the fast-mode midscale deck still took about 4.5 s of CPU a frame (4.7 s at tt with the
kit buffers and a 6.1 ns maximum step), which put the 1280-frame tone near two hours of CPU.

- Cause: the maximum time step of 6.1 ns alone forced 64 points a fast frame and 320 a slow one, and the eleven
  kit buffers between the logic's bridges and the level shifters added a sixth to each point.
- Fix: the maximum step is one slot (48.8 ns), which the clock edges and the switching events then refine; the
  levels deck keeps the kit buffers, while midscale and tone use the bridges through 500 Ohm. On a 12-frame
  scratch deck at tt the fast mode went from 47.6 s to 31.8 s and the slow mode (6 frames) from 42.6 s to
  26.0 s, with the pin within 30 uV of the old result.
- What is left: a fast frame still costs about 4 s, of which four switching events a frame (bits and PH2 off,
  PH1 on, PH1 off, PH2 on) take some 50 time points each. A larger `chgtol` (1e-13) saved 40% more but moved VO
  by 0.75 mV, and `reltol=2e-3` saved 10%; neither is used. The tone therefore runs as eight segments side by side.

## Third round

The CI run of the second round took 72 minutes on 8 cores against the 30 it is allowed. The tone held the
critical path (two of its segments were run twice), and the sum of the other whole-circuit runs held the rest.

- Cause, per run: a fast frame costs about 340 time points at 3.9 Newton iterations each, and the load of 372
  PSP transistors takes 85% of the time. Of a slow frame's 750 points, 470 fall in its 36 idle slots, 13 a slot,
  most of them around the edge marks.
- Cause, per bench: midscale waited 8 frames for the DCT's pole and averaged 16, and levels held each word for
  16 frames, though the error of each frame is read against the ideal DCT of its own codes.
- Fix: KLU in place of Sparse gives the same waveforms (pin within 1 uV) in 15% less time. The edge marks stand
  only before the four edges of a frame where the logic's outputs change (cosim-events-lost-on-rejected-steps.md),
  which halves the points of a slow frame. Midscale now reads the charge-transfer error, (1 + a) e[n] - a e[n-1],
  which does not wait for the pole, over frames 4 to 11 (12 frames in all, from 26). Levels held each word for
  12 frames for one CI run, but the first word at ff_hot in the fast mode then read 14.05 mV of the 15 mV limit
  (12.3 mV with 16-frame words), so its words are 16 frames long again. The settling deck rolls in for three frames, not four,
  at a 0.2 ns maximum step (58.6 ns at tt, against 57.6 ns before). The tone segments lead in for 24 frames, not 32.
- Accuracy: against a run at reltol=1e-5 with a 1 ns maximum step, the 12-frame fast midscale deck read the pin
  0.12 mV low on average (1.2 mV at most). `chgtol=1e-15`, which costs about a fifth more time, brought the mean
  to 0.01 mV, and every transient that stopped early so far ran through with it; it is now the default, and the
  retry uses `reltol=5e-4`.
- Tried and not used: one edge mark a clock edge saved 16% of the points but lets the step that crosses the edge
  grow past 0.5 ns. A 200 ns maximum step in the power-up deck took 20 to 31 s a run against about 4 minutes, but
  two of its ten runs stopped with 'timestep too small' as DVDD rose.
- Result: the CI run of commit f62479e took 62 minutes on 8 cores, against 72 before. The tone took 12391 s of
  CPU with no segment rerun, and the machine held about twice as many processes as cores.
- What is left: the points of the four switching events a frame, which set the tone's time. The 30 minutes of
  the plan need the frame cost about halved again.

## Fourth round

A profile of the 12-frame fast midscale deck at tt (90 s of CPU alone on the machine) put 72 s in the
loading of the 372 PSP transistors: 29152 Newton iterations over 8881 time points, 2397 of them rejected, and
about 105 accepted points in the 12 ns after each of the four switching events of a frame. Only fewer points
help, and only the solver's truncation tolerance gave them in any number.

| midscale deck, 12 frames, seven runs at once | CPU | mean pin against reltol=1e-4 |
| --- | --- | --- |
| as in the third round (trtol 7) | 104 s | -0.02 mV |
| trtol 14 | 80 s | -0.05 mV |
| trtol 25 | 58 s | -0.09 mV |
| trtol 50 | 46 s | -0.05 mV |
| trtol 100 | 45 s | -0.53 mV |
| reltol 2e-3 | 91 s | -0.04 mV |
| trapezoidal | 75 s | -0.01 mV (0.29 mV at most) |
| no chgtol | 89 s | -0.14 mV |

- The old levels deck, five 16-frame words in one run, did not stand a looser tolerance: at ff_hot, fast, it
  read 12.33 mV with trtol 7, 14.86 mV with 35 and 13.98 mV with 50. Its error was the DCT's residual after each
  step (levels-error-from-the-dct-residual.md); each word now runs settled from its own start, 12 frames, and
  read 3.30 mV there with trtol 25 and 2.55 mV with 50.
- Midscale averages four frames (4 to 7), which weigh both halves of the DWA's alternation equally, and runs
  9 frames in all, not 13. At tt it read 1.28 mV slow and 0.19 mV fast with trtol 50, against 1.15 and 0.08 mV
  before.
- The tone's lead-in is 8 frames, not 24: the levels runs show the bias and amplifiers settled from reset
  within four frames. It runs as 24 segments of 61 frames, eight at a time, so that a segment run again costs
  a tenth of what one of the eight long segments did.
- The power-up deck's maximum step is 50 ns, not 10 ns: 45 s a run against 176 s, the same figures.
- `xtrtol=50` in benches/fixtures/core.inc. It makes 'timestep too small' more frequent
  (tone-segment-stopped-at-vrefp.md): trtol 25 stopped three of eight 168-frame tone segments and 50 one, whose
  retry with `reltol=5e-4` stopped too. The retry now goes back to trtol 7, which has not stopped in any run.
- Accuracy: against trtol 7 the settled levels at tt, fast, read 0.6 to 1.1 mV more negative (2.74 mV worst
  against 1.65 mV), and the tone at tt read 72.98 dB against 75.66 dB with trtol 7 and eight segments of 24
  lead-in frames; the two changes were not run apart. Both figures stay far inside their limits.
- Result: the CI run of commit 01fc3ab took 23 minutes on 8 cores, against 62 to 67 before; the tone, the
  longest run at 1241 s, took 4692 s of CPU against 12391 s. Five runs stopped with 'timestep too small' and
  passed on the retry: three of the 34 midscale runs, one tone segment and one power-up run. The CI run of
  e2b0a13, with the same decks and the same five retries, took 27 minutes (202 core-minutes of CPU against 173):
  the machine's speed varies from run to run by about a sixth.
- What is left: about 200 core-minutes fill 25 of CI's 30 minutes, and the model, agreement and flow benches
  are still to come. The retries cost about 12 core-minutes, more than half of it in the tone segment that
  stops at trtol 50 in every run and is rerun from its start at trtol 7.

## Fifth round: extracted cells and the board's references

The drawn buffer and bias now run from their extractions in every bench, and every deck drives the references
through a board's network. The CI runs of 7f07dc9 and 99a6ffa took 40 and 39 minutes on 8 cores (283 and 275
core-minutes, against 202 for e2b0a13).

- The extractions cost nothing once their parallel fingers are merged (extracted-fingers-merged.md): a
  midscale run at tt read 37 s of CPU with both cells extracted against 38 s on the schematic.
- The board network costs nothing at trtol 50, but the solver follows its bond wires and pad at the usual
  tolerance: settle went from 226 to 477 s a run, and a retry at trtol 7 about doubled
  (tone-segment-stopped-at-vrefp.md).
- In the run of 7f07dc9 one tone segment stopped before its first kept frame and ran again whole at trtol 7,
  which held the tone's last wave (2012 s of wall time). The first retry is now `gmin=1e-11` at the deck's own
  tolerance, and the tone took 1783 s in the run of 99a6ffa.
- What is left: the tone (120 core-minutes) and levels (61) hold most of the run. The model, agreement and
  flow benches are still to come, so a later round must take the tone's time down again or accept about 45
  minutes on this machine.

## Tolerances by bench

The whole-circuit decks keep their loose truncation tolerance for the function rows alone. No figure that the
model will be held to comes from them: the model's parameter runs and its agreement bench are to run at the
usual tolerance (trtol 7, reltol 1e-4 or tighter, or the default 1e-3 where a run at 1e-4 moves the figure by
less than a thirtieth of its limit). Each bench's figure against a tighter run:

| bench | tolerance | figure | against a tighter run |
|---|---|---|---|
| settle | gear, reltol 1e-4, trtol 7, 0.2 ns step | 67.372 ns at tt | 67.371 ns at reltol 1e-5 and a 0.1 ns step |
| thd | gear, reltol 1e-5, 0.5 us step | -71.74 dBc at ss_cold | -71.74 dBc at reltol 1e-6 and a 0.25 us step |
| ota_loop, buffer_loop, buffer_step | AC and DC analyses | | no time step |
| startup | gear, reltol 1e-4, 20 ns step | settled within the ramp | not run tighter |
| buffer_ring | gear, reltol 1e-4, 2 ns step | 0.078 mV ringing worst | not run tighter |
| powerup | gear, reltol 1e-4, 50 ns step | 0 ns overlap | the same figures with a 10 ns step (fourth round) |
| midscale | gear, trtol 50, chgtol 1e-15 | mean pin error | 0.03 mV from trtol 7 (fourth round table) |
| levels | gear, trtol 50, chgtol 1e-15 | settled levels at tt, fast | 0.6 to 1.1 mV more negative than at trtol 7 |
| tone | gear, trtol 50, chgtol 1e-15 | 72.98 dB at tt | 75.66 dB at trtol 7 in eight longer segments |
| agree | gear, KLU, reltol 1e-3, trtol 7, 10 ns maximum step, bridge drivers, rshunt 1e12 | levels at every corner | within 0.052 mV of reltol 1e-4 with kit buffers at every corner (seventh round); a run at reltol 1e-5 and a 5 ns step stopped at 10.7 us ("timestep too small" at xcore.xswitches.p2bot), so not compared |
| sndr block runs | reltol 1e-4 or 1e-5, trtol 7 | the model's parameters | doc/notes/charge-transfer-parameters.md and doc/notes/buffer-transfer-for-the-model.md |

The settle and thd figures come from `signoff sim` on the extracted buffer (commits 5224bfe and bfa82d9), each
deck then run again by ngspice alone with the tighter options.

## Sixth round: the model's benches

The model's benches run at the usual tolerance and add about 170 core-minutes to CI in the run of 3464194: 20
sndr runs of about 91 CPU-seconds (30), five agree runs of about 777 (65), the level-shifter fault's five agree
runs (about as much again) and the flow (8). The agree deck spends most of its time in the four switching edges
of each slow frame, about 300 time points each (doc/notes/agree-in-the-slow-mode.md). That machine ran the tone
in half the CPU time of the run of 99a6ffa with the same figure, and the whole CI of 7e74352 in 61 minutes, 25 of them beside the end of another CI run.

## Seventh round: the agree deck

CI of 7e74352 took 61 minutes: its spec phase ended with the five agree runs (up to 915 s each, started after
17 minutes), and the faults phase was the level-shifter fault's five agree runs, two at a time (1601 s). We ran
the agree deck of that run by ngspice alone, one thread a run, six runs side by side:

| options | CPU at tt | time points | levels against the CI run |
|---|---|---|---|
| reltol 1e-4, kit buffers (the CI deck) | 565 s | 58,473 | identical |
| the same with bridge drivers | 496 s | 57,120 | within 0.003 mV |
| reltol 1e-3, kit buffers | 248 s | 24,123 | within 0.037 mV |
| reltol 1e-3 and KLU, kit buffers | 235 s | 24,127 | within 0.037 mV |
| reltol 1e-4 and KLU | stopped at 24.4 us, "timestep too small" at xcore.xswitches.p2bot | | |
| reltol 1e-3, KLU, bridge drivers | 176 s | 23,378 | within 0.028 mV |

- With reltol 1e-3, KLU and the bridge drivers the other corners took 147 to 178 CPU-seconds, and every level
  stayed within 0.052 mV of the CI run (ss_cold 0.052, ss_hot 0.033, ff_cold 0.049, ff_hot 0.052 mV).
- The deck now runs so. Through `signoff sim` at tt the bench took 146 s of wall time with its block runs beside
  it, and read max_error_mv 0.939 against 0.938 in the CI run.
- Nine tenths of the time points lie in the slots of the four edges of each frame; the quiet slots take about
  five points each.
- Then the bench split its codes into two runs side by side (93 s of wall time at tt), and the deck's shunts
  went to 1e12 Ohm (operating-point-shunt-leak.md).

| CI run | commit | wall time | core-minutes | spec phase | faults phase |
|---|---|---|---|---|---|
| one agree run, reltol 1e-4 | 7e74352 | 61 min | 259 | 1962 s | 1601 s |
| two agree runs, reltol 1e-3, shunts 1e10 | 45f8a96 | 24.5 min | 163 | 1107 s | 280 s |
| the same with shunts 1e12 | 45d3395 | 28.5 min | 192 | 1311 s | 310 s |
| the same | 44f0ad6 | 29.9 min | 200 | 1376 s | 329 s |

- Every bench of the last run took about a sixth more CPU than in the run before it (the tone 3104 against
  2595 CPU-seconds with the same deck), so the machine, not the shunts, made most of that difference; the agree
  runs took 258 against 223 CPU-seconds (median).
