# Layout: the bank's gate stubs ran beside its bottom-plate stubs

- Cause: in the bottom-plate bank the four bottom-plate phases had one track each in the channel's upper half,
  above the VG side. Each NMOS gate stub rose past the VG side's tracks to its phase, on the grid point next to a
  PMOS bottom-plate stub coming down, so the two ran side by side 0.35 um apart for some 30 um. Magic put 36.7 to
  43.8 fF from each bottom-plate phase onto the VG side, 3 to 6 fF a unit.
- Fix: the bank's PMOS gates take copies of the phases at the channel's top and its NMOS gates copies at its
  foot below a second avss shield, each phase joined to its copies by one Metal3 jumper left of the bank. Each
  phase now puts about 1.5 fF on each unit's bottom plate (12.8 to 13.9 fF in all), and the channel grows by
  five tracks.
