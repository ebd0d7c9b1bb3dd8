import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sg13 import Drawing  # noqa: E402

try:
    out  # noqa: F821  (set with -rd out=PATH)
except NameError:
    out = "build/layout/bls_tmux.gds"

TOP = "bls_tmux"

drawing = Drawing(TOP)
ly, top = drawing.layout, drawing.top
rect, hline, vline, via = drawing.rect, drawing.hline, drawing.vline, drawing.via
gate_contact, label, pcell = drawing.gate_contact, drawing.label, drawing.pcell


def nmos(w, l, x, y, rot=0):
    pcell("nmos", {"w": w, "l": l, "ng": 1}, x, y, rot)


def pmos(w, l, x, y):
    pcell("pmos", {"w": w, "l": l, "ng": 1}, x, y)


# Metal3 verticals by net and x
m3 = {}


def on_m3(net, x, y):
    span = m3.setdefault((net, round(x, 3)), [y, y])
    span[0], span[1] = min(span[0], y), max(span[1], y)


def stack(net, x, y, m2=(-0.25, 0.25)):
    """Metal1 up to the net's Metal3 vertical; the lone Metal2 piece is long enough for M2.d."""
    via(x, y, "Metal1", "Metal3")
    rect("Metal2", x - 0.145, y + m2[0], x + 0.145, y + m2[1])
    on_m3(net, x, y)


def jog(net, x1, x2, y, w=0.2):
    """From Metal1 at x1 along Metal2 to the net's Metal3 vertical at x2."""
    via(x1, y, "Metal1", "Metal2")
    hline("Metal2", x1, x2, y, w)
    via(x2, y, "Metal2", "Metal3")
    on_m3(net, x2, y)


def drop(net, x, y):
    """Metal2 up to the net's Metal3 vertical."""
    via(x, y, "Metal2", "Metal3")
    on_m3(net, x, y)


W = 58.7                                    # cell width
X0, STRIP, COLB = 1.5, 5.0, 2.5             # first strip, strip pitch, second device column
Y0, BAND = 1.2, 7.2                         # first band, band pitch
Y_PORT = 0.25                               # bottom ends of the port lines

# band-local levels
R_VSS, R_VDD = (0.0, 0.8), (5.5, 6.3)
YGN, YN, YP, YGP, YGP_LOW = 1.5, 1.88, 3.9, 4.78, 3.52
Y_EXIT, Y_JOG, Y_JOG2, Y_OUTS, Y_LINE = 2.7, 3.0, 3.5, 3.35, 4.75


def sx(k):
    return X0 + STRIP * k


def band(b):
    return Y0 + BAND * b


def nmos_gate_below(xg, yact, ygc, reach=0.745):
    xc = xg + reach
    rect("GatPoly", xg - 0.065, ygc - 0.15, xg + 0.065, yact)
    rect("GatPoly", xg - 0.065, ygc - 0.15, xc + 0.15, ygc + 0.15)
    gate_contact(xc, ygc)
    return xc


def pmos_gate_above(xg, ytop, ygc):
    xc = xg + 0.745
    rect("GatPoly", xg - 0.065, ytop, xg + 0.065, ygc + 0.15)
    rect("GatPoly", xg - 0.065, ygc - 0.15, xc + 0.15, ygc + 0.15)
    gate_contact(xc, ygc)
    return xc


def um(w):
    return float(w.rstrip("u"))


def tg(p, y0, wn, wp, line=None, left_pad=True, right_pad=True, reach=0.745):
    """Transmission gate, NMOS under PMOS, NMOS gate contact at p + 1.15 below. With line the
    PMOS contact sits between the rows, away from the pad named by line, whose vertical runs
    up to LINE over the PMOS row; with line left it sits reach right of the gate. A pad left
    out leaves its two contacts for the caller to join. Returns the PMOS contact."""
    nmos(wn, "0.13u", p, y0 + YN)
    pmos(wp, "0.13u", p, y0 + YP)
    ytop = y0 + YP + um(wp)
    y_line = y0 + Y_LINE + 0.1
    if left_pad:
        rect("Metal1", p + 0.07, y0 + YN, p + 0.23, y_line if line == "left" else ytop)
    if right_pad:
        rect("Metal1", p + 0.58, y0 + YN, p + 0.74, y_line if line == "right" else ytop)

    xg = p + 0.405
    nmos_gate_below(xg, y0 + YN, y0 + YGN)
    if line is None:
        return pmos_gate_above(xg, ytop, y0 + YGP), y0 + YGP
    ygc = y0 + YGP_LOW
    if line == "left":
        return nmos_gate_below(xg, y0 + YP, ygc, reach), ygc
    xc = xg - 0.755
    rect("GatPoly", xg - 0.065, ygc - 0.15, xg + 0.065, y0 + YP)
    rect("GatPoly", xc - 0.15, ygc - 0.15, xg + 0.065, ygc + 0.15)
    gate_contact(xc, ygc)
    return xc, ygc


