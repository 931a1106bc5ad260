"""Draws the class-AB buffer imacal_buffer from the IHP kit's PCells and writes build/layout/imacal_buffer.gds."""

from drawing import METAL, VIA, RING, Drawing, alternate, interdigitated

# CHANNEL
TRACKS = ["ib", "xcp", "xp", "tailp", "vcp", "vcn", "vabp", "vabn", "inp", "inn", "na", "ftl", "ftr", "pg",
          "out", "ng", "nb", "fbl", "fbr", "zp", "zn", "vbn", "tailn", "xn", "xcn"]
# xmpc1's single 30 um finger and the NMOS pair's 10 um fingers set the rows' heights.
d = Drawing("imacal_buffer", TRACKS, p_room=30.0, n_room=10.0, widths={"out": 2.0})
track_y, taps = d.track_y, d.taps

# PMOS ROW
# Left: the input pair in its own well, tied to its tail (tailp), ABBA with a dummy at each end.
pair_left = 0.0
p = d.row("p", pair_left + RING + 2.5)
for half, columns, gate in [("dummy", None, "tailp"), ("xmp3a", ("tailp", "fbr"), "inp"), ("xmp4a", ("tailp", "fbl"), "inn"),
                            ("xmp4b", ("tailp", "fbl"), "inn"), ("xmp3b", ("tailp", "fbr"), "inp"), ("dummy", None, "tailp")]:
    if half == "dummy":  # one finger of the halves' size, every terminal on tailp, so LVS drops it
        p.mos("sg13_hv_pmos", 10, 2.5, 1, ["tailp", "tailp"], gate)
    else:  # half of 160u/2.5u; equal spacing keeps the halves' surroundings alike
        p.mos("sg13_hv_pmos", 80, 2.5, 8, alternate(8, *columns), gate)
pair_right = p.x - 2.0 - 0.6 + 2.5 + RING
# The pair ring carries tailp: a stub from its bottom bar, left of the first device.
x_tie = p.grid_points(pair_left + 0.3, pair_left + 1.5)[0]
d.stack(x_tie, d.p_ring_y + RING / 2, 1, 3)
d.metal3_stub(x_tie, d.p_ring_y + RING / 2, track_y["tailp"], "tailp")

# Right: everything on avdd in one well, with 4.5 um to the pair's well (NBL.c needs 3.2 um between
# the two rings' buried layer).
main_left = pair_right + 4.5
p.x = main_left + RING + 2.5
# Bias mirror on ib, with its diode xmpb0 in the middle
p.mos("xmpb2", 20, 4, 2, alternate(2, "avdd", "vcn"), "ib")
p.mos("xmpb1", 40, 4, 4, alternate(4, "avdd", "vbn"), "ib")
p.mos("xmpb0", 40, 4, 4, alternate(4, "avdd", "ib"), "ib")
p.mos("xmpb3", 40, 4, 4, alternate(4, "avdd", "vabn"), "ib")
p.mos("xmpt", 50, 4, 5, alternate(5, "avdd", "tailp"), "ib")
# Cascode and class-AB bias replicas
p.mos("xmpc2", 12, 4, 1, ["avdd", "xcp"], "vcp")
p.mos("xmpc1", 30, 1, 1, ["xcp", "vcp"], "vcp")
p.mos("xmpa1", 15, 0.5, 1, ["avdd", "xp"], "xp")
p.mos("xmpa2", 20, 1, 2, alternate(2, "xp", "vabp"), "vabp")
# Top mirror xmp5 (ftl) and xmp6 (ftr) in one PCell, drains ABBA for a common centroid
p.mos("xmp5_xmp6", 384, 8, 32, interdigitated("ABBA" * 4, "avdd", {"A": "ftl", "B": "ftr"}), "na")
# Cascodes, floating source and output device
p.mos("xmp7", 60, 1, 6, alternate(6, "ftl", "na"), "vcp")
p.mos("xmp8", 60, 1, 6, alternate(6, "ftr", "pg"), "vcp")
p.mos("xmp13", 10, 1, 1, ["na", "nb"], "vabp")
p.mos("xmp19", 10, 1, 1, ["pg", "ng"], "vabp")
p.mos("xmpo", 105, 0.5, 7, alternate(7, "avdd", "out"), "pg")
main_right = p.x - 2.0 - 0.6 + 2.5 + RING

# NMOS ROW
n_left = 0.0
n = d.row("n", n_left + RING + 2.5)
# Input pair ABBA with dummies on avss
for half, columns, gate in [("dummy", None, "avss"), ("xmn1a", ("tailn", "ftr"), "inp"), ("xmn2a", ("tailn", "ftl"), "inn"),
                            ("xmn2b", ("tailn", "ftl"), "inn"), ("xmn1b", ("tailn", "ftr"), "inp"), ("dummy", None, "avss")]:
    if half == "dummy":
        n.mos("sg13_hv_nmos", 10, 5, 1, ["avss", "avss"], "avss")
    else:  # half of 200u/5u
        n.mos("sg13_hv_nmos", 100, 5, 10, alternate(10, "tailn", columns[1]), gate)
