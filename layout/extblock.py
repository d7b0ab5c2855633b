# EXTBlock (111/0) over every rppd body (PolyRes, 128/0), which Magic does not write
import klayout.db as db

layout = db.Layout()
layout.read(gds)
top = layout.top_cell()
bodies = db.Region(top.begin_shapes_rec(layout.layer(128, 0)))
top.shapes(layout.layer(111, 0)).insert(bodies)
layout.write(gds)
