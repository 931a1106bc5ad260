# The model reads 12 dB above the whole-circuit tone

At tt in the fast mode the model reads 82.7 dB at -1 dBFS (`make sndr SPEED=fast`, no mismatch), while the
whole-circuit tone reads 70.25 dB (function_tone, CI runs of 99a6ffa and 3464194). The tone's in-band error is
the second and fourth harmonics near -75 dBc; the model's harmonics at tt lie near -88 dBc.

- The model's agreement row compares static levels only: nine held codes agree within 1.5 mV at every
  corner, and the gap is not in them.
- The candidates were the whole-circuit decks' truncation tolerance of 50, which moved the tone by 2.7 dB
  before; the charge that each code draws from the references through the board network, which the model
  leaves out; and the buffer's response to the VO staircase.

## Where the gap lies

We read the tone's records of the CI run of 7e74352 (tt, 24 segments at trtol 50) outside CI, with one-off
scripts that are not kept, and ran the model on the same codes with that run's tt block parameters (the agree
bench's, fast mode, no noise):

| series, 1280 kept frames | in-band SNDR |
|---|---|
| pin, frame mean (the row's measure) | 70.25 dB |
| VO, frame mean | 71.11 dB |
| pin, last slot of each frame | 68.16 dB |
| VO, last slot of each frame | 72.84 dB |
| model's VO, same codes | 86.20 dB |
| ideal DCT's VO, same codes | 86.09 dB |

- The error is in VO, not in the buffer: VO in the last slot carries H2 at -78 dBc and H4 at -76 dBc, and
  H3 and H5 lie below -90 dBc.
- VO has settled by the last slot (0.1 mV rms against the slot before), and VG there follows the model's OTA
  table within 0.1 mV rms.
- Each segment's first kept frames start 1.4 mV low and recover by 0.85 a frame. Taking that transient out
  leaves the SNDR unchanged: it repeats every 53 frames, outside the band.
- The error is tied to the code. The frame's level error (1 + a) e[n] - a e[n-1], with e the transistors'
  VO less the model's, averages -0.8 mV in frames of code 2 (every pair of units alike) and -0.3 mV at code 6,
  against -0.1 to +0.3 mV at codes 1, 3, 4, 5 and 7. These two bumps, at VO near 0.9 and 2.1 V, make the even
  harmonics.
- The levels bench at trtol 50 reads 0.6 to 1.1 mV more negative than at trtol 7 (whole-circuit-run-time.md),
  the same size. So we ran segments 1, 13 and 20 (codes 5 to 7 and 1 to 3) again by ngspice alone with
  `xtrtol=7`, 455 to 470 CPU-seconds each against about 130:

| segment | VO less model, trtol 7 | the same, trtol 50 | level error at code 2, trtol 7 | the same, trtol 50 |
|---|---|---|---|---|
| 1 (codes 5 to 7) | -0.20 mV mean, 0.25 mV rms | -0.77 mV, 0.34 mV rms | code 6: +0.10 mV; code 7: -0.52 mV | code 6: -0.02 mV; code 7: -1.77 mV |
| 13 (codes 1 to 3) | +0.02 mV, 0.27 mV rms | -0.58 mV, 0.33 mV rms | +0.05 mV | -1.05 mV |
| 20 (codes 1 to 3) | +0.02 mV, 0.26 mV rms | -0.65 mV, 0.20 mV rms | +0.13 mV | -0.77 mV |

- At trtol 7 the error at code 2 is gone, and VO lies within about 0.2 mV of the model once the start
  transient has passed. So a large part of the gap is the whole-circuit deck's truncation tolerance, not the
  circuit, and function_tone's 70.25 dB reads the circuit low. The row meets its limit even so.
- The whole tone at trtol 7 (`signoff sim signoff/imacal.toml tone` in a copy of commit 45f8a96 with core.inc's
  `xtrtol` set to 7, outside CI) read 75.82 dB with no rerun, in 11,350 CPU-seconds (189 core-minutes) against
  2595 at trtol 50. It stays at trtol 50 in CI.

| series, trtol 7 | in-band SNDR | H2, H3, H4, H5 |
|---|---|---|
| pin, frame mean (the row's measure) | 75.82 dB | -85.7, -80.5, -84.4, -83.1 dBc |
| VO, frame mean | 77.73 dB | |
| pin, last slot | 72.52 dB | |
| VO, last slot | 81.80 dB | -102.5, -92.1, -86.4, -87.3 dBc |

- VO in the last slot now lies 0.06 mV below the model's on average (0.28 mV rms), and the 4.4 dB left
  between it and the model's VO is spread over H3 to H5 and the noise floor; we have not traced it.
- The pin's frame mean loses 6 dB more than VO's last slot. The frame mean holds the buffer's path from one
  level to the next, which the model, with one pin value a frame from its static curve and harmonic terms,
  does not have; the model's pin on the same codes read 80.4 dB.
