# ----------------------------------------------------------------------------
# amplifier.py : forms of the sense amplifier and their descriptions
# ----------------------------------------------------------------------------

import dataclasses
import json
import math
import re
import subprocess
import tempfile
import tomllib
from pathlib import Path

from . import wiring

ROOT    = Path(__file__).resolve().parent.parent
THICKET = ROOT / "target" / "release" / "thicket"

# The amplifier's GDS stays under 25 KB, so that the array's GDS can hold it
GDS_LIMIT = 25 * 1024

# Device: name, type, drain, gate, source, bulk
Device = tuple[str, str, str, str, str, str]


class FormError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Size:
    w:       float
    l:       float
    fingers: int


@dataclasses.dataclass(frozen=True)
class Form:
    name:    str
    about:   str
    devices: tuple[Device, ...]
    pairs:   tuple[tuple[str, str], ...]
    own:     tuple[str, ...]
    shield:  tuple[str, ...]
    apart:   tuple[tuple[str, str], ...]
    rows:    tuple[dict, ...]


# ============================================================================
# Sense core, common to every form
# ============================================================================

CORE = (
    ("R1", "pmos", "SA0",  "SAEN", "BL",   "VDD"),
    ("R2", "pmos", "SAB0", "SAEN", "BLB",  "VDD"),
    ("N1", "nmos", "SA0",  "SAB0", "TAIL", "VSS"),
    ("N2", "nmos", "SAB0", "SA0",  "TAIL", "VSS"),
    ("P1", "pmos", "SA0",  "SAB0", "VDD",  "VDD"),
    ("P2", "pmos", "SAB0", "SA0",  "VDD",  "VDD"),
    ("N3", "nmos", "TAIL", "SAEN", "VSS",  "VSS"),
)

GROUPS = (
    ("n_pair", ("N1", "N2"), "AB/BA", 1),
    ("p_pair", ("P1", "P2"), "AB/BA", 1),
    ("pass",   ("R1", "R2"), "AB",    1),
)

# ============================================================================
# Output stages
# ============================================================================

# Parts shared by the forms
INVERTERS = (
    ("NS1", "nmos", "S",     "SA0",   "VSS", "VSS"),
    ("NS2", "nmos", "SB",    "SAB0",  "VSS", "VSS"),
    ("PS1", "pmos", "S",     "SA0",   "VDD", "VDD"),
    ("PS2", "pmos", "SB",    "SAB0",  "VDD", "VDD"),
)
PULL_DOWNS = (
    ("ND1", "nmos", "OUT",   "S",     "Z1",  "VSS"),
    ("ND2", "nmos", "OUTB",  "SB",    "Z2",  "VSS"),
    ("NG1", "nmos", "Z1",    "SAEN",  "VSS", "VSS"),
    ("NG2", "nmos", "Z2",    "SAEN",  "VSS", "VSS"),
)
PULL_UPS = (
    ("PU1", "pmos", "OUTB",  "SA0",   "Q1",  "VDD"),
    ("PU2", "pmos", "OUT",   "SAB0",  "Q2",  "VDD"),
    ("PG1", "pmos", "Q1",    "SAENB", "VDD", "VDD"),
    ("PG2", "pmos", "Q2",    "SAENB", "VDD", "VDD"),
)
KEEPER = (
    ("KN1", "nmos", "OUT",   "OUTB",  "VSS", "VSS"),
    ("KN2", "nmos", "OUTB",  "OUT",   "VSS", "VSS"),
    ("KP1", "pmos", "OUTB",  "OUT",   "VDD", "VDD"),
    ("KP2", "pmos", "OUT",   "OUTB",  "VDD", "VDD"),
)
ENABLE = (
    ("NI",  "nmos", "SAENB", "SAEN",  "VSS", "VSS"),
    ("PI",  "pmos", "SAENB", "SAEN",  "VDD", "VDD"),
)

