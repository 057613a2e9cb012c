# ----------------------------------------------------------------------------
# test_guard_ring.py : guard ring check, run with the klayout binary
# ----------------------------------------------------------------------------

import json
import os
import shutil
import struct
import subprocess
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import pytest

ROOT     = Path(__file__).resolve().parents[2]
CHECK    = ROOT / "checks" / "guard_ring.py"
CASES    = ROOT / "tests" / "cases" / "guard_ring"
PDK_ROOT = Path(os.environ.get("PDK_ROOT") or "/opt/pdk")
LYP      = Path("ihp-sg13g2") / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
BUILT    = ROOT / "build" / "gds" / "sense_amp.gds"

# listed misses of the check, kept as expected failures
MISSES = {
    "gate_across_nwell":           "a gate partly in NWell is reported without the phrase of every other gate failure",
    "p_ring_metal1_broken":        "closure is judged on diffusion only, so a ring of broken Metal1 passes",
    "p_ring_shorted_through_poly": "the ring's net is followed through metal only, so a short through GatPoly passes",
    "p_ring_two_gaps":             "the gap test is a heuristic, and a ring with two 0.3 um gaps is reported as no ring",
    "path_with_space":             "the gds list is split at white space, so a path with a space cannot be read",
}

# ============================================================================
# GDS stream writer
# ============================================================================

def kit_layers(lyp=PDK_ROOT / LYP):
    layers = {}
    for block in ElementTree.parse(lyp).getroot().iter("properties"):
        name, source = block.findtext("name"), block.findtext("source")
        if name and source and "/" in source:
            number, datatype = source.split("@")[0].split("/")
            layers.setdefault(name.strip(), (int(number), int(datatype)))
    return layers

def real8(value):
    if value == 0:
        return bytes(8)
    sign, value, exponent = (0x80 if value < 0 else 0), abs(value), 64
    while value >= 1:
        value, exponent = value / 16, exponent + 1
    while value < 1 / 16:
        value, exponent = value * 16, exponent - 1
    return bytes([sign | exponent]) + int(round(value * 2**56)).to_bytes(7, "big")

def record(kind, data_type, payload=b""):
    return struct.pack(">HBB", 4 + len(payload), kind, data_type) + payload

def ints2(*values):
    return struct.pack(f">{len(values)}h", *values)

def ints4(*values):
    return struct.pack(f">{len(values)}i", *values)

def ascii(text):
    data = text.encode()
    return data + b"\0" * (len(data) % 2)

# A case draws boxes [LAYER, X0, Y0, X1, Y1] in nm, each with an optional
# sixth item for GDS property 1, labels [LAYER, TEXT, X, Y] and instances
# [CELL, X, Y, TURN], where TURN is r0 or m90 and m90 mirrors x.
def write_gds(case, path, layers):
    now = ints2(2026, 1, 1, 0, 0, 0) * 2
    out = [record(0x00, 2, ints2(600)), record(0x01, 2, now), record(0x02, 6, ascii("guard_ring_case")),
           record(0x03, 5, real8(1e-3) + real8(1e-9))]
    for name, cell in case["cells"].items():
        out += [record(0x05, 2, now), record(0x06, 6, ascii(name))]
        for box in cell.get("boxes", []):
            layer, x0, y0, x1, y1 = box[:5]
            number, datatype = layers[layer]
            out += [record(0x08, 0), record(0x0D, 2, ints2(number)), record(0x0E, 2, ints2(datatype)),
                    record(0x10, 3, ints4(x0, y0, x1, y0, x1, y1, x0, y1, x0, y0))]
            if len(box) > 5:
                out += [record(0x2B, 2, ints2(1)), record(0x2C, 6, ascii(box[5]))]
            out.append(record(0x11, 0))
        for layer, text, x, y in cell.get("labels", []):
            number, datatype = layers[layer]
            out += [record(0x0C, 0), record(0x0D, 2, ints2(number)), record(0x16, 2, ints2(datatype)),
                    record(0x10, 3, ints4(x, y)), record(0x19, 6, ascii(text)), record(0x11, 0)]
        for target, x, y, turn in cell.get("instances", []):
            out += [record(0x0A, 0), record(0x12, 6, ascii(target))]
            if turn == "m90":
                # reflected about the x axis and turned by 180 degrees, which negates x
                out += [record(0x1A, 1, struct.pack(">H", 0x8000)), record(0x1C, 5, real8(180.0))]
            out += [record(0x10, 3, ints4(x, y)), record(0x11, 0)]
        out.append(record(0x07, 0))
    out.append(record(0x04, 0))
    path.write_bytes(b"".join(out))

