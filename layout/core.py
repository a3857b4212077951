#!/usr/bin/env python3
# ============================================================================
# core.py    drawn integrator core: ota, cmfb and caparray (klayout.db)
# ============================================================================
# Usage: $PYTHON_EXE layout/core.py OUTDIR   writes OUTDIR/{ota,cmfb,caparray}.gds
#
# Every cell is drawn the same way. Devices are the kit's PCells, each with a
# poly strap and a gate contact, its even diffusion stripes joined on Metal1
# below the channel (the first terminal of the pair, "s") and its odd stripes
# joined on Metal2 ("d"). Each terminal rises through a via stack to a Metal4
# foot. Every net of the cell owns one horizontal Metal3 track in a channel,
# and each foot reaches its net's track with one vertical Metal4 line. Rows
# of devices face the channel from below (NMOS) and from above (PMOS,
# mirrored). Metal5 and TopMetal1 are left to the capacitors.
import os
import sys

KL = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [KL, os.path.join(KL, "pycell4klayout-api", "source", "python")]

import klayout.db as db          # noqa: E402
import sg13g2_pycell_lib         # noqa: E402,F401  registers SG13_dev

LAYER = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
         "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
         "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
         "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]

PAD = 0.26        # metal pad around a 0.19 um via, 0.035 um enclosure
WIRE = 0.26       # Metal3 tracks and Metal4 rises
PITCH = 0.52      # track and rise pitch: 0.26 wide, 0.26 apart (Mn.b 0.21)
VIA = 0.19        # Via1 to Via4 (V1.a, Vn.a)


def um(v):
    return 5 * int(round(v * 200))             # 5 nm drawing grid


