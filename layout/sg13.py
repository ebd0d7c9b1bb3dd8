"""Drawing primitives on the sg13g2 kit, shared by the layout scripts of the blocks."""

import klayout.db as db

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "NWell": (31, 0),
    "Metal1.text": (8, 25), "Metal2.text": (10, 25), "Metal3.text": (30, 25), "Metal5.text": (67, 25),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
CUTS = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4"}


class Drawing:
    """One top cell, drawn in um."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.layers = {key: self.layout.layer(*ld) for key, ld in LAYERS.items()}
        self.pcells = {}

    def rect(self, layer, x1, y1, x2, y2):
        box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.top.shapes(self.layers[layer]).insert(box)

    def hline(self, layer, x1, x2, y, w=0.2):
        self.rect(layer, min(x1, x2) - 0.145, y - w / 2, max(x1, x2) + 0.145, y + w / 2)

    def vline(self, layer, x, y1, y2, w=0.2):
        self.rect(layer, x - w / 2, min(y1, y2) - 0.145, x + w / 2, max(y1, y2) + 0.145)

    def via(self, x, y, lower, upper, pad=0.29):
        """Cuts from metal lower up to metal upper at (x, y), each with a square landing."""
        for metal in METALS[METALS.index(lower):METALS.index(upper)]:
            self.rect(CUTS[metal], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        for metal in METALS[METALS.index(lower):METALS.index(upper) + 1]:
            half = 0.155 if metal == "Metal1" else pad / 2
            self.rect(metal, x - half, y - half, x + half, y + half)

    def stack(self, x, y, lower, upper):
        """A via stack with landings big enough for the minimum metal area (0.144 um2)."""
        self.via(x, y, lower, upper, pad=0.4)

    def gate_contact(self, x, y):
        """Poly pad, contact and Metal1 at (x, y)."""
        self.rect("GatPoly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        self.rect("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        self.rect("Metal1", x - 0.155, y - 0.155, x + 0.155, y + 0.155)

    def label(self, layer, text, x, y):
        self.top.shapes(self.layers[layer + ".text"]).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    def pcell(self, name, params, x, y, rot=0):
        """An instance of a kit PCell; each variant is made once, as the kit's PCells load one at a time."""
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            self.pcells[key] = self.layout.create_cell(name, "SG13_dev", params)
        cell = self.pcells[key]
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DCplxTrans(1, rot, False, db.DVector(x, y))))
        return cell
