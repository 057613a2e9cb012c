# ----------------------------------------------------------------------------
# pcell_as_thicket.py : the kit's PCells written as thicket views
# ----------------------------------------------------------------------------

# All views are written in one KLayout run, ahead of the check. Started once
# for each device, KLayout with the kit loaded would take about 100 s.

import ast
import os
import sys

import pya

LIBRARY = "SG13_dev"
OFFSET  = pya.Trans(1234, -5678)


def fail(message):
    print(f"pcell_as_thicket: {message}", file=sys.stderr)
    sys.stderr.flush()
    sys.exit(1)


# arguments
check, views = globals().get("check"), globals().get("views")
if not check or not views:
    fail("pass -rd check=PATH -rd views=DIR")

# sizes of the check
try:
    tree = ast.parse(open(check).read())
except (OSError, SyntaxError) as error:
    fail(f"{check}: unreadable: {error}")
sizes = [ast.literal_eval(node.value) for node in tree.body
         if isinstance(node, ast.Assign) and any(getattr(target, "id", None) == "SIZES" for target in node.targets)]
if len(sizes) != 1:
    fail(f"{check}: SIZES assigned {len(sizes)} times, not once")

# one view for each size and type
os.makedirs(views, exist_ok=True)
for w, l, fingers in sizes[0]:
    for mos in ("nmos", "pmos"):
        # The name copies the cell name of checks/pcell_peer.py. When the
        # check names its cells otherwise, the stand-in finds no view and fails.
        name = f"peer_{mos}_w{w}_l{l}_f{fingers}".replace(".", "p")

        stream = pya.Layout()
        stream.dbu = 0.001
        device = stream.create_cell(mos, LIBRARY, {"w": f"{w}u", "l": f"{l}u", "ng": str(fingers)})
        if device is None:
            fail(f"library {LIBRARY} not loaded")

        # placed off the origin, which the comparison must undo
        top = stream.create_cell(name)
        top.insert(pya.CellInstArray(device.cell_index(), OFFSET))
        top.flatten(True)
        stream.write(os.path.join(views, f"{name}.gds"))
