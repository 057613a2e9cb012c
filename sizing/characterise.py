# ----------------------------------------------------------------------------
# characterise.py : device operating points over the sign-off corners
# ----------------------------------------------------------------------------

import argparse
import csv
import dataclasses
import io
import sys
import time
from pathlib import Path

import numpy

from . import kit, ngspice, output

DEVICES = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
FIGURES = ("id", "gm", "gds", "vth", "cgg", "cgd", "cgs", "cdd", "cdb", "csb")
COLUMNS = ("mos", "corner", "w_um", "l_um", "fingers", "vgs", "vds",
           "id", "gm", "gds", "vth", "cgg", "cgd", "cgs", "cdd")

WIDTHS  = (0.15e-6, 0.3e-6, 0.5e-6, 1e-6, 2e-6)
LENGTHS = (0.13e-6, 0.18e-6, 0.3e-6)
STEPS   = 12


# ============================================================================
# Decks
# ============================================================================

def _device(mos):
    if mos not in DEVICES:
        raise kit.KitError(f"device {mos!r} is not one of {', '.join(DEVICES)}")
    return DEVICES[mos]


def _header(title, corner):
    return [f"* {title}", *kit.model_lines(corner), f".temp {corner.temp:g}", ""]


def _bias(mos, w, l, fingers, gate, drain, vdd):
    # The PMOS source and bulk sit at vdd, so the gate and drain sources
    # hold vdd less the magnitudes that the caller gives.
    device = _device(mos)
    size = f"w={w:.6g} l={l:.6g} ng={fingers:d}"
    if mos == "nmos":
        return [f"X1 d g 0 0 {device} {size}", f"VG g 0 {gate:.6g}", f"VD d 0 {drain:.6g}"]
    return [f"VS s 0 {vdd:.6g}", f"X1 d g s s {device} {size}",
            f"VG g 0 {vdd - gate:.6g}", f"VD d 0 {vdd - drain:.6g}"]


# PSP operating-point values of the inner instance. cgg, cgd, cgs and cdd of
# PSP are intrinsic only, so the overlaps (cgsol, cgdol) and the drain
# junction (cjd) are added to give the totals seen at the terminals. cdb
# and csb are the junctions alone. PSP reports PMOS currents, gm and vth as
# magnitudes already, and abs() makes that explicit.
def _point_lines(mos, index):
    probe = f"@n.x1.n{_device(mos)}"
    value = {name: f"{probe}[{name}]" for name in
             ("ide", "gm", "gds", "vth", "cgg", "cgd", "cgs", "cdd", "cgsol", "cgdol", "cjd", "cjs")}
    terms = {"id":  f"abs({value['ide']})",
             "gm":  f"abs({value['gm']})",
             "gds": f"abs({value['gds']})",
             "vth": f"abs({value['vth']})",
             "cgg": f"{value['cgg']} + {value['cgsol']} + {value['cgdol']}",
             "cgd": f"{value['cgd']} + {value['cgdol']}",
             "cgs": f"{value['cgs']} + {value['cgsol']}",
             "cdd": f"{value['cdd']} + {value['cgdol']} + {value['cjd']}",
             "cdb": value["cjd"],
             "csb": value["cjs"]}
    lines = [f"  let {name}_{index} = {term}" for name, term in terms.items()]
    return lines + [f"  print {' '.join(f'{name}_{index}' for name in FIGURES)}"]


