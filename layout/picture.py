import os
import sys

import pya

gds = os.environ.get("GDS", "build/layout/refbuf.gds")
png = os.environ.get("PNG", "doc/refbuf_layout.png")
width = int(os.environ.get("WIDTH", "1200"))
window = os.environ.get("WINDOW", "")
if not os.path.exists(gds):
    sys.exit(f"{gds}: no layout")

view = pya.LayoutView()
view.load_layout(gds, False)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
if window:
    view.zoom_box(pya.DBox(*[float(v) for v in window.split(",")]))
else:
    view.zoom_fit()
bbox = view.box() if window else view.active_cellview().cell.dbbox().enlarged(2, 2)
view.zoom_box(bbox)
view.save_image(png, width, max(1, int(width * bbox.height() / bbox.width())))
