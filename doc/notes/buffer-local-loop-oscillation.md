# Buffer local loop rang and oscillated

The buffer rang at about 30 MHz after every step and oscillated with about 1 Vpp at the pin in the slow mode and
at ss_cold, while its main loop read 61 to 70 degrees of phase margin. All figures below come from the schematic
with estimated wire loads.

- Cause: the cascoded Miller capacitors close a local loop of their own: out, the capacitor, the folding node,
  the summing cascode, the output gate and the output device back to out. Above gm(cascode)/Cc (about 4.5 MHz
  fast) the capacitor is a short, so the loop holds two integrators, the output gate capacitance and the 100 pF
  load. Broken at the capacitors' out side with the main loop opened for AC, it crossed at 38 MHz (fast) and
  21 MHz (slow) with 11 degrees of margin at tt, a damping factor of about 0.1. During slewing one cascode
  carries as little as a quarter of ib and its gm falls further, so the ringing grew into oscillation.
  buffer_loop breaks only the main loop and can't see it.
- Cause, in the terms of the damping: with Cc much larger than the folding node's own capacitance,
  2·zeta·wn = gm(cascode)/Cc, while wn must stay well above the main loop's unity-gain frequency gm(input)/Cc.
  Wider cascodes, less input gm or a capacitor on the output gates alone moved the local margin only at the
  cost of the main one (a capacitor to the rail from each gate: 42 degrees local, 52 main).
- Fix: a direct Miller path from each output gate to out, 2.4 pF in series with 20 kOhm (rppd). Near the local
  crossover the path is resistive and damps the gate node; at low frequency it adds to the Miller capacitance,
  so the folding-node capacitors went from 9.6 to 7.8 pF and the total stays near 10 pF. The local loop now
  crosses at 30 MHz (fast) with 62 degrees at tt, and has more than 90 degrees in the slow mode.
- Cost: loop gain at 1 kHz and THD follow the total capacitance. THD at ss_cold, 3.0 V, went from -72.5 to
  -71.8 dBc. The smallest buffer_loop margin is 59 degrees (ff_hot, fast).
- Bench trap: the ringing window first opened 1 us after the pin came within 5% of the new level. In the slow
  mode at ss corners the linear settling tail after a full-scale step still read 1.0 to 1.3 mV there, with no
  ringing at all. The window now opens 1 us after the pin is within 1% of its own settled step.

## Results

buffer_ring (one-level steps at midscale, full-scale steps, 1 kOhm source, pin load), nominal at each corner:

| corner | mode | ring_mv before | ring_mv after | overshoot % after | idd_ua after |
|---|---|---|---|---|---|
| tt | slow | 200 | 0.025 | 4.5 | 175 |
| tt | fast | 0.0001 | 0.0003 | 6.3 | 520 |
| ss_cold | slow | 458 | 0.041 | 3.0 | 129 |
| ss_cold | fast | 1100 | 0.0003 | 4.6 | 388 |
| ss_hot | slow | 0.05 | 0.078 | 3.9 | 187 |
| ss_hot | fast | 0.0003 | 0.0005 | 5.4 | 559 |
| ff_cold | slow | 287 | 0.009 | 5.2 | 185 |
| ff_cold | fast | 0.0001 | 0.0002 | 7.5 | 544 |
| ff_hot | slow | 0.03 | 0.055 | 6.8 | 261 |
| ff_hot | fast | 0.0002 | 0.0002 | 9.0 | 773 |

The "before" column was measured with the 5% window; each of its large values is an oscillation, not a tail.
Before the fix ss_cold in the fast mode drew 3.8 mA during the ringing window. idd_ua is the buffer's own AVDD
current at 1.5 V, ib included.

Over 16 mismatch samples in each mode, every sample settles without ringing:

| corner | mode | ring_mv, largest | overshoot %, largest |
|---|---|---|---|
| tt | slow | 0.034 | 4.6 |
| tt | fast | 0.0003 | 6.4 |
| ss_cold | slow | 0.054 | 3.2 |
| ss_cold | fast | 0.0004 | 4.7 |
| ff_hot | slow | 0.068 | 7.0 |
| ff_hot | fast | 0.0002 | 9.1 |

buffer_step over the same 16 samples at tt reads at most 0.56 mV (slow) and 0.48 mV (fast). The settle bench,
whose OTA output the ringing buffer input used to kick, now reads 56 to 66 ns at every corner (190 ns at tt and
ff_cold before the fix).
