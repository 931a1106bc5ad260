# Power-up with DVDD absent: a ring in the phase gating and floating level shifters

The CI run of 7aefcfc (the drawn core) failed two of our own rows in signoff/imacal.toml, both with AVDD up
first and DVDD still at 0 V:

| row | corner | figure | limit |
|---|---|---|---|
| powerup_overlap | tt / ss_cold / ff_cold | 300 / 330 / 210 ns | 0 ns |
| powerup_reference_current | ss_hot | 55.31 uA | 1 uA |

## What we saw

We ran benches/powerup.sp at tt and ss_hot with the phase-gating nodes saved (scratch runs of the CI's
folders).

- With DVDD absent both pull-downs of each level shifter are off. Its two weak PMOS then left node and nodeb
  floating together, and the shifted phases sat at 1.0 to 1.4 V with AVDD at 3.0 V, neither high nor low.
- The switch array's break-before-make NORs took both phases as asked for. Gated by each other's top-plate copy
  alone, the two NORs and their delay chains then ran as one ring oscillator while AVDD rose (about 1 us of it at
  tt, from AVDD 1.0 to 1.25 V), with both top-plate phases high for tens of ns each turn.
- At ss_hot the shifted phases crept up with leakage until both NORs sat half on, about 45 us after AVDD was
  up; the references then ran DC current through two units, one on VREFP, one on VREFN, both on VO.

The schematic core passed the same rows: which drawn change moved the shifters' floating level we did not
isolate.

## Fix

- **Gating.** Each NOR takes a third input, the other shifted phase itself (spice/imacal_switches.sp,
  imacal_switches_nor3): a phase is enabled only while the other is not asked for and its top-plate copy is
  low. Both phases asked for at once now enable neither. The switch array is redrawn with the two NORs of three
  inputs (LVS clean); it grows from 711 x 213 um to 722 x 215 um.
- **Level shifter.** Two weak NMOS keepers (w = 0.3 um, l = 2 um) make the latch a full cross-coupled pair, so
  with DVDD absent it holds a state instead of floating (spice/imacal_lvlshift.sp); the cell grows from 38.3 to
  43.8 um wide.
- With only the NOR change, ss_hot still read 910 ns of overlap and 5.75 uA, since half-on inputs still make a
  half-on NOR; the keepers remove that case.
- **Bench.** At ff_cold, with the shifters now holding their state until DVDD comes, seven of them flip at
  once as DVDD passes 0.74 V, and the transient stopped there ("timestep too small") with the deck's options
  and with every retry set. `.options trtol=1`, tighter than the deck's, runs through in 45 s, so
  benches/powerup_run.py adds it as a fourth retry set for this bench alone.

## Figures after the fix

From `signoff sim signoff/imacal.toml powerup` on the drawn cells (both orders, five corners):

| corner | order 0 (AVDD first): overlap, iref | order 1 (DVDD first): overlap, iref |
|---|---|---|
| tt | 0 ns, 3.7e-6 uA | 0 ns, 4.0e-7 uA |
| ss_cold | 0 ns, 3.7e-6 uA | 0 ns, 6.4e-7 uA |
| ss_hot | 0 ns, 2.5e-5 uA | 0 ns, 5.7e-5 uA |
| ff_cold | 0 ns, 3.6e-6 uA (fourth retry set) | 0 ns, 6.0e-7 uA |
| ff_hot | 0 ns, 5.4e-5 uA | 0 ns, 5.7e-5 uA |

With AVDD first, both phase shifters now hold their leaning-high start until DVDD comes (about 103 us of
shifted_both_high_ns), and neither phase is enabled in that time.
