# ------------------------------------------------------------------------
# psd_of.py    prints a cell's merged pSD polygons in nm
# ------------------------------------------------------------------------

import sys

import klayout.db as db

layout = db.Layout()
layout.read(sys.argv[1])
top = layout.cell(sys.argv[2])
region = db.Region(top.begin_shapes_rec(layout.layer(14, 0))).merged()
for polygon in region.each():
    print(",".join(str(point.x) + "," + str(point.y) for point in polygon.each_point_hull()))
