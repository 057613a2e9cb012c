# ----------------------------------------------------------------------------
# wiring.py : extracted wiring capacitance between the nets of a cell
# ----------------------------------------------------------------------------

import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class WiringError(Exception):
    pass


# The capacitance balance check already reads Magic's extracted netlists and
# the [mirror] table, so its reader is loaded rather than written twice.
def _reader():
    path = ROOT / "checks" / "cap_balance.py"
    spec = importlib.util.spec_from_file_location("cap_balance", path)
    if spec is None or not path.is_file():
        raise WiringError(f"{path} is missing, so the extracted netlist cannot be read")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def read(netlist, description):
    """{(A, B): fF} once per pair of nets, with A < B, in upper case."""
    reader = _reader()
    try:
        cell, partner, _ = reader.partners(description)
        coupled, _ = reader.couplings(netlist, cell, partner)
    except reader.Refusal as refusal:
        raise WiringError(str(refusal)) from None
    if not coupled:
        raise WiringError(f"{netlist}: no capacitor in .subckt {cell}; was it extracted with parasitics?")
    pairs = {}
    for (first, second), value in coupled.items():
        if first < second:
            pairs[first, second] = float(value)
    return pairs


def totals(pairs):
    """Total wiring capacitance of each net, in fF."""
    total = {}
    for (first, second), value in pairs.items():
        total[first] = total.get(first, 0.0) + value
        total[second] = total.get(second, 0.0) + value
    return total


def capacitors(pairs, names, ground="VSS"):
    """SPICE lines of the wiring, one capacitor per pair of nets. `names`
    maps an upper-case net to its spelling in the schematic; node 0 of the
    extraction is taken as the ground net."""
    lines = []
    for index, ((first, second), value) in enumerate(sorted(pairs.items())):
        nodes = []
        for net in (first, second):
            if net == "0":
                net = ground.upper()
            if net not in names:
                raise WiringError(f"extracted net {net} is not a net of the schematic")
            nodes.append(names[net])
        if nodes[0] == nodes[1]:
            continue
        lines.append(f"Cwire{index} {nodes[0]} {nodes[1]} {value:.6g}f")
    return lines
