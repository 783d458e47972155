import sys

import klayout.db as db

path, top_name = sys.argv[1:3]
layout = db.Layout()
layout.read(path)
top = layout.cell(top_name)
poly, body, block_layer = layout.layer(5, 0), layout.layer(128, 0), layout.layer(111, 0)
grow, close = round(0.18 / layout.dbu), round(0.155 / layout.dbu)

# Magic's own rule: the resistor's poly (heads on 5/0, body on 128/0) grown by 0.18 um, in the unit for its extraction
units = [cell for cell in layout.each_cell() if cell.name.startswith("rppd_")]
if not units:
    sys.exit(f"{path}: no rppd unit")
for unit in units:
    unit.shapes(block_layer).insert((db.Region(unit.shapes(poly)) + db.Region(unit.shapes(body))).merged().sized(grow))

# and in the top cell across neighbours, with gaps under 0.31 um closed
row = db.Region(top.begin_shapes_rec(block_layer))
top.shapes(block_layer).insert(row.merged().sized(close).sized(-close))
layout.write(path)
