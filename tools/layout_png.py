#!/usr/bin/env python3
"""Layout snapshot"""

import os
import sys

import klayout.lay as lay

# Read the arguments
if len(sys.argv) not in (3, 4):
    sys.exit("usage: layout_png.py LAYOUT.gds IMAGE.png [WIDTH]")
gds_path, png_path = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) == 4 else 1200

# Load the layout with the kit's colours
print(f"reading {gds_path}")
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds_path, 0)
layer_props = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                           "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
if os.path.exists(layer_props):
    view.load_layer_props(layer_props)
view.max_hier()

# Hide the cell boundary and the resistor blocking layer
hidden = {(189, 4), (111, 0)}
for props in view.each_layer():
    if (props.source_layer, props.source_datatype) in hidden:
        props.visible = False

# Frame the top cell with a small margin
box = view.cellview(0).cell.dbbox().enlarged(1.0, 1.0)
height = max(1, round(width * box.height() / box.width()))
view.save_image_with_options(png_path, width, height, 0, 1, 0, box, False)
print(f"wrote {png_path} ({width} x {height}, {os.path.getsize(png_path)} bytes)")
