import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sg13 import Drawing  # noqa: E402

try:
    out  # noqa: F821  (set with -rd out=PATH)
except NameError:
    out = "build/layout/bls_ref.gds"

TOP = "bls_ref"

drawing = Drawing(TOP)
ly, top = drawing.layout, drawing.top
rect, hline, vline, via, stack = drawing.rect, drawing.hline, drawing.vline, drawing.via, drawing.stack
gate_contact, label, pcell = drawing.gate_contact, drawing.label, drawing.pcell


def route(layer, *points, w=0.2):
    """Manhattan path through the points, each leg a line of width w."""
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        if abs(y1 - y2) < 1e-6:
            hline(layer, x1, x2, y1, w)
        else:
            vline(layer, x1, y1, y2, w)


def layer_box(cell, ld):
    return db.Region(cell.begin_shapes_rec(ly.layer(*ld))).bbox().to_dtype(ly.dbu)


class Mos:
    """A horizontal transistor: source and drain pads at lx and rx, channel along x."""

    def __init__(self, kind, w, l, x, y):
        cell = pcell(kind, {"w": w, "l": l, "ng": 1}, x, y)
        act, poly = layer_box(cell, (1, 0)), layer_box(cell, (5, 0))
        pads = sorted(db.Region(cell.begin_shapes_rec(ly.layer(8, 0))).merged().each(), key=lambda p: p.bbox().left)
        self.x0, self.x1 = x + act.left, x + act.right
        self.y0, self.y1 = y + act.bottom, y + act.top
        self.gx0, self.gx1 = x + poly.left, x + poly.right
        self.lx = x + pads[0].bbox().center().x * ly.dbu
        self.rx = x + pads[-1].bbox().center().x * ly.dbu
        self.ym = (self.y0 + self.y1) / 2

    def gate(self, side, x=None, d=0.45):
        """Gate contact d above (side 1) or below (side -1) the active; returns its centre."""
        xc = (self.gx0 + self.gx1) / 2 if x is None else x
        edge = self.y1 if side > 0 else self.y0
        yc = edge + side * d
        half = min(0.15, (self.gx1 - self.gx0) / 2)
        rect("GatPoly", xc - half, edge - side * 0.05, xc + half, yc)
        gate_contact(xc, yc)
        return xc, yc


def nmos(w, l, x, y):
    return Mos("nmos", w, l, x, y)


def pmos(w, l, x, y):
    return Mos("pmos", w, l, x, y)


def pad_line(x, y1, y2):
    """Metal1 along a source or drain pad column."""
    rect("Metal1", x - 0.08, min(y1, y2), x + 0.08, max(y1, y2))


def ptap(x, y, w, l):
    pcell("ptap1", {"w": f"{w}u", "l": f"{l}u"}, x, y)
    rect("Metal1", x, y, x + w, y + l)


def ntap(x, y, w, l):
    pcell("ntap1", {"w": f"{w}u", "l": f"{l}u"}, x, y)
    rect("Metal1", x, y, x + w, y + l)


# Every device sits under a capacitor or beside one. The Metal5 bottom plate of the VB and
# VDSR capacitors is on VSS and screens the devices from the top plates, so the wiring below
# keeps to Metal1 to Metal4 and each top plate comes down through an island of its own.
XR = 68.9                                   # left edge of the right column
pcell("cmim", {"w": "64u", "l": "64u"}, 0.6, 0.6)                 # VB, Metal5 0..65.2
pcell("cmim", {"w": "26u", "l": "26u"}, XR + 0.6, 38.6)           # VDSR, Metal5 from y 38.0
pcell("cmim", {"w": "11u", "l": "11u"}, XR + 15.6, 21.0)          # kd, Metal5 on VDD


def plate_tap(x0, y0, x1, y1, xs, ys):
    """Top plate led out on TopMetal1 to a Metal5 island with two TopVia1 cuts at ys."""
    rect("TopMetal1", x0, y0, x1, y1)
    for x in xs:
        rect("TopVia1", x - 0.21, ys - 0.21, x + 0.21, ys + 0.21)


