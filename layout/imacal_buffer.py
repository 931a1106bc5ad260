"""Draws the class-AB buffer imacal_buffer from the IHP kit's PCells and writes build/layout/imacal_buffer.gds."""

import math
import os
import sys
from pathlib import Path

KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path += [str(KIT), str(KIT / "pycell4klayout-api/source/python")]
import pya  # noqa: E402,F401  (the kit's PCells import it)
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the library SG13_dev)
import klayout.db as db  # noqa: E402

OUT = Path(__file__).resolve().parent.parent / "build/layout/imacal_buffer.gds"

# GDS LAYERS
ACTIV, POLY, CONT, NWELL, PSD, TGO = (1, 0), (5, 0), (6, 0), (31, 0), (14, 0), (44, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}  # 5 is TopVia1
LABEL = {4: (50, 25), 5: (67, 25)}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("imacal_buffer")


def rect(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*layer)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def place(pcell, x, y, **params):
    """A kit PCell made static, with its lower left active corner at (x, y)."""
    variant = layout.create_cell(pcell, "SG13_dev", {k: str(v) for k, v in params.items()})
    static = layout.convert_cell_to_static(variant.cell_index())
    top.insert(db.DCellInstArray(static, db.DTrans(x, y)))
    return layout.cell(static)


def via(n, x, y):
    """A single via n at (x, y). Its landing pads are 0.4 um squares, whose 0.16 um2 meets the Metal2 to
    Metal5 minimum area (0.144 um2) where a pad stands alone in a stack."""
    size = 0.42 if n == 5 else 0.19
    h = size / 2
    rect(VIA[n], x - h, y - h, x + h, y + h)
    below = 0.1 if n == 5 else 0.105
    above = 0.42 if n == 5 else 0.105
    rect(METAL[n], x - h - below, y - h - below, x + h + below, y + h + below)
    rect(METAL[n + 1], x - h - above, y - h - above, x + h + above, y + h + above)


def stack(x, y, low, high):
    for n in range(low, high):
        via(n, x, y)


# CHANNEL
# Every net but the supplies runs on its own Metal4 track in one channel between the PMOS row (above)
# and the NMOS row (below); each device terminal drops a Metal3 stub onto its track.
TRACKS = ["ib", "xcp", "xp", "tailp", "vcp", "vcn", "vabp", "vabn", "inp", "inn", "na", "ftl", "ftr", "pg",
          "out", "ng", "nb", "fbl", "fbr", "zp", "zn", "vbn", "tailn", "xn", "xcn"]
TRACK_PITCH, TRACK_WIDTH, OUT_WIDTH = 1.3, 0.6, 2.0
track_y, y = {}, 0.0
for net in reversed(TRACKS):
    width = OUT_WIDTH if net == "out" else TRACK_WIDTH
    track_y[net] = y + width / 2
    y += width + TRACK_PITCH - TRACK_WIDTH
CHANNEL_TOP = y
taps = {net: [] for net in TRACKS}  # x of every connection to a track

# Stubs sit on a 0.65 um grid: PMOS-row stubs on even points, NMOS-row stubs on odd ones, so that a stub
# from above and one from below never meet in the channel.
GRID = 0.65


def metal3_stub(x, y_from, y_to, net_or_rail):
    rect(METAL[3], x - 0.15, y_from, x + 0.15, y_to)
    via(3, x, y_to)
    if net_or_rail in taps:
        taps[net_or_rail].append(x)


# ROWS
RING = 1.0  # tap ring width: ntap1 under 1 um breaks NBL.a
P_RING_Y = CHANNEL_TOP + 2.0  # bottom edge of the PMOS rings
N_RING_Y = -2.0  # top edge of the NMOS ring
P_BASE = P_RING_Y + RING + 2.5  # bottom of every PMOS active area
N_BASE = N_RING_Y - RING - 2.5  # top of every NMOS active area
P_TALLEST, N_TALLEST = 30.0, 10.0  # xmpc1's single 30 um finger; the NMOS pair's 10 um fingers
P_RING_TOP = P_BASE + P_TALLEST + 2.5
N_RING_BOTTOM = N_BASE - N_TALLEST - 2.5
AVDD_Y = P_RING_TOP + RING / 2  # Metal4 rails over the outer ring bars
AVSS_Y = N_RING_BOTTOM - RING / 2
RAIL_WIDTH = 3.0


