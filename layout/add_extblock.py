"""Adds EXTBlock (111/0) around every rppd body, which Magic does not write: add_extblock.py GDS CELL."""
import sys

import klayout.db as db

path, top_name = sys.argv[1], sys.argv[2]
layout = db.Layout()
layout.read(path)
top = layout.cell(top_name)

def region(layer, datatype):
    return db.Region(top.begin_shapes_rec(layout.layer(layer, datatype)))

# Poly of each resistor, head to head, grown by the kit's 0.18 um enclosure
marker = region(128, 0)
bodies = (region(5, 0) + marker).merged().interacting(marker)
block = bodies.sized(int(round(0.18 / layout.dbu))).merged()
top.shapes(layout.layer(111, 0)).insert(block)

layout.write(path)
print(f"{path}: EXTBlock on {bodies.count()} rppd bodies")
