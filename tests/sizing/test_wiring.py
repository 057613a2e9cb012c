# ----------------------------------------------------------------------------
# test_wiring.py : extracted wiring of the amplifier
# ----------------------------------------------------------------------------

import pytest

from sizing import wiring

DESCRIPTION = """
[cell]
name = "amp"
kit  = "ihp-sg13g2"
kind = "analog"

[mirror]
axis  = "vertical"
pairs = [["BL", "BLB"], ["SA0", "SAB0"]]
own   = ["SAEN", "VDD", "VSS"]
"""

# Magic's pieces, both letter cases and a scale suffix
NETLIST = """* amp, extracted
.subckt amp BL BLB SAEN VDD VSS
X0 SA0__label1xt0 SAB0__label2xt0 VSS__label4xt0 VSS sg13_lv_nmos w=0.5u l=0.13u
R0 SA0__label1xt0 SA0__label1xn1 12.5
Cw0 SA0__label1xt0 SAB0__label2xt0 1.0e-16
Cw1 sab0__label2xn3 sa0__label1xn1 2.5e-17
Cw2 SA0__label1xt0 SA0__label1xn1 4.0e-17
Cw3 SA0__label1xt0 0 5e-18
Cw4 VDD__label3xt0 SAB0__label2xt0 2e-17
Cw5 SAEN SA0__label1xn1 0.01f
Cw6 0 VSS__label4xt0 3e-18
.ends amp
"""

SPELLING = {"SA0": "sa0", "SAB0": "sab0", "SAEN": "saen", "VDD": "vdd", "VSS": "vss"}


def write(folder, netlist=NETLIST, description=DESCRIPTION):
    (folder / "amp.spice").write_text(netlist)
    (folder / "amp.toml").write_text(description)
    return folder / "amp.spice", folder / "amp.toml"


# ============================================================================
# Reading
# ============================================================================

def test_pairs_are_summed_once_each(tmp_path):
    pairs = wiring.read(*write(tmp_path))
    assert sorted(pairs) == [("0", "SA0"), ("0", "VSS"), ("SA0", "SAB0"), ("SA0", "SAEN"), ("SAB0", "VDD")]
    assert pairs["SA0", "SAB0"] == pytest.approx(0.125, rel=1e-12)
    assert pairs["SAB0", "VDD"] == pytest.approx(0.02, rel=1e-12)
    assert pairs["SA0", "SAEN"] == pytest.approx(0.01, rel=1e-12)
    assert all(first < second for first, second in pairs)


def test_capacitor_inside_one_net_is_left_out(tmp_path):
    pairs = wiring.read(*write(tmp_path))
    assert not any(first == second for first, second in pairs)
    assert sum(pairs.values()) == pytest.approx(0.125 + 0.005 + 0.02 + 0.01 + 0.003, rel=1e-12)


def test_node_zero_is_kept_as_ground(tmp_path):
    pairs = wiring.read(*write(tmp_path))
    assert pairs["0", "SA0"] == pytest.approx(0.005, rel=1e-12)
    assert pairs["0", "VSS"] == pytest.approx(0.003, rel=1e-12)


def test_capacitors_use_the_schematic_spelling(tmp_path):
    pairs = wiring.read(*write(tmp_path))
    assert wiring.capacitors(pairs, SPELLING) == [
        "Cwire0 vss sa0 0.005f",
        "Cwire2 sa0 sab0 0.125f",
        "Cwire3 sa0 saen 0.01f",
        "Cwire4 sab0 vdd 0.02f",
    ]


# Node 0 and VSS are one node in the schematic
def test_capacitor_from_ground_to_vss_is_dropped():
    assert wiring.capacitors({("0", "VSS"): 1.0}, SPELLING) == []


# ============================================================================
# Refusals
# ============================================================================

def test_missing_netlist_is_refused(tmp_path):
    _, description = write(tmp_path)
    with pytest.raises(wiring.WiringError, match="absent.spice: cannot read the netlist"):
        wiring.read(tmp_path / "absent.spice", description)


def test_capacitor_with_three_fields_is_refused(tmp_path):
    netlist = NETLIST.replace("Cw4 VDD__label3xt0 SAB0__label2xt0 2e-17", "Cw4 VDD__label3xt0 SAB0__label2xt0")
    with pytest.raises(wiring.WiringError, match=r"amp\.spice:9: capacitor not read as NAME NODE NODE VALUE"):
        wiring.read(*write(tmp_path, netlist))


def test_capacitor_value_not_a_number_is_refused(tmp_path):
    netlist = NETLIST.replace("1.0e-16", "1.2x")
    with pytest.raises(wiring.WiringError, match=r"amp\.spice:5: capacitor value '1\.2x' not read"):
        wiring.read(*write(tmp_path, netlist))


def test_net_without_partner_is_refused(tmp_path):
    netlist = NETLIST.replace("Cw5 SAEN ", "Cw5 XQ__label9xt0 ")
    with pytest.raises(wiring.WiringError, match=r"no declared partner.*amp\.spice:10: XQ"):
        wiring.read(*write(tmp_path, netlist))


def test_netlist_without_capacitor_is_refused(tmp_path):
    netlist = "\n".join(line for line in NETLIST.split("\n") if not line.startswith("Cw"))
    with pytest.raises(wiring.WiringError, match=r"no capacitor in \.subckt amp"):
        wiring.read(*write(tmp_path, netlist))


def test_net_missing_from_the_schematic_is_refused(tmp_path):
    pairs = wiring.read(*write(tmp_path))
    names = {net: spelt for net, spelt in SPELLING.items() if net != "SAEN"}
    with pytest.raises(wiring.WiringError, match="extracted net SAEN is not a net of the schematic"):
        wiring.capacitors(pairs, names)


# ============================================================================
# Totals
# ============================================================================

@pytest.mark.parametrize("coupled, supply", [(1.5, 0.25), (0.25, 1.5)])
def test_totals_sum_both_ends_of_each_pair(coupled, supply):
    total = wiring.totals({("SA0", "SAB0"): coupled, ("SA0", "VDD"): supply, ("SAB0", "VSS"): 0.125})
    assert total == pytest.approx({"SA0": coupled + supply, "SAB0": coupled + 0.125, "VDD": supply, "VSS": 0.125},
                                  rel=1e-12)
