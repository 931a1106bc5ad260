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

The figures come from the CI run of commit b353355 on 2026-12-25: `.ci/run` in a clean clone beside shared/,
with an empty HOME, on 8 cores, which took 63 minutes. signoff/buffer.toml, signoff/dct.toml and
signoff/ota.toml ended `SIGNOFF PASS`; signoff/imacal.toml ended `SIGNOFF OPEN`, its one open row sndr_slow, 63.86 dB
at ff_hot in mismatch sample 3 against 64 dB, which stands in signoff/pending
(doc/notes/sndr-slow-at-ff-hot-sample-3.md). The CI run of d39cea2 before it had two sndr runs without a figure
(tt, samples 1 and 3), whose block decks model_step and model_glitch found no operating point; the
charge-transfer runner now retries them with a shunt of 1e12 Ohm at every node (imacal/charge_transfer.py), and
all 20 runs gave their figures. Every leaf block is simulated from its extracted layout (capacitance, parallel
fingers merged) in every bench, and the wires between blocks carry the estimates of spice/imacal_core.sp. The
model's figures come from the real-number model (model/imacal_model.sv) with parameters from block runs of that
corner and sample, made on the same extracted cells. "Worst" is the corner or sample that limits the row.

| row | limit | value (worst) | corner | source | status |
|---|---|---|---|---|---|
| function_tone: whole circuit, 2 kHz at -1 dBFS, in-band SNDR | at least 64 dB | 72.18 dB | tt | extracted, wires between blocks estimated; trtol 50 | met |
| sndr_slow: 400 Hz at -1 dBFS, 5 corners x 4 samples | at least 64 dB | 63.86 dB | ff_hot, sample 3 | model, its block runs extracted | missed in 1 of 20 runs; pending |
| sndr_fast: 2 kHz at -1 dBFS, 5 corners x 4 samples | at least 64 dB | 64.32 dB | ff_hot, sample 3 | model, its block runs extracted | met |
| sndr_slow_stretch, sndr_fast_stretch | at least 76 dB | 63.86 and 64.32 dB | ff_hot | model | stretch, missed in every run |
| buffer_thd: 2.4 Vpp, 1 kHz, 3.0 V, slow mode | at most -66 dBc | -71.74 dBc | ss_cold | extracted | met |
| buffer_pm: unity gain into 100 pF, both modes (signoff/buffer.toml) | at least 50 deg | 59.12 deg | ff_hot, fast | extracted | met |
| settling: 1.2 mV after all units switch, fast mode (signoff/dct.toml) | at most 160 ns | 95.75 ns | ss_hot | extracted | met |
| midscale_error: mean and three sigma, 16 samples, both modes | within 15 mV | -0.84 to 8.37 mV | tt, slow | extracted, wires between blocks estimated | met |
| idd_slow: AVDD current, slow mode | at most 400 uA | 265 uA | tt | extracted, wires between blocks estimated | met |
| idd_fast: AVDD current, fast mode | at most 1200 uA | 851 uA | tt | extracted, wires between blocks estimated | met |
| function_levels: five static words, both modes | at most 15 mV | 3.07 mV | ff_cold, slow | extracted, wires between blocks estimated | met |
| ota_pm: phase-2 loop with its real load, both modes | at least 50 deg | 58.36 deg | ff_cold, slow | extracted (the OTA, the array held in PH2, bias and buffer) | met |
| bias_startup: from a 10 us supply ramp | at most 50 us | 0 us (settled within the ramp) | every corner | extracted | met |
| model_agreement: nine codes, model against transistors | at most 2 mV | 1.119 mV | ss_cold, code 2 | model and transistors, both extracted | met |
| logic_bench: RTL against the bit-true loop | 0 failures | 0 | | RTL | met |
| logic_reset: unknown outputs after reset in Icarus | 0 | 0 | | RTL | met |
| flow_setup: worst setup slack, slow and fast, 5% derate | at least 0 ns | 33.59 ns | slow | routed layout of the logic | met |
| flow_hold: worst hold slack, slow and fast, 5% derate | at least 0 ns | 0.119 ns | fast | routed layout of the logic | met |
| flow_violations: route DRC, unrouted and antenna nets | 0 | 0 | | routed layout of the logic | met |

