import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sg13 import Drawing  # noqa: E402

try:
    out  # noqa: F821  (set with -rd out=PATH)
except NameError:
    out = "build/layout/bls_sinkarray.gds"

TOP = "bls_sinkarray"
ORDER = [6, 4, 2, 0, 8, 1, 3, 5, 7]        # column held by each slot, left to right; 8 is the spare
PITCH, CAP = 40.4, 39.8                    # slot pitch, Metal5 plate of one cmim (38.6 um MIM)
WIDTH = 8 * PITCH + CAP
XC = WIDTH / 2                             # array centre

drawing = Drawing(TOP)
ly, top, L = drawing.layout, drawing.top, drawing.layers
rect, hline, vline, via, stack = drawing.rect, drawing.hline, drawing.vline, drawing.via, drawing.stack
gate_contact, label, pcell = drawing.gate_contact, drawing.label, drawing.pcell


def nmos(w, l, x, y):
    pcell("nmos", {"w": w, "l": l, "ng": 1}, x, y)


def pmos(w, l, x, y):
    pcell("pmos", {"w": w, "l": l, "ng": 1}, x, y)


def slot_x(j):
    return j * PITCH


# vertical plan: G islands below the plates, band A (switches, inverters, booster) at the
# bottom, the channel above it, and the sink row with its brackets at the centre
Y_ISLAND = -1.33                            # centre of the G via island below each cap
Y_VSS = (0.15, 0.95)
Y_VDD = (6.9, 7.7)
Y_VDSR, Y_VBB = 6.9, 7.9                    # global Metal3 rails
Y_RAIL_SHIELDS = (6.4, 7.4)                 # VSS on Metal3 below VDSR and between VDSR and VBB
Y_PLANE = 8.3                               # bottom of the Metal3 VSS plane
Y_PORT = -2.2                               # port ends on Metal2
TY = 15.5                                   # bottom of the sink actives
Y_GC = TY + 2.37                            # sink gate contacts, mid-gate
Y_CVSS = (TY + 5.2, TY + 6.0)               # the row's own VSS rail, with ties under it
PC = 1.2                                    # pitch of the sink halves
NPOS = 20                                   # dummy, 18 halves, dummy
GX = 12.1                                   # slot-local x of the first switch pair
X_G = GX + 2.9                              # slot-local x of G's Metal4 descent
X_ND = 7.15                                 # slot-local x of nd's Metal2 descent
LOAD_L = 1.0                                # length of the booster's PMOS loads, um
LEVEL_G = [13.5, 12.5, 11.5, 10.5]          # channel G levels, outermost slot highest
LEVEL_ND = [14.2, 12.9, 11.6, 10.3]         # channel nd levels on Metal2, the same order
Y_ND_SPARE = 9.1                            # the spare's nd jog, under every channel level


def pos_x(i):
    return XC + (i - (NPOS - 1) / 2) * PC - 0.15


def gate_x(i):
    return pos_x(i) + 0.65


def rank(j):
    """Distance of slot j from the array's ends: 0 for slots 0 and 8."""
    return j if j < 4 else 8 - j


# The kit's cmim with its TopMetal1 and Vmim cut back 3 um from the left and right edges of
# the MIM, which leaves 8.6 um between the top plates of neighbouring columns instead of 2.6.
TRIM = 3.0
kit_cap = ly.create_cell("cmim", "SG13_dev", {"w": "38.6u", "l": "38.6u"})
cap = ly.create_cell("bls_cap")
tm1 = db.Region(kit_cap.begin_shapes_rec(ly.layer(126, 0)))
band = tm1.bbox()
kept = tm1 & db.Region(band.enlarged(-int(TRIM / ly.dbu), 0))
vmim = db.Region(kit_cap.begin_shapes_rec(ly.layer(129, 0)))
margin = min(v.bbox().left - band.left for v in vmim.each())
for li in ly.layer_indexes():
    shapes = db.Region(kit_cap.begin_shapes_rec(li))
    if li == ly.layer(126, 0):
        shapes = kept
    elif li == ly.layer(129, 0):
        shapes = shapes.inside(kept.sized(-margin))
    cap.shapes(li).insert(shapes)
ly.delete_cell(kit_cap.cell_index())

