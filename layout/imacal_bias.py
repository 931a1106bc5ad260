"""Draws the bias generator imacal_bias from the IHP kit's PCells and writes build/layout/imacal_bias.gds."""

from drawing import METAL, RING, Drawing, alternate

# CHANNEL
TRACKS = ["pb", "nb", "st", "speed_l", "speed_h", "nr", "nf", "ib_ota", "ib_buf"]
# The mirror's 8 um fingers set the PMOS row's height; the NMOS fingers are 2 um, with their bars below them.
d = Drawing("imacal_bias", TRACKS, p_room=8.0, n_room=6.0)
track_y, taps = d.track_y, d.taps

# PMOS ROW
# The mirror xmp1 (nb) and xmp2 (pb) in one PCell, ABBA: xmp1's drains at the ends, xmp2's in the middle.
p_left = 0.0
p = d.row("p", p_left + RING + 2.5)
p.mos("dummy", 8, 4, 1, ["avdd", "avdd"], "avdd")
p.mos("xmp1_xmp2", 32, 4, 4, ["nb", "avdd", "pb", "avdd", "nb"], "pb")
p.mos("dummy", 8, 4, 1, ["avdd", "avdd"], "avdd")
# Start-up pull-up and the SPEED inverter's PMOS
p.mos("xms1", 0.5, 20, 1, ["avdd", "st"], "avss")
p.mos("xinvp", 1, 0.45, 1, ["avdd", "speed_l"], "speed_h")
p_right = p.x - 2.0 - 0.6 + 2.5 + RING

# NMOS ROW
# One array of 2 um by 4 um units on nb and nf, dummies at its ends: xmn2 (B, on nr) in four quarters around
# the rest; xmn1 (A) and the slow sinks xmb1 (Q) and xmo1 (O) in two mirrored halves; the fast sinks xmb2 (R)
# and xmo2 (P) in the middle.
n_left = 0.0
n = d.row("n", n_left + RING + 2.5)
quarter = alternate(4, "nr", "pb")  # xmn2, a quarter of 32u/4u
half = ["avss", "nb", "avss", "ib_buf", "avss", "ib_ota"]  # fingers A A Q Q O
fast = ["avss", "ib_buf", "avss", "ib_ota"] * 3 + ["avss", "ib_buf", "avss"] + ["ib_ota"]  # 8 R and 7 P fingers
n.mos("dummy", 2, 4, 1, ["avss", "avss"], "avss")
n.mos("xmn2", 8, 4, 4, quarter, "nb")
n.mos("xmn1_xmb1_xmo1", 10, 4, 5, half, "nb")
n.mos("xmn2", 8, 4, 4, quarter, "nb")
n.mos("xmb2_xmo2", 30, 4, 15, fast, "nf")
n.mos("xmn2", 8, 4, 4, quarter, "nb")
n.mos("xmn1_xmb1_xmo1", 10, 4, 5, half[::-1], "nb")
n.mos("xmn2", 8, 4, 4, quarter, "nb")
n.mos("dummy", 2, 4, 1, ["avss", "avss"], "avss")
# Start-up and SPEED switches
n.mos("xms2", 2, 1, 1, ["avss", "st"], "nb")
n.mos("xms3", 1, 1, 1, ["nb", "pb"], "st")
n.mos("xpass", 1, 0.45, 1, ["nf", "nb"], "speed_h")
n.mos("xpull", 1, 0.45, 1, ["avss", "nf"], "speed_l")
n.mos("xinvn", 0.5, 0.45, 1, ["avss", "speed_l"], "speed_h")
right = n.x - 2.0 - 0.6 + 2.5 + RING

# WELL, TAP RINGS AND SUPPLY RAILS
d.wells_and_rails([(p_left, p_right)], n_left, right, (p_left, p_right))

# RESISTOR
# xr (rppd w=2u l=112u) lies along the channel, right of the PMOS well, between two dummies of its size whose
# heads are on avss. Its left head drops onto nr; its right head, joined to the dummies' right heads, runs down
# to the avss rail.
LENGTH, WIDTH, PITCH = 112.0, 2.0, 3.0
res_left = p_right + 6.0
res_y = d.p_ring_y + 2.0  # bottom edge of the lower dummy
assert res_left + LENGTH + 3.0 < right and res_y + 2 * PITCH + WIDTH < d.p_ring_top + RING
left_head, right_head = res_left - 0.28, res_left + LENGTH + 0.28  # centres of the Metal1 heads
for k in range(3):
    y = res_y + k * PITCH + WIDTH / 2
    # A quarter turn lays the PCell's length along x, left of its origin.
    d.place("rppd", res_left + LENGTH, y - WIDTH / 2, rotation=1, w=f"{WIDTH}u", l=f"{LENGTH}u", b=0)
    d.via(1, left_head, y)
    d.via(1, right_head, y)
    if k != 1:  # dummy: its heads joined on Metal2
        d.rect(METAL[2], left_head - 0.2, y - 0.2, right_head + 0.2, y + 0.2)
d.rect(METAL[1], right_head - 0.15, res_y + 0.02, right_head + 0.15, res_y + 2 * PITCH + WIDTH - 0.02)
# Stubs on the PMOS row's grid points, which the NMOS row's stubs leave free
free = d.row("p", 0)
y = res_y + PITCH + WIDTH / 2
for head, net, xs in [(left_head, "nr", free.grid_points(left_head - 1.9, left_head - 0.5)[-1]),
                      (right_head, "avss", free.grid_points(right_head + 0.5, right_head + 1.9)[0])]:
    d.rect(METAL[2], head, y - 0.2, xs, y + 0.2)
    d.via(2, xs, y)
    d.metal3_stub(xs, y, free.target(net), net)

# TRACKS
d.tracks()

# PORTS
for net in ["speed_h", "ib_ota", "ib_buf"]:
    d.label(net, min(taps[net]), track_y[net])
d.label("avdd", p_left + 1.0, d.avdd_y)
d.label("avss", n_left + 1.0, d.avss_y)
d.write()
