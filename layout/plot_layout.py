# picture of the drawn array for the documents: the whole array above, its centre at
# four times the scale below, capacitor plates and the Metal3 VSS plane as outlines so that
# the devices show

import os
import klayout.db as db
import klayout.lay as lay

try:
    gds  # noqa: F821
except NameError:
    gds = "build/layout/bls_sinkarray.gds"
try:
    out  # noqa: F821
except NameError:
    out = "doc/bls_sinkarray_layout.png"

LYP = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
SHOWN = {(1, 0), (5, 0), (31, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (36, 0), (126, 0)}
OUTLINED = {(67, 0), (36, 0), (126, 0), (30, 0)}
WIDTH = 2000


def render(box, width, height):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LYP)
    view.max_hier()
    it = view.begin_layers()
    while not it.at_end():
        node = it.current()
        ld = (node.source_layer, node.source_datatype)
        node.visible = ld in SHOWN
        if ld in OUTLINED:
            node.dither_pattern = 1          # hollow
            node.width = 2
        it.next()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_box(box)
    return view.get_pixels_with_options(width, height, 0, 0, 0.0, box)


layout = db.Layout()
layout.read(gds)
bbox = layout.top_cell().dbbox().enlarged(1.0, 1.0)
h1 = int(WIDTH * bbox.height() / bbox.width())
whole = render(bbox, WIDTH, h1)
xc = bbox.center().x
zoom = db.DBox(xc - bbox.width() / 8, bbox.bottom, xc + bbox.width() / 8, bbox.top)
h2 = int(WIDTH * zoom.height() / zoom.width())
centre = render(zoom, WIDTH, h2)

gap = 12
picture = lay.PixelBuffer(WIDTH, h1 + gap + h2)
picture.fill(0xffffffff)
for y in range(h1):
    for x in range(WIDTH):
        picture.set_pixel(x, y, whole.pixel(x, y))
for y in range(h2):
    for x in range(WIDTH):
        picture.set_pixel(x, h1 + gap + y, centre.pixel(x, y))
os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
picture.write_png(out)
print(f"wrote {out}: {WIDTH} x {h1 + gap + h2} px")