# Inverters make S and SB, which rise when SA0 or SAB0 falls. S pulls OUT
# down through ND1 and its SAEN device NG1, and SA0 pulls OUTB up through
# PU1 and its SAENB device PG1, so both outputs move at once. A weak
# cross-coupled pair holds the result while SAEN is low, when the gating
# devices are off and a write cannot reach the outputs.
PARALLEL = Form(
    name="parallel",
    about="both outputs driven at once, gated by SAEN and SAENB, weak keeper",
    devices=CORE + INVERTERS + PULL_DOWNS + PULL_UPS + KEEPER + ENABLE,
    pairs=(("BL", "BLB"), ("SA0", "SAB0"), ("OUT", "OUTB"), ("S", "SB"), ("Z1", "Z2"), ("Q1", "Q2")),
    own=("SAEN", "SAENB", "TAIL", "VDD", "VSS"),
    shield=("VDD",),
    apart=(("SAEN", "SAENB"),),
    rows=(
        {"centre": ["N3"]},
        {"centre": ["n_pair"]},
        {"centre": ["NI"], "left": ["NG1", "ND1", "KN1", "NS1"], "right": ["NG2", "ND2", "KN2", "NS2"]},
        {"centre": ["PI"], "left": ["PG1", "PU1", "KP1", "PS1"], "right": ["PG2", "PU2", "KP2", "PS2"]},
        {"centre": ["p_pair"]},
        {"centre": ["pass"]},
    ),
)

# The same outputs, with each pull-up driven by a NAND2 of S and SAEN in
# place of the SAENB device, so that the cell has no SAENB and no pull-up
# turns on while SA0 and SAB0 fall together at the start of a sense.
PARALLEL_NAND = Form(
    name="parallel_nand",
    about="both outputs driven at once, pull-ups through NAND2 of S and SAEN, no SAENB",
    devices=CORE + INVERTERS + (
        ("NA1", "nmos", "G1",   "S",    "W1",  "VSS"),
        ("NA2", "nmos", "G2",   "SB",   "W2",  "VSS"),
        ("NB1", "nmos", "W1",   "SAEN", "VSS", "VSS"),
        ("NB2", "nmos", "W2",   "SAEN", "VSS", "VSS"),
        ("PA1", "pmos", "G1",   "S",    "VDD", "VDD"),
        ("PA2", "pmos", "G2",   "SB",   "VDD", "VDD"),
        ("PB1", "pmos", "G1",   "SAEN", "VDD", "VDD"),
        ("PB2", "pmos", "G2",   "SAEN", "VDD", "VDD"),
    ) + PULL_DOWNS + (
        ("PU1", "pmos", "OUTB", "G1",   "VDD", "VDD"),
        ("PU2", "pmos", "OUT",  "G2",   "VDD", "VDD"),
    ) + KEEPER,
    pairs=(("BL", "BLB"), ("SA0", "SAB0"), ("OUT", "OUTB"), ("S", "SB"), ("G1", "G2"), ("Z1", "Z2"), ("W1", "W2")),
    own=("SAEN", "TAIL", "VDD", "VSS"),
    shield=("VDD",),
    apart=(),
    rows=(
        {"centre": ["N3"]},
        {"centre": ["n_pair"]},
        {"left": ["NG1", "ND1", "KN1", "NS1"], "right": ["NG2", "ND2", "KN2", "NS2"]},
        {"left": ["NB1", "NA1"], "right": ["NB2", "NA2"]},
        {"left": ["PU1", "KP1", "PS1", "PA1", "PB1"], "right": ["PU2", "KP2", "PS2", "PA2", "PB2"]},
        {"centre": ["p_pair"]},
        {"centre": ["pass"]},
    ),
)

# Pull-ups alone, gated by SAENB as in PARALLEL, with the keeper's NMOS
# pulling the other output down once the rising one passes its threshold
PMOS_SET = Form(
    name="pmos_set",
    about="pull-ups gated by SAENB, the keeper pulls the other output down",
    devices=CORE + PULL_UPS + KEEPER + ENABLE,
    pairs=(("BL", "BLB"), ("SA0", "SAB0"), ("OUT", "OUTB"), ("Q1", "Q2")),
    own=("SAEN", "SAENB", "TAIL", "VDD", "VSS"),
    shield=("VDD",),
    apart=(("SAEN", "SAENB"),),
    rows=(
        {"centre": ["N3"]},
        {"centre": ["n_pair"]},
        {"centre": ["NI"], "left": ["KN1"], "right": ["KN2"]},
        {"centre": ["PI"], "left": ["PG1", "PU1", "KP1"], "right": ["PG2", "PU2", "KP2"]},
        {"centre": ["p_pair"]},
        {"centre": ["pass"]},
    ),
)

