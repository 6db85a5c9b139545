#!/usr/bin/env python3
# ==============================================================================
# input_core.py: layout of the constant-gm input core
# ==============================================================================
"""Draws input_core as matched rows of 5 V transistors and poly resistors.

Every device is a row of units, each unit its own diffusion. Drains and gates
leave a row upwards on metal 1 and sources downwards, to metal 2 tracks in the
channels above and below the row. Nets that leave a channel reach a metal 3
bus between the transistors and the resistors.
"""

import argparse
import pathlib

import gdstk

# ------------------------------------------------------------------------------
# Layers (GDS layer, datatype)
# ------------------------------------------------------------------------------
DNWELL = (64, 18)
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLY_RES = (66, 13)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
MET3_LABEL = (70, 5)
MET2_LABEL = (69, 5)
HVI = (75, 20)
RPM = (86, 20)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
HVNTM = (125, 20)
BOUNDARY = (235, 4)

# ------------------------------------------------------------------------------
# Dimensions (um)
# ------------------------------------------------------------------------------
GRID = 0.005
SD = 0.29            # source or drain strip between gates
CUT = 0.17           # licon and mcon
LICON_PITCH = 0.34
MCON_PITCH = 0.36
GATE_CONTACT = 0.235  # poly licon above the diffusion, clear of psdm
GATE_END = 0.3       # poly beyond the diffusion at the far end
UNIT_GAP = 1.2       # diffusion to diffusion between units
TRACK = 0.32         # metal 2 track, via 1 with 0.085 enclosure
TRACK_PITCH = 0.8
BUS = 0.4            # metal 3 bus line
BUS_PITCH = 0.8
CHANNEL_CLEAR = 0.8  # row to first track
RING = 0.41          # tap ring width
RING_CLEAR = 1.0     # ring to anything inside it
STRIP_CLEAR = 1.0    # diffusion to the tap strip under its row
RES_WIDTH = 5.73     # res_high_po_5p73
RES_HEAD = 2.08      # poly from the resistor body to its end
RES_GAP = 1.6        # poly to poly between resistors


def snap(value):
    return round(value / GRID) * GRID


