# ----------------------------------------------------------------------------
# test_offset.py : gate sources, predicted sigma and one sensitivity
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import pytest

from sizing import amplifier, kit, ngspice, offset, wiring

ROOT      = Path(__file__).resolve().parents[2]
TYPICAL   = kit.Corner("tt", "tt", 1.2, 27.0)
S         = amplifier.Size

BASE = {"R1":  S(0.6,  0.13, 1), "R2":  S(0.6,  0.13, 1),
        "N1":  S(2.0,  0.13, 4), "N2":  S(2.0,  0.13, 4),
        "P1":  S(1.2,  0.13, 4), "P2":  S(1.2,  0.13, 4),
        "N3":  S(2.0,  0.13, 4),
        "NS1": S(0.3,  0.13, 1), "NS2": S(0.3,  0.13, 1),
        "PS1": S(0.45, 0.13, 1), "PS2": S(0.45, 0.13, 1),
        "ND1": S(0.6,  0.13, 1), "ND2": S(0.6,  0.13, 1),
        "NG1": S(0.5,  0.13, 1), "NG2": S(0.5,  0.13, 1),
        "PU1": S(0.8,  0.13, 1), "PU2": S(0.8,  0.13, 1),
        "PG1": S(0.8,  0.13, 1), "PG2": S(0.8,  0.13, 1),
        "KN1": S(0.15, 0.13, 1), "KN2": S(0.15, 0.13, 1),
        "KP1": S(0.15, 0.13, 1), "KP2": S(0.15, 0.13, 1),
        "NI":  S(0.6,  0.13, 2), "PI":  S(0.8,  0.13, 2)}

# Stand-in devices with a resistor from gate to source, so a gate voltage can be read
SMALL = """* stand-in
.subckt sense_amp G D VSS
XN1 D G VSS VSS probe w=1u l=0.13u ng=1 m=1
XN2 G D VSS VSS probe w=1u l=0.13u ng=1 m=1
.ends sense_amp
.subckt probe d g s b w=1u l=1u ng=1 m=1
Rgate g s 1k
.ends probe
"""


# ============================================================================
# Gate sources
# ============================================================================

def test_gate_source_is_inserted_after_the_device():
    lines = offset.with_gate_source(SMALL, "N1", 0.01).split("\n")
    index = next(k for k, line in enumerate(lines) if line.startswith("XN1 "))
    assert lines[index] == "XN1 D sense_N1 VSS VSS probe w=1u l=0.13u ng=1 m=1"
    assert lines[index + 1] == "Vsense_N1 sense_N1 G 0.01"
    assert "XN2 G D VSS VSS probe w=1u l=0.13u ng=1 m=1" in lines


def test_positive_source_raises_the_gate(tmp_path):
    cells = offset.with_gate_source(SMALL, "N1", 0.05)
    deck = ["* polarity", cells, "X1 G D 0 sense_amp", "VG G 0 0.5", "VD D 0 0",
            ".control", "set num_threads=1", "op", "let gate_v = v(x1.sense_N1)", "print gate_v", ".endc", ".end"]
    found = ngspice.run("\n".join(deck) + "\n", tmp_path, "polarity", expect=["gate_v"])
    assert found["gate_v"] == pytest.approx(0.55, abs=1e-9)


def test_unknown_device_is_refused():
    with pytest.raises(offset.OffsetError, match="N7 has no X line"):
        offset.with_gate_source(SMALL, "N7", 0.01)


def test_two_subcircuits_are_refused():
    twice = SMALL + SMALL.replace("* stand-in\n", "")
    with pytest.raises(offset.OffsetError, match="2 '.subckt sense_amp' lines"):
        offset.with_gate_source(twice, "N1", 0.01)


def test_missing_subcircuit_is_refused():
    with pytest.raises(offset.OffsetError, match="0 '.subckt sense_amp' lines"):
        offset.with_gate_source(SMALL.replace("sense_amp", "other_amp"), "N1", 0.01)


@pytest.mark.parametrize("line", ["XN1 D G probe w=1u", "XN1 D G VSS VSS probe w=1u l", "XN1 D G VSS VSS w=1u"])
def test_garbled_device_line_is_refused(line):
    garbled = SMALL.replace("XN1 D G VSS VSS probe w=1u l=0.13u ng=1 m=1", line)
    with pytest.raises(offset.OffsetError, match="not read as NAME D G S B MODEL"):
        offset.with_gate_source(garbled, "N1", 0.01)