# PARALLEL with a keeper of its own on each output in place of the
# cross-coupled pair, so that OUT and OUTB need not cross the axis
LOCAL_KEEPERS = Form(
    name="local_keepers",
    about="as parallel, with a keeper of its own on each output",
    devices=tuple(device for device in PARALLEL.devices if not device[0].startswith("K")) + (
        ("NK1", "nmos", "K1",   "OUT",  "VSS", "VSS"),
        ("NK2", "nmos", "K2",   "OUTB", "VSS", "VSS"),
        ("PK1", "pmos", "K1",   "OUT",  "VDD", "VDD"),
        ("PK2", "pmos", "K2",   "OUTB", "VDD", "VDD"),
        ("NF1", "nmos", "OUT",  "K1",   "VSS", "VSS"),
        ("NF2", "nmos", "OUTB", "K2",   "VSS", "VSS"),
        ("PF1", "pmos", "OUT",  "K1",   "VDD", "VDD"),
        ("PF2", "pmos", "OUTB", "K2",   "VDD", "VDD"),
    ),
    pairs=(("BL", "BLB"), ("SA0", "SAB0"), ("OUT", "OUTB"), ("S", "SB"), ("Z1", "Z2"), ("Q1", "Q2"), ("K1", "K2")),
    own=("SAEN", "SAENB", "TAIL", "VDD", "VSS"),
    shield=("VDD",),
    apart=(("SAEN", "SAENB"),),
    rows=(
        {"centre": ["N3"]},
        {"centre": ["n_pair"]},
        {"centre": ["NI"], "left": ["NG1", "ND1", "NF1", "NK1", "NS1"], "right": ["NG2", "ND2", "NF2", "NK2", "NS2"]},
        {"centre": ["PI"], "left": ["PG2", "PU2", "PF1", "PK1", "PS1"], "right": ["PG1", "PU1", "PF2", "PK2", "PS2"]},
        {"centre": ["p_pair"]},
        {"centre": ["pass"]},
    ),
)

FORMS = {form.name: form for form in (PARALLEL, PARALLEL_NAND, PMOS_SET, LOCAL_KEEPERS)}

PINS = (("BL", "inout"), ("BLB", "inout"), ("SAEN", "input"), ("OUT", "output"),
        ("OUTB", "output"), ("VDD", "power"), ("VSS", "ground"))


# ============================================================================
# Description
# ============================================================================

def _list(names):
    return "[" + ", ".join(f'"{name}"' for name in names) + "]"


def _number(value):
    text = f"{value:.4f}".rstrip("0")
    return text + "0" if text.endswith(".") else text


def description(form, sizes, header):
    """The TOML description of `form` at `sizes`, under the comment lines `header`."""
    missing = [device[0] for device in form.devices if device[0] not in sizes]
    if missing:
        raise FormError(f"form {form.name}: no size for {', '.join(missing)}")
    lines = [f"# {line}".rstrip() for line in header] + [""]
    lines += ["[cell]", 'name = "sense_amp"', 'kit  = "ihp-sg13g2"', 'kind = "analog"', ""]
    for name, direction in PINS:
        lines += ["[[pin]]", f'name      = "{name}"', f'direction = "{direction}"', ""]

    lines += ["[mirror]", 'axis   = "vertical"',
              "pairs  = [" + ", ".join(_list(pair) for pair in form.pairs) + "]",
              f"own    = {_list(form.own)}", f"shield = {_list(form.shield)}"]
    if form.apart:
        lines.append("apart  = [" + ", ".join(_list(pair) for pair in form.apart) + "]")
    lines.append("")

    for name, kind, drain, gate, source, bulk in form.devices:
        size = sizes[name]
        lines += ["[[device]]", f'name    = "{name}"', f'type    = "{kind}"', f"w       = {_number(size.w)}",
                  f"l       = {_number(size.l)}", f"fingers = {size.fingers}", f'd       = "{drain}"',
                  f'g       = "{gate}"', f's       = "{source}"', f'b       = "{bulk}"', ""]

    for name, members, pattern, dummies in GROUPS:
        lines += ["[[group]]", f'name    = "{name}"', f"devices = {_list(members)}", f'pattern = "{pattern}"',
                  f"dummies = {dummies}", ""]

    for row in form.rows:
        lines.append("[[row]]")
        for key in ("centre", "left", "right"):
            if key in row:
                lines.append(f"{key + ' ' * (6 - len(key))} = {_list(row[key])}")
        lines.append("")

    for diffusion, net in (("p", "VSS"), ("n", "VDD")):
        lines += ["[[guard]]", 'kind      = "ring"', f'diffusion = "{diffusion}"', f'net       = "{net}"', ""]
    return "\n".join(lines).rstrip() + "\n"


