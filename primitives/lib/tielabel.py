# Adds the kit's tie label to a ring cell's GDS, in place:
# klayout -zz -rd gds=CELL.gds -rd text=sub! -rd x=UM -rd y=UM -r tielabel.py
# The kit's LVS deck makes a ptap1 of Substrate under a "sub!" text, and an ntap1 of an n-well under
# a "well" text, on the TEXT layer (63/0), which Magic never writes.

import sys
import klayout.db as db

try:
    path = gds
    label = text
    point = (float(x), float(y))
except NameError as missing:
    sys.exit(f"tielabel: {missing}")
if label not in ("sub!", "well"):
    sys.exit(f"tielabel: unknown tie label {label}")

layout = db.Layout()
layout.read(path)
tops = layout.top_cells()
if len(tops) != 1:
    sys.exit(f"tielabel: {path} has {len(tops)} top cells")
top = tops[0]
position = db.DTrans(db.DVector(*point))
top.shapes(layout.layer(63, 0)).insert(db.DText(label, position))
layout.write(path)