# capacitors, G islands and the VB plate
for j in range(9):
    x0 = slot_x(j)
    top.insert(db.DCellInstArray(cap.cell_index(), db.DTrans(db.DVector(x0 + 0.6, 0.6))))   # Metal5 plate x0..x0+39.8
    xg = x0 + X_G
    rect("TopMetal1", xg - 1.05, Y_ISLAND - 1.05, xg + 1.05, 1.8)   # top plate out to the island
    rect("Metal5", xg - 0.73, Y_ISLAND - 0.73, xg + 0.73, Y_ISLAND + 0.73)
    for dx in (-0.42, 0.42):
        for dy in (-0.42, 0.42):
            rect("TopVia1", xg + dx - 0.21, Y_ISLAND + dy - 0.21, xg + dx + 0.21, Y_ISLAND + dy + 0.21)
    for dx in (-0.21, 0.21):
        for dy in (-0.21, 0.21):
            rect("Via4", xg + dx - 0.095, Y_ISLAND + dy - 0.095, xg + dx + 0.095, Y_ISLAND + dy + 0.095)
    rect("Metal4", xg - 0.4, Y_ISLAND - 0.4, xg + 0.4, Y_ISLAND + 0.4)
    if j < 8:                                                       # VB plates bridged
        rect("Metal5", x0 + CAP - 0.1, 0.0, x0 + PITCH + 0.1, CAP)
label("Metal5", "VB", slot_x(0) + 2.0, 20.0)

# global rails and the VSS plane
rect("Metal1", 0, Y_VSS[0], WIDTH, Y_VSS[1])
rect("Metal1", 0, Y_VDD[0], WIDTH, Y_VDD[1])
hline("Metal3", 0.145, WIDTH - 0.145, Y_VDSR)
hline("Metal3", 0.145, WIDTH - 0.145, Y_VBB)
for y in Y_RAIL_SHIELDS:
    hline("Metal3", 0.145, WIDTH - 0.145, y)
label("Metal1", "VSS", 0.5, sum(Y_VSS) / 2)
label("Metal1", "VDD", 0.3, sum(Y_VDD) / 2)
label("Metal3", "VDSR", 0.5, Y_VDSR)
label("Metal3", "VBB", 0.5, Y_VBB)
for j in range(9):
    pcell("ptap1", {"w": "38u", "l": "0.78u"}, slot_x(j) + 0.9, 0.16)
    xv = slot_x(j) + 39.0                   # plane to the bottom rail
    via(xv, sum(Y_VSS) / 2, "Metal1", "Metal2")
    vline("Metal2", xv, sum(Y_VSS) / 2, Y_PLANE + 0.5)
    via(xv, Y_PLANE + 0.5, "Metal2", "Metal3")
    for xs in (slot_x(j) + 3.0, slot_x(j) + 10.0):    # rail shields up to the Metal4 patch
        for y in Y_RAIL_SHIELDS:
            via(xs, y, "Metal3", "Metal4")

# The plane is cut along the sink gates so that each G stack passes through it.
plane = db.Region()
plane.insert(db.DBox(0.3, Y_PLANE, WIDTH - 0.3, 15.4).to_itype(ly.dbu))
plane.insert(db.DBox(pos_x(0) - 1.5, Y_PLANE, pos_x(NPOS - 1) + 2.3, TY + 15.5).to_itype(ly.dbu))
plane -= db.Region(db.DBox(gate_x(1) - 0.7, Y_GC - 0.7, gate_x(NPOS - 2) + 0.7, Y_GC + 0.7).to_itype(ly.dbu))
top.shapes(L["Metal3"]).insert(plane.merged())

# band A rows and tracks
YN, YP = 2.4, 3.6                           # NMOS and PMOS active bottoms of the switches
YGN, YGP = YN - 0.38, YP + 0.3 + 0.38       # gate contacts below the NMOS, above the PMOS
Y_STRAP = 3.15                              # G strap between the rows (Metal1)
T_SMPB_LO, T_BYP, T_SMPD = 0.5, 1.0, 1.5    # Metal3 tracks below the NMOS row
T_SMPB, T_BYPB, T_SMPD_HI = 4.9, 5.4, 5.9   # Metal3 tracks above the PMOS row
YBT, YBA, YMC, YBP = 1.8, 3.3, 3.8, 8.4     # booster rows: tail, pair, cascode, PMOS loads