class Canvas:
    """A cell on the 5 nm grid, and the nets already labelled in it."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.labelled = set()

    def rect(self, layer, x0, y0, x1, y1):
        self.cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                                      (snap(max(x0, x1)), snap(max(y0, y1))),
                                      layer=layer[0], datatype=layer[1]))

    def cuts(self, layer, x0, y0, x1, y1, pitch, size=CUT):
        """Contacts of one size filling a box, centred in it."""
        columns = max(1, int((x1 - x0 - size) / pitch + 1e-9) + 1)
        rows = max(1, int((y1 - y0 - size) / pitch + 1e-9) + 1)
        left = snap((x0 + x1 - (columns - 1) * pitch - size) / 2)
        bottom = snap((y0 + y1 - (rows - 1) * pitch - size) / 2)
        for i in range(columns):
            for j in range(rows):
                x = left + i * pitch
                y = bottom + j * pitch
                self.rect(layer, x, y, x + size, y + size)

    def via1(self, x, y):
        self.rect(VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        self.rect(MET1, x - 0.16, y - 0.16, x + 0.16, y + 0.16)
        self.rect(MET2, x - 0.16, y - 0.16, x + 0.16, y + 0.16)

    def via2(self, x, y):
        self.rect(VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.rect(MET2, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        self.rect(MET3, x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def via3(self, x, y):
        self.rect(VIA3, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.rect(MET3, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        self.rect(MET4, x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def label(self, layer, text, x, y):
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer[0],
                                  texttype=layer[1]))


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
class Pin:
    """A metal 1 stub of one net that leaves a row up or down at x."""

    def __init__(self, net, x, y, up):
        self.net, self.x, self.y, self.up = net, x, y, up


class Mos:
    """One unit: nf gates of width w on one diffusion.

    Strips alternate source and drain from the left, so an even nf has a
    source at both ends. Drains and the gate contact leave upwards, sources
    downwards.
    """

    def __init__(self, kind, w, l, nf, drain, gate, source):
        self.kind, self.w, self.l, self.nf = kind, w, l, nf
        self.drain, self.gate, self.source = drain, gate, source
        self.width = nf * l + (nf + 1) * SD
        self.height = w

    def leaving(self):
        """(net, up) of each pin in the order that draw returns them."""
        strips = [(self.source, False) if k % 2 == 0 else (self.drain, True)
                  for k in range(self.nf + 1)]
        return [(self.gate, True)] + strips

    def draw(self, canvas, x0, y0):
        pins = []
        w, l = self.w, self.l
        top = y0 + w
        canvas.rect(DIFF, x0, y0, x0 + self.width, top)
        implant = NSDM if self.kind == "n" else PSDM
        canvas.rect(implant, x0 - 0.125, y0 - 0.125, x0 + self.width + 0.125, top + 0.125)
        if self.kind == "n":
            canvas.rect(HVNTM, x0 - 0.185, y0 - 0.185, x0 + self.width + 0.185, top + 0.185)

        # gates and their contact strip
        contact = top + GATE_CONTACT
        for k in range(self.nf):
            gx = x0 + SD + k * (l + SD)
            canvas.rect(POLY, gx, y0 - GATE_END, gx + l, contact + CUT + 0.08)
            canvas.cuts(LICON, gx + 0.08, contact, gx + l - 0.08, contact + CUT, LICON_PITCH)
        canvas.rect(NPC, x0 + SD - 0.1, contact - 0.1,
                    x0 + self.width - SD + 0.1, contact + CUT + 0.1)
        canvas.rect(LI, x0, contact, x0 + self.width - SD, contact + CUT)
        gate_x = x0 + SD / 2
        canvas.rect(MCON, gate_x - CUT / 2, contact, gate_x + CUT / 2, contact + CUT)
        canvas.rect(MET1, gate_x - 0.115, contact - 0.06, gate_x + 0.115, contact + CUT + 0.06)
        pins.append(Pin(self.gate, gate_x, contact + CUT / 2, True))

        # source and drain strips
        for k in range(self.nf + 1):
            sx = x0 + k * (l + SD)
            cx = sx + SD / 2
            canvas.cuts(LICON, sx + 0.06, y0 + 0.14, sx + SD - 0.06, top - 0.14, LICON_PITCH)
            canvas.rect(LI, cx - 0.085, y0 - 0.02, cx + 0.085, top + 0.02)
            if k % 2 == 0:
                # On a narrow unit the source stub keeps one whole mcon.
                stub = max(top - 0.3, y0 + 0.1 + CUT)
                canvas.cuts(MCON, cx - 0.085, y0 + 0.1, cx + 0.085, stub, MCON_PITCH)
                canvas.rect(MET1, cx - 0.115, y0 + 0.04, cx + 0.115, stub + 0.06)
                pins.append(Pin(self.source, cx, y0 + 0.2, False))
            else:
                canvas.cuts(MCON, cx - 0.085, y0 + 0.1, cx + 0.085, top - 0.1, MCON_PITCH)
                canvas.rect(MET1, cx - 0.115, y0 + 0.04, cx + 0.115, top - 0.04)
                pins.append(Pin(self.drain, cx, top - 0.2, True))
        return pins

    def extent(self):
        """Bottom and top of everything drawn, from the diffusion's bottom."""
        return -GATE_END, self.w + GATE_CONTACT + CUT + 0.08


class Resistor:
    """res_high_po_5p73 of body length l, drawn vertically, heads up and down."""

    kind = "r"

    def __init__(self, l, top, bottom):
        self.l, self.top, self.bottom = l, top, bottom
        self.width = RES_WIDTH
        self.height = l + 2 * RES_HEAD

    def leaving(self):
        return [(self.bottom, False), (self.top, True)]

    def draw(self, canvas, x0, y0):
        x1 = x0 + RES_WIDTH
        y1 = y0 + self.height
        canvas.rect(POLY, x0, y0, x1, y1)
        canvas.rect(POLY_RES, x0, y0 + RES_HEAD, x1, y1 - RES_HEAD)
        canvas.rect(RPM, x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)
        canvas.rect(PSDM, x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)
        canvas.rect(NPC, x0 - 0.095, y0 - 0.095, x1 + 0.095, y1 + 0.095)
        pins = []
        for head, net, up in ((y0, self.bottom, False), (y1 - RES_HEAD, self.top, True)):
            slot = head + 0.08 if not up else head
            for k in range(8):
                sx = x0 + 0.285 + k * 0.71
                canvas.rect(LICON, sx, slot, sx + 0.19, slot + 2.0)
            li0 = y0 if not up else y1 - 2.16
            canvas.rect(LI, x0, li0, x1, li0 + 2.16)
            canvas.cuts(MCON, x0 + 0.08, li0 + 0.1, x1 - 0.08, li0 + 2.06, MCON_PITCH)
            canvas.rect(MET1, x0 + 0.02, li0 + 0.06, x1 - 0.02, li0 + 2.1)
            pins.append(Pin(net, x0 + RES_WIDTH / 2, li0 + 1.08, up))
        return pins

    def extent(self):
        return 0.0, self.height