def sweep_deck(mos, w, l, vgs_list, vds, corner, fingers=1):
    gates = [vgs if mos == "nmos" else corner.vdd - vgs for vgs in vgs_list]
    lines = _header(f"{mos} w={w:.6g} l={l:.6g} ng={fingers} at {corner.name}", corner)
    lines += _bias(mos, w, l, fingers, vgs_list[0], vds, corner.vdd)
    lines += ["", ".control", "set num_threads=1", "set k = 0",
              f"foreach gate {' '.join(f'{gate:.6g}' for gate in gates)}",
              "  alter vg dc = $gate",
              "  op"]
    lines += _point_lines(mos, "$k")
    lines += ["  let next = $k + 1", '  set k = "$&next"', "end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def leakage_deck(mos, w, l, corner, fingers=1):
    lines = _header(f"{mos} w={w:.6g} l={l:.6g} off at {corner.name}", corner)
    lines += _bias(mos, w, l, fingers, 0.0, corner.vdd, corner.vdd)
    lines += ["", ".control", "set num_threads=1", "op", "let leakage = abs(i(vd))", "print leakage",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _expected(count):
    return [f"{name}_{index}" for index in range(count) for name in FIGURES]


def _rows(mos, w, l, fingers, vgs_list, vds, corner, found):
    rows = []
    for index, vgs in enumerate(vgs_list):
        row = {"mos": mos, "corner": corner.name, "w_um": w * 1e6, "l_um": l * 1e6, "fingers": fingers,
               "vgs": vgs, "vds": vds}
        row |= {name: found[f"{name}_{index}"] for name in FIGURES}
        rows.append(row)
    return rows


# ============================================================================
# Operating points
# ============================================================================

def sweep(mos, ws, ls, vgs_list, vds, corner, folder, fingers=1, workers=None):
    jobs, keys = _sweep_jobs(mos, ws, ls, vgs_list, vds, corner, Path(folder), fingers)
    results = ngspice.run_many(jobs, workers)
    return [row for (w, l), found in zip(keys, results)
            for row in _rows(mos, w, l, fingers, vgs_list, vds, corner, found)]


def _sweep_jobs(mos, ws, ls, vgs_list, vds, corner, folder, fingers):
    vgs_list = list(vgs_list)
    jobs, keys = [], []
    for w in ws:
        for l in ls:
            name = f"{mos}_{corner.name}_w{w * 1e9:.0f}n_l{l * 1e9:.0f}n_ng{fingers}"
            deck = sweep_deck(mos, w, l, vgs_list, vds, corner, fingers)
            jobs.append((deck, folder / name, "sweep", _expected(len(vgs_list))))
            keys.append((w, l))
    return jobs, keys


def operating_point(mos, w, l, vgs, vds, corner, folder, fingers=1):
    deck = sweep_deck(mos, w, l, [vgs], vds, corner, fingers)
    found = ngspice.run(deck, folder, "op", expect=_expected(1))
    return {name: found[f"{name}_0"] for name in FIGURES}


# vdd or temp of None keeps the corner's own
def leakage(mos, w, l, corner, vdd, temp, folder, fingers=1):
    corner = dataclasses.replace(corner, vdd=corner.vdd if vdd is None else vdd,
                                 temp=corner.temp if temp is None else temp)
    found = ngspice.run(leakage_deck(mos, w, l, corner, fingers), folder, "leakage", expect=["leakage"])
    return found["leakage"]


# ============================================================================
# Table
# ============================================================================

def table(corners, path, folder, mos_list=tuple(DEVICES), ws=WIDTHS, ls=LENGTHS, steps=STEPS,
          fingers=1, workers=None):
    folder = Path(folder)
    jobs, plans = [], []
    for corner in corners:
        vgs_list = [float(value) for value in numpy.linspace(0.0, corner.vdd, steps + 1)]
        vds = corner.vdd / 2
        for mos in mos_list:
            some, keys = _sweep_jobs(mos, ws, ls, vgs_list, vds, corner, folder, fingers)
            jobs += some
            plans += [(mos, w, l, vgs_list, vds, corner) for w, l in keys]

    rows = []
    for (mos, w, l, vgs_list, vds, corner), found in zip(plans, ngspice.run_many(jobs, workers)):
        rows += _rows(mos, w, l, fingers, vgs_list, vds, corner, found)

    text = io.StringIO(newline="")
    writer = csv.writer(text)
    writer.writerow(COLUMNS)
    for row in rows:
        writer.writerow([_cell(row[column]) for column in COLUMNS])
    output.write(path, text.getvalue())
    return rows


def _cell(value):
    if isinstance(value, str):
        return value
    if isinstance(value, int):
        return str(value)
    return f"{value:.6g}" if abs(value) >= 1e-3 or value == 0 else f"{value:.6e}"


# ============================================================================
# Summary
# ============================================================================

def summary(rows, corners, folder, workers=None, w=1e-6, l=0.13e-6):
    jobs = [(leakage_deck(mos, w, l, corner), Path(folder) / f"leakage_{mos}_{corner.name}", "leakage", ["leakage"])
            for corner in corners for mos in DEVICES]
    currents = iter(found["leakage"] for found in ngspice.run_many(jobs, workers))

    lines = [f"{'corner':<9} {'mos':<5} {'gm/id 1/V':>10} {'vth V':>8} {'cgg fF/um2':>11} {'ioff pA/um':>11}"]
    for corner in corners:
        for mos in DEVICES:
            chosen = [row for row in rows if row["mos"] == mos and row["corner"] == corner.name
                      and abs(row["w_um"] - w * 1e6) < 1e-9 and abs(row["l_um"] - l * 1e6) < 1e-9]
            if not chosen:
                raise kit.KitError(f"no rows for {mos} w={w:g} l={l:g} at {corner.name}")
            middle = min(chosen, key=lambda row: abs(row["vgs"] - corner.vdd / 2))
            area = w * l * 1e12
            lines.append(f"{corner.name:<9} {mos:<5} {middle['gm'] / middle['id']:>10.2f} {middle['vth']:>8.3f} "
                         f"{middle['cgg'] * 1e15 / area:>11.2f} {next(currents) * 1e12 / (w * 1e6):>11.3f}")
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m sizing.characterise")
    parser.add_argument("--corners", required=True, help="limits TOML holding the [[corner]] tables")
    parser.add_argument("--out", required=True, help="CSV file to write")
    parser.add_argument("--work", default="build/sizing/runs", help="folder for the ngspice runs")
    parser.add_argument("--workers", type=int, default=None)
    options = parser.parse_args(arguments)

    start = time.monotonic()
    try:
        output.check(options.out)
        corners = kit.read_corners(options.corners)
        rows = table(corners, options.out, options.work, workers=options.workers)
        report = summary(rows, corners, options.work, options.workers)
    except (kit.KitError, ngspice.SimError, output.OutputError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    print(report)
    print(f"{len(rows)} rows in {options.out}, {time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
