# Extracted netlists with their fingers merged

Magic's extraction of the buffer holds one MOS per finger: 225 devices where the schematic has 39. A 1 ms thd
run took about three times the CPU of the schematic, and the whole-circuit decks would pay the same per time
step.

- Fix: `make merged` takes signoff's own extraction (with the `extracted` paths blanked by `-D`), and
  layout/merge_fingers.py joins the fingers that share model, length, gate, bulk and the pair of drain and
  source nets into one device with their summed width, `ng` set to their count, and their drain and source
  areas and perimeters summed (a finger turned round gives its source terms to the drain). Every capacitor,
  resistor and MIM line is kept as Magic wrote it. The buffer goes from 225 MOS to 37.
- signoff simulates the merged copy wherever a configuration names it in `extracted`, after checking it
  against the schematic and Magic's capacitance.

We compared the two netlists once with `signoff sim`, the bias from its schematic (buffer_loop from
signoff/buffer.toml, thd from signoff/imacal.toml with the buffer's layout key):

| bench | corner | per finger | merged |
|---|---|---|---|
| buffer_loop pm_deg, slow mode | tt | 62.732 | 62.767 |
| buffer_loop pm_deg, fast mode | tt | 62.366 | 62.421 |
| buffer_loop pm_deg, slow mode | ss_cold | 64.877 | 64.903 |
| buffer_loop pm_deg, fast mode | ss_cold | 64.794 | 64.835 |
| thd thd_dbc | tt | -75.09 | -75.09 |
| thd thd_dbc | ss_cold | -71.74 | -71.74 |
| thd CPU time of the sim | tt / ss_cold | 67 / 80 s | 24 / 26 s |

The phase margins move by 0.06 degrees at most and THD not at all at two decimals, so every bench runs the
merged copy.
