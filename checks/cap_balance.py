#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# cap_balance.py : extracted capacitance balance of two partner nets
# ----------------------------------------------------------------------------
#
# Figures, in fF, for the pair A and B (SA0 and SAB0 unless --pair names
# another pair of the description's [mirror] table):
#
#     net          largest |C(A, N) - C(B, partner(N))| over every other net N
#     total        |total(A) - total(B)|
#     a_total      every capacitor that touches A, less those inside A
#     b_total      the same for B
#
# A piece NET__suffix of Magic's rc extraction belongs to NET, compared
# case-blind with the description's nets, and a capacitor between two pieces
# of one net is left out. Node 0 is ngspice's global ground, one node for both
# halves, so it is its own partner without being declared. Magic puts the
# substrate capacitance of IHP cells on VSS.
#
# Values are summed as exact decimals, so that a mirrored layout gives exactly
# 0, and printed to 1e-6 fF. signoff takes a figure many decades under its
# limit for one printed in the wrong unit.
#
# Exit status 1 is for the tests only (--max), since signoff judges the rows
# itself, and 2 is an input that cannot be read.

import argparse
import os
import re
import sys
import tomllib
from collections import defaultdict
from decimal import Decimal, InvalidOperation

GROUND = "0"
MIRROR = r"\[\s*mirror\s*\]"
PLACES = Decimal("0.000001")

# SPICE scale factors that a capacitance may carry, as powers of ten
SCALES = {"": 0, "m": -3, "u": -6, "n": -9, "p": -12, "f": -15, "a": -18}
VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([munpfa]?)f?", re.I)


class Refusal(Exception):
    pass


# ============================================================================
# Description
# ============================================================================

def line_of(text, pattern):
    for number, line in enumerate(text.splitlines(), 1):
        if re.match(pattern, line.strip()):
            return number
    return None


def partners(path):
    """The cell's name and {NET: PARTNER} from [mirror], in upper case."""
    try:
        text = open(path, encoding="utf-8").read()
    except OSError as error:
        raise Refusal(f"{path}: cannot read the description ({error.strerror})")
    try:
        description = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise Refusal(f"{path}: not TOML: {error}")

    header = description.get("cell")
    cell = header.get("name") if isinstance(header, dict) else None
    if not isinstance(cell, str) or not cell:
        raise Refusal(f"{path}: no [cell] name")
    mirror = description.get("mirror")
    if not isinstance(mirror, dict):
        raise Refusal(f"{path}: no [mirror] table, so no net has a partner")
    line = line_of(text, MIRROR)
    where = f"{path}:{line}" if line else path

    partner = {}

    def declare(net, other):
        if not isinstance(net, str) or not net or "__" in net:
            raise Refusal(f"{where}: [mirror] net {net!r} is not a plain net name")
        key = net.upper()
        if key in partner or key == GROUND:
            raise Refusal(f"{where}: [mirror] declares {net} twice")
        partner[key] = other.upper()

    pairs = mirror.get("pairs", [])
    own = mirror.get("own", [])
    if not isinstance(pairs, list) or not isinstance(own, list):
        raise Refusal(f"{where}: [mirror] pairs and own must be lists")
    for pair in pairs:
        if not (isinstance(pair, list) and len(pair) == 2 and all(isinstance(n, str) for n in pair)):
            raise Refusal(f"{where}: [mirror] pair {pair!r} is not two net names")
        if pair[0].upper() == pair[1].upper():
            raise Refusal(f"{where}: [mirror] pairs {pair[0]} with itself; list it under own")
        declare(pair[0], pair[1])
        declare(pair[1], pair[0])
    for net in own:
        declare(net, net if isinstance(net, str) else "")
    return cell, partner, where


# ============================================================================
# Extracted netlist
# ============================================================================