# ------------------------------------------------------------------------------
# Rows, groups and the bus
# ------------------------------------------------------------------------------
def channel_span(tracks):
    return CHANNEL_CLEAR + tracks * TRACK_PITCH if tracks else 0.0


class Channel:
    """Metal 2 tracks of the nets that leave one side of a row."""

    def __init__(self, nets, base, up):
        self.nets = nets
        self.y = {}
        for i, net in enumerate(nets):
            offset = CHANNEL_CLEAR + i * TRACK_PITCH
            self.y[net] = base + offset if up else base - offset
        self.span = channel_span(len(nets))
        self.reach = {}

    def connect(self, canvas, pin):
        y = self.y[pin.net]
        canvas.rect(MET1, pin.x - 0.115, min(pin.y, y), pin.x + 0.115, max(pin.y, y))
        canvas.via1(pin.x, y)
        low, high = self.reach.get(pin.net, (pin.x, pin.x))
        self.reach[pin.net] = (min(low, pin.x), max(high, pin.x))


def row_nets(units, extra_down=()):
    """Nets of the channels below and above a row, each in order of first use."""
    pins = dict.fromkeys(pin for unit in units for pin in unit.leaving())
    down = list(extra_down) + [net for net, up in pins if not up and net not in extra_down]
    return down, [net for net, up in pins if up]


def draw_row(canvas, units, x0, y0, extra_down=()):
    """Places units left to right above the row's lower channel, from y0 up.

    Returns the row's two channels, its top, its width and the bottom of its
    diffusion.
    """
    low, high = 0.0, 0.0
    for unit in units:
        bottom, top = unit.extent()
        low, high = min(low, bottom), max(high, top)

    down, up = row_nets(units, extra_down)
    base = y0 + channel_span(len(down)) - low
    below = Channel(down, base + low, False)

    pins = []
    x = x0
    for unit in units:
        pins += unit.draw(canvas, x, base)
        x += unit.width + (RES_GAP if unit.kind == "r" else UNIT_GAP)
    above = Channel(up, base + high, True)
    for pin in pins:
        (above if pin.up else below).connect(canvas, pin)
    return [below, above], base + high + above.span, x - x0, base


class Group:
    """Rows in one well, inside the tap rings that the well needs.

    well is "p" (substrate, vssa ring), "n" (n-well tied to body, vssa ring
    outside) or "iso" (p-well over deep n-well tied to body, n-well ring at
    vdda, vssa ring outside).
    """

    def __init__(self, name, well, body, rows):
        self.name, self.well, self.body, self.rows = name, well, body, rows
        self.ring_nets = [body] + {"p": [], "n": ["vssa"], "iso": ["vdda", "vssa"]}[well]

    def depth(self):
        """Distance from the group's edge to its first ring's inner edge."""
        return {"p": RING, "n": 2 * RING + 1.9, "iso": 6.01 + RING}[self.well] + RING_CLEAR

    def draw(self, canvas, x0, y0):
        depth = self.depth()
        y = y0 + depth
        channels = []
        width = 0.0
        strips = []
        for i, row in enumerate(self.rows):
            extra = self.ring_nets if i == 0 else []
            row_channels, y, row_width, base = draw_row(canvas, row, x0 + depth + RING_CLEAR, y,
                                                        extra_down=extra)
            channels += row_channels
            width = max(width, row_width)
            if row[0].kind != "r":
                strips.append(base - STRIP_CLEAR - RING)
        box = (x0 + depth - RING_CLEAR, y0 + depth - RING_CLEAR,
               x0 + depth + width + RING_CLEAR, y + RING_CLEAR)

        # A tap strip under every row keeps each diffusion near its body tie.
        kind = "n" if self.well == "n" else "p"
        for bottom in strips:
            draw_strip(canvas, (box[0], bottom, box[2], bottom + RING), kind)
        self.draw_rings(canvas, box, channels)
        self.width = width + 2 * depth
        self.height = y + depth - y0
        return channels

    def draw_rings(self, canvas, box, channels):
        ring0 = grow(box, RING)
        rings = [(self.body, "p" if self.well in ("p", "iso") else "n", ring0)]
        if self.well == "n":
            canvas.rect(NWELL, *grow(ring0, 0.4))
            rings.append(("vssa", "p", grow(ring0, 1.9 + RING)))
        elif self.well == "iso":
            canvas.rect(DNWELL, *grow(ring0, 3.0))
            hole, outer = grow(ring0, 1.7), grow(ring0, 4.1)
            for part in frame(outer, hole):
                canvas.rect(NWELL, *part)
            rings.append(("vdda", "n", grow(ring0, 2.71)))
            rings.append(("vssa", "p", grow(ring0, 6.01)))
        for net, kind, outer in rings:
            draw_ring(canvas, outer, kind)
            channel = next(c for c in channels if net in c.y)
            x, y = outer[0] + RING / 2, channel.y[net]
            canvas.rect(MCON, x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)
            canvas.via1(x, y)
            low, high = channel.reach.get(net, (x, x))
            channel.reach[net] = (min(low, x), high)