def nmos_gate_below(xg, yact):
    """Poly from a gate (centre xg) down and right to a contact; returns the contact x."""
    xc = xg + 0.745
    rect("GatPoly", xg - 0.065, YGN - 0.15, xg + 0.065, yact)
    rect("GatPoly", xg - 0.065, YGN - 0.15, xc + 0.15, YGN + 0.15)
    gate_contact(xc, YGN)
    via(xc, YGN, "Metal1", "Metal2")
    return xc


def pmos_gate_above(xg, ytop):
    xc = xg + 0.745
    rect("GatPoly", xg - 0.065, ytop, xg + 0.065, YGP + 0.15)
    rect("GatPoly", xg - 0.065, YGP - 0.15, xc + 0.15, YGP + 0.15)
    gate_contact(xc, YGP)
    via(xc, YGP, "Metal1", "Metal2")
    return xc


def booster(x0):
    """MC and its booster, left of the switches: ba, bb over the tail bt, loads pa, pb above VDD."""
    # tail bt 0.5u/4u: left pad bt, right pad VSS, gate VBB
    xt = x0 + 3.2
    nmos("0.5u", "4u", xt, YBT)
    rect("Metal1", xt + 4.45, Y_VSS[1] - 0.01, xt + 4.61, YBT + 0.5)
    xc = x0 + 5.5
    rect("GatPoly", xc - 0.15, YBT - 0.53, xc + 0.15, YBT)
    gate_contact(xc, YBT - 0.38)
    via(xc, YBT - 0.38, "Metal1", "Metal2")
    vline("Metal2", xc, YBT - 0.38, Y_VBB)
    via(xc, Y_VBB, "Metal2", "Metal3")

    # pair ba (bd | bt, gate VDSR) and bb (bt | cg, gate nd) 2u/2u
    xa, xb = x0 + 0.5, x0 + 3.5
    nmos("2u", "2u", xa, YBA)
    nmos("2u", "2u", xb, YBA)
    rect("Metal1", xa + 2.45, YBA, xb + 0.23, YBA + 0.2)
    rect("Metal1", xt + 0.07, YBT + 0.2, xt + 0.23, YBA + 0.2)
    for xd in (xa + 1.34, xb + 1.34):
        rect("GatPoly", xd - 0.15, YBA + 2.0, xd + 0.15, YBA + 2.53)
        gate_contact(xd, YBA + 2.38)
    via(xa + 1.34, YBA + 2.38, "Metal1", "Metal2")
    vline("Metal2", xa + 1.34, YBA + 2.38, Y_VDSR)
    via(xa + 1.34, Y_VDSR, "Metal2", "Metal3")

    # cascode MC 0.3u/0.5u: left pad nd, right pad OUT, gate cg below
    xm = x0 + 7.0
    nmos("0.3u", "0.5u", xm, YMC)
    rect("GatPoly", xm + 0.34, YMC - 0.53, xm + 0.84, YMC)
    gate_contact(xm + 0.59, YMC - 0.38)
    rect("Metal1", xb + 2.45, YMC - 0.535, xm + 0.59, YMC - 0.225)            # cg: bb to MC's gate
    rect("Metal1", xm + 0.07, YMC, xm + 0.23, YBA + 2.535)                    # nd: MC up to bb's gate
    rect("Metal1", xb + 1.185, YBA + 2.225, xm + 0.23, YBA + 2.535)
    via(x0 + X_ND, YBA + 2.38, "Metal1", "Metal2")
    rect("Metal1", xm + 0.95, YMC, x0 + GX + 0.23, YMC + 0.3)                 # OUT to the sampling pair

    # capacitor mk 0.6u/0.5u on cg, source and drain on VSS
    xk = x0 + 8.6
    nmos("0.6u", "0.5u", xk, YBT - 0.2)
    for dx in (0.07, 0.95):
        rect("Metal1", xk + dx, Y_VSS[1] - 0.01, xk + dx + 0.16, YBT + 0.4)
    rect("GatPoly", xk + 0.34, YBT + 0.4, xk + 0.84, YBT + 0.93)
    gate_contact(xk + 0.59, YBT + 0.78)
    rect("Metal1", xm + 0.435, YBT + 0.95, xm + 0.745, YMC - 0.225)          # cg down and right, clear of OUT
    rect("Metal1", xm + 0.435, YBT + 0.95, xk + 0.745, YBT + 1.25)
    rect("Metal1", xk + 0.435, YBT + 0.625, xk + 0.745, YBT + 1.25)

    # loads pa (bd | VDD) and pb (cg | VDD), gates joined over pa's VDD pad
    xpb = x0 + 5.9
    pmos("0.3u", f"{LOAD_L}u", xa, YBP)
    pmos("0.3u", f"{LOAD_L}u", xpb, YBP)
    for xs in (xa, xpb):
        rect("Metal1", xs + LOAD_L + 0.45, Y_VDD[1] - 0.01, xs + LOAD_L + 0.61, YBP + 0.3)
    x_bd = x0 + 4.0
    rect("GatPoly", xa + LOAD_L, YBP + 0.45, xpb + 0.64, YBP + 0.88)
    gate_contact(x_bd, YBP + 0.68)
    rect("Metal1", xa + 0.07, YBP, xa + 0.23, YBP + 0.835)                    # bd: pa's drain to the gates
    rect("Metal1", xa + 0.07, YBP + 0.525, x_bd, YBP + 0.835)
    for xd, yd in ((xa + 0.15, YBA + 1.0), (xb + 2.53, YBA + 1.0)):           # bd and cg up from the pair
        via(xd, yd, "Metal1", "Metal2")
        via(xd, YBP + 0.15, "Metal1", "Metal2")
        vline("Metal2", xd, yd, YBP + 0.15)


