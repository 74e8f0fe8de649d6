"""pump_core layout: writes build/layout/pump_core.gds (SKY130, 5 V devices only).

Draws the whole core of spice/pump_core.spice: the head switch, the precharge diode DB, the two
mirrored three-stage ladders (D0..D3 in isolated pockets, C1, the C2 and C3 MIM stacks, one
final driver beside each capacitor), the pa/pb feeds and the VIN/VSS supply buses. All units um.

Floorplan (ladder A left of the core's axis x = 0, ladder B its mirror image):
  driver column | capacitor column | pocket column | DB on the axis | (mirror)
The head switch sits on the axis under the pockets; the supply, phase and enable buses run along
the bottom edge, VOUT along the top edge.
"""
import os
import sys

import gdstk

# GDS layer/datatype pairs of the kit
L = {"dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
     "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "hvi": (75, 20),
     "hvntm": (125, 20), "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via": (68, 44),
     "m2": (69, 20), "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20),
     "via4": (71, 44), "m5": (72, 20), "capm": (89, 44), "cap2m": (97, 44)}
TEXT = {"m1": (68, 5), "m2": (69, 5), "m3": (70, 5)}
# cut: (size, spacing, enclosure by the layer below, enclosure by the layer above)
CUT = {"via": (0.15, 0.17, 0.085, 0.085), "via2": (0.20, 0.20, 0.085, 0.065),
       "via3": (0.20, 0.20, 0.09, 0.065), "via4": (0.80, 0.80, 0.19, 0.31)}
METALS = ["m1", "m2", "m3", "m4", "m5"]
VIAS = ["via", "via2", "via3", "via4"]

GRID = 0.005


def g(v):
    """Snap to the 5 nm manufacturing grid."""
    return round(round(v / GRID) * GRID, 3)


def rect(c, layer, x0, y0, x1, y1):
    x0, x1 = sorted((g(x0), g(x1)))
    y0, y1 = sorted((g(y0), g(y1)))
    c.add(gdstk.rectangle((x0, y0), (x1, y1), layer=L[layer][0], datatype=L[layer][1]))


