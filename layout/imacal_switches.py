"""Draws the switch array imacal_switches from the IHP kit's PCells and writes build/layout/imacal_switches.gds."""

from drawing import METAL, VIA, RING, Drawing

# CHANNEL
# Nets local to the phase logic or to one unit's column share a track height (a slot) with the same kind of
# net in every other column. The VG side (bot0 to bot7, vg) lies near the channel's foot between two avss
# shields; below them run copies of the bottom-plate phases for the NMOS gates of the bank (see there).
SLOTS = [f"slot{k}" for k in range(14)]
PHASES = ["p1top", "p1topn", "p2top", "p2topn", "p1bot", "p1botn", "p2bot", "p2botn"]
TOPS = [f"top{k}" for k in range(8)]
BOTTOMS = [f"bot{k}" for k in range(8)]
BOTTOM_PHASES = ["p1bot", "p1botn", "p2bot", "p2botn"]
LOWER = [f"{net}_lower" for net in BOTTOM_PHASES]
TRACKS = (SLOTS + ["vcm"] + PHASES + ["vrefp", "vrefn"] + TOPS + ["vo", "shield"] + BOTTOMS + ["vg", "shield_lower"]
          + LOWER)
d = Drawing("imacal_switches", TRACKS, p_room=4.5, n_room=3.0)
track_y, taps = d.track_y, d.taps
LOGIC_NETS = ["ph1", "ph2", "ph1n", "ph2n", "nor1_mid", "nor2_mid", "nor1_low", "nor2_low", "p1", "p2", "p1delay",
              "p2delay", "p1slow", "p2slow"]
UNIT_NETS = ["b", "pgate", "ngate", "nand_mid", "nor_mid"]


def local(net, slot):
    track_y[net] = track_y[SLOTS[slot]]
    d.widths[net] = d.widths[SLOTS[slot]]
    taps[net] = []


for k, net in enumerate(LOGIC_NETS):
    local(net, k)
for unit in range(8):
    for k, net in enumerate(UNIT_NETS):
        local(f"{net}{unit}", k)
for k, net in enumerate(BOTTOM_PHASES):
    local(f"{net}_upper", k)
SPACE = 1.0

# PHASE LOGIC
# Left end: the input inverters, the break-before-make NORs, the bottom-plate drivers and the top-plate delays.
p = d.row("p", RING + 2.5)
n = d.row("n", RING + 2.5)
SHORT = 0.45  # the schematic's minimum analog length
for name, out, gate, width_p, width_n, length in [
    ("xinv1", "ph1n", "ph1", 1, 0.5, SHORT), ("xinv2", "ph2n", "ph2", 1, 0.5, SHORT),
]:
    p.mos(name, width_p, length, 1, ["avdd", out], gate, SPACE)
    n.mos(name, width_n, length, 1, ["avss", out], gate, SPACE)
# NORs: the PMOS in series through nor1_mid and nor1_low, nor2_mid and nor2_low
for out, a, b, c, mid, low in [("p1", "ph1n", "ph2", "p2top", "nor1_mid", "nor1_low"),
                               ("p2", "ph2n", "ph1", "p1top", "nor2_mid", "nor2_low")]:
    p.mos("xpa", 3, SHORT, 1, ["avdd", mid], a, SPACE)
    p.mos("xpb", 3, SHORT, 1, [mid, low], b, SPACE)
    p.mos("xpc", 3, SHORT, 1, [low, out], c, SPACE)
    n.mos("xna", 0.5, SHORT, 1, ["avss", out], a, SPACE)
    n.mos("xnb", 0.5, SHORT, 1, ["avss", out], b, SPACE)
    n.mos("xnc", 0.5, SHORT, 1, ["avss", out], c, SPACE)