# top plate islands
plate_tap(62.0, 1.6, 68.2, 5.0, (66.3, 67.2), 2.6)
rect("Metal5", 65.8, 1.6, 68.2, 5.0)
plate_tap(80.0, 34.4, 84.2, 40.0, (81.1, 82.0), 35.4)
rect("Metal5", 80.4, 34.4, 83.6, 37.4)
plate_tap(79.0, 22.0, 86.0, 25.8, (79.7, 80.6), 23.0)
rect("Metal5", 79.3, 22.0, 83.3, 25.8)
for x in (66.3, 67.2):
    stack(x, 3.8, "Metal3", "Metal5")
for x in (81.1, 82.0):
    stack(x, 36.6, "Metal3", "Metal5")
for x in (79.7, 80.6):
    stack(x, 24.6, "Metal3", "Metal5")

# unit array: dummy, ra ca cb rb, dummy, the vs string in five columns, the kr string in three
X_U = 1.8
Y_ROWS = [18.8, 13.6, 8.4, 3.2]             # stage 1 at the top
COLS = ["dummy", "ra", "ca", "cb", "rb", "dummy"] + ["vs"] * 5 + ["kr"] * 3
Y_TOP_PAD = Y_ROWS[0] + 4.59
Y_BOT_PAD = Y_ROWS[3] + 0.15
Y_VSS_U = (1.4, 2.2)


def col_x(i):
    return X_U + 1.2 * i


def unit(x, y):
    pcell("nmos", {"w": "0.2u", "l": "4u", "ng": 1}, x + 0.3, y, rot=90)
    rect("GatPoly", x + 0.3, y + 2.22, x + 0.8, y + 2.52)
    gate_contact(x + 0.65, y + 2.37)


for i, kind in enumerate(COLS):
    x = col_x(i)
    for r, y in enumerate(Y_ROWS):
        unit(x, y)
        if r < 3:
            pad_line(x + 0.15, Y_ROWS[r + 1] + 4.5, y + 0.28)
    if kind == "dummy":                      # every terminal on VSS
        pad_line(x + 0.15, Y_VSS_U[1] - 0.1, Y_TOP_PAD + 0.13)
        for y in Y_ROWS:
            rect("Metal1", x + 0.07, y + 2.215, x + 0.8, y + 2.525)
        continue
    vline("Metal2", x + 0.65, Y_ROWS[3] + 2.37, Y_ROWS[0] + 2.37)
    for y in Y_ROWS:
        via(x + 0.65, y + 2.37, "Metal1", "Metal2")

# string ends: tops on ndr, ndc, pv and ky, bottoms on VSS or linked in snakes
for i in (1, 2, 3, 4, 10, 13):
    pad_line(col_x(i) + 0.15, Y_VSS_U[1] - 0.1, Y_BOT_PAD)
for a, b, y in ((6, 7, Y_BOT_PAD), (7, 8, Y_TOP_PAD), (8, 9, Y_BOT_PAD), (9, 10, Y_TOP_PAD),
                (11, 12, Y_BOT_PAD), (12, 13, Y_TOP_PAD), (2, 3, Y_TOP_PAD)):
    rect("Metal1", col_x(a) + 0.07, y - 0.13, col_x(b) + 0.23, y + 0.13)
rect("Metal1", 0.4, Y_VSS_U[0], col_x(13) + 1.2, Y_VSS_U[1])
ptap(0.4, Y_VSS_U[0], round(col_x(13) + 0.8, 2), 0.78)
ptap(0.4, 2.6, 0.78, 21.0)
rect("Metal1", 0.4, Y_VSS_U[0], 1.18, 23.6)

Y_NDR = Y_TOP_PAD + 1.0
for i in (1, 4):
    via(col_x(i) + 0.15, Y_TOP_PAD, "Metal1", "Metal2")
    vline("Metal2", col_x(i) + 0.15, Y_TOP_PAD, Y_NDR)
X_NDC = col_x(2) + 0.75
stack(X_NDC, Y_TOP_PAD, "Metal1", "Metal3")

# VB bar under the bottom row's gates, on to the island
Y_VB = Y_ROWS[3] + 2.37
for i, kind in enumerate(COLS):
    if kind in ("ra", "ca", "cb", "rb", "vs"):
        via(col_x(i) + 0.65, Y_VB, "Metal2", "Metal3")
hline("Metal3", col_x(1) + 0.65, 67.2, Y_VB)
vline("Metal3", 66.3, Y_VB, 3.8)
vline("Metal3", 67.2, Y_VB, 3.8)

