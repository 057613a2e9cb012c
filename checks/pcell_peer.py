# ----------------------------------------------------------------------------
# pcell_peer.py : mos primitive against the kit's SG13_dev PCells
# ----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys
import tempfile
import xml.etree.ElementTree as ElementTree

import pya

LIBRARY = "SG13_dev"
LYP     = "tech/sg13g2.lyp"
LAYERS  = ("Activ", "GatPoly", "Cont", "Metal1")
DBU     = 0.001

# total W (um), L (um) and fingers, each drawn as nmos and as pmos
SIZES = [
    (0.15,  0.13, 1),     # narrowest finger (KN1, KP1)
    (0.29,  0.13, 1),     # just under a contact with its enclosure
    (0.3,   0.13, 1),
    (0.3,   0.13, 2),     # mos_n_narrow M1
    (0.5,   0.13, 1),     # pass_pair_p M1
    (0.6,   0.13, 1),     # R1, MA of pass_pair_p
    (0.9,   0.13, 1),     # NS1
    (1.0,   0.13, 2),     # mos_n, mos_p
    (1.2,   0.13, 4),     # P1
    (1.35,  0.13, 1),     # PS1
    (1.44,  0.13, 2),     # NI
    (2.0,   0.13, 10),    # fingers under a contact with its enclosure
    (2.0,   0.3,  4),     # pair_n, pair_p
    (2.09,  0.13, 1),     # ND1, NG1
    (2.39,  0.13, 2),     # PI
    (3.455, 0.13, 1),     # PU1, PG1
    (5.0,   1.0,  1),     # wide
    (1.0,   5.0,  1),     # long
    (5.62,  0.13, 4),     # N1
    (6.0,   0.13, 4),     # N3
    (10.0,  0.13, 4),     # seven contacts in each column
    (2.0,   0.5,  2),     # MREF of mirror_n
    (4.0,   0.5,  4),     # MOUT of mirror_n
    (0.2,   0.13, 1),     # narrow finger
    (0.45,  0.15, 1),
    (0.74,  0.13, 2),
    (0.8,   0.13, 5),
    (1.7,   0.2,  2),
    (3.3,   0.45, 3),
    (7.5,   2.0,  5),
    (0.3,   10.0, 1),     # longest
]

# nmos in a p ring on VSS, pmos in an n ring on VDD
BULK = {"nmos": ("VSS", "ground", "p"), "pmos": ("VDD", "power", "n")}

DESCRIPTION = """\
[cell]
name = "{name}"
kit  = "ihp-sg13g2"
kind = "test"

[[pin]]
name      = "D"
direction = "inout"

[[pin]]
name      = "G"
direction = "input"

[[pin]]
name      = "S"
direction = "inout"

[[pin]]
name      = "{bulk}"
direction = "{direction}"

[[device]]
name = "M1"
type = "{mos}"
w = {w!r}
l = {l!r}
fingers = {fingers}
d = "D"
g = "G"
s = "S"
b = "{bulk}"

[[row]]
items = ["M1"]

[[guard]]
kind      = "ring"
diffusion = "{diffusion}"
net       = "{bulk}"
"""


class Refusal(Exception):
    pass


def stop(message):
    print(f"pcell_peer: {message}", file=sys.stderr)
    sys.stderr.flush()
    sys.exit(1)


def setting(name):
    value = globals().get(name)
    return value if isinstance(value, str) and value else None


# ============================================================================
# Kit
# ============================================================================

def kit_library():
    library = pya.Library.library_by_name(LIBRARY)
    if library is None:
        stop(f"library {LIBRARY} not found; KLAYOUT_PATH must name the kit's KLayout folder (libs.tech/klayout)")
    for mos in BULK:
        if library.layout().pcell_declaration(mos) is None:
            stop(f"library {LIBRARY} holds no PCell {mos}")
    return library


def kit_layers():
    """{NAME: (layer, datatype)} of the compared drawing layers, from the kit's layer file."""
    folders = [p for p in os.environ.get("KLAYOUT_PATH", "").split(os.pathsep) if p]
    files = [os.path.join(folder, LYP) for folder in folders if os.path.isfile(os.path.join(folder, LYP))]
    if not files:
        stop(f"no {LYP} under KLAYOUT_PATH")
    try:
        tree = ElementTree.parse(files[0])
    except (OSError, ElementTree.ParseError) as error:
        stop(f"{files[0]}: unreadable: {error}")

    found = {}
    for entry in tree.iter("properties"):
        name = (entry.findtext("name") or "").strip()
        source = re.search(r"(\d+)/(\d+)", entry.findtext("source") or "")
        if name.endswith(".drawing") and source:
            found.setdefault(name[: -len(".drawing")], set()).add((int(source[1]), int(source[2])))

    layers = {}
    for name in LAYERS:
        numbers = found.get(name, set())
        if len(numbers) != 1:
            stop(f"{files[0]}: {name}.drawing is listed {len(numbers)} times with distinct numbers, not once")
        layers[name] = numbers.pop()
    return layers


# ============================================================================
# Both sides
# ============================================================================

def regions_of(layout, cell, layers):
    regions = {}
    for name, (layer, datatype) in layers.items():
        # The shapes are copied into the region. A region built on a shape
        # iterator reads the layout lazily and is empty once the layout is freed.
        index = layout.find_layer(layer, datatype)
        region = pya.Region()
        if index is not None:
            region.insert(cell.begin_shapes_rec(index))
        if layout.dbu != DBU:
            region = region.transformed(pya.ICplxTrans(layout.dbu / DBU))
        regions[name] = region.merged()
    return regions


