#!/usr/bin/env python3
import sys
from pathlib import Path

import gdstk

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via": (68, 44), "m2": (69, 20),
    "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "hvtp": (78, 44), "npc": (95, 20),
}
LABELS = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}
GRID = 0.005

# device variants: diffusion implant, well, threshold layer
KINDS = {
    "nfet_01v8": ("nsdm", None, None),
    "nfet_01v8_lvt": ("nsdm", None, "lvtn"),
    "pfet_01v8": ("psdm", "nwell", None),
    "pfet_01v8_lvt": ("psdm", "nwell", "lvtn"),
    "pfet_01v8_hvt": ("psdm", "nwell", "hvtp"),
}

SD = 0.30      # source and drain strip, one contact column with 0.065 to the gates
M1W = 0.26     # metal-1 strip, wide enough for a via
BAR = 0.33     # gate bar, one contact row with 0.08 enclosure
GAP = 0.27     # diffusion to gate bar


def snap(v):
    return round(round(v / GRID) * GRID, 3)


def rect(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), *LAYERS[layer]))
    return (x0, y0, x1, y1)


def square(cell, layer, x, y, size):
    return rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def row(a, b, size, space, margin):
    """centres of as many cuts of `size` at `space` as fit between a and b, centred"""
    n = max(1, int((b - a - 2 * margin - size) // (size + space)) + 1)
    span = n * size + (n - 1) * space
    start = (a + b - span) / 2 + size / 2
    return [start + k * (size + space) for k in range(n)]


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=LABELS[layer][0], texttype=LABELS[layer][1]))


def via12(cell, x, y):
    square(cell, "via", x, y, 0.15)


def via23(cell, x, y):
    square(cell, "via2", x, y, 0.2)
    rect(cell, "m2", x - 0.14, y - 0.185, x + 0.14, y + 0.185)
    rect(cell, "m3", x - 0.185, y - 0.2, x + 0.185, y + 0.2)


