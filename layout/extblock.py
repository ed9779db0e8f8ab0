# =============================================================================
# extblock.py  Adds EXTBlock over the rppd bodies that Magic writes
# =============================================================================
# Magic writes rppd without EXTBlock (111/0), and without it the kit's decks
# see no resistor. Each cell that holds PolyRes (128/0) gets EXTBlock over
# its resistor's pSD, as the kit's PCell draws it.

import sys

import klayout.db as db

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
polyres = layout.layer(128, 0)
psd = layout.layer(14, 0)
extblock = layout.layer(111, 0)

for cell in layout.each_cell():
    body = db.Region(cell.shapes(polyres))
    if body.is_empty():
        continue
    cover = db.Region(cell.shapes(psd)).interacting(body)
    cell.shapes(extblock).insert((cover if not cover.is_empty() else body).merged())

layout.write(path)
