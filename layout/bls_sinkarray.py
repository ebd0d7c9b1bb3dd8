import klayout.db as db

try:
    out  # noqa: F821  (set with -rd out=PATH)
except NameError:
    out = "build/layout/bls_sinkarray.gds"

TOP = "bls_sinkarray"
ORDER = [6, 4, 2, 0, 8, 1, 3, 5, 7]        # column held by each slot, left to right; 8 is the spare
PITCH, CAP = 40.4, 39.8                    # slot pitch, Metal5 plate of one cmim (38.6 um MIM)
WIDTH = 8 * PITCH + CAP
XC = WIDTH / 2                             # array centre

ly = db.Layout()
ly.technology_name = "sg13g2"
ly.dbu = 0.001
top = ly.create_cell(TOP)

L = {name: ly.layer(*ld) for name, ld in {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "NWell": (31, 0),
    "Metal1.text": (8, 25), "Metal2.text": (10, 25), "Metal3.text": (30, 25), "Metal5.text": (67, 25),
}.items()}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
CUTS = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4"}


def rect(layer, x1, y1, x2, y2):
    top.shapes(L[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def hline(layer, x1, x2, y, w=0.2):
    rect(layer, min(x1, x2) - 0.145, y - w / 2, max(x1, x2) + 0.145, y + w / 2)


def vline(layer, x, y1, y2, w=0.2):
    rect(layer, x - w / 2, min(y1, y2) - 0.145, x + w / 2, max(y1, y2) + 0.145)


def via(x, y, lower, upper, pad=0.29):
    """Cuts from metal lower up to metal upper at (x, y), each with a square landing."""
    for m in METALS[METALS.index(lower):METALS.index(upper)]:
        rect(CUTS[m], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for m in METALS[METALS.index(lower):METALS.index(upper) + 1]:
        h = 0.155 if m == "Metal1" else pad / 2
        rect(m, x - h, y - h, x + h, y + h)


def stack(x, y, lower, upper):
    """A via stack with landings big enough for the minimum metal area (0.144 um2)."""
    via(x, y, lower, upper, pad=0.4)


def gate_contact(x, y):
    """Poly pad, contact and Metal1 at (x, y), with a Via1 landing."""
    rect("GatPoly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    rect("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    rect("Metal1", x - 0.155, y - 0.155, x + 0.155, y + 0.155)


def label(layer, text, x, y):
    top.shapes(L[layer + ".text"]).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


_pcells = {}


def pcell(name, params, x, y, rot=0):
    key = (name, tuple(sorted(params.items())))
    if key not in _pcells:                 # one PCell variant at a time
        _pcells[key] = ly.create_cell(name, "SG13_dev", params)
    top.insert(db.DCellInstArray(_pcells[key].cell_index(), db.DCplxTrans(1, rot, False, db.DVector(x, y))))


def nmos(w, l, x, y):
    pcell("nmos", {"w": w, "l": l, "ng": 1}, x, y)


def pmos(w, l, x, y):
    pcell("pmos", {"w": w, "l": l, "ng": 1}, x, y)


# capacitors and G landings
Y_ISLAND = CAP + 0.6 + 0.73               # centre of the G via island above each cap
X_G = 14.9                                 # slot-local x of the G landing and G's Metal4 line


def slot_x(j):
    return j * PITCH


for j in range(9):
    x0 = slot_x(j)
    pcell("cmim", {"w": "38.6u", "l": "38.6u"}, x0 + 0.6, 0.6)      # Metal5 plate x0..x0+39.8, y 0..39.8
    xg = x0 + X_G
    rect("TopMetal1", xg - 1.05, 38.0, xg + 1.05, Y_ISLAND + 1.05)   # top plate out to the island
    rect("Metal5", xg - 0.73, Y_ISLAND - 0.73, xg + 0.73, Y_ISLAND + 0.73)
    for dx in (-0.42, 0.42):
        for dy in (-0.42, 0.42):
            rect("TopVia1", xg + dx - 0.21, Y_ISLAND + dy - 0.21, xg + dx + 0.21, Y_ISLAND + dy + 0.21)
    for dx in (-0.21, 0.21):
        for dy in (-0.21, 0.21):
            rect("Via4", xg + dx - 0.095, Y_ISLAND + dy - 0.095, xg + dx + 0.095, Y_ISLAND + dy + 0.095)
    rect("Metal4", xg - 0.4, Y_ISLAND - 0.4, xg + 0.4, Y_ISLAND + 0.4)
    if j < 8:                                                       # VB plates bridged
        rect("Metal5", x0 + CAP - 0.1, 15.0, x0 + PITCH + 0.1, 25.0)
label("Metal5", "VB", slot_x(0) + 2.0, 20.0)

# band A, global rails
Y_VSS = (0.15, 0.95)
Y_VDD = (6.9, 7.7)
Y_VCAS = 6.4
rect("Metal1", 0, Y_VSS[0], WIDTH, Y_VSS[1])
rect("Metal1", 0, Y_VDD[0], WIDTH, Y_VDD[1])
hline("Metal3", 0.145, WIDTH - 0.145, Y_VCAS)
label("Metal1", "VSS", 0.5, sum(Y_VSS) / 2)
label("Metal1", "VDD", 0.5, sum(Y_VDD) / 2)
label("Metal3", "VCAS", 0.5, Y_VCAS)
for j in range(9):                          # substrate ties under the VSS rail
    pcell("ptap1", {"w": "38u", "l": "0.78u"}, slot_x(j) + 0.9, 0.16)

# band A rows and tracks
YN, YP = 2.4, 3.6                           # NMOS and PMOS active bottoms
YGN, YGP = YN - 0.38, YP + 0.3 + 0.38       # gate contacts below the NMOS, above the PMOS
Y_STRAP = 3.15                              # G strap between the rows (Metal1)
T_SMPB_LO, T_BYP, T_SMP = 0.5, 1.0, 1.5     # Metal3 tracks below the NMOS row
T_SMPB, T_BYPB, T_SMP_HI = 4.9, 5.4, 5.9    # Metal3 tracks above the PMOS row
GX = 12.0                                   # slot-local x of the first switch pair
X_ND = GX - 6.2 + 0.15                      # nd leaves MC's source on Metal2 here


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


def band_a(j):
    """MC, the switches and the inverters of the column in slot j."""
    x0 = slot_x(j)
    k = ORDER[j]
    out_name = "OUTS" if k == 8 else f"OUT{k}"

    # cascode MC 2u/4u: left pad nd (source), right pad OUT (drain), gate VCAS
    xm = x0 + GX - 6.2
    nmos("2u", "4u", xm, YN)
    xmg = xm + 0.34 + 2.0                   # gate centre
    rect("GatPoly", xmg - 0.15, YN + 2.0, xmg + 0.15, YN + 2.38 + 0.15)
    gate_contact(xmg, YN + 2.38)
    via(xmg, YN + 2.38, "Metal1", "Metal2")
    vline("Metal2", xmg, YN + 2.38, Y_VCAS)
    via(xmg, Y_VCAS, "Metal2", "Metal3")
    via(xm + 0.15, YN + 1.0, "Metal1", "Metal2")                  # nd up to band B
    # OUT: MC drain to the sampling pair, and the port down to the bottom edge
    rect("Metal1", xm + 4.45, YN, x0 + GX + 0.23, YN + 0.3)
    xo = x0 + GX - 0.7
    via(xo, YN + 0.15, "Metal1", "Metal2")
    vline("Metal2", xo, 0.145, YN + 0.15)
    label("Metal2", out_name, xo, 0.1)

    # pair 1: sampling switch sn (SMP) and sp (smpb), left pads OUT, right pads G
    p = x0 + GX
    nmos("0.3u", "0.13u", p, YN)
    pmos("0.3u", "0.13u", p, YP)
    rect("Metal1", p + 0.07, YN, p + 0.23, YP + 0.3)              # OUT
    rect("Metal1", p + 0.58, YN, p + 0.74, YP + 0.3)              # G
    c_sn = nmos_gate_below(p + 0.405, YN)
    c_sp = pmos_gate_above(p + 0.405, YP + 0.3)

    # pair 2: half-size dummies dn (smpb) and dp (SMP), every pad on G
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

    # G strap and G from the cap's Metal4 line
    rect("Metal1", p + 0.58, Y_STRAP - 0.2, p3 + 0.23, Y_STRAP + 0.2)
    xg = x0 + X_G
    stack(xg, Y_STRAP, "Metal1", "Metal4")
    vline("Metal4", xg, Y_STRAP, Y_ISLAND)

    # pairs 4 and 5: inverters SMP -> smpb and BYP -> bypb (NMOS 0.15u, PMOS 0.3u)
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
    (c_i1, x_smpb), (c_i2, x_bypb) = inv

    # n-well over the PMOS row, tie on the VDD rail
    rect("NWell", x0 + GX - 1.15, YP - 0.5, x0 + GX + 12.5, Y_VDD[1] + 0.8)
    pcell("ntap1", {"w": "1u", "l": "1u"}, x0 + GX + 11.0, Y_VDD[0] - 0.05)

    # control tracks and their drops (Metal2 down/up to Metal3)
    def drop(x, y_from, y_track):
        vline("Metal2", x, y_from, y_track)
        via(x, y_track, "Metal2", "Metal3")

    drop(c_sn, YGN, T_SMP)
    drop(c_dn, YGN, T_SMPB_LO)
    drop(c_bn, YGN, T_BYP)
    drop(c_i2, YGN, T_BYP)
    drop(c_sp, YGP, T_SMPB)
    drop(c_dp, YGP, T_SMP_HI)
    drop(c_bp, YGP, T_BYPB)
    # SMP runs on both sides of the rows: one Metal2 line at the SMP inverter's contact
    vline("Metal2", c_i1, T_SMP, T_SMP_HI)
    via(c_i1, T_SMP, "Metal2", "Metal3")
    via(c_i1, T_SMP_HI, "Metal2", "Metal3")
    # smpb to both sides, bypb up
    vline("Metal2", x_smpb, T_SMPB_LO, T_SMPB)
    via(x_smpb, T_SMPB_LO, "Metal2", "Metal3")
    via(x_smpb, T_SMPB, "Metal2", "Metal3")
    vline("Metal2", x_bypb, Y_STRAP, T_BYPB)
    via(x_bypb, T_BYPB, "Metal2", "Metal3")
    # ports
    x_smp, x_byp = x0 + GX + 11.5, x0 + GX + 12.2
    drop(x_smp, 0.145, T_SMP)
    drop(x_byp, 0.145, T_BYP)
    label("Metal2", f"SMP{k}", x_smp, 0.1)
    label("Metal2", f"BYP{k}", x_byp, 0.1)
    hline("Metal3", c_sn, x_smp, T_SMP)
    hline("Metal3", c_bn, x_byp, T_BYP)
    hline("Metal3", c_dn, x_smpb, T_SMPB_LO)
    hline("Metal3", c_sp, x_smpb, T_SMPB)
    hline("Metal3", c_bp, x_bypb, T_BYPB)
    hline("Metal3", c_dp, c_i1, T_SMP_HI)


for j in range(9):
    band_a(j)

# band B, the sink row
PC = 1.2                                     # pitch of the sink halves
TY = 13.0                                    # bottom of the sink actives
Y_GC = TY + 2.37                             # gate contacts, mid-gate
Y_CVSS = (TY + 5.2, TY + 6.0)                # the row's own VSS rail, with ties under it
NPOS = 20                                    # dummy, 18 halves, dummy


def pos_x(i):
    return XC + (i - (NPOS - 1) / 2) * PC - 0.15


def track_above(t):
    return TY + 6.6 + 0.5 * t


def track_below(t):
    return TY - 0.6 - 0.5 * t


# who sits where: column ORDER[j]'s halves at positions j+1 and 18-j; mna on its cap's side
half = {}                                    # position -> (slot, "a" or "b")
for j in range(9):
    near, far = (j + 1, 18 - j) if j <= 4 else (18 - j, j + 1)
    half[near], half[far] = (j, "a"), (j, "b")

# tracks above: spare G and nd first, then for each distance d the left G, the right G and
# one nd track that the left and right columns share (their nd lines do not overlap)
t_g, t_nd = {4: 0}, {4: 1}
for d in range(1, 5):
    t_g[4 - d], t_g[4 + d], t_nd[4 - d] = 3 * d - 1, 3 * d, 3 * d + 1
    t_nd[4 + d] = 3 * d + 1
t_ns = {j: j for j in range(9)}

rect("Metal1", pos_x(0) - 1.8, Y_CVSS[0], pos_x(NPOS - 1) + 2.6, Y_CVSS[1])
pcell("ptap1", {"w": f"{round((NPOS - 1) * PC + 0.9, 2)}u", "l": "0.78u"}, pos_x(0) - 0.15, Y_CVSS[0] + 0.01)
for xv in (pos_x(0) - 1.5, pos_x(NPOS - 1) + 2.3):     # join the row's VSS rail to band A's
    via(xv, sum(Y_CVSS) / 2, "Metal1", "Metal2")
    vline("Metal2", xv, sum(Y_VSS) / 2, sum(Y_CVSS) / 2)
    via(xv, sum(Y_VSS) / 2, "Metal1", "Metal2")

for i in range(NPOS):
    x = pos_x(i)
    # unit device turned by 90 degrees: active x..x+0.3, source pad at the bottom, gate up
    pcell("nmos", {"w": "0.2u", "l": "4u", "ng": 1}, x + 0.3, TY, rot=90)
    rect("GatPoly", x + 0.3, Y_GC - 0.15, x + 0.8, Y_GC + 0.15)
    gate_contact(x + 0.65, Y_GC)
    if i == 0 or i == NPOS - 1:              # dummy: every terminal on VSS
        rect("Metal1", x + 0.005, TY + 0.07, x + 0.795, Y_CVSS[0] + 0.01)
        continue
    j, kind = half[i]
    # gate up to the column's G track
    via(x + 0.65, Y_GC, "Metal1", "Metal2")
    yg = track_above(t_g[j])
    vline("Metal2", x + 0.65, Y_GC, yg)
    via(x + 0.65, yg, "Metal2", "Metal3")
    # bottom pad: ns down to the column's ns track
    via(x + 0.15, TY + 0.15, "Metal1", "Metal2")
    yns = track_below(t_ns[j])
    vline("Metal2", x + 0.15, TY + 0.15, yns)
    via(x + 0.15, yns, "Metal2", "Metal3")
    if kind == "a":                          # top pad: nd up to the column's nd track
        via(x + 0.15, TY + 4.59, "Metal1", "Metal2")
        ynd = track_above(t_nd[j])
        vline("Metal2", x + 0.15, TY + 4.59, ynd)
        via(x + 0.15, ynd, "Metal2", "Metal3")
    else:                                    # top pad: VSS
        rect("Metal1", x + 0.02, TY + 4.51, x + 0.28, Y_CVSS[0] + 0.01)

for j in range(9):
    x0 = slot_x(j)
    pa = [i for i, h in half.items() if h == (j, "a")][0]
    pb = [i for i, h in half.items() if h == (j, "b")][0]
    # G: from the slot's Metal4 line to both halves
    xg, yg = x0 + X_G, track_above(t_g[j])
    via(xg, yg, "Metal3", "Metal4")
    hline("Metal3", min(xg, pos_x(pa) + 0.65, pos_x(pb) + 0.65), max(xg, pos_x(pa) + 0.65, pos_x(pb) + 0.65), yg)
    # nd: from MC's source (Metal2 line from band A) to mna's top pad
    xn, ynd = x0 + X_ND, track_above(t_nd[j])
    vline("Metal2", xn, YN + 1.0, ynd)
    via(xn, ynd, "Metal2", "Metal3")
    hline("Metal3", xn, pos_x(pa) + 0.15, ynd)
    # ns: between the two halves
    hline("Metal3", pos_x(pa) + 0.15, pos_x(pb) + 0.15, track_below(t_ns[j]))

import os
os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
ly.write(out)
print(f"wrote {out}: {TOP} {top.dbbox().width():.2f} x {top.dbbox().height():.2f} um")