# ============================================================================
# Sizes files
# ============================================================================

FIELDS = ("w", "l", "fingers")

# Descriptions carry sizes at four decimals, so a finer value is refused
# rather than rounded into a size other than the one the file gives.
DECIMALS = 4


def _shown(value):
    if isinstance(value, dict):
        return "a table"
    if isinstance(value, list):
        return "a list"
    try:
        return json.dumps(value)
    except (TypeError, ValueError):
        return repr(value)


def _field(entry, field):
    """The value of `field` of one device's entry, or the reason it is refused."""
    if field not in entry:
        return None, "missing"
    value = entry[field]
    if field == "fingers":
        if isinstance(value, bool) or not isinstance(value, int):
            return None, f"{_shown(value)} is not a whole number"
        if value <= 0:
            return None, f"{value} is not above zero"
        return value, None

    if isinstance(value, bool) or not isinstance(value, (int, float)):
        return None, f"{_shown(value)} is not a number"
    try:
        number = float(value)
    except OverflowError:
        return None, f"{value} is out of range"
    if not math.isfinite(number):
        return None, f"{_shown(number)} is not finite"
    if number <= 0:
        return None, f"{_shown(value)} is not above zero"
    if abs(round(number, DECIMALS) - number) > 1e-9 * max(1.0, number):
        return None, f"{_shown(value)} is finer than {10 ** -DECIMALS:g} um"
    return number, None


def _size(entry, where, extra=True):
    """One device's Size from its entry, refused as `where` and the field.
    Fields other than the size's own are refused when `extra` is false."""
    if not isinstance(entry, dict):
        raise FormError(f"{where}: is {_shown(entry)}, not a table of w, l and fingers")
    twice = getattr(entry, "twice", [])
    if twice:
        raise FormError(f"{where}.{twice[0]}: given twice")
    if not extra:
        for field in entry:
            if field not in FIELDS:
                raise FormError(f"{where}.{field}: not a field of a size ({', '.join(FIELDS)})")
    values = []
    for field in FIELDS:
        value, reason = _field(entry, field)
        if reason:
            raise FormError(f"{where}.{field}: {reason}")
        values.append(value)
    return Size(*values)


def _against_form(sizes, form, prefix):
    if form is None:
        return
    names = [device[0] for device in form.devices]
    for name in sizes:
        if name not in names:
            raise FormError(f"{prefix}{name}: not a device of form {form.name}")
    for name in names:
        if name not in sizes:
            raise FormError(f"{prefix}{name}: no size for the device")


class _Table(dict):
    """A JSON object that keeps the keys given more than once, which json
    would otherwise let the last one win."""

    def __init__(self, pairs):
        super().__init__(pairs)
        keys = [key for key, _ in pairs]
        self.twice = [key for index, key in enumerate(keys) if key in keys[:index]]


def read_sizes_json(path, form=None):
    """Sizes and figures of a search's JSON, each entry checked. With a form,
    every device of the form and no other must be sized."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise FormError(f"{path}: cannot be read ({getattr(error, 'strerror', None) or error})") from None
    try:
        data = json.loads(text, object_pairs_hook=_Table)
    except ValueError as error:
        raise FormError(f"{path}: not JSON ({error})") from None
    if not isinstance(data, dict):
        raise FormError(f"{path}: is {_shown(data)}, not a table of sizes and figures")
    for table in ("sizes", "figures"):
        if table not in data:
            raise FormError(f'{path}: no "{table}" table')
        if not isinstance(data[table], dict):
            raise FormError(f'{path}: "{table}" is {_shown(data[table])}, not a table')
    twice = data.twice + data["sizes"].twice
    if twice:
        raise FormError(f"{path}: {twice[0]}: given twice")

    try:
        sizes = {name: _size(entry, name, extra=False) for name, entry in data["sizes"].items()}
        _against_form(sizes, form, "")
    except FormError as error:
        raise FormError(f"{path}: {error}") from None
    return sizes, data["figures"]


def read_sizes(path, form=None):
    """Sizes of every device of a description file, each checked. With a
    form, every device of the form and no other must be sized."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError) as error:
        raise FormError(f"{path}: cannot be read ({getattr(error, 'strerror', None) or error})") from None
    except ValueError as error:
        raise FormError(f"{path}: not TOML ({error})") from None

    devices = data.get("device", [])
    if not isinstance(devices, list):
        raise FormError(f'{path}: "device" is {_shown(devices)}, not a list of tables')
    sizes = {}
    try:
        for index, device in enumerate(devices, 1):
            if not isinstance(device, dict):
                raise FormError(f"device {index}: is {_shown(device)}, not a table")
            name = device.get("name")
            if not isinstance(name, str):
                raise FormError(f"device {index}: " + ("no name" if name is None else f"name {_shown(name)} is not a string"))
            if name in sizes:
                raise FormError(f"device.{name}: named twice")
            sizes[name] = _size(device, f"device.{name}")
        _against_form(sizes, form, "device.")
    except FormError as error:
        raise FormError(f"{path}: {error}") from None
    return sizes