def gate_pair(q, y0):
    """0.15u NMOS under a 0.3u PMOS with one gate, contact at q + 1.15 below."""
    nmos("0.15u", "0.13u", q - 0.03, y0 + YN)
    pmos("0.3u", "0.13u", q, y0 + YP)
    xg = q + 0.405
    rect("GatPoly", xg - 0.065, y0 + YN + 0.3, xg + 0.065, y0 + YP)
    nmos_gate_below(xg, y0 + YN, y0 + YGN)


def inverter(q, y0):
    """A gate pair with its output on the right pads."""
    gate_pair(q, y0)
    rect("Metal1", q + 0.58, y0 + YN + 0.02, q + 0.77, y0 + YP + 0.3)
    rect("Metal1", q + 0.04, y0 + R_VSS[1] - 0.01, q + 0.20, y0 + YN + 0.28)
    rect("Metal1", q + 0.07, y0 + YP + 0.02, q + 0.23, y0 + R_VDD[0] + 0.01)


def nor_leg(q, y0):
    """One leg of the lsel nor: a gate pair, series PMOS above a parallel NMOS."""
    gate_pair(q, y0)
    rect("Metal1", q + 0.61, y0 + R_VSS[1] - 0.01, q + 0.77, y0 + YN + 0.28)


# rails, ties and n-wells of the bands
for b in range(3):
    y0 = band(b)
    rect("Metal1", 0.2, y0 + R_VSS[0], W - 1.0, y0 + R_VSS[1])
    rect("Metal1", 1.0, y0 + R_VDD[0], W - 0.2, y0 + R_VDD[1])
    pcell("ptap1", {"w": f"{round(W - 1.8, 2)}u", "l": "0.78u"}, 0.4, y0 + 0.01)
    # Kept under 3 um tall, so that the deck grows no buried layer of its own beside the ties' (NBL.a).
    rect("NWell", 0.9, y0 + 3.7, W - 0.3, y0 + 6.64)
    for xt in (2.0, 12.0, 22.0, 32.0, 42.0, 50.0):
        pcell("ntap1", {"w": "1u", "l": "1u"}, xt, y0 + R_VDD[0] - 0.1)

B1, B2, B3 = band(0), band(1), band(2)
Y_STRAP = B3 + 5.9                          # OUTS strap on Metal4 over the third band's VDD rail

