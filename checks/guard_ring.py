# ----------------------------------------------------------------------------
# guard_ring.py : MOS gates inside closed guard rings on their supply
# ----------------------------------------------------------------------------

import os
import sys
import xml.etree.ElementTree as ElementTree

import pya

NAME = "guard_ring"
LYP  = os.path.join("ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

# conductors from Metal1 up, each via between its neighbours
METALS         = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
VIAS           = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]
LABEL_PURPOSES = ["drawing", "pin", "text", "label"]
BASE           = ["Activ", "GatPoly", "pSD", "NWell", "Cont"]

# gaps up to twice this width are reported as a ring with a gap
GAP_CLOSE_UM = 1.0

# exit status
FAIL       = 1
CANNOT_RUN = 2


class Refusal(Exception):
    pass


def say(line):
    print(f"{NAME}: {line}", flush=True)


# ============================================================================
# Kit layers
# ============================================================================

def needed_layers():
    names = [f"{layer}.drawing" for layer in BASE + VIAS]
    for metal in METALS:
        names += [f"{metal}.{purpose}" for purpose in LABEL_PURPOSES]
    return names


def read_lyp(path):
    """{NAME.PURPOSE: (layer, datatype)} of the layer properties file."""
    try:
        root = ElementTree.parse(path).getroot()
    except OSError as error:
        raise Refusal(f"{path}: cannot read the kit's layer file ({error.strerror})")
    except ElementTree.ParseError as error:
        raise Refusal(f"{path}: the kit's layer file is not XML ({error})")
    layers = {}
    for block in root.iter("properties"):
        name, source = block.findtext("name"), block.findtext("source")
        if not name or not source:
            continue
        spec = source.split("@")[0].strip()
        number, _, datatype = spec.partition("/")
        try:
            layers.setdefault(name.strip(), (int(number), int(datatype)))
        except ValueError:
            continue
    missing = [name for name in needed_layers() if name not in layers]
    if missing:
        raise Refusal(f"{path}: layer {', '.join(missing)} not in the kit's layer file")
    return layers


def lyp_path():
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise Refusal("PDK_ROOT is not set; point it at the folder that holds ihp-sg13g2")
    return os.path.join(root, LYP)


# ============================================================================
# Shapes
# ============================================================================

class Shapes:
    """Flat shapes of one top cell, by kit layer name."""

    def __init__(self, layout, top, layers):
        self.layout, self.top, self.dbu = layout, top, layout.dbu
        self.index = {}
        for name, (number, datatype) in layers.items():
            found = layout.find_layer(number, datatype)
            if found is not None:
                self.index[name] = found

    def region(self, name):
        if name not in self.index:
            return pya.Region()
        region = pya.Region(self.top.begin_shapes_rec(self.index[name]))
        region.merge()
        return region

    def texts(self, name):
        if name not in self.index:
            return pya.Texts()
        return pya.Texts(self.top.begin_shapes_rec(self.index[name]))

    def named_polygons(self, name):
        """(polygon, device name or None) of each shape, in the top cell's frame."""
        found = []
        if name not in self.index:
            return found
        cursor = self.top.begin_shapes_rec(self.index[name])
        while not cursor.at_end():
            shape = cursor.shape()
            if shape.is_box() or shape.is_polygon() or shape.is_path():
                # device name in GDS property 1
                device = shape.property(1)
                if device is None:
                    device = shape.property("1")
                polygon = shape.polygon.transformed(cursor.trans())
                found.append((polygon, None if device is None else str(device)))
            cursor.next()
        return found


def read_gds(path):
    if not os.path.isfile(path):
        raise Refusal("cannot read: no such file")
    layout = pya.Layout()
    try:
        layout.read(path)
    except Exception as error:
        detail = str(error).strip().splitlines()[0] if str(error).strip() else type(error).__name__
        raise Refusal(f"cannot read as GDS: {detail}")
    if layout.cells() == 0 or not layout.top_cells():
        raise Refusal("holds no cell")
    return layout


# ============================================================================
# Rings
# ============================================================================

