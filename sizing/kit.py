# ----------------------------------------------------------------------------
# kit.py : kit models, corners and mismatch coefficients
# ----------------------------------------------------------------------------

import dataclasses
import math
import os
import re
import tomllib
from pathlib import Path

KIT    = "ihp-sg13g2"
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


class KitError(Exception):
    pass


# ============================================================================
# Kit folders
# ============================================================================

def kit_root():
    base = os.environ.get("PDK_ROOT")
    if not base:
        raise KitError(f"PDK_ROOT is not set, so the kit folder $PDK_ROOT/{KIT} cannot be found")
    root = Path(base) / KIT
    if not root.is_dir():
        raise KitError(f"kit folder {root} does not exist (PDK_ROOT = {base})")
    return root


def models_folder():
    return kit_root() / "libs.tech" / "ngspice" / "models"


# ngspice start-up file, with the compiled OSDI models
def init_lines():
    folder = kit_root() / "libs.tech" / "ngspice" / "osdi"
    modules = sorted(folder.glob("*.osdi"))
    if not modules:
        raise KitError(f"no OSDI models in {folder}")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    return lines + [f"osdi {path}" for path in modules]


# ============================================================================
# Corners
# ============================================================================

@dataclasses.dataclass(frozen=True)
class Corner:
    name:    str
    process: str
    vdd:     float
    temp:    float
    res:     str = "typ"
    cap:     str = "typ"
    hbt:     str = "typ"


def read_corners(path):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise KitError(f"{path}: cannot be read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise KitError(f"{path}: not valid TOML ({error})") from None

    entries = data.get("corner")
    if not isinstance(entries, list) or not entries:
        raise KitError(f"{path}: no [[corner]] tables")

    corners = []
    for index, entry in enumerate(entries, 1):
        name = entry.get("name")
        label = f"corner {name!r}" if isinstance(name, str) and name else f"corner number {index}"
        if not isinstance(name, str) or not re.fullmatch(r"\w[\w.+-]*", name):
            raise KitError(f"{path}: {label} needs a name of letters, digits and _ . + -")
        if name in [corner.name for corner in corners]:
            raise KitError(f"{path}: {label} is given twice")
        if not isinstance(entry.get("process"), str) or not entry["process"]:
            raise KitError(f"{path}: {label} has no process")
        for key in ("vdd", "temp"):
            value = entry.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise KitError(f"{path}: {label} has no number for {key}")
        for key in ("res", "cap", "hbt"):
            if not isinstance(entry.get(key, "typ"), str):
                raise KitError(f"{path}: {label} gives {key} as {entry[key]!r}, not a corner name")
        corners.append(Corner(name, entry["process"], float(entry["vdd"]), float(entry["temp"]),
                              entry.get("res", "typ"), entry.get("cap", "typ"), entry.get("hbt", "typ")))
    return corners


# ============================================================================
# Model lines
# ============================================================================

def library_sections(path):
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise KitError(f"{path}: cannot be read ({error.strerror})") from None
    return {name.lower() for name in re.findall(r"(?im)^[ \t]*\.lib[ \t]+(\S+)[ \t]*$", text)}


def model_lines(corner, mismatch=False):
    folder = models_folder()
    end = "_mismatch" if mismatch else ""
    diode = corner.process if corner.process in ("ss", "ff") else "tt"

    # The diodes have no mismatch section, as in the sign-off decks.
    sections = [("cornerMOSlv.lib", f"mos_{corner.process}{end}"),
                ("cornerMOShv.lib", f"mos_{corner.process}{end}"),
                ("cornerRES.lib",   f"res_{corner.res}{end}"),
                ("cornerCAP.lib",   f"cap_{corner.cap}{end}"),
                ("cornerHBT.lib",   f"hbt_{corner.hbt}{end}"),
                ("cornerDIO.lib",   f"dio_{diode}")]

    lines = []
    for file, section in sections:
        path = folder / file
        if section.lower() not in library_sections(path):
            raise KitError(f"{path}: no section {section} for corner {corner.name}")
        lines.append(f".lib {path} {section}")

    bondpad = folder / "sg13g2_bondpad.lib"
    if not bondpad.is_file():
        raise KitError(f"{bondpad} does not exist")
    return lines + [f".include {bondpad}"]


# ============================================================================
# Mismatch
# ============================================================================
# sg13g2_moslv_mod_mismatch.lib draws, on every instance of both devices,
#   delvto = agauss(0, <mos>_delvto_mm / sqrt(m*l*w*1e12), 1)
#   factuo = agauss(1, <mos>_factuo_mm / sqrt(m*l*w*1e12), 1)
#   w      = agauss(w, <mos>_dw_mm, 1)
#   l      = agauss(l, <mos>_dl_mm, 1)
# and agauss(nominal, deviation, 1) has the deviation as its sigma. With w
# and l in metres, m*l*w*1e12 is the area in um^2, so the _mm values of
# delvto and factuo are per sqrt(um^2) and are kept here times 1e-6, per
# sqrt(m^2). dw and dl are metres per instance, not scaled by area.
#   sigma_vth  = delvto / sqrt(m W L)
#   sigma_beta = sqrt(factuo^2 / (m W L) + (dw / W)^2 + (dl / L)^2)
# The W and L terms of sigma_beta use drawn sizes. The model's effective
# length is shorter than the drawn one, so the dl term is a lower bound.

MICRO   = 1e-6
DEVICES = ("nmos", "pmos")
FIELDS  = ("delvto", "factuo", "dw", "dl")


@dataclasses.dataclass(frozen=True)
class Mismatch:
    mos:    str
    delvto: float
    factuo: float
    dw:     float
    dl:     float


def mismatch_file():
    return models_folder() / "sg13g2_moslv_mismatch.lib"


def read_mismatch(path=None):
    path = Path(path) if path is not None else mismatch_file()
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise KitError(f"{path}: cannot be read ({error.strerror})") from None

    wanted = {f"sg13g2_lv_{mos}_{field}_mm": (mos, field) for mos in DEVICES for field in FIELDS}
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = re.match(r"\s*\.param\s+(\w+)\s*=\s*(.*?)\s*$", line, re.I)
        if not match or match[1].lower() not in wanted:
            continue
        name, written = match[1].lower(), match[2]
        if not NUMBER.fullmatch(written):
            raise KitError(f"{path}:{number}: {name} = {written!r} is not a number")
        value = float(written)
        if name in found and found[name][0] != value:
            raise KitError(f"{path}:{number}: {name} = {written} differs from line {found[name][1]}")
        found.setdefault(name, (value, number))

    missing = sorted(set(wanted) - set(found))
    if missing:
        raise KitError(f"{path}: no .param for {', '.join(missing)}")

    table = {}
    for mos in DEVICES:
        value = {field: found[f"sg13g2_lv_{mos}_{field}_mm"][0] for field in FIELDS}
        table[mos] = Mismatch(mos, value["delvto"] * MICRO, value["factuo"] * MICRO, value["dw"], value["dl"])
    return table


def _coefficients(mos, table):
    key = mos.removeprefix("sg13_lv_")
    if key not in DEVICES:
        raise KitError(f"no mismatch coefficients for device {mos!r}")
    return (table or read_mismatch())[key]


def sigma_vth(mos, w, l, multiplier=1, table=None):
    return _coefficients(mos, table).delvto / math.sqrt(multiplier * w * l)


def sigma_beta(mos, w, l, multiplier=1, table=None):
    mismatch = _coefficients(mos, table)
    return math.sqrt(mismatch.factuo ** 2 / (multiplier * w * l) + (mismatch.dw / w) ** 2 + (mismatch.dl / l) ** 2)
