# Generates doc/core_layout.png, a plot of build/core.gds: python3 doc/core_layout.py [GDS [PNG]]
import os
import sys

import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/core.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/core_layout.png"
layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = lay.LayoutView()
view.load_layout(gds, 0)
if os.path.exists(layers):
    view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()

# Magic's own top-level tap density marker covers most of the array
for layer in view.each_layer():
    if layer.source.startswith("81/14"):
        layer.visible = False

# no grid or text at this scale: they only add noise and bytes
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.set_config("background-color", "#ffffff")
view.save_image(png, 1200, 900)