class Row:
    def __init__(self, kind, x):
        self.kind, self.x, self.odd = kind, x, kind == "n"
        self.slots = []

    def grid_points(self, x1, x2):
        k = math.ceil((x1 - self.odd * GRID) / (2 * GRID))
        points = []
        while (x := round(k * 2 * GRID + self.odd * GRID, 3)) <= x2:
            points.append(x)
            k += 1
        return points

    def target(self, net):
        """Where a stub of this net ends: its rail for the row's supply, else its track."""
        if net == "avdd":
            return AVDD_Y
        if net == "avss":
            return AVSS_Y
        return track_y[net]


def mos(row, name, w, l, ng, columns, gate, space=2.0):
    """One PCell at the row's cursor. columns: the net of each source/drain contact column, left to right."""
    wf = round(w / ng, 3)
    pitch = l + 0.38
    active = 0.3 + ng * pitch
    nets = list(dict.fromkeys(columns))
    supply = "avdd" if row.kind == "p" else "avss"
    nets.sort(key=lambda net: net != supply)  # the supply bar lies farthest from the channel
    # Slot: wide enough for a stub of each terminal on this row's grid.
    needed = len(nets) + 1
    x0 = row.x
    slot = (x0 - 0.6, max(x0 + active + 0.6, x0 - 0.6 + needed * 2 * GRID + 0.6))
    points = row.grid_points(slot[0] + 0.2, slot[1] - 0.2)
    assert len(points) >= needed, (name, points)
    if row.kind == "p":
        y0, toward, gate_y = P_BASE, -1, P_BASE - 0.7
        bar_y = [P_BASE + wf - 0.6 - 0.9 * k for k in range(len(nets))]
        pcell = "pmosHV"
    else:
        y0, toward, gate_y = N_BASE - wf, 1, N_BASE + 0.7
        bar_y = [N_BASE - wf + 0.6 + 0.9 * k for k in range(len(nets))]
        pcell = "nmosHV"
    assert min(bar_y) > y0 + 0.3 and max(bar_y) < y0 + wf - 0.3, (name, wf, nets)
    place(pcell, x0, y0, w=f"{w}u", l=f"{l}u", ng=ng)
    # Source and drain bars on Metal2, one via per column
    for net, by in zip(nets, bar_y):
        for i, column in enumerate(columns):
            if column == net:
                xc = x0 + 0.15 + i * pitch
                rect(METAL[1], xc - 0.145, by - 0.145, xc + 0.145, by + 0.145)
                via(1, xc, by)
        rect(METAL[2], slot[0], by - 0.2, slot[1], by + 0.2)
    # Gate: poly fingers joined by a bar on the channel side, a Metal1 strap over it
    edge = y0 if row.kind == "p" else y0 + wf
    for j in range(ng):
        xp = x0 + 0.34 + j * pitch
        rect(POLY, xp, edge, xp + l, edge + toward * 0.5)
    rect(POLY, x0 + 0.34, gate_y - 0.25, x0 + 0.34 + (ng - 1) * pitch + l, gate_y + 0.25)
    xc = x0 + 0.5
    while xc + 0.08 < x0 + 0.34 + (ng - 1) * pitch + l - 0.07:
        rect(CONT, xc - 0.08, gate_y - 0.08, xc + 0.08, gate_y + 0.08)
        xc += 1.0
    rect(METAL[1], min(slot[0], x0 + 0.3), gate_y - 0.2, slot[1], gate_y + 0.2)
    # Stubs: supply bars away from the channel, all else onto its track
    for (net, by), x in zip(zip(nets, bar_y), points):
        via(2, x, by)
        metal3_stub(x, by, row.target(net), net)
    x = points[len(nets)]
    stack(x, gate_y, 1, 3)
    metal3_stub(x, gate_y, row.target(gate), gate)
    row.slots.append(slot)
    row.x = slot[1] + space + 0.6
    return x0, x0 + active


def alternate(ng, source, drain):
    return [source if i % 2 == 0 else drain for i in range(ng + 1)]


