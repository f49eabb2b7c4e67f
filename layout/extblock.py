# ==============================================================================
# extblock.py  add EXTBlock over rppd bodies in Magic's GDS
# ==============================================================================

import sys

import klayout.db as db

POLY, POLYRES, EXTBLOCK = (5, 0), (128, 0), (111, 0)

# Magic leaves EXTBlock out of its GDS, so the kit's decks would not see the
# rppd as a resistor. It is drawn here over the body and its contact heads,
# 0.18 um wider, as the kit's own PCell does.
for path in sys.argv[1:]:
    layout = db.Layout()
    layout.read(path)
    poly, polyres, extblock = (layout.layer(*pair) for pair in (POLY, POLYRES, EXTBLOCK))
    for cell in layout.each_cell():
        body = db.Region(cell.shapes(polyres))
        if body.is_empty():
            continue
        heads = db.Region(cell.shapes(poly)).interacting(body)
        cover = (body + heads).merged().sized(int(round(0.18 / layout.dbu)))
        cell.shapes(extblock).clear()
        cell.shapes(extblock).insert(cover)
    layout.write(path)
