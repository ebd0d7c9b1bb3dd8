import os
import klayout.db as db

try:
    out  # noqa: F821  (set with -rd out=PATH)
except NameError:
    out = "build/layout/bls_pixel.gds"

TOP = "bls_pixel"

ly = db.Layout()
ly.technology_name = "sg13g2"
ly.dbu = 0.001
top = ly.create_cell(TOP)

L = {name: ly.layer(*ld) for name, ld in {
    "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0),
    "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0),
    "Metal1.text": (8, 25), "Metal2.text": (10, 25), "Metal3.text": (30, 25),
}.items()}
METALS = ["Metal1", "Metal2", "Metal3"]
CUTS = {"Metal1": "Via1", "Metal2": "Via2"}


def rect(layer, x1, y1, x2, y2):
    top.shapes(L[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def hline(layer, x1, x2, y, w=0.2):
    rect(layer, min(x1, x2) - 0.145, y - w / 2, max(x1, x2) + 0.145, y + w / 2)


def vline(layer, x, y1, y2, w=0.2):
    rect(layer, x - w / 2, min(y1, y2) - 0.145, x + w / 2, max(y1, y2) + 0.145)


def via(x, y, lower, upper, pad=0.29):
    for m in METALS[METALS.index(lower):METALS.index(upper)]:
        rect(CUTS[m], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for m in METALS[METALS.index(lower):METALS.index(upper) + 1]:
        h = 0.155 if m == "Metal1" else pad / 2
        rect(m, x - h, y - h, x + h, y + h)


def gate_contact(x, y):
    rect("GatPoly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    rect("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    rect("Metal1", x - 0.155, y - 0.155, x + 0.155, y + 0.155)


def label(layer, text, x, y):
    top.shapes(L[layer + ".text"]).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


def pcell(name, params, x, y):
    cell = ly.create_cell(name, "SG13_dev", params)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))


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
