# EXTBlock over rppd
import sys

import klayout.db as db

# Magic writes no EXTBlock (111/0) for rppd, and without it the kit's decks see no resistor.
# Add it wherever pSD (14/0) covers a PolyRes body (128/0), as the kit's rppd PCell draws it.
if len(sys.argv) != 2:
    sys.exit("usage: add_extblock.py LAYOUT.gds")
path = sys.argv[1]
layout = db.Layout()
layout.read(path)
top = layout.top_cell()
psd = db.Region(top.begin_shapes_rec(layout.layer(14, 0)))
bodies = db.Region(top.begin_shapes_rec(layout.layer(128, 0)))
blocks = psd.interacting(bodies)
top.shapes(layout.layer(111, 0)).insert(blocks)
layout.write(path)
print(f"add_extblock: {blocks.count()} EXTBlock shapes over {bodies.count()} rppd bodies in {path}")
