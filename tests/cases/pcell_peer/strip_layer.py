# ----------------------------------------------------------------------------
# strip_layer.py : remove one layer from a GDS, in place
# ----------------------------------------------------------------------------

# The stream is rewritten record by record in plain Python. KLayout would need
# about two seconds to start, once for each device of the check.

import struct
import sys

ELEMENTS = {0x08, 0x09, 0x0A, 0x0B, 0x0C, 0x15, 0x2D}
SHAPES   = {0x08, 0x09, 0x0C, 0x2D}
LAYER    = 0x0D
PURPOSES = {0x0E, 0x16, 0x2E}
ENDEL    = 0x11
ENDLIB   = 0x04


def records(data):
    position = 0
    while position < len(data):
        if position + 4 > len(data):
            raise ValueError(f"record header cut off at byte {position}")
        length, kind = struct.unpack_from(">HB", data, position)
        if length < 4 or position + length > len(data):
            raise ValueError(f"record of {length} bytes at byte {position}")
        yield kind, data[position : position + length]
        position += length

        # block padding after the library end
        if kind == ENDLIB:
            yield None, data[position:]
            return


def strip(data, layer, datatype):
    kept, element, removed = [], [], 0
    for kind, record in records(data):
        if not element and kind not in ELEMENTS:
            kept.append(record)
            continue

        if kind in ELEMENTS:
            element, shape, number, purpose = [record], kind in SHAPES, None, None
            continue

        element.append(record)
        if kind == LAYER:
            number = struct.unpack_from(">h", record, 4)[0]
        elif kind in PURPOSES:
            purpose = struct.unpack_from(">h", record, 4)[0]
        elif kind == ENDEL:
            if shape and (number, purpose) == (layer, datatype):
                removed += 1
            else:
                kept += element
            element = []

    if element:
        raise ValueError("stream ends inside an element")
    return b"".join(kept), removed


def main():
    if len(sys.argv) != 3:
        print("usage: strip_layer.py GDS LAYER/DATATYPE", file=sys.stderr)
        return 2
    gds, layer = sys.argv[1:]
    number, datatype = (int(part) for part in layer.split("/"))

    try:
        with open(gds, "rb") as file:
            data, removed = strip(file.read(), number, datatype)
    except (OSError, ValueError) as error:
        print(f"strip_layer: {gds}: {error}", file=sys.stderr)
        return 1
    if not removed:
        print(f"strip_layer: {gds} holds no layer {layer}", file=sys.stderr)
        return 1

    with open(gds, "wb") as file:
        file.write(data)
    return 0


sys.exit(main())