def logical_lines(text):
    """(line number, text) with comments dropped and + continuations joined."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = re.sub(r"\s+(\$\s|;).*", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def subcircuit(path, cell):
    """The lines of .subckt CELL, and where it starts and ends."""
    try:
        text = open(path, encoding="utf-8", errors="replace").read()
    except OSError as error:
        raise Refusal(f"{path}: cannot read the netlist ({error.strerror})")

    body, start, end = None, None, None
    for number, line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            if start is not None:
                raise Refusal(f"{path}:{number}: a second .subckt {cell}")
            start, body = number, []
        elif body is not None and end is None:
            if keyword == ".ends":
                end = number
            elif keyword == ".subckt":
                raise Refusal(f"{path}:{number}: .subckt inside {cell}, which must be flat")
            else:
                body.append((number, line))
    if start is None:
        raise Refusal(f"{path}: no .subckt {cell}")
    if end is None:
        raise Refusal(f"{path}:{start}: .subckt {cell} has no .ends")
    return body, start, end


def femtofarads(word):
    match = VALUE.fullmatch(word)
    if not match:
        return None
    try:
        value = Decimal(match[1])
    except InvalidOperation:
        return None
    return value.scaleb(15 + SCALES[match[2].lower()])


def couplings(path, cell, partner):
    """{(NET, NET): fF} both ways, from every capacitor of the cell outside one net."""
    body, start, end = subcircuit(path, cell)
    coupled = defaultdict(Decimal)
    unpaired = {}
    for number, line in body:
        words = line.split()
        if words[0][0] not in "cC":
            continue
        if len(words) != 4:
            raise Refusal(f"{path}:{number}: capacitor not read as NAME NODE NODE VALUE: {line}")
        value = femtofarads(words[3])
        if value is None:
            raise Refusal(f"{path}:{number}: capacitor value {words[3]!r} not read: {line}")
        if value < 0:
            raise Refusal(f"{path}:{number}: negative capacitor: {line}")

        nets = [node.split("__", 1)[0].upper() for node in words[1:3]]
        for node, net in zip(words[1:3], nets):
            if net != GROUND and net not in partner:
                unpaired.setdefault(net, (number, node.split("__", 1)[0], node))
        if nets[0] != nets[1]:
            coupled[nets[0], nets[1]] += value
            coupled[nets[1], nets[0]] += value

    if unpaired:
        listed = "; ".join(f"{path}:{number}: {net} (node {node})" for number, net, node in unpaired.values())
        raise Refusal(f"nets with no declared partner, neither paired nor own in [mirror]: {listed}")
    return coupled, f"{path}:{start}-{end}"


# ============================================================================
# Balance
# ============================================================================

def balance(coupled, partner, first, second):
    def neighbours(net):
        return {other: value for (one, other), value in coupled.items() if one == net}

    def partner_of(net):
        return GROUND if net == GROUND else partner[net]

    near_first, near_second = neighbours(first), neighbours(second)
    others = (set(near_first) | {partner_of(net) for net in near_second}) - {first}
    worst, where = Decimal(0), None
    for net in sorted(others):
        difference = abs(near_first.get(net, Decimal(0)) - near_second.get(partner_of(net), Decimal(0)))
        if where is None or difference > worst:
            worst, where = difference, net
    totals = sum(near_first.values(), Decimal(0)), sum(near_second.values(), Decimal(0))
    return worst, where, totals, near_first, near_second, partner_of


def main():
    parser = argparse.ArgumentParser(description="Extracted capacitance balance of two partner nets, in fF.")
    parser.add_argument("description", help="the cell's description, with its [mirror] table")
    parser.add_argument("--pair", nargs=2, default=["SA0", "SAB0"], metavar=("NET", "PARTNER"))
    parser.add_argument("--max", type=Decimal, metavar="FF", help="exit 1 when a figure exceeds this (tests only)")
    arguments = parser.parse_args()

    netlist = os.environ.get("SIGNOFF_NETLIST", "")
    if not netlist:
        raise Refusal("SIGNOFF_NETLIST is not set, so there is no extracted netlist to read")

    cell, partner, where = partners(arguments.description)
    first, second = (net.upper() for net in arguments.pair)
    if partner.get(first) != second:
        raise Refusal(f"{where}: [mirror] does not pair {arguments.pair[0]} with {arguments.pair[1]}")

    coupled, span = couplings(netlist, cell, partner)
    for name, net in zip(arguments.pair, (first, second)):
        if not any(one == net for one, _ in coupled):
            raise Refusal(f"{span}: net {name} touches no capacitor in .subckt {cell}; is it there, and extracted with parasitics?")

    worst, where_worst, (total_first, total_second), near_first, near_second, partner_of = balance(coupled, partner, first, second)
    net_figure = worst.quantize(PLACES)
    total_figure = abs(total_first - total_second).quantize(PLACES)

    low_first, low_second = arguments.pair[0].lower(), arguments.pair[1].lower()
    print(f"net = {net_figure}")
    print(f"total = {total_figure}")
    print(f"{low_first}_total = {total_first.quantize(PLACES)}")
    print(f"{low_second}_total = {total_second.quantize(PLACES)}")
    if worst:
        print(f"* largest at {where_worst}: {arguments.pair[0]} to {where_worst} {near_first.get(where_worst, Decimal(0)).quantize(PLACES)} fF, "
              f"{arguments.pair[1]} to {partner_of(where_worst)} {near_second.get(partner_of(where_worst), Decimal(0)).quantize(PLACES)} fF")

    if arguments.max is not None:
        over = [name for name, value in (("net", net_figure), ("total", total_figure)) if value > arguments.max]
        if over:
            print(f"cap_balance: {' and '.join(over)} over {arguments.max} fF in {netlist}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Refusal as refusal:
        print(f"cap_balance: {refusal}", file=sys.stderr)
        sys.exit(2)
