"""The kit's PCells placed in a PMOS row and an NMOS row on either side of one channel of Metal4 tracks."""

import math
import os
import sys
from pathlib import Path

KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path += [str(KIT), str(KIT / "pycell4klayout-api/source/python")]
import pya  # noqa: E402,F401  (the kit's PCells import it)
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the library SG13_dev)
import klayout.db as db  # noqa: E402

BUILD = Path(__file__).resolve().parent.parent / "build/layout"

# GDS LAYERS
ACTIV, POLY, CONT, NWELL, PSD, TGO = (1, 0), (5, 0), (6, 0), (31, 0), (14, 0), (44, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}  # 5 is TopVia1
LABEL = {4: (50, 25), 5: (67, 25)}

# CHANNEL AND ROWS
TRACK_PITCH, TRACK_WIDTH = 1.3, 0.6
# Stubs sit on a 0.65 um grid: PMOS-row stubs on even points, NMOS-row stubs on odd ones, so that a stub
# from above and one from below never meet in the channel.
GRID = 0.65
RING = 1.0  # tap ring width: ntap1 under 1 um breaks NBL.a
RAIL_WIDTH = 3.0


class Drawing:
    """One top cell. Every net but the supplies runs on its own Metal4 track in one channel between the PMOS row
    (above) and the NMOS row (below); each device terminal drops a Metal3 stub onto its track. p_room and n_room
    are the heights the rows need for their tallest device."""

    def __init__(self, name, tracks, p_room, n_room, widths=None):
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.widths = {net: (widths or {}).get(net, TRACK_WIDTH) for net in tracks}
        self.track_y, y = {}, 0.0
        for net in reversed(tracks):
            self.track_y[net] = y + self.widths[net] / 2
            y += self.widths[net] + TRACK_PITCH - TRACK_WIDTH
        self.channel_top = y
        self.taps = {net: [] for net in tracks}  # x of every connection to a track
        self.p_ring_y = y + 2.0  # bottom edge of the PMOS rings
        self.n_ring_y = -2.0  # top edge of the NMOS ring
        self.p_base = self.p_ring_y + RING + 2.5  # bottom of every PMOS active area
        self.n_base = self.n_ring_y - RING - 2.5  # top of every NMOS active area
        self.p_ring_top = self.p_base + p_room + 2.5
        self.n_ring_bottom = self.n_base - n_room - 2.5
        self.avdd_y = self.p_ring_top + RING / 2  # Metal4 rails over the outer ring bars
        self.avss_y = self.n_ring_bottom - RING / 2
        self.p_room, self.n_room = p_room, n_room

    def rect(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layout.layer(*layer)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def place(self, pcell, x, y, rotation=0, **params):
        """A kit PCell made static, with its lower left active corner at (x, y) before it is turned by rotation
        quarter turns."""
        variant = self.layout.create_cell(pcell, "SG13_dev", {k: str(v) for k, v in params.items()})
        static = self.layout.convert_cell_to_static(variant.cell_index())
        self.top.insert(db.DCellInstArray(static, db.DTrans(rotation, False, x, y)))
        return self.layout.cell(static)

    def via(self, n, x, y):
        """A single via n at (x, y). Its landing pads are 0.4 um squares, whose 0.16 um2 meets the Metal2 to
        Metal5 minimum area (0.144 um2) where a pad stands alone in a stack."""
        size = 0.42 if n == 5 else 0.19
        h = size / 2
        self.rect(VIA[n], x - h, y - h, x + h, y + h)
        below = 0.1 if n == 5 else 0.105
        above = 0.42 if n == 5 else 0.105
        self.rect(METAL[n], x - h - below, y - h - below, x + h + below, y + h + below)
        self.rect(METAL[n + 1], x - h - above, y - h - above, x + h + above, y + h + above)

    def stack(self, x, y, low, high):
        for n in range(low, high):
            self.via(n, x, y)

    def metal3_stub(self, x, y_from, y_to, net_or_rail):
        self.rect(METAL[3], x - 0.15, y_from, x + 0.15, y_to)
        self.via(3, x, y_to)
        if net_or_rail in self.taps:
            self.taps[net_or_rail].append(x)

    def row(self, kind, x):
        return Row(self, kind, x)

    def ring(self, pcell, x1, y1, x2, y2):
        """A tap ring of four kit bars, the sides abutting the full-width top and bottom bars."""
        self.place(pcell, x1, y1, w=f"{x2 - x1}u", l=f"{RING}u")
        self.place(pcell, x1, y2 - RING, w=f"{x2 - x1}u", l=f"{RING}u")
        # The sides stop 0.1 um short of the top and bottom bars: abutting, the bars' contact rows would lie
        # 0.16 um apart (Cnt.b wants 0.18). Active (and pSD for a ptap) and Metal1 bridge the gaps.
        for x in (x1, x2 - RING):
            self.place(pcell, x, y1 + RING + 0.1, w=f"{RING}u", l=f"{y2 - y1 - 2 * RING - 0.2:.3f}u")
            for y in (y1 + RING, y2 - RING):
                self.rect(ACTIV, x, y - 0.1, x + RING, y + 0.1)
                self.rect(METAL[1], x + 0.08, y - 0.3, x + RING - 0.08, y + 0.3)
                if pcell == "ptap1":
                    self.rect(PSD, x - 0.03, y - 0.13, x + RING + 0.03, y + 0.13)

    def wells_and_rails(self, p_wells, n_left, right, avdd_ties):
        """NWell, thick oxide and an ntap1 ring for each PMOS well (x1, x2), thick oxide and one ptap1 ring for
        the NMOS row, and Metal4 rails over the outer ring bars. The avss ring is tied to its rail along the
        whole row, the avdd rings only within avdd_ties (x1, x2), on the grid points the other row's stubs use."""
        for x1, x2 in p_wells:
            self.rect(NWELL, x1 - 0.24, self.p_ring_y - 0.24, x2 + 0.24, self.p_ring_top + RING + 0.24)
            self.rect(TGO, x1 + RING + 0.5, self.p_ring_y + RING + 0.5, x2 - RING - 0.5, self.p_ring_top - 0.5)
            self.ring("ntap1", x1, self.p_ring_y, x2, self.p_ring_top + RING)
        self.rect(TGO, n_left + RING + 0.5, self.n_ring_bottom + 0.5, right - RING - 0.5, self.n_ring_y - RING - 0.5)
        self.ring("ptap1", n_left, self.n_ring_bottom - RING, right, self.n_ring_y)
        self.rect(METAL[4], p_wells[0][0], self.avdd_y - RAIL_WIDTH / 2, p_wells[-1][1], self.avdd_y + RAIL_WIDTH / 2)
        self.rect(METAL[4], n_left, self.avss_y - RAIL_WIDTH / 2, right, self.avss_y + RAIL_WIDTH / 2)
        for x in self.row("n", 0).grid_points(avdd_ties[0] + 0.5, avdd_ties[1] - 0.5)[::16]:
            self.stack(x, self.avdd_y, 1, 4)
        for x in self.row("p", 0).grid_points(n_left + 0.5, right - 0.5)[::16]:
            self.stack(x, self.avss_y, 1, 4)

    def tracks(self):
        for net, xs in self.taps.items():
            if xs:
                width = self.widths[net]
                self.rect(METAL[4], min(xs) - 0.5, self.track_y[net] - width / 2, max(xs) + 0.5, self.track_y[net] + width / 2)

    def label(self, net, x, y):
        self.top.shapes(self.layout.layer(*LABEL[4])).insert(db.DText(net, db.DTrans(x, y)))

    def write(self):
        out = BUILD / f"{self.name}.gds"
        out.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(out))
        print(f"{out}: {self.top.dbbox().width():.1f} x {self.top.dbbox().height():.1f} um")


