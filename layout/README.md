# Drawn blocks

Every leaf block of imacal is drawn by a short script of its own from the kit's PCells: imacal_buffer.py,
imacal_bias.py, imacal_ota.py, imacal_lvlshift.py and imacal_switches.py, each writing build/layout/CELL.gds.
`make layout` runs them all, `make merged` extracts the five cells through signoff/dct.toml and merges their
parallel fingers, and `make extract` runs buffer_loop and thd at tt on the extracted buffer. plot_layout.py draws
doc/CELL_layout.png for each. The scripts take their rows, channel, tap rings and via stacks from drawing.py.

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

## OTA floorplan

- The buffer's scheme: a PMOS row above, an NMOS row below and a channel of eight Metal4 tracks (ib, tail, inp,
  inn, d1, x, cz and a 2 um wide out) between them; 152 x 75 um.
- The PMOS input pair has its own well tied to tail, whose ntap1 ring drops a stub onto the tail track. Its halves
  (two fingers of 12u/2u each) stand ABBA, xmin1 (d1, inn) outside and xmin2 (x, inp) inside, with a shorted
  one-finger dummy on tail at each end.
- The mirror xmref, xmtail and xmload is one 24-finger PCell of 18u/1.5u units in the avdd well, 4.5 um from the
  pair's well (NBL.c). Its drain columns read T O O O O T R T O O O O O: the reference (two fingers) in the
  middle with the tail on both sides, and the tail's and the load's odd finger counts (5 and 17) taking the two
  ends.
- NMOS row in one ptap1 ring: the load pair xmm1 and xmm2 in one four-finger PCell of 16u/8u, ABBA with xmm1's
  drains at the ends and xmm2's shared drain in the middle, a shorted dummy finger on avss at each side; then
  xmout (ten fingers of 10u/1u).
- Right of the rows: xcc (cap_cmim 33 x 33 um) above the channel, its top plate (cz) down to its track through
  TopVia1 and Via4, its bottom plate (out) on a Metal5 strap to the out track; below the channel xrz, a straight
  rppd of 16 um, its top head on cz and its bottom head back to x on Metal3.
- speed_h is not used inside; it has a labelled Metal4 pad of its own at the channel's left end.

## OTA results

At commit 758665b, outside CI, we checked the OTA in a scratch configuration that includes the OTA's locked limits
and lists the buffer, the bias and the OTA with their layouts, while ota_loop still built its PH2 network from kit
devices in the bench (it now holds the drawn switch array, and signoff/ota.toml judges ota_pm; see Checks in CI below), each extracted with capacitance alone (the buffer and the OTA with their fingers
merged, the bias as Magic writes it). ota_loop holds all three, so a configuration without the buffer stops at its
subcircuit (see the note on the OTA loop and the buffer). The schematic's three wire estimates (x 20 fF, tail
20 fF, out 50 fF) are gone, so the `--schematic` runs carry none of the OTA's wiring. Every figure in the "extracted"
column comes from the extracted layout.

| Check or figure | Run | Result |
|---|---|---|
| drc, lvs, pex | signoff run --only drc,lvs,pex | pass (10 devices and 7 ports match) |
| area | same | 11,485 um2 (152 x 75 um) |
| wiring capacitance | same | 327 fF in all; ib 107 fF, d1 84 fF, out 64 fF, tail 62 fF, x 49 fF |

ota_loop from `signoff sim CONFIG ota_loop --corner CORNER --at speed=S`, once on the extracted layout and once
with `--schematic`. The locked limit is 50 degrees; the design aims at 70 in the fast mode at ss_cold.

| corner | mode | pm_deg extracted | pm_deg schematic | ugf_mhz extracted | ugf_mhz schematic | dc_gain_db extracted |
|---|---|---|---|---|---|---|
| tt | fast | 79.58 | 80.51 | 15.17 | 15.44 | 93.8 |
| tt | slow | 63.61 | 64.35 | 5.63 | 5.72 | 96.7 |
| ss_cold | fast | 82.79 | 83.83 | 13.88 | 14.12 | 95.5 |
| ff_hot | fast | 75.33 | 76.12 | 16.71 | 17.02 | 89.5 |

The wiring costs about one degree and 2% of the crossover everywhere. The other corners and modes we ran on the
extracted layout alone, with the same command:

| corner | mode | pm_deg | ugf_mhz | dc_gain_db |
|---|---|---|---|---|
| ss_cold | slow | 65.40 | 5.04 | 98.1 |
| ss_hot | fast | 81.90 | 12.03 | 91.9 |
| ss_hot | slow | 66.30 | 4.47 | 95.6 |
| ff_cold | fast | 76.11 | 19.26 | 94.3 |
| ff_cold | slow | 59.89 | 7.20 | 96.9 |
| ff_hot | slow | 60.89 | 6.42 | 94.0 |

