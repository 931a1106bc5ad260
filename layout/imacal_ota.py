"""Draws the Miller OTA imacal_ota from the IHP kit's PCells and writes build/layout/imacal_ota.gds."""

from drawing import METAL, VIA, RING, Drawing, alternate

# CHANNEL
TRACKS = ["ib", "tail", "inp", "inn", "d1", "x", "cz", "out"]
# The mirror's 18 um fingers set the PMOS row's height, the load pair's 16 um fingers the NMOS row's.
d = Drawing("imacal_ota", TRACKS, p_room=18.0, n_room=16.0, widths={"out": 2.0})
track_y, taps = d.track_y, d.taps

# PMOS ROW
# Left: the input pair in its own well, tied to its tail, halves ABBA with a dummy at each end.
pair_left = 0.0
p = d.row("p", pair_left + RING + 2.5)
for half, drain, gate in [("dummy", None, "tail"), ("xmin1a", "d1", "inn"), ("xmin2a", "x", "inp"),
                          ("xmin2b", "x", "inp"), ("xmin1b", "d1", "inn"), ("dummy", None, "tail")]:
    if half == "dummy":  # one finger of the halves' size, every terminal on tail, so LVS drops it
        p.mos("sg13_hv_pmos", 12, 2, 1, ["tail", "tail"], gate)
    else:  # half of 48u/2u
        p.mos("sg13_hv_pmos", 24, 2, 2, alternate(2, "tail", drain), gate)
pair_right = p.x - 2.0 - 0.6 + 2.5 + RING
# The pair ring carries tail: a stub from its bottom bar, left of the first device.
x_tie = p.grid_points(pair_left + 0.3, pair_left + 1.5)[0]
d.stack(x_tie, d.p_ring_y + RING / 2, 1, 3)
d.metal3_stub(x_tie, d.p_ring_y + RING / 2, track_y["tail"], "tail")

# Right: the mirror on avdd in one well, 4.5 um from the pair's well (NBL.c).
main_left = pair_right + 4.5
p.x = main_left + RING + 2.5
# xmref (R), xmtail (T) and xmload (O) in one 24-finger PCell of 18 um units. The reference sits in the
# middle with the tail beside it on both sides; the odd finger counts of the tail and load take the two ends.
drains = "TOOOOTRTOOOOO"
names = {"R": "ib", "T": "tail", "O": "out"}
columns = [names[drains[0]]]
for letter in drains[1:]:
    columns += ["avdd", names[letter]]
p.mos("xmref_xmtail_xmload", 432, 1.5, 24, columns, "ib")
main_right = p.x - 2.0 - 0.6 + 2.5 + RING

# NMOS ROW
n_left = 0.0
n = d.row("n", n_left + RING + 2.5)
# Load pair xmm1 (d1) and xmm2 (x) in one PCell, ABBA: xmm1's drains at the ends, xmm2's shared drain in the
# middle, with a shorted dummy finger at each side.
n.mos("dummy", 16, 8, 1, ["avss", "avss"], "avss")
n.mos("xmm1_xmm2", 64, 8, 4, ["d1", "avss", "x", "avss", "d1"], "d1")
n.mos("dummy", 16, 8, 1, ["avss", "avss"], "avss")
n.mos("xmout", 100, 1, 10, alternate(10, "avss", "out"), "x")
n_right = n.x - 2.0 - 0.6 + 2.5 + RING

right = max(main_right, n_right)

# WELLS, TAP RINGS AND SUPPLY RAILS
# The pair's well is tied to tail, so only the mirror's ring is tied to the avdd rail.
d.wells_and_rails([(pair_left, pair_right), (main_left, right)], n_left, right, (main_left, right))

# MILLER CAPACITOR AND NULLING RESISTOR
# Right of the rows: xcc above the channel, its top plate (cz) down to its track through TopVia1 and Via4,
# its bottom plate (Metal5, out) down to the out track on a Metal5 strap; xrz below the channel.
cap_x = right + 6.0
size = 33.0
up_y, down_y = d.p_ring_y + 2.0, d.n_ring_y - 2.0
d.place("cmim", cap_x, up_y, w=f"{size}u", l=f"{size}u")
xs, yt = cap_x + 24.0, track_y["cz"]
plate = up_y + 0.47  # edge of the kit's TopMetal1 plate
d.rect(METAL[6], xs - 1.0, yt - 1.0, xs + 1.0, plate + 1.0)
d.rect(METAL[5], xs - 0.6, yt - 0.6, xs + 0.6, yt + 0.6)
d.rect(VIA[5], xs - 0.21, yt - 0.21, xs + 0.21, yt + 0.21)
d.via(4, xs, yt)
taps["cz"].append(xs)
x_out = cap_x + 6.0
d.rect(METAL[5], x_out - 1.5, track_y["out"] - 1.0, x_out + 1.5, up_y + 0.5)
for dx in (-0.6, 0.0, 0.6):
    d.via(4, x_out + dx, track_y["out"])
taps["out"] += [x_out - 1.0, x_out + 1.0]

# rppd w=1u l=16u, straight; its top head drops onto cz, its bottom head comes back to x on Metal3.
length = 16.0
res_x = cap_x + 12.0
y0 = down_y - 1.0 - length
d.place("rppd", res_x, y0, w="1u", l=f"{length}u", b=0)
for y, net, xs in [(y0 + length + 0.28, "cz", res_x + 0.5), (y0 - 0.28, "x", res_x + 3.0)]:
    d.rect(METAL[1], res_x + 0.02, y - 0.15, res_x + 0.98, y + 0.15)
    d.via(1, res_x + 0.5, y)
    d.rect(METAL[2], res_x + 0.35, y - 0.2, xs + 0.2, y + 0.2)
    d.via(2, xs, y)
    d.metal3_stub(xs, y, track_y[net], net)

# TRACKS
d.tracks()

# PORTS
# speed_h is not used inside; it gets a labelled pad of its own at the channel's left end.
for net in ["inp", "inn", "ib", "out"]:
    d.label(net, min(taps[net]), track_y[net])
d.label("avdd", main_left + 1.0, d.avdd_y)
d.label("avss", n_left + 1.0, d.avss_y)
d.rect(METAL[4], -6.0, d.channel_top / 2 - 0.5, -5.0, d.channel_top / 2 + 0.5)
d.label("speed_h", -5.5, d.channel_top / 2)
d.write()