def interdigitated(pattern, source, drains):
    """Columns for two devices sharing source and gate; pattern names the drain of each odd column."""
    columns = [source]
    for letter in pattern:
        columns += [drains[letter], source]
    return columns


def ring(pcell, x1, y1, x2, y2):
    """A tap ring of four kit bars, the sides abutting the full-width top and bottom bars."""
    place(pcell, x1, y1, w=f"{x2 - x1}u", l=f"{RING}u")
    place(pcell, x1, y2 - RING, w=f"{x2 - x1}u", l=f"{RING}u")
    # The sides stop 0.1 um short of the top and bottom bars: abutting, the bars' contact rows would lie
    # 0.16 um apart (Cnt.b wants 0.18). Active (and pSD for a ptap) and Metal1 bridge the gaps.
    for x in (x1, x2 - RING):
        place(pcell, x, y1 + RING + 0.1, w=f"{RING}u", l=f"{y2 - y1 - 2 * RING - 0.2:.3f}u")
        for y in (y1 + RING, y2 - RING):
            rect(ACTIV, x, y - 0.1, x + RING, y + 0.1)
            rect(METAL[1], x + 0.08, y - 0.3, x + RING - 0.08, y + 0.3)
            if pcell == "ptap1":
                rect(PSD, x - 0.03, y - 0.13, x + RING + 0.03, y + 0.13)


# PMOS ROW
# Left: the input pair in its own well, tied to its tail (tailp), ABBA with a dummy at each end.
pair_left = 0.0
p = Row("p", pair_left + RING + 2.5)
for half, columns, gate in [("dummy", None, "tailp"), ("xmp3a", ("tailp", "fbr"), "inp"), ("xmp4a", ("tailp", "fbl"), "inn"),
                            ("xmp4b", ("tailp", "fbl"), "inn"), ("xmp3b", ("tailp", "fbr"), "inp"), ("dummy", None, "tailp")]:
    if half == "dummy":  # one finger of the halves' size, every terminal on tailp, so LVS drops it
        mos(p, "sg13_hv_pmos", 10, 2.5, 1, ["tailp", "tailp"], gate)
    else:  # half of 160u/2.5u; equal spacing keeps the halves' surroundings alike
        mos(p, "sg13_hv_pmos", 80, 2.5, 8, alternate(8, *columns), gate)
pair_right = p.x - 2.0 - 0.6 + 2.5 + RING
# The pair ring carries tailp: a stub from its bottom bar, left of the first device.
x_tie = p.grid_points(pair_left + 0.3, pair_left + 1.5)[0]
stack(x_tie, P_RING_Y + RING / 2, 1, 3)
metal3_stub(x_tie, P_RING_Y + RING / 2, track_y["tailp"], "tailp")

# Right: everything on avdd in one well, with 4.5 um to the pair's well (NBL.c needs 3.2 um between
# the two rings' buried layer).
main_left = pair_right + 4.5
p.x = main_left + RING + 2.5
# Bias mirror on ib, with its diode xmpb0 in the middle
mos(p, "xmpb2", 20, 4, 2, alternate(2, "avdd", "vcn"), "ib")
mos(p, "xmpb1", 40, 4, 4, alternate(4, "avdd", "vbn"), "ib")
mos(p, "xmpb0", 40, 4, 4, alternate(4, "avdd", "ib"), "ib")
mos(p, "xmpb3", 40, 4, 4, alternate(4, "avdd", "vabn"), "ib")
mos(p, "xmpt", 50, 4, 5, alternate(5, "avdd", "tailp"), "ib")
# Cascode and class-AB bias replicas
mos(p, "xmpc2", 12, 4, 1, ["avdd", "xcp"], "vcp")
mos(p, "xmpc1", 30, 1, 1, ["xcp", "vcp"], "vcp")
mos(p, "xmpa1", 15, 0.5, 1, ["avdd", "xp"], "xp")
mos(p, "xmpa2", 20, 1, 2, alternate(2, "xp", "vabp"), "vabp")
# Top mirror xmp5 (ftl) and xmp6 (ftr) in one PCell, drains ABBA for a common centroid
mos(p, "xmp5_xmp6", 384, 8, 32, interdigitated("ABBA" * 4, "avdd", {"A": "ftl", "B": "ftr"}), "na")
# Cascodes, floating source and output device
mos(p, "xmp7", 60, 1, 6, alternate(6, "ftl", "na"), "vcp")
mos(p, "xmp8", 60, 1, 6, alternate(6, "ftr", "pg"), "vcp")
mos(p, "xmp13", 10, 1, 1, ["na", "nb"], "vabp")
mos(p, "xmp19", 10, 1, 1, ["pg", "ng"], "vabp")
mos(p, "xmpo", 105, 0.5, 7, alternate(7, "avdd", "out"), "pg")
main_right = p.x - 2.0 - 0.6 + 2.5 + RING