class Ring:
    """Merged tap shape with at least one hole."""

    def __init__(self, kind, polygon):
        self.kind = kind
        self.region = pya.Region(polygon)
        self.holes = []
        for number in range(polygon.holes()):
            hole = pya.Polygon(list(polygon.each_point_hole(number)))
            self.holes.append(pya.Region(hole))
        self.names = None      # labels of its net, None when Metal1 does not contact it

    def encloses(self, gate):
        return any(not gate.inside(hole).is_empty() for hole in self.holes)

    def hole_area(self, gate):
        return min(hole.area() for hole in self.holes if not gate.inside(hole).is_empty())


class Nets:
    """Metal connectivity and labels, followed up from the contacts of a tap shape."""

    def __init__(self, shapes):
        self.cont = shapes.region("Cont.drawing")
        self.metals = [shapes.region(f"{metal}.drawing") for metal in METALS]
        self.vias = [shapes.region(f"{via}.drawing") for via in VIAS]
        self.labels = []
        for metal in METALS:
            texts = pya.Texts()
            for purpose in LABEL_PURPOSES:
                texts += shapes.texts(f"{metal}.{purpose}")
            self.labels.append(texts)

    def names(self, tap):
        """Labels on the net of a tap shape, or None when no Metal1 contacts it."""
        contacts = self.cont.interacting(tap)
        reached = [pya.Region() for _ in self.metals]
        reached[0] = self.metals[0].interacting(contacts)
        if reached[0].is_empty():
            return None

        # grow through the vias until no metal is added
        count = -1
        while count != sum(region.count() for region in reached):
            count = sum(region.count() for region in reached)
            for level, via in enumerate(self.vias):
                up = self.metals[level + 1].interacting(via.interacting(reached[level]))
                down = self.metals[level].interacting(via.interacting(reached[level + 1]))
                reached[level + 1] = (reached[level + 1] + up).merged()
                reached[level] = (reached[level] + down).merged()

        # a label names the metal under its point
        names = set()
        for texts, region in zip(self.labels, reached):
            if not region.is_empty():
                names.update(text.string.strip() for text in texts.interacting(region).each())
        return names


def taps(shapes):
    activ, psd, nwell = shapes.region("Activ.drawing"), shapes.region("pSD.drawing"), shapes.region("NWell.drawing")
    poly = shapes.region("GatPoly.drawing")

    # p+ outside NWell, n+ inside, neither under gate poly
    ptap = ((activ & psd) - nwell) - poly
    ntap = ((activ - psd) & nwell) - poly
    return {"p": ptap, "n": ntap}


def find_rings(tap_regions, nets):
    rings = []
    for kind, region in tap_regions.items():
        for polygon in region.each():
            if polygon.holes() > 0:
                ring = Ring(kind, polygon)
                ring.names = nets.names(ring.region)
                rings.append(ring)
    return rings


def near_gap(tap, gate, close):
    """True when tap diffusion almost surrounds the gate."""
    box = gate.bbox()

    # one tap shape whose box holds the gate
    for polygon in tap.each():
        if polygon.bbox().contains(box.p1) and polygon.bbox().contains(box.p2):
            return True

    # a hole round the gate once gaps up to 2 * close are shut
    for polygon in tap.sized(close).each():
        for number in range(polygon.holes()):
            hole = pya.Region(pya.Polygon(list(polygon.each_point_hole(number))))
            if not gate.inside(hole).is_empty():
                return True
    return False


# ============================================================================
# Gates
# ============================================================================

def gate_text(kind, gate, names, dbu):
    box = gate.bbox()
    name = ",".join(names) if names else "(unnamed)"
    corners = ", ".join(f"{v * dbu:.3f}" for v in (box.left, box.bottom))
    far = ", ".join(f"{v * dbu:.3f}" for v in (box.right, box.top))
    return f"{kind} gate {name} at ({corners}; {far}) um"


def net_text(names):
    return ", ".join(sorted(names))


