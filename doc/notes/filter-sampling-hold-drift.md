# Filter sampling: the hold's drift read as a settling error

filter_sampling holds PH2 of its last frame for 3 us and takes each sampled node's settled value at the end of
the hold. Its first runs (ss_cold, fast mode, the filter's own amplifier) read 0.09 to 0.17 mV of error on every
node at every level, 1.5 V included, where no branch kicks its node at all.

- Cause: during the hold every output rose on a straight line, 0.035 to 0.06 mV/us, while every virtual ground
  stood still at VCM + 0.145 mV. That is a constant current into the integrating capacitors: the 1e10 Ohm shunt
  that the deck puts on every node (1.5 V over 1e10 Ohm is 150 pA on each virtual ground and bottom plate) and
  the junctions' leakage. Three microseconds of it is 0.1 to 0.17 mV, read as error at the edge.
- Fix: the settled value at the edge is the straight line fitted from 1 us to 3 us into the hold, carried back
  to the edge. Each node is read from VCM, since VCM's 100 nF recovers by 0.1 mV from the frames' mean current
  during the hold.

## Results

filter_sampling at ss_cold, fast mode, schematic, the filter's amplifier of the filter-ota branch (a5ec9ac):

| VO | va1 | vb1 | va2 | vcopy | error_mv, first method |
|---|---|---|---|---|---|
| 0.43 V | -0.5 uV | 0.1 uV | -0.3 uV | -1.5 uV | 0.153 |
| 1.5 V | -1.3 uV | -1.2 uV | -0.2 uV | -0.9 uV | 0.171 |
| 2.57 V | 1.8 uV | 7.0 uV | 0.9 uV | 0.7 uV | (not run) |
