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
        self.rises = []           # (x, y0, y1) Metal4 lines already drawn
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
        Every terminal rises on Metal4 to its track. Returns the top of the channel."""
        nets = list(order or [])
        for p in self.pins:
            if p[0] not in nets:
                nets.append(p[0])
        track = {n: y0 + PITCH * (k + 0.5) for k, n in enumerate(nets)}
        span = {}
        for net, xa, xb, yp, away, layer in self.pins:
            yt = track[net]
            lo, hi = min(yp, yt) - 0.25, max(yp, yt) + 0.25     # 0.05 um endcaps, 0.144 um2
            x = self._free(xa, xb, lo, hi)
            self.stack(x, yp, layer, "Metal4", away)
            self.box("Metal4", x - WIRE / 2, lo, x + WIRE / 2, hi)
            self.rises.append((x, lo, hi))
            self.square("Via3", x, yt, VIA)
            a, c = span.get(net, (x, x))
            span[net] = (min(a, x), max(c, x))
        for net, (a, c) in span.items():
            self.box("Metal3", a - 0.25, track[net] - WIRE / 2, c + 0.25, track[net] + WIRE / 2)
            self.labels.setdefault(net, ("Metal3", (a + c) / 2, track[net]))
        self.pins = []
        return y0 + PITCH * len(nets), track

    def _free(self, xa, xb, ya, yb):
        """First rise position on [xa, xb], on the PITCH grid, clear of every rise."""
        k = int(-(-(xa - 1e-6) // PITCH))
        while k * PITCH <= xb + 1e-9:
            x = k * PITCH
            if all(abs(x - rx) > PITCH - 1e-6 or yb + 0.21 < r0 or ya - 0.21 > r1
                   for rx, r0, r1 in self.rises):
                return x
            k += 1
        raise RuntimeError(f"{self.cell.name}: no room for a rise on [{xa:.2f}, {xb:.2f}]")

    def finish(self, ports):
        for net in ports:
            layer, x, y = self.labels[net]
            self.label(net, layer, x, y)
        for net, (layer, x, y) in self.labels.items():
            if net not in ports:
                self.label(net, layer, x, y)

    def cap(self, top, bot, w, x, y, flip=False):
        """cap_cmim of w x w um with its MIM from (x, y). The top plate leaves on
        TopMetal1 to the right, past the Metal5 plate, down to a Metal5 island and
        Metal4; the bottom plate drops to Metal4 at its edge facing the channel."""
        self.pcell("cmim", {"w": f"{w:g}u", "l": f"{w:g}u"}, x, y)
        yc = y + w / 2
        self.box("TopMetal1", x + w - 1.0, yc - 0.82, x + w + 2.90, yc + 0.82)
        self.box("Metal5", x + w + 0.85, yc - 0.31, x + w + 2.90, yc + 0.31)
        self.square("TopVia1", x + w + 1.16, yc, 0.42)
        xr = x + w + 1.0 + PITCH * 0.0
        self.pins.append((top, xr, x + w + 2.75, yc, 0.0, "Metal5"))
        yb = y + w + 0.3 if flip else y - 0.3
        self.pins.append((bot, x - 0.45, x + w + 0.45, yb, 0.0, "Metal5"))
        return x + w + 2.90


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
                              ("vbcn", "vbcn", "xcn", 2.2, 0.35, 1), ("xcn", "vbcn", "vss", 0.6, 1.0, 1),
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
        x = b.mos("n", d, g, s, 9.0, 0.35, 1, x) + 0.4
    x = b.tie("p", "vss", x, -1.6) + 1.0
    x = b.cap("op", "vss", 15.0, x, y0 - 16.0) + 2.0
    b.cap("on", "vss", 15.0, x, y0 - 16.0)

    b.channel(y0, order=nets)
    b.finish(["ip", "in", "op", "on", "cmc", "vbp", "ib", "en", "vdda", "vss"])
    return b.cell


def main(out):
    os.makedirs(out, exist_ok=True)
    for draw in (ota, cmfb):
        layout = db.Layout()
        layout.dbu = 0.001
        cell = draw(layout)
        for c in list(layout.each_cell()):
            if c.cell_index() != cell.cell_index() and c.is_top():
                c.delete()
        layout.write(os.path.join(out, cell.name + ".gds"))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