for name, out, gate, width_p, width_n, length in [
    ("xbot1a", "p1botn", "p1", 4, 2, SHORT), ("xbot1b", "p1bot", "p1botn", 4, 2, SHORT),
    ("xbot2a", "p2botn", "p2", 4, 2, SHORT), ("xbot2b", "p2bot", "p2botn", 4, 2, SHORT),
    ("xtop1a", "p1delay", "p1bot", 1, 0.5, 3), ("xtop1b", "p1slow", "p1delay", 1, 0.5, 3),
    ("xtop1c", "p1topn", "p1slow", 4, 2, SHORT), ("xtop1d", "p1top", "p1topn", 4, 2, SHORT),
    ("xtop2a", "p2delay", "p2bot", 1, 0.5, 3), ("xtop2b", "p2slow", "p2delay", 1, 0.5, 3),
    ("xtop2c", "p2topn", "p2slow", 4, 2, SHORT), ("xtop2d", "p2top", "p2topn", 4, 2, SHORT),
]:
    p.mos(name, width_p, length, 1, ["avdd", out], gate, SPACE)
    n.mos(name, width_n, length, 1, ["avss", out], gate, SPACE)

# UNIT COLUMNS
# One column a unit: the NAND and NOR gating its bit and the top-plate switches. Both rows start each column
# at the same x.
for unit in range(8):
    start = max(p.x, n.x) + 2.0
    p.x = n.x = start
    bit, pgate, ngate = f"b{unit}", f"pgate{unit}", f"ngate{unit}"
    nand_mid, nor_mid, top = f"nand_mid{unit}", f"nor_mid{unit}", f"top{unit}"
    # gating
    p.mos("xnand.xpa", 1, SHORT, 1, ["avdd", pgate], "p1top", SPACE)
    p.mos("xnand.xpb", 1, SHORT, 1, ["avdd", pgate], bit, SPACE)
    p.mos("xnor.xpa", 2, SHORT, 1, ["avdd", nor_mid], "p1topn", SPACE)
    p.mos("xnor.xpb", 2, SHORT, 1, [nor_mid, ngate], bit, SPACE)
    n.mos("xnand.xna", 1, SHORT, 1, [nand_mid, pgate], "p1top", SPACE)
    n.mos("xnand.xnb", 1, SHORT, 1, ["avss", nand_mid], bit, SPACE)
    n.mos("xnor.xna", 0.5, SHORT, 1, ["avss", ngate], "p1topn", SPACE)
    n.mos("xnor.xnb", 0.5, SHORT, 1, ["avss", ngate], bit, SPACE)
    # top plate
    p.mos("xrefp", 2, SHORT, 1, ["vrefp", top], pgate, SPACE)
    p.mos("xoutp", 4, SHORT, 1, ["vo", top], "p2topn", SPACE)
    n.mos("xrefn", 1, SHORT, 1, ["vrefn", top], ngate, SPACE)
    n.mos("xoutn", 2, SHORT, 1, ["vo", top], "p2top", SPACE)

# BOTTOM-PLATE BANK
# The units' bottom-plate transmission gates and their dummies, a short column each, next to the array: the
# VG side's tracks start here, so no bit, gated net or top-plate phase runs beside or across them. The bank's
# PMOS gates take copies of the bottom-plate phases at the channel's top, its NMOS gates copies at its foot, so
# that no gate stub runs along a bottom-plate stub; one Metal3 jumper a phase, left of the bank where the VG side
# has no track yet, joins each phase to its two copies.
jumpers = n.grid_points(max(p.x, n.x) + 1.0, max(p.x, n.x) + 1.0 + 4 * 2 * 0.65)[:4]
for net, x in zip(BOTTOM_PHASES, jumpers):
    upper, lower = track_y[f"{net}_upper"], track_y[f"{net}_lower"]
    d.rect(METAL[3], x - 0.15, lower, x + 0.15, upper)
    for level in (f"{net}_upper", net, f"{net}_lower"):
        d.via(3, x, track_y[level])
        taps[level].append(x)
bank_left = jumpers[-1] + 2.0
p.x = n.x = bank_left - 2.0
for unit in range(8):
    start = max(p.x, n.x) + 2.0
    p.x = n.x = start
    bottom = f"bot{unit}"
    p.mos("xcmp", 1, SHORT, 1, ["vcm", bottom], "p1botn_upper", SPACE)
    p.mos("xcmdp", 0.5, SHORT, 1, [bottom, bottom], "p1bot_upper", SPACE)
    p.mos("xvgp", 1, SHORT, 1, ["vg", bottom], "p2botn_upper", SPACE)
    p.mos("xvgdp", 0.5, SHORT, 1, [bottom, bottom], "p2bot_upper", SPACE)
    n.mos("xcmn", 1, SHORT, 1, ["vcm", bottom], "p1bot_lower", SPACE)
    n.mos("xcmdn", 0.5, SHORT, 1, [bottom, bottom], "p1botn_lower", SPACE)
    n.mos("xvgn", 1, SHORT, 1, ["vg", bottom], "p2bot_lower", SPACE)
    n.mos("xvgdn", 0.5, SHORT, 1, [bottom, bottom], "p2botn_lower", SPACE)
