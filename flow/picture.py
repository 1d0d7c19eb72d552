# =============================================================================
# picture.py    Small PNG of the routed cdc_ctrl
# =============================================================================

import os

import pya

gds = globals()["gds"]
png = globals()["png"]
size = int(globals().get("size", "480"))

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp"))

# Routing layers only, so that the image stays small
shown = {"Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"}
layers = view.begin_layers()
while not layers.at_end():
    node = layers.current()
    node.visible = any(node.name.startswith(name + ".drawing") or node.name == name for name in shown)
    layers.next()

view.max_hier()
view.zoom_fit()
view.save_image(png, size, size)