def band_a(j):
    """The booster, switches and inverters of the column in slot j."""
    x0 = slot_x(j)
    k = ORDER[j]
    out_name = "OUTS" if k == 8 else f"OUT{k}"
    booster(x0)

    # OUT port, from the MC-to-switch line down to the bottom edge
    xo = x0 + 10.3
    via(xo, YMC + 0.15, "Metal1", "Metal2")
    vline("Metal2", xo, Y_PORT, YMC + 0.15)
    label("Metal2", out_name, xo, Y_PORT)

    # pair 1: sampling switch sn (smpd) and sp (smpb), left pads OUT, right pads G
    p = x0 + GX
    nmos("0.3u", "0.13u", p, YN)
    pmos("0.3u", "0.13u", p, YP)
    rect("Metal1", p - 0.55, YN, p - 0.39, YMC + 0.3)             # OUT to sn from the left
    rect("Metal1", p - 0.55, YN, p + 0.23, YN + 0.3)
    rect("Metal1", p + 0.58, YN, p + 0.74, YP + 0.3)              # G
    c_sn = nmos_gate_below(p + 0.405, YN)
    c_sp = pmos_gate_above(p + 0.405, YP + 0.3)

    # pair 2: half-size dummies dn (smpb) and dp (smpd), every pad on G
    p2 = x0 + GX + 2.4
    nmos("0.15u", "0.13u", p2, YN)
    pmos("0.15u", "0.13u", p2, YP)
    rect("Metal1", p2 + 0.07, YN + 0.02, p2 + 0.23, YP + 0.28)
    rect("Metal1", p2 + 0.64, YN + 0.02, p2 + 0.80, YP + 0.28)
    c_dn = nmos_gate_below(p2 + 0.435, YN)
    c_dp = pmos_gate_above(p2 + 0.435, YP + 0.3)

    # pair 3: bypass switch bn (BYP) and bp (bypb), left pads G, right pads VB
    p3 = x0 + GX + 4.8
    nmos("0.3u", "0.13u", p3, YN)
    pmos("0.3u", "0.13u", p3, YP)
    rect("Metal1", p3 + 0.07, YN, p3 + 0.23, YP + 0.3)            # G
    rect("Metal1", p3 + 0.58, YN, p3 + 0.74, YP + 0.3)            # VB
    c_bn = nmos_gate_below(p3 + 0.405, YN)
    c_bp = pmos_gate_above(p3 + 0.405, YP + 0.3)
    stack(p3 + 0.66, Y_STRAP, "Metal1", "Metal5")                  # VB from the plate above

    # VSS patch on Metal4 between the plate (VB) and OUT and the booster
    rect("Metal4", x0 + 0.3, Y_PORT - 0.15, x0 + GX + 1.0, Y_PLANE - 0.3)
    for xs in (x0 + 2.0, x0 + 8.2):
        stack(xs, sum(Y_VSS) / 2, "Metal1", "Metal4")

    # G strap, and G's Metal4 descent from the island
    rect("Metal1", p + 0.58, Y_STRAP - 0.2, p3 + 0.23, Y_STRAP + 0.2)
    xg = x0 + X_G
    stack(xg, Y_STRAP, "Metal1", "Metal4")
    vline("Metal4", xg, Y_ISLAND, Y_GC if j == 4 else LEVEL_G[rank(j)])

    # inverters smpb -> smpd and BYP -> bypb (NMOS 0.15u, PMOS 0.3u)
    inv = []
    for q in (x0 + GX + 7.2, x0 + GX + 9.6):
        nmos("0.15u", "0.13u", q - 0.03, YN)
        pmos("0.3u", "0.13u", q, YP)
        xg_ = q + 0.405
        rect("GatPoly", xg_ - 0.065, YN + 0.3, xg_ + 0.065, YP)  # one gate through the gap
        rect("Metal1", q + 0.04, Y_VSS[1] - 0.01, q + 0.20, YN + 0.28)   # source to VSS
        rect("Metal1", q + 0.07, YP, q + 0.23, Y_VDD[0] + 0.01)          # source to VDD
        rect("Metal1", q + 0.58, YN + 0.02, q + 0.77, YP + 0.3)          # drains
        xd = q + 0.675
        via(xd, Y_STRAP, "Metal1", "Metal2")
        inv.append((nmos_gate_below(xg_, YN), xd))
    (c_i3, x_smpd), (c_i2, x_bypb) = inv

    # slow inverter SMP -> smpb (0.15u/8u both), gate contact in the middle below
    q = x0 + GX + 12.0
    nmos("0.15u", "8u", q, YN)
    pmos("0.15u", "8u", q, YP)
    rect("GatPoly", q + 0.37, YN + 0.3, q + 8.37, YP)
    rect("Metal1", q + 0.07, Y_VSS[1] - 0.01, q + 0.23, YN + 0.28)
    rect("Metal1", q + 0.07, YP + 0.02, q + 0.23, Y_VDD[0] + 0.01)
    rect("Metal1", q + 8.51, YN + 0.02, q + 8.67, YP + 0.28)
    x_smpb = q + 8.59
    via(x_smpb, Y_STRAP, "Metal1", "Metal2")
    c_i1 = q + 4.37
    rect("GatPoly", c_i1 - 0.15, YGN - 0.15, c_i1 + 0.15, YN)
    gate_contact(c_i1, YGN)
    via(c_i1, YGN, "Metal1", "Metal2")

    # n-well over both PMOS rows, ties on the VDD rail
    rect("NWell", x0, Y_VDD[0] - 0.3, x0 + GX + 21.6, YBP + 1.3)
    rect("NWell", x0 + GX - 1.15, YP - 0.5, x0 + GX + 21.6, Y_VDD[1])
    for xt in (x0 + 8.8, x0 + GX + 20.3):
        pcell("ntap1", {"w": "1u", "l": "1u"}, xt, Y_VDD[0] - 0.05)

    # control tracks and their drops (Metal2 down/up to Metal3)
    def drop(x, y_from, y_track):
        vline("Metal2", x, y_from, y_track)
        via(x, y_track, "Metal2", "Metal3")

    drop(c_sn, YGN, T_SMPD)
    drop(c_dn, YGN, T_SMPB_LO)
    drop(c_bn, YGN, T_BYP)
    drop(c_i2, YGN, T_BYP)
    drop(c_i3, YGN, T_SMPB_LO)
    drop(c_sp, YGP, T_SMPB)
    drop(c_dp, YGP, T_SMPD_HI)
    drop(c_bp, YGP, T_BYPB)
    vline("Metal2", x_smpd, T_SMPD, T_SMPD_HI)
    via(x_smpd, T_SMPD, "Metal2", "Metal3")
    via(x_smpd, T_SMPD_HI, "Metal2", "Metal3")
    vline("Metal2", x_smpb, T_SMPB_LO, T_SMPB)
    via(x_smpb, T_SMPB_LO, "Metal2", "Metal3")
    via(x_smpb, T_SMPB, "Metal2", "Metal3")
    vline("Metal2", x_bypb, Y_STRAP, T_BYPB)
    via(x_bypb, T_BYPB, "Metal2", "Metal3")

    # ports
    x_byp = x0 + GX + 21.8
    vline("Metal2", c_i1, Y_PORT, YGN)
    drop(x_byp, Y_PORT, T_BYP)
    label("Metal2", f"SMP{k}", c_i1, Y_PORT)
    label("Metal2", f"BYP{k}", x_byp, Y_PORT)
    hline("Metal3", c_sn, x_smpd, T_SMPD)
    hline("Metal3", c_bn, x_byp, T_BYP)
    hline("Metal3", c_dn, x_smpb, T_SMPB_LO)
    hline("Metal3", c_sp, x_smpb, T_SMPB)
    hline("Metal3", c_bp, x_bypb, T_BYPB)
    hline("Metal3", c_dp, x_smpd, T_SMPD_HI)


