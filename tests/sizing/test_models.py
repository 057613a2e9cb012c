# ----------------------------------------------------------------------------
# test_models.py : node capacitance, delay and energy models against the kit
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import pytest

from sizing import amplifier, benches, kit, models

ROOT    = Path(__file__).resolve().parents[2]
CELL    = ROOT / "cells" / "sense_amp.toml"
TYPICAL = kit.Corner("tt", "tt", 1.2, 27.0)
FEMTO   = 1e-15


# ============================================================================
# Node capacitance
# ============================================================================

MADE_UP = amplifier.Form(
    name="made_up", about="four devices around X", pairs=(), own=(), shield=(), apart=(), rows=(),
    devices=(("MA", "nmos", "X", "G", "Y",   "VSS"),
             ("MB", "pmos", "Y", "X", "VDD", "VDD"),
             ("MC", "nmos", "Z", "Z", "X",   "VSS"),
             ("MD", "nmos", "Z", "G", "VSS", "VSS")))

# Each device's terms in its own decade, so a stray term shows
POINTS = {"MA": {"cgg": 1e-15,  "cdd": 2e-15,  "csb": 3e-15},
          "MB": {"cgg": 10e-15, "cdd": 20e-15, "csb": 30e-15},
          "MC": {"cgg": 100e-15, "cdd": 200e-15, "csb": 300e-15},
          "MD": {"cgg": 1000e-15, "cdd": 2000e-15, "csb": 3000e-15}}


def test_node_capacitance_sums_wiring_gate_drain_and_source():
    totals = {"X": 0.5, "Z": 0.25}
    # wiring, MA drain, MB gate and MC source on X
    assert models.node_capacitance(MADE_UP, POINTS, totals, "X") == pytest.approx(
        (0.5 + 2 + 10 + 300) * FEMTO, rel=1e-12)
    # MA source and MB drain on Y
    assert models.node_capacitance(MADE_UP, POINTS, totals, "Y") == pytest.approx(23 * FEMTO, rel=1e-12)
    # wiring, MC gate and drain and MD drain on Z
    assert models.node_capacitance(MADE_UP, POINTS, totals, "Z") == pytest.approx(
        (0.25 + 100 + 200 + 2000) * FEMTO, rel=1e-12)
    # gates of MA and MD on G
    assert models.node_capacitance(MADE_UP, POINTS, {}, "G") == pytest.approx(1001 * FEMTO, rel=1e-12)


# ============================================================================
# Delay
# ============================================================================

def stage_points(**ions):
    points = {name: {"cgg": 0.0, "cdd": 0.0, "csb": 0.0, "vth": 0.4, "gm": 1e-3, "ion": 100e-6}
              for name, *_ in amplifier.PARALLEL.devices}
    for name, ion in ions.items():
        points[name]["ion"] = ion
    return points


# OUT carries 10 fF of wiring and the 10 fF load, S carries 5 fF. At 1.2 V
# 100 uA through PS1 makes the inverter 30 ps, and two stacked devices of
# 100 uA pull OUT through half the swing in 240 ps.
@pytest.mark.parametrize("ions, stage", [
    ({"ND1": 20e-6, "NG1": 20e-6}, 30e-12 + 1200e-12),
    ({"PU2": 20e-6, "PG2": 20e-6}, 1200e-12),
    ({"PS1": 5e-6, "PU2": 40e-6, "PG2": 40e-6}, 600e-12 + 240e-12),
], ids=["pull_down_slower", "pull_up_slower", "inverter_tips_it"])
def test_delay_takes_the_slower_stage_path(ions, stage):
    totals = {"OUT": 10.0, "S": 5.0, "SA0": 2.0, "TAIL": 1.0}
    found = models.delay(amplifier.PARALLEL, {}, stage_points(**ions), totals, TYPICAL)
    assert found["stage"] == pytest.approx(stage, rel=1e-9)
    # tail from 0.8 V at 100 uA, regeneration with 2 fF over 2 mS
    assert found["tail"] == pytest.approx(1e-15 * 0.8 / 2 / 100e-6, rel=1e-9)
    assert found["regeneration"] == pytest.approx(1e-12 * math.log(6), rel=1e-9)
    assert found["total"] == pytest.approx(found["tail"] + found["regeneration"] + stage, rel=1e-9)


# ============================================================================
# Against the kit
# ============================================================================

@pytest.fixture(scope="module")
def typical_runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("typical")
    sizes = amplifier.read_sizes(CELL)
    cells = amplifier.schematic(CELL.read_text(), folder=folder)
    points = models.device_points(amplifier.PARALLEL, sizes, TYPICAL, folder / "points", workers=2)
    delay, energy = benches.run_many([("delay", cells, TYPICAL, None), ("energy_probe", cells, TYPICAL, None)],
                                     folder / "benches", workers=2)
    return sizes, points, delay, energy


def test_delay_model_near_the_simulated_delay(typical_runs):
    sizes, points, delay, _ = typical_runs
    model = models.delay(amplifier.PARALLEL, sizes, points, {}, TYPICAL)["total"]
    ratio = model / (delay["delay_ps"] * 1e-12)
    assert 0.6 < ratio < 1.6, f"model {model * 1e12:.1f} ps, simulated {delay['delay_ps']:.1f} ps, ratio {ratio:.3f}"


def test_bitline_share_near_the_simulated_bitline_energy(typical_runs):
    _, points, _, energy = typical_runs
    share = models.bitline_share(amplifier.PARALLEL, points, {}, TYPICAL)
    simulated = (energy["energy_fj"] - energy["vdd_only_fj"]) * FEMTO
    assert simulated > 0
    ratio = share / simulated
    assert 0.6 < ratio < 1.6, f"model {share / FEMTO:.1f} fJ, simulated {simulated / FEMTO:.1f} fJ, ratio {ratio:.3f}"