# column slices
for k in range(9):
    x = sx(k)
    lsel, lselb = f"LSEL{k}", f"lselb{k}"
    output = "OUTS" if k == 8 else f"OUT{k}"

    inverter(x, B1)
    stack(lsel, x + 1.15, B1 + YGN, m2=(-0.145, 0.145))
    nor_leg(x + COLB, B1)
    via(x + COLB + 1.15, B1 + YGN, "Metal1", "Metal2")
    hline("Metal2", x + 1.15, x + COLB + 1.15, B1 + YGN)
    jog(lselb, x + 0.66, x + 1.65, B1 + Y_JOG)

    # nor chain and parked
    via(x + COLB + 0.12, B1 + YN + 0.15, "Metal1", "Metal2")
    if k > 0:
        via(x + COLB + 0.15, B1 + YP + 0.15, "Metal1", "Metal2")
    via(x + COLB + 0.66, B1 + YP + 0.15, "Metal1", "Metal2")
    if k == 0:
        rect("Metal1", x + COLB + 0.07, B1 + YP + 0.02, x + COLB + 0.23, B1 + R_VDD[0] + 0.01)
    else:
        hline("Metal2", sx(k - 1) + COLB + 0.66, x + COLB + 0.15, B1 + YP + 0.15)
    if k == 8:
        vline("Metal2", x + COLB + 0.66, B1 + YN + 0.15, B1 + YP + 0.15)

    if k < 8:
        _, ygp = tg(x, B2, "0.5u", "0.5u")
        _, ygp_b = tg(x + COLB, B2, "0.3u", "0.3u", left_pad=False, right_pad=False)
        rect("Metal1", x + 0.58, B2 + Y_EXIT - 0.1, x + COLB - 0.14, B2 + Y_EXIT + 0.1)   # bus strap
        stack(output, x + 0.15, B2 + Y_EXIT)
        stack(f"BUS{k}", x + 0.66, B2 + Y_EXIT)
        stack(lsel, x + 1.15, ygp)
        # lselb leaves the bus gate's NMOS contact on Metal1, under lsel's Metal2 jog
        rect("Metal1", x + 0.995, B2 + YGN - 0.155, x + 1.805, B2 + YGN + 0.155)
        rect("Metal1", x + 1.57, B2 + YGN, x + 1.73, B2 + 2.2)
        stack(lselb, x + 1.65, B2 + 2.2)
        via(x + COLB + 1.15, B2 + YGN, "Metal1", "Metal2")
        hline("Metal2", x + 1.15, x + COLB + 1.15, B2 + YGN)
        via(x + 1.15, B2 + YGN, "Metal2", "Metal3")
        on_m3(lsel, x + 1.15, B2 + YGN)
        jog(lselb, x + COLB + 1.15, x + 1.65, ygp_b)

        # The spare gate's two halves are joined apart: BUS on Metal1 round the left, OUTS
        # up its own line between VSS lines to the strap over the third band, so that OUTS
        # runs beside no OUT or BUS line.
        rect("Metal1", x + COLB - 0.3, B2 + YN + 0.02, x + COLB - 0.14, B2 + YP + 0.28)
        for y in (B2 + YN + 0.02, B2 + YP + 0.02):
            rect("Metal1", x + COLB - 0.3, y, x + COLB + 0.23, y + 0.26)
        x_outs = x + COLB + 0.735
        stack("OUTS", x_outs, B2 + YN + 0.15, m2=(-0.145, 0.355))
        stack("OUTS", x_outs, B2 + YP + 0.15, m2=(-0.355, 0.145))
        via(x_outs, Y_STRAP, "Metal3", "Metal4")
        on_m3("OUTS", x_outs, Y_STRAP)
        # VSS lines keep OUTS and this slice's selects off the next OUT. They stay 0.9 um
        # from OUTS so as to add little to it, and the last one runs down beside the OUTS port.
        vline("Metal3", x + 4.15, Y_PORT if k == 7 else B2 + 0.4, B2 + 5.6)
        stack("VSS", x + 4.15, B2 + 0.4)
        vline("Metal3", x + 2.65, Y_PORT, B2 + 1.6)
        vline("Metal4", x + 2.65, Y_PORT, B2 + Y_EXIT)
        for y in (B1 + 0.4, B2 + 0.4):
            stack("VSS", x + 2.65, y)
            via(x + 2.65, y, "Metal3", "Metal4")
        vline("Metal3", x + 2.15, B3 + 0.4, B3 + 3.1)
        stack("VSS", x + 2.15, B3 + 0.4)

    # The line gate's PMOS contact lies left of its gate, beside OUT, so that lselb comes
    # nowhere near LINE. lselb crosses to the slot left of the strip over the VDD rail below.
    xc, yc = tg(x, B3, "0.3u", "0.3u", line="right")
    stack(output, x + 0.15, B3 + Y_EXIT)
    stack(lsel, x + 1.15, B3 + YGN)
    drop(lselb, x + 1.65, B2 + 6.0)
    hline("Metal2", x + 1.65, xc, B2 + 6.0)
    drop(lselb, xc, B2 + 6.0)
    stack(lselb, xc, yc)

    label("Metal3", lsel, x + 1.15, Y_PORT + 0.1)
    on_m3(lsel, x + 1.15, Y_PORT)
    label("Metal3", output, x + 0.15, Y_PORT + 0.1)
    on_m3(output, x + 0.15, Y_PORT)
    if k < 8:
        label("Metal3", f"BUS{k}", x + 0.66, Y_PORT + 0.1)

        # BUS climbs on Metal4 over a VSS line in its own track, so that OUT and LSEL face
        # VSS rather than BUS. Its two Metal3 pieces are drawn 0.29 by 0.5 um for M3.d.
        rect("Metal3", x + 0.515, Y_PORT - 0.145, x + 0.805, Y_PORT + 0.395)
        via(x + 0.66, Y_PORT + 0.25, "Metal3", "Metal4")
        vline("Metal4", x + 0.66, Y_PORT + 0.25, B2 + Y_EXIT)
        via(x + 0.66, B2 + Y_EXIT, "Metal3", "Metal4")
        rect("Metal3", x + 0.515, B2 + Y_EXIT - 0.145, x + 0.805, B2 + Y_EXIT + 0.355)
        vline("Metal3", x + 0.66, Y_PORT + 0.8, B2 + 2.2)
        for y in (B1 + 0.4, B2 + 0.4):
            stack("VSS", x + 0.66, y)

