# Layout: buffer_pm stays on the schematic while the bias is undrawn

- Cause: buffer_loop holds imacal_bias as well as the buffer. In a configuration of kind analog a row counts as met
  on the extracted layout only when every block in its bench has a layout, so buffer_pm reads "met on the
  schematic" although the buffer itself is simulated from its extraction (59.04 deg worst with capacitance alone,
  57.98 deg with wire resistance too, both at ff_hot in the fast mode).
- Fix: imacal_bias is drawn by its own script and listed with its layout in signoff/buffer.toml. In
  `signoff run signoff/buffer.toml` at commit c90b70b both cells pass DRC and LVS, and buffer_pm reads 59.04 deg
  worst (ff_hot, fast) on the extracted buffer and bias at every corner, the same figure as with the bias's
  schematic; the row's pending entry has nothing left under it.
