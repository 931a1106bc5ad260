# Layout: LVS refuses the schematic's wire estimates

- Cause: spice/imacal_buffer.sp still holds the estimated wire loads xwpg, xwng, xwzp and xwzn (kit
  cparasitic). LVS takes them for ideal elements, which can't be drawn, and fails before it compares anything.
- Fix: the drawn layout's extraction replaces them, so the four cparasitic lines and their comment leave the
  schematic. Until that change lands, we run LVS and the extraction in a scratch copy of the project with those
  four lines deleted; the drawing itself needs no change.
