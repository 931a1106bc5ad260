# Drawn buffer and bias

`make layout` runs imacal_buffer.py and imacal_bias.py, which write build/layout/imacal_buffer.gds and
build/layout/imacal_bias.gds from the kit's PCells; `make extract` extracts the buffer and runs buffer_loop at tt on
the extracted netlist. plot_layout.py draws doc/imacal_buffer_layout.png and doc/imacal_bias_layout.png. Both
scripts take their rows, channel, tap rings and via stacks from drawing.py.

## Buffer floorplan

- PMOS row above, NMOS row below, and between them one channel of Metal4 tracks, one a net. Each terminal's Metal2 bar
  drops a Metal3 stub onto its track; PMOS stubs sit on even points of a 0.65 um grid and NMOS stubs on odd ones, so
  stubs from the two rows never meet.
- The PMOS input pair has its own well tied to tailp and its own ntap1 ring; the other PMOS share one avdd well and
  ring; one ptap1 ring holds the NMOS row. Metal4 rails for avdd and avss run over the outer ring bars.
- Input pairs: halves ABBA (xmp3a, xmp4a, xmp4b, xmp3b and likewise for xmn1 and xmn2), with a shorted dummy at each end.
- Summing mirrors: xmp5/xmp6 in one 32-finger PCell and xmn9/xmn10 in one 24-finger PCell, drains ABBA.
- Right of the rows: xccp and xccn at the channel, xcmp and xcmn beyond them, then the two straight 78 um rppd.
  Top plates reach their tracks through TopVia1 and Via4; all bottom plates (out) share two Metal5 straps.

## Buffer results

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

## Bias floorplan

- The buffer's scheme at a smaller size: the PMOS row in one avdd well with its ntap1 ring above, the NMOS row in a
  ptap1 ring below, and a channel of nine Metal4 tracks between them (257 x 46 um).
- PMOS row: xmp1 and xmp2 in one four-finger PCell, ABBA, with xmp1's drains at the ends and xmp2's shared drain in
  the middle, and a shorted dummy finger at each side; then the start-up pull-up xms1 and the SPEED inverter's PMOS.
- NMOS row: one array of 2 um by 4 um units on nb and nf with a shorted dummy at each end. xmn2 (on nr) stands in
  four quarters of four fingers; between them xmn1 and the slow sinks xmb1 and xmo1 share two mirrored five-finger
  halves (A A Q Q O and O Q Q A A), and the fast sinks xmb2 and xmo2 alternate in one 15-finger PCell in the middle.
  xms2, xms3, xpass, xpull and xinvn follow.
- xr, a straight rppd of 112 um, lies along the channel right of the PMOS well between two dummies of its size whose
  heads are on avss. Its left head drops onto the nr track; its right head, joined to the dummies' right heads,
  runs down to the avss rail on a grid point that the NMOS row leaves free.
- Devices whose fingers are too short for one Metal2 bar a net (xms1, xms3, the SPEED switches and inverter, the two
  halves and the fast sinks) have their bars past the far end of the fingers.

## Bias results

From `signoff run signoff/buffer.toml` at commit c90b70b, outside CI; the bias is extracted
with capacitance alone, like the buffer, and no longer holds its wire estimates (30 fF on nb, 10 fF on pb).

| Check or figure | Run | Result |
|---|---|---|
| drc, lvs, pex | signoff run signoff/buffer.toml | pass, both cells |
| faults (the buffer's planted LVS fault) | same | caught |
| area | same | 11,745 um2 (257 x 46 um) |
| wiring capacitance | same | 442 fF in all; nb 124 fF, pb 71 fF, the three rppd bodies 97 fF (floating nodes) |
| buffer_loop pm_deg, extracted buffer and bias | same, five corners, both modes, no mismatch | 59.04 (ff_hot, fast) to 64.88 deg (ss_hot, slow) |

buffer_pm reads as it did with the bias from its schematic: the buffer's loop does not see the bias's wiring.

## Switch array floorplan

imacal_switches.py writes build/layout/imacal_switches.gds (700 x 210 um) in the buffer's scheme: a PMOS row in one
avdd well with its ntap1 ring above, an NMOS row in a ptap1 ring below, one channel of Metal4 tracks between them,
and Metal4 rails over the outer ring bars. Every MOS is one PCell of the schematic's size.

- Left end: the phase logic in the schematic's order (input inverters, the break-before-make NORs, the
  bottom-plate drivers, the two delay stages and the top-plate driver of each phase).
