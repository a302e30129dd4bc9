# Test layout writer
import sys

import klayout.db as db

# Shapes are [CELL/]LAYER/DATATYPE:X1,Y1,X2,Y2 in um, placements CELL@X,Y; other cells sit below the top
if len(sys.argv) < 3:
    sys.exit("usage: draw_gds.py OUT.gds TOP [[CELL/]L/D:X1,Y1,X2,Y2 | CELL@X,Y] ...")
path, top_name = sys.argv[1:3]
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell(top_name)
cells = {top_name: top}


def cell(name):
    if name not in cells:
        cells[name] = layout.create_cell(name)
    return cells[name]


for token in sys.argv[3:]:
    if "@" in token:
        name, at = token.split("@")
        x, y = (float(value) for value in at.split(","))
        top.insert(db.DCellInstArray(cell(name).cell_index(), db.DTrans(x, y)))
        continue
    where, corners = token.split(":")
    parts = where.split("/")
    owner = cell(parts[0]) if len(parts) == 3 else top
    layer = layout.layer(int(parts[-2]), int(parts[-1]))
    x1, y1, x2, y2 = (float(value) for value in corners.split(","))
    owner.shapes(layer).insert(db.DBox(x1, y1, x2, y2))
layout.write(path)
print(f"draw_gds: {path} with {len(sys.argv) - 3} shapes and placements")
