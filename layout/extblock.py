"""Adds EXTBlock (111/0) over every rppd, which Magic leaves out of its GDS."""

import sys

import klayout.db as db

source, target = sys.argv[1:3]
layout = db.Layout()
layout.read(source)
top = layout.top_cell()


def region(number):
    return db.Region(top.begin_shapes_rec(layout.layer(number, 0)))


bodies = region(128)
if bodies.is_empty():
    sys.exit(f"{source} holds no rppd body (128/0)")
covers = (region(14) + region(28)).merged().interacting(bodies)
top.shapes(layout.layer(111, 0)).insert(db.Region([db.Polygon(one.bbox()) for one in covers.each()]))
layout.write(target)