# OUTS and parked straps
hline("Metal4", sx(0) + COLB + 0.735, sx(8) + 0.15, Y_STRAP)
via(sx(8) + 0.15, Y_STRAP, "Metal3", "Metal4")
on_m3("OUTS", sx(8) + 0.15, Y_STRAP)
hline("Metal2", sx(8) + 0.15, sx(8) + COLB + 0.15, B2 + Y_OUTS)
drop("OUTS", sx(8) + 0.15, B2 + Y_OUTS)
hline("Metal2", sx(0) + COLB + 0.12, sx(9) + COLB + 1.15, B1 + YN + 0.15, w=0.29)

# Strip 8 holds the park gate and the preset gate. Both keep PARK on their right side, where
# it climbs between two VSS lines, and their PMOS contacts beside PARK rather than OUTS or LINE.
x8, xp, x9 = sx(8), sx(9), sx(10)
xc, yc = tg(x8 + COLB, B2, "0.3u", "0.3u")
via(x8 + COLB + 0.15, B2 + Y_OUTS, "Metal1", "Metal2")
stack("PARK", x8 + COLB + 0.66, B2 + Y_EXIT)
drop("parked", x8 + 2.15, B1 + YN + 0.15)
jog("parked", x8 + COLB + 1.15, x8 + 2.15, B2 + YGN)
jog("parkedb", xc, xp + COLB + 0.66, yc)

# The preset gate joins its PARK contacts on Metal2 and has its PMOS contact 1 um right of
# them, so that preb keeps off PARK.
xc, yc = tg(x8 + COLB, B3, "0.3u", "0.3u", line="left", right_pad=False, reach=1.245)
stack("PARK", x8 + COLB + 0.66, B3 + YN + 0.15, m2=(-0.145, 0.355))
stack("PARK", x8 + COLB + 0.66, B3 + YP + 0.15, m2=(-0.355, 0.145))
jog("PRE", x8 + COLB + 1.15, x8 + 4.65, B3 + YGN)
stack("preb", xc, yc)

# pre and parked inverters, left of ICAL so that none of their lines crosses it
inverter(xp, B1)
jog("PRE", xp + 1.15, x8 + 4.65, B1 + YGN)
jog("preb", xp + 0.66, x8 + 4.15, B1 + Y_JOG)
inverter(xp + COLB, B1)
via(xp + COLB + 1.15, B1 + YGN, "Metal1", "Metal2")
vline("Metal2", xp + COLB + 1.15, B1 + YGN, B1 + YN + 0.15)
stack("parkedb", xp + COLB + 0.66, B1 + Y_JOG2)

# calen and paden inverters, ICAL and PAD gates
inverter(x9, B2)
jog("CALEN", x9 + 1.15, x9 + 1.65, B2 + YGN)
jog("calenb", x9 + 0.66, x9 + 2.15, B2 + Y_JOG)
inverter(x9 + COLB, B2)
jog("PADEN", x9 + COLB + 1.15, x9 + 4.15, B2 + YGN)
jog("padenb", x9 + COLB + 0.66, x9 + 4.65, B2 + Y_JOG)

# The ICAL gate does the same with its PMOS contact 1.5 um right of ICAL, and the PAD gate
# sits 1 um further right to make room. calenb then keeps off ICAL and LINE.
xc, yc = tg(x9, B3, "0.5u", "0.5u", line="left", right_pad=False, reach=1.745)
via(x9 + 0.66, B3 + YN + 0.25, "Metal1", "Metal2")
via(x9 + 0.66, B3 + YP + 0.25, "Metal1", "Metal2")
vline("Metal2", x9 + 0.66, B3 + YN + 0.25, B3 + YP + 0.25)
hline("Metal2", x9 + 0.66, x9 + 0.15, B3 + Y_EXIT)
drop("ICAL", x9 + 0.15, B3 + Y_EXIT)
jog("CALEN", x9 + 1.15, x9 + 1.65, B3 + YGN)
stack("calenb", xc, yc)

