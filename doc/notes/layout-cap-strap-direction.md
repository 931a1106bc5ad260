# Layout: the lower capacitors' top plates were open

- Cause: the TopMetal1 strap from a cap's top plate to its track was drawn from the track's far side, which is
  right for a cap above the channel but stopped 1 um short of the TopVia1 landing for the caps below it. LVS
  found the top plates of xccn and xcmn on nets of their own, and fbr, zp and zn unmatched.
- Fix: the strap runs from 1 um inside the plate to 1 um past the landing on whichever side the cap lies.
