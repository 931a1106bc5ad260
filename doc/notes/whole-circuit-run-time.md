# Whole-circuit decks ran ten times too long

The first midscale run in the fast mode took over 6 minutes of CPU for 25 us of circuit time, which put the
tone bench at about two hours.

- Cause: ngspice tightens trtol from 7 to 1 whenever XSPICE devices are present, and the analog clock source with
  its kit buffer forced fine time steps at every one of the 16 clock edges of a frame.
- Fix: the bench clock is a digital d_osc source into d_cosim, and `xtrtol=7` keeps the usual truncation error
  control. An 8 us window went from 284 s to 52 s of CPU. The level shifters and switch array still see every
  PH1, PH2 and THERM edge through the kit buffers.
