import math
import os
import sys

import gdstk

# sizes (um), as in the schematic
CC_W = 4.3                        # coupling MIM side, ~40 fF
RB_L = 6.0                        # coupling bias res_high_po_2p85 length, ~825 ohm
CB_W = (4.65, 6.65, 9.49, 13.49)  # bank MIM sides, bit 0..3
SW_W = (5.5, 11.0, 22.0, 44.0)    # bank switch widths, bit 0..3
SW_NF = (1, 1, 3, 3)              # odd fingers: x and y strips mirror images; few: few extracted devices
SW_UP = (True, True, True, False) # gate bar above the fingers; bit 3's below, clear of the vb_cpl line
SW_L = 0.15
RS_L = 52.7                       # off-state bias res_high_po_0p35 length, ~50 kohm
INV_WP = 0.84                     # bias inverter pfet, source and well on vb_bank
INV_WN = 0.42                     # bias inverter nfet
INV_L = 0.15

# placement (um); a section is one stage, four sections turn about the array's centre (a pinwheel)
BUS = ("vss", "bs0", "bs1", "bs2", "bs3", "b0", "b1", "b2", "b3", "vb_bank", "vb_cpl")  # inner edge, outwards
Y_BANK = 10.1                     # bank rows start above the bus
ROW_GAP = 1.2                     # plate to plate
RING_X = 2.4                      # switch ring inner edge from the section's axis
XB = (-1.05, -0.35, 0.35, 1.05)   # met3 gate lines b0..b3 down the switch column
RES_X0, RES_P = 3.9, 1.4          # bias resistors: first centre, pitch
CH_X0, CH_P = 9.2, 1.0            # x-node channel lines to the resistor heads, 0.74 apart
TAPI_X = 12.7                     # inner substrate tap strip
X_IN = 13.7                       # bank plates' inner edge
PLATE_EXT = 1.2                   # plate beyond capm for the via2 landing
STRAP_W = 1.2                     # met4 verticals (via4 0.8 + 2 x 0.19)
LANE_P = 3.2                      # met5 lanes: 1.6 wide, 1.6 apart
A_OUT = 0.5 * LANE_P              # tank verticals at +-A_OUT: 2 A_OUT = lane i2 - i1, both wires equal
B_IN = 1.5 * LANE_P               # Cc verticals at +-B_IN: 2 B_IN = lane o2 - o1
Q = 5.5                           # half side of the centre square (the bias inverters)
INV_X0, INV_P = 0.6, 1.6

LAY = dict(nwell=(64, 20), diff=(65, 20), tap=(65, 44), poly=(66, 20), licon=(66, 44), li=(67, 20),
           mcon=(67, 44), m1=(68, 20), via1=(68, 44), m2=(69, 20), via2=(69, 44), m3=(70, 20),
           via3=(70, 44), m4=(71, 20), via4=(71, 44), m5=(72, 20), capm=(89, 44), nsdm=(93, 44),
           psdm=(94, 20), npc=(95, 20), rpm=(86, 20), polyres=(66, 13))
PIN = dict(m1=68, m2=69, m3=70, m4=71, m5=72)


def g(v):
    return round(v / 0.005) * 0.005


def R(c, lay, x0, y0, x1, y1):
    a, b = LAY[lay]
    c.add(gdstk.rectangle((g(min(x0, x1)), g(min(y0, y1))), (g(max(x0, x1)), g(max(y0, y1))), layer=a, datatype=b))


def cuts(c, lay, x0, y0, x1, y1, size, space):
    """centred array of square cuts inside the box"""
    x0, x1, y0, y1 = min(x0, x1), max(x0, x1), min(y0, y1), max(y0, y1)
    p = size + space
    nx = max(1, int((x1 - x0 - size) / p + 1e-6) + 1)
    ny = max(1, int((y1 - y0 - size) / p + 1e-6) + 1)
    sx = g((x0 + x1 - (nx - 1) * p - size) / 2)
    sy = g((y0 + y1 - (ny - 1) * p - size) / 2)
    for i in range(nx):
        for j in range(ny):
            R(c, lay, sx + i * p, sy + j * p, sx + i * p + size, sy + j * p + size)


VIAS = {"via1": ((0.075, "via1"), (0.16, "m1"), (0.16, "m2")),      # cut and its two landings, half sides
        "via2": ((0.1, "via2"), (0.185, "m2"), (0.165, "m3")),
        "via4": ((0.4, "via4"), (0.6, "m4"), (0.8, "m5"))}