right = max(p.x, n.x) - SPACE - 0.6 + 2.5 + RING

# WELL, TAP RINGS AND SUPPLY RAILS
d.wells_and_rails([(0.0, right)], 0.0, right, (0.0, right))

# UNIT ARRAY
# 4 x 6 cap_cmim of 12.91 um: the eight units in the middle 2 x 4, dummies around them with both plates on
# avss. Every inner unit leaves through a column gap, its bottom plate on a Metal5 strap and its top plate on a
# TopMetal1 strap beside it, down to its two tracks. The lower row's dummies drop to the shield track, the others
# reach a Metal5 frame that drops to it too.
UNIT = 12.91
GAP_X, GAP_Y = 10.0, 2.0  # the gaps hold two units' straps (TopMetal1 wants 1.64 um width and space)
PITCH_X, PITCH_Y = UNIT + 1.2 + GAP_X, UNIT + 1.2 + GAP_Y
x0 = right + 10.0
y0 = d.p_ring_y + 6.0


def mim(column, row):
    return x0 + column * PITCH_X, y0 + row * PITCH_Y


def topmetal_landing(x, y, net):
    """TopVia1 and Via4 from a TopMetal1 strap down to the track of net at (x, y)."""
    d.rect(METAL[5], x - 0.6, y - 0.6, x + 0.6, y + 0.6)
    d.rect(VIA[5], x - 0.21, y - 0.21, x + 0.21, y + 0.21)
    d.via(4, x, y)
    taps[net].append(x)


def top_metal(x1, y1, x2, y2):
    d.rect(METAL[6], x1, y1, x2, y2)


FRAME = 1.2
frame_left = x0 - 0.6 - 2.4 - FRAME
frame_right = x0 + 5 * PITCH_X + UNIT + 0.6 + 2.4 + FRAME
frame_top = y0 + 3 * PITCH_Y + UNIT + 0.6 + 2.4 + FRAME
d.rect(METAL[5], frame_left, track_y["shield"] - 0.6, frame_left + FRAME, frame_top)
d.rect(METAL[5], frame_right - FRAME, track_y["shield"] - 0.6, frame_right, frame_top)
d.rect(METAL[5], frame_left, frame_top - FRAME, frame_right, frame_top)
for x in (frame_left + FRAME / 2, frame_right - FRAME / 2):
    d.via(4, x, track_y["shield"])
    taps["shield"].append(x)


def dummy_tie(mx, my, side):
    """Both plates of a dummy to avss: a Metal5 tab from its bottom plate and a TopMetal1 tab from its top plate
    meet at a TopVia1 outside the MIM, on the frame or (side "down") on a strap to the shield track."""
    cx, cy = mx + UNIT / 2, my + UNIT / 2
    if side == "left":
        xv = frame_left + FRAME / 2
        d.rect(METAL[5], xv, cy - 0.6, mx, cy + 0.6)
        top_metal(xv - 1.0, cy - 1.0, mx + 1.0, cy + 1.0)
        d.rect(VIA[5], xv - 0.21, cy - 0.21, xv + 0.21, cy + 0.21)
    elif side == "right":
        xv = frame_right - FRAME / 2
        d.rect(METAL[5], mx + UNIT, cy - 0.6, xv, cy + 0.6)
        top_metal(mx + UNIT - 1.0, cy - 1.0, xv + 1.0, cy + 1.0)
        d.rect(VIA[5], xv - 0.21, cy - 0.21, xv + 0.21, cy + 0.21)
    elif side == "up":
        yv = frame_top - FRAME / 2
        d.rect(METAL[5], cx - 0.6, my + UNIT, cx + 0.6, yv)
        top_metal(cx - 1.0, my + UNIT - 1.0, cx + 1.0, yv + 1.0)
        d.rect(VIA[5], cx - 0.21, yv - 0.21, cx + 0.21, yv + 0.21)
    else:
        yv = my - 2.4
        d.rect(METAL[5], cx - 0.6, track_y["shield"] - 0.6, cx + 0.6, my)
        top_metal(cx - 1.0, yv - 1.0, cx + 1.0, my + 1.0)
        d.rect(VIA[5], cx - 0.21, yv - 0.21, cx + 0.21, yv + 0.21)
        d.via(4, cx, track_y["shield"])
        taps["shield"].append(cx)


