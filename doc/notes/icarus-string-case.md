# Model parameters lost in a case statement on strings

The model reads its parameter file one name at a time with `$fscanf` and first chose the parameter with a
`case (name)` over string items. In Icarus Verilog 13 no item matched: the run stopped with "no value for
2.5e-13", the first unit's value read as a name, and vvp reported width mismatches in `%cmp/u` between the
string and each item.

- Cause: Icarus compares a string against a case item's literal as a vector of another width.
- Fix: a chain of `if (name == "...")`, which compares strings correctly. An unknown name still stops the
  model with its name, and a test of the model feeds it a garbled file.
- A real array element indexed by a loop variable beside other arguments of one `$fscanf` was also refused
  ("not assignable"), so the four harmonic terms are read into plain variables first.
