# Layout: a mirrored gate strap shorted nodeb to avss

- Cause: the level shifter's right half is drawn as the mirror image of its left half, and the rings' right end
  was the mirror image of the avdd well's left end. In the NMOS row xoutn sits further from the axis than xoutp
  does in the PMOS row, so xoutbn, its mirror image, ran past the ptap ring's inner edge and its Metal1 gate strap
  lay 0.35 um into the ring's right bar. DRC passed, since metal on metal breaks no rule; LVS found nodeb merged
  into avss.
- Fix: the rings' right end mirrors whichever lies further out, the avdd well's left end or xoutn's slot, and an
  assert keeps xinvn's slot left of xoutn's.
