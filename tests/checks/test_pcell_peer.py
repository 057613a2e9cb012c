# ----------------------------------------------------------------------------
# test_pcell_peer.py : PCell comparison check, run with the klayout binary
# ----------------------------------------------------------------------------

import ast
import os
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT     = Path(__file__).resolve().parents[2]
CHECK    = ROOT / "checks" / "pcell_peer.py"
CASES    = ROOT / "tests" / "cases" / "pcell_peer"
FAULT    = ROOT / "tests" / "faults" / "mos_contact_shifted.patch"
THICKET  = ROOT / "target" / "release" / "thicket"
STAND_IN = CASES / "stand_in_thicket.sh"
PDK_ROOT = Path(os.environ.get("PDK_ROOT") or "/opt/pdk")
KIT      = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "klayout"


def listed_sizes():
    tree = ast.parse(CHECK.read_text())
    found = [ast.literal_eval(node.value) for node in tree.body
             if isinstance(node, ast.Assign) and any(getattr(target, "id", None) == "SIZES" for target in node.targets)]
    assert len(found) == 1, f"{CHECK}: SIZES assigned {len(found)} times, not once"
    return found[0]


def run_check(thicket=THICKET, klayout_path=KIT, **settings):
    env = dict(os.environ, KLAYOUT_PATH=str(klayout_path), THICKET_REAL=str(THICKET), **settings)
    command = ["klayout", "-zz", "-r", str(CHECK)]
    if thicket is not None:
        command += ["-rd", f"thicket={thicket}"]
    done = subprocess.run(command, capture_output=True, text=True, env=env)
    return done.returncode, done.stdout + done.stderr


def agree_line():
    count = len(listed_sizes())
    return f"pcell_peer: {2 * count} devices agree with the PCell ({count} sizes, nmos and pmos)"


def differ_line():
    devices = 2 * len(listed_sizes())
    return f"{devices} of {devices} devices differ from the PCell"


# ============================================================================
# Passing runs
# ============================================================================

def test_real_kit_agrees():
    status, output = run_check()
    assert status == 0, output
    assert agree_line() in output, output
    assert output.count(": agrees\n") == 2 * len(listed_sizes()), output


def test_pcell_as_thicket_agrees(tmp_path):
    views = tmp_path / "views"
    made = subprocess.run(["klayout", "-zz", "-r", str(CASES / "pcell_as_thicket.py"),
                           "-rd", f"check={CHECK}", "-rd", f"views={views}"],
                          capture_output=True, text=True, env=dict(os.environ, KLAYOUT_PATH=str(KIT)))
    assert made.returncode == 0, made.stdout + made.stderr
    assert len(list(views.glob("*.gds"))) == 2 * len(listed_sizes())

    status, output = run_check(STAND_IN, PCELL_PEER_THICKET="pcell", PCELL_PEER_VIEWS=str(views))
    assert status == 0, output
    assert agree_line() in output, output


# ============================================================================
# Deliberate bug in a copy of the crate
# ============================================================================

@pytest.fixture(scope="module")
def patched_thicket(tmp_path_factory):
    base = tmp_path_factory.mktemp("patched")
    crate = base / "crate"

    # tracked files of the work tree
    listed = subprocess.run(["git", "-C", str(ROOT), "ls-files", "-z"], capture_output=True, check=True).stdout
    for name in filter(None, listed.split(b"\0")):
        source = ROOT / os.fsdecode(name)
        if source.is_file():
            target = crate / os.fsdecode(name)
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, target)

    # Git must not find a repository above the copy. Inside one, git apply
    # takes paths relative to that repository and skips the patch silently.
    env = dict(os.environ, GIT_CEILING_DIRECTORIES=str(base))
    applied = subprocess.run(["git", "apply", str(FAULT)], cwd=crate, env=env, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stderr
    assert "Deliberate test bug" in (crate / "src" / "primitive" / "mos.rs").read_text()

    # own target folder, so the project's binary is left alone
    env = dict(os.environ, CARGO_TARGET_DIR=str(base / "target"))
    built = subprocess.run(["cargo", "build", "--release", "--locked", "-j", "2"],
                           cwd=crate, env=env, capture_output=True, text=True)
    assert built.returncode == 0, built.stderr[-4000:]
    return base / "target" / "release" / "thicket"


def test_contact_shifted_fails(patched_thicket):
    status, output = run_check(patched_thicket)
    assert status == 1, output
    assert "devices differ from the PCell" in output, output
    differing = [line for line in output.splitlines() if " NG=" in line and not line.endswith(": agrees")]
    assert differing, output
    assert all(": Cont: XOR not empty" in line for line in differing), output


# ============================================================================
# Kit missing or incomplete
# ============================================================================

@pytest.mark.parametrize("where", ["empty", "other_folder"])
def test_no_library_fails(where, tmp_path):
    status, output = run_check(klayout_path="" if where == "empty" else tmp_path)
    assert status == 1, output
    assert "pcell_peer: library SG13_dev not found" in output, output


@pytest.mark.parametrize("defect, message", [
    ("no_pmos", "pcell_peer: library SG13_dev holds no PCell pmos"),
    ("no_cont", ": Cont: empty in the PCell"),
])
def test_stand_in_kit_fails(defect, message):
    status, output = run_check(klayout_path=CASES / "kit", PCELL_PEER_STAND_IN=defect)
    assert status == 1, output
    assert message in output, output


# ============================================================================
# Generator faulty or missing
# ============================================================================

@pytest.mark.parametrize("mode, messages", [
    ("refuses",   ["thicket build failed (exit 1): ", "cell.name: stand-in refusal"]),
    ("no_gds",    [": no GDS at "]),
    ("garbled",   [" unreadable: Stream has unknown format"]),
    ("truncated", [" unreadable: Unexpected end-of-file"]),
    ("no_cont",   [": Cont: empty in the thicket cell within the footprint"]),
])
def test_stand_in_thicket_fails(mode, messages):
    status, output = run_check(STAND_IN, PCELL_PEER_THICKET=mode)
    assert status == 1, output
    for message in messages:
        assert message in output, output
    assert differ_line() in output, output


def test_no_thicket_given_fails():
    status, output = run_check(None)
    assert status == 1, output
    assert "pcell_peer: no thicket binary given (-rd thicket=PATH)" in output, output


def test_missing_thicket_fails(tmp_path):
    missing = tmp_path / "thicket"
    status, output = run_check(missing)
    assert status == 1, output
    assert f"pcell_peer: thicket binary {missing} not found or not executable" in output, output


# ============================================================================
# Sizes of the check
# ============================================================================

def cell_sizes():
    """(cell, device, W nm, L nm, fingers) of every device whose finger width is on the 5 nm grid."""
    found = []
    for path in sorted((ROOT / "cells").glob("*.toml")):
        with open(path, "rb") as file:
            description = tomllib.load(file)
        for device in description.get("device", []):
            width, length, fingers = round(device["w"] * 1000), round(device["l"] * 1000), device["fingers"]
            if width % (5 * fingers) == 0:
                found.append((path.stem, device["name"], width, length, fingers))
    return found


def test_sizes_listed():
    assert len(listed_sizes()) >= 12


def test_sizes_cover_cells():
    listed = {(round(w * 1000), round(l * 1000), fingers) for w, l, fingers in listed_sizes()}
    devices = cell_sizes()
    assert devices
    missing = [f"{cell} {device} W={width} nm L={length} nm NG={fingers}"
               for cell, device, width, length, fingers in devices if (width, length, fingers) not in listed]
    assert not missing, "not in SIZES: " + ", ".join(missing)