def pcell_regions(layers, mos, w, l, fingers):
    layout = pya.Layout()
    layout.dbu = DBU
    cell = layout.create_cell(mos, LIBRARY, {"w": f"{w}u", "l": f"{l}u", "ng": str(fingers)})
    if cell is None:
        raise Refusal(f"PCell {LIBRARY}.{mos} was not created")
    return regions_of(layout, cell, layers)


def thicket_regions(layers, thicket, work, mos, w, l, fingers):
    name = f"peer_{mos}_w{w}_l{l}_f{fingers}".replace(".", "p")
    bulk, direction, diffusion = BULK[mos]
    description = os.path.join(work, f"{name}.toml")
    out = os.path.join(work, name)
    with open(description, "w") as file:
        file.write(DESCRIPTION.format(name=name, mos=mos, w=float(w), l=float(l), fingers=fingers, bulk=bulk, direction=direction, diffusion=diffusion))

    try:
        run = subprocess.run([thicket, "build", description, "--out", out], capture_output=True, text=True)
    except OSError as error:
        raise Refusal(f"thicket did not start: {error}")
    if run.returncode != 0:
        reason = (run.stderr.strip().splitlines() or ["no message"])[-1]
        raise Refusal(f"thicket build failed (exit {run.returncode}): {reason}")

    gds = os.path.join(out, "gds", f"{name}.gds")
    if not os.path.isfile(gds):
        raise Refusal(f"no GDS at {gds}")
    layout = pya.Layout()
    try:
        layout.read(gds)
    except RuntimeError as error:
        raise Refusal(f"GDS {gds} unreadable: {str(error).splitlines()[0]}")
    cell = layout.cell(name)
    if cell is None:
        raise Refusal(f"GDS {gds} holds no cell {name}")
    return regions_of(layout, cell, layers)


# ============================================================================
# Comparison
# ============================================================================

def um(value):
    return f"{value * DBU:.3f}"


def compare(kit, peer):
    """One message for each layer that differs, empty when all agree."""
    kit_active = kit["Activ"].bbox()
    if kit_active.empty():
        return ["Activ: empty in the PCell"]

    # device active under GatPoly, not the ring's
    actives = peer["Activ"].overlapping(peer["GatPoly"])
    if actives.count() != 1:
        return [f"Activ: {actives.count()} actives under GatPoly in the thicket cell, not one"]
    shift = pya.Trans(kit_active.left - actives.bbox().left, kit_active.bottom - actives.bbox().bottom)

    # window of the PCell's four layers, gate end caps included
    footprint = pya.Box()
    for name in LAYERS:
        footprint += kit[name].bbox()

    # Metal1 is compared within the PCell's own Metal1 only. The thicket cell
    # runs a link from each column down to its Via1 pad through the band that
    # the PCell leaves empty below a narrow finger, and its gate pads lie above.
    messages = []
    for name in LAYERS:
        window = pya.Region(kit["Metal1"].bbox() if name == "Metal1" else footprint)
        ours = kit[name] & window
        theirs = peer[name].transformed(shift) & window
        if ours.is_empty() or theirs.is_empty():
            side = "PCell" if ours.is_empty() else "thicket cell"
            messages.append(f"{name}: empty in the {side} within the footprint")
            continue
        difference = ours ^ theirs
        if not difference.is_empty():
            first = min((p.bbox() for p in difference.each()), key=lambda box: (box.bottom, box.left, box.top, box.right))
            x0, y0 = first.left - kit_active.left, first.bottom - kit_active.bottom
            x1, y1 = first.right - kit_active.left, first.top - kit_active.bottom
            messages.append(f"{name}: XOR not empty, first at ({um(x0)}, {um(y0)}; {um(x1)}, {um(y1)}) um from the active's lower left")
    return messages


# ============================================================================
# Main
# ============================================================================

def main():
    kit_library()
    layers = kit_layers()

    thicket = setting("thicket")
    if thicket is None:
        stop("no thicket binary given (-rd thicket=PATH)")
    if not (os.path.isfile(thicket) and os.access(thicket, os.X_OK)):
        stop(f"thicket binary {thicket} not found or not executable")
    thicket = os.path.abspath(thicket)

    # -rd work=DIR keeps the descriptions and views
    work = setting("work")
    keep = work is not None
    if keep:
        os.makedirs(work, exist_ok=True)
    else:
        work = tempfile.mkdtemp(prefix="pcell_peer-")

    compared = failed = 0
    try:
        for w, l, fingers in SIZES:
            for mos in BULK:
                label = f"{mos} W={w} L={l} NG={fingers}"
                try:
                    messages = compare(pcell_regions(layers, mos, w, l, fingers), thicket_regions(layers, thicket, work, mos, w, l, fingers))
                except Refusal as refusal:
                    messages = [str(refusal)]
                compared += 1
                if messages:
                    failed += 1
                    for message in messages:
                        print(f"pcell_peer: {label}: {message}", file=sys.stderr)
                else:
                    print(f"pcell_peer: {label}: agrees")
                sys.stdout.flush()
                sys.stderr.flush()
    finally:
        if not keep:
            shutil.rmtree(work, ignore_errors=True)

    if failed:
        stop(f"{failed} of {compared} devices differ from the PCell ({len(SIZES)} sizes, nmos and pmos)")
    print(f"pcell_peer: {compared} devices agree with the PCell ({len(SIZES)} sizes, nmos and pmos)")


main()