for j in range(9):
    band_a(j)

# sink row: column in slot j has mna at position j + 1 and mnb at position 18 - j
rect("Metal1", pos_x(0) - 1.8, Y_CVSS[0], pos_x(NPOS - 1) + 2.6, Y_CVSS[1])
pcell("ptap1", {"w": f"{round((NPOS - 1) * PC + 0.9, 2)}u", "l": "0.78u"}, pos_x(0) - 0.15, Y_CVSS[0] + 0.01)
for xv in (pos_x(0) - 1.3, pos_x(NPOS - 1) + 2.1):
    stack(xv, sum(Y_CVSS) / 2, "Metal1", "Metal3")


def bracket_level(k):
    return TY + 6.5 + 1.0 * (8 - k)


for i in range(NPOS):
    x = pos_x(i)
    # unit device turned by 90 degrees: active x..x+0.3, bottom pad, gate up, top pad
    pcell("nmos", {"w": "0.2u", "l": "4u", "ng": 1}, x + 0.3, TY, rot=90)
    rect("GatPoly", x + 0.3, Y_GC - 0.15, x + 0.8, Y_GC + 0.15)
    gate_contact(x + 0.65, Y_GC)
    if i == 0 or i == NPOS - 1:              # dummy: every terminal on VSS
        rect("Metal1", x + 0.005, TY + 0.07, x + 0.795, Y_CVSS[0] + 0.01)
        continue
    k = i - 1 if i <= 9 else 18 - i          # slot, and bracket index
    stack(x + 0.65, Y_GC, "Metal1", "Metal4")
    vline("Metal4", x + 0.65, Y_GC, bracket_level(k))
    via(x + 0.15, TY + 4.59, "Metal1", "Metal2")
    vline("Metal2", x + 0.15, TY + 4.59, bracket_level(k))
    if i > 9:                                # mnb: bottom pad on the plane
        stack(x + 0.15, TY + 0.15, "Metal1", "Metal3")
        continue
    # mna: nd down into the channel, and G down to its channel level
    via(x + 0.15, TY + 0.15, "Metal1", "Metal2")
    if k == 4:
        vline("Metal2", x + 0.15, TY + 0.15, Y_ND_SPARE)
        hline("Metal2", slot_x(4) + X_ND, x + 0.15, Y_ND_SPARE)
        vline("Metal2", slot_x(4) + X_ND, YBA + 2.38, Y_ND_SPARE)
        continue
    ynd, yg = LEVEL_ND[rank(k)], LEVEL_G[rank(k)]
    xnd = slot_x(k) + X_ND
    vline("Metal2", x + 0.15, TY + 0.15, ynd)
    hline("Metal2", xnd, x + 0.15, ynd)
    vline("Metal2", xnd, YBA + 2.38, ynd)
    vline("Metal4", x + 0.65, Y_GC, yg)
    hline("Metal4", slot_x(k) + X_G, x + 0.65, yg)

