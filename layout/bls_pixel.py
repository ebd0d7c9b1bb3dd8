import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sg13 import Drawing  # noqa: E402

try:
    out  # noqa: F821  (set with -rd out=PATH)
except NameError:
    out = "build/layout/bls_pixel.gds"

TOP = "bls_pixel"

drawing = Drawing(TOP)
ly, top = drawing.layout, drawing.top
rect, hline, vline, via = drawing.rect, drawing.hline, drawing.vline, drawing.via
gate_contact, label, pcell = drawing.gate_contact, drawing.label, drawing.pcell


# rows, bottom to top
WIDTH = 2.4
NX = 0.4                                    # left edge of the NMOS active
YN = 1.37                                   # bottom of the NMOS active
Y_SEL = 1.03
Y_PD = YN + 0.645
PX = NX + 0.255                             # reset PMOS, its left pad over the PD contact
YP = Y_PD + 0.51                            # keeps RSTN's gate end 0.18 um off the PD pad
Y_RSTN = YP + 0.35
X_RSTN = NX + 1.34
Y_TIE = YP + 0.675                          # bottom of the n-well tie's active
X_BUS = NX + 1.6

# substrate tie and VSS rail
pcell("ptap1", {"w": f"{WIDTH - 0.4:.2f}u", "l": "0.78u"}, 0.2, 0.0)
rect("Metal1", 0.0, 0.09, WIDTH, 0.69)
label("Metal1", "VSS", 0.3, 0.39)

# follower and select sharing sfs, pads VDD sfs BUS
pcell("nmos", {"w": "0.6u", "l": "0.13u", "ng": 2}, NX, YN)

# The sfs pad alone is under the Metal1 minimum area, so it is widened over the follower's
# gate, whose voltage it follows, rather than towards SEL.
rect("Metal1", NX + 0.41, YN, NX + 0.74, YN + 0.3)

rect("GatPoly", NX + 0.34, YN + 0.3, NX + 0.47, Y_PD)
gate_contact(NX + 0.405, Y_PD)

rect("GatPoly", NX + 0.85, Y_SEL, NX + 0.98, YN)
gate_contact(NX + 0.915, Y_SEL)
via(NX + 0.915, Y_SEL, "Metal1", "Metal2")
hline("Metal2", NX + 0.915, WIDTH - 0.145, Y_SEL)
label("Metal2", "SEL", WIDTH - 0.15, Y_SEL)

# reset PMOS, drain on the PD contact
pcell("pmos", {"w": "0.3u", "l": "0.13u", "ng": 1}, PX, YP)
rect("Metal1", PX + 0.07, Y_PD, PX + 0.23, YP + 0.3)
label("Metal1", "PD", PX + 0.15, (Y_PD + YP) / 2)

# RSTN runs under the VDD strap on poly to a contact right of the PMOS, away from PD
rect("GatPoly", PX + 0.34, YP + 0.37, X_RSTN, YP + 0.5)
gate_contact(X_RSTN, Y_RSTN)
via(X_RSTN, Y_RSTN, "Metal1", "Metal2")
hline("Metal2", X_RSTN, WIDTH - 0.145, Y_RSTN)
label("Metal2", "RSTN", WIDTH - 0.15, Y_RSTN)

# n-well with its tie, VDD rail and the two VDD straps
rect("NWell", PX - 0.31, YP - 0.31, X_BUS, Y_TIE + 1.24)
pcell("ntap1", {"w": "1u", "l": "1u"}, NX + 0.2, Y_TIE)
rect("Metal1", 0.0, Y_TIE + 0.03, WIDTH, Y_TIE + 0.97)
label("Metal1", "VDD", 0.3, Y_TIE + 0.5)
rect("Metal1", NX - 0.11, YN, NX + 0.23, YN + 0.3)
rect("Metal1", NX - 0.11, YN, NX + 0.07, Y_TIE + 0.5)
rect("Metal1", PX + 0.58, YP, PX + 0.74, Y_TIE + 0.5)

# BUS from the select's drain up to a Metal3 column line
rect("Metal1", NX + 1.09, YN, X_BUS, YN + 0.3)
via(X_BUS, YN + 0.3, "Metal1", "Metal3", pad=0.4)
vline("Metal3", X_BUS, 0.145, Y_TIE + 0.825)
label("Metal3", "BUS", X_BUS, Y_TIE + 0.5)

os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
ly.write(out)
print(f"wrote {out}: {TOP} {top.dbbox().width():.2f} x {top.dbbox().height():.2f} um")
