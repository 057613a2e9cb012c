# ----------------------------------------------------------------------------
# test_standby.py : standby probe on stand-in cells and the leakage model
# ----------------------------------------------------------------------------

import pytest

from sizing import amplifier, benches, kit, ngspice, standby
from stand_in import HIGH, cell

TYPICAL = kit.Corner("tt", "tt", 1.2, 27.0)


def stand_in(low, high, bitlines=(0.0, 0.0), out=HIGH, drawn=None):
    drawn = drawn or f"{low} + ({high} - {low}) * {HIGH}"
    return cell(out, drawn, [f"IBL BL VSS {bitlines[0]:g}", f"IBLB BLB VSS {bitlines[1]:g}"])


def probe(cells, folder):
    return benches.run("standby_probe", cells, TYPICAL, folder)


# ============================================================================
# Probe
# ============================================================================

def test_set_current_reads_back_in_both_states(tmp_path):
    found = probe(stand_in(2e-9, 2e-9, bitlines=(0.3e-9, 0.5e-9)), tmp_path)
    assert found["low_na"] == pytest.approx(2.8, rel=0.01)
    assert found["high_na"] == pytest.approx(2.8, rel=0.01)


@pytest.mark.parametrize("low, high", [(1e-9, 3e-9), (3e-9, 1e-9)])
def test_unequal_states_keep_their_order(low, high, tmp_path):
    found = probe(stand_in(low, high), tmp_path)
    assert found["low_na"] == pytest.approx(low * 1e9, rel=0.01)
    assert found["high_na"] == pytest.approx(high * 1e9, rel=0.01)


@pytest.mark.parametrize("out", ["0.5", f"(1 - {HIGH})"], ids=["half_supply", "inverted"])
def test_output_off_its_rail_stops_the_run(out, tmp_path):
    with pytest.raises(ngspice.SimError, match="not at its rail"):
        probe(stand_in(1e-9, 1e-9, out=out), tmp_path)


def test_current_still_falling_stops_the_run(tmp_path):
    with pytest.raises(ngspice.SimError, match="not settled"):
        probe(stand_in(1e-9, 1e-9, drawn="1e-9 * (1 + exp(-time / 40e-6))"), tmp_path)


# ============================================================================
# Model
# ============================================================================

OFF   = {"low": ["NI", "PS1", "PS2", "KN2", "KP2"], "high": ["NI", "PS1", "PS2", "KN1", "KP1"]}
STACK = {"low": ["N1+N2+N3", "PG2+PU2", "ND2+NG2"], "high": ["N1+N2+N3", "PG1+PU1", "ND1+NG1"]}
GATE  = {"low": ["R1", "R2", "PI", "NS1", "NS2", "KN1", "KP1"],
         "high": ["R1", "R2", "PI", "NS1", "NS2", "KN2", "KP2"]}


def test_model_sums_its_terms(monkeypatch, tmp_path):
    names = sorted(standby.TYPES)
    off = {name: (index + 1) * 1e-12 for index, name in enumerate(names)}
    gate = {name: (index + 1) * 1e-14 for index, name in enumerate(names)}

    def stacked(levels):
        return 1e-13 * sum(off[name] * 1e12 for level in levels for name in level) ** 2

    monkeypatch.setattr(standby, "off_current", lambda name, *rest: off[name])
    monkeypatch.setattr(standby, "stack_current", lambda levels, *rest: stacked(levels))
    monkeypatch.setattr(standby, "gate_current", lambda name, *rest: gate[name])

    sizes = {name: amplifier.Size(0.5, 0.13, 1) for name in names}
    held = standby.predicted(sizes, TYPICAL, tmp_path)
    for state in ("low", "high"):
        stacks = [[[name] for name in label.split("+")] for label in STACK[state]]
        expected = (sum(off[name] for name in OFF[state]) + sum(stacked(levels) for levels in stacks)
                    + sum(gate[name] for name in GATE[state]))
        assert held[state].total == pytest.approx(expected, rel=1e-12)
        assert sorted(label for label, _ in held[state].terms) == sorted(
            OFF[state] + STACK[state] + [f"{name} gate" for name in GATE[state]])
    assert held["low"].total != held["high"].total


@pytest.mark.parametrize("mos", ["nmos", "pmos"])
def test_stack_leaks_less_than_one_device(mos, tmp_path):
    size = amplifier.Size(0.6, 0.13, 1)
    names = ("NG1", "ND1") if mos == "nmos" else ("PG1", "PU1")
    sizes = dict.fromkeys(names, size)
    alone = standby.off_current(names[0], sizes, TYPICAL, tmp_path)
    stacked = standby.stack_current(((names[0],), (names[1],)), sizes, TYPICAL, tmp_path)
    assert 0 < stacked < alone / 2


@pytest.mark.parametrize("mos, name", [("nmos", "NS1"), ("pmos", "R1")])
def test_gate_current_follows_gate_area(mos, name, tmp_path):
    narrow = standby.gate_current(name, {name: amplifier.Size(0.6, 0.13, 1)}, TYPICAL, tmp_path / "narrow")
    wide = standby.gate_current(name, {name: amplifier.Size(1.2, 0.13, 2)}, TYPICAL, tmp_path / "wide")
    assert narrow > 0
    assert wide == pytest.approx(2 * narrow, rel=0.1)
