"""Generates doc/rowel_pixel_layout.png from build/gds/rowel_pixel.gds."""
import os
import sys

import klayout.db as db
import klayout.lay as lay

GDS = sys.argv[1] if len(sys.argv) > 1 else "build/gds/rowel_pixel.gds"
PNG = sys.argv[2] if len(sys.argv) > 2 else "doc/rowel_pixel_layout.png"
LYP = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(GDS)
view.load_layer_props(LYP)
view.max_hier()

# Fills would hide the devices under the capacitors, so MIM and the upper metals are outlines.
outline = {(36, 0): 3, (126, 0): 1, (67, 0): 1, (129, 0): 1, (125, 0): 1, (66, 0): 1}
hidden = {(44, 0), (51, 0), (63, 0), (14, 0), (32, 0), (40, 0)}
for node in view.each_layer():
    key = (node.source_layer, node.source_datatype)
    if key in outline:
        node.dither_pattern = 1
        node.width = outline[key]
    if key in hidden or node.source_datatype not in (0, 25):
        node.visible = False

view.zoom_fit()
view.save_image(PNG, 900, 900)
print(PNG, os.path.getsize(PNG), "bytes")
