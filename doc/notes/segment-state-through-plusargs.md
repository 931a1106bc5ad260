# Segment state through d_cosim's sim_args

The tone segments start the logic at an absolute frame of one continuous run, so the wrapper needs the
bit-true state of that frame inside ngspice.

- A path as a plusarg (`"+state=segment3.txt"`) stops ngspice while it reads the deck: it takes the text
  after `=` as a parameter expression ("Undefined parameter"). A number after `=` passes to vvp unchanged,
  negative numbers too, while `{param}` is passed as its text and is not substituted.
- So the whole state goes as integer plusargs (`+first_frame`, `+x1`, `+x2`, `+x3`, `+word`, `+pointer`),
  written into each segment's `.model logic` line by Python. A missing one stops the wrapper with $fatal.
  A wrong value is not checked by the wrapper; it shows as code errors against the continuous run.
