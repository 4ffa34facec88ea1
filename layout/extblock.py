# EXTBlock for rppd resistors

import sys

import klayout.db as db

# Magic leaves EXTBlock (111/0) out of its rppd cells, and reads a body back as rppd
# only under it. Add it over each body's PolyRes marker.
path = sys.argv[1]
layout = db.Layout()
layout.read(path)
polyres = layout.layer(128, 0)
extblock = layout.layer(111, 0)
count = 0
for cell in layout.each_cell():
    if not cell.name.startswith("rppd"):
        continue
    cell.shapes(extblock).insert(db.Region(cell.shapes(polyres)).merged())
    count += 1
layout.write(path)
print(f"extblock: {count} rppd cells in {path}")
