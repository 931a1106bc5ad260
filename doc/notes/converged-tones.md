# Converged whole-circuit tones

We ran the whole-circuit tone (fast mode, 2 kHz at -1 dBFS, 1280 kept frames) with `make tone` at commit
c5c47bc, outside CI, on the schematic with the buffer and bias extracted. The buffer is the one drawn at f186f37:
none of the three attempts of doc/notes/buffer-margin-at-2khz.md was kept, so these runs stand for the circuit
after that work. The three runs shared the 8 cores with each other and with other runs, so their wall times are
long; their CPU times are their own.

| run | sndr_db | CPU-seconds | reruns | code errors |
|---|---|---|---|---|
| `make tone CORNER=tt` (trtol 7) | 75.82 | 15,751 | 0 | 0 |
| `make tone CORNER=ss_cold` (trtol 7) | 71.93 | 15,950 | 0 | 0 |
| `make tone CORNER=ss_cold TRTOL=3 RELTOL=1e-4` | 72.02 | 38,004 | 0 | 0 |

## Bins

In-band error of the frame means against the ideal pin of the same codes, uV peak and degrees (cosine from frame
64). "Buffer" is the pin's error less VO's.

| bin | tt pin | tt VO | tt buffer | ss_cold pin | ss_cold VO | ss_cold buffer |
|---|---|---|---|---|---|---|
| DC | 402.25 | 393.45 | 8.81 | 326.52 | 296.97 | 29.55 |
| tone | 686.35 at -171.9 | 104.90 at +144.4 | 614.78 at -165.1 | 940.96 at -165.8 | 109.56 at +172.9 | 839.85 at -163.1 |
| H2 | 57.62 at -105.0 | 28.71 at -151.2 | 43.05 at -76.3 | 67.24 at +162.8 | 27.62 at -160.6 | 47.98 at +142.7 |
| H3 | 74.98 at -4.9 | 48.53 at -42.5 | 47.03 at +34.2 | 220.61 at +42.8 | 9.47 at -13.5 | 215.50 at +44.9 |
| H4 | 58.13 at +94.9 | 45.21 at +55.1 | 37.26 at +146.0 | 37.20 at +47.6 | 35.39 at +58.4 | 7.04 at -22.1 |
| H5 | 61.34 at -57.8 | 41.07 at -19.6 | 38.60 at -98.9 | 65.97 at -99.0 | 3.56 at +106.5 | 69.20 at -97.7 |

- With 1280 frames of one period the band holds bins 1 to 5 only, so there is no other in-band bin to read as
  noise.
- At ss_cold the buffer makes the whole-circuit H3: 215.5 of 220.6 uV, against the plan's 100 uV allowance. Its
  own tone run reads 207.9 uV there (doc/notes/buffer-margin-at-2khz.md).
- At tt the error is spread over H2 to H5, and VO carries about half of each harmonic.

## Convergence

Pin bins of the ss_cold run at trtol 7 against trtol 3 with reltol 1e-4 (`python3 -m imacal.tone_bins compare`):
DC 13.47 uV, tone 23.14 uV, H2 7.68 uV, H3 15.08 uV, H4 4.04 uV and H5 2.91 uV apart, and 71.93 against
72.02 dB. So trtol 7 lies within about 15 uV a harmonic of the converged tone, below the 30 uV by which the model
is to be judged.

## Records

- The model on the same codes and the terms of the worst of 16 samples are in doc/notes/confirmed-sndr.md.
- The records stay in build/tone/ of the runs (not committed); tests/cases/ holds VO and the pin of the trtol-7
  tones at tt and ss_cold, cut by imacal/buffer_table.py.
