# ----------------------------------------------------------------------------
# pcell_as_thicket.py : the kit's PCell written as a thicket view
# ----------------------------------------------------------------------------

import os
import re
import sys

import pya

text = open(description).read()
# first of each key: the cell's name, then the device's fields
values = {}
for key in ("name", "type", "w", "l", "fingers"):
    found = re.search(rf'^{key} *= *"?([^"\n]*)"?$', text, re.M)
    if found is None:
        print(f"pcell_as_thicket: {description}: no {key}", file=sys.stderr)
        sys.exit(1)
    values[key] = found[1]

stream = pya.Layout()
stream.dbu = 0.001
device = stream.create_cell(values["type"], "SG13_dev", {"w": values["w"] + "u", "l": values["l"] + "u", "ng": values["fingers"]})
if device is None:
    print("pcell_as_thicket: library SG13_dev not loaded", file=sys.stderr)
    sys.exit(1)

# the cell is placed off the origin, to show that the comparison aligns it
top = stream.create_cell(values["name"])
top.insert(pya.CellInstArray(device.cell_index(), pya.Trans(1234, -5678)))
top.flatten(True)
os.makedirs(os.path.dirname(gds), exist_ok=True)
stream.write(gds)
