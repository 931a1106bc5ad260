# The model reads 12 dB above the whole-circuit tone

At tt in the fast mode the model reads 82.7 dB at -1 dBFS (`make sndr SPEED=fast`, no mismatch), while the
whole-circuit tone reads 70.25 dB (function_tone, CI runs of 99a6ffa and 3464194). The tone's in-band error is
the second and fourth harmonics near -75 dBc, largest near the low end of the swing; the model's harmonics at tt
lie near -88 dBc.

- The model's agreement row compares static levels only: nine held codes agree within 1.5 mV at every
  corner, and the gap is not in them.
- Not yet separated: the whole-circuit decks' truncation tolerance of 50, which moved the tone by 2.7 dB
  before; the charge that each code draws from the references through the board network, which the model
  leaves out; and the buffer's response to the VO staircase, of which the model has only the static curve and
  the transient harmonics of a clean sine.
- Until the cause is found, the SNDR rows' margin (about 4 dB at the worst corner and sample) should be read
  with the tone's figure beside it.
