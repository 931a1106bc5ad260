# Drawn buffer

`make layout` runs imacal_buffer.py, which writes build/layout/imacal_buffer.gds from the kit's PCells; `make extract`
extracts it and runs buffer_loop at tt on the extracted netlist. plot_layout.py draws doc/imacal_buffer_layout.png.

## Floorplan

- PMOS row above, NMOS row below, and between them one channel of Metal4 tracks, one a net. Each terminal's Metal2 bar
  drops a Metal3 stub onto its track; PMOS stubs sit on even points of a 0.65 um grid and NMOS stubs on odd ones, so
  stubs from the two rows never meet.
- The PMOS input pair has its own well tied to tailp and its own ntap1 ring; the other PMOS share one avdd well and
  ring; one ptap1 ring holds the NMOS row. Metal4 rails for avdd and avss run over the outer ring bars.
- Input pairs: halves ABBA (xmp3a, xmp4a, xmp4b, xmp3b and likewise for xmn1 and xmn2), with a shorted dummy at each end.
- Summing mirrors: xmp5/xmp6 in one 32-finger PCell and xmn9/xmn10 in one 24-finger PCell, drains ABBA.
- Right of the rows: xccp and xccn at the channel, xcmp and xcmn beyond them, then the two straight 78 um rppd.
  Top plates reach their tracks through TopVia1 and Via4; all bottom plates (out) share two Metal5 straps.

## Results

We ran these in a copy of the project whose schematic has its four cparasitic wire estimates removed (see the note
on LVS and the schematic's wire estimates), as the schematic now has. Figures come from the extracted layout
(parasitics "rc"), with imacal_bias from its schematic. signoff/buffer.toml now extracts capacitance only, which
takes seconds where "rc" took 544 s; it reads buffer_pm 59.04 deg worst (ff_hot, fast).

| Check or figure | Run | Result |
|---|---|---|
| drc, lvs, pex, faults | signoff run signoff/buffer.toml | pass |
| area | same | 160,381 um2 (797 x 201 um) |
| wiring capacitance | same | 2340 fF |
| buffer_loop pm_deg | same, five corners, both modes, no mismatch | 57.98 (ff_hot, fast) to 64.44 deg (ss_hot, slow) |
| buffer_loop pm_deg, schematic | signoff sim --schematic, tt slow / tt fast / ff_hot fast | 62.97 / 62.52 / 59.19 deg |
| buffer_loop pm_deg, extracted | signoff run, tt slow / tt fast / ff_hot fast | 62.18 / 61.45 / 57.98 deg |
