# =============================================================================
# picture.py    PNG of a GDS with the kit's layer colours
# =============================================================================

import os

import pya

gds = globals()["gds"]
png = globals()["png"]

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(png, 1200, 900)
