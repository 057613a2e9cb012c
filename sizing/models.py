# ----------------------------------------------------------------------------
# models.py : delay and energy models of the amplifier
# ----------------------------------------------------------------------------

import math
from pathlib import Path

from . import characterise, ngspice

LOAD = 10e-15
FEMTO = 1e-15


class ModelError(Exception):
    pass


# ============================================================================
# Node capacitance
# ============================================================================

def device_points(form, sizes, corner, folder, workers=None):
    """Operating point of every device at half the supply on gate and drain,
    where the sense nodes sit while the decision is made, and its on current
    (`ion`) with the full supply on the gate and half on the drain."""
    jobs, keys = [], []
    half = corner.vdd / 2
    for name, kind, *_ in form.devices:
        size = sizes[name]
        key = (kind, size.w, size.l, size.fingers)
        if key in keys:
            continue
        keys.append(key)
        deck = characterise.sweep_deck(kind, size.w * 1e-6, size.l * 1e-6, [half, corner.vdd], half, corner, size.fingers)
        jobs.append((deck, Path(folder) / f"point_{len(keys)}", "point", [f"{figure}_{k}" for figure in characterise.FIGURES for k in (0, 1)]))
    results = ngspice.run_many(jobs, workers)
    table = {}
    for key, found in zip(keys, results):
        table[key] = {figure: found[f"{figure}_0"] for figure in characterise.FIGURES}
        table[key]["ion"] = found["id_1"]
    return {name: table[(kind, sizes[name].w, sizes[name].l, sizes[name].fingers)] for name, kind, *_ in form.devices}


def node_capacitance(form, points, totals, net):
    """Wiring of `net` plus the gates and drains of the devices on it, in F.
    A device with its source on the net counts its source junction too."""
    capacitance = totals.get(net.upper(), 0.0) * FEMTO
    for name, _, drain, gate, source, _ in form.devices:
        point = points[name]
        if gate == net:
            capacitance += point["cgg"]
        if drain == net:
            capacitance += point["cdd"]
        if source == net:
            capacitance += point["csb"]
    return capacitance


# ============================================================================
# Delay
# ============================================================================

def delay(form, sizes, points, totals, corner, differential=0.1):
    """Delay from SAEN at 50 % to the later output at 50 %, in s, as three
    parts: the tail turning on, regeneration of the bitline differential
    to half the supply, and the output stage."""
    vdd = corner.vdd
    sense = node_capacitance(form, points, totals, "SA0")
    tail = node_capacitance(form, points, totals, "TAIL")

    # tail: TAIL falls from about VDD - Vth through N3 at full gate drive
    start = vdd - points["N1"]["vth"]
    tail_time = tail * start / 2 / max(points["N3"]["ion"], 1e-12)

    # regeneration: the cross-coupled pair grows the differential by gm / C
    gm = points["N1"]["gm"] + points["P1"]["gm"]
    tau = sense / gm
    regeneration = tau * math.log((vdd / 2) / differential)

    # output stage: the inverter on SA0 and then the stacked driver pull OUT
    # through half the swing; the slower of the two pull paths sets the time
    out = node_capacitance(form, points, totals, "OUT") + LOAD
    stage_node = node_capacitance(form, points, totals, "S")
    inverter = stage_node * vdd / 2 / max(points["PS1"]["ion"], 1e-12)
    pull_down = out * vdd / 2 / max(_stack(points["ND1"]["ion"], points["NG1"]["ion"]), 1e-12)
    pull_up = out * vdd / 2 / max(_stack(points["PU2"]["ion"], points["PG2"]["ion"]), 1e-12)
    stage = max(inverter + pull_down, pull_up)

    return {"tail": tail_time, "regeneration": regeneration, "stage": stage,
            "total": tail_time + regeneration + stage, "tau": tau, "sense_capacitance": sense}


def _stack(first, second):
    # two devices in series carry about the current of one at their combined resistance
    return 1 / (1 / first + 1 / second)


# ============================================================================
# Energy
# ============================================================================

def energy(form, sizes, points, totals, pairs, corner):
    """Energy per sense by term, in J. Each sense of opposite data raises
    one output, discharges one sense node, toggles that node's inverter
    output S or SB and one driver node, and toggles SAENB and TAIL once. The SAEN
    source is left out, as in the bench, but SAENB's driver pays for the
    charge that SAEN moves across their coupling, which the opposite edges
    double."""
    vdd = corner.vdd
    squared = vdd * vdd
    cap = lambda net: node_capacitance(form, points, totals, net)
    coupling = pairs.get(tuple(sorted(("SAEN", "SAENB"))), 0.0) * FEMTO

    terms = {
        "output toggle":      (cap("OUT") + LOAD) * squared,
        "sense node restore": cap("SA0") * squared,
        "tail":               cap("TAIL") * vdd * (vdd - points["N1"]["vth"]),
        "output stage":       (cap("S") + cap("Z1") + cap("Q1")) * squared,
        "gating":             (cap("SAENB") + 2 * coupling) * squared,
    }
    terms["total"] = sum(terms.values())
    return terms


def bitline_share(form, points, totals, corner):
    """The part of the energy that the bitline sources deliver: the restore of
    the discharged sense node through R1 or R2, and TAIL, which recharges
    through N1 and N2 from the sense nodes."""
    vdd = corner.vdd
    return (node_capacitance(form, points, totals, "SA0") * vdd * vdd
            + node_capacitance(form, points, totals, "TAIL") * vdd * (vdd - points["N1"]["vth"]))