# ============================================================================
# Running the check
# ============================================================================

def run_check(files, pdk_root=PDK_ROOT, mode="-zz", extra=()):
    env = dict(os.environ, PDK_ROOT=str(pdk_root))
    command = ["klayout", mode, "-r", str(CHECK), "-rd", "gds=" + " ".join(str(f) for f in files), *extra]
    done = subprocess.run(command, capture_output=True, text=True, env=env, timeout=300)
    return done.returncode, done.stdout + done.stderr

def case_names():
    return sorted(path.stem for path in CASES.glob("*.json"))

def case_params():
    marks = {name: pytest.mark.xfail(strict=False, reason=f"listed miss: {reason}") for name, reason in MISSES.items()}
    return [pytest.param(name, marks=marks.get(name, ())) for name in case_names()]

@pytest.fixture(scope="module")
def layers():
    return kit_layers()

def case_gds(name, folder, layers):
    """The case written as FOLDER/NAME.gds."""
    gds = folder / f"{name}.gds"
    write_gds(json.loads((CASES / f"{name}.json").read_text()), gds, layers)
    return gds

@pytest.mark.parametrize("name", case_params())
def test_case(name, layers, tmp_path):
    case = json.loads((CASES / f"{name}.json").read_text())
    gds = tmp_path / f"{case['top']}.gds"
    write_gds(case, gds, layers)
    status, output = run_check([gds])
    expect = case["expect"]
    assert status == expect["status"], output
    for line in expect.get("says", []):
        assert line in output, output
    for line in expect.get("not_says", []):
        assert line not in output, output
    lines = [line for line in output.splitlines() if line.strip()]
    assert all(line.startswith(f"guard_ring: {case['top']}: ") for line in lines), output

def test_cases_there():
    wanted = {"p_ring_vss", "n_ring_vdd", "p_ring_gap", "pmos_outside_ring", "p_ring_wrong_net",
              "two_gates_inside_first", "two_gates_outside_first"}
    assert wanted <= set(case_names())
    assert set(MISSES) <= set(case_names())

@pytest.mark.parametrize("mode", ["-zz", "-b"])
def test_failure_status_in_both_modes(mode, layers, tmp_path):
    gds = case_gds("p_ring_gap", tmp_path, layers)
    status, output = run_check([gds], mode=mode)
    assert status == 1, output
    assert "not inside a closed p+ ring on VSS" in output

def test_missing_file_fails(tmp_path):
    missing = tmp_path / "nowhere.gds"
    status, output = run_check([missing])
    assert status == 2, output
    assert f"guard_ring: {missing}: cannot read: no such file" in output

def test_missing_file_beside_good_one_fails(layers, tmp_path):
    good = case_gds("p_ring_vss", tmp_path, layers)
    status, output = run_check([good, tmp_path / "nowhere.gds"])
    assert status == 2, output
    assert "guard_ring: p_ring_vss: 1 gate enclosed" in output
    assert "nowhere.gds: cannot read" in output