# VSS bar between calenb and LINE
rect("Metal1", x9 + 1.0, B3 + YP, x9 + 3.2, B3 + YP + 0.5)
stack("VSS", x9 + 1.3, B3 + YP + 0.25)
vline("Metal3", x9 + 1.3, B3 + YP + 0.25, band(3) + 0.4)
stack("VSS", x9 + 1.3, band(3) + 0.4)

xpad = x9 + COLB + 1.0
xc, yc = tg(xpad, B3, "0.5u", "0.5u", line="left")
jog("PAD", xpad + 0.66, xpad + 0.15, B3 + Y_EXIT)
jog("PADEN", xpad + 1.15, x9 + 4.15, B3 + YGN)
stack("padenb", xc, yc)

for net, x in (("PRE", x8 + 4.65), ("ICAL", x9 + 0.15), ("CALEN", x9 + 1.65), ("PAD", xpad + 0.15),
               ("PADEN", x9 + 4.15)):
    label("Metal3", net, x, Y_PORT + 0.1)
    on_m3(net, x, Y_PORT)

# VSS lines beside ICAL
for x in (x9 - 0.35, x9 + 0.65):
    vline("Metal3", x, Y_PORT, B3 + 4.4)
    for b in range(3):
        stack("VSS", x, band(b) + 0.4)

# LINE is one Metal1 strap over the PMOS row of the third band, between the gates' own
# rows and the VDD rail, so that no control line runs beside it.
rect("Metal1", sx(0) + 0.58, B3 + Y_LINE - 0.1, xpad + 0.23, B3 + Y_LINE + 0.1)

# analog rows
YA = band(3)
TY = YA + 2.6                               # bottom of the unit actives
Y_PARK, Y_VB = TY + 1.6, TY + 3.1           # gate lines on Metal2
T_INT, T_Q, T_NDP = TY + 5.3, TY + 5.8, TY + 6.3
R_TOP = (TY + 6.7, TY + 7.5)                # VSS rail over the tracks
YB = R_TOP[1] + 0.9
XU, PU = 17.6, 1.2                          # first unit, unit pitch
H = 63.0

rect("Metal1", 0.2, YA, W - 1.0, YA + 0.8)
rect("Metal1", 0.2, R_TOP[0], W - 1.0, R_TOP[1])
pcell("ptap1", {"w": f"{round(W - 1.8, 2)}u", "l": "0.78u"}, 0.4, YA + 0.01)
pcell("ptap1", {"w": f"{round(W - 1.8, 2)}u", "l": "0.78u"}, 0.4, R_TOP[0] + 0.01)

# Pairs of units joined at the bottom, each pair with both ends at the top. The park
# strings hold pairs 0 2 3, 5 6 7 and 9 10 12, the copy pairs 1 4 8 11, so both centroids
# sit on the middle pair; a dummy at each end.
PAIRS = "PQPPQPPPQPPQP"
strings = [[0, 2, 3], [5, 6, 7], [9, 10, 12], [1, 4, 8, 11]]
top_net = {}                                 # unit position -> net of its top pad
for s, pairs in enumerate(strings):
    first = "ndq" if s == 3 else "ndp"
    for n, p in enumerate(pairs):
        a, b = 1 + 2 * p, 2 + 2 * p
        top_net[a] = first if n == 0 else f"{s}_{n}"
        top_net[b] = "VSS" if n == len(pairs) - 1 else f"{s}_{n + 1}"


def ux(i):
    return XU + PU * i