The sndr rows read 4 to 5 dB lower than before the core was drawn. The held charge that model_glitch reads at
each code's level now spans twice as much from level to level, and the bottom-plate phases' coupling onto the VG
side moves the injected charge (doc/notes/core-drawn-figures.md). The CI run before it (7aefcfc, before the
power-up fix) read 66.07 dB at worst (ss_cold); the redrawn array's mismatch draws are other dies, and with the
old NORs put back ff_hot reads 68.47 dB at worst (doc/notes/sndr-slow-at-ff-hot-sample-3.md).

`signoff run --release` has not been run since commit 45d3395.

### SNDR on transistors and in the model

The fast mode at -1 dBFS and 2 kHz, without mismatch. The whole-circuit tone's figure is the in-band SNDR of
the pin's frame means over one tone period (1280 frames); the model's on the same codes uses the same measure,
and the sndr bench's reads 40 periods of the model with a Blackman window and its noise estimate added.

| figure | tt | ss_cold | source and tolerance | run |
|---|---|---|---|---|
| whole circuit, CI's function_tone | 72.18 dB | | extracted, wires between blocks estimated; trtol 50 | CI runs of d39cea2 and b353355 |
| whole circuit, CI's function_tone | 70.25 dB | | schematic, buffer and bias extracted; trtol 50 | CI run of 45d3395 |
| whole circuit, one tone period | 75.82 dB | 71.93 dB | the same; trtol 7 | `make tone CORNER=tt` and `CORNER=ss_cold` at c5c47bc |
| whole circuit, one tone period | | 72.02 dB | the same; trtol 3, reltol 1e-4 | `make tone CORNER=ss_cold TRTOL=3 RELTOL=1e-4` at c5c47bc |
| model on the same codes, same measure | 76.88 dB | 72.39 dB | model; its block runs on the schematic with the buffer and bias extracted | `make model-tone` (doc/notes/confirmed-sndr.md) |
| model, sndr bench | 79.45 dB | 73.17 dB | the same | `signoff sim signoff/imacal.toml sndr --samples 0` |
| model, sndr bench | | 71.05 dB | model; its block runs on the extracted layout | the same on the drawn core, before the power-up fix (doc/notes/core-drawn-figures.md) |

The whole-circuit tone at ss_cold and trtol 7 on the drawn core, with the model on its codes, was not run to its
end in this session (doc/notes/core-drawn-figures.md). On the same codes each of the model's harmonics H2 to H5
lies within 12.0 uV of the transistors' at tt and 20.4 uV at ss_cold on the schematic core
(doc/notes/confirmed-sndr.md). The model reads 0.5 to 1 dB above the transistors there: its
harmonics are each a little smaller and in phase with theirs. The SNDR rows are limited by the buffer: at
ss_cold its dynamics make 206 uV of H3 in the fast mode, and in a mismatch sample its input-pair handover step
adds H2 (336 uV in the worst of 16 samples at ss_cold, `make terms CORNER=ss_cold`), against the plan's
allowances of 100 and 60 uV.

Our own rows from the design review, from the same run:

| row | limit | value (worst) | corner | status |
|---|---|---|---|---|
| buffer_handover_step: 16 samples, both modes | at most 1.2 mV | 0.44 mV | tt, slow, sample 9 | met |
| buffer_ringing: full-scale and one-level steps | at most 1 mV | 0.092 mV | ss_hot, slow | met |
| buffer_ringing_mismatch: 16 samples, both modes | at most 1 mV | 0.039 mV | tt, slow, sample 13 | met |
| buffer_overshoot | at most 10 % | 9.02 % | ff_hot, fast | met |
| powerup_overlap: gated PH1 and PH2, both supply orders | 0 ns | 0 ns | every corner | met |
| powerup_reference_current: one supply up | at most 1 uA | 0.000057 uA | ss_hot, DVDD first | met |
| midscale_code_errors, levels_code_errors, tone_code_errors | 0 frames | 0 | | met |
| tone_window_ideal_sqnr: the tone's measure on an ideal DAC | at least 84 dB | 85.06 dB | tt | met |

