# picture of a drawn block for the documents, capacitor plates and the Metal3 VSS plane as
# outlines so that the devices show; a long block such as the array gets its centre at four
# times the scale below the whole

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
long_block = bbox.width() > 3 * bbox.height()
width = WIDTH if long_block else int(min(0.4 * WIDTH, 0.3 * WIDTH * bbox.width() / bbox.height()))
h1 = int(width * bbox.height() / bbox.width())
whole = render(bbox, width, h1)
parts = [whole]
if long_block:
    xc = bbox.center().x
    zoom = db.DBox(xc - bbox.width() / 8, bbox.bottom, xc + bbox.width() / 8, bbox.top)
    parts.append(render(zoom, width, int(width * zoom.height() / zoom.width())))

gap = 12
height = sum(part.height() for part in parts) + gap * (len(parts) - 1)
picture = lay.PixelBuffer(width, height)
picture.fill(0xffffffff)
y0 = 0
for part in parts:
    for y in range(part.height()):
        for x in range(width):
            picture.set_pixel(x, y0 + y, part.pixel(x, y))
    y0 += part.height() + gap
os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
picture.write_png(out)
print(f"wrote {out}: {width} x {height} px")