- Then one column a unit: the NAND and NOR that gate its bit, then its top-plate switches (xrefp, xoutp above,
  xrefn, xoutn below). Nets that stay in one column (the bit, pgate, ngate and the two series nodes) share a track
  height with the same net of every other column, so the channel holds ten such heights for all of them.
- Right of the columns, a bank of the eight units' bottom-plate transmission gates with their half-size dummies,
  a short column each. The VG side's tracks (bot0 to bot7 and vg) start in the bank and run to the array at the
  channel's foot between two avss shield tracks, so no bit, gated net or top-plate phase runs beside or across
  them. The only logic lines there are the four bottom-plate phases, which drive those switches.
- The bank's PMOS gates take copies of the bottom-plate phases at the channel's top (on the column nets' track
  heights, free in the bank) and its NMOS gates copies at its foot, below the lower shield. Gate stubs then stay
  short and no longer run beside the bottom-plate stubs; one Metal3 jumper a phase joins each phase to its two
  copies left of the bank, where the VG side has no track yet.
- Unit array right of the rows, above the channel: 4 x 6 cap_cmim of 12.91 um at 24.11 x 16.11 um pitch, the
  eight units in the middle 2 x 4 and 16 dummies around them. Each unit leaves through a 10 um column gap (the lower
  row to its left, the upper row to its right) on a Metal5 strap from its bottom plate and a TopMetal1 strap from
  its top plate, down to its own two tracks; the top-plate tracks take the crossings of the bottom-plate straps.
- Each dummy's plates meet at a TopVia1 outside its MIM. The lower row's dummies drop straight onto the shield
  track, the others reach a Metal5 frame that drops onto it at both ends, and both shields reach the avss rail on
  one Metal3 line right of the NMOS ring. LVS drops the 16 shorted dummies and compares the nine real MIMs.
- CF (73.03 um) below the channel under the array: its top plate rises to vo on a TopMetal1 strap in the free half
  of the first column gap, its bottom plate to vg, the channel's lowest track, on a Metal5 strap.

## Switch array results

We ran these in a scratch configuration of kind analog that lists imacal_switches alone with its layout, parasitics
"c" and `extracted` on the merged netlist (build/merged/imacal_switches.spice), as signoff/buffer.toml does for the
buffer; the schematic no longer holds its five wire estimates. Magic's own extraction is taken with the merged path
blanked (`signoff extract -D merged_switches= ...`), then merged by layout/merge_fingers.py. All figures come from
the extracted layout.

| Check or figure | Run | Result |
|---|---|---|
| drc, lvs, pex | signoff run (scratch configuration) --only drc,lvs,pex | pass |
| area | same | 147,052 um2 (700 x 210 um) |
| wiring capacitance | same | 2434 fF; vg 159 fF, vo 146 fF, each bottom plate 66 to 77 fF |
| extraction, capacitance only | signoff extract | 4 s; 62.6 kB, 192 MOS and 1128 capacitors |
| coupling onto the VG side | python3 -m imacal.coupling (below) | worst 13.85 fF (p2botn) |

In this extraction Magic writes one line a pair of nets, `Cw<n> <net> <net> <farads>`, with the two names in
alphabetical order and a plain number in farads; each net's capacitance to the substrate is a line to avss, and no
line goes to node 0. imacal/coupling.py adds up the lines between each aggressor and the VG side in either order,
and refuses a netlist that lacks a VG-side net or a bit, or holds a capacitor line it can't read.

Capacitance from each logic net onto the VG side (vg and the eight bottom plates together), against a budget of
0.05 fF a net, from `python3 -m imacal.coupling build/extracted/imacal_switches.spice` on Magic's per-finger
extraction:

| Aggressor nets | coupling_fF each |
|---|---|
| bits b0 to b7 | 0.0000 |
| each unit's pgate, ngate, xnand_mid, xnor_mid | 0.0000 |
| ph1, ph2, ph1n, ph2n, xnor1_mid, xnor2_mid, p1, p2, p1delay, p2delay | 0.0000 |
| top-plate phases p1top, p1topn, p2top, p2topn | 0.0000 |
| bottom-plate phases p1bot / p1botn / p2bot / p2botn | 13.37 / 12.96 / 12.82 / 13.85 |
| worst | 13.85 (p2botn); 4 of 58 nets over the budget |

Magic writes no capacitor at all between the VG side and any bit, gated net or top-plate phase. The bottom-plate
phases drive the bottom-plate gates: each reaches each unit's bottom plate with about 1.5 fF, most of it the
gate wiring of its own two devices there (two such devices drawn alone read 1.08 fF), the rest where the
bottom-plate stubs cross its copies. They switch every frame whatever the code, so their charge is the same in
every frame.