def via13(cell, x, y):
    rect(cell, "m1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    via12(cell, x, y)
    via23(cell, x, y)


def via34(cell, x, y):
    rect(cell, "m3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    square(cell, "via3", x, y, 0.2)
    rect(cell, "m4", x - 0.3, y - 0.3, x + 0.3, y + 0.3)


def m1v(cell, x, y0, y1):
    rect(cell, "m1", x - 0.13, min(y0, y1) - 0.16, x + 0.13, max(y0, y1) + 0.16)


def m2h(cell, y, x0, x1, half=0.13):
    rect(cell, "m2", min(x0, x1) - 0.16, y - half, max(x0, x1) + 0.16, y + half)


def m3v(cell, x, y0, y1):
    rect(cell, "m3", x - 0.185, min(y0, y1) - 0.2, x + 0.185, max(y0, y1) + 0.2)


def strap(cell, xs, y, h=0.3, x0=None, x1=None):
    """metal-2 strap across strips, a via at each strip it joins"""
    for x in xs:
        via12(cell, x, y)
    left = min(xs) - 0.16 if x0 is None else x0
    right = max(xs) + 0.16 if x1 is None else x1
    rect(cell, "m2", left, y - h / 2, right, y + h / 2)


class Mos:
    """nf gate fingers of w x l, strips alternating source and drain from the left,
    one gate bar above (or below) the diffusion carrying poly, li and metal 1"""

    def __init__(self, cell, kind, x, y, w, l, nf=1, bar="top", dummy_ends=False):
        implant, well, vt = KINDS[kind]
        self.kind, self.w, self.l, self.nf = kind, w, l, nf
        pitch = l + SD
        width = nf * l + (nf + 1) * SD
        self.x0, self.y0, self.x1, self.y1 = x, y, x + width, y + w
        rect(cell, "diff", x, y, x + width, y + w)
        self.strips = [x + SD / 2 + k * pitch for k in range(nf + 1)]

        # contacts down each strip
        for sx in self.strips:
            ys = row(y, y + w, 0.17, 0.17, 0.06)
            for cy in ys:
                square(cell, "licon", sx, cy, 0.17)
            ly0, ly1 = ys[0] - 0.165, ys[-1] + 0.165
            rect(cell, "li", sx - 0.085, ly0, sx + 0.085, ly1)
            ms = row(ly0, ly1, 0.17, 0.19, 0.0)
            for cy in ms:
                square(cell, "mcon", sx, cy, 0.17)
            my0 = min(ms[0] - 0.145, y + w / 2 - 0.16)
            my1 = max(ms[-1] + 0.145, y + w / 2 + 0.16)
            rect(cell, "m1", sx - M1W / 2, my0, sx + M1W / 2, my1)

        # gate fingers and bar
        gx = [x + SD + k * pitch for k in range(nf)]
        if bar == "top":
            b0, b1 = y + w + GAP, y + w + GAP + BAR
            f0, f1 = y - 0.13, b1
        else:
            b0, b1 = y - GAP - BAR, y - GAP
            f0, f1 = b0, y + w + 0.13
        for g in gx:
            rect(cell, "poly", g, f0, g + l, f1)
        rect(cell, "poly", x + SD, b0, x + width - SD, b1)
        if nf == 1 and l < 0.27:
            # a short single gate cannot enclose its bar contact, so the poly is widened there
            rect(cell, "poly", x + width / 2 - 0.135, b0, x + width / 2 + 0.135, b1)
        cuts = row(x + SD, x + width - SD, 0.17, 0.25, 0.05)
        for cx in cuts:
            square(cell, "licon", cx, (b0 + b1) / 2, 0.17)
            square(cell, "mcon", cx, (b0 + b1) / 2, 0.17)
        rect(cell, "npc", cuts[0] - 0.185, b0 - 0.02, cuts[-1] + 0.185, b1 + 0.02)
        rect(cell, "li", cuts[0] - 0.165, (b0 + b1) / 2 - 0.085, cuts[-1] + 0.165, (b0 + b1) / 2 + 0.085)
        rect(cell, "m1", min(cuts[0] - 0.145, x + width / 2 - 0.2), (b0 + b1) / 2 - 0.165,
             max(cuts[-1] + 0.145, x + width / 2 + 0.2), (b0 + b1) / 2 + 0.165)
        self.gate_y = (b0 + b1) / 2
        self.gate_x = (cuts[0] + cuts[-1]) / 2
        self.bar = (cuts[0] - 0.145, cuts[-1] + 0.145)

        # implants and well
        top = max(f1, y + w) if bar == "top" else y + w + 0.13
        bot = y - 0.13 if bar == "top" else b0
        rect(cell, implant, x - 0.125, y - 0.125, x + width + 0.125, y + w + 0.125)
        if vt:
            rect(cell, vt, x - 0.18, bot - 0.18, x + width + 0.18, top + 0.18)
        if well:
            rect(cell, well, x - 0.18, bot - 0.2, x + width + 0.18, top + 0.2)
        self.top, self.bottom = top, bot

    def sources(self):
        return self.strips[0::2]

    def drains(self):
        return self.strips[1::2]


def tap(cell, kind, x0, y0, x1, y1, well=False):
    """substrate (p) or n-well (n) tap strip with contacts to metal 1"""
    implant = "psdm" if kind == "p" else "nsdm"
    rect(cell, "tap", x0, y0, x1, y1)
    rect(cell, implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    cy = (y0 + y1) / 2
    xs = row(x0, x1, 0.17, 0.17, 0.12)
    for cx in xs:
        square(cell, "licon", cx, cy, 0.17)
    rect(cell, "li", xs[0] - 0.165, cy - 0.085, xs[-1] + 0.165, cy + 0.085)
    ms = row(xs[0] - 0.165, xs[-1] + 0.165, 0.17, 0.19, 0.0)
    for cx in ms:
        square(cell, "mcon", cx, cy, 0.17)
    rect(cell, "m1", ms[0] - 0.145, cy - 0.145, ms[-1] + 0.145, cy + 0.145)
    if well:
        rect(cell, "nwell", x0 - 0.18, y0 - 0.18, x1 + 0.18, y1 + 0.18)
    return cy


def tap_column(cell, kind, x0, y0, x1, y1, clear=0.6):
    """a tap running up, its contacts `clear` of both ends where it meets a tap strip"""
    rect(cell, "tap", x0, y0, x1, y1)
    rect(cell, "psdm" if kind == "p" else "nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    cx = (x0 + x1) / 2
    ys = row(y0 + clear, y1 - clear, 0.17, 0.17, 0.0)
    for cy in ys:
        square(cell, "licon", cx, cy, 0.17)
    rect(cell, "li", cx - 0.085, ys[0] - 0.165, cx + 0.085, ys[-1] + 0.165)
    ms = row(ys[0] - 0.165, ys[-1] + 0.165, 0.17, 0.19, 0.0)
    for cy in ms:
        square(cell, "mcon", cx, cy, 0.17)
    rect(cell, "m1", cx - 0.145, ms[0] - 0.145, cx + 0.145, ms[-1] + 0.145)


def mim(cell, x, y, side):
    """one cap_mim_m3_1 unit: metal-3 bottom plate, top plate through via3 to metal 4"""
    rect(cell, "m3", x - 0.14, y - 0.14, x + side + 0.14, y + side + 0.14)
    rect(cell, "capm", x, y, x + side, y + side)
    for cx in row(x, x + side, 0.2, 0.2, 0.14):
        for cy in row(y, y + side, 0.2, 0.2, 0.14):
            square(cell, "via3", cx, cy, 0.2)
    rect(cell, "m4", x + 0.075, y + 0.075, x + side - 0.075, y + side - 0.075)

OTA_HVT = "pfet_01v8_hvt"
OTA_EDGE = -21.0     # port stubs end here
OTA_RAIL = -19.5     # vdd and vss rails on metal 1
OTA_RIGHT = 19.2     # right end of the taps

# bottom edge of each row
OTA_Y_TAP0 = 0.0
OTA_Y_DEGB = 1.2
OTA_Y_DEGA = 13.2
OTA_Y_TAP1 = 23.4
OTA_Y_MIR = 24.6
OTA_Y_TAP2 = 31.8
OTA_Y_NCAS = 33.0
OTA_Y_TAP3 = 49.2
OTA_Y_NWELL = 50.2
OTA_Y_NTAP0 = 50.6
OTA_Y_PCAS = 52.0
OTA_Y_NTAP1 = 83.2
OTA_Y_LOW = 84.8
OTA_Y_NTAP2 = 101.0
OTA_Y_UP = 102.6
OTA_Y_NTAP3 = 118.8
OTA_Y_TAIL = 120.4
OTA_Y_NTAP4 = 141.0

# The pair is drawn in two rows of 15 um fingers with a well tap between them, because the middle
# of a 30 um finger lies more than 15 um from any tap (LU.3). Each letter is a two-finger unit
# around one drain, and the rows are cross-coupled.
OTA_UPPER = "ABBAABBAABBA"
OTA_LOWER = "BAABBAABBAAB"
OTA_X_PAIR = -17.05










def port(cell, name, x, y):
    """metal-2 stub from a metal-1 point out to the cell's left edge"""
    via12(cell, x, y)
    rect(cell, "m2", OTA_EDGE, y - 0.15, x + 0.16, y + 0.15)
    label(cell, "m2", name, OTA_EDGE + 0.1, y)




def pair_row(cell, y, pattern):
    """one row of the pair, A gates joined above the row and B gates below"""
    dummies = [Mos(cell, OTA_HVT, OTA_X_PAIR + dx, y, 15, 1, nf=1, bar="bottom") for dx in (0, 32.5)]
    units = []
    for k, side in enumerate(pattern):
        bar = "top" if side == "A" else "bottom"
        units.append(Mos(cell, OTA_HVT, OTA_X_PAIR + 1.3 + 2.6 * k, y, 15, 1, nf=2, bar=bar))
    rect(cell, "hvtp", OTA_X_PAIR - 0.18, y - 0.78, -OTA_X_PAIR + 0.18, y + 15.78)

    # each dummy's gate goes to its outer strip, because LVS drops a dummy only when
    # gate, drain and source share one net
    for d, outer in ((dummies[0], dummies[0].strips[0]), (dummies[1], dummies[1].strips[-1])):
        rect(cell, "m1", outer - 0.13, d.gate_y - 0.165, outer + 0.13, y + 0.3)
        rect(cell, "m1", min(outer - 0.13, d.bar[0]), d.gate_y - 0.165, max(outer + 0.13, d.bar[1]),
             d.gate_y + 0.165)

    a = [u for u, s in zip(units, pattern) if s == "A"]
    b = [u for u, s in zip(units, pattern) if s == "B"]
    for group in (a, b):
        rect(cell, "m1", group[0].bar[0], group[0].gate_y - 0.165, group[-1].bar[1], group[0].gate_y + 0.165)

    # straps: d1 and d2 over the same span, source near the top
    d1 = [u.drains()[0] for u in a]
    d2 = [u.drains()[0] for u in b]
    span = dict(x0=OTA_X_PAIR + 2.59, x1=-OTA_X_PAIR - 2.59)
    strap(cell, d1, y + 2, **span)
    strap(cell, d2, y + 3, **span)
    strap(cell, [OTA_X_PAIR + 0.15 + 1.3 * j for j in [0] + list(range(1, 27, 2)) + [26]], y + 13, h=0.5)
    return a, b


def draw_ota(lib):
    c = lib.new_cell("ota")

    # degeneration, 2 x 2 cross-coupled: 7A 8A over 8B 7B
    deg = {}
    for key, y, x in (("7A", OTA_Y_DEGA, -16.6), ("8A", OTA_Y_DEGA, 1.0),
                      ("8B", OTA_Y_DEGB, -16.6), ("7B", OTA_Y_DEGB, 1.0)):
        deg[key] = Mos(c, "nfet_01v8", x, y, 9, 15, nf=1, bar="top")
    for left, right in (("7A", "8A"), ("8B", "7B")):
        gy = deg[left].gate_y
        rect(c, "m1", -17.7, gy - 0.165, deg[right].bar[1], gy + 0.165)
    outer, inner = -16.45, 1.15
    mid_a, mid_b = OTA_Y_DEGA + 4.5, OTA_Y_DEGB + 4.5

    # vss strips of the lower row down to the tap
    for x in (outer, -outer):
        rect(c, "m1", x - 0.13, OTA_Y_TAP0 + 0.2, x + 0.13, OTA_Y_DEGB + 1)

    # r1b on metal 1 and 2, r2b on metal 3 where they cross
    rect(c, "m1", -inner - 0.13, 11.3, -inner + 0.13, OTA_Y_DEGA + 1)
    via12(c, -inner, 11.5)
    rect(c, "m2", -inner - 0.16, 11.35, inner + 0.16, 11.65)
    rect(c, "m2", inner - 0.16, mid_b - 0.16, inner + 0.16, 11.65)
    via12(c, inner, mid_b)
    via13(c, inner, mid_a)
    via13(c, -inner, mid_b)
    m3v(c, inner, 12.1, mid_a)
    rect(c, "m3", -inner - 0.2, 12.1, inner + 0.2, 12.5)
    m3v(c, -inner, mid_b, 12.5)

    # mirror, ABBA, one source and one drain strap each side
    mir = [Mos(c, "nfet_01v8_lvt", -15 + 7.7 * k, OTA_Y_MIR, 6, 3, nf=2, bar="top") for k in range(4)]
    a_units, b_units = (mir[0], mir[3]), (mir[1], mir[2])
    y_r1, y_r2, y_n1, y_n2 = OTA_Y_MIR + 0.7, OTA_Y_MIR + 1.6, OTA_Y_MIR + 4.4, OTA_Y_MIR + 5.3
    wide = dict(x0=outer - 0.16, x1=-outer + 0.16)
    strap(c, [x for m in a_units for x in m.sources()], y_r1, **wide)
    strap(c, [x for m in b_units for x in m.sources()], y_r2, **wide)
    strap(c, [m.drains()[0] for m in a_units], y_n1)
    strap(c, [m.drains()[0] for m in b_units], y_n2, x0=mir[0].drains()[0] - 0.16,
          x1=mir[3].drains()[0] + 0.16)
    g_line = mir[0].gate_y
    rect(c, "m1", mir[0].bar[0], g_line - 0.165, mir[3].bar[1], g_line + 0.165)

    # mirror sources down to the degeneration
    via13(c, outer, mid_a)
    via13(c, -outer, mid_a)
    via23(c, outer, y_r1)
    via23(c, -outer, y_r2)
    m3v(c, outer, mid_a, y_r1)
    m3v(c, -outer, mid_a, y_r2)

    # nmos cascodes, side by side
    m5 = Mos(c, "nfet_01v8", -13.5, OTA_Y_NCAS, 15, 6, nf=2, bar="top")
    m6 = Mos(c, "nfet_01v8", 0.6, OTA_Y_NCAS, 15, 6, nf=2, bar="top")
    y_ns = OTA_Y_NCAS + 2
    strap(c, m5.sources(), y_ns)
    strap(c, m6.sources(), y_ns)
    x_n = 3.0
    via23(c, -x_n, y_ns)
    via23(c, -x_n, y_n1)
    m3v(c, -x_n, y_n1, y_ns)
    via23(c, x_n, y_ns)
    via23(c, x_n, y_n2)
    m3v(c, x_n, y_n2, y_ns)
    rect(c, "m1", -17.7, m5.gate_y - 0.165, m6.bar[1], m5.gate_y + 0.165)

    # vcn: the cascode and degeneration gates on one metal-3 line
    x_vcn = -17.5
    for y in (deg["8B"].gate_y, deg["7A"].gate_y, m5.gate_y):
        via13(c, x_vcn, y)
    m3v(c, x_vcn, deg["8B"].gate_y, m5.gate_y)
    port(c, "VCN", x_vcn, m5.gate_y)

    # substrate taps between the nmos rows
    tap(c, "p", -19.8, OTA_Y_TAP0, 73.0, OTA_Y_TAP0 + 0.41)
    for y in (OTA_Y_TAP1, OTA_Y_TAP2, OTA_Y_TAP3):
        tap(c, "p", -19.8, y, 17.8, y + 0.41)
    rect(c, "m1", OTA_RAIL - 0.25, OTA_Y_TAP0 + 0.06, OTA_RAIL + 0.25, OTA_Y_TAP3 + 0.35)
    label(c, "m1", "VSS", OTA_RAIL, 20)

    # pmos cascodes, mirrored: d1 and d2 strips face each other across a well tap
    m3 = Mos(c, "pfet_01v8", -17.8, OTA_Y_PCAS, 30, 3, nf=5, bar="top")
    m4 = Mos(c, "pfet_01v8", 1.0, OTA_Y_PCAS, 30, 3, nf=5, bar="top")
    y_d, y_o = OTA_Y_PCAS + 27, OTA_Y_PCAS + 3
    strap(c, m3.drains(), y_d)
    strap(c, m4.sources(), y_d)
    strap(c, m3.sources(), y_o)
    strap(c, m4.drains(), y_o)
    rect(c, "m1", m3.bar[0], m3.gate_y - 0.165, m4.bar[1], m3.gate_y + 0.165)
    port(c, "VCP", m3.bar[0] + 0.2, m3.gate_y)

    # g and out down to the nmos cascodes, g on to the mirror gates
    x_g = m5.drains()[0]
    y_g = OTA_Y_NCAS + 8
    via23(c, x_g, y_o)
    via13(c, x_g, y_g)
    via13(c, x_g, g_line)
    m3v(c, x_g, g_line, y_o)
    via23(c, -x_g, y_o)
    via13(c, -x_g, y_g)
    m3v(c, -x_g, y_g, y_o)

    # input pair, each input's two gate lines joined on metal 3
    up_a, up_b = pair_row(c, OTA_Y_UP, OTA_UPPER)
    low_a, low_b = pair_row(c, OTA_Y_LOW, OTA_LOWER)
    for x, top, bottom in ((-12.0, up_a[0].gate_y, low_a[0].gate_y), (12.0, up_b[0].gate_y, low_b[0].gate_y)):
        via13(c, x, top)
        via13(c, x, bottom)
        m3v(c, x, bottom, top)
    port(c, "INP", up_a[0].bar[0] + 0.2, up_a[0].gate_y)
    port(c, "INN", up_b[0].bar[0] + 0.2, up_b[0].gate_y)

    # d1 and d2 down to the pmos cascodes
    x_d = m3.drains()[1]
    for x, dy in ((x_d, 2), (-x_d, 3)):
        for y in (OTA_Y_UP + dy, OTA_Y_LOW + dy, y_d):
            via23(c, x, y)
        m3v(c, x, y_d, OTA_Y_UP + dy)

    # tail
    mt = Mos(c, "pfet_01v8", -11.65, OTA_Y_TAIL, 20, 2, nf=10, bar="bottom")
    y_ts = OTA_Y_TAIL + 2
    strap(c, mt.drains(), y_ts)
    for y in (y_ts, OTA_Y_UP + 13, OTA_Y_LOW + 13):
        via23(c, 0, y)
    m3v(c, 0, OTA_Y_LOW + 13, y_ts)
    for x in mt.sources():
        rect(c, "m1", x - 0.13, OTA_Y_TAIL + 19, x + 0.13, OTA_Y_NTAP4 + 0.2)
    port(c, "VBP", mt.bar[0] + 0.2, mt.gate_y)

    # n-well on vdd over every pfet, with taps between the rows and beside the cascodes
    for y in (OTA_Y_NTAP0, OTA_Y_NTAP1, OTA_Y_NTAP2, OTA_Y_NTAP3, OTA_Y_NTAP4):
        tap(c, "n", -19.8, y, OTA_RIGHT, y + 0.41)
    for x, top in ((-19.8, OTA_Y_NTAP1 + 0.41), (-0.205, OTA_Y_PCAS + 29.5), (OTA_RIGHT - 0.41, OTA_Y_NTAP1 + 0.41)):
        tap_column(c, "n", x, OTA_Y_NTAP0, x + 0.41, top)
    rect(c, "nwell", -20.0, OTA_Y_NWELL, OTA_RIGHT + 0.2, OTA_Y_NTAP4 + 0.59)
    rect(c, "m1", OTA_RAIL - 0.25, OTA_Y_NTAP0 + 0.06, OTA_RAIL + 0.25, OTA_Y_NTAP4 + 0.35)
    label(c, "m1", "VDD", OTA_RAIL, 100)

    # load, 3 x 2 mim units: top plates joined on metal 4, bottom plates on one metal-3 sheet
    side, space = 25.3, 1.5
    cx = [21.0, 21.0 + side + space]
    cy = [1.0 + k * (side + space) for k in range(3)]
    for x in cx:
        for y in cy:
            mim(c, x, y, side)
    rect(c, "m3", cx[0] - 0.14, OTA_Y_TAP0, cx[1] + side + 0.14, cy[2] + side + 0.14)
    for x in cx:
        rect(c, "m4", x + side / 2 - 1, cy[0] + 1, x + side / 2 + 1, cy[2] + side - 1)
    rect(c, "m4", cx[0] + 1, cy[1] + side / 2 - 1, cx[1] + side - 1, cy[1] + side / 2 + 1)
    for k in range(13):
        via13(c, 23.0 + 4.0 * k, OTA_Y_TAP0 + 0.205)

    # out on metal 4 from the cascode drains to the load
    via34(c, -x_g, y_g)
    rect(c, "m4", -x_g - 0.5, y_g - 0.5, cx[0] + 1, y_g + 0.5)
    label(c, "m4", "OUT", 12.0, y_g)
    return c


PITCH = 0.5    # channel track pitch
RISER = 0.75   # least distance between two metal-3 risers
















def width(l, nf):
    return nf * l + (nf + 1) * SD


def strips(x, l, nf):
    return [x + SD / 2 + k * (l + SD) for k in range(nf + 1)]


# small devices: name, kind, w, l, fingers, strip nets from the left, gate
N, P, PL = "nfet_01v8", "pfet_01v8", "pfet_01v8_lvt"
CENTRE = [
    ("XMS_DG", N, 1.0, 0.15, 1, ["XD", "XG"], "CAL"),
    ("XMS_PB", N, 0.42, 0.15, 1, ["MO", "XG"], "PRESET"),
    ("XMS_PA", N, 0.42, 0.15, 1, ["XG", "SKO"], "PRESET"),
    ("XMS_CAL", N, 2.0, 0.15, 1, ["MCD", "SKO"], "CAL"),
    ("XMS_SKIM", N, 2.0, 0.15, 1, ["SKB", "SKO"], "SKIM"),
]
LOGIC = [
    (("XNP1_MNA", N, 0.42, 0.15, 1, ["VSS", "P1N"], "PHI1"), ("XNP1_MPA", P, 1.68, 0.15, 1, ["VDD", "M"], "PHI1")),
    (("XNP1_MNB", N, 0.42, 0.15, 1, ["P1N", "VSS"], "PRESET"), ("XNP1_MPB", P, 1.68, 0.15, 1, ["M", "P1N"], "PRESET")),
    (("XIP1_MN", N, 0.42, 0.15, 1, ["VSS", "P1"], "P1N"), ("XIP1_MP", P, 0.84, 0.15, 1, ["VDD", "P1"], "P1N")),
    (("XIP1B_MN", N, 0.42, 0.15, 1, ["VSS", "P1B"], "P1"), ("XIP1B_MP", P, 0.84, 0.15, 1, ["VDD", "P1B"], "P1")),
    (("XIP2_MN", N, 0.42, 0.15, 1, ["VSS", "PHI2B"], "PHI2"), ("XIP2_MP", P, 0.84, 0.15, 1, ["VDD", "PHI2B"], "PHI2")),
    (("XIPR_MN", N, 0.42, 0.15, 1, ["VSS", "PRESETB"], "PRESET"), ("XIPR_MP", P, 0.84, 0.15, 1, ["VDD", "PRESETB"], "PRESET")),
    (("XIRG_MN", N, 0.42, 0.15, 1, ["VSS", "RANGEB"], "RANGE"), ("XIRG_MP", P, 0.84, 0.15, 1, ["VDD", "RANGEB"], "RANGE")),
]
# the switches on MEMG sit at the right end, next to its riser
SWITCHES = [
    (("XMR9N", N, 2.0, 0.5, 2, ["N9", "SKO", "N9"], "RANGE"), ("XMR9P", P, 2.0, 0.5, 2, ["N9", "SKO", "N9"], "RANGEB")),
    (("XMS2N", N, 0.84, 0.15, 1, ["SKO", "MEMF"], "PHI2"), ("XMS2P", PL, 0.84, 0.35, 1, ["SKO", "MEMF"], "PHI2B")),
    (("XMD2N", N, 0.42, 0.15, 1, ["MEMF", "MEMF"], "PHI2B"), ("XMD2P", PL, 0.42, 0.35, 1, ["MEMF", "MEMF"], "PHI2")),
    (("XMSPN", N, 0.42, 0.15, 1, ["VPRE", "MEMF"], "PRESET"), ("XMSPP", PL, 0.42, 0.35, 1, ["VPRE", "MEMF"], "PRESETB")),
    (("XMV9N", N, 0.42, 0.15, 1, ["VPRE", "G9"], "RANGEB"), ("XMV9P", PL, 0.42, 0.35, 1, ["VPRE", "G9"], "RANGE")),
    (("XMG9N", N, 0.42, 0.15, 1, ["G9", "MEMG"], "RANGE"), ("XMG9P", PL, 0.42, 0.35, 1, ["G9", "MEMG"], "RANGEB")),
    (("XMS1N", N, 0.84, 0.15, 1, ["MEMF", "MEMG"], "P1"), ("XMS1P", PL, 0.84, 0.35, 1, ["MEMF", "MEMG"], "P1B")),
    (("XMD1N", N, 0.42, 0.15, 1, ["MEMG", "MEMG"], "P1B"), ("XMD1P", PL, 0.42, 0.35, 1, ["MEMG", "MEMG"], "P1")),
]

# mirror and cascode rows
X0 = 1.2
UNIT = 22.1                       # 20.9 um of diffusion and a tap between units
ROLES = ["D"] + ["IN"] * 5 + ["OUT"] + ["IN"] * 5 + ["D"]
XEND = X0 + 12 * UNIT + width(10, 2)
CX = X0 + 6 * UNIT + width(10, 2) / 2     # drain of the output unit
Y_MIR, Y_TAP2, Y_CAS, Y_TAP3 = 1.0, 38.2, 39.3, 50.5
Y_XD, Y_MO, Y_XDC, Y_MOC, Y_MCD = 19.0, 15.0, 40.5, 42.0, 45.0

# memory column and its cascodes
XM, YM, MPITCH = 213.0, 60.0, 2.2
MEMORY = ["D"] + ["9"] * 4 + ["1"] + ["9"] * 5 + ["D"]
XCAS1, XCAS9, YCAS = XM + 21.6, XM + 26.2, 66.0

# memory capacitors: C1, C2, C0 from the left
C_BIG, C_SMALL, C_GAP = 22.21, 4.85, 1.6
XC1 = 157.0
XC2 = XC1 + C_BIG + C_GAP
XC0 = XC2 + C_SMALL + C_GAP
X_MEMF = XC2 + C_SMALL / 2
X_MEMG = 191.5
X_SHIELD = 190.3                  # between the last gate drops and the MEMG riser
X_G9 = 192.7

# risers that leave the channels: net, x, lowest point, channels landed on, goes on up
FIXED = [
    ("XD", CX - 16.3, Y_XD, ["n"], False),
    ("MO", CX - 4.0, Y_MO, ["n"], False),
    ("MCD", CX, Y_MCD, ["n"], False),
    ("XG", CX + 4.5, Y_MIR + 36 + GAP + BAR / 2, ["n"], False),
    ("MEMF", X_MEMF, None, ["n", "p"], True),
    ("MEMG", X_MEMG, None, ["n", "p"], True),
    ("VDDSK", X_SHIELD, None, ["n", "p"], True),
    ("G9", X_G9, None, ["n", "p"], False),
    ("G9", XM + 10.3, None, ["n"], True),
    ("SKO", XCAS1 + 3.45, None, ["n"], True),
    ("N9", XCAS9 + 1.8, None, ["n"], True),
]
# tracks next to the rows for MEMG, G9 (MEMG in the high range) and MEMF, then VDDSK
# between them and the rest, since SKO and N9 swing at skim
NEAR = ["MEMG", "G9", "MEMF", "VDDSK"]


def place():
    rows = {"n": [], "p": []}
    x = 127.5
    for dev in CENTRE:
        rows["n"].append((dev, x))
        x += width(dev[3], dev[4]) + 1.2
    x = 149.0
    for n, p in LOGIC:
        rows["n"].append((n, x))
        rows["p"].append((p, x))
        x += 2.0
    # the p switches are set 1 um to the right, so that no two gate drops meet
    x = 166.0
    for n, p in SWITCHES:
        rows["n"].append((n, x))
        rows["p"].append((p, x + 1.0))
        x += max(width(n[3], n[4]), width(p[3], p[4])) + 2.0
    pins = {"n": [], "g": [], "p": []}
    for side in "np":
        for (name, kind, w, l, nf, nets, gate), x in rows[side]:
            pins[side] += list(zip(nets, strips(x, l, nf)))
            pins["g"].append((gate, x + width(l, nf) / 2))
    return rows, pins


def risers(pins):
    order = {"n": 0, "g": 1, "p": 2}
    found = {}
    for ch, plist in pins.items():
        for net, x in plist:
            if net not in ("VSS", "VDD"):
                found.setdefault(net, set()).add(ch)
    out = list(FIXED)
    for net in sorted(found):
        chans = sorted(found[net], key=order.get)
        if len(chans) < 2 or any(r[0] == net and len(r[3]) > 1 for r in out):
            continue
        # at the drains, so that a logic output's tracks stay by its gate
        xs = sorted(x for ch in chans if ch != "g" for n, x in pins[ch] if n == net)
        for k in range(400):
            x = round(xs[len(xs) // 2] + (k + 1) // 2 * 0.05 * (1 if k % 2 else -1), 3)
            if x > X_SHIELD - 1.2 or any(abs(x - r[1]) < RISER for r in out):
                continue
            if all(abs(x - px) >= 0.45 for ch in chans for n, px in pins[ch] if n == net):
                break
        else:
            raise ValueError(f"no room for the riser of {net}")
        out.append((net, x, None, chans, False))
    return out


def tracks(plist, near=(), top=False):
    """net -> track of one channel, packed from the left; the `near` nets get a
    track each next to the row (the last tracks when the row is above)"""
    span = {}
    for net, x in plist:
        if net not in ("VSS", "VDD"):
            lo, hi = span.get(net, (x, x))
            span[net] = (min(lo, x), max(hi, x))
    ends, index = [], {}
    for net, (lo, hi) in sorted(span.items(), key=lambda s: (s[1][0], s[0])):
        if net in near:
            continue
        k = next((k for k, end in enumerate(ends) if end + 0.8 < lo), len(ends))
        if k == len(ends):
            ends.append(0)
        ends[k] = hi
        index[net] = k
    near = [n for n in near if n in span]
    if top:
        index.update({n: len(ends) + len(near) - 1 - k for k, n in enumerate(near)})
    else:
        index = {n: k + len(near) for n, k in index.items()}
        index.update({n: k for k, n in enumerate(near)})
    return index, span, len(ends) + len(near)


def draw_skimmer(lib):
    cell = lib.new_cell("skimmer")

    # mirror row
    tap_y = tap(cell, "p", X0 - 1.2, 0.0, XEND + 1.2, 0.41)
    # latch-up wants a tap within 15 um of every diffusion, so one runs up each side of every unit
    for i in range(len(ROLES) + 1):
        x = X0 + i * UNIT - 0.6
        tap_column(cell, "p", x - 0.205, 0.41, x + 0.205, Y_MIR + 36.0, clear=0.2)
    mirror = []
    for i, role in enumerate(ROLES):
        m = Mos(cell, N, X0 + i * UNIT, Y_MIR, 36, 10, nf=2)
        mirror.append(m)
        s0, d, s1 = m.strips
        for sx in (s0, s1, d) if role == "D" else (s0, s1):
            m1v(cell, sx, tap_y, Y_MIR + 1)
        if role == "D":
            rect(cell, "m1", s0 - 0.13, m.y1 - 0.5, m.bar[0] + 0.3, m.gate_y + 0.165)
        elif role == "IN":
            via12(cell, d, Y_XD)
        else:
            via12(cell, d, Y_MO)
            m2h(cell, Y_MO, d, CX - 4.0)
    m2h(cell, Y_XD, mirror[1].strips[1], mirror[11].strips[1])
    gy = mirror[1].gate_y
    rect(cell, "m1", mirror[1].bar[0], gy - 0.165, mirror[11].bar[1], gy + 0.165)
    via13(cell, CX + 4.5, gy)

    # drain cascodes, one above each mirror unit
    tap2_y = tap(cell, "p", X0 - 1.2, Y_TAP2, XEND + 1.2, Y_TAP2 + 0.41)
    cascode = []
    for i, role in enumerate(ROLES):
        m = Mos(cell, N, X0 + i * UNIT + 8.0, Y_CAS, 10, 2, nf=2)
        cascode.append(m)
        s0, d, s1 = m.strips
        if role == "D":
            for sx in (s0, d, s1):
                m1v(cell, sx, tap2_y, Y_CAS + 1)
            rect(cell, "m1", s0 - 0.13, m.y1 - 0.5, m.bar[0] + 0.3, m.gate_y + 0.165)
        elif role == "IN":
            via12(cell, s0, Y_XDC)
            via12(cell, s1, Y_XDC)
            m1v(cell, d, m.y1 - 0.5, m.gate_y)
        else:
            via12(cell, s0, Y_MOC)
            via12(cell, s1, Y_MOC)
            m2h(cell, Y_MOC, CX - 4.0, s1)
            via13(cell, d, Y_MCD)
    m2h(cell, Y_XDC, cascode[1].strips[0], cascode[11].strips[2])
    gy = cascode[1].gate_y
    rect(cell, "m1", cascode[1].bar[0], gy - 0.165, cascode[11].bar[1], gy + 0.165)
    for x in (CX - 16.3, CX + 16.3):
        via23(cell, x, Y_XD)
        via23(cell, x, Y_XDC)
    m3v(cell, CX + 16.3, Y_XD, Y_XDC)
    via23(cell, CX - 4.0, Y_MO)
    via23(cell, CX - 4.0, Y_MOC)

    # small devices: n row, gate channel, p row, each row with its drain channel
    rows, pins = place()
    rise = risers(pins)
    for net, x, low, chans, up in rise:
        for ch in chans:
            pins[ch].append((net, x))
    first = min(x for ch in "np" for n, x in pins[ch] if n in NEAR)
    pins["n"] += [("VDDSK", first), ("VDDSK", XM + 10.9)]
    pins["p"].append(("VDDSK", first))
    chan = {"n": tracks(pins["n"], NEAR, top=True), "g": tracks(pins["g"]), "p": tracks(pins["p"], NEAR)}

    tap3_y = tap(cell, "p", X0 - 1.2, Y_TAP3, XEND + 1.2, Y_TAP3 + 0.41)
    for x in (X0 - 0.6, XEND + 0.6):
        m1v(cell, x, tap_y, tap3_y)
    y_n = Y_TAP3 + 1.1
    y_nrow = y_n + (chan["n"][2] - 1) * PITCH + 0.6
    y_g = y_nrow + max(d[2] for d, x in rows["n"]) + GAP + BAR + 0.5
    y_prow = y_g + (chan["g"][2] - 1) * PITCH + 0.5 + GAP + BAR
    y_p = y_prow + max(d[2] for d, x in rows["p"]) + 0.5
    y_ntap = y_p + (chan["p"][2] - 1) * PITCH + 0.5
    start = {"n": y_n, "g": y_g, "p": y_p}
    track = {ch: {net: start[ch] + k * PITCH for net, k in chan[ch][0].items()} for ch in chan}

    well = (min(x for d, x in rows["p"]) - 0.6, max(x + width(d[3], d[4]) for d, x in rows["p"]) + 0.6)
    ntap_y = tap(cell, "n", well[0] + 0.3, y_ntap, well[1] - 0.3, y_ntap + 0.41)
    rect(cell, "nwell", well[0], y_prow - GAP - BAR - 0.4, well[1], y_ntap + 0.71)

    for side, y in (("n", y_nrow), ("p", y_prow)):
        for (name, kind, w, l, nf, nets, gate), x in rows[side]:
            m = Mos(cell, kind, x, y, w, l, nf, "top" if side == "n" else "bottom")
            for sx, net in zip(m.strips, nets):
                to = {"VSS": tap3_y, "VDD": ntap_y}.get(net, track[side].get(net))
                m1v(cell, sx, to, y + w / 2)
                if net not in ("VSS", "VDD"):
                    via12(cell, sx, to)
            m1v(cell, m.gate_x, track["g"][gate], m.gate_y)
            via12(cell, m.gate_x, track["g"][gate])
    for ch in chan:
        for net, (lo, hi) in chan[ch][1].items():
            m2h(cell, track[ch][net], lo, hi)

    # risers; the ones that go on up are finished with their blocks
    low = {}
    for net, x, bottom, chans, up in rise:
        ys = [track[ch][net] for ch in chans]
        for y in ys:
            via23(cell, x, y)
        if bottom is not None:
            ys.append(bottom)
        if up:
            low[net] = min(ys)
        else:
            m3v(cell, x, min(ys), max(ys))

    # memory: ten units and two dummies in one column, the 1x in the middle
    units = [Mos(cell, PL, XM, YM + k * MPITCH, 1, 20) for k in range(len(MEMORY))]
    rect(cell, "lvtn", XM - 0.18, units[0].bottom - 0.18, XM + 20.78, units[-1].top + 0.18)
    ntap_low = tap(cell, "n", XM, YM - 1.4, XCAS9 + width(3, 9), YM - 0.99)
    ntap_high = tap(cell, "n", XM, units[-1].top + 0.6, XCAS9 + width(3, 9), units[-1].top + 1.01)
    rect(cell, "nwell", XM - 0.6, YM - 1.75, XCAS9 + width(3, 9) + 0.6, units[-1].top + 1.4)
    source, drain = units[0].strips
    m1v(cell, source, ntap_low, ntap_high)
    nine = [u for u, r in zip(units, MEMORY) if r == "9"]
    for u, role in zip(units, MEMORY):
        if role == "D":
            rect(cell, "m1", source - 0.13, u.gate_y - 0.165, u.bar[0] + 0.3, u.gate_y + 0.165)
            via12(cell, source, u.y0 + 0.5)
            via12(cell, drain, u.y0 + 0.5)
            m2h(cell, u.y0 + 0.5, source, drain)
        elif role == "9":
            via13(cell, XM + 10.3, u.gate_y)
            via13(cell, drain, u.y0 + 0.5)
    one = units[MEMORY.index("1")]
    via12(cell, drain, one.y0 + 0.5)
    m3v(cell, drain, nine[0].y0 + 0.5, nine[-1].y0 + 0.5)
    m3v(cell, XM + 10.3, low["G9"], nine[-1].gate_y)

    # memory cascodes
    cas1 = Mos(cell, PL, XCAS1, YCAS, 8, 3)
    cas9 = Mos(cell, PL, XCAS9, YCAS, 8, 3, nf=9)
    y_a1, y_a9, y_n9 = one.y0 + 0.5, units[3].y0 + 0.5, YCAS + 3.0
    via12(cell, cas1.strips[0], y_a1)
    m2h(cell, y_a1, drain, cas1.strips[0])
    for sx in cas9.sources():
        via12(cell, sx, y_a9)
    m2h(cell, y_a9, drain, cas9.sources()[-1])
    for sx in cas9.drains():
        via12(cell, sx, y_n9)
    m2h(cell, y_n9, XCAS9 + 1.8, cas9.drains()[-1])
    via23(cell, XCAS9 + 1.8, y_n9)
    m3v(cell, XCAS9 + 1.8, low["N9"], y_n9)
    via13(cell, cas1.strips[1], YCAS + 4.0)
    m3v(cell, cas1.strips[1], low["SKO"], YCAS + 4.0)
    rect(cell, "m1", cas1.bar[0], cas1.gate_y - 0.165, cas9.bar[1], cas1.gate_y + 0.165)

    # memory capacitors above the switches, the VDDSK rail under them
    y_rail = y_ntap + 1.6
    y_cap = y_rail + 1.6
    mim(cell, XC1, y_cap, C_BIG)
    mim(cell, XC2, y_cap + 3.0, C_SMALL)
    mim(cell, XC0, y_cap, C_BIG)
    m2h(cell, y_rail, XC1 + 1.0, source, half=0.25)
    via12(cell, source, y_rail)
    via23(cell, X_SHIELD, y_rail)
    m3v(cell, X_SHIELD, low["VDDSK"], y_rail)
    for x in (XC1 + 1.0, XC0 + C_BIG - 4.0):
        rect(cell, "m3", x - 0.5, y_rail - 0.3, x + 0.5, y_cap)
        square(cell, "via2", x, y_rail, 0.2)

    # MEMF: C2's bottom plate comes down to the switches, C1's top plate joins it under C2
    m3v(cell, X_MEMF, low["MEMF"], y_cap + 4.0)
    rect(cell, "m4", XC1 + C_BIG - 1.0, y_cap + 0.8, X_MEMF + 0.3, y_cap + 1.4)
    via34(cell, X_MEMF, y_cap + 1.1)

    # MEMG: C2's top plate to C0's, down to the switches and across to the 1x gate
    rect(cell, "m4", XC2 + C_SMALL - 1.0, y_cap + 4.0, XC0 + 1.0, y_cap + 5.0)
    m3v(cell, X_MEMG, low["MEMG"], y_cap - 1.75)
    via34(cell, X_MEMG, y_cap - 1.75)
    rect(cell, "m4", X_MEMG - 0.3, y_cap - 2.05, X_MEMG + 0.3, y_cap + 1.0)
    xg = XM + 3.0
    via13(cell, xg, one.gate_y)
    rect(cell, "m3", xg - 0.3, one.gate_y - 0.3, xg + 0.3, one.gate_y + 0.9)
    via34(cell, xg, one.gate_y + 0.6)
    rect(cell, "m4", XC0 + C_BIG - 1.0, y_cap + 1.0, xg + 0.3, y_cap + 1.6)
    rect(cell, "m4", xg - 0.3, one.gate_y + 0.3, xg + 0.3, y_cap + 1.6)

    # ports
    for net in ("PHI1", "PHI2", "CAL", "SKIM", "PRESET", "RANGE"):
        label(cell, "m2", net, chan["g"][1][net][0], track["g"][net])
    for net in ("SKB", "VPRE"):
        label(cell, "m2", net, chan["n"][1][net][0], track["n"][net])
    label(cell, "m1", "ICAL", cascode[3].gate_x, cascode[3].gate_y)
    label(cell, "m1", "VCS", cas9.gate_x, cas9.gate_y)
    label(cell, "m2", "VDDSK", XC1 + 1.0, y_rail)
    label(cell, "m1", "VDD", well[0] + 1.0, ntap_y)
    label(cell, "m1", "VSS", X0 + 2.0, tap_y)
    return cell

def main(out="build/gds"):
    Path(out).mkdir(parents=True, exist_ok=True)
    for draw in (draw_skimmer, draw_ota):
        lib = gdstk.Library()
        cell = draw(lib)
        lib.write_gds(f"{out}/{cell.name}.gds")


if __name__ == "__main__":
    main(*sys.argv[1:])