The worst of all ten is 59.89 deg (ff_cold, slow mode), the fast mode's worst 75.33 deg (ff_hot). We ran no
mismatch sample, and no `signoff run --only spec`.
## Level shifter floorplan

The core holds eleven level shifters, to be tiled in a column, so the cell is small and its supplies are straight
rails on its edges.

- Rails: avdd on Metal4 along the top edge, avss on Metal4 along the bottom edge, dvdd on Metal3 along the left
  edge, each the cell's full length. Instances stack with every other one mirrored about its horizontal edge, so
  that avdd meets avdd and avss meets avss, and the dvdd rails join; without the mirror, avss would meet avdd.
  Pins: in on Metal4 at the left edge, out and outb on Metal4 at the right edge.
- The buffer's scheme with tighter rows: the PMOS row above, the NMOS row below, and six Metal4 tracks of 0.4 um
  between them (in, out, node, nodeb, outb, inb from the top); inb lies 0.6 um further from outb. We keep 0.5 um
  between the channel and the rings, 1.5 um from a ring to the gate side of its devices and 1 um to their far side.
- xinvp stands alone in a dvdd well with its own ntap1 ring, tied to the dvdd rail along the ring's left bar; its
  source stub lands on the ring's top bar under the avdd rail, with no Via3 there. 4.5 um further right, the avdd
  well holds xoutp, xlatch1, xlatch2 and xoutbp in its own ntap1 ring. One ptap1 ring holds the eight NMOS, with
  xinvn under the dvdd well.
- The latch is drawn once and mirrored: the left half (xoutp, xlatch1, xoutn, xpulln1) as it is, the right half
  (xlatch2, xoutbp, xpulln2, xoutbn) as its mirror image about an axis on the 0.65 um grid, so that mirrored stubs
  stay on their row's grid points. The pull-downs xpulln1 and xpulln2 stand side by side at the axis, each with its
  drain shared between its two fingers, and the keepers xkeep1 and xkeep2 beside them (doc/notes/powerup-phase-
  gating-with-dvdd-absent.md). out and outb both span the avdd well, mirror images of each other.
- The script places devices with its own `mos`, a copy of drawing.py's Row.mos that can mirror a device and its
  wiring, brings dvdd down onto its ring instead of up to a rail, and cuts each Metal2 bar and gate strap to the
  span between the device and its stub. Rows, rings, vias and tracks come from drawing.py's Drawing.

## Level shifter results

From the extracted layout (parasitics "c", fingers merged by merge_fingers.py). We ran signoff on a configuration
of our own that lists imacal_lvlshift alone, with its layout and merged extraction, as signoff/buffer.toml does for
the buffer; the delays come from a deck of our own, described below the table. The wiring capacitance, the
nets' capacitance and the delays were measured before the keepers were added and have not been run since.

| Check or figure | Run | Result |
|---|---|---|
| drc, lvs, pex | signoff run --only drc,lvs,pex | pass |
| area | same | 1,060.7 um2 (43.8 x 24.2 um) with the keepers; 927.6 um2 (38.3 x 24.2 um) before |
| wiring capacitance | same | 35.3 fF |
| node, nodeb, inb | signoff extract, Magic's capacitors on each net summed | 7.52, 7.62, 5.12 fF (the schematic estimated 3, 3 and 2 fF) |
| three cells stacked, the middle one mirrored | signoff run --only drc on a GDS of three instances | pass |
| delay in rising to out rising / outb falling, ss_cold | signoff sim, own deck | 0.61 / 1.69 ns (0.54 / 1.46 ns on the schematic with its estimates) |
| delay in falling to out falling / outb rising, ss_cold | same | 4.15 / 2.96 ns (3.42 / 2.47 ns on the schematic with its estimates) |
| delay in falling to inb rising, ss_cold | same | 1.16 ns (0.85 ns on the schematic with its estimates) |
| slowest edge (in falling to out falling), tt / ff_hot | same | 2.69 / 2.41 ns |

The deck drives in from 0 V to DVDD with 100 ps edges, loads out and outb with 50 fF each (the gate load xoutp is
sized for), and measures from DVDD/2 at in (and inb) to AVDD/2 at out and outb. ss_cold is ss transistors at
-40 C with AVDD 3.0 V and DVDD 1.08 V; "the schematic with its estimates" is the schematic before the wire loads
were removed (3, 3 and 2 fF on node, nodeb and inb). The slow edge is node rising through the weak latch PMOS
after nodeb falls; it stays well inside the 10 ns of level-shifter delay that row R3 of the design review budgets.
inb crosses DVDD/2 1.16 ns after in at ss_cold, where the schematic sizes xinvp for inb to rise within 1 ns
(0.85 ns on the same measure with the estimates). inb's wiring runs from xinvp across the whole channel and
along it to xpulln2, right of the axis.
## Switch array floorplan