# ky: the kr gates and the top of the first kr column
for i in (11, 12, 13):
    via(col_x(i) + 0.65, Y_ROWS[0] + 2.37, "Metal2", "Metal3")
hline("Metal3", col_x(11) + 0.65, col_x(13) + 0.65, Y_ROWS[0] + 2.37)
via(col_x(11) + 0.15, Y_TOP_PAD, "Metal1", "Metal2")
route("Metal2", (col_x(11) + 0.15, Y_TOP_PAD), (col_x(11) + 0.65, Y_TOP_PAD), (col_x(11) + 0.65, Y_ROWS[0] + 2.37))
X_PV = col_x(6) + 0.15
via(X_PV, Y_TOP_PAD, "Metal1", "Metal2")

# boosters, each under its own cascode: tail t1 t2, pair a b, loads pa pb, cascode c
def booster(bx, by):
    t1 = nmos("0.5u", "4u", bx, by)                     # bt | bm
    t2 = nmos("0.5u", "4u", bx + 5.4, by)               # bm | VSS
    rect("Metal1", t1.rx - 0.08, by + 0.1, t2.lx + 0.08, by + 0.4)
    gate_t1, gate_t2 = t1.gate(-1), t2.gate(-1)
    hline("Metal1", gate_t1[0], gate_t2[0], gate_t1[1], 0.31)
    pad_line(t2.rx, by - 1.1, t2.y1)
    rect("Metal1", bx - 0.4, by - 1.6, bx + 10.6, by - 1.0)
    ptap(bx - 0.4, by - 1.6, 10.4, 0.6)

    a = nmos("2u", "2u", bx, by + 1.4)                  # bd | bt
    b = nmos("2u", "2u", bx + 3.4, by + 1.4)            # bt | cg
    rect("Metal1", a.rx - 0.08, a.y0 + 0.1, b.lx + 0.08, a.y0 + 0.3)
    pad_line(a.rx, by + 0.8, a.y0 + 0.2)
    hline("Metal1", t1.lx, a.rx, by + 0.9)
    pad_line(t1.lx, t1.y1 - 0.2, by + 0.9)
    gate_a, gate_b = a.gate(1), b.gate(1)

    c = nmos("0.3u", "0.5u", bx + 6.6, by + 1.4)        # nd | drain
    gate_c = c.gate(1)
    rect("Metal1", b.rx - 0.08, gate_c[1] - 0.15, gate_c[0] + 0.155, gate_c[1] + 0.15)
    via(c.lx, c.ym, "Metal1", "Metal2")
    via(gate_b[0], gate_b[1], "Metal1", "Metal2")
    route("Metal2", (c.lx, c.ym), (c.lx, gate_b[1]), (gate_b[0], gate_b[1]))
    via(c.rx, c.ym, "Metal1", "Metal2")

    pa = pmos("0.3u", "1u", bx, by + 5.5)               # bd | VDD
    pb = pmos("0.3u", "1u", b.rx - 1.53, by + 5.5)      # VDD | cg
    pad_line(a.lx, a.y1 - 0.2, pa.y0 + 0.2)
    pad_line(b.rx, b.y1 - 0.2, pb.y0 + 0.2)
    gate_pa, gate_pb = pa.gate(-1), pb.gate(-1)
    hline("Metal1", a.lx, gate_pb[0], gate_pa[1], 0.31)
    pad_line(pa.rx, pa.y1 - 0.2, by + 6.6)
    pad_line(pb.lx, pb.y1 - 0.2, by + 6.6)
    rect("NWell", bx - 0.6, by + 4.6, bx + 8.2, by + 7.8)
    ntap(bx - 0.2, by + 6.5, 8.0, 1.0)
    stack(t2.rx, by - 1.3, "Metal1", "Metal5")
    return {"vbb": gate_t1, "vdsr": gate_a, "nd": (c.lx, c.ym), "cg": (b.rx, b.ym), "drain": (c.rx, c.ym)}


BY = 28.0
REF = booster(1.0, BY)
COPY = booster(12.0, BY)