def cuts(c, layer, x0, y0, x1, y1, size, space):
    """As many square cuts as fit in the box, centred in it."""
    nx = max(1, int((x1 - x0 + space + 1e-9) // (size + space)))
    ny = max(1, int((y1 - y0 + space + 1e-9) // (size + space)))
    ox = g(x0) + GRID * int((x1 - x0 - nx * size - (nx - 1) * space) / 2 / GRID + 1e-6)
    oy = g(y0) + GRID * int((y1 - y0 - ny * size - (ny - 1) * space) / 2 / GRID + 1e-6)
    for i in range(nx):
        for j in range(ny):
            x, y = ox + i * (size + space), oy + j * (size + space)
            rect(c, layer, x, y, x + size, y + size)


def vias(c, x0, y0, x1, y1, lo, hi, space=None):
    """A via stack filling the box, from metal lo up to metal hi (names m1..m5), with its pads."""
    a, b = METALS.index(lo), METALS.index(hi)
    for m in METALS[a:b + 1]:
        rect(c, m, x0, y0, x1, y1)
    for v in VIAS[a:b]:
        size, sp, e1, e2 = CUT[v]
        e = max(e1, e2)
        cuts(c, v, x0 + e, y0 + e, x1 - e, y1 - e, size, space or sp)


def wire(c, layer, pts, w):
    """Manhattan path of rectangles of width w through the points."""
    for (xa, ya), (xb, yb) in zip(pts, pts[1:]):
        rect(c, layer, min(xa, xb) - w / 2, min(ya, yb) - w / 2, max(xa, xb) + w / 2, max(ya, yb) + w / 2)


def label(c, layer, text, x, y):
    c.add(gdstk.Label(text, (g(x), g(y)), layer=TEXT[layer][0], texttype=TEXT[layer][1]))


# ----------------------------------------------------------------------------- devices
SD = 0.29      # source/drain strip: one licon column (as = ad = 0.29 w, as the schematic has it)
LG = 0.5       # gate length of every device


def strips(c, x, y, w):
    """Contacts of one source/drain strip at x (left edge): licon, li, mcon, a 0.26 um met1 strip."""
    xc = x + SD / 2
    cuts(c, "licon", xc - 0.085, y + 0.1, xc + 0.085, y + w - 0.1, 0.17, 0.17)
    rect(c, "li", xc - 0.085, y, xc + 0.085, y + w)
    cuts(c, "mcon", xc - 0.085, y + 0.1, xc + 0.085, y + w - 0.1, 0.17, 0.19)
    rect(c, "m1", xc - 0.13, y, xc + 0.13, y + w)


def mos(c, x, y, w, nf, kind):
    """A MOS of nf fingers of width w, gates vertical, strips at x + k * (SD + LG).
    kind 'n' (nsdm, hvntm) or 'p' (psdm). Returns the x centres of the strips and the gates."""
    width = nf * LG + (nf + 1) * SD
    rect(c, "diff", x, y, x + width, y + w)
    rect(c, "nsdm" if kind == "n" else "psdm", x - 0.125, y - 0.125, x + width + 0.125, y + w + 0.125)
    if kind == "n":
        rect(c, "hvntm", x - 0.185, y - 0.185, x + width + 0.185, y + w + 0.185)
    sx, gx = [], []
    for k in range(nf + 1):
        xs = x + k * (SD + LG)
        strips(c, xs, y, w)
        sx.append(xs + SD / 2)
        if k < nf:
            rect(c, "poly", xs + SD, y - 0.13, xs + SD + LG, y + w + 0.13)
            gx.append(xs + SD + LG / 2)
    return sx, gx


def poly_contact(c, x, y):
    """licon on poly centred at (x, y), with its npc and an li pad reaching 0.08 beyond in y."""
    rect(c, "licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    rect(c, "npc", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    rect(c, "li", x - 0.085, y - 0.165, x + 0.085, y + 0.165)


def tap(c, x0, y0, x1, y1, kind, metal=True, ends=0.0):
    """A tap strip (p: psdm, in p-well; n: nsdm, in n-well) with licons, mcons, li and met1;
    ends keeps the contacts that far from the strip's ends (a ring's corners)."""
    rect(c, "tap", x0, y0, x1, y1)
    rect(c, "psdm" if kind == "p" else "nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    ex, ey = (ends, 0.0) if (x1 - x0) > (y1 - y0) else (0.0, ends)
    cuts(c, "licon", x0 + 0.12 + ex, y0 + 0.12 + ey, x1 - 0.12 - ex, y1 - 0.12 - ey, 0.17, 0.17)
    cuts(c, "mcon", x0 + 0.12 + ex, y0 + 0.12 + ey, x1 - 0.12 - ex, y1 - 0.12 - ey, 0.17, 0.19)
    if metal:
        if (x1 - x0) > (y1 - y0):
            rect(c, "li", x0 + 0.04, y0 + 0.12, x1 - 0.04, y1 - 0.12)
        else:
            rect(c, "li", x0 + 0.12, y0 + 0.04, x1 - 0.12, y1 - 0.04)
        rect(c, "m1", x0 + 0.06, y0 + 0.06, x1 - 0.06, y1 - 0.06)


def frame(c, layer, o, i):
    """The ring between the outer box o and the inner box i."""
    for (x0, y0, x1, y1) in [(o[0], o[1], o[2], i[1]), (o[0], i[3], o[2], o[3]),
                             (o[0], i[1], i[0], i[3]), (i[2], i[1], o[2], i[3])]:
        rect(c, layer, x0, y0, x1, y1)


def ring(c, x0, y0, x1, y1, wd, kind):
    """A closed tap ring (outer box, width wd) with li and met1 all round."""
    tap(c, x0, y0, x1, y0 + wd, kind, False, wd)
    tap(c, x0, y1 - wd, x1, y1, kind, False, wd)
    tap(c, x0, y0 + wd, x0 + wd, y1 - wd, kind, False)
    tap(c, x1 - wd, y0 + wd, x1, y1 - wd, kind, False)
    frame(c, "li", (x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12), (x0 + wd - 0.12, y0 + wd - 0.12, x1 - wd + 0.12, y1 - wd + 0.12))
    frame(c, "m1", (x0 + 0.06, y0 + 0.06, x1 - 0.06, y1 - 0.06), (x0 + wd - 0.06, y0 + wd - 0.06, x1 - wd + 0.06, y1 - wd + 0.06))


# ----------------------------------------------------------------------------- pocket
# One transfer device (nfet_g5v0d10v5 w=20 l=0.5) in its own p-well in its own deep n-well.
# Local frame: diffusion [0, 1.08] x [0, 20], source (cathode) strip left, drain (anode) right.
PW = 20.0
P_IN = 0.6        # device to p-tap ring (MV n-diff to p-tap >= 0.37)
P_TAP = 0.41      # tap ring width
P_GAP = 0.5       # p-tap ring to n-well (n-tap to p-tap >= 0.76 with the 0.33 n-well overlap)
NW_TAP_IN = 0.36  # n-well overlap of the MV n-tap (>= 0.33)
DNW_IN = 1.1      # deep n-well beyond the n-well hole (>= 1.03)
NW_OUT = 0.45     # n-well beyond the deep n-well (>= 0.4)
# inner box of the p-tap ring
PX0, PY0, PX1, PY1 = -P_IN, -P_IN, 1.08 + P_IN, PW + 0.70 + P_IN


def box(d):
    return (PX0 - d, PY0 - d, PX1 + d, PY1 + d)


POCKET_DNW = box(P_TAP + P_GAP + DNW_IN)
CATHODE_X, ANODE_X = 0.145, 0.935    # the met2 lines that leave the pocket, up and down


def pocket(name):
    """One transfer device in its pocket: the p-well ring and the n-well ring of the deep n-well
    are both strapped to the drain (= gate) strip, the anode (the isolated-body technique)."""
    c = gdstk.Cell(name)
    mos(c, 0, 0, PW, 1, "n")
    # gate: poly pad above the diffusion, contacted and joined to the drain on li
    rect(c, "poly", 0.29, PW, 0.79, PW + 0.70)
    poly_contact(c, 0.54, PW + 0.515)
    rect(c, "li", 0.455, PW + 0.35, 1.02, PW + 0.68)
    rect(c, "li", 0.85, PW - 0.1, 1.02, PW + 0.68)
    # p-tap ring (the isolated p-well) and n-tap ring (in the n-well ring of the deep n-well)
    ring(c, *box(P_TAP), P_TAP, "p")
    nt = box(P_TAP + P_GAP + NW_TAP_IN + P_TAP)
    ring(c, *nt, P_TAP, "n")
    hole, nw = box(P_TAP + P_GAP), box(P_TAP + P_GAP + DNW_IN + NW_OUT)
    rect(c, "dnwell", *POCKET_DNW)
    frame(c, "nwell", nw, hole)
    # body strap: the drain (anode) strip runs down into the p-tap ring's met1
    rect(c, "m1", 0.805, PY0 - 0.2, 1.065, 0.2)
    # source (cathode) on met2, up and out over the rings
    cuts(c, "via", 0.07, 0.2, 0.22, PW - 0.2, 0.15, 0.17)
    rect(c, "m2", CATHODE_X - 0.25, 0.0, CATHODE_X + 0.25, POCKET_DNW[3] + 1.0)
    # drain (anode) on met2, down over the p-tap ring to the n-tap ring's lower side and out
    cuts(c, "via", 0.86, 0.2, 1.01, PW - 0.2, 0.15, 0.17)
    rect(c, "m2", ANODE_X - 0.25, POCKET_DNW[1] - 1.0, ANODE_X + 0.25, PW)
    yn = nt[1] + P_TAP / 2
    cuts(c, "via", ANODE_X - 0.2, yn - 0.075, ANODE_X + 0.2, yn + 0.075, 0.15, 0.17)
    return c


# ----------------------------------------------------------------------------- driver
# Final driver of one capacitor: a pre-driver MN1/MP1 (one finger each), then MN2/MP2 with nf2
# fingers each, their drain strips aligned. Gates vertical; nfets below, pfets above in an
# n-well on VIN, with a 1.5 um gap between the rows where the gates cross, the input pad sits
# (met1, left side) and the output drains are joined on met2 and leave on met3 (right side).
# Sizes per driver (spice/pump_core.spice gives the reasons): MN1 w, MP1 w, MN2 finger w,
# MP2 finger w, nf2.
DRIVERS = {"pump_driver1": (4.0, 4.0, 10.0, 2.0, 4),   # F1: MN2 40 (4 x 10), MP2 8 (4 x 2)
           "pump_driver2": (2.0, 1.0, 6.0, 4.0, 4),    # F2: MN2 24 (4 x 6), MP2 16 (4 x 4)
           "pump_driver3": (2.0, 4.0, 2.0, 6.0, 2)}    # F3: MN2 4 (2 x 2), MP2 12 (2 x 6)
X2 = 2.5          # the second stage's first strip
GAP = 1.5         # between the nfet and the pfet rows
VSS_RAIL = (-0.05, 0.46)


def drv_geometry(wn1, wp1, wn2, wp2, nf2):
    """Rows of one driver: nfet top yn, pfet bottom yp, VIN rail (y0, y1), right edge of the
    devices xr, the input pad and the output pad (cell coordinates)."""
    yn = 1.0 + max(wn2, wn1)
    yp = yn + GAP
    ytop = yp + max(wp1, wp2)
    xr = X2 + nf2 * LG + (nf2 + 1) * SD
    xd = X2 + (nf2 - 1) * (SD + LG) + SD / 2          # last drain strip's centre (nf2 even)
    return dict(yn=yn, yp=yp, ytop=ytop, xr=xr, vin=(ytop + 0.65, ytop + 1.16),
                inp=(0.54, yn + GAP / 2), out=(xd, yn + GAP / 2))


def driver(name):
    wn1, wp1, wn2, wp2, nf2 = DRIVERS[name]
    d = drv_geometry(wn1, wp1, wn2, wp2, nf2)
    yn, yp, ytop, xr = d["yn"], d["yp"], d["ytop"], d["xr"]
    c = gdstk.Cell(name)
    mos(c, 0, yn - wn1, wn1, 1, "n")     # MN1
    mos(c, X2, yn - wn2, wn2, nf2, "n")  # MN2
    mos(c, 0, yp, wp1, 1, "p")           # MP1
    sx, gx = mos(c, X2, yp, wp2, nf2, "p")   # MP2
    for xg in [0.54] + gx:               # gates continue from the nfet to the pfet
        rect(c, "poly", xg - LG / 2, yn, xg + LG / 2, yp)
    rect(c, "poly", 1.8, yn + 0.5, gx[-1] + LG / 2, yn + 1.0)   # bar joining the second stage's gates
    # in: first-stage gate, contacted between the rows, to a met1 pad
    xi, yi = d["inp"]
    poly_contact(c, xi, yi)
    rect(c, "mcon", xi - 0.085, yi - 0.085, xi + 0.085, yi + 0.085)
    rect(c, "m1", xi - 0.115, yi - 0.145, xi + 0.115, yi + 0.145)
    # m: first-stage drains joined on met1 through the gap, then li to the second-stage gate bar
    rect(c, "m1", 0.805, yn, 1.065, yp)
    rect(c, "mcon", 0.85, yi - 0.085, 1.02, yi + 0.085)
    rect(c, "li", 0.85, yi - 0.085, 2.15, yi + 0.085)
    poly_contact(c, 1.985, yi)
    # out: second-stage drain strips on met1 through the gap, joined on met2, up to met3
    drains = sx[1::2]
    for x in drains:
        rect(c, "m1", x - 0.13, yn, x + 0.13, yp)
        cuts(c, "via", x - 0.075, yn + 0.2, x + 0.075, yp - 0.2, 0.15, 0.17)
    rect(c, "m2", drains[0] - 0.25, yn + 0.1, drains[-1] + 0.25, yp - 0.1)
    x, y = d["out"]
    cuts(c, "via2", x - 0.1, yn + 0.25, x + 0.1, yp - 0.25, 0.2, 0.2)
    rect(c, "m3", x - 0.25, yn + 0.15, x + 0.25, yp - 0.15)
    # VSS: substrate tap row and met1 rail; sources down to it
    tap(c, -0.5, 0.0, xr + 0.5, 0.41, "p")
    rect(c, "m1", 0.015, 0.2, 0.275, yn - wn1 + 0.2)
    for x in sx[0::2]:
        rect(c, "m1", x - 0.13, 0.2, x + 0.13, yn - wn2 + 0.2)
    # VIN: n-well tap row and met1 rail; sources up to it
    y0, y1 = d["vin"]
    tap(c, -0.5, y0 + 0.05, xr + 0.5, y1 - 0.05, "n")
    rect(c, "m1", 0.015, yp + wp1 - 0.2, 0.275, y1 - 0.26)
    for x in sx[0::2]:
        rect(c, "m1", x - 0.13, yp + wp2 - 0.2, x + 0.13, y1 - 0.26)
    rect(c, "nwell", -0.83, yp - 0.8, xr + 0.83, y1 + 0.28)
    return c


_GEO = [drv_geometry(*DRIVERS[n]) for n in DRIVERS]     # F1, F2, F3
IN_PAD = [g["inp"] for g in _GEO]
OUT_PAD = [g["out"] for g in _GEO]
VIN_RAIL = [g["vin"] for g in _GEO]
DRV_RIGHT = [g["xr"] for g in _GEO]


# ----------------------------------------------------------------------------- head switch
# XMHS: pfet_g5v0d10v5 w=100 l=0.5 nf=10 (10 x 10 um), in an n-well on VIN with its n-tap ring.
# Sources (even strips) down to the VIN rail, drains (odd strips) up to the vin_sw bar; the gates
# are joined by a poly bar above the diffusion, contacted on li, and leave at HS_GATE on met2.
HS_W, HS_NF = 10.0, 10
HS_RING = (-2.01, -1.61, 10.2, 12.61)
HS_GATE = (-0.8, 10.5)
HS_DRAIN = (0.8, 11.0, 7.4, 11.6)


def head_switch(name):
    c = gdstk.Cell(name)
    sx, gx = mos(c, 0, 0, HS_W, HS_NF, "p")
    for x in gx:
        rect(c, "poly", x - LG / 2, HS_W, x + LG / 2, HS_W + 0.5)
        poly_contact(c, x, HS_W + 0.5)
    rect(c, "poly", gx[0] - LG / 2, HS_W + 0.25, gx[-1] + LG / 2, HS_W + 0.75)
    rect(c, "li", HS_GATE[0] - 0.2, HS_W + 0.415, gx[-1], HS_W + 0.585)
    x, y = HS_GATE
    rect(c, "mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    rect(c, "m1", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    cuts(c, "via", x - 0.075, y - 0.075, x + 0.075, y + 0.075, 0.15, 0.17)
    rect(c, "m2", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    for k, x in enumerate(sx):
        xs = x - 0.13
        if k % 2:   # drain strip up to the vin_sw bar
            rect(c, "m1", xs, HS_W - 0.2, xs + 0.26, HS_DRAIN[3])
        else:       # source strip down to the VIN rail
            rect(c, "m1", xs, HS_RING[1] + 0.2, xs + 0.26, 0.2)
    rect(c, "m1", *HS_DRAIN)
    cuts(c, "via", HS_DRAIN[0] + 0.1, HS_DRAIN[1] + 0.1, HS_DRAIN[2] - 0.1, HS_DRAIN[3] - 0.1, 0.15, 0.17)
    rect(c, "m2", *HS_DRAIN)
    ring(c, *HS_RING, P_TAP, "n")
    x0, y0, x1, y1 = HS_RING
    rect(c, "nwell", x0 - 0.4, y0 - 0.4, x1 + 0.4, y1 + 0.4)
    # VIN: the ring's lower side to met2
    cuts(c, "via", 1.0, y0 + 0.13, 7.2, y0 + 0.28, 0.15, 0.17)
    rect(c, "m2", 1.0, y0, 7.2, y0 + P_TAP)
    return c


# ----------------------------------------------------------------------------- capacitors
def mim(c, x0, y0, w, l):
    """cap_mim_m3_1 w x l: M3 bottom plate, capm, via3 array, M4 top plate."""
    x1, y1 = x0 + w, y0 + l
    rect(c, "capm", x0, y0, x1, y1)
    rect(c, "m3", x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)
    cuts(c, "via3", x0 + 0.3, y0 + 0.3, x1 - 0.3, y1 - 0.3, 0.2, 1.0)
    rect(c, "m4", x0 + 0.2, y0 + 0.2, x1 - 0.2, y1 - 0.2)


STACK_SHIFT = 0.8   # the upper MIM sits this far outward, off the lower one's via3 column


def stack(c, x0, y0, w, l):
    """cap_mim_m3_2 (M5 over M4) on cap_mim_m3_1 (M4 over M3), both w x l, sharing the M4 plate.
    The lower MIM's top contact is one via3 column along its inner (+x) edge, clear of the upper
    MIM (cap2m.8); the upper MIM is shifted outward by STACK_SHIFT to make room for it."""
    x1, y1 = x0 + w, y0 + l
    rect(c, "capm", x0, y0, x1, y1)
    rect(c, "m3", x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)
    cuts(c, "via3", x1 - 0.4, y0 + 0.3, x1 - 0.2, y1 - 0.3, 0.2, 0.2)
    u0, u1 = x0 - STACK_SHIFT, x1 - STACK_SHIFT
    rect(c, "cap2m", u0, y0, u1, y1)
    rect(c, "m4", u0 - 0.2, y0 - 0.2, x1 - 0.1, y1 + 0.2)
    cuts(c, "via4", u0 + 0.4, y0 + 0.4, u1 - 0.4, y1 - 0.4, 0.8, 2.4)
    rect(c, "m5", u0 + 0.08, y0 + 0.08, u1 - 0.08, y1 - 0.08)


def landing(c, x, y, top):
    """A 1.6 um via stack from met2 up to `top` (m4 or m5), centred at (x, y)."""
    vias(c, x - 0.8, y - 0.8, x + 0.8, y + 0.8, "m2", top)


# ----------------------------------------------------------------------------- placement
# Ladder A, left of the axis (ladder B is its mirror image). Pockets D0..D3 in a column, their
# cathode and anode met2 lines meeting at the junction rows Y_N; each junction row reaches its
# capacitor's top plate through a landing stack at X_LAND.
X_POCKET = -10.0 - POCKET_DNW[2]        # pocket origin: deep n-well's inner edge at x = -10
Y_POCKET = [0.0, 40.0, 86.0, 132.0]     # D0..D3
Y_N = [30.3, 74.0, 119.0]               # junction rows of n1, n2, n3
X_LAND = -18.8
X_CAP = -21.4                           # inner edge of every capm
C1_SIDE = 35.4                          # C1: cap_mim_m3_1 35.4 x 35.4 (2.5 pF)
STACK_SIDE = 50.0                       # C2, C3: stacks of 50 x 50 (5 pF + 5 pF in series)
Y_CAP = [Y_N[0] - C1_SIDE / 2, 52.5, 107.0]
X_DRV = -80.6                           # driver cell origin
Y_DRV = [Y_N[0] - 8.0, 77.5 - 8.0, 132.0 - 8.0]
DRV_TRACK = {"out": X_DRV - 3.2, "in": X_DRV - 2.0}   # phase tracks: outer (own phase), inner
X_VIN, X_VSS = X_DRV - 4.6, X_DRV - 6.2                # supply trunks, 1 um wide
# buses along the bottom edge (met3) and the rows of the core's edges
Y_VINSW = -6.0
Y_VIN, Y_VSS, Y_PA, Y_PB, Y_SHIELD = -25.5, -27.5, -29.5, -31.0, -33.0
Y_BOTTOM = -34.0
Y_VOUT = 159.0
HS_ORIGIN = (-4.095, -21.0)
DB_ORIGIN = (-0.54, 132.0)
CD_ORIGIN, CD_W, CD_L = (-8.0, 20.0), 16.0, 32.0   # CD: cap_mim_m3_1 16 x 32 (~1 pF) on the axis
CD_STRAP_X = 5.0                                    # its top plate's M4 strap to the VSS bus


def ladder(cells):
    c = gdstk.Cell("pump_ladder")
    xa = X_POCKET + ANODE_X
    xk = X_POCKET + CATHODE_X
    for i, y in enumerate(Y_POCKET):
        c.add(gdstk.Reference(cells["pocket"], (X_POCKET, y)))
    bottom, top = POCKET_DNW[1] - 1.0, POCKET_DNW[3] + 1.0
    # D0's anode down to the vin_sw row; D3's cathode up to the VOUT row (both buses in the top cell)
    wire(c, "m2", [(xa, Y_POCKET[0] + bottom), (xa, Y_VINSW)], 0.5)
    wire(c, "m2", [(xk, Y_POCKET[3] + top), (xk, Y_VOUT)], 0.5)
    # junctions n1..n3: previous cathode up, next anode down, one row out to the landing
    for i, yj in enumerate(Y_N):
        wire(c, "m2", [(xk, Y_POCKET[i] + top), (xk, yj)], 0.5)
        wire(c, "m2", [(xa, Y_POCKET[i + 1] + bottom), (xa, yj)], 0.5)
        wire(c, "m2", [(X_LAND, yj), (xa, yj)], 1.0)
        landing(c, X_LAND, yj, "m4" if i == 0 else "m5")
    # capacitors and their top-plate straps
    mim(c, X_CAP - C1_SIDE, Y_CAP[0], C1_SIDE, C1_SIDE)
    rect(c, "m4", X_CAP - 0.5, Y_N[0] - 0.8, X_LAND, Y_N[0] + 0.8)
    for i in (1, 2):
        stack(c, X_CAP - STACK_SIDE, Y_CAP[i], STACK_SIDE, STACK_SIDE)
        rect(c, "m5", X_CAP - STACK_SHIFT - 0.5, Y_N[i] - 0.8, X_LAND, Y_N[i] + 0.8)
    # drivers: F1 (C1) and F3 (C3) on the own phase (outer track), F2 (C2) on the other one
    for i, yd in enumerate(Y_DRV):
        c.add(gdstk.Reference(cells["driver"][i], (X_DRV, yd)))
        track = DRV_TRACK["in" if i == 1 else "out"]
        xi, yi = X_DRV + IN_PAD[i][0], yd + IN_PAD[i][1]
        rect(c, "m1", track - 0.25, yi - 0.145, xi, yi + 0.145)
        vias(c, track - 0.25, yi - 0.25, track + 0.25, yi + 0.25, "m1", "m2")
        # output on met3 to the capacitor's bottom plate
        xo, yo = X_DRV + OUT_PAD[i][0], yd + OUT_PAD[i][1]
        plate = X_CAP - (C1_SIDE if i == 0 else STACK_SIDE)
        rect(c, "m3", xo - 0.25, yo - 0.5, plate, yo + 0.5)
        # supply rails out to the trunks
        xr = X_DRV + DRV_RIGHT[i] + 0.44
        rect(c, "m1", X_VSS - 0.5, yd + VSS_RAIL[0], xr, yd + VSS_RAIL[1])
        rect(c, "m1", X_VIN - 0.5, yd + VIN_RAIL[i][0], xr, yd + VIN_RAIL[i][1])
        vias(c, X_VSS - 0.5, yd + VSS_RAIL[0], X_VSS + 0.5, yd + VSS_RAIL[1], "m1", "m2")
        vias(c, X_VIN - 0.5, yd + VIN_RAIL[i][0], X_VIN + 0.5, yd + VIN_RAIL[i][1], "m1", "m2")
    # phase tracks and supply trunks down to the buses (the phase vias are in the top cell)
    ytop = Y_DRV[2] + 16.0
    wire(c, "m2", [(DRV_TRACK["out"], Y_PB), (DRV_TRACK["out"], ytop)], 0.5)
    wire(c, "m2", [(DRV_TRACK["in"], Y_PB), (DRV_TRACK["in"], ytop)], 0.5)
    wire(c, "m2", [(X_VIN, Y_VIN), (X_VIN, ytop)], 1.0)
    wire(c, "m2", [(X_VSS, Y_SHIELD), (X_VSS, ytop)], 1.0)
    vias(c, X_VIN - 0.5, Y_VIN - 0.5, X_VIN + 0.5, Y_VIN + 0.5, "m2", "m3")
    for y in (Y_VSS, Y_SHIELD):
        vias(c, X_VSS - 0.5, y - 0.5, X_VSS + 0.5, y + 0.5, "m2", "m3")
    return c


def core():
    lib = gdstk.Library("mapump", unit=1e-6, precision=1e-9)
    cells = {"pocket": pocket("pump_pocket"), "driver": [driver(n) for n in DRIVERS],
             "hs": head_switch("pump_head_switch")}
    lad = ladder(cells)
    top = gdstk.Cell("pump_core")
    top.add(gdstk.Reference(lad, (0, 0)))
    top.add(gdstk.Reference(lad, (0, 0), rotation=3.141592653589793, x_reflection=True))  # mirror x -> -x
    # precharge diode DB on the axis, the head switch under the pockets
    top.add(gdstk.Reference(cells["pocket"], DB_ORIGIN))
    top.add(gdstk.Reference(cells["hs"], HS_ORIGIN))
    hx, hy = HS_ORIGIN
    xa_db, xk_db = DB_ORIGIN[0] + ANODE_X, DB_ORIGIN[0] + CATHODE_X
    xa = X_POCKET + ANODE_X
    xk = X_POCKET + CATHODE_X
    # vin_sw: head-switch drains, DB's anode, both D0 anodes
    rect(top, "m2", xa - 0.25, Y_VINSW - 0.5, -xa + 0.25, Y_VINSW + 0.5)
    wire(top, "m2", [(0.0, hy + HS_DRAIN[1]), (0.0, Y_VINSW)], 1.0)
    wire(top, "m2", [(xa_db, DB_ORIGIN[1] + POCKET_DNW[1] - 1.0), (xa_db, Y_VINSW)], 0.5)
    # VOUT: both D3 cathodes and DB's cathode
    rect(top, "m2", xk - 0.25, Y_VOUT - 0.5, -xk + 0.25, Y_VOUT + 0.5)
    wire(top, "m2", [(xk_db, DB_ORIGIN[1] + POCKET_DNW[3] + 1.0), (xk_db, Y_VOUT)], 0.5)
    label(top, "m2", "VOUT", 0.0, Y_VOUT)
    # CD, vin_sw's decoupling MIM on the axis between the ladders: bottom plate (M3) on vin_sw
    # through via2 from DB's anode line under it, top plate (M4) down to the VSS bus
    cx, cy = CD_ORIGIN
    mim(top, cx, cy, CD_W, CD_L)
    rect(top, "m3", cx - 0.2, cy - 2.0, cx + CD_W + 0.2, cy)
    vias(top, xa_db - 0.25, cy - 1.6, xa_db + 0.25, cy - 0.9, "m2", "m3")
    wire(top, "m4", [(CD_STRAP_X, cy + 1.0), (CD_STRAP_X, Y_VSS)], 1.0)
    vias(top, CD_STRAP_X - 0.5, Y_VSS - 0.5, CD_STRAP_X + 0.5, Y_VSS + 0.5, "m3", "m4")
    # buses along the bottom: VIN, VSS, pa (A outer, B inner), pb (B outer, A inner), and a VSS
    # row under pb, so that pa and pb each run between two neighbours
    xl, xr = X_VSS - 0.5, -(X_VSS - 0.5)
    for y in (Y_VIN, Y_VSS, Y_SHIELD):
        rect(top, "m3", xl, y - 0.5, xr, y + 0.5)
    to, ti = DRV_TRACK["out"], DRV_TRACK["in"]
    rect(top, "m3", to - 0.25, Y_PA - 0.3, -ti + 0.25, Y_PA + 0.3)
    rect(top, "m3", ti - 0.25, Y_PB - 0.3, -to + 0.25, Y_PB + 0.3)
    for x, y in ((to, Y_PA), (-ti, Y_PA), (-to, Y_PB), (ti, Y_PB)):
        vias(top, x - 0.25, y - 0.3, x + 0.25, y + 0.3, "m2", "m3")
    # head switch: VIN from its ring down to the VIN bus; en_hb down to the bottom edge
    wire(top, "m2", [(hx + 4.1, hy + HS_RING[1]), (hx + 4.1, Y_VIN)], 1.0)
    vias(top, hx + 3.6, Y_VIN - 0.5, hx + 4.6, Y_VIN + 0.5, "m2", "m3")
    wire(top, "m2", [(hx + HS_GATE[0], hy + HS_GATE[1]), (hx + HS_GATE[0], Y_BOTTOM)], 0.5)
    label(top, "m2", "en_hb", hx + HS_GATE[0], Y_BOTTOM + 0.3)
    label(top, "m3", "VIN", 0.0, Y_VIN)
    label(top, "m3", "VSS", 0.0, Y_VSS)
    label(top, "m3", "pa", 0.0, Y_PA)
    label(top, "m3", "pb", 0.0, Y_PB)
    # one thick-oxide (hvi) region over every device of the core
    x0, y0 = X_VSS - 1.0, Y_BOTTOM - 0.5
    rect(top, "hvi", x0, HS_ORIGIN[1] - 3.0, -x0, Y_VOUT - 1.0)
    lib.add(top, *top.dependencies(True))
    return lib


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/layout/pump_core.gds"
    os.makedirs(os.path.dirname(out), exist_ok=True)
    lib = core()
    lib.write_gds(out)
    (x0, y0), (x1, y1) = lib.top_level()[0].bounding_box()
    print(f"{out}: {x1 - x0:.1f} x {y1 - y0:.1f} um = {(x1 - x0) * (y1 - y0):.0f} um^2")


if __name__ == "__main__":
    main()
