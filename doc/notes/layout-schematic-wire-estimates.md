# Layout: LVS refuses the schematic's wire estimates

- Cause: spice/imacal_buffer.sp still holds the estimated wire loads xwpg, xwng, xwzp and xwzn (kit
  cparasitic). LVS takes them for ideal elements, which can't be drawn, and fails before it compares anything.
- Fix: the drawn layout's extraction replaces them, so the four cparasitic lines and their comment leave the
  schematic; the drawing itself needs no change. The whole-circuit decks, which still use the schematic, lose
  those 60 fF too.
