# Filter OTA kick missed at ss_hot

With both input pairs at twice their first area (sizing attempt 9), the kick error met the 0.1 mV target at
ss_cold (33 uV at most) and missed it at ss_hot. As a follower at 2.57 V in the fast mode the error read 105 uV
at the end of PH2. Figures come from filter_ota_kick on the schematic.

- Cause: the cell's input pairs and output stage run in weak inversion, where gm/Id falls with temperature, so
  ss_hot, not ss_cold, is its slowest corner. At 2.57 V the follower runs on the NMOS pair. The larger pair's
  capacitance and the lower quiescent current of the output stage in that mode (12.8 against 16.3 uA at ss_hot)
  left the loop underdamped. The output rang: +29 mV at 30 ns, -1.1 mV at 100 ns, +0.1 mV at 183 ns.
- Fix: the Miller capacitors went from 0.4 to 0.5 pF. The least margin at tt rose from 63.7 to 68.8 deg, and the
  settling turned monotonic. The worst kick error is now 66 uV at ss_hot (integrator, 2.57 V) and 36 uV at
  ss_cold.
- The kick row now runs at ss_hot as well as at ss_cold.
