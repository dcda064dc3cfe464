#!/usr/bin/env python3
"""Draws GDS cells side by side as a PNG with the PDK's layer colours (run with $PYTHON_EXE, which has klayout)."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

GAP_UM = 8.0
LABEL_LAYER = (68, 5)

if len(sys.argv) < 3:
    sys.exit("usage: layout_png.py OUT.png CELL.gds [CELL.gds ...]")
png, sources = sys.argv[1], sys.argv[2:]
missing = [gds for gds in sources if not os.path.isfile(gds)]
if missing:
    sys.exit(f"layout_png: no layout {', '.join(missing)}")
properties = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

# every cell's hierarchy copied into one layout, in a row along x with its name below it
combined = db.Layout()
combined.dbu = 0.001
top = combined.create_cell("leaves")
label = combined.layer(*LABEL_LAYER)
x = 0.0
for gds in sources:
    source = db.Layout()
    source.read(gds)
    source_top = source.top_cell()
    copy = combined.create_cell(source_top.name)
    copy.copy_tree(source_top)
    box = copy.dbbox()
    top.insert(db.DCellInstArray(copy.cell_index(), db.DTrans(x - box.left, -box.bottom)))
    top.shapes(label).insert(db.DText(source_top.name, db.DTrans(x, -3.0)))
    x += box.width() + GAP_UM

view = lay.LayoutView()
view.show_layout(combined, False)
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

view.save_image(png, 1400, 460 if len(sources) > 1 else 740)
print(f"wrote {png}")