def grow(box, d):
    return box[0] - d, box[1] - d, box[2] + d, box[3] + d


def frame(outer, hole):
    """Four rectangles covering outer minus hole."""
    return ((outer[0], outer[1], outer[2], hole[1]), (outer[0], hole[3], outer[2], outer[3]),
            (outer[0], hole[1], hole[0], hole[3]), (hole[2], hole[1], outer[2], hole[3]))


def draw_strip(canvas, box, kind):
    canvas.rect(TAP, *box)
    canvas.rect(PSDM if kind == "p" else NSDM, *grow(box, 0.125))
    canvas.rect(LI, box[0] - 0.2, box[1] + 0.04, box[2] + 0.2, box[3] - 0.04)
    canvas.cuts(LICON, box[0] + 0.5, box[1] + 0.12, box[2] - 0.5, box[3] - 0.12, 0.5)


def draw_ring(canvas, outer, kind):
    """A tap ring of width RING, p+ or n+, with li and contacts along it."""
    implant = PSDM if kind == "p" else NSDM
    hole = grow(outer, -RING)
    for part in frame(outer, hole):
        canvas.rect(TAP, *part)
    for part in frame(grow(outer, 0.125), grow(hole, -0.125)):
        canvas.rect(implant, *part)
    for part in frame(grow(outer, -0.04), grow(hole, 0.04)):
        canvas.rect(LI, *part)
    x0, y0, x1, y1 = outer
    for sx0, sy0, sx1, sy1 in ((x0, y0, x1, y0 + RING), (x0, y1 - RING, x1, y1)):
        canvas.cuts(LICON, sx0 + 0.5, sy0 + 0.12, sx1 - 0.5, sy1 - 0.12, 0.5)
    for sx0, sy0, sx1, sy1 in ((x0, y0, x0 + RING, y1), (x1 - RING, y0, x1, y1)):
        canvas.cuts(LICON, sx0 + 0.12, sy0 + 0.5, sx1 - 0.12, sy1 - 0.5, 0.5)


# ------------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------------
PORTS = ["vdda", "vssa", "inp", "inn", "xp", "xn", "ap", "an", "ibn", "ibp", "refn", "refp",
         "vcn", "vcp", "dn3", "dp3", "sna", "snb", "spa", "spb", "lp"]

# Bus order, left to right. Supplies stand between the inputs and x.
BUS_ORDER = ["inp", "inn", "vssa", "lp", "lpb", "refn", "refp", "sna", "snb", "spa", "spb",
             "sn", "sp", "dn3", "dp3", "ibn", "ibp", "gf", "sgf1", "ngf", "fna", "fnb", "fpa",
             "fpb", "vcn", "vcp", "ta", "tb", "tva", "tvb", "sfa", "sfb", "nfa", "nfb", "an",
             "ap", "vdda", "xp", "xn"]


def n(w, l, nf, d, g, s):
    return Mos("n", w, l, nf, d, g, s)