# ndr and ndc from the string tops up to the cascodes
route("Metal2", (col_x(1) + 0.15, Y_NDR), (REF["nd"][0], Y_NDR), REF["nd"])
Y_NDC = Y_TOP_PAD + 1.6
route("Metal3", (X_NDC, Y_TOP_PAD), (X_NDC, Y_NDC), (COPY["nd"][0], Y_NDC))
via(COPY["nd"][0], Y_NDC, "Metal2", "Metal3")
vline("Metal2", COPY["nd"][0], Y_NDC, COPY["nd"][1])

# VDD rail along the booster ntaps, on east to mf
Y_VDD_B = BY + 6.5
rect("Metal1", 0.4, Y_VDD_B, 63.4, Y_VDD_B + 1.0)

# channel tracks on Metal3 between the booster band and the PMOS band
T_VDSR, T_IREF, T_PV, T_VBB, T_ICAL = 37.4, 38.2, 39.0, 39.8, 42.4

# middle band east of the boosters: rb, mfl mbb mkn on VBB, mf
rb_x, rb_y = 23.2, 29.0
pcell("rppd", {"w": "0.5u", "l": "3.5u", "b": 0}, rb_x, rb_y)
X_RB = rb_x + 0.25
mfl = nmos("0.5u", "4u", 26.0, 27.0)                    # VDSR | VSS
mbb = nmos("0.5u", "4u", 31.4, 27.0)                    # VBB | VSS
mkn = nmos("1u", "4u", 36.8, 27.0)                      # kd | VSS
vbb_gates = [d.gate(-1) for d in (mfl, mbb, mkn)]
Y_VBB_ROW = vbb_gates[0][1]
hline("Metal1", vbb_gates[0][0], vbb_gates[-1][0], Y_VBB_ROW, 0.31)
pad_line(mbb.lx, Y_VBB_ROW, mbb.y0 + 0.2)
for d in (mfl, mbb, mkn):
    stack(d.rx, d.ym, "Metal1", "Metal5")
mf = nmos("2u", "20u", 42.5, 27.0)                      # VDSR | VDD
gate_mf = mf.gate(-1, x=61.8)
pad_line(mf.rx, mf.y1 - 0.2, Y_VDD_B + 0.2)
rect("Metal1", 25.5, 25.2, 64.5, 25.9)
ptap(25.5, 25.2, 39.0, 0.7)
for x in (27.0, 45.0, 55.0, 64.0):
    stack(x, 25.55, "Metal1", "Metal5")

# start-up row: mkc, mkg, mks on kd
Y_SU = 12.0
mkc = nmos("0.3u", "1u", 21.0, Y_SU)                    # ky | kd
mkg = nmos("0.15u", "1u", 24.0, Y_SU)                   # cgr | VDD
mks = nmos("0.6u", "1u", 27.0, Y_SU)                    # VB | VDD
kd_gates = [d.gate(-1) for d in (mkc, mkg, mks)]
Y_KD_ROW = kd_gates[0][1]
hline("Metal1", kd_gates[0][0], 30.0, Y_KD_ROW, 0.31)
pad_line(mkc.rx, Y_KD_ROW, mkc.y0 + 0.2)
for d in (mkg, mks):
    pad_line(d.rx, d.y1 - 0.2, Y_SU + 1.8)
hline("Metal1", mkg.rx, mks.rx, Y_SU + 1.8, 0.3)
via(29.0, Y_SU + 1.8, "Metal1", "Metal2")
hline("Metal1", mks.rx, 29.0, Y_SU + 1.8, 0.3)
vline("Metal2", 29.0, Y_SU + 1.8, Y_VDD_B + 0.5)
via(29.0, Y_VDD_B + 0.5, "Metal1", "Metal2")

# bottom VSS rail on east under the right column, tied to the plate
rect("Metal1", col_x(13) + 1.2, Y_VSS_U[0], 95.7, Y_VSS_U[1])
ptap(19.0, Y_VSS_U[0], 76.7, 0.78)
for x in (20.0, 35.0, 50.0, 62.0):
    stack(x, sum(Y_VSS_U) / 2, "Metal1", "Metal5")
stack(0.8, 12.0, "Metal1", "Metal5")

# VB: mks source, mf gate and rb
for x, y in ((mks.lx, mks.ym), gate_mf, (X_RB, rb_y - 0.28)):
    via(x, y, "Metal1", "Metal2")
    vline("Metal2", x, y, Y_VB)
    via(x, Y_VB, "Metal2", "Metal3")

