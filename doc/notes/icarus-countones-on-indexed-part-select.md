# Unknown-output count read 2 on a vector of zeros

The reset testbench printed two unknown output bits for each wrapper although the vector that collects
them was all zeros.

- Cause: in Icarus 13, `$countones` of an indexed part-select with a loop variable as its base
  (`v[12*index +: 12]`) returned 2 for a zero vector.
- Fix: the testbench sums the bits in a loop. We checked the sum against the printed vector and against a
  wrapper that does go unknown (8 bits of each program).