def judge(gate, mos, rings, tap, supply, close):
    """None when the gate lies in a closed ring on its supply, else the reason."""
    diffusion = "p" if mos == "nmos" else "n"
    around = [ring for ring in rings if ring.kind == diffusion and ring.encloses(gate)]
    want = f"not inside a closed {diffusion}+ ring on {supply}"

    # on the supply only when that is the net's one label
    if any(ring.names == {supply} for ring in around):
        return None

    if not around:
        if near_gap(tap, gate, close):
            return f"{want}: the {diffusion}+ ring around it has a gap"
        return f"{want}: no {diffusion}+ ring around it"

    # innermost ring gives the reason
    ring = min(around, key=lambda r: r.hole_area(gate))
    closed = f"the closed {diffusion}+ ring around it"
    if ring.names is None:
        return f"{want}: {closed} is not contacted on Metal1"
    if not ring.names:
        return f"{want}: {closed} carries no net label"
    if supply in ring.names:
        return f"{want}: {closed} is on {net_text(ring.names)}, shorted to {supply}"
    return f"{want}: {closed} is on {net_text(ring.names)}, the wrong net"


def check_cell(layout, top, layers, vss, vdd):
    """Report lines of one top cell, and whether it passes."""
    shapes = Shapes(layout, top, layers)
    activ, nwell = shapes.region("Activ.drawing"), shapes.region("NWell.drawing")
    poly_shapes = shapes.named_polygons("GatPoly.drawing")
    gates = (shapes.region("GatPoly.drawing") & activ).merged()
    cell = top.name
    if gates.is_empty():
        say(f"{cell}: holds no gate (GatPoly over Activ), so nothing is enclosed")
        return False

    nets = Nets(shapes)
    tap_regions = taps(shapes)
    rings = find_rings(tap_regions, nets)
    close = int(round(GAP_CLOSE_UM / shapes.dbu))

    failed = 0
    total = 0
    for polygon in sorted(gates.each(), key=lambda p: (p.bbox().bottom, p.bbox().left)):
        total += 1
        gate = pya.Region(polygon)
        names = sorted({name for poly, name in poly_shapes
                        if name and poly.bbox().overlaps(polygon.bbox()) and not (pya.Region(poly) & gate).is_empty()})

        # pmos inside NWell, nmos outside
        in_well = not (gate & nwell).is_empty()
        out_well = not (gate - nwell).is_empty()
        if in_well and out_well:
            say(f"{cell}: {gate_text('mos', gate, names, shapes.dbu)} lies partly in NWell, so it is neither nmos nor pmos")
            failed += 1
            continue
        mos = "pmos" if in_well else "nmos"
        supply = vdd if in_well else vss

        reason = judge(gate, mos, rings, tap_regions["n" if in_well else "p"], supply, close)
        if reason:
            say(f"{cell}: {gate_text(mos, gate, names, shapes.dbu)} is {reason}")
            failed += 1

    if failed:
        say(f"{cell}: {failed} of {total} gates not enclosed")
        return False
    noun = "gate" if total == 1 else "gates"
    say(f"{cell}: {total} {noun} enclosed")
    return True


# ============================================================================
# Main
# ============================================================================

def argument(name, default=None):
    value = globals().get(name, default)
    return default if value is None else str(value)


def main():
    files = argument("gds", "").split()
    vss, vdd = argument("vss", "VSS").strip(), argument("vdd", "VDD").strip()
    try:
        if not files:
            raise Refusal("no GDS file given; pass -rd gds=\"FILE ...\"")
        if not vss or not vdd:
            raise Refusal("the supply names vss and vdd may not be empty")
        layers = read_lyp(lyp_path())
    except Refusal as refusal:
        say(str(refusal))
        return CANNOT_RUN

    status = 0
    for path in files:
        try:
            layout = read_gds(path)
        except Refusal as refusal:
            say(f"{path}: {refusal}")
            status = max(status, CANNOT_RUN)
            continue
        for top in sorted(layout.top_cells(), key=lambda c: c.name):
            if not check_cell(layout, top, layers, vss, vdd):
                status = max(status, FAIL)
    return status


try:
    _status = main()
except Exception as _error:
    say(f"the check could not run: {type(_error).__name__}: {_error}")
    _status = CANNOT_RUN
sys.stdout.flush()

# Only an integer is passed to sys.exit. KLayout turns an uncaught exception
# into status 1 but exits 0 on sys.exit("text") or sys.exit(True).
sys.exit(int(_status))
