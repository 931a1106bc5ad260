# Operating point fails with the switch array

The first settle and midscale runs stopped at the operating point with NaN on every node, while the same decks
without imacal_switches converged.

- Cause: with the logic in reset every switch of the array is open, so the top and bottom plates of the eight
  units float between capacitors. Gmin stepping and source stepping could not find a solution for them.
- Fix: the benches set `rshunt=1e10`, which puts 10 GOhm from every node to ground. `rshunt=1e12` was not enough
  in the whole-circuit deck. The shunt draws at most 0.3 nA from any node, far below any current we measure.
