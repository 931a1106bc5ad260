# Layout: the VG side ran under every later unit's logic

- Cause: the first drawing gave each unit one column with its gating, its top-plate switches and its bottom-plate
  switches. Each unit's bottom-plate track runs from its column to the array at the right end, so it passed under
  the columns of all later units, and their bit, pgate and ngate stubs crossed it on Metal3. Magic put 0.30 fF on
  the VG side from b1 up to 1.03 fF from b7, and up to 1.53 fF from a unit's ngate, against 0.05 fF a net.
- Fix: the bottom-plate transmission gates and their dummies of all eight units move into a bank between the last
  column and the array, so the VG side's tracks start there. The extraction then holds no capacitor between the VG
  side and any bit, gated net or top-plate phase.
