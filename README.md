# imacal

imacal is an oversampled calibration DAC for IHP SG13G2. A third-order, 9-level digital modulator with
data-weighted averaging (DWA) drives a 9-level direct-charge-transfer (DCT) switched-capacitor DAC of eight
250 fF units and an 8 pF feedback capacitor, whose two-stage Miller OTA output is buffered to the pin by a
rail-to-rail class-AB buffer. The full scale is 2.4 Vpp about 1.5 V, the oversampling ratio is 128, and the SPEED
pin selects a 2 kHz band at 512 kHz or a 10 kHz band at 2.56 MHz.

```
 DIN[15:0] ─► modulator ─► DWA ─► THERM[7:0] ─┐          VREFP VREFN VCM
 CLK, RST_N ─► phase gen ─► PH1, PH2 ──────────┼─► level ─► switches + 8·Cu ─► VG ─┐
 SPEED ─► sync ─► SPEED_Q ─────────────────────┘  shifters   CF from VG to VO      OTA ─► VO ─► buffer ─► OUT
                         (logic, DVDD)               (AVDD)                 bias ─┘              (10 kΩ ∥ 100 pF)
```

## Results

The figures come from the CI run of commit e2b0a13 on 2026-12-23: `.ci/run` in a clean clone, on 8 cores, which
took 27 minutes. Both signoff/buffer.toml and signoff/imacal.toml ended `SIGNOFF OPEN`. The CI run of 01fc3ab,
with the same decks, gave the same figures in 23 minutes, and the CI run of 7921e60 (the decks of the present
commit, which add the tone's rest folders) ended `SIGNOFF OPEN` in 35 minutes, over the 30 that CI allows: the
machine ran at two thirds of the speed (259 core-minutes of CPU against 173). The figures are schematic
figures (with estimated wire loads) unless the row says otherwise. "Worst" is the corner or sample that limits
the row.

| row | limit | value (worst) | corner | status |
|---|---|---|---|---|
| function_tone: whole circuit, 2 kHz at -1 dBFS, in-band SNDR | at least 64 dB | 72.98 dB | tt | met |
| sndr_slow, sndr_fast: model, every corner | at least 64 dB | none | | pending: no model yet |
| sndr_slow_stretch, sndr_fast_stretch | at least 76 dB | none | | stretch: no model yet |
| buffer_thd: 2.4 Vpp, 1 kHz, 3.0 V, slow mode | at most -66 dBc | -71.75 dBc | ss_cold | met (schematic; the row asks for the extracted buffer) |
| buffer_pm: unity gain into 100 pF, both modes | at least 50 deg | 59.27 deg | ff_hot, fast | met (schematic; 59.04 deg on the extracted buffer, see below) |
| settling: 1.2 mV after all units switch, fast mode | at most 160 ns | 66.1 ns | ff_hot | met |
| midscale_error: mean and three sigma, 16 samples, both modes | within 15 mV | -4.02 to 3.72 mV | tt, fast | met |
| idd_slow: AVDD current, slow mode | at most 400 uA | 261 uA | tt | met |
| idd_fast: AVDD current, fast mode | at most 1200 uA | 831 uA | tt | met |
| function_levels: five static words, both modes | at most 15 mV | 2.74 mV | tt, fast | met |
| ota_pm: phase-2 loop with its real load, both modes | at least 50 deg | 60.0 deg | ff_cold, slow | met |
| bias_startup: from a 10 us supply ramp | at most 50 us | 0 us (settled within the ramp) | every corner | met |
| model_agreement | at most 2 mV | none | | pending: no model yet |
| logic_bench: RTL against the bit-true loop | 0 failures | 0 | | met |
| logic_reset: unknown outputs after reset in Icarus | 0 | 0 | | met |
| flow_setup, flow_hold, flow_violations | slack at least 0 ns, no violation | none | | pending: no flow yet |

Our own rows from the design review:

| row | limit | value (worst) | corner | status |
|---|---|---|---|---|
| buffer_handover_step: 16 samples, both modes | at most 1.2 mV | 0.56 mV | tt, slow, sample 16 | met |
| buffer_ringing: full-scale and one-level steps | at most 1 mV | 0.078 mV | ss_hot, slow | met |
| buffer_ringing_mismatch: 16 samples, both modes | at most 1 mV | 0.034 mV | tt, slow, sample 9 | met |
| buffer_overshoot | at most 10 % | 8.98 % | ff_hot, fast | met |
| powerup_overlap: gated PH1 and PH2, both supply orders | 0 ns | 0 ns | every corner | met |
| powerup_reference_current: one supply up | at most 1 uA | 0.00011 uA | ff_hot, AVDD first | met |
| midscale_code_errors, levels_code_errors, tone_code_errors | 0 frames | 0 | | met |

Both planted faults (an OTA Miller capacitor drawn 13 um wide, and a DWA pointer that skips a unit) turned their
rows (ota_pm, logic_bench) from pass to fail in that CI run.

Each levels word runs on its own from reset, with the logic loaded at the bit-true state of the word's frame 64
and VO, VG and the pin set to the ideal DCT state there, so the pin starts settled; frames 4 to 11 are averaged.
The error is taken against the ideal DCT output for the codes that reached the switches in that window, and the
raw error against the word's own level, printed beside it, read 7.1 mV at most. Before, five 16-frame words ran
in one run and the first word read 12.33 mV at ff_hot, fast, most of it the DCT's residual after the step
(doc/notes/levels-error-from-the-dct-residual.md).

The midscale error is the charge-transfer error of each frame, (1 + a) e[n] - a e[n-1], where e is the pin less
the ideal DCT output and a = CF/sum(Cu) = 4. In steady state it equals the pin's error, and it does not wait for
the DCT's pole, so four frames are averaged from the fourth frame after reset.

The tone is read through a rectangular window over one period, which reads the modulator's own noise as leakage
when the kept frames' levels do not sum to zero. The tone bench refuses such a window and prints
`ideal_sqnr_db` beside `sndr_db`: the same measure on an ideal DAC's pin for the bit-true codes of its kept
frames, 85.06 dB for frames 64 to 1343 (bit-true loop in Python, no simulation). Even a window that sums to zero
can read as little as 63.6 dB on an ideal DAC, since the DCT's own state need not end where it started
(doc/notes/tone-window-on-ideal-codes.md), so our own row tone_window_ideal_sqnr holds it at 84 dB or more. The
model's SNDR uses a Blackman window over 40 periods instead.

### Drawn cells

layout/imacal_buffer.py draws the buffer (797 x 201 um, doc/imacal_buffer_layout.png) and layout/imacal_bias.py
the bias (257 x 46 um, doc/imacal_bias_layout.png), both from the kit's PCells with the helpers of
layout/drawing.py. signoff/buffer.toml checks both in DRC and LVS and judges buffer_pm on their extractions;
signoff/imacal.toml names both layouts, so buffer_thd and every whole-circuit row run the extracted buffer and
bias with the other blocks from their schematics. Every bench simulates the extractions with each device's
parallel fingers merged (`make merged`, layout/merge_fingers.py): the buffer's 225 MOS become 37, with every
capacitor kept, and buffer_loop and thd read the same figures as from the per-finger netlist within 0.06 deg and
0.01 dB in about a third of the time (doc/notes/extracted-fingers-merged.md).

## Use

The project needs ngspice, Icarus Verilog, Python 3 with the packages of requirements.txt, the IHP SG13G2 kit
under `$PDK_ROOT`, and `signoff`, the sign-off command installed on the project's machines. Only a run that ends
in `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the list in
signoff/pending.

The test command, which CI runs after `.ci/run` has installed the packages, is:

```
make check
```

It builds the logic for the co-simulation, draws and extracts the buffer and the bias, runs the project's pytest tests, then runs
`signoff run` whole on every configuration in signoff/ and prints signoff/pending.

| target | what it does | figures from |
|---|---|---|
| `make typ SPEED=slow` or `SPEED=fast` | the whole circuit at typical: midscale and levels, and the tone in the fast mode | schematic, with the buffer and bias extracted |
| `make corners` | every bench at every corner and mismatch sample (`signoff run --only spec`) | schematic, with the buffer and bias extracted |
| `make logic` | the NTF script, the logic bench and the reset test | RTL and bit-true model |
| `make check` | tests and sign-off, as CI runs them | schematic, with the buffer and bias extracted |
| `make crossings` | each block's shortest bench at the crossings of the ranges | schematic |
| `make layout` | draws build/layout/imacal_buffer.gds and imacal_bias.gds | |
| `make merged` | extracts both drawn cells with signoff and merges their parallel fingers into build/merged/ | |
| `make extract` | `make merged`, then buffer_loop in both modes and thd at tt on the extracted cells | extracted layout |
| `make sndr SPEED=slow` or `SPEED=fast` | not built yet: the real-number model is listed in signoff/pending | |

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one subcircuit a block: imacal_bias, imacal_ota, imacal_lvlshift, imacal_switches, imacal_buffer, and the composition imacal_core |
| rtl/ | the logic: phase generator, synchronisers, modulator, DWA, and the coefficients written by imacal/ntf.py |
| benches/ | ngspice decks, their shared fixtures, the co-simulation wrapper and post scripts |
| imacal/ | the NTF design and bit-true loop, the wrdata reader, code and spectrum measures |
| signoff/ | the locked limits, the configurations and the pending list |
| layout/ | the drawing scripts of the buffer and the bias, their shared helpers, the finger merge and the script of the pictures |
| crossings/ | the configuration of the crossings, outside CI |
| tests/ | pytest tests, logic testbenches and planted faults |
| doc/ | the design review table and notes on design failures |

## Benches

Times from the CI run of e2b0a13, in which signoff ran eight benches at once beside the tone's eight segments.
The command benches print their own CPU time (`cpu_s`), the tone's being the sum of its ngspice processes.

| bench | deck | runs | time a run (median) | rows |
|---|---|---|---|---|
| tone | benches/tone.sp in 24 segments of 61 frames, eight at a time, by benches/tone_segments.py | 1 (one segment rerun) | 1451 s wall, 5432 s CPU | function_tone, tone_code_errors |
| midscale | benches/midscale.sp by benches/whole_run.py, 8 frames | 34 (three rerun) | 73 s wall, 39 s CPU | midscale_error, idd_slow, idd_fast, midscale_code_errors |
| levels | benches/levels.sp by benches/levels_words.py, five words of 12 frames one after another, kit buffers as drivers | 10 | 510 s wall, 275 s CPU | function_levels, levels_code_errors |
| settle | benches/settle.sp | 5 | 226 s | settling |
| powerup | benches/powerup.sp, 200 us at a 50 ns maximum step, by benches/powerup_run.py | 10 (one rerun) | 51 s | powerup_overlap, powerup_reference_current |
| buffer_ring | benches/buffer_ring.sp | 42 | 22 s | buffer_ringing, buffer_ringing_mismatch, buffer_overshoot |
| thd | benches/thd.sp with benches/thd_post.py | 5 | 16 s | buffer_thd |
| startup | benches/startup.sp | 10 | 14 s | bias_startup |
| buffer_step | benches/buffer_step.sp | 32 | 4 s | buffer_handover_step |
| buffer_loop, ota_loop | AC decks | 10 each | 3 s | buffer_pm, ota_pm |
| logic | tests/logic_bench.py | 1 | 13 s | logic_bench, logic_reset |

The whole run took 202 core-minutes of CPU (the tone 91, levels 46, midscale 23), so eight cores need about
25 minutes for it; the 30 minutes that CI allows leave little room for the model, agreement and flow benches
still to come.

The whole-circuit decks run at a truncation tolerance of 50 (trtol, seven times the usual 7), which takes 0.45
of the time. Against the usual tolerance the settled levels at tt, fast, read up to 1.1 mV more negative. The
tone read 72.98 dB, against 75.66 dB in the CI run of 3518ece with the usual tolerance and eight longer segments
with 24 lead-in frames each. doc/notes/whole-circuit-run-time.md records the four rounds of cuts.

A whole-circuit transient now and then stops with "timestep too small" just as a reference switch turns on
(doc/notes/tone-segment-stopped-at-vrefp.md, cause not found), more often at the looser tolerance. The command
benches then run that transient once more with `reltol=5e-4 xtrtol=7` and print that they did: five runs of
the CI run of e2b0a13 needed it (three midscale runs, the same tone segment as in 01fc3ab, and one power-up run).

## Crossings

`make crossings` runs each block's shortest bench, and the whole circuit with SPEED toggled mid-run, at the
crossings of the specification's ranges (crossings/crossings.toml), outside CI. doc/crossings.md records the
results.
