# Layout: contact spacing where tap bars meet

- Cause: the tap rings were four kit ntap1 or ptap1 bars, the sides abutting the top and bottom bars. Each bar
  keeps its contacts 0.08 um inside its own end, so at every corner two contact rows stood 0.16 um apart
  (Cnt.b wants 0.18 um; 40 findings).
- Fix: the sides stop 0.1 um short of the long bars, and a strip of Active (with pSD on a ptap) and a Metal1
  patch bridge the gap, so the ring stays one diffusion and one Metal1 piece.
