# ------------------------------------------------------------------------
# make_case.py    test GDS for implants.py, as Magic writes it
# ------------------------------------------------------------------------

import sys

import klayout.db as db

layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell("tcase")
activ, psd = layout.layer(1, 0), layout.layer(14, 0)

# P+ Activ under Magic's pSD, N+ Activ beside it
cell.shapes(activ).insert(db.Box(100, 100, 400, 400))
cell.shapes(psd).insert(db.Box(70, 70, 430, 430))
cell.shapes(activ).insert(db.Box(1000, 100, 1300, 400))

layout.write(sys.argv[1])