# NMOS ROW
n_left = 0.0
n = Row("n", n_left + RING + 2.5)
# Input pair ABBA with dummies on avss
for half, columns, gate in [("dummy", None, "avss"), ("xmn1a", ("tailn", "ftr"), "inp"), ("xmn2a", ("tailn", "ftl"), "inn"),
                            ("xmn2b", ("tailn", "ftl"), "inn"), ("xmn1b", ("tailn", "ftr"), "inp"), ("dummy", None, "avss")]:
    if half == "dummy":
        mos(n, "sg13_hv_nmos", 10, 5, 1, ["avss", "avss"], "avss")
    else:  # half of 200u/5u
        mos(n, "sg13_hv_nmos", 100, 5, 10, alternate(10, "tailn", columns[1]), gate)
mos(n, "xmnt", 32, 4, 8, alternate(8, "avss", "tailn"), "vbn")
mos(n, "xmnb0", 32, 4, 8, alternate(8, "avss", "vbn"), "vbn")
mos(n, "xmnb2", 16, 4, 4, alternate(4, "avss", "vcp"), "vbn")
mos(n, "xmnb3", 32, 4, 8, alternate(8, "avss", "vabp"), "vbn")
mos(n, "xmnc2", 4, 4, 1, ["avss", "xcn"], "vcn")
mos(n, "xmnc1", 6, 1, 1, ["xcn", "vcn"], "vcn")
mos(n, "xmna1", 6, 0.5, 1, ["avss", "xn"], "xn")
mos(n, "xmna2", 8, 1, 2, alternate(2, "xn", "vabn"), "vabn")
# Bottom sink xmn9 (fbl) and xmn10 (fbr), interdigitated like the top mirror
mos(n, "xmn9_xmn10", 192, 8, 24, interdigitated("ABBA" * 3, "avss", {"A": "fbl", "B": "fbr"}), "vbn")
mos(n, "xmn11", 30, 1, 3, alternate(3, "fbl", "nb"), "vcn")
mos(n, "xmn12", 30, 1, 3, alternate(3, "fbr", "ng"), "vcn")
mos(n, "xmn14", 4, 1, 1, ["nb", "na"], "vabn")
mos(n, "xmn20", 4, 1, 1, ["ng", "pg"], "vabn")
mos(n, "xmno", 42, 0.5, 7, alternate(7, "avss", "out"), "ng")
n_right = n.x - 2.0 - 0.6 + 2.5 + RING

# Align the right ends of both rows' rings.
right = max(main_right, n_right)

# WELLS, THICK OXIDE AND TAP RINGS
for x1, x2 in [(pair_left, pair_right), (main_left, right)]:
    rect(NWELL, x1 - 0.24, P_RING_Y - 0.24, x2 + 0.24, P_RING_TOP + RING + 0.24)
    rect(TGO, x1 + RING + 0.5, P_RING_Y + RING + 0.5, x2 - RING - 0.5, P_RING_TOP - 0.5)
    ring("ntap1", x1, P_RING_Y, x2, P_RING_TOP + RING)
rect(TGO, n_left + RING + 0.5, N_RING_BOTTOM + 0.5, right - RING - 0.5, N_RING_Y - RING - 0.5)
ring("ptap1", n_left, N_RING_BOTTOM - RING, right, N_RING_Y)

