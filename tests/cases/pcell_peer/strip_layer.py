# ----------------------------------------------------------------------------
# strip_layer.py : remove one layer from a GDS, in place
# ----------------------------------------------------------------------------

import sys

import pya

number, datatype = (int(part) for part in layer.split("/"))
stream = pya.Layout()
stream.read(gds)
index = stream.find_layer(number, datatype)
if index is None:
    print(f"strip_layer: {gds} holds no layer {layer}", file=sys.stderr)
    sys.exit(1)
stream.clear_layer(index)
stream.write(gds)