# ky to mkc
hline("Metal3", col_x(13) + 0.65, mkc.lx, Y_ROWS[0] + 2.37)
stack(mkc.lx, mkc.ym, "Metal1", "Metal3")
vline("Metal3", mkc.lx, mkc.ym, Y_ROWS[0] + 2.37)

# cgr from mkg up to the reference booster
Y_CGR = Y_TOP_PAD + 2.2
via(mkg.lx, mkg.ym, "Metal1", "Metal2")
vline("Metal2", mkg.lx, mkg.ym, Y_CGR)
via(mkg.lx, Y_CGR, "Metal2", "Metal3")
hline("Metal3", REF["cg"][0], mkg.lx, Y_CGR)
via(REF["cg"][0], Y_CGR, "Metal2", "Metal3")
vline("Metal2", REF["cg"][0], Y_CGR, REF["cg"][1])
via(REF["cg"][0], REF["cg"][1], "Metal1", "Metal2")

# kd from its island to mkn and the start-up row
Y_KD = 24.6
hline("Metal3", 30.0, 79.7, Y_KD)
via(30.0, Y_KD_ROW, "Metal1", "Metal2")
vline("Metal2", 30.0, Y_KD_ROW, Y_KD)
via(30.0, Y_KD, "Metal2", "Metal3")
via(mkn.lx, mkn.ym, "Metal1", "Metal2")
vline("Metal2", mkn.lx, Y_KD, mkn.ym)
via(mkn.lx, Y_KD, "Metal2", "Metal3")

# IREF from the reference cascode to rb
via(X_RB, rb_y + 3.78, "Metal1", "Metal2")
route("Metal2", REF["drain"], (REF["drain"][0], T_IREF))
via(REF["drain"][0], T_IREF, "Metal2", "Metal3")
hline("Metal3", REF["drain"][0], X_RB, T_IREF)
via(X_RB, T_IREF, "Metal2", "Metal3")
vline("Metal2", X_RB, rb_y + 3.78, T_IREF)
label("Metal3", "IREF", REF["drain"][0] + 1.0, T_IREF)

# VDSR to both pairs, mfl and mf
hline("Metal3", REF["vdsr"][0], 82.0, T_VDSR)
vline("Metal3", 81.1, 36.6, T_VDSR)
vline("Metal3", 82.0, 36.6, T_VDSR)
for x, y in (REF["vdsr"], COPY["vdsr"], (mfl.lx, mfl.ym), (mf.lx, mf.ym)):
    via(x, y, "Metal1", "Metal2")
    vline("Metal2", x, y, T_VDSR)
    via(x, T_VDSR, "Metal2", "Metal3")
label("Metal3", "VDSR", 70.0, T_VDSR)

# VBB from mpb to the tails and the VBB row
for x, y in (REF["vbb"], COPY["vbb"], (33.0, Y_VBB_ROW)):
    via(x, y, "Metal1", "Metal2")
    vline("Metal2", x, y, T_VBB)
    via(x, T_VBB, "Metal2", "Metal3")

# PMOS band: mirror with dummies, cascodes, mpv and mpb
X_M = 2.0
d1 = pmos("1u", "20u", X_M, 45.0)
mp1 = pmos("4u", "20u", X_M, 46.6)                      # VDD | a1
mp2 = pmos("4u", "20u", X_M, 51.6)                      # VDD | a2
d2 = pmos("1u", "20u", X_M, 56.2)
rect("GatPoly", mp1.gx0, mp1.y1, mp1.gx1, mp2.y0)     # one gate across both
Y_PG = (mp1.y1 + mp2.y0) / 2
X_PG = COPY["drain"][0]
for x in (4.0, 12.0, X_PG):
    gate_contact(x, Y_PG)
