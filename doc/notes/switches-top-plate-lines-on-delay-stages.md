# Switch array: the drawn top-plate lines on the slow delay stages

- Cause: the schematic drove p1top and p2top straight from the second long-channel delay stage (w = 1 um,
  l = 3 um), which was enough for the gates alone. Drawn, each line carries about 120 fF of wire along the
  700 um array. In settle at ss_hot, with every cell extracted, p2top's slow edge reached the units' VO gates
  one after another over about 20 ns: VO rose in steps, and settling took 107.8 ns against 63.8 ns with the
  schematic.
- Fix: the slow stages now drive p1slow and p2slow, and two drivers of the array's own size follow, the first
  making p1topn and p2topn and the second p1top and p2top. The top-plate phases come a little later after the
  bottom-plate ones, so break-before-make keeps its order. settle at ss_hot then reads 95.0 ns
  (`signoff sim signoff/dct.toml settle --corner ss_hot`).
- What is left: the units' top plates now join VO on a fast edge, so VO first jumps up by about 0.3 V with the
  charge of the top plates and VG follows through CF, before the OTA pulls both back; on the schematic VO rose
  by 0.07 V at that point. The settling time stays inside the 160 ns limit.
