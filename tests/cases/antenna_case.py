# ==============================================================================
# antenna_case.py  one NMOS gate with a Metal1 plate, for the antenna check
# ==============================================================================

# usage: $PYTHON_EXE tests/cases/antenna_case.py OUT.gds PLATE_UM
# The cell is named after the file. A 0.13 x 0.3 um gate with a 60 um plate has
# a Metal1 ratio near 92,000 against the kit's 200; a 0.3 um plate stays clean.

import sys

import klayout.db as db

ACTIV, GATPOLY, CONT, METAL1 = 1, 5, 6, 8

path, plate = sys.argv[1], float(sys.argv[2])
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell(path.rsplit("/", 1)[-1].rsplit(".", 1)[0])


def box(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(layer, 0)).insert(db.DBox(x1, y1, x2, y2))


box(ACTIV, 0.0, 0.0, 1.0, 0.3)
box(GATPOLY, 0.435, -0.5, 0.565, 1.2)
box(GATPOLY, 0.3, 1.2, 0.7, 1.6)
box(CONT, 0.42, 1.32, 0.58, 1.48)
box(METAL1, 0.35, 1.25, 0.35 + plate, 1.25 + plate)
layout.write(path)