# SUPPLY RAILS
# Metal4 over the outer ring bars; the avdd ring and the avss ring are tied to them every 10 um or so,
# on the grid points that this row's stubs leave free.
rect(METAL[4], pair_left, AVDD_Y - RAIL_WIDTH / 2, right, AVDD_Y + RAIL_WIDTH / 2)
rect(METAL[4], n_left, AVSS_Y - RAIL_WIDTH / 2, right, AVSS_Y + RAIL_WIDTH / 2)
for x in Row("n", 0).grid_points(main_left + 0.5, right - 0.5)[::16]:
    stack(x, AVDD_Y, 1, 4)
for x in Row("p", 0).grid_points(n_left + 0.5, right - 0.5)[::16]:
    stack(x, AVSS_Y, 1, 4)

# CAPACITORS AND DAMPING RESISTORS
# Right of the rows, the big Miller caps next to the channel and the damping pairs beyond them.
# Top plates (TopMetal1) come down to their tracks through TopVia1 and Via4; the bottom plates (Metal5,
# all on out) through one Metal5 strap that crosses the channel.
cap_x = right + 6.0
big, small = 72.0, 40.0
up_y, down_y = P_RING_Y + 2.0, N_RING_Y - 2.0


def cap(x, y_edge, size, plus, above, strap_x):
    """cap_cmim with its side toward the channel at y_edge, its top plate's strap landing on the plus track."""
    y0 = y_edge if above else y_edge - size
    place("cmim", x, y0, w=f"{size}u", l=f"{size}u")
    xs = x + strap_x
    yt = track_y[plus]
    side = 1 if above else -1
    plate = y0 + 0.47 if above else y0 + size - 0.47  # edge of the kit's TopMetal1 plate
    rect(METAL[6], xs - 1.0, yt - side * 1.0, xs + 1.0, plate + side * 1.0)
    rect(METAL[5], xs - 0.6, yt - 0.6, xs + 0.6, yt + 0.6)
    rect(VIA[5], xs - 0.21, yt - 0.21, xs + 0.21, yt + 0.21)
    via(4, xs, yt)
    taps[plus].append(xs)


def out_strap(x, top_edge, bottom_edge):
    rect(METAL[5], x - 1.5, bottom_edge, x + 1.5, top_edge)
    for dx in (-0.6, 0.0, 0.6):
        via(4, x + dx, track_y["out"])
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
    place("rppd", x, y0, w="1u", l=f"{length}u", b=0)
    heads = (y0 - 0.28, y0 + length + 0.28)  # centres of the Metal1 heads
    near_y, far_y = (heads[0], heads[1]) if above else (heads[1], heads[0])
    for y, net, xs in [(near_y, near, x + 0.5), (far_y, far, x + 3.0)]:
        rect(METAL[1], x + 0.02, y - 0.15, x + 0.98, y + 0.15)
        via(1, x + 0.5, y)
        rect(METAL[2], x + 0.35, y - 0.2, xs + 0.2, y + 0.2)
        via(2, xs, y)
        metal3_stub(xs, y, track_y[net], net)


res_x = small_x + small + 6.0
resistor(res_x, True, "zp", "pg")  # xrzp
resistor(res_x, False, "zn", "ng")  # xrzn

# TRACKS
for net, xs in taps.items():
    width = OUT_WIDTH if net == "out" else TRACK_WIDTH
    if xs:
        rect(METAL[4], min(xs) - 0.5, track_y[net] - width / 2, max(xs) + 0.5, track_y[net] + width / 2)

# PORTS
# speed_h is not used inside; it gets a labelled pad of its own at the channel's left end.
for net in ["inp", "inn", "ib", "out"]:
    top.shapes(layout.layer(*LABEL[4])).insert(db.DText(net, db.DTrans(min(taps[net]), track_y[net])))
top.shapes(layout.layer(*LABEL[4])).insert(db.DText("avdd", db.DTrans(pair_left + 1.0, AVDD_Y)))
top.shapes(layout.layer(*LABEL[4])).insert(db.DText("avss", db.DTrans(n_left + 1.0, AVSS_Y)))
rect(METAL[4], -6.0, CHANNEL_TOP / 2 - 0.5, -5.0, CHANNEL_TOP / 2 + 0.5)
top.shapes(layout.layer(*LABEL[4])).insert(db.DText("speed_h", db.DTrans(-5.5, CHANNEL_TOP / 2)))

OUT.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(OUT))
print(f"{OUT}: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")
