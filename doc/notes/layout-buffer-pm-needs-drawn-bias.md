# Layout: buffer_pm stays on the schematic while the bias is undrawn

- Cause: buffer_loop holds imacal_bias as well as the buffer. In a configuration of kind analog a row counts as met
  on the extracted layout only when every block in its bench has a layout, so buffer_pm reads "met on the
  schematic" although the buffer itself is simulated from its extraction (57.98 deg worst, ff_hot, fast mode).
- Fix: not in the buffer's drawing. Either imacal_bias gets a layout of its own, or the row keeps its pending entry
  with that reason.