class Block:
    """One drawn cell: devices, their terminals, and one channel of tracks."""

    def __init__(self, layout, name):
        self.ly = layout
        self.cell = layout.create_cell(name)
        self.pins = []            # (net, x0, x1, y, side) per terminal: foot anywhere on [x0, x1]
        self.rises = []           # (x, y0, y1, net) Metal4 lines already drawn
        self.labels = {}

    # ---- shapes -----------------------------------------------------------
    def box(self, layer, x0, y0, x1, y1):
        li = self.ly.layer(*LAYER[layer])
        self.cell.shapes(li).insert(db.Box(um(min(x0, x1)), um(min(y0, y1)), um(max(x0, x1)), um(max(y0, y1))))

    def square(self, layer, x, y, a):
        self.box(layer, x - a / 2, y - a / 2, x + a / 2, y + a / 2)

    def stack(self, x, y, a, b, away=0.0):
        """Via stack at (x, y) between metals a and b (names). Pads on Metal2 and
        Metal3 are 0.29 x 0.50 um (0.05 um endcap, 0.144 um2 area), stretched
        towards `away` (+1 up, -1 down, 0 centred) off the neighbouring bars."""
        i, j = sorted((METALS.index(a), METALS.index(b)))
        for k in range(i, j + 1):
            m = METALS[k]
            if m == "Metal1":
                self.square(m, x, y, 0.31)
            elif m in ("Metal2", "Metal3"):
                yc = y + away * 0.10
                self.box(m, x - 0.145, yc - 0.25, x + 0.145, yc + 0.25)
            elif m == "Metal5" and k == j:
                self.square(m, x, y, 0.39)
            if k < j:
                self.square(VIAS[k], x, y, VIA)

    def label(self, net, layer, x, y):
        li = self.ly.layer(LAYER[layer][0], 25)
        self.cell.shapes(li).insert(db.Text(net, db.Trans(um(x), um(y))))

    def pcell(self, name, params, x, y, flip=False):
        c = self.ly.create_cell(name, "SG13_dev", params)
        t = db.Trans(0, flip, um(x), um(y))
        self.cell.insert(db.CellInstArray(c.cell_index(), t))
        return c

    # ---- devices ----------------------------------------------------------
    def mos(self, kind, d, g, s, w, l, ng, x, y=0.0, flip=False, span=None):
        """MOS of total width w (um), length l, ng fingers, active from (x, y).
        flip mirrors it about y so that its straps face down. Returns its x extent."""
        wf = w / ng
        pitch = l + 0.38
        width = ng * pitch + 0.30
        sg = -1.0 if flip else 1.0
        Y = lambda v: y + sg * v                                        # noqa: E731
        self.pcell("nmos" if kind == "n" else "pmos",
                   {"w": f"{w:g}u", "l": f"{l:g}u", "ng": str(ng)}, x, y, flip)
        x1 = x + max(width + 0.6, span or 0.0, 3.2)
        # gate strap on poly above the fingers, contacts over each finger
        self.box("GatPoly", x + 0.34 + l / 2 - max(l / 2, 0.15), Y(wf + 0.18),
                 x + 0.34 + (ng - 1) * pitch + l / 2 + max(l / 2, 0.15), Y(wf + 0.48))
        for j in range(ng):
            xc = x + 0.34 + j * pitch + l / 2
            self.square("Cont", xc, Y(wf + 0.33), 0.16)
        self.box("Metal1", x, Y(wf + 0.22), x1, Y(wf + 0.48))
        # even stripes to the s bar on Metal1 below the active
        for i in range(0, ng + 1, 2):
            xs = x + i * pitch
            self.box("Metal1", xs + 0.07, Y(0.0), xs + 0.23, Y(-0.20))
        self.box("Metal1", x, Y(-0.20), x1, Y(-0.52))
        # odd stripes to the d bar on Metal2 at the top of the active
        yd = max(wf - 0.16, 0.15)
        for i in range(1, ng + 1, 2):
            xs = x + i * pitch + 0.15
            self.square("Metal1", xs, Y(yd), 0.31)
            self.square("Via1", xs, Y(yd), VIA)
        self.box("Metal2", x + pitch, Y(yd - 0.15), x1, Y(yd + 0.15))
        side = "down" if flip else "up"
        self.pins.append((s, x + 0.15, x1 - 0.15, Y(-0.36), -sg, "Metal1"))
        self.pins.append((g, x + 0.15, x1 - 0.15, Y(wf + 0.36), sg, "Metal1"))
        self.pins.append((d, x + pitch + 0.2, x1 - 0.15, Y(yd), 0.0, "Metal2"))
        return x1

    def tie(self, kind, net, x, y=0.0, flip=False):
        """Substrate (p) or well (n) tie whose Metal1 joins `net`."""
        sg = -1.0 if flip else 1.0
        half = 0.39 if kind == "p" else 0.5
        x = -(-(x + half) // PITCH) * PITCH - half                      # centre on the rise grid
        if kind == "p":
            self.pcell("ptap1", {"w": "0.78u", "l": "0.78u"}, x, y - (0.78 if flip else 0.0))
            xc, yc = x + 0.39, y + sg * 0.39
            x1 = x + 0.78
        else:
            self.pcell("ntap1", {"w": "1u", "l": "0.78u"}, x, y - (0.78 if flip else 0.0))
            xc, yc = x + 0.5, y + sg * 0.39
            x1 = x + 1.0
        self.pins.append((net, xc, xc, yc, 0.0, "Metal1"))
        return x1

    # ---- channel ----------------------------------------------------------
    def channel(self, y0, order=None):
        """One Metal3 track per net from y0 upwards, in `order` (default: as met).
        Every terminal rises on Metal4 to its track, pins with the least room
        first. Returns the top of the channel."""
        nets = list(order or [])
        for p in self.pins:
            if p[0] not in nets:
                nets.append(p[0])
        track = {n: y0 + PITCH * (k + 0.5) for k, n in enumerate(nets)}
        span = {}
        for net, xa, xb, yp, away, layer in sorted(self.pins, key=lambda p: p[2] - p[1]):
            yt = track[net]
            lo, hi = min(yp, yt) - 0.25, max(yp, yt) + 0.25     # 0.05 um endcaps, 0.144 um2
            x = self._free(xa, xb, lo, hi, net)
            self.stack(x, yp, layer, "Metal4", away)
            self.box("Metal4", x - WIRE / 2, lo, x + WIRE / 2, hi)
            self.rises.append((x, lo, hi, net))
            self.square("Via3", x, yt, VIA)
            a, c = span.get(net, (x, x))
            span[net] = (min(a, x), max(c, x))
        for net, (a, c) in span.items():
            end = 0.25 if c > a else 0.28                               # 0.144 um2 for one rise alone
            self.box("Metal3", a - end, track[net] - WIRE / 2, c + end, track[net] + WIRE / 2)
            self.labels.setdefault(net, ("Metal3", (a + c) / 2, track[net]))
        self.pins = []
        return y0 + PITCH * len(nets), track

    def _free(self, xa, xb, ya, yb, net):
        """First rise position on [xa, xb], on the PITCH grid, clear of every
        rise of another net."""
        k = int(-(-(xa - 1e-6) // PITCH))
        while k * PITCH <= xb + 1e-9:
            x = k * PITCH
            if all(abs(x - rx) > PITCH - 1e-6 or yb + 0.21 < r0 or ya - 0.21 > r1 or n == net
                   for rx, r0, r1, n in self.rises):
                return x
            k += 1
        raise RuntimeError(f"{self.cell.name}: no room for a rise of {net} on [{xa:.2f}, {xb:.2f}]")

    def finish(self, ports):
        for net in ports:
            layer, x, y = self.labels[net]
            self.label(net, layer, x, y)
        for net, (layer, x, y) in self.labels.items():
            if net not in ports:
                self.label(net, layer, x, y)

    def cap(self, top, bot, w, x, y, flip=False, left=False, foot=None, reach=1.90):
        """cap_cmim of w x w um with its MIM from (x, y). The top plate leaves on
        TopMetal1 to the right (or left), past the Metal5 plate, down to a Metal5
        island and Metal4; the bottom plate drops to Metal4 at its edge facing the
        channel, anywhere on `foot` (default: the whole edge). A longer `reach`
        gives the top plate's rise more room past crowded rows."""
        self.pcell("cmim", {"w": f"{w:g}u", "l": f"{w:g}u"}, x, y)
        yc = round(y + w / 2, 2)                                        # 5 nm grid
        side, edge = (-1.0, x) if left else (1.0, x + w)
        self.box("TopMetal1", edge - side * 1.0, yc - 0.82, edge + side * reach, yc + 0.82)
        self.box("Metal5", edge + side * 0.85, yc - 0.31, edge + side * reach, yc + 0.31)
        self.square("TopVia1", edge + side * 1.16, yc, 0.42)
        xa, xb = sorted((edge + side * 1.0, edge + side * (reach - 0.15)))
        self.pins.append((top, xa, xb, yc, 0.0, "Metal5"))
        yb = y + w + 0.3 if flip else y - 0.3
        xa, xb = foot or (x - 0.45, x + w + 0.45)
        self.pins.append((bot, xa, xb, yb, 0.0, "Metal5"))
        return x + w + reach


def cmfb(layout):
    """Switched-capacitor CMFB: NMOS halves of the gates below the channel,
    PMOS halves above, the sense pair below on the right, the hold pair above."""
    b = Block(layout, "cmfb")
    gates = [("vocm", "sp", "vocm"), ("vocm", "sn", "vocm"), ("bias", "sbp", "vbp"), ("bias", "sbn", "vbp"),
             ("out", "sp", "op"), ("out", "sn", "on"), ("ctrl", "sbp", "cmc"), ("ctrl", "sbn", "cmc")]
    ctl = {"vocm": ("cmf1", "cmf1b"), "bias": ("cmf1", "cmf1b"), "out": ("cmf2", "cmf2b"), "ctrl": ("cmf2", "cmf2b")}
    nets = ["vss", "cmf1", "cmf2", "vocm", "vbp", "cmc", "op", "on", "sp", "sn", "sbp", "sbn", "cmf1b", "cmf2b", "vdda"]
    y0 = 0.5 + 1.0                                   # channel above the 0.5 um NMOS
    top = y0 + PITCH * len(nets) + 1.0 + 1.0         # active top of the 1 um PMOS
    x = 0.0
    for k, (kind, a, c) in enumerate(gates):
        if k % 4 == 0:
            x = b.tie("p", "vss", x, -1.6) + 0.6
        x = b.mos("n", a, ctl[kind][0], c, 0.5, 0.13, 1, x, span=3.2) + 0.4
    xn = x
    x = 0.0
    for k, (kind, a, c) in enumerate(gates):
        if k % 4 == 0:
            x = b.tie("n", "vdda", x, top + 1.6, flip=True) + 0.6
        x = b.mos("p", a, ctl[kind][1], c, 1.0, 0.13, 1, x, top, flip=True, span=3.2) + 0.4
    b.box("NWell", -0.8, top - 1.0 - 0.31, x + 0.1, top + 1.9)
    x0 = max(x, xn) + 1.5
    xc = b.cap("sp", "sbp", 7.0, x0, y0 - 9.0) + 2.0
    b.cap("sn", "sbn", 7.0, xc, y0 - 9.0)
    xc = b.cap("op", "cmc", 10.0, x0, top + 1.0, flip=True) + 2.0
    b.cap("on", "cmc", 10.0, xc, top + 1.0, flip=True)
    b.channel(y0, order=nets)
    b.finish(["op", "on", "vocm", "vbp", "cmc", "cmf1", "cmf1b", "cmf2", "cmf2b", "vdda", "vss"])
    return b.cell


def ota(layout):
    """Recycling folded-cascode OTA: NMOS mirrors, folding cascodes and bias
    below the channel with the output caps, PMOS sources, input pairs and
    cascodes above it. Pairs are split into halves placed mirror-symmetric."""
    b = Block(layout, "ota")
    nets = ["vss", "ib", "enb", "en", "nbp", "vbcn", "xcn", "vbcp", "xcp", "f1", "f2", "d3", "d4",
            "op", "on", "s7", "s8", "cmc", "ip", "in", "tail", "rail", "vbp", "vdda"]
    y0 = 9.0 + 1.0                                   # channel above the 9 um NMOS fingers
    top = y0 + PITCH * len(nets) + 11.0 + 1.0        # active top of the 11 um PMOS fingers

    # PMOS in the vdda well: bias, enable, tail
    x = b.tie("n", "vdda", 0.0, top + 1.6, flip=True) + 0.6
    for d, g, s, w, l, ng in [("enb", "en", "vdda", 0.5, 0.13, 1), ("vbp", "vbp", "vdda", 9.0, 0.5, 3),
                              ("vbp", "en", "vdda", 0.5, 0.13, 1), ("vbcn", "vbp", "vdda", 6.0, 0.5, 2),
                              ("vbcp", "vbcp", "xcp", 6.0, 0.3, 1), ("xcp", "vbcp", "vdda", 1.0, 0.5, 1),
                              ("vbcp", "en", "vdda", 0.5, 0.13, 1), ("rail", "enb", "vdda", 40.0, 0.13, 4)]:
        x = b.mos("p", d, g, s, w, l, ng, x, top, flip=True) + 0.4
    x = b.tie("n", "vdda", x, top + 1.6, flip=True) + 0.6
    for half in range(2):
        x = b.mos("p", "tail", "vbp", "rail", 78.0, 0.5, 26, x, top, flip=True) + 0.4
        x = b.tie("n", "vdda", x, top + 1.6, flip=True) + 0.6
    well = x
    b.box("NWell", -1.5, top - 11.0 - 0.8, well + 1.5, top + 1.9)

    # input pairs in their own well at the tail
    x = well + 5.0
    start = pairs = x
    x = b.tie("n", "tail", x, top + 1.6, flip=True) + 0.6
    pair = {"1a": ("f1", "ip", 55.0, 5), "2a": ("f2", "in", 55.0, 5), "1b": ("d3", "ip", 80.0, 8), "2b": ("d4", "in", 80.0, 8)}
    for k, half in enumerate(["1b", "2b", "1a", "2a", "2a", "1a", "2b", "1b"]):
        d, g, w, ng = pair[half]
        x = b.mos("p", d, g, "tail", w, 0.5, ng, x, top, flip=True) + 0.4
        if k == 3:
            x = b.tie("n", "tail", x, top + 1.6, flip=True) + 0.6
    x = b.tie("n", "tail", x, top + 1.6, flip=True) + 0.6
    b.box("NWell", start - 1.5, top - 11.0 - 0.8, x + 1.5, top + 1.9)

    # CMFB-controlled sources and PMOS cascodes
    x += 5.0
    start = x
    x = b.tie("n", "vdda", x, top + 1.6, flip=True) + 0.6
    for k, (d, g, s, w, l, ng) in enumerate([("s7", "cmc", "vdda", 24.0, 0.5, 8), ("s8", "cmc", "vdda", 24.0, 0.5, 8),
                              ("op", "vbcp", "s7", 16.0, 0.3, 2), ("on", "vbcp", "s8", 16.0, 0.3, 2),
                              ("on", "vbcp", "s8", 16.0, 0.3, 2), ("op", "vbcp", "s7", 16.0, 0.3, 2),
                              ("s8", "cmc", "vdda", 24.0, 0.5, 8), ("s7", "cmc", "vdda", 24.0, 0.5, 8)]):
        x = b.mos("p", d, g, s, w, l, ng, x, top, flip=True) + 0.4
        if k == 3:
            x = b.tie("n", "vdda", x, top + 1.6, flip=True) + 0.6
    x = b.tie("n", "vdda", x, top + 1.6, flip=True) + 0.6
    b.box("NWell", start - 1.5, top - 11.0 - 0.8, x + 1.5, top + 1.9)

    # NMOS: bias, then the mirrors under the input pairs, the folding cascodes
    # under the PMOS cascodes, and the output caps
    x = b.cap("vbp", "vdda", 6.0, 0.0, y0 - 7.0) + 1.0
    x = b.tie("p", "vss", x, -1.6) + 0.6
    for d, g, s, w, l, ng in [("enb", "en", "vss", 0.5, 0.13, 1), ("ib", "ib", "vss", 2.0, 1.0, 1),
                              ("ib", "enb", "vss", 0.5, 0.13, 1), ("nbp", "ib", "vss", 2.0, 1.0, 1),
                              ("vbp", "en", "nbp", 1.0, 0.13, 1), ("vbcp", "ib", "vss", 2.0, 2.0, 1),
                              ("vbcn", "vbcn", "xcn", 2.2, 0.35, 1), ("xcn", "vbcn", "vss", 1.2, 1.0, 1),
                              ("vbcn", "enb", "vss", 0.5, 0.13, 1)]:
        x = b.mos("n", d, g, s, w, l, ng, x) + 0.4
    x = b.tie("p", "vss", x, -1.6) + 0.6
    x = b.tie("p", "vss", max(x, pairs - 4.0), -1.6) + 0.6
    mirror = {"3a": ("f2", "d3", 9.38), "4a": ("f1", "d4", 9.38), "3b": ("d3", "d3", 10.0), "4b": ("d4", "d4", 10.0)}
    for k, unit in enumerate(["3a", "4a", "3b", "4b", "3a", "4a", "4a", "3a", "4b", "3b", "4a", "3a"]):
        d, g, w = mirror[unit]
        x = b.mos("n", d, g, "vss", w, 0.55, 4, x) + 0.4
        if k % 4 == 3:
            x = b.tie("p", "vss", x, -1.6) + 0.6
    for d, g, s in [("op", "vbcn", "f1"), ("on", "vbcn", "f2"), ("on", "vbcn", "f2"), ("op", "vbcn", "f1")]:
        x = b.mos("n", d, g, s, 18.0, 0.35, 2, x) + 0.4
    x = b.tie("p", "vss", x, -1.6) + 1.0
    x = b.cap("op", "vss", 15.0, x, y0 - 16.0, reach=2.9) + 2.0
    b.cap("on", "vss", 15.0, x, y0 - 16.0, reach=2.9)

    b.channel(y0, order=nets)
    b.finish(["ip", "in", "op", "on", "cmc", "vbp", "ib", "en", "vdda", "vss"])
    return b.cell


# ============================================================================
# caparray
# ============================================================================
COLUMN    = 5.2                                  # unit pitch across: ten rise slots
ROW       = 6.5                                  # unit pitch up: room under row 0 for the top drops
LINE      = {0: 0, 1: 1, 2: 2, 3: 3, 4: 5, 5: 6}  # rise slot of each bit's line in a column
LINK      = 8                                    # rise slot of the links between the channels
P_COLUMNS = (0, 3, 4, 7, 8, 11, 12, 15)
N_COLUMNS = (1, 2, 5, 6, 9, 10, 13, 14)


def centroid_bits(columns):
    """Bit of each grid unit of one array, in pairs of units that are point
    mirrors about the grid centre. Bit 5 takes a checkerboard; the other pairs
    go nearest the centre first, bit 4 taking every second, bit 3 every fourth
    and so on. Bit 0 has the nearest pair alone, and the mirror unit is the
    inner dummy (None), so its centroid misses the centre by half their distance."""
    half = [(r, c) for r in range(4) for c in columns]
    bits = {(r, c): 5 for r, c in half if (r + columns.index(c)) % 2 == 0}
    rest = sorted((p for p in half if p not in bits),
                  key=lambda p: ((p[0] - 3.5) * ROW) ** 2 + ((p[1] - 7.5) * COLUMN) ** 2)
    for rank, p in enumerate(rest):
        n = 16 - rank
        bits[p] = 5 - (n & -n).bit_length()
    for (r, c), bit in list(bits.items()):
        bits[(7 - r, 15 - c)] = bit if bit else None
    return bits


def bootstrap(name, a, z, ctrl, w, ng):
    """One bootstrapped switch passing a to z: NMOS, PMOS in the vdda well,
    PMOS in the well of t, capacitors (d, g, s, w, ng; top, bottom, side)."""
    g, t, bot, kg, on, m, y1, y2, hold = (f"{k}_{name}" for k in ("g", "t", "b", "kg", "on", "m", "y1", "y2", "hold"))
    nmos = [(a, g, z, w, ng), (kg, on, bot, 1, 1), (bot, g, a, 2, 1), (bot, ctrl, "vss", 1, 1),
            (bot, hold, "vss", 4, 1), (g, "vdda", m, 1, 1), (m, ctrl, bot, 1, 1), (on, ctrl, "vss", 0.5, 1),
            (y1, on, "vss", 0.3, 1), (y2, y1, "vss", 0.5, 1), (hold, y2, "vss", 0.5, 1)]
    pmos = [(kg, on, "vdda", 0.5, 1), (on, ctrl, "vdda", 1, 1), (y1, on, "vdda", 0.3, 1),
            (y2, y1, "vdda", 1, 1), (hold, y2, "vdda", 1, 1)]
    well = [(t, g, "vdda", 1, 1), (g, kg, t, 2, 1)]
    caps = [(t, bot, 9.0), (y1, "vss", 2.5)]
    return nmos, pmos, well, caps


def caparray(layout):
    """Arrays P and N interleaved in one common-centroid grid inside a dummy
    ring, the feedback capacitors above it, the bit switches and input resets
    below, and the four bootstrapped switches to the right."""
    b = Block(layout, "caparray")
    switches = [bootstrap("top_p", "out", "tp", "p1b", 10, 2), bootstrap("top_n", "ref", "tn", "p1b", 10, 2),
                bootstrap("short", "tp", "tn", "p2b", 10, 2), bootstrap("reset", "op", "on", "rstib", 4, 1)]

    # bit switches, P mirrored about the input resets onto N
    sides = []
    for bot, near, far in (("bp", "ip", "in"), ("bn", "in", "ip")):
        side = []
        for k in range(6):
            w, ng = 0.5 * 2 ** k, max(1, 2 ** k // 4)
            side += [(f"{bot}{k}", f"cm{k}", "vcmi", w, ng), (f"{bot}{k}", f"a{k}", near, w, ng),
                     (f"{bot}{k}", f"b{k}", far, w, ng)]
        sides.append(side)
    nmos = sides[0][::-1] + [("ip", "rsti", "vcmi", 2, 1), ("in", "rsti", "vcmi", 2, 1)] + sides[1]
    outer = ("vss", "vdda", "out", "ref", "tp", "tn", "op", "on", "p1b", "p2b", "rstib")
    nets = set(outer) | {n for dev in nmos for n in dev[:3]}

    # floorplan: main channel from y = 0, array channel and grid above it
    top = PITCH * len(nets)
    link = top + 0.75
    y1 = top + 1.5
    cf_w, cf_x = 54.13, 2.6
    x0 = round((cf_x + cf_w + 1.0 - (15 * COLUMN + 3.6) / 2) / PITCH) * PITCH
    ux = lambda c: x0 + c * COLUMN                                      # noqa: E731
    uy = lambda r: y1 + PITCH * 14 + 1.6 + (r + 1) * ROW              # noqa: E731  14 tracks below

    # unit grid and ring
    for r in range(-1, 9):
        for c in range(-1, 17):
            b.pcell("cmim", {"w": "3.6u", "l": "3.6u"}, ux(c), uy(r))

    # bottom plates down to Metal4 lines, one per bit and column
    links = []
    for columns, bits, bot, plate in ((P_COLUMNS, centroid_bits(P_COLUMNS), "bp", "tp"),
                                      (N_COLUMNS, centroid_bits(N_COLUMNS), "bn", "tn")):
        for c in columns:
            for bit in range(6):
                rows = [r for r in range(8) if bits[(r, c)] == bit]
                x = ux(c) + LINE[bit] * PITCH
                for r in rows:
                    b.square("Via4", x, uy(r) - 0.3, VIA)
                if rows:
                    b.pins.append((f"{bot}{bit}", x, x, uy(max(rows)) - 0.3, 0.0, "Metal4"))
        links += [(net, ux(c) + LINK * PITCH, link) for net, c in zip([plate] + [f"{bot}{k}" for k in range(6)], columns)]

        # inner dummy shorted to the top plate through a Metal5 tab below it
        (r, c), = [p for p, bit in bits.items() if bit is None]
        b.box("Metal5", ux(c) - 0.6, uy(r) - 1.25, ux(c) + 4.2, uy(r) - 0.6)
        b.square("TopVia1", ux(c) + 1.8, uy(r) - 0.9, 0.42)

        # top plates on TopMetal1 strips, one per column pair, dropping below row 0
        for c in columns:
            if c - 1 in columns:
                continue
            pair = c + 1 in columns
            x = ux(c) + (9 if pair else 4) * PITCH
            yd = uy(0) - 1.13
            b.box("TopMetal1", ux(c) + 0.54, yd - 0.63, ux(c + pair) + 3.06, uy(7) + 3.06)
            b.square("Metal5", x, yd, 0.62)
            b.square("TopVia1", x, yd, 0.42)
            b.pins.append((plate, x, x, yd, 0.0, "Metal5"))

    # Metal5 shields on vss between the rows keep the top-plate strips off the
    # bottom-plate lines below them, whose coupling adds to a bit's weight.
    # They keep 0.24 um from the plates, which are wider than 0.39 um and run
    # beside them for more than 1 um (Mn.e).
    tabs = [(r, c) for bits in (centroid_bits(P_COLUMNS), centroid_bits(N_COLUMNS))
            for (r, c), bit in bits.items() if bit is None]
    for r in range(8):
        cut = sorted(ux(c) for row, c in tabs if row == r + 1)
        holes = [(cut[0] - 0.84, cut[-1] + 4.44)] if cut else []
        edges = [ux(-1) + 4.2] + [e for hole in holes for e in hole] + [ux(16) - 0.6]
        for x_low, x_high in zip(edges[::2], edges[1::2]):
            b.box("Metal5", x_low, uy(r) + 4.44, x_high, uy(r + 1) - 0.84)

    # array channel, linked to the main channel by one rise per net; a spare
    # track keeps the top plates apart from the bottom-plate tracks
    for net, x, y in links:
        b.pins.append((net, x, x, y, 0.0, "Metal4"))
    b.channel(y1, order=[f"{bot}{k}" for bot in ("bp", "bn") for k in range(6)] + ["spare", "tp", "tn"])

    # bootstrapped switches in two blocks right of the feedback capacitors, each
    # with its own channel; their outer nets drop beside them to the main channel
    corridor = -(-(cf_x + 2 * cf_w + 5.0) // PITCH) * PITCH
    y = top + 9.0
    for block, pair in enumerate((switches[:2], switches[2:])):
        inner = {n for sw in pair for group in sw for dev in group for n in dev if isinstance(n, str)}
        ends = [n for n in outer if n in inner]
        foot = y - 7.4
        for k, net in enumerate(ends):
            links.append((net, corridor + (block * 12 + k) * PITCH, foot))
            b.pins.append((net, links[-1][1], links[-1][1], foot, 0.0, "Metal4"))
        ch = y + PITCH * len(inner)

        # NMOS below the channel, a substrate tie at least every 12 um
        x, tap = corridor + 25 * PITCH, -99.0
        for d, g, s, w, ng in [dev for sw in pair for dev in sw[0]]:
            if x - tap > 12.0:
                tap = x
                x = b.tie("p", "vss", x, y - 3.1) + 0.6
            x = b.mos("n", d, g, s, w, 0.13, ng, x, y - 1.0 - w / ng, span=2.6) + 0.4

        # PMOS above it, each switch's boost PMOS in a well of its own on t
        x = xc = corridor + 25 * PITCH
        for sw in pair:
            for group, well in ((sw[2], sw[2][0][0]), (sw[1], "vdda")):
                x = b.tie("n", well, x, ch + 4.6, flip=True) + 0.6
                left = x - 1.6 - 0.8
                for d, g, s, w, ng in group:
                    x = b.mos("p", d, g, s, w, 0.13, ng, x, ch + 1.0 + w / ng, flip=True, span=2.6) + 0.4
                b.box("NWell", left, ch + 0.69, x + 0.1, ch + 4.9)
                x += 2.0 + 0.8
            for t, bot, w in sw[3]:
                xc = b.cap(t, bot, w, xc, ch + 6.5) + 2.0

        # ties reach the channel at fixed places: vss lowest, wells highest
        high = ["vdda"] + [sw[2][0][0] for sw in pair]
        b.channel(y, order=["vss"] + sorted(inner - set(high) - {"vss"}) + high)
        y = ch + 6.5 + 9.6 + 1.0 + 7.4                                  # capacitors, gap, NMOS row

    for net, x, y in links:
        b.pins.append((net, x, x, y, 0.0, "Metal4"))

    # dummy ring: plates merged, top to bottom, on vss
    for layer, lo, hi in (("Metal5", -0.6, 4.2), ("TopMetal1", 0.54, 3.06)):
        b.box(layer, ux(-1) + lo, uy(-1) + lo, ux(16) + hi, uy(-1) + hi)
        b.box(layer, ux(-1) + lo, uy(8) + lo, ux(16) + hi, uy(8) + hi)
        b.box(layer, ux(-1) + lo, uy(-1) + lo, ux(-1) + hi, uy(8) + hi)
        b.box(layer, ux(16) + lo, uy(-1) + lo, ux(16) + hi, uy(8) + hi)
    for c in range(-1, 16):
        b.square("TopVia1", ux(c) + 4.4, uy(-1) + 1.8, 0.42)
    b.pins.append(("vss", ux(-1) - 0.45, ux(-1) + 4.0, uy(-1) - 0.3, 0.0, "Metal5"))

    # feedback capacitors above the grid, mirrored, leaving on the outer sides
    y = uy(8) + 6.2
    b.cap("ip", "op", cf_w, cf_x, y, left=True, foot=(cf_x - 0.45, cf_x + 0.5))
    xr = cf_x + cf_w + 2.0
    b.cap("in", "on", cf_w, xr, y, foot=(xr + cf_w - 0.5, xr + cf_w + 0.45))

    # NMOS row under the main channel, a substrate tie at least every 12 um
    x, tap = 0.0, -99.0
    for d, g, s, w, ng in nmos:
        if x - tap > 12.0:
            tap = x
            x = b.tie("p", "vss", x, -3.1) + 0.6
        x = b.mos("n", d, g, s, w, 0.13, ng, x, -1.0 - w / ng, span=2.6) + 0.4

    # ties reach the channel at fixed places: vss lowest; links highest
    high = list(dict.fromkeys(net for net, x, y in links if net != "vss"))
    # The OTA inputs and the bottom plates sit between static tracks, off the
    # switch controls, and a spare track keeps the top plates off them: any
    # coupling to a bottom plate adds to its bit's weight.
    bits = [f"{bot}{k}" for bot in ("bp", "bn") for k in range(6)]
    quiet = ["vss", "ip", "in", "vcmi"] + bits + ["vdda"]
    rest = [n for n in high if n not in quiet]
    b.channel(0.0, order=quiet + sorted(nets - set(high) - set(quiet)) + ["spare"] + rest)
    b.finish(["out", "ref", "vcmi", "ip", "in", "op", "on", "p1b", "p2b"]
             + [f"{n}{k}" for n in ("cm", "a", "b") for k in range(6)] + ["rsti", "rstib", "vdda", "vss"])
    return b.cell


def main(out):
    os.makedirs(out, exist_ok=True)
    for draw in (ota, cmfb, caparray):
        layout = db.Layout()
        layout.dbu = 0.001
        cell = draw(layout)
        for c in list(layout.each_cell()):
            if c.cell_index() != cell.cell_index() and c.is_top():
                c.delete()
        layout.write(os.path.join(out, cell.name + ".gds"))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
