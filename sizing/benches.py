# ----------------------------------------------------------------------------
# benches.py : the project's bench decks on a sizing netlist
# ----------------------------------------------------------------------------

import dataclasses
from pathlib import Path

from . import kit, ngspice

ROOT    = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"

# Figures each deck must print
EXPECT = {
    "delay":        ("delay_ps", "read1_out_ps", "read1_outb_ps", "read0_out_ps", "read0_outb_ps"),
    "energy_probe": ("energy_fj", "vdd_only_fj"),
    "hold":         ("wrong",),
    "offset":       ("prior_low_mv", "prior_high_mv"),
    "standby_probe": ("low_na", "high_na"),
}


def corner_at(corner, vdd=None, temp=None):
    """A corner with its supply or temperature moved, named after both."""
    vdd = corner.vdd if vdd is None else vdd
    temp = corner.temp if temp is None else temp
    name = corner.name if (vdd, temp) == (corner.vdd, corner.temp) else f"{corner.name}_{vdd:g}V_{temp:g}C"
    return dataclasses.replace(corner, name=name, vdd=vdd, temp=temp)


def deck(bench, cells, corner, seed=None):
    """The run deck of `bench` on the netlist text `cells`, laid out as the
    sign-off tool lays out its own: models, seed, temperature, supply, the
    cells and then the bench without its title line."""
    path = BENCHES / f"{bench}.sp"
    try:
        text = path.read_text()
    except OSError as error:
        raise ngspice.SimError(f"{path}: cannot be read ({error.strerror})") from None
    title, _, body = text.partition("\n")
    if not title.startswith("*"):
        raise ngspice.SimError(f"{path}: the first line is not a title")
    mismatch = seed is not None
    lines = [f"* {bench} at {corner.name}{f', seed {seed}' if mismatch else ''}",
             *kit.model_lines(corner, mismatch=mismatch),
             f".option seed={seed if mismatch else 1}",
             f".temp {corner.temp:g}",
             f".param vdd={corner.vdd:g}",
             cells.rstrip(),
             body]
    return "\n".join(lines)


def run(bench, cells, corner, folder, seed=None):
    name = f"{bench}_{corner.name}" + (f"_{seed}" if seed is not None else "")
    return ngspice.run(deck(bench, cells, corner, seed), Path(folder) / name, bench, expect=EXPECT.get(bench, ()))


def run_many(jobs, folder, workers=None):
    """Figures of (bench, cells, corner, seed) jobs, in order."""
    runs = []
    for bench, cells, corner, seed in jobs:
        name = f"{bench}_{corner.name}" + (f"_{seed}" if seed is not None else "")
        runs.append((deck(bench, cells, corner, seed), Path(folder) / name, bench, EXPECT.get(bench, ())))
    return ngspice.run_many(runs, workers)