def p(w, l, nf, d, g, s):
    return Mos("p", w, l, nf, d, g, s)


def groups():
    """The matched groups left and right of the bus, rows from the bottom up."""
    # NMOS pair and switch, cross-coupled in two rows, dummies at the ends
    na = n(3.4, 8.2, 1, "fpb", "inp", "sna")
    nb = n(3.4, 8.2, 1, "fpa", "inn", "snb")
    ns = n(7, 2, 2, "dp3", "refn", "sn")
    nd = n(3.4, 8.2, 1, "sn", "sn", "sn")
    nsd = n(7, 2, 2, "sn", "sn", "sn")
    n_pair = Group("n_pair", "iso", "sn", [
        [nsd, ns, ns, ns, ns, nsd],
        [nd, na, nb, nb, na, nd],
        [nd, nb, na, na, nb, nd]])

    # PMOS pair and switch
    pa = p(8.25, 7, 1, "fnb", "inp", "spa")
    pb = p(8.25, 7, 1, "fna", "inn", "spb")
    ps = p(12.5, 2, 2, "dn3", "refp", "sp")
    pd = p(8.25, 7, 1, "sp", "sp", "sp")
    psd = p(12.5, 2, 2, "sp", "sp", "sp")
    p_pair = Group("p_pair", "n", "sp", [
        [psd, ps, ps, ps, ps, psd],
        [pd, pa, pb, pb, pa, pd],
        [pd, pb, pa, pa, pb, pd]])

    # NMOS tail mirror (unit in the middle of its three copies), tail and
    # reference, fold sources around their reference, cascodes. The copy
    # finger right of the unit is the half copy that lp opens. Its switch
    # has n3s on its source strips, so that n3s stays in the channel under
    # the row. The switches that short the low-power fold degeneration sit
    # at the end of the short tail row.
    nmu = n(4, 2, 1, "dn3", "dn3", "vssa")
    nmc = n(4.665, 2, 1, "sn", "dn3", "vssa")
    nms = n(4.665, 2, 1, "sn", "dn3", "n3s")
    nls = n(3.335, 0.5, 3, "vssa", "lpb", "n3s")
    nib = n(0.5, 0.5, 1, "lpb", "lp", "vssa")
    nr = n(4, 2, 1, "ibn", "ibn", "vssa")
    nt = n(4, 2, 1, "sn", "ibn", "vssa")
    n4 = n(4, 2, 1, "vssa", "vssa", "vssa")
    fa = n(12, 2, 9, "fna", "gf", "sfa")
    fb = n(12, 2, 9, "fnb", "gf", "sfb")
    fr = n(12, 2, 3, "gf", "gf", "sgf1")
    fd = n(12, 2, 2, "vssa", "vssa", "vssa")
    ca = n(12, 1, 3, "an", "vcn", "fna")
    cb = n(12, 1, 3, "xn", "vcn", "fnb")
    cd = n(12, 1, 2, "vssa", "vssa", "vssa")
    fla = n(4, 0.5, 10, "nfa", "lpb", "vssa")
    flb = n(4, 0.5, 10, "nfb", "lpb", "vssa")
    flr = n(3.325, 0.5, 4, "ngf", "lpb", "vssa")
    n_sub = Group("n_sub", "p", "vssa", [
        [n4, nmc, nmc, nmc, nmu, nmu, nms, nmc, nmc, n4, nls, nib],
        [n4, nr, nt, nt, nr, n4, fla, flb, flr],
        [fd, fr, fa, fb, fb, fa, fr, fd],
        [cd, ca, cb, cb, ca, cd]])

    # PMOS tail mirror, references, cascodes and the top mirror. The outer
    # copy pair is the one that lp opens, so the copies left on sit beside
    # the unit. The top mirror's low-power switches share the lp track of
    # the mirror row.
    pmu = p(10, 2, 2, "dp3", "dp3", "vdda")
    pmc = p(11.665, 2, 2, "sp", "dp3", "vdda")
    pms = p(11.665, 2, 2, "sp", "dp3", "p3s")
    pls = p(10, 0.5, 4, "vdda", "lp", "p3s")
    pib = p(1, 0.5, 1, "lpb", "lp", "vdda")
    pr = p(10, 2, 2, "ibp", "ibp", "vdda")
    pt = p(10, 2, 2, "sp", "ibp", "vdda")
    pf = p(10, 2, 2, "gf", "ibp", "vdda")
    p10 = p(10, 2, 2, "vdda", "vdda", "vdda")
    tca = p(15, 1, 6, "ap", "vcp", "fpa")
    tcb = p(15, 1, 6, "xp", "vcp", "fpb")
    tcd = p(15, 1, 2, "vdda", "vdda", "vdda")
    ta = p(18.75, 2.25, 4, "fpa", "ap", "ta")
    tb = p(18.75, 2.25, 4, "fpb", "ap", "tb")
    td = p(18.75, 2.25, 4, "vdda", "vdda", "vdda")
    tla = p(10, 0.5, 12, "tva", "lp", "vdda")
    tlb = p(10, 0.5, 12, "tvb", "lp", "vdda")
    p_sub = Group("p_sub", "n", "vdda", [
        [p10, pms, pmc, pmc, pmu, pmu, pmc, pmc, pms, p10, pls, pib, tla, tlb],
        [p10, pr, pt, pf, pf, pt, pr, p10],
        [tcd, tca, tcb, tcb, tca, tcd],
        [td, ta, tb, tb, ta, td],
        [td, tb, ta, ta, tb, td]])

    # Degeneration resistors, each side interleaved with the other. A series
    # pair is turned so that its middle node stays in one channel.
    def pair_side(a, b, a2, b2, common):
        return [Resistor(9, a, a2), Resistor(9, b, b2), Resistor(9, b, b2),
                Resistor(9, a, a2), Resistor(9, common, a2), Resistor(9, common, b2),
                Resistor(9, common, b2), Resistor(9, common, a2)]
    fold = [Resistor(52, "sfa", "sfa2"), Resistor(52, "sfb", "sfb2"),
            Resistor(52, "sfb", "sfb2"), Resistor(52, "sfa", "sfa2"),
            Resistor(52, "nfa", "sfa2"), Resistor(52, "nfb", "sfb2"),
            Resistor(52, "nfb", "sfb2"), Resistor(52, "nfa", "sfa2")]
    fold_ref = [Resistor(26, "sgf1", "sgf2"), Resistor(26, "sgf3", "sgf2"),
                Resistor(26, "sgf3", "sgf4"), Resistor(26, "sgf5", "sgf4"),
                Resistor(26, "sgf5", "sgf6"), Resistor(26, "ngf", "sgf6")]

    # low-power extensions of the fold and its reference
    fold_low = [Resistor(78, "nfa", "nfa3"), Resistor(78, "nfb", "nfb3"),
                Resistor(78, "vssa", "nfb3"), Resistor(78, "vssa", "nfa3")]
    fold_ref_low = [Resistor(78, "ngf", "ngf2"), Resistor(78, "ngf3", "ngf2"),
                    Resistor(78, "ngf3", "ngf4"), Resistor(78, "ngf5", "ngf4"),
                    Resistor(78, "ngf5", "ngf6"), Resistor(78, "vssa", "ngf6")]

    # Top mirror, with its low-power extensions placed A1 B1 B2 A2 A3 B3 in
    # the same row. The short cells fill the free height beside the long
    # ones, because a row of their own would make the resistors taller than
    # the transistors.
    top = [Resistor(106, "ta", "tam"), Resistor(106, "tb", "tbm"),
           Resistor(106, "tb", "tbm"), Resistor(106, "ta", "tam"),
           Resistor(106, "ta", "tam"), Resistor(106, "tb", "tbm"),
           Resistor(106, "tb", "tbm"), Resistor(106, "ta", "tam"),
           Resistor(106, "tva", "tam"), Resistor(106, "tvb", "tbm"),
           Resistor(106, "tvb", "tbm"), Resistor(106, "tva", "tam"),
           Resistor(106, "tva", "tam"), Resistor(106, "tvb", "tbm"),
           Resistor(106, "tvb", "tbm"), Resistor(106, "tva", "tam")]
    top_low = [Resistor(55, "tva2", "tva"), Resistor(55, "tvb2", "tvb"),
               Resistor(55, "tvb2", "tvb3"), Resistor(55, "tva2", "tva3"),
               Resistor(55, "vdda", "tva3"), Resistor(55, "vdda", "tvb3")]
    resistors = Group("resistors", "p", "vssa", [
        pair_side("sna", "snb", "sna2", "snb2", "sn") + pair_side("spa", "spb", "spa2", "spb2", "sp"),
        fold + fold_ref,
        fold_low + fold_ref_low,
        top + top_low])
    return [n_sub, n_pair, p_pair, p_sub], [resistors]


