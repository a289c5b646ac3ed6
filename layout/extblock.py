import sys

import klayout.db as db

POLY_RESISTOR = (128, 0)
EXTBLOCK = (111, 0)

source, target, top = sys.argv[1:4]
layout = db.Layout()
layout.read(source)
cell = layout.cell(top)

# Magic writes rppd without EXTBlock, so it is drawn here over each resistor body.
bodies = db.Region(cell.begin_shapes_rec(layout.layer(*POLY_RESISTOR)))
block = bodies.sized(int(0.18 / layout.dbu)).merged()
cell.shapes(layout.layer(*EXTBLOCK)).insert(block)
layout.write(target)
