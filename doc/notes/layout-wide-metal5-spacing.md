# Layout: Metal5 straps beside the unit capacitors' bottom plates

- Cause: each inner unit's bottom-plate strap ran down its column gap 0.5 um from the dummies' and units' Metal5
  bottom plates. A plate of 14.11 um is wide metal, and beside it the kit wants 0.6 um over a parallel run of more
  than 10 um (M5.f; 12 findings).
- Fix: the straps stand 0.7 um from the plates; the gap keeps its 10 um, which the two TopMetal1 straps need.
