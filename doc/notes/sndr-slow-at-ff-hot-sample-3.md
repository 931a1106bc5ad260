# sndr_slow at ff_hot, mismatch sample 3

After the power-up fix (doc/notes/powerup-phase-gating-with-dvdd-absent.md) the CI run of d39cea2 read
sndr_slow 63.86 dB at ff_hot in mismatch sample 3, under the specification's 64 dB; sndr_fast read 64.32 dB
there. Every other sndr run read 64.35 dB or more (ff_cold, sample 3, next lowest). We ran the sndr bench at
ff_hot over its four samples again, once on that state and once with the switch array's two-input NORs put back
(the level shifters' keepers kept), with `signoff sim signoff/imacal.toml sndr --corner ff_hot --samples 4`:

| sample | OTA offset, slow | held charge span, NORs of three inputs | the same, NORs of two inputs |
|---|---|---|---|
| 1 | -1.61 mV | 2.23 fC | 2.08 fC |
| 2 | 0.57 mV | 3.35 fC | 2.02 fC |
| 3 | 0.22 mV | 3.63 fC | 1.64 fC |
| 4 | 1.07 mV | 3.10 fC | 2.79 fC |
| worst sndr_slow | | 63.86 dB (sample 3) | 68.47 dB (sample 4) |

- The OTA's and the buffer's mismatch draws are the same in both runs; the switch array's are not, since the
  redrawn array holds four more devices ahead of its units, so sample 3 of the array is another die in each run.
- The held charge is the charge-balance residual that model_glitch reads at each code's level in nine held
  arrays; its spread from level to level is distortion in the model (doc/notes/core-drawn-figures.md). It reads
  larger in all four samples with the three-input NORs, so the change may also be systematic; four samples can't
  tell the two apart.
- Which drawn net carries the level-dependent charge is still not found. The row stays in signoff/pending with
  its figure until it is.
