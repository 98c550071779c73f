# Adds EXTBlock (111/0) over the rppd bodies of a GDS that Magic wrote, in place:
# klayout -zz -rd gds=FILE -rd cell=CELL -r primitives/lib/extblock.py

import klayout.db as db

layout = db.Layout()
layout.read(gds)
top = layout.cell(cell)
if top is None:
    raise RuntimeError(f"no cell {cell} in {gds}")

poly = db.Region(top.begin_shapes_rec(layout.layer(5, 0)))
marker = db.Region(top.begin_shapes_rec(layout.layer(128, 0)))
# Magic writes a body on PolyRes alone and its heads on GatPoly
resistors = (poly.interacting(marker) + marker).merged()

# each resistor enclosed by 0.18 um (Rppd.d), and gaps under the 0.31 um EXTBlock space
# (EXTB.b) closed, as Magic's own rule would
block = resistors.sized(180).sized(155).sized(-155)
top.shapes(layout.layer(111, 0)).insert(block)
layout.write(gds)
print(f"extblock: {resistors.count()} resistors")
