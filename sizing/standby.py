# ----------------------------------------------------------------------------
# standby.py : leakage model of the held amplifier
# ----------------------------------------------------------------------------

import dataclasses
from pathlib import Path

from . import amplifier, benches, characterise, kit, ngspice

# ============================================================================
# Leaking devices of form PARALLEL
# ============================================================================
# With SAEN low and both bitlines at VDD, R1 and R2 hold SA0 and SAB0 at
# VDD, so S and SB are low, SAENB is high and every gating device is off.
# In both states NI, PS1 and PS2 are off with VDD across them, and N3 is off
# under N1 and N2, which hold TAIL a subthreshold step below VDD. After a
# sense that left OUT low, KN2 and KP2 are off with VDD across them, and so
# are the stacks PG2 over PU2 (VDD to OUT) and ND2 over NG2 (OUTB to VSS).
# After one that left OUT high the other half leaks the same way.
#
# The kit's PSP cards switch on gate tunnelling and junction current, and
# the off-current run reads both in the drain current along with the
# channel, so the off and stack terms carry them. Devices on at full VDD
# tunnel from gate to channel, which the off-current run does not see. These
# are R1, R2 and PI, into SAEN, NS1 and NS2, from SA0 and SAB0, and the
# keeper pair that is on. A kit without gate current gives those terms as
# zero. The n_pair dummies, which tunnel from TAIL into their grounded
# gates, are left out, as their sizes come from the generator.

@dataclasses.dataclass(frozen=True)
class State:
    off:    tuple[str, ...]
    stacks: tuple[tuple[tuple[str, ...], ...], ...]
    on:     tuple[str, ...]


# A stack is listed from its VDD end, each level a tuple of parallel devices.
# A level is off unless its devices appear in ON_LEVELS.
COMMON = State(off=("NI", "PS1", "PS2"),
               stacks=((("N1", "N2"), ("N3",)),),
               on=("R1", "R2", "PI", "NS1", "NS2"))

STATES = {
    "low":  State(off=("KN2", "KP2"),
                  stacks=((("PG2",), ("PU2",)), (("ND2",), ("NG2",))),
                  on=("KN1", "KP1")),
    "high": State(off=("KN1", "KP1"),
                  stacks=((("PG1",), ("PU1",)), (("ND1",), ("NG1",))),
                  on=("KN2", "KP2")),
}

ON_LEVELS = {("N1", "N2")}

TYPES = {device[0]: device[1] for device in amplifier.PARALLEL.devices}


@dataclasses.dataclass(frozen=True)
class Held:
    total: float
    terms: tuple[tuple[str, float], ...]


# ============================================================================
# Decks
# ============================================================================

def _size(size):
    return f"w={size.w * 1e-6:.6g} l={size.l * 1e-6:.6g} ng={size.fingers:d}"


def _header(title, point):
    return [f"* {title}", *kit.model_lines(point), f".temp {point.temp:g}", ""]


def _footer():
    return ["", ".control", "set num_threads=1", "op", "let leakage = abs(i(vt))", "print leakage",
            ".endc", ".end"]


def stack_deck(mos, levels, sizes, point):
    """Current that a series stack draws from VDD at its top with ground at
    its foot. The NMOS bulk is at ground and the PMOS bulk at VDD."""
    device = characterise.DEVICES[mos]
    names = " ".join("+".join(level) for level in levels)
    lines = _header(f"{mos} stack {names} at {point.name}", point)
    lines.append(f"VT top 0 {point.vdd:.6g}")
    bulk = "0" if mos == "nmos" else "top"

    # levels from the VDD end down
    for index, level in enumerate(levels):
        upper = "top" if index == 0 else f"m{index}"
        lower = "0" if index == len(levels) - 1 else f"m{index + 1}"
        if level in ON_LEVELS:
            gate = "top" if mos == "nmos" else "0"
        else:
            gate = "0" if mos == "nmos" else "top"
        for name in level:
            drain, source = (upper, lower) if mos == "nmos" else (lower, upper)
            lines.append(f"X{name} {drain} {gate} {source} {bulk} {device} {_size(sizes[name])}")
    return "\n".join(lines + _footer()) + "\n"


def gate_deck(mos, size, point):
    """Gate current of a device on at full VDD with drain, source and bulk
    at one rail."""
    device = characterise.DEVICES[mos]
    lines = _header(f"{mos} {_size(size)} gate at {point.name}", point)
    lines.append(f"VT top 0 {point.vdd:.6g}")
    if mos == "nmos":
        lines.append(f"X1 0 top 0 0 {device} {_size(size)}")
    else:
        lines.append(f"X1 top 0 top top {device} {_size(size)}")
    return "\n".join(lines + _footer()) + "\n"


# ============================================================================
# Model
# ============================================================================

def _type(names):
    types = {TYPES[name] for name in names}
    if len(types) != 1:
        raise amplifier.FormError(f"stack {'+'.join(names)} mixes NMOS and PMOS")
    return types.pop()


def off_current(name, sizes, point, folder):
    size = sizes[name]
    return characterise.leakage(TYPES[name], size.w * 1e-6, size.l * 1e-6, point, None, None,
                                Path(folder) / f"off_{name}", size.fingers)


def stack_current(levels, sizes, point, folder):
    names = [name for level in levels for name in level]
    deck = stack_deck(_type(names), levels, sizes, point)
    return ngspice.run(deck, Path(folder) / f"stack_{'_'.join(names)}", "stack", expect=["leakage"])["leakage"]


def gate_current(name, sizes, point, folder):
    deck = gate_deck(TYPES[name], sizes[name], point)
    return ngspice.run(deck, Path(folder) / f"gate_{name}", "gate", expect=["leakage"])["leakage"]


def predicted(sizes, corner, folder, vdd=None, temp=None):
    """Leakage of form PARALLEL at `sizes` in each held state, as
    {"low": Held, "high": Held} with currents in A."""
    # every device sized
    missing = [name for name in TYPES if name not in sizes]
    if missing:
        raise amplifier.FormError(f"form parallel: no size for {', '.join(missing)}")
    point = benches.corner_at(corner, vdd, temp)
    found = {}

    # Terms shared by both states are run once.
    def term(label, measure, *arguments):
        if label not in found:
            found[label] = measure(*arguments, sizes, point, folder)
        return label, found[label]

    # terms of each state
    held = {}
    for state, devices in STATES.items():
        terms = []
        for part in (COMMON, devices):
            terms += [term(name, off_current, name) for name in part.off]
            terms += [term("+".join(name for level in levels for name in level), stack_current, levels)
                      for levels in part.stacks]
            terms += [term(f"{name} gate", gate_current, name) for name in part.on]
        held[state] = Held(sum(current for _, current in terms), tuple(terms))
    return held
