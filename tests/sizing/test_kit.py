# ----------------------------------------------------------------------------
# test_kit.py : corners, model lines and mismatch coefficients
# ----------------------------------------------------------------------------

import math
import re

import pytest

from sizing import kit

CORNERS = """
[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.20
temp    = 27

[[corner]]
name    = "ss_hot"
process = "ss"
vdd     = 1.08
temp    = 125
res     = "wcs"
cap     = "wcs"

[[corner]]
name    = "ff_cold"
process = "ff"
vdd     = 1.32
temp    = -40
res     = "bcs"
cap     = "bcs"
"""

PARAMETER = re.compile(r"^\s*\.param\s+(sg13g2_lv_(nmos|pmos)_(delvto|factuo|dw|dl)_mm)\s*=\s*(\S+)", re.M)


def write(folder, text, name="limits.toml"):
    path = folder / name
    path.write_text(text)
    return path


def corner(folder, name):
    return next(entry for entry in kit.read_corners(write(folder, CORNERS)) if entry.name == name)


# ============================================================================
# Kit folder
# ============================================================================

def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT"):
        kit.kit_root()


def test_missing_kit_folder_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match=re.escape(str(tmp_path / "ihp-sg13g2"))):
        kit.kit_root()


# ============================================================================
# Corners
# ============================================================================

def test_corners_read(tmp_path):
    corners = kit.read_corners(write(tmp_path, CORNERS))
    assert [entry.name for entry in corners] == ["tt", "ss_hot", "ff_cold"]
    assert corners[0] == kit.Corner("tt", "tt", 1.2, 27.0)
    assert (corners[1].res, corners[1].cap, corners[2].temp) == ("wcs", "wcs", -40.0)


def test_corner_without_vdd_fails(tmp_path):
    text = CORNERS.replace("vdd     = 1.08\n", "")
    with pytest.raises(kit.KitError, match=r"limits\.toml.*'ss_hot'.*vdd"):
        kit.read_corners(write(tmp_path, text))


def test_garbled_toml_fails(tmp_path):
    with pytest.raises(kit.KitError, match=r"limits\.toml.*TOML"):
        kit.read_corners(write(tmp_path, CORNERS.replace('name    = "tt"', 'name    = "tt')))


def test_unknown_process_fails(tmp_path):
    text = CORNERS.replace('process = "tt"', 'process = "nokit"')
    entry = kit.read_corners(write(tmp_path, text))[0]
    with pytest.raises(kit.KitError, match=r"cornerMOSlv\.lib.*mos_nokit"):
        kit.model_lines(entry)


def test_ss_hot_model_lines(tmp_path):
    folder = kit.kit_root() / "libs.tech/ngspice/models"
    assert kit.model_lines(corner(tmp_path, "ss_hot")) == [
        f".lib {folder}/cornerMOSlv.lib mos_ss",
        f".lib {folder}/cornerMOShv.lib mos_ss",
        f".lib {folder}/cornerRES.lib res_wcs",
        f".lib {folder}/cornerCAP.lib cap_wcs",
        f".lib {folder}/cornerHBT.lib hbt_typ",
        f".lib {folder}/cornerDIO.lib dio_ss",
        f".include {folder}/sg13g2_bondpad.lib",
    ]


def test_typical_and_mismatch_sections(tmp_path):
    typical = kit.model_lines(corner(tmp_path, "tt"))
    assert [line.split()[-1] for line in typical[:6]] == ["mos_tt", "mos_tt", "res_typ", "cap_typ", "hbt_typ", "dio_tt"]
    assert kit.model_lines(corner(tmp_path, "ff_cold"))[5].endswith("cornerDIO.lib dio_ff")
    assert kit.model_lines(corner(tmp_path, "ss_hot"), mismatch=True)[0].endswith("cornerMOSlv.lib mos_ss_mismatch")


# ============================================================================
# Mismatch
# ============================================================================

def test_mismatch_matches_library():
    text = kit.mismatch_file().read_text()
    written = PARAMETER.findall(text)
    assert len(written) == 8
    table = kit.read_mismatch()
    for _, mos, field, value in written:
        # delvto and factuo are per sqrt(um^2) in the library, per sqrt(m^2) here
        scale = 1e-6 if field in ("delvto", "factuo") else 1.0
        assert getattr(table[mos], field) == pytest.approx(float(value) * scale, rel=1e-12)


def test_mismatch_without_a_parameter_fails(tmp_path):
    text = kit.mismatch_file().read_text()
    lines = [line for line in text.splitlines() if "sg13g2_lv_pmos_dl_mm" not in line]
    with pytest.raises(kit.KitError, match="sg13g2_lv_pmos_dl_mm"):
        kit.read_mismatch(write(tmp_path, "\n".join(lines), "mismatch.lib"))


def test_mismatch_value_not_a_number_fails(tmp_path):
    text = re.sub(r"(sg13g2_lv_nmos_delvto_mm\s*=\s*)\S+", r"\g<1>0.00x39", kit.mismatch_file().read_text())
    with pytest.raises(kit.KitError, match=r"mismatch\.lib:\d+: sg13g2_lv_nmos_delvto_mm"):
        kit.read_mismatch(write(tmp_path, text, "mismatch.lib"))


def test_mismatch_duplicate_with_another_value_fails(tmp_path):
    text = kit.mismatch_file().read_text() + "\n.param sg13g2_lv_nmos_dw_mm = 1e-9\n"
    with pytest.raises(kit.KitError, match=r"mismatch\.lib:\d+: sg13g2_lv_nmos_dw_mm"):
        kit.read_mismatch(write(tmp_path, text, "mismatch.lib"))


def test_missing_mismatch_file_fails(tmp_path):
    with pytest.raises(kit.KitError, match="absent.lib"):
        kit.read_mismatch(tmp_path / "absent.lib")


def test_sigma_vth_follows_library_formula():
    library = (kit.models_folder() / "sg13g2_moslv_mod_mismatch.lib").read_text()
    formulas = set(re.findall(r"delvto='agauss\(0,\s*(sg13g2_lv_nmos_delvto_mm/[^,]+),", library))
    assert len(formulas) == 1
    delvto = float(dict((name, value) for name, _, _, value in PARAMETER.findall(kit.mismatch_file().read_text()))
                   ["sg13g2_lv_nmos_delvto_mm"])
    names = {"sqrt": math.sqrt, "m": 1, "w": 2e-6, "l": 0.3e-6, "sg13g2_lv_nmos_delvto_mm": delvto}
    expected = eval(formulas.pop(), {"__builtins__": {}}, names)
    assert kit.sigma_vth("nmos", 2e-6, 0.3e-6) == pytest.approx(expected, rel=1e-12)
    assert kit.sigma_vth("sg13_lv_nmos", 2e-6, 0.3e-6, multiplier=4) == pytest.approx(expected / 2, rel=1e-12)


def test_sigma_beta_holds_mobility_and_size_terms():
    pmos = kit.read_mismatch()["pmos"]
    terms = (pmos.factuo / math.sqrt(1e-6 * 0.13e-6), pmos.dw / 1e-6, pmos.dl / 0.13e-6)
    assert kit.sigma_beta("pmos", 1e-6, 0.13e-6) == pytest.approx(math.hypot(*terms), rel=1e-12)
    assert kit.sigma_beta("pmos", 1e-6, 0.13e-6, multiplier=4) < kit.sigma_beta("pmos", 1e-6, 0.13e-6)
