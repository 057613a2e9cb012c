# ----------------------------------------------------------------------------
# test_energy_probe.py : energy probe on stand-in cells
# ----------------------------------------------------------------------------

import pytest

from sizing import benches, kit, ngspice
from stand_in import HIGH, cell

TYPICAL = kit.Corner("tt", "tt", 1.2, 27.0)

# Windows of benches/energy_probe.sp, in s
WINDOWS = (9.6e-9 - 4.05e-9, 17.05e-9 - 11.45e-9)


# SA0 and SAB0 follow the bitlines unless told apart
def stand_in(drawn="0", out=HIGH, sense="v(BL, VSS)", sense_bar="v(BLB, VSS)", bitline="0"):
    return cell(out, drawn, [f"BSA SA0 VSS V = {sense}", f"BSAB SAB0 VSS V = {sense_bar}", f"IBL BL VSS {bitline}"])


def probe(cells, folder):
    return benches.run("energy_probe", cells, TYPICAL, folder)


# ============================================================================
# Figures against the energy of a known current
# ============================================================================

def test_steady_current_reads_back_as_its_energy(tmp_path):
    found = probe(stand_in(drawn="10e-6"), tmp_path)
    expected = 1.2 * 10e-6 * sum(WINDOWS) / 2 * 1e15
    assert found["energy_fj"] == pytest.approx(expected, rel=0.005)
    assert found["vdd_only_fj"] == pytest.approx(expected, rel=0.005)


# BL sits at VDD in the read of 1 and 100 mV under it in the read of 0
def test_bitline_current_counts_in_the_energy_only(tmp_path):
    found = probe(stand_in(bitline="5e-6"), tmp_path)
    expected = 5e-6 * (1.2 * WINDOWS[0] + 1.1 * WINDOWS[1]) / 2 * 1e15
    assert found["energy_fj"] == pytest.approx(expected, rel=0.005)
    assert found["vdd_only_fj"] == pytest.approx(0, abs=0.01)


# Current drawn only while SAEN is high lands in the windows of both reads,
# and a current returned to the supply counts against the energy
@pytest.mark.parametrize("sign", [1, -1])
def test_energy_follows_the_sense_of_the_current(sign, tmp_path):
    found = probe(stand_in(drawn=f"{sign} * 20e-6 * v(SAEN, VSS) / v(VDD, VSS)"), tmp_path)
    assert sign * found["energy_fj"] > 0
    high = 2.5e-9 + 0.05e-9
    assert found["energy_fj"] == pytest.approx(sign * 1.2 * 20e-6 * high * 1e15, rel=0.03)


# ============================================================================
# Runs that must give no figure
# ============================================================================

@pytest.mark.parametrize("out", ["0.5", f"(1 - {HIGH})"], ids=["half_supply", "inverted"])
def test_output_off_its_rail_stops_the_run(out, tmp_path):
    with pytest.raises(ngspice.SimError, match="before the read"):
        probe(stand_in(out=out), tmp_path)


@pytest.mark.parametrize("sense, sense_bar, node", [
    ("v(BL, VSS)", "0.9 * v(BLB, VSS)", "SAB0"),
    ("0.9 * v(BL, VSS)", "v(BLB, VSS)", "SA0"),
])
def test_sense_node_off_its_bitline_stops_the_run(sense, sense_bar, node, tmp_path):
    with pytest.raises(ngspice.SimError, match=f"{node} is not restored"):
        probe(stand_in(sense=sense, sense_bar=sense_bar), tmp_path)


def test_missing_cell_stops_the_run(tmp_path):
    with pytest.raises(ngspice.SimError):
        probe("* no cell\n", tmp_path)


def test_garbled_cell_stops_the_run(tmp_path):
    with pytest.raises(ngspice.SimError):
        probe(".subckt sense_amp BL BLB SAEN OUT OUTB VDD VSS\nXQ 1 2 nomodel\n.ends sense_amp\n", tmp_path)