def unit_straps(unit, mx, my, side):
    """An inner unit's straps in the gap on its side: Metal5 (bottom plate) nearer the unit, TopMetal1 (top
    plate) beyond it, each down to the unit's own track."""
    cy = my + UNIT / 2
    if side == "left":
        edge = mx - 0.6  # right edge of the gap
        m5, tm = edge - 1.2, edge - 3.0
    else:
        edge = mx + UNIT + 0.6
        m5, tm = edge + 1.2, edge + 3.0
    top, bottom = f"top{unit}", f"bot{unit}"
    d.rect(METAL[5], min(edge, m5 - 0.5), cy - 1.0, max(edge, m5 + 0.5), cy + 1.0)
    d.rect(METAL[5], m5 - 0.5, track_y[bottom] - 0.6, m5 + 0.5, cy + 1.0)
    for dy in (-0.3, 0.3):
        d.via(4, m5, track_y[bottom] + dy)
    taps[bottom].append(m5)
    top_metal(min(tm - 1.0, mx + UNIT / 2), cy - 1.0, max(tm + 1.0, mx + UNIT / 2), cy + 1.0)
    top_metal(tm - 1.0, track_y[top] - 1.0, tm + 1.0, cy + 1.0)
    topmetal_landing(tm, track_y[top], top)


inner = {(column, row): (row - 1) * 4 + column - 1 for row in (1, 2) for column in range(1, 5)}
for row in range(4):
    for column in range(6):
        mx, my = mim(column, row)
        d.place("cmim", mx, my, w=f"{UNIT}u", l=f"{UNIT}u")
        if (column, row) in inner:
            unit_straps(inner[column, row], mx, my, "left" if row == 1 else "right")
        elif column == 0 and row < 3:
            dummy_tie(mx, my, "left")
        elif column == 5 and row < 3:
            dummy_tie(mx, my, "right")
        elif row == 3:
            dummy_tie(mx, my, "up")
        else:
            dummy_tie(mx, my, "down")

# FEEDBACK CAPACITOR
# Below the channel, under the array: top plate (vo) up a TopMetal1 strap in the free half of the first gap,
# bottom plate up a Metal5 strap onto vg, which no other track passes there.
CF = 73.03
cf_x, cf_top = right + 6.0, d.n_ring_y - 2.0
d.place("cmim", cf_x, cf_top - CF, w=f"{CF}u", l=f"{CF}u")
xs = x0 + UNIT + 0.6 + 3.0
top_metal(xs - 1.0, track_y["vo"] + 1.0, xs + 1.0, cf_top - 1.0)
topmetal_landing(xs, track_y["vo"], "vo")
xg = cf_x + CF - 6.0
d.rect(METAL[5], xg - 1.5, track_y["vg"] + 0.6, xg + 1.5, cf_top)
for dx in (-0.6, 0.0, 0.6):
    d.via(4, xg + dx, track_y["vg"])
taps["vg"] += [xg - 1.0, xg + 1.0]

# SHIELD TIE
# Both shields run the bank's length and reach the avss rail on one Metal3 line right of the NMOS ring.
x_tie = right + 2.0
d.rect(METAL[3], x_tie - 0.15, d.avss_y, x_tie + 0.15, track_y["shield"])
for level in ("shield", "shield_lower"):
    d.via(3, x_tie, track_y[level])
    taps[level] += [bank_left, x_tie]
d.via(3, x_tie, d.avss_y)
d.rect(METAL[4], right - 1.0, d.avss_y - 1.5, x_tie + 0.5, d.avss_y + 1.5)

# TRACKS
d.tracks()

# PORTS
for net in ["vrefp", "vrefn", "vcm", "vg", "vo", "ph1", "ph2"] + [f"b{k}" for k in range(8)]:
    d.label(net, min(taps[net]), track_y[net])
d.label("avdd", 1.0, d.avdd_y)
d.label("avss", 1.0, d.avss_y)
d.write()