imacal_switches.py writes build/layout/imacal_switches.gds (722 x 215 um) in the buffer's scheme: a PMOS row in one
avdd well with its ntap1 ring above, an NMOS row in a ptap1 ring below, one channel of Metal4 tracks between them,
and Metal4 rails over the outer ring bars. Every MOS is one PCell of the schematic's size.

- Left end: the phase logic in the schematic's order (input inverters, the break-before-make NORs of three
  inputs each, the bottom-plate drivers, the two delay stages and the two top-plate drivers of each phase). The drivers, not the
  slow stages, take the top-plate lines, which run the array's length (doc/notes/switches-top-plate-lines-on-
  delay-stages.md).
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
- VCM's track lies above the phase tracks, away from every top-plate track: beside one, its coupling read as
  unit capacitance in the model's array run (doc/notes/model-unit-read-through-vcm.md).
- CF (73.03 um) below the channel under the array: its top plate rises to vo on a TopMetal1 strap in the free half
  of the first column gap, its bottom plate to vg, the channel's lowest track, on a Metal5 strap.

## Switch array results

The checks and the area come from signoff/dct.toml (see Checks in CI below), the rest from the drawing's
extraction with parasitics "c"; the schematic no longer holds its five wire estimates. Every figure is the drawing's as it
stands. Magic's own extraction is taken with the merged path
blanked (`signoff extract -D merged_switches= ...`), then merged by layout/merge_fingers.py. All figures come from
the extracted layout.

| Check or figure | Run | Result |
|---|---|---|
| drc, lvs, pex | signoff run signoff/dct.toml | pass |
| wiring capacitance | signoff extract, Magic's capacitor lines summed | 2576 fF; vg 162 fF, vo 149 fF, each bottom plate 67 to 80 fF |
| extraction, capacitance only | signoff extract | 4 s; 64.4 kB, 200 MOS and 1161 capacitors |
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
| ph1, ph2, ph1n, ph2n, xnor1_mid, xnor2_mid, xnor1_low, xnor2_low, p1, p2, p1delay, p2delay, p1slow, p2slow | 0.0000 |
| top-plate phases p1top, p1topn, p2top, p2topn | 0.0000 |
| bottom-plate phases p1bot / p1botn / p2bot / p2botn | 13.37 / 12.96 / 12.82 / 13.85 |
| worst | 13.85 (p2botn); 4 of 62 nets over the budget |

Magic writes no capacitor at all between the VG side and any bit, gated net or top-plate phase. The bottom-plate
phases drive the bottom-plate gates: each reaches each unit's bottom plate with about 1.5 fF, most of it the
gate wiring of its own two devices there (two such devices drawn alone read 1.08 fF), the rest where the
bottom-plate stubs cross its copies. They switch every frame whatever the code, so their charge is the same in
every frame: it shows as an offset of about 5 mV at midscale, not as distortion (doc/notes/core-drawn-figures.md).
The plan's budget of 0.05 fF a net holds for every bit, gated net and top-plate phase; the four bottom-plate
phases stay over it.

## Checks in CI

From the CI run of b353355 (`make check` in a clean clone). signoff/buffer.toml, signoff/dct.toml and
signoff/ota.toml run DRC, LVS and the capacitance extraction on the cells that they list, each with its layout
and its finger-merged extraction; all three ended `SIGNOFF PASS`. The areas are each GDS's bounding box.

| cell | area | size | DRC | LVS | checked in |
|---|---|---|---|---|---|
| imacal_buffer | 160,381 um2 | 797.4 x 201.1 um | pass | pass | buffer.toml, dct.toml, ota.toml |
| imacal_bias | 11,745 um2 | 257.0 x 45.7 um | pass | pass | buffer.toml, dct.toml, ota.toml |
| imacal_ota | 11,485 um2 | 152.3 x 75.4 um | pass | pass | dct.toml, ota.toml |
| imacal_lvlshift | 1,061 um2 | 43.8 x 24.2 um | pass | pass | dct.toml |
| imacal_switches | 155,450 um2 | 722.5 x 215.2 um | pass | pass | dct.toml, ota.toml |

- Coupling onto the VG side (vg and the eight bottom plates) from `make coupling` on the same drawing: every bit,
  gated net, top-plate phase and phase-logic net 0.0000 fF; the four bottom-plate phases 12.82 to 13.85 fF each,
  so 4 of 62 nets are over the plan's 0.05 fF a net (Switch array results above).
- The planted faults of the drawn cells each turned their check from pass to fail: an input half of the buffer
  swapped (LVS, buffer.toml), unit 3's bottom-plate strap on unit 4's track (LVS, dct.toml), and the OTA's Miller
  capacitor 13 um long instead of 33 um (ota_pm, ota.toml).
- The rows that these configurations judge on the extracted cells: buffer_pm 59.12 deg at worst (buffer.toml),
  settling 95.75 ns at worst, ss_hot (dct.toml), ota_pm 58.36 deg at worst, ff_cold, slow (ota.toml and
  imacal.toml).