# ============================================================================
# Schematic with wiring
# ============================================================================

class Refusal(FormError):
    """thicket's refusal of a description, kept as its line, key and reason
    so that it can be named against the file that gave the text."""

    def __init__(self, line, key, reason):
        self.line, self.key, self.reason = line, key, reason
        super().__init__(f"thicket refused the description: {key + ': ' if key else ''}{reason}")

    def of_description(self, path):
        """The refusal against the description `path` whose own text was built."""
        place = f"{path}:{self.line}" if self.line else str(path)
        return FormError(f"{place}: {self.key + ': ' if self.key else ''}thicket: {self.reason}")

    def of_sizes(self, path, prefix=""):
        """The refusal against the sizes file `path` that the description was
        written from, by the device and field where thicket names one."""
        match = re.fullmatch(r"device\.([^.\s]+)(?:\.(\w+))?", self.key)
        if match and match[2] in (None, *FIELDS):
            where = prefix + ".".join(part for part in match.groups() if part)
        elif self.key:
            where = f"{self.key} of the description written from it"
        else:
            where = "the description written from it"
        return FormError(f"{path}: {where}: thicket: {self.reason}")


def _refusal(stderr, path, scratch):
    # thicket names the scratch file, which is gone by the time this is read
    text = stderr.strip()
    match = re.fullmatch(rf"thicket: {re.escape(str(path))}(?::(\d+))?: (?:([\w.\[\]-]+): )?(.*)", text)
    if match:
        return Refusal(int(match[1]) if match[1] else None, match[2] or "", match[3])
    text = text.removeprefix("thicket: ").replace(str(path), "the description").replace(str(scratch), "the scratch folder")
    return Refusal(None, "", text or "no message")


def _build(text, folder=None, source=None):
    """The SPICE view and the GDS size in bytes that the generator writes
    for a description. A refusal is named against `source`, the description
    file whose text this is, when it is given."""
    if not THICKET.is_file():
        raise FormError(f"{THICKET} is not built; run make first")
    with tempfile.TemporaryDirectory(dir=folder) as scratch:
        path = Path(scratch) / "sense_amp.toml"
        path.write_text(text)
        result = subprocess.run([str(THICKET), "build", str(path), "--out", scratch], capture_output=True, text=True)
        if result.returncode != 0:
            refusal = _refusal(result.stderr, path, scratch)
            raise refusal if source is None else refusal.of_description(source)
        return (Path(scratch) / "spice" / "sense_amp.spice").read_text(), (Path(scratch) / "gds" / "sense_amp.gds").stat().st_size


def gds_size(text, folder=None, source=None):
    """Bytes of the GDS that the generator writes for a description."""
    return _build(text, folder, source)[1]


def schematic(text, pairs=None, folder=None, source=None):
    """The generator's SPICE view of a description, with the wiring of
    `pairs` added as capacitors inside the subcircuit. A description whose
    GDS would reach the amplifier's limit is refused."""
    spice, size = _build(text, folder, source)
    if size >= GDS_LIMIT:
        place = f"{source}: " if source else ""
        raise FormError(f"{place}the GDS would be {size} bytes, over the amplifier's {GDS_LIMIT}")
    if not pairs:
        return spice
    nets = set(re.findall(r"\b([A-Za-z]\w*)\b", spice))
    names = {net.upper(): net for net in nets}
    extra = wiring.capacitors(pairs, names)
    head, ends, tail = spice.rpartition(".ends")
    if not ends:
        raise FormError("the generator's SPICE view has no .ends")
    return head + "\n".join(extra) + "\n" + ends + tail
