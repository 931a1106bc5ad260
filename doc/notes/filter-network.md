# The smoothing filter's network

spice/imacal_filter.sp is the fourth-order Butterworth SC filter of the FILTER mode: two biquads, low Q (0.541)
first, fc = fs/128 in both modes with one set of ratios, unity DC gain by ratio. The amplifier is
imacal_filter_ota, five copies. imacal/filter_model.py holds the filter's charge equations, read from the cell's
own capacitors; the decks that start a tone in its steady state, and the noise estimate, use them.

| port | use |
|---|---|
| avdd, avss | supply |
| vcm | 1.5 V, every bottom plate's and every amplifier's reference |
| vo | the DAC's output, sampled in PH1 |
| vf | the output to the mux; it carries no switched capacitor |
| ph1, ph2 | the DAC's phases after their level shifters |
| filter_h | high: the filter's phases run; low: every switch open, the input switch too |
| ib_filter | sunk by the bias block, 2.5 / 7.5 uA at tt; each amplifier takes an equal ib through a 1:1 mirror |

## Timing

Every branch samples its node in PH2, the longer phase, except the input, which samples VO in PH1 while the DAC
holds it. A branch that samples in PH2 either gives its charge at once (inverting) or in the next PH1
(non-inverting); so each biquad's loop holds one of each, and the biquads' inputs are non-inverting.

| node | moves in | sampled by (phase 2) |
|---|---|---|
| va1 | PH2 (CIN1, CFB1) | C21, into B1 in PH1 |
| vb1 | PH1 (C21), PH2 (CD1) | CFB1 into A1, CD1 into B1, CIN2 into A2 in PH1 |
| va2 | PH1 (CIN2), PH2 (CFB2, CD2) | C22 into B2 in PH1, CD2 into A2 |
| vf | PH1 (C22) only | nothing: the follower's copy, vcopy, carries CFB2 |

The filter's phases are made as in the switch array: NOR gates enable each phase only while the other's
top-plate copy is low, and a third input, filter_h inverted, holds both low when the filter is off. Bottom-plate
phases come first, top-plate phases two long-channel stages later. Capacitors that sample one node in one phase
share their top plate and its switches; those that dump into one virtual ground in one phase share their bottom
plate and its switches.

## Capacitors

| capacitor | units (252 fF) or pF | role |
|---|---|---|
| CIN1, CFB1 | 2, 2 | input and DC feedback of the low-Q biquad |
| CD1 | 4 | damps B1 |
| C21 | 4 | va1 into B1; equal to CD1, so va1 swings as VO |
| CA1, CB1 | 18.98, 10.62 pF | three and two squares (the kit's cmim is at most 8 pF) |
| CIN2, CFB2 | 2, 2 | input and DC feedback of the high-Q biquad |
| CD2 | 2 | damps A2 |
| C22 | 4 | va2 into B2 |
| CA2, CB2 | 13.17, 15.72 pF | two squares each |

The poles are set by matched z (radii 0.9557 and 0.9814) with the unit that the model gives 12.91 um, edges
included. The charge equations give 0.016 dB of droop at fs/256 and 116.8 dB at fs/4.

Where each biquad is damped follows from noise and from vf:

- With both biquads damped at their first integrator, the kT/C of the second integrator's input capacitor reaches
  vf at DC through CD/C2, and the sum came to 43.4 uV at 125 C from kT/C alone. Damped at B1, the low-Q biquad's
  B1 noise is shaped away from DC, and the whole filter's kT/C is 28.5 uV at 27 C and 32.8 uV at 125 C.
- The high-Q biquad is damped at A2. Damped at B2, the damping capacitor would pull vf back by up to 41 mV in
  every PH2 and C22 push it up in every PH1: a ripple at fs of tens of millivolts at the pin. Damped at A2, vf
  moves once a frame, by the tone's slope.

## The follower

Every loop needs its output sampled, and vf may carry no switched capacitor (R40), so a follower copies vf to
vcopy, which carries CFB2. The follower's offset and gain error reach vf one to one, and its input swings from
0.3 to 2.7 V: it needs the rail-to-rail input that imacal_filter_ota has. We found no cheaper way: a replica of
B2 fed the same charges has no DC loop of its own and drifts; an unswitched damping capacitor on vf still leaves
the DC feedback to sample vf; a passive network at the follower's place is the level-dependent delay of R40.
