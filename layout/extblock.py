"""EXTBlock over poly resistors"""

import sys

import klayout.db as db

if len(sys.argv) != 2:
    sys.exit("usage: extblock.py LAYOUT.gds")
path = sys.argv[1]

layout = db.Layout()
layout.read(path)
top = layout.top_cell()

# Find each resistor as its poly heads joined to the PolyRes body
polyres = db.Region(top.begin_shapes_rec(layout.layer(128, 0)))
poly = db.Region(top.begin_shapes_rec(layout.layer(5, 0)))
bodies = (poly + polyres).merged().interacting(polyres)

# Cover it with 0.2 um to spare (Rppd.d asks for 0.18 um)
margin = int(round(0.2 / layout.dbu))
block = bodies.sized(margin).merged()
top.shapes(layout.layer(111, 0)).insert(block)
layout.write(path)
print(f"{path}: EXTBlock over {bodies.count()} resistors")