def build(name="input_core"):
    canvas = Canvas(name)
    left, right = groups()

    # transistors left of the bus, from the bottom up
    channels = []
    y = 0.0
    width = 0.0
    for group in left:
        channels += group.draw(canvas, 0.0, y)
        y += group.height + 1.0
        width = max(width, group.width)
    height = y - 1.0

    # nets that leave their channel, and every port, reach the bus
    seen = {}
    for nets in [channel.nets for channel in channels] + planned_nets(right):
        for net in nets:
            seen[net] = seen.get(net, 0) + 1
    bused = [net for net in BUS_ORDER if seen.get(net, 0) > 1 or net in PORTS]
    missing = [net for net in seen if (seen[net] > 1 or net in PORTS) and net not in bused]
    if missing:
        raise SystemExit(f"input_core.py: nets without a bus line: {missing}")
    bus_x = {net: width + 2.0 + i * BUS_PITCH for i, net in enumerate(bused)}
    bus_right = width + 2.0 + len(bused) * BUS_PITCH + 1.0

    # resistors right of the bus
    y = 0.0
    right_width = 0.0
    right_channels = []
    for group in right:
        right_channels += group.draw(canvas, bus_right, y)
        y += group.height + 1.0
        right_width = max(right_width, group.width)
    height = max(height, y - 1.0)

    # Tracks from the right cross the bus on metal 4, because metal 2 there
    # is taken by the tracks from the left at the same heights.
    span = {}
    turn = bus_right - 0.6
    for channel in right_channels:
        for net in channel.nets:
            if net in bus_x and net in channel.reach:
                y = channel.y[net]
                low, high = channel.reach[net]
                canvas.rect(MET2, turn - 0.16, y - TRACK / 2, high + 0.16, y + TRACK / 2)
                canvas.via2(turn, y)
                canvas.via3(turn, y)
                canvas.rect(MET3, turn - 0.25, y - 0.25, turn + 0.25, y + 0.25)
                canvas.via3(bus_x[net], y)
                canvas.rect(MET4, bus_x[net] - 0.2, y - 0.2, turn + 0.2, y + 0.2)
                bottom, top = span.get(net, (y, y))
                span[net] = (min(bottom, y), max(top, y))
                del channel.reach[net]
    channels += right_channels

    for channel in channels:
        for net in channel.nets:
            y = channel.y[net]
            low, high = channel.reach.get(net, (None, None))
            if low is None:
                continue
            if net in bus_x:
                x = bus_x[net]
                low, high = min(low, x), max(high, x)
                canvas.via2(x, y)
                bottom, top = span.get(net, (y, y))
                span[net] = (min(bottom, y), max(top, y))
            canvas.rect(MET2, low - 0.16, y - TRACK / 2, high + 0.16, y + TRACK / 2)
            if net not in bus_x and net not in canvas.labelled:
                canvas.label(MET2_LABEL, net, (low + high) / 2, y)
                canvas.labelled.add(net)
    for net, x in bus_x.items():
        bottom, top = span[net]
        canvas.rect(MET3, x - BUS / 2, bottom - 0.2, x + BUS / 2, height)
        canvas.label(MET3_LABEL, net, x, height - 0.5)

    edge = bus_right + right_width
    canvas.rect(HVI, -0.5, -0.5, edge + 0.5, height + 0.5)
    canvas.rect(BOUNDARY, -0.5, -0.5, edge + 0.5, height + 0.5)
    return canvas.cell


def planned_nets(groups):
    """Nets of every channel that the groups will have, before they are drawn."""
    nets = []
    for group in groups:
        for i, row in enumerate(group.rows):
            nets += row_nets(row, group.ring_nets if i == 0 else ())
    return nets


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="build/gds/input_core.gds")
    args = parser.parse_args()
    library = gdstk.Library("input_core", unit=1e-6, precision=1e-9)
    library.add(build())
    out = pathlib.Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(out)
    print(f"input_core.py: wrote {out}")


if __name__ == "__main__":
    main()
