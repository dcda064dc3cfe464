#!/usr/bin/env python3
"""Draws a GDS cell as a PNG with the PDK's layer colours (run with $PYTHON_EXE, which has klayout)."""

import os
import sys

import klayout.lay as lay

if len(sys.argv) != 3:
    sys.exit("usage: layout_png.py CELL.gds OUT.png")
gds, png = sys.argv[1:]
if not os.path.isfile(gds):
    sys.exit(f"layout_png: no layout {gds}")
properties = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

view = lay.LayoutView()
view.load_layout(gds)
view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")

# well and implant layers hide the devices at this scale
hidden = {"nwell", "pwell", "nsdm", "psdm", "lvtn", "hvtp", "npc", "areaid", "pwelliso", "capm", "poly.res", "rpm", "urpm"}
layer = view.begin_layers()
while not layer.at_end():
    properties_node = layer.current()
    name = properties_node.name.lower()
    if any(word in name for word in hidden):
        properties_node.visible = False
    layer.next()

view.save_image(png, 900, 740)
print(f"wrote {png}")