for i in range(28):
    x = ux(i)
    nmos("0.2u", "4u", x + 0.3, TY, rot=90)
    dummy = i in (0, 27)
    park = not dummy and PAIRS[(i - 1) // 2] == "P"
    yc = TY + 2.37 if dummy else (Y_PARK if park else Y_VB)
    rect("GatPoly", x + 0.3, yc - 0.15, x + 0.8, yc + 0.15)
    gate_contact(x + 0.65, yc)
    if dummy:                                # every terminal on VSS, rail to rail
        rect("Metal1", x + 0.005, YA + 0.79, x + 0.805, R_TOP[0] + 0.01)
        continue
    via(x + 0.65, yc, "Metal1", "Metal2")
    if i % 2 == 1:
        rect("Metal1", x + 0.02, TY + 0.04, ux(i + 1) + 0.28, TY + 0.26)
    net = top_net[i]
    y = {"ndp": T_NDP, "ndq": T_Q, "VSS": R_TOP[0] + 0.1}.get(net, T_Q if net.startswith("3") else T_INT)
    rect("Metal1", x + 0.05, TY + 4.5, x + 0.25, y + 0.1)
    if net != "VSS":
        via(x + 0.15, y, "Metal1", "Metal2")

# inner nodes over the row
for net in set(top_net.values()) - {"VSS", "ndp", "ndq"}:
    xs = [ux(i) + 0.15 for i, n in top_net.items() if n == net]
    hline("Metal2", min(xs), max(xs), T_Q if net.startswith("3") else T_INT)

# cascodes of the copy and of park
Y_CAS = TY + 1.45
for x in (1.5, 3.2, 4.9, 6.6, 9.5):
    nmos("0.3u", "0.5u", x, Y_CAS)
    rect("GatPoly", x + 0.34, Y_CAS - 0.53, x + 0.84, Y_CAS)
    gate_contact(x + 0.59, Y_CAS - 0.38)
    via(x + 0.59, Y_CAS - 0.38, "Metal1", "Metal2")
for x in (1.5, 3.2, 4.9):
    rect("Metal1", x + 0.95, Y_CAS, x + 1.93, Y_CAS + 0.3)
hline("Metal2", 2.09, 11.0, Y_CAS - 0.38)                      # pcg
drop("pcg", 11.0, Y_CAS - 0.38)

via(1.65, Y_PARK, "Metal1", "Metal2")                          # ndq up to its track
vline("Metal2", 1.65, Y_PARK, T_Q)
hline("Metal2", 1.65, ux(3) + 0.15, T_Q)
hline("Metal2", 9.65, ux(19) + 0.15, T_NDP)                    # ndp
drop("ndp", 9.65, T_NDP)
stack("ndp", 9.65, Y_PARK, m2=(-0.145, 0.36))
stack("pqd", 7.63, Y_PARK, m2=(-0.145, 0.36))

# gate lines of PARK and VB
park_x = [ux(i) + 0.65 for i in range(1, 27) if PAIRS[(i - 1) // 2] == "P"]
copy_x = [ux(i) + 0.65 for i in range(1, 27) if PAIRS[(i - 1) // 2] == "Q"]
X_PARK_MIRROR = 50.33
via(10.53, Y_PARK, "Metal1", "Metal2")
hline("Metal2", 10.53, X_PARK_MIRROR, Y_PARK)
hline("Metal2", min(copy_x), max(copy_x), Y_VB)
X_VB = 24.85
drop("VB", X_VB, Y_VB)
drop("PARK", x8 + COLB + 0.66, Y_PARK)
drop("PARK", X_PARK_MIRROR, Y_PARK)

# park booster
pcell("nmos", {"w": "0.5u", "l": "4u", "ng": 1}, 2.0, YB)        # tail, VSS | pbt
rect("Metal1", 2.07, R_TOP[1] - 0.01, 2.23, YB + 0.3)
rect("GatPoly", 3.85, YB + 0.5, 4.15, YB + 0.88)
gate_contact(4.0, YB + 0.88)
stack("VBB", 4.0, YB + 0.88)
YBP = YB + 1.6
nmos("2u", "2u", 2.0, YBP)                                      # pka: pbd | pbt, gate VDSR
nmos("2u", "2u", 5.1, YBP)                                      # pkb: pbt | pcg, gate ndp
rect("Metal1", 4.45, YBP, 5.33, YBP + 0.3)
rect("Metal1", 5.17, YB + 0.3, 6.61, YBP + 0.3)
rect("Metal1", 6.45, YB, 6.61, YB + 0.5)
for xc in (3.3, 6.4):
    rect("GatPoly", xc - 0.15, YBP + 2.0, xc + 0.15, YBP + 2.53)
    gate_contact(xc, YBP + 2.38)
stack("VDSR", 3.3, YBP + 2.38)
jog("ndp", 6.4, 9.65, YBP + 2.38)
jog("pcg", 7.63, 11.0, YBP + 0.9)

YL = YBP + 3.8                                                  # PMOS loads
pmos("0.3u", "4u", 1.8, YL)                                     # pla: pbd | VDD
pmos("0.3u", "4u", 7.8, YL)                                     # plb: pcg | VDD
rect("GatPoly", 2.14, YL + 0.48, 12.14, YL + 0.8)
gate_contact(4.1, YL + 0.7)
rect("Metal1", 1.87, YBP, 2.23, YL + 0.3)                       # pbd: pka up to pla
rect("Metal1", 1.87, YL, 2.03, YL + 0.855)
rect("Metal1", 1.87, YL + 0.545, 4.255, YL + 0.855)
rect("Metal1", 7.55, YBP, 7.71, YL - 0.3)                       # pcg: pkb up to plb
rect("Metal1", 7.55, YL - 0.3, 8.03, YL + 0.3)
R_LOAD = (YL + 1.4, YL + 2.2)
for xs in (6.25, 12.25):
    rect("Metal1", xs, YL, xs + 0.16, R_LOAD[0] + 0.01)

# copy mirror, diode in the middle
XM = 29.8
YM = [YB + 2.0 + 5.2 * j for j in range(5)]
rect("NWell", XM - 0.5, YB, XM + 21.2, H - 0.2)
rect("NWell", 1.3, YL - 0.5, 13.0, R_LOAD[1] + 0.34)
pcell("ntap1", {"w": "10u", "l": "1u"}, 2.0, R_LOAD[0] - 0.1)
rect("Metal1", 1.3, R_LOAD[0], XM + 0.23, R_LOAD[1])
pcell("ntap1", {"w": "20u", "l": "1u"}, XM + 0.3, YB + 0.3)
pcell("ntap1", {"w": "20u", "l": "1u"}, XM + 0.3, H - 1.4)
rect("Metal1", XM + 0.07, YB + 0.33, XM + 0.23, H - 0.4)      # VDD spine on the sources
rect("Metal1", XM + 0.07, YB + 0.33, XM + 1.0, YB + 1.27)
rect("Metal1", XM + 0.07, H - 1.37, W - 0.2, H - 0.4)
for j, y in enumerate(YM):
    pmos("4u", "20u", XM, y)
    rect("GatPoly", XM + 10.0, y + 4.0, XM + 10.3, y + 4.65)
    gate_contact(XM + 10.15, y + 4.5)
    via(XM + 10.15, y + 4.5, "Metal1", "Metal2")
    if j == 2:                                                  # diode: drain to the gates
        rect("Metal1", XM + 20.45, y, XM + 20.61, y + 4.655)
        rect("Metal1", XM + 10.15, y + 4.345, XM + 20.61, y + 4.655)
    else:
        via(XM + 20.53, y + 2.0, "Metal1", "Metal2")
vline("Metal2", XM + 10.15, YB + 0.6, YM[-1] + 4.5)
vline("Metal2", X_PARK_MIRROR, YM[0] + 2.0, YM[-1] + 2.0)
drop("PARK", X_PARK_MIRROR, YM[0] + 2.0)
hline("Metal2", 7.63, XM + 10.15, YB + 0.6)                     # pqd
drop("pqd", 7.63, YB + 0.6)

# VSS shields on Metal3 beside PARK where it passes the spare's and the preset's controls
for x in (x8 + 2.65, x8 + 3.65):
    vline("Metal3", x, B2 + 2.4, YA + 0.4)
    for y in (B3 + 0.4, YA + 0.4):
        via(x, y, "Metal1", "Metal3")
        rect("Metal2", x - 0.145, y - 0.25, x + 0.145, y + 0.25)

# supply spines and the ports on the top edge
rect("Metal1", 0.2, Y0, 0.8, R_TOP[1])
rect("Metal1", W - 0.8, band(0) + R_VDD[0], W - 0.2, H - 0.4)
label("Metal1", "VSS", 0.5, Y0 + 0.4)
label("Metal1", "VDD", W - 0.5, H - 0.9)
for net, x in (("VDSR", 3.3), ("VBB", 4.0), ("VB", X_VB)):
    on_m3(net, x, H - 0.25)
    label("Metal3", net, x, H - 0.35)

for (net, x), (y1, y2) in m3.items():
    vline("Metal3", x, y1, y2)

os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
ly.write(out)
print(f"wrote {out}: {TOP} {top.dbbox().width():.2f} x {top.dbbox().height():.2f} um")
