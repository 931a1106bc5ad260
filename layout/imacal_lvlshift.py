"""Draws the level shifter imacal_lvlshift from the IHP kit's PCells and writes build/layout/imacal_lvlshift.gds."""

from drawing import CONT, METAL, NWELL, POLY, RING, RAIL_WIDTH, TGO, Drawing, db

METAL3_LABEL = (30, 25)

# CHANNEL
# The latch's nets lie in the middle, node and nodeb side by side with out and outb beyond them, so that the two
# halves see the same neighbours.
TRACKS = ["in", "out", "node", "nodeb", "outb", "inb"]
# The longest fingers are 2 um; the 1 um and 0.5 um ones have their bars past their far end.
d = Drawing("imacal_lvlshift", TRACKS, p_room=2.8, n_room=2.8, widths={net: 0.4 for net in TRACKS})
track_y, taps = d.track_y, d.taps
# inb, which the small dvdd inverter drives, lies 0.6 um further from outb, in the gap above the ptap ring.
track_y["inb"] -= 0.6
# Tighter than drawing.py's rows, which leave room for wide devices: 0.5 um between the channel and the rings,
# 1.5 um from a ring to the gate side of its devices, 1 um from a ring to their far side and to a slot's end.
d.p_ring_y, d.n_ring_y = d.channel_top + 0.5, -0.5
d.p_base, d.n_base = d.p_ring_y + RING + 1.5, d.n_ring_y - RING - 1.5
d.p_ring_top, d.n_ring_bottom = d.p_base + d.p_room + 1.0, d.n_base - d.n_room - 1.0
d.avdd_y, d.avss_y = d.p_ring_top + RING / 2, d.n_ring_bottom - RING / 2
SIDE = RING + 1.0 + 0.6  # from a ring's outer edge to the first device's active area
SPACE = 1.0  # between two devices' slots
GRID = 0.65
DVDD_RAIL = 1.5


def grid_points(kind, x1, x2):
    return d.row(kind, 0).grid_points(x1, x2)


