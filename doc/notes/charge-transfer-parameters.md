# Charge-transfer parameters from block runs

imacal/charge_transfer.py runs five decks at signoff's corner and sample and returns the parameters of the
charge balance at VG that the model steps through once a frame. The OTA's offset and gain differ between the
modes by 150 to 470 uV, so its table, gain and offset are given per mode beside the settling figures.

| deck | what it gives |
|---|---|
| model_array | AC at 10 kHz of the switch array alone: each unit from the current that its bottom plate returns through VCM, CF in phase 1, the parasitic at VG in phase 2 |
| model_ota_dc | OTA, bias and buffer in a DC loop of two 1 GOhm resistors, ramped over 200 ms in each mode; the OTA's input capacitance; each mode's OTA bias current |
| ota_loop | the phase-2 loop gain of each mode; tau = 1/(2 pi ugf) |
| model_noise | .noise at VO of the OTA in its phase-2 loop, each mode over its band |
| model_step | the whole core in the fast mode, from phase 2 of a frame of code 0 through a frame of no change and one of all eight units |

## What the runs taught

- The operating point of the switch array fails with Sparse (NaN on every node, after gmin and source
  stepping) once its inputs are driven through resistors, and the failed attempts cost up to 9 minutes of
  CPU. KLU solves it at once. Since .noise needs Sparse, the noise deck holds CF and the eight units straight
  from VO to VG with no switch, which also keeps clear of a fully-on switch's negative thermal noise; the
  array's own parasitic at VG stands beside them as a bench capacitor.
- `rshunt=1e10`, which the whole-circuit decks need, takes 0.4 fC a frame from the nodes at VG, a third of the
  injected charge, and moves a 1 GOhm DC loop by 0.3 V. The step deck starts in phase 2, with every plate
  tied to VO or VG, and needs no shunt at all.
- ngspice draws each instance's mismatch in the order of the instances, so a deck that places other blocks
  before the array draws other units at the same seed. The array deck's units are a true sample of the array,
  but not the step deck's units, and in sample 1 a frame where one unit changed read 1.7 fC more than a frame
  with no change (0.05 fC at tt). q_inj therefore comes from the frame with no change.
- The injected charge grows with the step of VO in its frame, by about -1 to -1.7 fC a volt at tt. In the
  balance this is CF smaller by 1 to 1.7 fF (0.02 %), which moves the DCT's pole and no settled level.
- At the end of a fast phase 2 VG can sit up to 200 uV from its DC value while the pin still follows VO into
  its 100 pF. The charge at VG is fixed, so VO carries the same error, and it is gone once the pin settles.
- The step deck at reltol=1e-5 stopped with 'timestep too small' at the switch drivers twice, in longer
  variants of the deck; its present three frames ran through.

## Tolerances

Every figure was run once more at a tighter tolerance at tt:

| figure | usual | tighter | change |
|---|---|---|---|
| Cu, CF (reltol 1e-6, AC) | 252.0677 fF, 8.011756 pF | reltol 1e-8 | 1e-11 relative |
| OTA table (reltol 1e-6) | 131 points a mode | reltol 1e-8 | 0.003 uV at most |
| OTA table against a DC operating point | -362.23 uV at 1.4993 V | .op | 0.13 uV, the ramp's lag |
| OTA noise in band (reltol 1e-4) | 7.2324 / 9.7840 uV | reltol 1e-6 | under 1e-5 relative |
| q_inj (reltol 1e-4) | -0.914 fC | reltol 1e-5 | -0.935 fC |
| q_inj | -0.914 fC | chgtol 1e-15 | 13 aC |
| slew rate, fast | 28.64 V/us | reltol 1e-5 | 28.60 V/us |
| phase-2 delay | 5.150 ns | reltol 1e-5 | 5.147 ns |

VG and VO are written with 12 digits and read 1 ns before phase 2 ends, where VO moves by under 2 uV in 10 ns,
so each is read to well under 1 uV, which is 10 aC of charge at 10 pF.

## Results

| figure | tt | ss_cold | ff_hot | tt, sample 1 |
|---|---|---|---|---|
| sum of Cu | 2.0165 pF | 2.2160 pF | 1.8172 pF | 2.0156 pF |
| CF | 8.0118 pF | 8.8097 pF | 7.2144 pF | 8.0118 pF |
| Cp, OTA input included | 364 fF | 373 fF | 357 fF | 365 fF |
| vos slow / fast | -132 / -362 uV | -95 / -256 uV | -233 / -685 uV | -250 / -396 uV |
| A at 0.3, 1.5, 2.7 V, fast | 82.4, 94.1, 93.1 dB | 86.8, 95.7, 93.0 dB | 71.8, 89.9, 88.9 dB | 82.3, 94.0, 93.0 dB |
| tau slow / fast | 27.8 / 10.3 ns | 31.1 / 11.3 ns | 24.4 / 9.4 ns | 27.5 / 10.2 ns |
| SR slow / fast | 6.4 / 28.6 V/us | 5.5 / 24.7 V/us | 6.9 / 31.0 V/us | 6.3 / 28.4 V/us |
| q_inj | -0.91 fC | -0.75 fC | -1.16 fC | -0.93 fC |
| noise slow / fast | 206 / 113 nV/rtHz | 176 / 95 nV/rtHz | 249 / 142 nV/rtHz | 206 / 113 nV/rtHz |
| CPU of the five decks | 45 s | 45 s | 47 s | 48 s |

q_inj settles VO higher by q/sum(Cu), 0.45 mV at tt and 0.64 mV at ff_hot. Over four samples at tt the
units' spread read 0.056 to 0.115 % (0.077 % expected from the kit's 1 % over the square root of the area) and
their sum 2.0157 to 2.0172 pF. The noise is the OTA's in-band mean density at VO with the units' kT/C added:
each frame carries a charge of variance 2 kT sum(Cu) in its two phases, which reads in band as the density
sqrt(4 kT / (sum(Cu) fs)), 127 nV/rtHz slow and 57 nV/rtHz fast at tt.
