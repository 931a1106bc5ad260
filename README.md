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

All figures come from the schematic (with estimated wire loads), from the CI run of commit 7e92014 on
2026-12-22: `.ci/run` in a clean clone, 72 minutes on 8 cores, which ended `SIGNOFF FAIL` only because the
midscale_error row was not yet in signoff/pending (it is now). "Worst" is the corner or sample that limits the row.

| row | limit | value (worst) | corner | status |
|---|---|---|---|---|
| function_tone: whole circuit, 2 kHz at -1 dBFS, in-band SNDR | at least 64 dB | 74.66 dB | tt | met |
| sndr_slow, sndr_fast: model, every corner | at least 64 dB | none | | pending: no model yet |
| sndr_slow_stretch, sndr_fast_stretch | at least 76 dB | none | | stretch: no model yet |
| buffer_thd: 2.4 Vpp, 1 kHz, 3.0 V, slow mode | at most -66 dBc | -71.75 dBc | ss_cold | met (schematic; the row asks for the extracted buffer) |
| buffer_pm: unity gain into 100 pF, both modes | at least 50 deg | 59.2 deg | ff_hot, fast | met (schematic; the row asks for the extracted buffer) |
| settling: 1.2 mV after all units switch, fast mode | at most 160 ns | 66.1 ns | ff_hot | met |
| midscale_error: mean and three sigma, 16 samples, both modes | within 15 mV | -3.3 to 3.6 mV from 31 of 32 runs | tt | pending: one run stops early |
| idd_slow: AVDD current, slow mode | at most 400 uA | 261 uA | tt | met |
| idd_fast: AVDD current, fast mode | at most 1200 uA | 830 uA | tt | met |
| function_levels: five static words, both modes | at most 15 mV | 10.47 mV | ff_hot, fast | met |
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
| buffer_ringing_mismatch: 16 samples, both modes | at most 1 mV | 0.034 mV | tt | met |
| buffer_overshoot | at most 10 % | 9.0 % | ff_hot, fast | met |
| powerup_overlap: gated PH1 and PH2, both supply orders | 0 ns | 0 ns | every corner | met |
| powerup_reference_current: one supply up | at most 1 uA | 0.00011 uA | ff_hot | met |
| midscale_code_errors, levels_code_errors, tone_code_errors | 0 frames | 0 | | met |

In the levels runs each word is held for 16 frames, and the error is taken against the ideal DCT output for the
codes that reached the switches in the averaging window. The raw error against the word's own level is printed
beside it and reads up to 280 mV, for the bit-true loop alone as well: the modulator follows a full-scale step over
about ten frames, so 16 frames a word are too short for that figure.

The planted faults (an OTA Miller capacitor drawn 13 um wide, and a DWA pointer that skips a unit) each turned
their row (ota_pm, logic_bench) from pass to fail in that run.

## Use

The project needs ngspice, Icarus Verilog, Python 3 with the packages of requirements.txt, the IHP SG13G2 kit
under `$PDK_ROOT`, and `signoff`, the sign-off command installed on the project's machines. Only a run that ends
in `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the list in
signoff/pending.

The test command, which CI runs after `.ci/run` has installed the packages, is:

```
make check
```

It builds the logic for the co-simulation, runs the project's pytest tests, then runs `signoff run` whole on every
configuration in signoff/ and prints signoff/pending.

| target | what it does | figures from |
|---|---|---|
| `make typ SPEED=slow` or `SPEED=fast` | the whole circuit at typical: midscale and levels, and the tone in the fast mode | schematic |
| `make corners` | every bench at every corner and mismatch sample (`signoff run --only spec`) | schematic |
| `make logic` | the NTF script, the logic bench and the reset test | RTL and bit-true model |
| `make check` | tests and sign-off, as CI runs them | schematic |
| `make layout`, `make extract` | not built yet: the drawn buffer is listed in signoff/pending | |
| `make sndr SPEED=slow` or `SPEED=fast` | not built yet: the real-number model is listed in signoff/pending | |

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one subcircuit a block: imacal_bias, imacal_ota, imacal_lvlshift, imacal_switches, imacal_buffer, and the composition imacal_core |
| rtl/ | the logic: phase generator, synchronisers, modulator, DWA, and the coefficients written by imacal/ntf.py |
| benches/ | ngspice decks, their shared fixtures, the co-simulation wrapper and post scripts |
| imacal/ | the NTF design and bit-true loop, the wrdata reader, code and spectrum measures |
| signoff/ | the locked limits, the configurations and the pending list |
| tests/ | pytest tests, logic testbenches and planted faults |
| doc/ | the design review table and notes on design failures |

## Benches

Wall times from the same CI run, on a machine loaded to about twice its cores, so each run's CPU time is roughly
half of its wall time. The tone's CPU time is its own count of its eight ngspice processes.

| bench | deck | runs | wall time a run (median) | rows |
|---|---|---|---|---|
| tone | benches/tone.sp in eight segments by benches/tone_segments.py | 1 (8 segments, 2 of them rerun) | 4214 s (12937 s CPU) | function_tone, tone_code_errors |
| midscale | benches/midscale.sp, 25 frames | 34 | 416 s | midscale_error, idd_slow, idd_fast, midscale_code_errors |
| levels | benches/levels.sp, 81 frames, kit buffers as drivers | 10 | 953 s | function_levels, levels_code_errors |
| settle | benches/settle.sp | 5 | 406 s | settling |
| powerup | benches/powerup.sp, 200 us | 10 | 184 s | powerup_overlap, powerup_reference_current |
| buffer_ring | benches/buffer_ring.sp | 42 | 19 s | buffer_ringing, buffer_ringing_mismatch, buffer_overshoot |
| thd | benches/thd.sp with benches/thd_post.py | 5 | 20 s | buffer_thd |
| startup | benches/startup.sp | 10 | 8 s | bias_startup |
| buffer_step | benches/buffer_step.sp | 32 | 2 s | buffer_handover_step |
| buffer_loop, ota_loop | AC decks | 10 each | 2 s | buffer_pm, ota_pm |
| logic | tests/logic_bench.py | 1 | 8 s | logic_bench, logic_reset |

Before commit, at tt and on an idle machine, the midscale deck took 117 s of CPU in the fast mode (one slow frame
after reset and 25 fast frames, about 4.5 s a frame). The whole run is far over the plan's 30 minutes; the tone
alone takes 216 core-minutes, and lowering the frame cost is the next step (doc/notes/whole-circuit-run-time.md).