def via(c, kind, x, y):
    x, y = g(x), g(y)
    for h, lay in VIAS[kind]:
        R(c, lay, x - h, y - h, x + h, y + h)


def via1(c, x, y):
    via(c, "via1", x, y)


def via2(c, x, y):
    via(c, "via2", x, y)


def via4(c, x, y):
    via(c, "via4", x, y)


def mcon(c, x, y):
    x, y = g(x), g(y)
    R(c, "mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)


def tap(c, x0, y0, x1, y1, kind="p", m1=True):
    """substrate (p) or well (n) tap strip: tap, licon, li, optional met1 strap"""
    x0, x1, y0, y1 = min(x0, x1), max(x0, x1), min(y0, y1), max(y0, y1)
    R(c, "tap", x0, y0, x1, y1)
    R(c, "psdm" if kind == "p" else "nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    cuts(c, "licon", x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12, 0.17, 0.17)
    R(c, "li", x0, y0, x1, y1)
    if m1:
        cuts(c, "mcon", x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12, 0.17, 0.19)
        R(c, "m1", x0, y0, x1, y1)


def ring(c, x0, y0, x1, y1, kind="p", m1_sides="lrtb", w=0.41):
    for side, box in (("b", (x0, y0, x1, y0 + w)), ("t", (x0, y1 - w, x1, y1)),
                      ("l", (x0, y0 + w, x0 + w, y1 - w)), ("r", (x1 - w, y0 + w, x1, y1 - w))):
        tap(c, *box, kind=kind, m1=side in m1_sides)


def switch(c, cx, y0, wf, nf, yn, up=True, l=SW_L):
    """nfet with vertical gates, diffusion bottom at y0, gate bar above (up) or below it; strips 0,2,.. are x,
    1,3,.. are y, joined on met2 across the fingers at yn + d (x) and yn - d (y), d = 0 for one finger.
    returns (x-bar y, gate-bar y, y-bar y, x0, x1, x of strip 1)"""
    wd = 0.29 + nf * (l + 0.33)
    x0, x1, y0 = g(cx - wd / 2), g(cx + wd / 2), g(y0)
    R(c, "diff", x0, y0, x1, y0 + wf)
    R(c, "nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y0 + wf + 0.125)
    yb = y0 + wf + 0.365 if up else y0 - 0.365    # gate bar centre
    d = 0.0 if nf == 1 else 0.25
    yx, yy = g(yn + d), g(yn - d)
    for j in range(nf):
        gx = x0 + 0.31 + j * (l + 0.33)
        R(c, "poly", gx, y0 - 0.13 if up else yb, gx + l, yb if up else y0 + wf + 0.13)
    R(c, "poly", x0 - 0.55, yb - 0.165, x1 + 0.55, yb + 0.165)
    for px in (x0 - 0.385, x1 + 0.385):           # gate contacts at both ends
        R(c, "licon", px - 0.085, yb - 0.085, px + 0.085, yb + 0.085)
        R(c, "npc", px - 0.185, yb - 0.185, px + 0.185, yb + 0.185)
        R(c, "li", px - 0.085, yb - 0.165, px + 0.085, yb + 0.165)
        mcon(c, px, yb)
        via1(c, px, yb)
    xs = [x0 + 0.145 + j * (l + 0.33) for j in range(nf + 1)]
    for j, sx in enumerate(xs):
        cuts(c, "licon", sx - 0.085, y0 + 0.1, sx + 0.085, y0 + wf - 0.1, 0.17, 0.17)
        R(c, "li", sx - 0.085, y0, sx + 0.085, y0 + wf)
        cuts(c, "mcon", sx - 0.085, y0 + 0.1, sx + 0.085, y0 + wf - 0.1, 0.17, 0.19)
        R(c, "m1", sx - 0.115, y0, sx + 0.115, y0 + wf)
        via1(c, sx, yx if j % 2 == 0 else yy)
    R(c, "m2", xs[0] - 0.16, yx - 0.16, xs[-2] + 0.16, yx + 0.16)
    R(c, "m2", xs[1] - 0.16, yy - 0.16, xs[-1] + 0.16, yy + 0.16)
    return yx, yb, yy, x0, x1, xs[1]


def mim(c, cx, cy, a, xin=None):
    """MIM: met3 bottom plate (to xin for the via2 landing), capm, via3, met4 top pad"""
    h = a / 2
    px0, px1 = cx - h - 0.14, cx + h + 0.14
    if xin is not None:
        px0, px1 = min(px0, xin), max(px1, xin)
    R(c, "m3", px0, cy - h - 0.14, px1, cy + h + 0.14)
    R(c, "capm", cx - h, cy - h, cx + h, cy + h)
    cuts(c, "via3", cx - h + 0.45, cy - h + 0.45, cx + h - 0.45, cy + h - 0.45, 0.2, 0.2)
    R(c, "m4", cx - h + 0.195, cy - h + 0.195, cx + h - 0.195, cy + h - 0.195)


def res_implants(c, x0, x1, y0, y1):
    """rpm, psdm and npc over a res_high_po (or a column of them), from its poly box"""
    x0, x1 = min(x0, x1), max(x0, x1)
    R(c, "rpm", x0 - 0.46, y0 - 0.2, x1 + 0.46, y1 + 0.2)
    R(c, "psdm", x0 - 0.11, y0 - 0.11, x1 + 0.11, y1 + 0.11)
    R(c, "npc", x0 - 0.095, y0 - 0.095, x1 + 0.095, y1 + 0.095)


def res(c, cx, y0, w, l, implants=True):
    """res_high_po, vertical, poly from y0; heads 2.08 um; returns (bottom head y, top head y) spans"""
    h = w / 2
    yb, yt = y0 + 2.08, y0 + 2.08 + l          # body
    ye = yt + 2.08
    R(c, "poly", cx - h, y0, cx + h, ye)
    R(c, "polyres", cx - h, yb, cx + h, yt)
    if implants:
        res_implants(c, cx - h, cx + h, y0, ye)
    nslot = max(1, int((w - 0.16 + 0.52) / 0.71 + 1e-6))  # 0.19 slots 0.52 apart, 0.08 inside the poly as the
                                                         # kit's own heads: npc (poly + 0.095) clears them by 0.175
    slots = [cx] if nslot == 1 else [cx - (nslot - 1) * 0.355 + k * 0.71 for k in range(nslot)]
    ncol = max(1, int((w - 0.1 - 0.17) / 0.36 + 1e-6) + 1)
    cols = [cx - (ncol - 1) * 0.18 + k * 0.36 for k in range(ncol)]
    mw = 0.125 if w < 1 else h - 0.02
    for a, b in ((yb - 2.0, yb), (yt, yt + 2.0)):
        for s in slots:
            R(c, "licon", s - 0.095, a, s + 0.095, b)
        R(c, "li", cx - h, a - 0.08, cx + h, b + 0.08)
        for k in cols:
            cuts(c, "mcon", k - 0.085, a + 0.01, k + 0.085, b - 0.01, 0.17, 0.19)
        R(c, "m1", cx - mw, a - 0.05, cx + mw, b + 0.055)
    return (yb - 2.05, yb + 0.055), (yt - 0.05, yt + 2.055)


def wf(i):
    return g(SW_W[i] / SW_NF[i])


def via12(c, x, y):
    via1(c, x, y)
    via2(c, x, y)


X_CAP = X_IN + PLATE_EXT + 0.14                     # bank capm inner edges, aligned: short plates
XC = X_CAP + min(CB_W) / 2                           # tank spine over every bank cap
HW = g(X_CAP + max(CB_W) + 0.14 + 2.0)               # half section: met3 1.34 from capm at the edge
X_CC = XC + 3.2                                      # coupling cap axis, beside the spine
X_CG = X_CC + CC_W / 2 + 0.14 + 0.75                 # cg line, on the plate's outer extension
X_RB = X_CG + 0.25 + 0.5 + 1.885                     # coupling bias resistor axis
RES_Y0 = 0.9
Y_BUS = dict((n, 0.3 if n == "vss" else 1.2 + 0.8 * (j - 1)) for j, n in enumerate(BUS))


def rows():
    """row centres of the bank, bit 0 at the bottom"""
    y, out = Y_BANK, []
    for a in CB_W:
        out.append(g(y + (a + 0.28) / 2))
        y += a + 0.28 + ROW_GAP
    return out, g(y - ROW_GAP)


def switch_column():
    """diffusion bottoms of the switches, stacked up the ring on their own pitch (a one-finger switch is taller
    than its bank row, its strips still cross the row); returns them and the ring's inner top edge"""
    top, out = Y_BANK - 0.54, []                     # diffusion 0.29 above the ring
    for i in range(4):
        if SW_UP[i]:
            out.append(g(top + 0.34))                 # poly 0.21 to the poly below
            top = out[-1] + wf(i) + 0.53
        else:
            out.append(g(top + 0.5 + 0.365))          # gate bars 0.665 apart: npc 0.295
            top = out[-1] + wf(i) + 0.13
    return out, g(top + 0.2)                          # ring 0.2 above the top poly


RY, BANK_TOP = rows()
SW_Y0, SW_TOP = switch_column()
Y_CC0 = BANK_TOP + 1.5                                # coupling Cc and Rb
Y_JOG = [g(RES_Y0 + RS_L + 4.16 + 0.45 + 0.6 * i) for i in range(4)]
Y_T1 = g(Y_CC0 + 2.2)                                 # tee of the outgoing pair (from the tank spines)
Y_T2 = g(max(Y_JOG[-1] + 0.2, Y_CC0 + 10.4) + 1.0)    # tee of the incoming pair (to the Cc drops)
Y_O1, Y_I1, Y_I2, Y_O2 = (Y_T2 + k * LANE_P for k in (1, 2, 3, 4))   # band lanes: the pairs apart
Y_TOP = g(max(Y_O2, Y_I2) + 1.6)


def section(lib):
    """one stage: its bank and its Cc/Rb pair, p half on the left, n half its mirror image"""
    c = lib.new_cell("lecor_array_stage")
    for n in BUS:                                                 # bus along the inner edge
        y = Y_BUS[n]
        if n == "vss":
            R(c, "m1", -HW, 0, HW, 0.6)
            via12(c, -HW + 0.4, y)
            via12(c, -HW - y, y)
        else:
            R(c, "m2", -HW, y - 0.2, HW, y + 0.2)
            via2(c, -HW + 0.4, y)
            via2(c, -HW - y, y)
        R(c, "m3", -HW - y - 0.15, y - 0.15, -HW + 0.55, y + 0.15)   # joins the previous stage's bus
    R(c, "m2", -HW, Y_CC0 + 0.8, HW, Y_CC0 + 1.2)                 # vb_cpl at the Rb heads
    for i, a in enumerate(CB_W):
        ry, w, nf = RY[i], wf(i), SW_NF[i]
        yx, yb, yy, x0, x1, xs1 = switch(c, 0.0, SW_Y0[i], w, nf, ry, SW_UP[i])
        R(c, "m2", x0 - 0.545, yb - 0.16, x1 + 0.545, yb + 0.16)  # both gate contacts
        yb0 = Y_BUS["b%d" % i]
        via2(c, XB[i], yb)
        via2(c, XB[i], yb0)
        R(c, "m3", XB[i] - 0.15, yb0, XB[i] + 0.15, yb)
        for s, yn in ((-1, yx), (1, yy)):                         # p half: x node; n half: y node
            R(c, "m2", s * (xs1 - 0.16), yn - 0.16, s * (X_IN + 0.45), yn + 0.16)
            via2(c, s * (X_IN + 0.25), yn)
            mim(c, s * (X_CAP + a / 2), ry, a, xin=s * X_IN)
            ch = s * (CH_X0 + i * CH_P)
            via1(c, ch, yn)
            R(c, "m1", ch - 0.13, yn, ch + 0.13, Y_JOG[i])
            rx = s * (RES_X0 + i * RES_P)
            bot, top = res(c, rx, RES_Y0, 0.35, RS_L, implants=False)
            ybs = Y_BUS["bs%d" % i]
            R(c, "m1", rx - 0.125, min(bot[0], ybs - 0.16), rx + 0.125, max(bot[1], ybs + 0.16))
            via1(c, rx, ybs)
            R(c, "m1", rx - 0.125, top[0], rx + 0.125, Y_JOG[i] + 0.16)
            via1(c, rx, Y_JOG[i])
            via1(c, ch, Y_JOG[i])
            R(c, "m2", rx, Y_JOG[i] - 0.16, ch, Y_JOG[i] + 0.16)
    ring(c, -RING_X - 0.41, Y_BANK - 0.9, RING_X + 0.41, SW_TOP + 0.41)
    for s in (-1, 1):
        res_implants(c, s * (RES_X0 - 0.175), s * (RES_X0 + 3 * RES_P + 0.175), RES_Y0, RES_Y0 + RS_L + 4.16)
        R(c, "m1", s * RING_X, 0.3, s * (RING_X + 0.41), Y_BANK - 0.9)
        for x0 in (TAPI_X, HW - 0.61):                            # substrate taps by resistors and caps
            tap(c, s * x0, Y_BANK - 0.9, s * (x0 + 0.41), Y_CC0 + 10.4)
            R(c, "m1", s * x0, 0.3, s * (x0 + 0.41), Y_BANK - 0.9)
        # vb_cpl down to the bus
        via2(c, s * (HW - 0.4), Y_CC0 + 1.0)
        if s > 0:
            via2(c, HW - 0.4, Y_BUS["vb_cpl"])
        R(c, "m3", s * (HW - 0.55), Y_BUS["vb_cpl"], s * (HW - 0.25), Y_CC0 + 1.0)
        # tank spine: bank top plates up to the outgoing tee
        R(c, "m4", s * (XC - STRAP_W / 2), RY[0] - CB_W[0] / 2 + 0.2, s * (XC + STRAP_W / 2), Y_T1 + 0.6)
        via4(c, s * XC, Y_T1)
        R(c, "m5", s * (A_OUT - 0.8), Y_T1 - 0.8, s * (XC + 0.8), Y_T1 + 0.8)
        via4(c, s * A_OUT, Y_T1)
        R(c, "m4", s * (A_OUT - 0.6), Y_T1 - 0.6, s * (A_OUT + 0.6), (Y_I2 if s < 0 else Y_I1) + 0.6)
        # coupling: Cc from tank K+1 (drop to the incoming tee), Rb to vb_cpl, cg to its port
        mim(c, s * X_CC, Y_CC0 + 7.0, CC_W, xin=s * (X_CG + 0.25))
        R(c, "m4", s * (X_CC - 0.6), Y_CC0 + 7.0, s * (X_CC + 0.6), Y_T2 + 0.6)
        via4(c, s * X_CC, Y_T2)
        R(c, "m5", s * (B_IN - 0.8), Y_T2 - 0.8, s * (X_CC + 0.8), Y_T2 + 0.8)
        via4(c, s * B_IN, Y_T2)
        bot, top = res(c, s * X_RB, Y_CC0, 2.85, RB_L)
        via1(c, s * X_RB, Y_CC0 + 1.0)
        via1(c, s * X_RB, Y_CC0 + 8.9)
        R(c, "m2", s * X_RB, Y_CC0 + 8.74, s * X_CG, Y_CC0 + 9.06)
        via2(c, s * X_CG, Y_CC0 + 8.9)
        R(c, "m3", s * (X_CG - 0.25), Y_CC0 + 5.0, s * (X_CG + 0.25), Y_TOP)
    # band: outgoing pair (tank K) towards the -x end, incoming pair (tank K+1) from the +x end
    via4(c, -A_OUT, Y_I2)
    R(c, "m5", -HW, Y_I2 - 0.8, -A_OUT + 0.8, Y_I2 + 0.8)                       # tp, the pair's upper lane
    via4(c, A_OUT, Y_I1)
    R(c, "m5", -HW, Y_I1 - 0.8, A_OUT + 0.8, Y_I1 + 0.8)                        # tn, the lower
    for s, y in ((-1, Y_O1), (1, Y_O2)):                                        # to Cc p, Cc n
        via4(c, s * B_IN, y)
        R(c, "m5", s * B_IN - 0.8, y - 0.8, HW, y + 0.8)
        R(c, "m4", s * B_IN - 0.6, Y_T2 - 0.6, s * B_IN + 0.6, y + 0.6)
    return c


def section_wire_lengths():
    """drawn lengths inside a section: tank spine (at its via) to the -x end, +x end to the Cc drop (at its via)"""
    out_p = (XC - A_OUT) + (Y_I2 - Y_T1) + (HW - A_OUT)
    out_n = (XC - A_OUT) + (Y_I1 - Y_T1) + (HW + A_OUT)
    in_p = (HW + B_IN) + (Y_O1 - Y_T2) + (X_CC - B_IN)
    in_n = (HW - B_IN) + (Y_O2 - Y_T2) + (X_CC - B_IN)
    return out_p, out_n, in_p, in_n


# bias inverters in the centre square: p-ring around the nfets, n-well and n-ring (vb_bank) around the pfets
YPR0 = 0.0
YN = YPR0 + 0.81
YPR1 = YN + INV_WN + 0.8
YNR0 = YPR1 + 0.41 + 0.9
YP = YNR0 + 0.41 + 1.0
YNR1 = YP + INV_WP + 0.4
INV_XK = [INV_X0 + 0.41 + 0.8 + k * INV_P for k in range(4)]
INV_X1 = INV_XK[-1] + 0.385 + 0.4 + 0.41
Y_INV_PAD = YNR1 + 0.41 + 0.6                        # via stacks up to the bus above


def fet_strip(c, x, y0, w):
    """contacts of one source/drain strip; returns the licon span"""
    n = max(1, int((w - 0.12 - 0.17) / 0.34 + 1e-6) + 1)
    a = g(y0 + (w - (n - 1) * 0.34 - 0.17) / 2)
    for k in range(n):
        R(c, "licon", x - 0.085, a + k * 0.34, x + 0.085, a + k * 0.34 + 0.17)
    return a, a + (n - 1) * 0.34 + 0.17


def gate_pad(c, x, yc):
    R(c, "poly", x - 0.5, yc - 0.165, x + INV_L / 2, yc + 0.165)
    R(c, "licon", x - 0.42, yc - 0.085, x - 0.25, yc + 0.085)
    R(c, "npc", x - 0.52, yc - 0.185, x - 0.15, yc + 0.185)
    R(c, "li", x - 0.42, yc - 0.165, x - 0.25, yc + 0.165)
    mcon(c, x - 0.335, yc)
    R(c, "m1", x - 0.45, yc - 0.145, x - 0.22, yc + 0.145)


def inverters(lib):
    """returns the cell and the x of each net's stub up to the bus"""
    c = lib.new_cell("lecor_array_bias")
    ring(c, INV_X0, YPR0, INV_X1, YPR1 + 0.41, "p", m1_sides="lrb")
    ring(c, INV_X0, YNR0, INV_X1, YNR1 + 0.41, "n", m1_sides="lr")
    R(c, "nwell", INV_X0 - 0.18, YNR0 - 0.18, INV_X1 + 0.18, YNR1 + 0.41 + 0.18)
    stubs = {"vss": INV_X0 - 0.7, "vb_bank": INV_X1 - 0.1}
    R(c, "m1", INV_X0 - 0.815, YPR0 + 0.6, INV_X0 + 0.2, YPR0 + 0.9)              # p-ring to vss
    R(c, "m1", INV_X0 - 0.815, YPR0 + 0.6, INV_X0 - 0.585, Y_INV_PAD)
    R(c, "m1", INV_X1 - 0.41, YNR0 + 0.41, INV_X1, Y_INV_PAD)                     # n-ring to vb_bank
    for k, x in enumerate(INV_XK):
        # nfet to vss
        R(c, "diff", x - 0.385, YN, x + 0.385, YN + INV_WN)
        R(c, "nsdm", x - 0.51, YN - 0.125, x + 0.51, YN + INV_WN + 0.125)
        pn = YN + INV_WN + 0.34
        R(c, "poly", x - INV_L / 2, YN - 0.13, x + INV_L / 2, pn)
        gate_pad(c, x, pn)
        a, b = fet_strip(c, x - 0.24, YN, INV_WN)
        R(c, "li", x - 0.325, YPR0, x - 0.155, b + 0.08)
        a, b = fet_strip(c, x + 0.24, YN, INV_WN)
        R(c, "li", x + 0.155, a - 0.08, x + 0.325, b + 0.08)
        mcon(c, x + 0.24, YN + INV_WN / 2)
        # pfet to vb_bank
        R(c, "diff", x - 0.385, YP, x + 0.385, YP + INV_WP)
        R(c, "psdm", x - 0.51, YP - 0.125, x + 0.51, YP + INV_WP + 0.125)
        pp = YP - 0.34
        R(c, "poly", x - INV_L / 2, pp, x + INV_L / 2, YP + INV_WP + 0.13)
        gate_pad(c, x, pp)
        a, b = fet_strip(c, x - 0.24, YP, INV_WP)
        R(c, "li", x - 0.325, a - 0.08, x - 0.155, YNR1 + 0.41)
        a, b = fet_strip(c, x + 0.24, YP, INV_WP)
        R(c, "li", x + 0.155, a - 0.08, x + 0.325, b + 0.08)
        mcon(c, x + 0.24, YP + INV_WP / 2)
        # output bs<k>: drains joined on met1; input b<k>: gates joined on met1
        R(c, "m1", x + 0.125, YN + INV_WN / 2 - 0.145, x + 0.355, Y_INV_PAD)
        R(c, "m1", x - 0.45, pn - 0.145, x - 0.22, Y_INV_PAD)
        stubs["bs%d" % k] = x + 0.4
        stubs["b%d" % k] = x - 0.45
    for n, x in stubs.items():
        via12(c, x, Y_INV_PAD)
    return c, stubs


def rot(k, x, y):
    """stage k's frame: stage 0 turned by -90 degrees k times about the centre"""
    for _ in range(k % 4):
        x, y = y, -x
    return x, y


def to_global(k, x, y):
    return rot(k, x + HW - Q, y + Q)


def route(lib, name, crossed):
    """notch between stage 1 (its -x end, lanes i1 i2 going up) and stage 0 (its +x end, lanes o1 o2 going
    left); tp rises on the outer lane, tn steps three lanes in and rises, and the two meet at one crossing
    on the lower band lane: crossed, tp runs on along o1 (Cc p) over tn's met4 bridge up to o2 (Cc n); else
    (the last stage's, tank 0 to stage 3 crossed in the ring) tn turns onto o1 over tp's met4 bridge up to o2.
    Each wire has one met4 bridge (two via4) whose sidestep pads it to the longest: the bridge at the
    crossing, or the other wire's on its run in along o1; returns the wires' drawn lengths."""
    c = lib.new_cell(name)
    x_end = 2 * HW - Q
    xi = {"tp": Q + Y_I2, "tn": Q + Y_I1}
    xj = xi["tn"] - 2 * LANE_P                                 # tn's rise: 3 lanes in from tp
    yl, yu = Q + Y_O1, Q + Y_O2                                # band lanes o1, o2
    top = (Y_O2 + Y_I2) - x_end + Q                            # the longest: tp rising to o2
    cross = "tp" if crossed else "tn"                          # runs on along o1 over the crossing
    bridge = "tn" if crossed else "tp"                         # bridges under it up to o2
    x, y = xi[cross], yl                                       # the run along o1, from its corner
    if cross == "tn":                                          # the step in, then the rise to the corner
        x = xj
        R(c, "m5", xi["tn"] - 0.8, Q, xi["tn"] + 0.8, Q + 2.4)
        R(c, "m5", x - 0.8, Q + 0.8, xi["tn"] + 0.8, Q + 2.4)
        R(c, "m5", x - 0.8, Q + 0.8, x + 0.8, y + 0.8)
    else:
        R(c, "m5", x - 0.8, Q, x + 0.8, y + 0.8)
    base = (x - x_end) + (y - Q) + (xi["tn"] - xj if cross == "tn" else 0)
    h = g((top - base) / 2)                                    # run-in sidestep south, each way
    x1, x2 = x_end + 1.6, x_end + 1.6 + 2 * LANE_P
    R(c, "m5", x2, y - 0.8, x + 0.8, y + 0.8)
    R(c, "m5", x_end, y - 0.8, x1, y + 0.8)
    via4(c, x1, y)
    via4(c, x2, y)
    R(c, "m4", x1 - 0.6, y - h - 0.6, x1 + 0.6, y + 0.6)
    R(c, "m4", x1 - 0.6, y - h - 0.6, x2 + 0.6, y - h + 0.6)
    R(c, "m4", x2 - 0.6, y - h - 0.6, x2 + 0.6, y + 0.6)
    lengths = {cross: base + 2 * h}
    if crossed:                                                # tn: step in, rise, bridge under o1
        x = xj
        y1, y2 = yl - LANE_P, yu
        hb = g((top - ((xi["tn"] - xj) + (yu - Q) + (x - x_end))) / 2)
        R(c, "m5", xi["tn"] - 0.8, Q, xi["tn"] + 0.8, Q + 2.4)
        R(c, "m5", x - 0.8, Q + 0.8, xi["tn"] + 0.8, Q + 2.4)
        R(c, "m5", x - 0.8, Q + 0.8, x + 0.8, y1)
        via4(c, x, y1)
        via4(c, x, y2)
        R(c, "m4", x - hb - 0.6, y1 - 0.6, x + 0.6, y1 + 0.6)
        R(c, "m4", x - hb - 0.6, y1 - 0.6, x - hb + 0.6, y2 + 0.6)
        R(c, "m4", x - hb - 0.6, y2 - 0.6, x + 0.6, y2 + 0.6)
        R(c, "m5", x_end, y2 - 0.8, x + 0.8, y2 + 0.8)
        lengths["tn"] = (xi["tn"] - xj) + (yu - Q) + (x - x_end) + 2 * hb
    else:                                                      # tp: rise, along o1, bridge under tn's corner
        xv = xj + LANE_P
        R(c, "m5", xi["tp"] - 0.8, Q, xi["tp"] + 0.8, yl + 0.8)
        R(c, "m5", xv - 0.8, yl - 0.8, xi["tp"] + 0.8, yl + 0.8)
        xb = xj - LANE_P / 2                                   # rise under o1 where tn's bridge does
        via4(c, xv, yl)
        R(c, "m4", xb - 0.6, yl - 0.6, xv + 0.6, yl + 0.6)
        R(c, "m4", xb - 0.6, yl - 0.6, xb + 0.6, yu + 0.6)
        via4(c, xb, yu)
        R(c, "m5", x_end, yu - 0.8, xb + 0.8, yu + 0.8)
        lengths["tp"] = (yl - Q) + (xi["tp"] - xb) + (yu - yl) + (xb - x_end)
    return c, lengths


def label(c, lay, text, x, y):
    c.add(gdstk.Label(text, (g(x), g(y)), layer=PIN[lay], texttype=5))


def build():
    lib = gdstk.Library("lecor", unit=1e-6, precision=5e-9)
    sec = section(lib)
    top = lib.new_cell("lecor_array")
    for k in range(4):
        top.add(gdstk.Reference(sec, rot(k, HW - Q, Q), rotation=-k * math.pi / 2))
    route_k, len_k = route(lib, "lecor_array_route", True)
    route_3, len_3 = route(lib, "lecor_array_route_last", False)
    wires = {}
    out_p, out_n, in_p, in_n = section_wire_lengths()
    for k in range(4):
        # route k: tank k+1 to stage k's Cc pair; the last stage takes stage 0 crossed
        cell, ln = (route_k, len_k) if k < 3 else (route_3, len_3)
        top.add(gdstk.Reference(cell, (0, 0), rotation=-k * math.pi / 2))
        src = (k + 1) % 4
        to_p, to_n = ("tp", "tn") if k < 3 else ("tn", "tp")
        wires["tp%d -> cg%s%d" % (src, to_p[1], k)] = out_p + ln["tp"] + (in_p if to_p == "tp" else in_n)
        wires["tn%d -> cg%s%d" % (src, to_n[1], k)] = out_n + ln["tn"] + (in_p if to_n == "tp" else in_n)
    for k in range(4):                              # tank ports where the pair leaves its band
        for s, pol in ((-1, "p"), (1, "n")):
            label(top, "m5", "t%s%d" % (pol, k), *to_global(k, -HW + 0.8, Y_I2 if s < 0 else Y_I1))
            label(top, "m3", "cg%s%d" % (pol, k), *to_global(k, s * X_CG, Y_TOP - 0.3))
    bias, stubs = inverters(lib)
    x0 = g(-Q + 1.2 - (INV_X0 - 0.865))
    y0 = g(-Q + 0.6 - YPR0 + 0.125)
    top.add(gdstk.Reference(bias, (x0, y0)))
    for n, x in stubs.items():
        y = Q + Y_BUS[n]
        R(top, "m3", x0 + x - 0.15, y0 + Y_INV_PAD, x0 + x + 0.15, y)
        (via12 if n == "vss" else via2)(top, x0 + x, y)
    for n in (n for n in BUS if not n.startswith("bs")):     # ports at stage 0's +x end
        label(top, "m1" if n == "vss" else "m2", n, *to_global(0, HW - 0.3, Y_BUS[n]))
    return lib, top, wires


def plot(top, path):
    """the drawn layers in a few colours, from this script's own polygons"""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection
    colours = (("nwell", "#e8e0c0"), ("diff", "#3a9a3a"), ("poly", "#d03030"), ("m1", "#3050d0"),
               ("m2", "#9040c0"), ("m3", "#e08020"), ("capm", "#804000"), ("m4", "#20a0a0"), ("m5", "#808080"))
    flat = top.copy("flat")
    flat.flatten()
    fig, ax = plt.subplots(figsize=(5.2, 5.2), dpi=110)
    for lay, col in colours:
        a, b = LAY[lay]
        polys = [p.points for p in flat.polygons if p.layer == a and p.datatype == b]
        ax.add_collection(PolyCollection(polys, facecolors=col, edgecolors="none", alpha=0.55, label=lay))
    (x0, y0), (x1, y1) = flat.bounding_box()
    ax.set_xlim(x0, x1)
    ax.set_ylim(y0, y1)
    ax.set_aspect("equal")
    ax.set_xlabel("um")
    ax.set_title("lecor_array: four stages about the bias inverters", fontsize=9)
    ax.legend(loc="upper left", fontsize=6, ncol=3, framealpha=0.9)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def main(argv):
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    lib, top, wires = build()
    os.makedirs(os.path.join(root, "build", "gds"), exist_ok=True)
    lib.write_gds(os.path.join(root, "build", "gds", "lecor_array.gds"))
    if "--png" in argv:
        plot(top, os.path.join(root, "doc", "plots", "layout_array.png"))
    (x0, y0), (x1, y1) = top.bounding_box()
    print("area_um2 = %.0f  (%.1f x %.1f)" % ((x1 - x0) * (y1 - y0), x1 - x0, y1 - y0))
    for name, length in wires.items():
        print("route %-14s = %.2f um, 8 via4 (3 sending, 2 bridge, 3 receiving)" % (name, length))


if __name__ == "__main__":
    main(sys.argv[1:])