The planted faults turned their rows from pass to fail in that CI run: in signoff/imacal.toml a DWA pointer that
skips a unit (logic_bench) and bit 3's level shifter wired with its outputs swapped (model_agreement); in
signoff/buffer.toml one half of a PMOS input device of the drawn buffer wired to the other side of the pair
(LVS); in signoff/dct.toml unit 3's bottom-plate strap landed on unit 4's track (LVS); in signoff/ota.toml the
OTA's Miller capacitor drawn and netlisted 13 um long instead of 33 um (ota_pm). With the level shifter swapped the agree bench read 601.6 mV at tt in a run of ours outside CI.

The tone read 72.98 dB in the CI run of e2b0a13, before the board's reference network and the extracted cells,
and 69.82 and 70.25 dB in later runs, whose segments 16 and 21 took other step sequences. The whole tone at
trtol 7, run by `signoff sim` in a copy of commit 45f8a96 outside CI, read 75.82 dB (189 core-minutes against 43 to 52
at trtol 50), so the CI figure reads the circuit low.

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

Every leaf block is drawn by a short script of its own in layout/, from the kit's PCells with the helpers of
layout/drawing.py: the buffer, the bias, the OTA, the level shifter (one cell, which the core holds eleven times)
and the switch array with its units and CF (layout/README.md gives each floorplan, its DRC, LVS and extraction
results and the switch array's coupling onto VG; the pictures are doc/imacal_*_layout.png). Each configuration
lists every cell that its benches hold with its layout: signoff/buffer.toml judges buffer_pm, signoff/ota.toml
ota_pm and signoff/dct.toml settling on the extracted cells, and signoff/imacal.toml runs every whole-circuit
row, the model's block runs and the agree bench on all five extractions. Every bench simulates them with each
device's parallel fingers merged (`make merged`, layout/merge_fingers.py); every capacitor is kept, and for the
buffer buffer_loop and thd read the same figures as from the per-finger netlist within 0.06 deg and 0.01 dB in
about a third of the time (doc/notes/extracted-fingers-merged.md). The composition imacal_core is not drawn: the
wires between blocks carry estimates in spice/imacal_core.sp, which tests/test_core_wires.py keeps complete.

No bench holds a kit cell. The level shifters' inputs and the logic's reset and SPEED inputs are driven by
sources with 0.2 to 0.5 ns edges through 500 Ohm, about a small kit buffer's output resistance, since the kit's
buffer cells have no drawn layout in this project.

## Use

The project needs ngspice, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`,
Python 3 with the packages of requirements.txt, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command installed on the project's machines. Only a run that ends
in `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the list in
signoff/pending.

The test command, which CI runs after `.ci/run` has installed the packages, is:

```
make check
```

It builds the logic for the co-simulation, runs the project's pytest tests, draws and extracts the five cells, then runs
`signoff run` whole on every configuration in signoff/ and prints signoff/pending.

| target | what it does | figures from |
|---|---|---|
| `make typ SPEED=slow` or `SPEED=fast` | the whole circuit at typical: midscale and levels, and the tone in the fast mode | extracted layout, wires between blocks estimated |
| `make tone CORNER=tt TRTOL=7` (`RELTOL=1e-4` optional) | the whole-circuit tone outside CI at that corner and tolerance, its records, report and frame means kept in build/tone/ | extracted layout, wires between blocks estimated |
| `make model-tone CORNER=ss_cold TONE=build/tone/ss_cold_trtol7` | the sndr bench's block runs at that corner, then the model on that tone's codes, started as its segments are, and both sets of in-band bins | model, its parameters from the extracted layout |
| `make terms CORNER=ss_cold` | sndr over 16 mismatch samples at that corner, then the worst sample's model in the fast mode with no error term, each term alone and all | model, as above |
| `make corners` | every bench at every corner and mismatch sample (`signoff run --only spec`) | extracted layout |
| `make logic` | the NTF script, the logic bench and the reset test | RTL in Icarus against the bit-true model |
| `make check` | tests and sign-off, as CI runs them | extracted layout |
| `make crossings` | each block's shortest bench at the crossings of the ranges | extracted layout |
| `make layout` | draws the five cells into build/layout/ | |
| `make merged` | extracts the five drawn cells with signoff and merges their parallel fingers into build/merged/ | |
| `make coupling` | `make merged`, then the capacitance from each logic net of the switch array onto its VG side | extracted layout |
| `make extract` | `make merged`, then buffer_loop in both modes and thd at tt on the extracted cells | extracted layout |
| `make sndr SPEED=slow` or `SPEED=fast` | SNDR at -1 dBFS at tt in that mode, with the harmonics and the block runs' parameters | model, its parameters from the extracted layout |
| `make flow` | the logic through the kit's stock OpenROAD flow, slack at the slow and fast corners, violations | routed layout of the logic |
| `make datasheet` | runs sndr, thd (ss_cold) and settle, then draws doc/plots/ with doc/datasheet_plots.py | model and extracted layout |

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one subcircuit a block: imacal_bias, imacal_ota, imacal_lvlshift, imacal_switches, imacal_buffer, and the composition imacal_core |
| rtl/ | the logic: phase generator, synchronisers, modulator, DWA, and the coefficients written by imacal/ntf.py |
| model/ | the real-number model of the DCT, OTA and buffer, and its three testbenches (driven by the RTL, by codes, or its buffer alone by VO from a table) |
| flow/ | the stock OpenROAD flow's configuration of the logic, its SDC and the script of the flow bench |
| benches/ | ngspice decks, their shared fixtures, the co-simulation wrapper and post scripts |
| imacal/ | the NTF design and bit-true loop, the wrdata reader, code, spectrum and agreement measures, the model's runner and its block runs |
| signoff/ | the locked limits, the configurations and the pending list |
| layout/ | the drawing script of each block, their shared helpers, the finger merge and the script of the pictures |
| crossings/ | the configuration of the crossings, outside CI |
| tone/ | the configuration of the whole-circuit tone at a tolerance of our choice, outside CI |
| filter/ | the configurations of the smoothing filter's block benches, its first cut, outside CI |
| tests/ | pytest tests, logic testbenches and planted faults |
| doc/ | the datasheet and its curves, the design review table and notes on design failures |

## Benches

Times from the CI run of b353355, in which signoff ran eight benches at once, so a wall time can be up to twice
a run's CPU time. The command benches print their own CPU time (`cpu_s`), the tone's being the sum of its
ngspice processes; a wall time is the span of the run folder's files. While that run went on, block simulations
of other work ran beside it at the lowest priority (`nice -n 19`), so they took the cores only when the CI left
them idle.

| configuration | wall time | result |
|---|---|---|
| pytest, the five layouts and their extraction | about 3.5 min | 436 passed, 2 listed misses |
| signoff/buffer.toml | under 1 min (spec 8 s) | `SIGNOFF PASS` |
| signoff/dct.toml | 3 min (spec 154 s) | `SIGNOFF PASS` |
| signoff/imacal.toml | 57 min (spec 2792 s, faults 623 s) | `SIGNOFF OPEN`: sndr_slow pending |
| signoff/ota.toml | about 1 min (spec 14 s, faults 27 s) | `SIGNOFF PASS` |

| bench | deck | runs | time a run (median) | CPU in all | rows |
|---|---|---|---|---|---|
| tone | benches/tone.sp in 24 segments of 61 frames, eight at a time, by benches/tone_segments.py | 1 | 1123 s wall, 4376 s CPU | 4376 s | function_tone, tone_code_errors, tone_window_ideal_sqnr |
| agree | benches/agree.sp in two runs side by side (19 and 16 slow frames) and the model by benches/agree_run.py | 5 | 511 s wall, 562 s CPU | 2856 s | model_agreement |
| sndr | block runs (imacal/charge_transfer.py, imacal/buffer_transfer.py) and the model in both modes by benches/sndr_run.py | 20 | 507 s wall, 462 s CPU | 9141 s | sndr_slow, sndr_fast and their stretch rows |
| flow | flow/run_flow.py, the stock OpenROAD flow on 4 cores | 1 | 417 s wall, 440 s CPU | 440 s | flow_setup, flow_hold, flow_violations |
| midscale | benches/midscale.sp by benches/whole_run.py, 8 frames | 34 | 26 s wall, 24 s CPU | 841 s | midscale_error, idd_slow, idd_fast, midscale_code_errors |
| levels | benches/levels.sp by benches/levels_words.py, five words of 12 frames one after another | 10 | 172 s wall, 166 s CPU | 1679 s | function_levels, levels_code_errors |
| settle | benches/settle.sp | 5 | 127 s wall | | settling |
| powerup | benches/powerup.sp, 200 us at a 50 ns maximum step, by benches/powerup_run.py | 10 | 34 s wall | | powerup_overlap, powerup_reference_current |
| buffer_ring | benches/buffer_ring.sp | 42 | 13 s wall | | buffer_ringing, buffer_ringing_mismatch, buffer_overshoot |
| thd | benches/thd.sp with benches/thd_post.py | 5 | 11 s wall | | buffer_thd |
| startup | benches/startup.sp | 10 | 6 s wall | | bias_startup |
| buffer_step | benches/buffer_step.sp | 32 | 1 s wall | | buffer_handover_step |
| buffer_loop, ota_loop | AC decks | 10 each | 1 and 6 s wall | | buffer_pm, ota_pm |
| logic | tests/logic_bench.py | 1 | 10 s wall | | logic_bench, logic_reset |

The run took 63 minutes, past the 60 that the plan allows (the plan's estimate for the drawn core was 42
to 54). Where the time went, against the CI of 45d3395 (28.5 minutes, the schematic core):

- The sndr bench is the largest: 9141 CPU-seconds in 20 runs against about 1600 before. Each run's block runs
  now simulate the extracted array, OTA and buffer, and model_glitch (nine held arrays) takes about 235 s of a
  run's 462; the model's sub-steps take about 15 s a mode.
- The tone took 4376 CPU-seconds against 3104, the extracted capacitance of every cell in all 24 segments.
- The agree runs took 562 CPU-seconds a run against 258, and the level-shifter fault's five agree runs fill most
  of the faults phase.
- We have not cut any of it yet: the next step is model_glitch, whose nine arrays could run as nine decks side
  by side, and the agree deck, which holds the whole extracted core for 35 frames.

The whole-circuit decks run at a truncation tolerance of 50 (trtol, seven times the usual 7), which takes 0.45
of the time. Against the usual tolerance the settled levels at tt, fast, read up to 1.1 mV more negative.
doc/notes/whole-circuit-run-time.md records the tolerance of every bench and what its figure moves by against a
tighter run.

Every deck that drives the references now does so through a board's network (benches/fixtures/references.inc:
the source behind 20 Ohm, 100 nF with its ESR and ESL, trace, lead, bond wire and pad). A whole-circuit transient
now and then stops with "timestep too small": a Newton attempt at a switching edge ends in NaN, and ngspice
starts every smaller step's OSDI devices from that NaN again (doc/notes/tone-segment-stopped-at-vrefp.md). The
cause is in the simulator, so the command benches run such a transient again with other options, in turn
`gmin=1e-11`, `reltol=5e-4 xtrtol=7`, and both, and print `reruns`. In the CI run of 99a6ffa they fired in one
tone segment (passed with `gmin=1e-11`), the rest of a second tone segment, and one power-up run (ff_cold, AVDD
first, passed with the second set).

## Crossings

`make crossings` runs each block's shortest bench, and the whole circuit with SPEED toggled mid-run, at the
crossings of the specification's ranges (crossings/crossings.toml), outside CI. doc/crossings.md records the
results.

## Smoothing filter, first cut

The FILTER mode's filter exists as two blocks on the schematic, not yet in the core: spice/imacal_filter.sp (two
biquads, fc = fs/128, and a follower so that the node driving the mux carries no switched capacitor;
doc/notes/filter-network.md) and its amplifier spice/imacal_filter_ota.sp (doc/notes/filter-ota-sizing.md).
Their block benches run outside CI with `signoff sim filter/filter.toml BENCH` and `signoff sim
filter/filter_ota.toml BENCH`; filter/*.limits.toml are the project's own rows, not locked. The mode's logic,
bias sink, mux and core wiring are not built in yet, so no whole-circuit deck holds the filter.