class Row:
    def __init__(self, drawing, kind, x):
        self.d, self.kind, self.x, self.odd = drawing, kind, x, kind == "n"
        self.slots = []

    def grid_points(self, x1, x2):
        k = math.ceil((x1 - self.odd * GRID) / (2 * GRID))
        points = []
        while (x := round(k * 2 * GRID + self.odd * GRID, 3)) <= x2:
            points.append(x)
            k += 1
        return points

    def target(self, net):
        """Where a stub of this net ends: its rail for a supply, else its track."""
        if net == "avdd":
            return self.d.avdd_y
        if net == "avss":
            return self.d.avss_y
        return self.d.track_y[net]

    def mos(self, name, w, l, ng, columns, gate, space=2.0):
        """One PCell at the row's cursor. columns: the net of each source/drain contact column, left to right."""
        d = self.d
        wf = round(w / ng, 3)
        pitch = l + 0.38
        active = 0.3 + ng * pitch
        nets = list(dict.fromkeys(columns))
        supply = "avdd" if self.kind == "p" else "avss"
        nets.sort(key=lambda net: net != supply)  # the supply bar lies farthest from the channel
        # Slot: wide enough for a stub of each terminal on this row's grid.
        needed = len(nets) + 1
        x0 = self.x
        slot = (x0 - 0.6, max(x0 + active + 0.6, x0 - 0.6 + needed * 2 * GRID + 0.6))
        points = self.grid_points(slot[0] + 0.2, slot[1] - 0.2)
        assert len(points) >= needed, (name, points)
        # Source and drain bars on Metal2 across the fingers, or past their far end where the fingers are too
        # short for one bar a net; there each column's Metal1 runs out to its bar.
        inside = wf > 0.9 * len(nets)
        if self.kind == "p":
            y0, toward, gate_y, far = d.p_base, -1, d.p_base - 0.7, d.p_base + wf
            bar_y = [far - 0.6 - 0.9 * k if inside else far + 0.6 + 0.9 * (len(nets) - 1 - k) for k in range(len(nets))]
            pcell = "pmosHV"
            assert max(bar_y) + 0.2 < d.p_base + d.p_room, (name, wf, nets)
        else:
            y0, toward, gate_y, far = d.n_base - wf, 1, d.n_base + 0.7, d.n_base - wf
            bar_y = [far + 0.6 + 0.9 * k if inside else far - 0.6 - 0.9 * (len(nets) - 1 - k) for k in range(len(nets))]
            pcell = "nmosHV"
            assert min(bar_y) - 0.2 > d.n_base - d.n_room, (name, wf, nets)
        d.place(pcell, x0, y0, w=f"{w}u", l=f"{l}u", ng=ng)
        for net, by in zip(nets, bar_y):
            for i, column in enumerate(columns):
                if column == net:
                    xc = x0 + 0.15 + i * pitch
                    if inside:
                        d.rect(METAL[1], xc - 0.145, by - 0.145, xc + 0.145, by + 0.145)
                    else:
                        d.rect(METAL[1], xc - 0.145, far, xc + 0.145, by)
                    d.via(1, xc, by)
            d.rect(METAL[2], slot[0], by - 0.2, slot[1], by + 0.2)
        # Gate: poly fingers joined by a bar on the channel side, a Metal1 strap over it
        edge = y0 if self.kind == "p" else y0 + wf
        for j in range(ng):
            xp = x0 + 0.34 + j * pitch
            d.rect(POLY, xp, edge, xp + l, edge + toward * 0.5)
        d.rect(POLY, x0 + 0.34, gate_y - 0.25, x0 + 0.34 + (ng - 1) * pitch + l, gate_y + 0.25)
        xc = x0 + 0.5
        while xc + 0.08 < x0 + 0.34 + (ng - 1) * pitch + l - 0.07:
            d.rect(CONT, xc - 0.08, gate_y - 0.08, xc + 0.08, gate_y + 0.08)
            xc += 1.0
        d.rect(METAL[1], min(slot[0], x0 + 0.3), gate_y - 0.2, slot[1], gate_y + 0.2)
        # Stubs: supply bars away from the channel, all else onto its track
        for (net, by), x in zip(zip(nets, bar_y), points):
            d.via(2, x, by)
            d.metal3_stub(x, by, self.target(net), net)
        x = points[len(nets)]
        d.stack(x, gate_y, 1, 3)
        d.metal3_stub(x, gate_y, self.target(gate), gate)
        self.slots.append(slot)
        self.x = slot[1] + space + 0.6
        return x0, x0 + active


def alternate(ng, source, drain):
    return [source if i % 2 == 0 else drain for i in range(ng + 1)]


def interdigitated(pattern, source, drains):
    """Columns for two devices sharing source and gate; pattern names the drain of each odd column."""
    columns = [source]
    for letter in pattern:
        columns += [drains[letter], source]
    return columns
