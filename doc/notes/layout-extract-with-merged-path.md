# Layout: signoff extract returned the merged netlist of an older drawing

- Cause: with `extracted` set on the cell, `signoff extract` writes the netlist that the path names into
  build/extracted, not Magic's own. After a redraw the coupling report read the merged copy of the previous layout
  and gave the same figures to the fourth decimal.
- Fix: take Magic's extraction with the merged path blanked (`signoff extract -D merged_switches= ...`), as
  `make merged` does for the buffer and bias, and merge it again before `signoff run`.
