# Double clock edges and reversed units in d_cosim

Two faults of the first whole-circuit include file were found when the logic was run inside ngspice.

- Cause: the adc_bridge had separate low and high thresholds (0.3 and 0.7 of DVDD), so each clock edge passed
  through the unknown state and Icarus counted two rising edges. Frames ran at half length and one-slot strobes
  vanished. Fix: one threshold at DVDD/2 for every bridged input.
- Cause: d_cosim maps a vector port most significant bit first, so THERM[7] drove the node named t0. Fix: the
  output list names t7 down to t0.
