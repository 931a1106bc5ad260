# Whole-circuit decks ran ten times too long

The first midscale run in the fast mode took over 6 minutes of CPU for 25 us of circuit time, which put the
tone bench at about two hours.

- Cause: ngspice tightens trtol from 7 to 1 whenever XSPICE devices are present, and the analog clock source with
  its kit buffer forced fine time steps at every one of the 16 clock edges of a frame.
- Fix: the bench clock is a digital d_osc source into d_cosim, and `xtrtol=7` keeps the usual truncation error
  control. An 8 us window went from 284 s to 52 s of CPU. The level shifters and switch array still see every
  PH1, PH2 and THERM edge through the kit buffers.

## Second round

With the logic repaired the fast-mode midscale deck still took about 4.5 s of CPU a frame (4.7 s at tt with the
kit buffers and a 6.1 ns maximum step), which put the 1280-frame tone near two hours of CPU.

- Cause: the maximum time step of 6.1 ns alone forced 64 points a fast frame and 320 a slow one, and the eleven
  kit buffers between the logic's bridges and the level shifters added a sixth to each point.
- Fix: the maximum step is one slot (48.8 ns), which the clock edges and the switching events then refine; the
  levels deck keeps the kit buffers, while midscale and tone use the bridges through 500 Ohm. On a 12-frame
  scratch deck at tt the fast mode went from 47.6 s to 31.8 s and the slow mode (6 frames) from 42.6 s to
  26.0 s, with the pin within 30 uV of the old result.
- What is left: a fast frame still costs about 4 s, of which four switching events a frame (bits and PH2 off,
  PH1 on, PH1 off, PH2 on) take some 50 time points each. A larger `chgtol` (1e-13) saved 40% more but moved VO
  by 0.75 mV, and `reltol=2e-3` saved 10%; neither is used. The tone therefore runs as eight segments side by side.
