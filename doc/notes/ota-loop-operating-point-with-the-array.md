# ota_loop: no operating point with the switch array held in phase 2

- Cause: ota_loop now holds imacal_switches, with its phases held at AVDD levels, instead of kit devices in
  the bench. At ff_cold in the slow mode ngspice's gmin and source stepping both failed, the transient
  operating point stopped with "timestep too small" at speed_h, and the AC run gave no figure.
- Fix: a .nodeset starts the array's phase logic in phase 2 (p1 and p1top low, p2 and p2top high), which is the
  state it settles to. ota_pm then read 59.50 deg there on the schematic, against 59.56 deg with the old
  network of kit devices.
