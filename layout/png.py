"""png - the picture of the drawn array in doc/vernier_array.png (generated; do not edit the PNG).

    KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -rd gds=build/gds/silvern_vernier.gds \
        -rd png=doc/vernier_array.png -r layout/png.py          (`make layout-png`)

The whole array with the kit's layer colours (sg13g2.lyp), every level of the hierarchy shown,
and a second panel below it: columns 0 to 2 enlarged (slow row top, arbiter row, fast row).
"""
import os

import klayout.db as db
import klayout.lay as lay

GDS = globals().get("gds", "build/gds/silvern_vernier.gds")
PNG = globals().get("png", "doc/vernier_array.png")
LYP = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
WIDTH = 1600


def shot(box, width, height, path):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(GDS, True)
    view.load_layer_props(LYP)
    view.max_hier()
    view.zoom_box(box)
    view.save_image(path, width, height)


layout = db.Layout()
layout.read(GDS)
whole = layout.top_cell().dbbox().enlarged(1.0, 1.0)
part = db.DBox(whole.left, whole.bottom, whole.left + 3 * 17.14 + 3.0, whole.top)   # 3 columns at the 17.14 um pitch
h1 = round(WIDTH * whole.height() / whole.width())
h2 = round(WIDTH * part.height() / part.width())
shot(whole, WIDTH, h1, PNG + ".whole.png")
shot(part, WIDTH, h2, PNG + ".part.png")
# stack the two panels into one PNG with Qt (KLayout's own image class)
try:
    from klayout.lay import PixelBuffer
    a, b = PixelBuffer.read_png(PNG + ".whole.png"), PixelBuffer.read_png(PNG + ".part.png")
    out = PixelBuffer(WIDTH, h1 + h2 + 8)
    out.fill(0xffffffff)
    for y in range(h1):
        for x in range(WIDTH):
            out.set_pixel(x, y, a.pixel(x, y))
    for y in range(h2):
        for x in range(WIDTH):
            out.set_pixel(x, h1 + 8 + y, b.pixel(x, y))
    out.write_png(PNG)
finally:
    for extra in (PNG + ".whole.png", PNG + ".part.png"):
        if os.path.exists(extra):
            os.remove(extra)
print(f"wrote {PNG}")