def mos(kind, x0, w, l, ng, columns, gate, mirror=None):
    """One PCell with its lower left active corner at x0 on its row, wired like Row.mos in drawing.py; with mirror,
    the device and its wiring are drawn mirrored about x = mirror, where x0 is its mirror image's corner. Returns
    the slot (left, right) before mirroring."""

    def fx(x):
        return x if mirror is None else round(2 * mirror - x, 3)

    def rect(layer, x1, y1, x2, y2):
        d.rect(layer, fx(x1), y1, fx(x2), y2)

    wf = round(w / ng, 3)
    pitch = l + 0.38
    active = 0.3 + ng * pitch
    nets = list(dict.fromkeys(columns))
    supply = {"p": ("avdd", "dvdd"), "n": ("avss",)}[kind]
    nets.sort(key=lambda net: net not in supply)
    needed = len(nets) + 1
    slot = (x0 - 0.6, max(x0 + active + 0.6, x0 - 0.6 + needed * 2 * GRID + 0.6))
    # The mirrored device takes its grid points from its mirror image, which stays on the grid when mirror is a
    # multiple of 0.65 um.
    points = grid_points(kind, slot[0] + 0.2, slot[1] - 0.2)
    assert len(points) >= needed, (columns, points)
    inside = wf > 0.9 * len(nets)
    if kind == "p":
        y0, toward, gate_y, far = d.p_base, -1, d.p_base - 0.7, d.p_base + wf
        bar_y = [far - 0.6 - 0.9 * k if inside else far + 0.6 + 0.9 * (len(nets) - 1 - k) for k in range(len(nets))]
        pcell = "pmosHV"
        assert max(bar_y) + 0.2 < d.p_base + d.p_room, (columns, wf)
    else:
        y0, toward, gate_y, far = d.n_base - wf, 1, d.n_base + 0.7, d.n_base - wf
        bar_y = [far + 0.6 + 0.9 * k if inside else far - 0.6 - 0.9 * (len(nets) - 1 - k) for k in range(len(nets))]
        pcell = "nmosHV"
        assert min(bar_y) - 0.2 > d.n_base - d.n_room, (columns, wf)
    # The PCell is symmetric, so its mirror image is the same PCell placed at the mirrored corner.
    d.place(pcell, min(fx(x0), fx(x0 + active)), y0, w=f"{w}u", l=f"{l}u", ng=ng)
    # Each bar runs only from its columns to its stub, which keeps the latch's nets short.
    for k, (net, by) in enumerate(zip(nets, bar_y)):
        ends = [points[k]]
        for i, column in enumerate(columns):
            if column == net:
                xc = x0 + 0.15 + i * pitch
                if inside:
                    rect(METAL[1], xc - 0.145, by - 0.145, xc + 0.145, by + 0.145)
                else:
                    rect(METAL[1], xc - 0.145, far, xc + 0.145, by)
                d.via(1, fx(xc), by)
                ends.append(xc)
        rect(METAL[2], min(ends) - 0.2, by - 0.2, max(ends) + 0.2, by + 0.2)
    # Gate: poly fingers joined by a bar on the channel side, a Metal1 strap over it
    edge = y0 if kind == "p" else y0 + wf
    for j in range(ng):
        xp = x0 + 0.34 + j * pitch
        rect(POLY, xp, edge, xp + l, edge + toward * 0.5)
    rect(POLY, x0 + 0.34, gate_y - 0.25, x0 + 0.34 + (ng - 1) * pitch + l, gate_y + 0.25)
    xc = x0 + 0.5
    while xc + 0.08 < x0 + 0.34 + (ng - 1) * pitch + l - 0.07:
        rect(CONT, xc - 0.08, gate_y - 0.08, xc + 0.08, gate_y + 0.08)
        xc += 1.0
    rect(METAL[1], min(points[len(nets)] - 0.2, x0 + 0.3), gate_y - 0.2,
         max(points[len(nets)] + 0.2, x0 + 0.34 + (ng - 1) * pitch + l), gate_y + 0.2)
    # Stubs: avdd and avss up to their rails, dvdd down onto its own ring, all else onto its track
    for (net, by), x in zip(zip(nets, bar_y), points):
        x = fx(x)
        d.via(2, x, by)
        if net == "dvdd":
            d.rect(METAL[3], x - 0.15, by, x + 0.15, d.avdd_y)
            d.stack(x, d.avdd_y, 1, 3)
        else:
            d.metal3_stub(x, by, {"avdd": d.avdd_y, "avss": d.avss_y}.get(net, track_y.get(net)), net)
    x = fx(points[len(nets)])
    d.stack(x, gate_y, 1, 3)
    d.metal3_stub(x, gate_y, track_y[gate], gate)
    return slot


# INPUT INVERTER
# xinvp alone in a dvdd well at the left, xinvn below it in the NMOS row.
left = 0.0
dvdd_slot = mos("p", left + SIDE, 1.0, 0.45, 1, ["dvdd", "inb"], "in")  # xinvp
invn = mos("n", left + SIDE, 0.5, 0.45, 1, ["avss", "inb"], "in")  # xinvn
dvdd_right = dvdd_slot[1] + SIDE - 0.6