n.mos("xmnt", 32, 4, 8, alternate(8, "avss", "tailn"), "vbn")
n.mos("xmnb0", 32, 4, 8, alternate(8, "avss", "vbn"), "vbn")
n.mos("xmnb2", 16, 4, 4, alternate(4, "avss", "vcp"), "vbn")
n.mos("xmnb3", 32, 4, 8, alternate(8, "avss", "vabp"), "vbn")
n.mos("xmnc2", 4, 4, 1, ["avss", "xcn"], "vcn")
n.mos("xmnc1", 6, 1, 1, ["xcn", "vcn"], "vcn")
n.mos("xmna1", 6, 0.5, 1, ["avss", "xn"], "xn")
n.mos("xmna2", 8, 1, 2, alternate(2, "xn", "vabn"), "vabn")
# Bottom sink xmn9 (fbl) and xmn10 (fbr), interdigitated like the top mirror
n.mos("xmn9_xmn10", 192, 8, 24, interdigitated("ABBA" * 3, "avss", {"A": "fbl", "B": "fbr"}), "vbn")
n.mos("xmn11", 30, 1, 3, alternate(3, "fbl", "nb"), "vcn")
n.mos("xmn12", 30, 1, 3, alternate(3, "fbr", "ng"), "vcn")
n.mos("xmn14", 4, 1, 1, ["nb", "na"], "vabn")
n.mos("xmn20", 4, 1, 1, ["ng", "pg"], "vabn")
n.mos("xmno", 42, 0.5, 7, alternate(7, "avss", "out"), "ng")
n_right = n.x - 2.0 - 0.6 + 2.5 + RING

# Align the right ends of both rows' rings.
right = max(main_right, n_right)

# WELLS, TAP RINGS AND SUPPLY RAILS
# The pair's well is tied to tailp, so only the main well's ring is tied to the avdd rail.
d.wells_and_rails([(pair_left, pair_right), (main_left, right)], n_left, right, (main_left, right))

# CAPACITORS AND DAMPING RESISTORS
# Right of the rows, the big Miller caps next to the channel and the damping pairs beyond them.
# Top plates (TopMetal1) come down to their tracks through TopVia1 and Via4; the bottom plates (Metal5,
# all on out) through one Metal5 strap that crosses the channel.
cap_x = right + 6.0
big, small = 72.0, 40.0
up_y, down_y = d.p_ring_y + 2.0, d.n_ring_y - 2.0


def cap(x, y_edge, size, plus, above, strap_x):
    """cap_cmim with its side toward the channel at y_edge, its top plate's strap landing on the plus track."""
    y0 = y_edge if above else y_edge - size
    d.place("cmim", x, y0, w=f"{size}u", l=f"{size}u")
    xs = x + strap_x
    yt = track_y[plus]
    side = 1 if above else -1
    plate = y0 + 0.47 if above else y0 + size - 0.47  # edge of the kit's TopMetal1 plate
    d.rect(METAL[6], xs - 1.0, yt - side * 1.0, xs + 1.0, plate + side * 1.0)
    d.rect(METAL[5], xs - 0.6, yt - 0.6, xs + 0.6, yt + 0.6)
    d.rect(VIA[5], xs - 0.21, yt - 0.21, xs + 0.21, yt + 0.21)
    d.via(4, xs, yt)
    taps[plus].append(xs)


def out_strap(x, top_edge, bottom_edge):
    d.rect(METAL[5], x - 1.5, bottom_edge, x + 1.5, top_edge)
    for dx in (-0.6, 0.0, 0.6):
        d.via(4, x + dx, track_y["out"])
    taps["out"] += [x - 1.0, x + 1.0]


cap(cap_x, up_y, big, "ftr", True, 36.0)  # xccp
cap(cap_x, down_y, big, "fbr", False, 46.0)  # xccn
out_strap(cap_x + 6.0, up_y + 0.5, down_y - 0.5)
small_x = cap_x + big + 6.0
# zp and zn are neighbouring tracks: their TopMetal1 straps stand 8 um apart.
cap(small_x, up_y, small, "zp", True, 20.0)  # xcmp
cap(small_x, down_y, small, "zn", False, 28.0)  # xcmn
out_strap(small_x + 6.0, up_y + 0.5, down_y - 0.5)


def resistor(x, above, near, far):
    """rppd w=1u l=78u (20 kOhm), straight; the near head drops onto its track, the far one comes back on Metal3."""
    length = 78.0
    y0 = up_y + 1.0 if above else down_y - 1.0 - length
    d.place("rppd", x, y0, w="1u", l=f"{length}u", b=0)
    heads = (y0 - 0.28, y0 + length + 0.28)  # centres of the Metal1 heads
    near_y, far_y = (heads[0], heads[1]) if above else (heads[1], heads[0])
    for y, net, xs in [(near_y, near, x + 0.5), (far_y, far, x + 3.0)]:
        d.rect(METAL[1], x + 0.02, y - 0.15, x + 0.98, y + 0.15)
        d.via(1, x + 0.5, y)
        d.rect(METAL[2], x + 0.35, y - 0.2, xs + 0.2, y + 0.2)
        d.via(2, xs, y)
        d.metal3_stub(xs, y, track_y[net], net)


res_x = small_x + small + 6.0
resistor(res_x, True, "zp", "pg")  # xrzp
resistor(res_x, False, "zn", "ng")  # xrzn

# TRACKS
d.tracks()

# PORTS
# speed_h is not used inside; it gets a labelled pad of its own at the channel's left end.
for net in ["inp", "inn", "ib", "out"]:
    d.label(net, min(taps[net]), track_y[net])
d.label("avdd", pair_left + 1.0, d.avdd_y)
d.label("avss", n_left + 1.0, d.avss_y)
d.rect(METAL[4], -6.0, d.channel_top / 2 - 0.5, -5.0, d.channel_top / 2 + 0.5)
d.label("speed_h", -5.5, d.channel_top / 2)
d.write()