hline("Metal1", 4.0, X_PG, Y_PG, 0.31)
Y_D1, Y_D2 = d1.gate(-1, x=12.0)[1], d2.gate(1, x=12.0)[1]    # dummies on VDD
hline("Metal1", d1.lx, d1.rx, Y_D1, 0.31)
hline("Metal1", d2.lx, d2.rx, Y_D2, 0.31)
pad_line(d1.rx, Y_D1, d1.y1)
pad_line(d2.rx, d2.y0, Y_D2)
mp1c = pmos("2u", "2u", X_M + 21.5, 47.6)               # a1 | pg
mp2c = pmos("2u", "2u", X_M + 21.5, 52.6)               # a2 | ICAL
rect("Metal1", mp1.rx - 0.08, 47.8, mp1c.lx + 0.08, 48.1)
rect("Metal1", mp2.rx - 0.08, 52.8, mp2c.lx + 0.08, 53.1)
gate_mp1c, gate_mp2c = mp1c.gate(1), mp2c.gate(-1)
X_PVM = gate_mp1c[0]
vline("Metal1", X_PVM, gate_mp1c[1], gate_mp2c[1], 0.31)
via(X_PVM, Y_PG, "Metal1", "Metal2")
vline("Metal2", X_PVM, T_PV, Y_PG)
via(X_PVM, T_PV, "Metal2", "Metal3")

# pg: copy cascode up to the mirror gate, and mp1c's drain
vline("Metal2", X_PG, COPY["drain"][1], Y_PG)
via(X_PG, Y_PG, "Metal1", "Metal2")
stack(mp1c.rx, mp1c.ym, "Metal1", "Metal3")
hline("Metal3", X_PG, mp1c.rx, mp1c.ym)
via(X_PG, mp1c.ym, "Metal2", "Metal3")

mpb = pmos("0.15u", "40u", X_M, 61.0)                   # VDD | VBB
mpv = pmos("0.15u", "40u", X_M, 62.6)                   # VDD | pv
gate_mpb, gate_mpv = mpb.gate(1, x=41.8), mpv.gate(-1, x=41.8)
rect("GatPoly", 41.65, gate_mpb[1], 41.95, gate_mpv[1])
vline("Metal1", 41.8, gate_mpb[1], gate_mpv[1], 0.31)
Y_PVG = (gate_mpb[1] + gate_mpv[1]) / 2
pad_line(mpv.rx, mpv.y0 + 0.2, Y_PVG)
hline("Metal1", 41.8, mpv.rx, Y_PVG, 0.31)
via(41.8, Y_PVG, "Metal1", "Metal2")
vline("Metal2", 41.8, T_PV, Y_PVG)
via(41.8, T_PV, "Metal2", "Metal3")
via(mpb.rx, mpb.ym, "Metal1", "Metal2")
route("Metal2", (mpb.rx, mpb.ym), (43.6, mpb.ym), (43.6, T_VBB))
via(43.6, T_VBB, "Metal2", "Metal3")
hline("Metal3", REF["vbb"][0], 43.6, T_VBB)
label("Metal3", "VBB", 43.6, T_VBB)

# pv from the vs string up to the channel
vline("Metal2", X_PV, Y_TOP_PAD, T_PV)
via(X_PV, T_PV, "Metal2", "Metal3")
hline("Metal3", X_PV, 41.8, T_PV)

# VDD in the PMOS band: left column, top rail with its ntap, down to the booster rail
pad_line(X_M + 0.15, Y_D1, mpv.y1)
rect("Metal1", 0.4, Y_VDD_B, 1.0, 64.6)
rect("Metal1", 0.4, Y_D1 - 0.155, X_M + 0.3, Y_D1 + 0.155)
ntap(2.0, 63.6, 42.0, 1.0)
rect("Metal1", 0.4, 63.6, 44.0, 64.6)
rect("Metal1", X_M + 0.07, mpv.y1 - 0.1, X_M + 0.23, 63.7)
rect("NWell", 1.2, 43.9, 46.0, 64.85)
label("Metal1", "VDD", 0.7, 40.0)

# ICAL from mp2c down the right column
X_ICAL = 71.0
via(mp2c.rx, mp2c.ym, "Metal1", "Metal2")
route("Metal2", (mp2c.rx, mp2c.ym), (27.4, mp2c.ym), (27.4, T_ICAL))
via(27.4, T_ICAL, "Metal2", "Metal3")
hline("Metal3", 27.4, X_ICAL, T_ICAL)
via(X_ICAL, T_ICAL, "Metal2", "Metal3")