def test_width_is_scaled_on_the_device_line():
    lines = offset.with_width(SMALL, "N1", 1.02).split("\n")
    assert "XN1 D G VSS VSS probe w=1.02u l=0.13u ng=1 m=1" in lines
    assert "XN2 G D VSS VSS probe w=1u l=0.13u ng=1 m=1" in lines


# ============================================================================
# Predicted sigma
# ============================================================================

SIZES = {"N1": S(2.0, 0.13, 4), "N2": S(2.0, 0.13, 4),
         "P1": S(1.2, 0.15, 4), "P2": S(1.2, 0.15, 4),
         "R1": S(0.6, 0.2,  1), "R2": S(0.6, 0.2,  1)}


def expected_sigma(sizes, threshold, beta, state):
    table = kit.read_mismatch()
    total = 0.0
    for device, mos in (("N1", "nmos"), ("P1", "pmos"), ("R1", "pmos")):
        size = sizes[device]
        area = size.w * size.l
        coefficients = table[mos]
        sigma_vth_mv = coefficients.delvto * 1e6 / math.sqrt(area) * 1e3
        sigma_beta = math.sqrt((coefficients.factuo * 1e6) ** 2 / area
                               + (coefficients.dw * 1e6 / size.w) ** 2 + (coefficients.dl * 1e6 / size.l) ** 2)
        total += 2 * (threshold[device][state] * sigma_vth_mv) ** 2 + 2 * (beta[device][state] * sigma_beta) ** 2
    return math.sqrt(total)


@pytest.mark.parametrize("order", ["n_largest", "p_largest"])
def test_predicted_sigma_matches_formula(order):
    large, small = (1.0, 0.9), (0.3, 0.2)
    threshold = {"N1": large, "P1": small, "R1": (0.05, 0.08)}
    beta = {"N1": (140.0, 120.0), "P1": (-40.0, -30.0), "R1": (6.0, 9.0)}
    if order == "p_largest":
        threshold["N1"], threshold["P1"] = threshold["P1"], threshold["N1"]
        beta["N1"], beta["P1"] = beta["P1"], beta["N1"]
    sens = offset.Sensitivities(threshold, beta, (0.0, 0.0))

    prediction = offset.predicted_sigma(SIZES, sens)
    alone = offset.predicted_sigma(SIZES, offset.Sensitivities({"N1": threshold["N1"]}, beta, (0.0, 0.0)))
    for k, state in enumerate(offset.STATES):
        assert prediction[state].sigma == pytest.approx(expected_sigma(SIZES, threshold, beta, k), rel=1e-9)
        assert sum(prediction[state].shares.values()) == pytest.approx(1.0, rel=1e-12)
        assert prediction[state].shares["n_pair"] == pytest.approx(
            (alone[state].sigma / prediction[state].sigma) ** 2, rel=1e-9)


def test_unequal_pair_is_refused():
    sizes = SIZES | {"N2": S(2.2, 0.13, 4)}
    sens = offset.Sensitivities({"N1": (1.0, 1.0)}, {"N1": (100.0, 100.0)}, (0.0, 0.0))
    with pytest.raises(offset.OffsetError, match="N1 and N2 differ in size"):
        offset.predicted_sigma(sizes, sens)


def test_missing_beta_is_refused():
    sens = offset.Sensitivities({"N1": (1.0, 1.0)}, {}, (0.0, 0.0))
    with pytest.raises(offset.OffsetError, match="no beta sensitivity"):
        offset.predicted_sigma(SIZES, sens)


# ============================================================================
# Sensitivity on the kit
# ============================================================================

# A positive source on N1's gate acts as if SAB0 were higher at N1, so SA0
# falls first unless BL - BLB rises by about the same amount. The N1
# sensitivity is therefore positive and near 1 after either prior state, and
# a wider N1 moves the offset the same way.
def test_n1_sensitivity_near_one(tmp_path):
    description = ROOT / "cells" / "sense_amp.toml"
    cells = amplifier.schematic(description.read_text(), folder=tmp_path)

    sens = offset.sensitivities(cells, TYPICAL, tmp_path, devices=("N1",))
    for value in sens.threshold["N1"]:
        assert 0.5 < value < 1.5
    for value in sens.beta["N1"]:
        assert value > 0
