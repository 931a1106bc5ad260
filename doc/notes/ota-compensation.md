# OTA compensation and loop-gain probe

- Cause: the first nulling resistor (about 7.8 kOhm) put the zero so low that the loop gain stayed flat near
  0 dB. The phase margin read 96 degrees, but the crossover moved to 25 MHz and the gain margin fell to 16 dB.
  Fix: Rz was halved to about 4.2 kOhm, which puts the left-half-plane zero just above the unity-gain frequency.
- Cause: the ota_loop bench first set the DC level of VG through 1e12 Ohm. Junction leakage through it gave a
  10 mV offset, and gmin removed the loop gain in the AC run at hot corners. Fix: the Tian probe sets the DC
  level of VG through a large inductor instead.
