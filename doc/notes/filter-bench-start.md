# Filter benches: .ic on the integrators did not start them settled

The filter's block decks first set every integrator's output and virtual ground with .ic, at the level that VO
held. At 0.43 V, tt, fast mode, vf stood at 0.556 V after the first frame and came back by about 3 mV a frame,
so every figure of the first 50 frames read a filter still settling.

- Cause: in the operating point the integrators' loops are open at DC (a virtual ground sees only capacitors),
  so each amplifier sat at a rail with .ic holding its pins; released at t = 0, the amplifiers moved charge
  before their loops closed. The plates of the switched capacitors had no .ic either, and with every switch
  open the 1e10 Ohm shunt set them, so the branches dumped wrong charges in the first frame.
- Fix: until 2 ns, in the gap, an ideal switch from each integrator's output to its virtual ground, through a
  source of the output's offset from VCM, closes its loop at DC, so the operating point is the settled one; the
  floating plates start as phase 2 leaves them. Decks with a tone start from the tone's steady state given by
  the charge equations (imacal/filter_model.py). Started so, vf moved by less than 1 mV over 12 frames at
  0.43 V, the drift that the amplifiers' offsets leave.
- Also: the operating point failed at tt with the nodes released; .nodeset of the filter's phases in the gap
  and gmin = 1e-15, as the amplifier's own benches use, brought it back.