for k in range(9):
    hline("Metal2", pos_x(k + 1) + 0.15, pos_x(18 - k) + 0.15, bracket_level(k))
    hline("Metal4", gate_x(k + 1), gate_x(18 - k), bracket_level(k))

# G shields on Metal4, all on VSS: U shapes between the nested brackets above the row,
# verticals between the halves, and L shapes between the channel levels below it.
shields = []


def shield(layer, x1, y1, x2, y2):
    shields.append((layer, x1, y1, x2, y2))
    if x1 == x2:
        vline(layer, x1, y1, y2)
    else:
        hline(layer, x1, x2, y1)


def between(i):
    return gate_x(i) + PC / 2


def between_drains(i):
    return pos_x(i) + 0.15 + PC / 2


y_cover = bracket_level(0) + 0.5
shield("Metal4", between(0), y_cover, between(NPOS - 2), y_cover)
for k in range(8):
    y = bracket_level(k) - 0.5
    shield("Metal4", between(k + 1), y, between(17 - k), y)
for i in range(9):                           # right of the centre: down to the row
    top_y = y_cover if i == 0 else bracket_level(i - 1) - 0.5
    shield("Metal4", between(18 - i), top_y, between(18 - i), TY)
left_ends = [0.5] + [slot_x(j) + X_G + 0.6 for j in range(4)]
right_ends = [slot_x(j) + X_G - 0.6 for j in (5, 6, 7, 8)] + [WIDTH - 0.5]
for i in range(10):
    y_low = LEVEL_G[0] + 0.5 - (i if i <= 4 else 9 - i)
    top_y = y_cover if i == 0 else (bracket_level(i - 1) - 0.5 if i < 9 else Y_GC)
    shield("Metal4", between(i), top_y, between(i), y_low)
    if i <= 4:
        shield("Metal4", left_ends[i], y_low, between(i), y_low)
    else:
        shield("Metal4", between(i), y_low, right_ends[i - 5], y_low)

