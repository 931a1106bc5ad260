# Layout: lone via pads under the minimum metal area

- Cause: the first drawing landed each via on 0.29 um pads (0.05 um all round). In a stack (a gate strap up to
  Metal3, a ring tie up to a Metal4 rail) the Metal2 and Metal3 pads stand alone, and 0.084 um2 is under the
  kit's 0.144 um2 (M2.d, M3.d; 160 findings).
- Fix: every via pad is a 0.4 um square (0.16 um2), which still clears the neighbouring contact columns of the
  0.5 um devices by 0.6 um.
