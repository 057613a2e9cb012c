# ----------------------------------------------------------------------------
# test_amplifier.py : descriptions of the amplifier and the generator's view
# ----------------------------------------------------------------------------

import re
import subprocess
import tomllib
from pathlib import Path

import pytest

from sizing import amplifier

ROOT = Path(__file__).resolve().parents[2]
CELL = ROOT / "cells" / "sense_amp.toml"
FORM = amplifier.PARALLEL
HEADER = ["sense_amp.toml : test description", "", "two lines of header"]


def body(text):
    lines = text.split("\n")
    while lines and (lines[0].startswith("#") or not lines[0].strip()):
        lines.pop(0)
    return "\n".join(lines)


def described(sizes=None):
    return amplifier.description(FORM, amplifier.read_sizes(CELL) if sizes is None else sizes, HEADER)


def gds_size(text, folder):
    folder.mkdir(parents=True)
    source = folder / "sense_amp.toml"
    source.write_text(text)
    result = subprocess.run([str(amplifier.THICKET), "build", str(source), "--out", str(folder)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return (folder / "gds" / "sense_amp.gds").stat().st_size


def subcircuit(spice):
    lines = spice.split("\n")
    start = next(k for k, line in enumerate(lines) if line.startswith(".subckt sense_amp "))
    end = next(k for k, line in enumerate(lines) if line.startswith(".ends"))
    return lines[start + 1:end]


# ============================================================================
# Description
# ============================================================================

def test_description_matches_the_cell_file():
    text = described()
    assert text.split("\n")[:3] == ["# sense_amp.toml : test description", "#", "# two lines of header"]
    assert body(text) == body(CELL.read_text())
    assert tomllib.loads(text) == tomllib.loads(CELL.read_text())


def test_description_holds_the_form_tables():
    data = tomllib.loads(described())
    assert [tuple(device[key] for key in ("name", "type", "d", "g", "s", "b")) for device in data["device"]] \
        == list(FORM.devices)
    assert [tuple(pair) for pair in data["mirror"]["pairs"]] == list(FORM.pairs)
    assert tuple(data["mirror"]["own"]) == FORM.own
    assert [tuple(pair) for pair in data["mirror"]["apart"]] == list(FORM.apart)
    assert data["row"] == list(FORM.rows)


def test_generator_builds_the_description(tmp_path):
    spice = amplifier.schematic(described(), folder=tmp_path)
    lines = subcircuit(spice)
    sizes = amplifier.read_sizes(CELL)
    for name, kind, drain, gate, source, bulk in FORM.devices:
        size = sizes[name]
        pattern = rf"X{name} {drain} {gate} {source} {bulk} sg13_lv_{kind} w={size.w:g}u l={size.l:g}u ng={size.fingers} "
        assert any(re.match(pattern, line) for line in lines), name


def test_missing_size_is_refused():
    sizes = amplifier.read_sizes(CELL)
    del sizes["KP2"]
    with pytest.raises(amplifier.FormError, match="form parallel: no size for KP2"):
        described(sizes)


def test_garbled_sizes_file_is_refused(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text(CELL.read_text().replace('name    = "N1"', 'name    = "N1'))
    with pytest.raises(amplifier.FormError, match="garbled.toml"):
        amplifier.read_sizes(path)


# ============================================================================
# Schematic with wiring
# ============================================================================

def test_wiring_is_added_inside_the_subcircuit(tmp_path):
    pairs = {("0", "SA0"): 0.25, ("OUT", "VDD"): 2.0, ("SA0", "SAB0"): 1.5}
    plain = subcircuit(amplifier.schematic(described(), folder=tmp_path))
    wired = subcircuit(amplifier.schematic(described(), pairs, folder=tmp_path))
    assert wired == plain + ["Cwire0 VSS SA0 0.25f", "Cwire1 OUT VDD 2f", "Cwire2 SA0 SAB0 1.5f"]


# ============================================================================
# Refusals
# ============================================================================

# One keeper widened on the 5 nm grid
def test_description_just_over_the_gds_limit_is_refused(tmp_path):
    sizes = amplifier.read_sizes(CELL)
    base = sizes["KP1"]
    texts, bytes_written = [], []
    for step in range(60):
        sizes["KP1"] = amplifier.Size(round(base.w + 0.005 * step, 4), base.l, base.fingers)
        texts.append(described(sizes))
        bytes_written.append(gds_size(texts[-1], tmp_path / f"step{step}"))
        if bytes_written[-1] >= amplifier.GDS_LIMIT:
            break
    assert bytes_written[-1] >= amplifier.GDS_LIMIT, f"KP1 at {sizes['KP1'].w} um still under the GDS limit"
    assert len(texts) > 1, "the cell file itself is over the GDS limit"

    with pytest.raises(amplifier.FormError, match=rf"the GDS would be {bytes_written[-1]} bytes, over"):
        amplifier.schematic(texts[-1], folder=tmp_path)
    assert bytes_written[-2] < amplifier.GDS_LIMIT
    assert ".subckt sense_amp " in amplifier.schematic(texts[-2], folder=tmp_path)


def test_generator_refusal_carries_its_message(tmp_path):
    sizes = amplifier.read_sizes(CELL)
    sizes["ND1"] = amplifier.Size(20.0, 0.13, 1)
    with pytest.raises(amplifier.FormError,
                       match=r"thicket refused the description: .*device\.ND1\.w: w 20 um passes the kit's largest"):
        amplifier.schematic(described(sizes), folder=tmp_path)