# LATCH AND OUTPUT INVERTERS
# The left half (node) is drawn as is and the right half (nodeb) as its mirror image about the axis, so node and
# nodeb, and out and outb, are wired alike. The kit asks 3.2 um of PWell between the buried layers of wells on
# different supplies; 4.5 um between the two wells keeps it (as in the buffer).
avdd_left = dvdd_right + 4.5
x = avdd_left + SIDE
outp = mos("p", x, 2.0, 0.45, 1, ["avdd", "out"], "node")  # xoutp
latch = mos("p", outp[1] + SPACE + 0.6, 0.3, 1.0, 1, ["avdd", "node"], "nodeb")  # xlatch1
axis = round(round((latch[1] + SPACE / 2) / GRID) * GRID, 3)
mos("p", latch[0] + 0.6, 0.3, 1.0, 1, ["avdd", "nodeb"], "node", mirror=axis)  # xlatch2
mos("p", x, 2.0, 0.45, 1, ["avdd", "outb"], "nodeb", mirror=axis)  # xoutbp
# NMOS: the pull-downs side by side at the axis, each with its drain shared between its two fingers, then the
# keepers
pulln = mos("n", axis - SPACE / 2 - 3.9, 4.0, 0.45, 2, ["avss", "node", "avss"], "in")  # xpulln1
mos("n", pulln[0] + 0.6, 4.0, 0.45, 2, ["avss", "nodeb", "avss"], "inb", mirror=axis)  # xpulln2
keep = mos("n", pulln[0] - SPACE - 3.9, 0.3, 2.0, 1, ["avss", "node"], "nodeb")  # xkeep1
mos("n", keep[0] + 0.6, 0.3, 2.0, 1, ["avss", "nodeb"], "node", mirror=axis)  # xkeep2
outn = mos("n", keep[0] - SPACE - 3.9, 1.0, 0.45, 1, ["avss", "out"], "node")  # xoutn
assert invn[1] + SPACE <= outn[0], (invn, outn)
mos("n", outn[0] + 0.6, 1.0, 0.45, 1, ["avss", "outb"], "nodeb", mirror=axis)  # xoutbn
# The rings' right ends mirror the left end of the avdd well or of xoutn's slot, whichever lies further out: a
# mirrored gate strap past the ptap ring's inner edge shorts nodeb to avss, which DRC does not see.
right = round(2 * axis - min(avdd_left, outn[0] - SIDE + 0.6), 3)

# WELLS, TAP RINGS AND SUPPLY RAILS
for x1, x2 in [(left, dvdd_right), (avdd_left, right)]:
    d.rect(NWELL, x1 - 0.24, d.p_ring_y - 0.24, x2 + 0.24, d.p_ring_top + RING + 0.24)
    d.rect(TGO, x1 + RING + 0.5, d.p_ring_y + RING + 0.5, x2 - RING - 0.5, d.p_ring_top - 0.5)
    d.ring("ntap1", x1, d.p_ring_y, x2, d.p_ring_top + RING)
d.rect(TGO, left + RING + 0.5, d.n_ring_bottom + 0.5, right - RING - 0.5, d.n_ring_y - RING - 0.5)
d.ring("ptap1", left, d.n_ring_bottom - RING, right, d.n_ring_y)
# avdd and avss on Metal4 along the top and bottom edges, dvdd on Metal3 along the left edge, each the cell's
# full length so that stacked instances join them.
top, bottom = d.avdd_y + RAIL_WIDTH / 2, d.avss_y - RAIL_WIDTH / 2
d.rect(METAL[4], left, d.avdd_y - RAIL_WIDTH / 2, right, top)
d.rect(METAL[4], left, bottom, right, d.avss_y + RAIL_WIDTH / 2)
d.rect(METAL[3], left, bottom, left + DVDD_RAIL, top)
# Ties: the avdd ring on the NMOS row's grid points and the avss ring on the PMOS row's, which the other row's
# supply stubs leave free; the dvdd ring's left bar all along.
for x in grid_points("n", avdd_left + 0.5, right - 0.5)[::4]:
    d.stack(x, d.avdd_y, 1, 4)
for x in grid_points("p", left + DVDD_RAIL + 0.5, right - 0.5)[::4]:
    d.stack(x, d.avss_y, 1, 4)
y = d.p_ring_y + RING / 2
while y < d.p_ring_top + RING:
    d.stack(left + RING / 2, y, 1, 3)
    y += 2.0

# TRACKS
# in reaches the left edge, out and outb the right edge. out and outb both span the avdd well's width, mirror
# images of each other about the axis, so that node and nodeb have the same neighbours along their length.
taps["in"].append(left + 0.5)
mirrored_left = round(2 * axis - right, 3)
for net in ["out", "outb"]:
    taps[net] += [mirrored_left + 0.5, right - 0.5]
d.tracks()

# PORTS
d.label("in", left + 0.5, track_y["in"])
d.label("out", right - 0.5, track_y["out"])
d.label("outb", right - 0.5, track_y["outb"])
d.label("avdd", left + 1.0, d.avdd_y)
d.label("avss", left + 1.0, d.avss_y)
d.top.shapes(d.layout.layer(*METAL3_LABEL)).insert(db.DText("dvdd", db.DTrans(left + 1.0, (top + bottom) / 2)))
d.write()
