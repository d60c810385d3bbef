"""Adds the resistor layers that Magic does not write."""

# EXTBlock (111/0) over rhigh and rppd and nSD (7/0) over rhigh, both copied from their pSD
import sys

import klayout.db as db

layout = db.Layout()
layout.read(sys.argv[1])
psd = layout.layer(14, 0)
nsd = layout.layer(7, 0)
extblock = layout.layer(111, 0)
for cell in layout.each_cell():
    if cell.name.startswith(("rhigh", "rppd")):
        region = db.Region(cell.shapes(psd))
        cell.shapes(extblock).insert(region)
        if cell.name.startswith("rhigh"):
            cell.shapes(nsd).insert(region)
layout.write(sys.argv[1])
