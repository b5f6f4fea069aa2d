#!/usr/bin/env python3
"""Render build/gds/lna_core.gds to doc/lna_core.png with KLayout's layer colours for the kit."""
import os
import sys

import klayout.lay as lay

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
gds = os.path.join(root, "build", "gds", "lna_core.gds")
png = os.path.join(root, "doc", "lna_core.png")
colours = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.load_layer_props(colours)
view.max_hier()
view.zoom_fit()

# Cuts are drawn as thousands of squares; hiding them keeps the picture readable and the file small.
hidden = {(66, 44), (67, 44), (68, 44), (69, 44), (95, 20), (93, 44), (94, 20)}
for layer in view.each_layer():
    if (layer.source_layer, layer.source_datatype) in hidden:
        layer.visible = False
view.save_image(png, int(sys.argv[1]) if len(sys.argv) > 1 else 1600, 1000)