# VDD across to the start-up plate and the park
stack(mf.rx, Y_VDD_B + 0.5, "Metal1", "Metal4")
route("Metal4", (mf.rx, Y_VDD_B + 0.5), (90.0, Y_VDD_B + 0.5), (90.0, 31.0), w=0.6)
stack(90.0, 31.0, "Metal4", "Metal5")

# VDSR plate joined to the VB plate, both on VSS
rect("Metal5", 65.0, 40.0, 69.1, 65.2)

# ical park, the calen inverter and the replica diode
srn = nmos("0.3u", "0.13u", 74.0, 10.0)                 # ICAL | rpl
srp = pmos("0.3u", "0.13u", 74.0, 14.5)                 # ICAL | rpl
# The 0.15u NMOS PCell has its gate 0.03 um right of the 0.3u PMOS's, so xin moves left to let
# one straight poly join both gates.
inv_n = nmos("0.15u", "0.13u", 77.97, 10.0)             # calenb | VSS
inv_p = pmos("0.3u", "0.13u", 78.0, 14.5)               # calenb | VDD
pad_line(srn.lx, srn.y0 + 0.02, srp.y1 - 0.02)
pad_line(srn.rx, srn.y0 + 0.02, srp.y1 - 0.02)
pad_line(inv_n.lx, inv_n.y0 + 0.02, inv_p.y1 - 0.02)
gate_srn, gate_srp = srn.gate(-1), srp.gate(1)
X_INV = (inv_n.gx0 + inv_n.gx1) / 2
rect("GatPoly", X_INV - 0.065, inv_n.y1, X_INV + 0.065, inv_p.y0)
X_CALEN = inv_n.rx + 0.75
rect("GatPoly", X_INV - 0.065, 12.25, X_CALEN + 0.15, 12.55)
gate_contact(X_CALEN, 12.4)
hline("Metal1", gate_srn[0], inv_n.lx, gate_srn[1], 0.31)
pad_line(inv_n.lx, gate_srn[1], inv_n.y0 + 0.2)
pad_line(inv_n.rx, Y_VSS_U[1] - 0.1, inv_n.y1 - 0.02)
rect("NWell", 73.2, 13.7, 80.4, 17.6)
ntap(73.6, 16.3, 6.4, 1.0)
pad_line(inv_p.rx, inv_p.y0 + 0.02, 16.4)
rect("Metal1", 73.6, 16.3, 90.2, 17.3)
vline("Metal1", 90.0, 16.8, 21.0, 0.3)
stack(90.0, 21.0, "Metal1", "Metal5")

vline("Metal2", X_ICAL, 12.4, T_ICAL)
hline("Metal2", X_ICAL, srn.lx, 12.4)
via(srn.lx, 12.4, "Metal1", "Metal2")
label("Metal2", "ICAL", X_ICAL, 20.0)

via(gate_srp[0], gate_srp[1], "Metal1", "Metal2")
route("Metal2", gate_srp, (76.5, gate_srp[1]), (76.5, 12.4), (X_CALEN, 12.4))
via(X_CALEN, 12.4, "Metal1", "Metal2")
vline("Metal2", X_CALEN, 0.3, 12.4)
label("Metal2", "CALEN", X_CALEN, 0.4)

# replica diode, rd1 over rd2
X_RD = 88.0
for y in (3.2, 8.4):
    unit(X_RD, y)
    via(X_RD + 0.65, y + 2.37, "Metal1", "Metal2")
pad_line(X_RD + 0.15, 3.2 + 4.5, 8.4 + 0.28)
pad_line(X_RD + 0.15, Y_VSS_U[1] - 0.1, 3.35)
vline("Metal2", X_RD + 0.65, 5.57, 12.99)
via(X_RD + 0.15, 12.99, "Metal1", "Metal2")
hline("Metal2", X_RD + 0.15, X_RD + 0.65, 12.99)
stack(srn.rx, 11.0, "Metal1", "Metal3")
hline("Metal3", srn.rx, X_RD + 0.65, 11.0)
via(X_RD + 0.65, 11.0, "Metal2", "Metal3")

# ports
label("Metal1", "VSS", 0.6, sum(Y_VSS_U) / 2)
label("Metal3", "VB", 40.0, Y_VB)

os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
ly.write(out)
print(f"wrote {out}: {TOP} {top.dbbox().width():.2f} x {top.dbbox().height():.2f} um")
