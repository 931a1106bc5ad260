# Reset test missed the unknown word of the bench wrapper

When the reset test first drove the bench wrapper, it passed with DIN computed in `always @*`, the fault
that left the whole-circuit midscale deck with unknown codes.

- Cause: d_cosim's Icarus module sets every input port to 0 at the start of simulation, before any process
  waits on it, and later writes an input only when it changes. A deck with all program inputs low therefore
  gives the wrapper no input event, the reset acts on the first clock edge rather than asynchronously, and
  the frame counter (an `int`, already 0) never changes in reset. Nothing wakes `always @*` before the first
  DIN_TAKE loads the word. The testbench asserted RST_N at 10 ns as an event, which woke the block.
- Fix: the wrappers in the reset testbench get their reset and program inputs from variables initialised
  in their declarations, so they start as in d_cosim, and their outputs are checked from the first clock
  edge in reset. The `always @*` wrapper now fails the test (a patch applied to a copy), and the
  `always_comb` wrapper passes.
