# The operating-point shunt leaked into the held levels

The whole-circuit decks set `rshunt=1e10`, a resistor from every node to ground, so that the switch nodes that
float while every switch is open have an operating point. At VG and at the eight bottom plates (about 1.5 V)
these resistors draw up to about 1.35 nA (150 pA each; the bottom plates' only while they sit on VG in PH2),
which the loop takes through CF. The DCT reads it as charge: by our estimate about 1.5 fC a slow frame and
0.3 fC a fast one, and the offset below, 0.87 mV times sum(Cu), is 1.75 fC.

- **Seen:** in the agree bench every code's VO on the transistors lay 0.85 to 0.91 mV above the model's at tt,
  the same at every code, while the model's OTA table followed VG in the tone's records within 0.1 mV.
- **Cause:** the model takes q_inj from model_step.sp, which runs with no shunt, so the offset was the shunts'
  charge, five times larger in a slow frame than in a fast one.
- **Fix:** the agree deck sets `rshunt=1e12`. Its VO then lies within 0.3 mV of the model's at every corner
  (`signoff sim signoff/imacal.toml agree`, commit 45f8a96 with the change):

| corner | max_error_mv at 1e10 (CI of 45f8a96) | at 1e12 | VO, model less transistors, at 1e12 | worst code at 1e12 |
|---|---|---|---|---|
| tt | 0.939 | 0.213 | -0.03 to +0.16 mV | 2 |
| ss_cold | 0.934 | 1.266 | -0.03 to +0.29 mV | 8 |
| ss_hot | 1.446 | 1.125 | +0.04 to +0.28 mV | 2 |
| ff_cold | 1.352 | 0.371 | -0.12 to -0.02 mV | 2 |
| ff_hot | 0.913 | 0.156 | +0.07 to +0.15 mV | 4 |

- What is left at 1e12 is in the pin, not in VO: code 8 at ss_cold (+1.27 mV) and codes 1 and 2 at ss_hot
  (-0.66 and +1.13 mV). The model adds its buffer's Chebyshev terms, fitted to the transient harmonics of a
  tone, at every level, also to a held code, and at code 8 they add in full. We have not changed that.
- With no shunt at all the operating point starts wrong and code 0 reads 1.7 mV off; 1e12 keeps a DC path.

## The other whole-circuit decks

core.inc and settle.sp keep 1e10. At 1e12 the levels bench at tt needed a rerun in both modes (two in the slow
mode), where at 1e10 it needs none, and its CPU time doubled:

| bench at tt | 1e10 (CI of 45f8a96) | 1e12 |
|---|---|---|
| levels, slow mode, error_mv | 0.383 | 1.119 |
| levels, fast mode, error_mv | 2.550 | 2.731 |
| settle, settle_ns | 67.46 | 67.67 |

So the shunts lift the slow mode's levels by about 0.7 mV and the fast mode's by about 0.2 mV in those decks,
against limits of 15 mV. We leave them so for now, and the function rows carry this error.