@pytest.mark.parametrize("content", ["text", "truncated", "empty"])
def test_garbled_file_fails(content, layers, tmp_path):
    garbled = tmp_path / "garbled.gds"
    if content == "text":
        garbled.write_bytes(b"this is no GDS stream\n" * 40)
    elif content == "truncated":
        whole = case_gds("p_ring_vss", tmp_path, layers).read_bytes()
        garbled.write_bytes(whole[: len(whole) // 2])
    else:
        garbled.write_bytes(b"")
    status, output = run_check([garbled])
    assert status == 2, output
    assert f"guard_ring: {garbled}: " in output

def test_no_file_given_fails():
    env = dict(os.environ, PDK_ROOT=str(PDK_ROOT))
    done = subprocess.run(["klayout", "-zz", "-r", str(CHECK)], capture_output=True, text=True, env=env, timeout=300)
    assert done.returncode == 2, done.stdout + done.stderr
    assert "no GDS file given" in done.stdout

def test_layer_missing_from_kit_fails(layers, tmp_path):
    kit = tmp_path / "pdk"
    (kit / LYP).parent.mkdir(parents=True)
    text = (PDK_ROOT / LYP).read_text()
    assert "<name>pSD.drawing</name>" in text
    (kit / LYP).write_text(text.replace("<name>pSD.drawing</name>", "<name>pSD.renamed</name>"))
    gds = case_gds("p_ring_vss", tmp_path, layers)
    status, output = run_check([gds], pdk_root=kit)
    assert status == 2, output
    assert "layer pSD.drawing not in the kit's layer file" in output

def test_no_pdk_root_fails(tmp_path):
    env = {k: v for k, v in os.environ.items() if k != "PDK_ROOT"}
    done = subprocess.run(["klayout", "-zz", "-r", str(CHECK), "-rd", f"gds={tmp_path / 'x.gds'}"],
                          capture_output=True, text=True, env=env, timeout=300)
    assert done.returncode == 2, done.stdout + done.stderr
    assert "PDK_ROOT is not set" in done.stdout

def test_other_supply_names(layers, tmp_path):
    gds = case_gds("p_ring_vss", tmp_path, layers)
    status, output = run_check([gds], extra=["-rd", "vss=GND"])
    assert status == 1, output
    assert "is not inside a closed p+ ring on GND: the closed p+ ring around it is on VSS, the wrong net" in output

# ============================================================================
# The built sense amplifier
# ============================================================================

# The built cell is copied before it is read, because another make can
# rewrite build/ at any time.
@pytest.fixture(scope="module")
def sense_amp(tmp_path_factory):
    if not BUILT.exists():
        done = subprocess.run(["make", "-C", str(ROOT), "all"], capture_output=True, text=True, timeout=3600)
        assert done.returncode == 0, done.stdout[-4000:] + done.stderr[-4000:]
    copy = tmp_path_factory.mktemp("built") / "sense_amp.gds"
    shutil.copyfile(BUILT, copy)
    return copy

# flattened copy without p+ tap Activ (under pSD, outside NWell, off GatPoly)
STRIP_P_RING = """
import pya
layout = pya.Layout()
layout.read(src)
top = layout.top_cell()
layout.flatten(top.cell_index(), -1, True)
def index(name):
    number, datatype = [int(v) for v in layers[name].split("/")]
    return layout.find_layer(number, datatype)
activ, psd, nwell, poly = (index(n) for n in ("Activ.drawing", "pSD.drawing", "NWell.drawing", "GatPoly.drawing"))
psd_region, nwell_region, poly_region = (pya.Region(top.shapes(i)) for i in (psd, nwell, poly))
removed = 0
for shape in list(top.shapes(activ).each()):
    piece = pya.Region(shape.polygon)
    if not (piece & psd_region).is_empty() and (piece & nwell_region).is_empty() and (piece & poly_region).is_empty():
        top.shapes(activ).erase(shape)
        removed += 1
print("removed", removed)
layout.write(dst)
"""

def test_built_sense_amp_passes(sense_amp):
    status, output = run_check([sense_amp])
    assert status == 0, output
    assert output.strip().startswith("guard_ring: sense_amp: ") and output.strip().endswith(" gates enclosed"), output

def test_built_sense_amp_without_ring_activ_fails(sense_amp, layers, tmp_path):
    script = tmp_path / "strip.py"
    script.write_text("layers = " + repr({n: "%d/%d" % layers[n] for n in ("Activ.drawing", "pSD.drawing", "NWell.drawing", "GatPoly.drawing")})
                      + "\n" + STRIP_P_RING)
    stripped = tmp_path / "sense_amp.gds"
    done = subprocess.run(["klayout", "-b", "-r", str(script), "-rd", f"src={sense_amp}", "-rd", f"dst={stripped}"],
                          capture_output=True, text=True, timeout=300)
    assert done.returncode == 0 and "removed" in done.stdout, done.stdout + done.stderr
    assert int(done.stdout.split("removed")[1].split()[0]) > 0

    status, output = run_check([stripped])
    assert status == 1, output
    failing = [line for line in output.splitlines() if "is not inside" in line]
    assert failing, output
    # every nmos gate fails for want of its p+ ring, and no pmos gate does
    assert all("nmos gate" in line and "not inside a closed p+ ring on VSS" in line for line in failing), output
    status_clean, clean = run_check([sense_amp])
    total = int(clean.split("sense_amp: ")[1].split()[0])
    assert f"of {total} gates not enclosed" in output
