# One npn13G2 from the kit's PCell, flattened into a cell of its own for Magic to read:
# klayout -zz -rd nx=N -rd name=CELL -rd out=FILE.gds -r primitives/lib/npn13g2.py
import pya

layout = pya.Layout()
layout.technology_name = "sg13g2"
device = layout.create_cell("npn13G2", "SG13_dev", {"Nx": int(nx), "le": "0.9u", "we": "0.07u"})
if device is None:
    raise SystemExit("npn13g2.py: the kit's PCell library SG13_dev has no npn13G2")

top = layout.create_cell(name)
top.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
top.flatten(True)

options = pya.SaveLayoutOptions()
options.add_cell(top.cell_index())
layout.write(out, options)