# ns shields on Metal2 under the plane, their legs ending above the G stacks
shield("Metal2", between_drains(0), y_cover, between_drains(NPOS - 2), y_cover)
for k in range(8):
    y = bracket_level(k) - 0.5
    shield("Metal2", between_drains(k + 1), y, between_drains(17 - k), y)
    for x in (between_drains(k + 1), between_drains(17 - k)):
        shield("Metal2", x, y, x, TY + 3.5)

# nd shields on Metal2 under the plane, midway between the channel levels. The one above
# the outermost level keeps 0.9 um away, since every shield adds load at the sink drain,
# where the booster loop has its second pole.
nd_left_ends = [0.5] + [slot_x(j) + X_ND + 0.6 for j in range(4)]
nd_right_ends = [slot_x(j) + X_ND - 0.6 for j in (5, 6, 7, 8)] + [WIDTH - 0.5]
for i in range(10):
    x = between_drains(i)
    if i in (0, 9):
        y = LEVEL_ND[0] + 0.9
    else:
        y = (LEVEL_ND[i - 1] if i <= 4 else LEVEL_ND[8 - i]) - (LEVEL_ND[0] - LEVEL_ND[1]) / 2
        shield("Metal2", x, TY + 1.0, x, y)
    if i <= 4:
        shield("Metal2", nd_left_ends[i], y, x, y)
    else:
        shield("Metal2", x, y, nd_right_ends[i - 5], y)

# each shield to the plane, with its vias clear of the vertical G, nd and ns lines
crossing_xs = {
    "Metal4": [gate_x(i) for i in range(1, NPOS - 1)] + [slot_x(j) + X_G for j in range(9)],
    "Metal2": [pos_x(i) + 0.15 for i in range(1, NPOS - 1)] + [slot_x(j) + X_ND for j in range(9)],
}
for layer, x1, y1, x2, y2 in shields:
    lower, upper = ("Metal3", "Metal4") if layer == "Metal4" else ("Metal2", "Metal3")
    if x1 == x2:
        for y in (y1 - 0.6, y2 + 0.6, (y1 + y2) / 2):
            if min(y1, y2) + 0.3 < y < max(y1, y2) - 0.3 and abs(y - Y_GC) > 1.0:
                via(x1, y, lower, upper)
        continue
    n = max(2, int(abs(x2 - x1) / 10) + 1)
    for s in range(n):
        x = round(min(x1, x2) + abs(x2 - x1) * (s + 0.5) / n, 2)
        while any(abs(x - g) < 0.5 for g in crossing_xs[layer]):
            x += 0.3
        if x < max(x1, x2) - 0.3:
            via(x, y1, lower, upper)

os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
ly.write(out)
print(f"wrote {out}: {TOP} {top.dbbox().width():.2f} x {top.dbbox().height():.2f} um")
