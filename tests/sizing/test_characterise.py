# ----------------------------------------------------------------------------
# test_characterise.py : operating points against plain DC sweeps
# ----------------------------------------------------------------------------

import csv
import re

import pytest
from scipy.constants import epsilon_0

from sizing import characterise, kit, ngspice

TYPICAL = kit.Corner("tt", "tt", 1.2, 27.0)
W       = 1e-6
L       = 0.13e-6
BIAS    = 0.6
STEP    = 0.005


def swept_current(mos, folder):
    """Drain current at BIAS - STEP, BIAS and BIAS + STEP from a DC sweep of the gate."""
    vdd = TYPICAL.vdd
    if mos == "nmos":
        circuit = [f"X1 d g 0 0 sg13_lv_nmos w={W} l={L} ng=1", "VG g 0 0", f"VD d 0 {BIAS}"]
        sweep = f"dc VG {BIAS - STEP} {BIAS + STEP} {STEP}"
    else:
        circuit = [f"VS s 0 {vdd}", f"X1 d g s s sg13_lv_pmos w={W} l={L} ng=1", "VG g 0 0", f"VD d 0 {vdd - BIAS}"]
        sweep = f"dc VG {vdd - BIAS + STEP} {vdd - BIAS - STEP} {-STEP}"
    lines = ["* dc sweep", *kit.model_lines(TYPICAL), f".temp {TYPICAL.temp}", *circuit,
             ".control", "set num_threads=1", sweep, "let current = abs(i(vd))",
             "let below = current[0]", "let at = current[1]", "let above = current[2]",
             "print below at above", ".endc", ".end"]
    found = ngspice.run("\n".join(lines) + "\n", folder, "dc", expect=["below", "at", "above"])
    return found["below"], found["at"], found["above"]


@pytest.mark.parametrize("mos", ["nmos", "pmos"])
def test_operating_point_matches_dc_sweep(mos, tmp_path):
    point = characterise.operating_point(mos, W, L, BIAS, BIAS, TYPICAL, tmp_path / "op")
    below, at, above = swept_current(mos, tmp_path / "dc")
    assert at / 2 < point["id"] < at * 2
    assert point["gm"] == pytest.approx((above - below) / (2 * STEP), rel=0.05)
    assert 0.2 < point["vth"] < 0.7
    assert point["gds"] > 0


def test_gate_capacitance_near_oxide_capacitance(tmp_path):
    models = kit.models_folder()
    card = (models / "sg13g2_moslv_parm.lib").read_text()
    card = card[card.index(".model sg13g2_lv_nmos_psp "):]
    tox, factor_name = re.search(r"toxo\s*=\s*'([\d.eE+-]+)\*(\w+)'", card).groups()
    permittivity = float(re.search(r"epsroxo\s*=\s*([\d.eE+-]+)", card)[1])
    corners = (models / "cornerMOSlv.lib").read_text()
    typical = re.search(r"(?ims)^\.LIB mos_tt\s*$(.*?)^\.ENDL", corners)[1]
    factor = float(re.search(rf"{factor_name}\s*=\s*([\d.eE+-]+)", typical)[1])
    oxide = epsilon_0 * permittivity / (float(tox) * factor) * W * L

    point = characterise.operating_point("nmos", W, L, BIAS, BIAS, TYPICAL, tmp_path)
    assert oxide / 2 < point["cgg"] < oxide * 2
    assert point["cgg"] > point["cgs"] > point["cgd"] > 0


def test_off_current_is_small(tmp_path):
    off = characterise.leakage("nmos", W, L, TYPICAL, None, None, tmp_path / "off")
    hot = characterise.leakage("nmos", W, L, TYPICAL, None, 125, tmp_path / "hot")
    point = characterise.operating_point("nmos", W, L, TYPICAL.vdd, TYPICAL.vdd, TYPICAL, tmp_path / "on")
    assert 0 < off < point["id"] * 1e-4
    assert hot > off


def test_table_writes_rows(tmp_path):
    path = tmp_path / "devices.csv"
    rows = characterise.table([TYPICAL], path, tmp_path / "runs", mos_list=("pmos",), ws=(0.3e-6,),
                              ls=(0.13e-6, 0.18e-6), steps=2, workers=2)
    with open(path) as handle:
        read = list(csv.DictReader(handle))
    assert tuple(read[0]) == characterise.COLUMNS
    assert len(read) == len(rows) == 6
    assert [float(row["vgs"]) for row in read[:3]] == [0.0, 0.6, 1.2]
    assert float(read[0]["id"]) < float(read[1]["id"]) < float(read[2]["id"])
    assert {row["vds"] for row in read} == {"0.6"}
