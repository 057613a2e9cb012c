# ----------------------------------------------------------------------------
# test_sizes_file.py : refusals of bad sizes files and descriptions
# ----------------------------------------------------------------------------

import json
import subprocess
import sys
from pathlib import Path

import pytest

from sizing import amplifier

ROOT  = Path(__file__).resolve().parents[2]
CELL  = ROOT / "cells" / "sense_amp.toml"
SIZES = ROOT / "sizing" / "sizes.json"

# The first device of the cell file, as written there
N1 = 'name    = "N1"\ntype    = "nmos"\nw       = 5.62\nl       = 0.13\nfingers = 4\n'


def sizing(*arguments):
    return subprocess.run([sys.executable, "-m", "sizing", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=120)


def sizes_file(folder, edit=None, text=None):
    path = folder / "sizes.json"
    if text is None:
        data = json.loads(SIZES.read_text())
        edit(data["sizes"])
        text = json.dumps(data)
    path.write_text(text)
    return path


def refused(path, folder, *extra):
    out = folder / "sense_amp.toml"
    result = sizing("write", "--sizes", path, "--out", out, *extra)
    assert result.returncode == 1, result.stderr
    assert "Traceback" not in result.stderr
    assert not out.exists()
    return result.stderr


def field(device, name, value):
    return lambda sizes: sizes[device].__setitem__(name, value)


# ============================================================================
# Values of the wrong type
# ============================================================================

@pytest.mark.parametrize("edit, message", [
    (field("N1", "w", "2.0"),          'N1.w: "2.0" is not a number'),
    (field("N1", "w", True),           "N1.w: true is not a number"),
    (field("N1", "l", [0.13]),         "N1.l: a list is not a number"),
    (field("N1", "fingers", True),     "N1.fingers: true is not a whole number"),
    (field("N1", "fingers", 4.0),      "N1.fingers: 4.0 is not a whole number"),
    (field("N1", "fingers", 4.5),      "N1.fingers: 4.5 is not a whole number"),
], ids=["w_string", "w_bool", "l_list", "fingers_bool", "fingers_float", "fingers_half"])
def test_value_of_the_wrong_type_is_refused(tmp_path, edit, message):
    path = sizes_file(tmp_path, edit)
    assert refused(path, tmp_path) == f"sizing: {path}: {message}\n"


# ============================================================================
# Values out of range
# ============================================================================

@pytest.mark.parametrize("edit, message", [
    (field("N1", "w", -1.0),           "N1.w: -1.0 is not above zero"),
    (field("N1", "w", 0),              "N1.w: 0 is not above zero"),
    (field("N1", "fingers", 0),        "N1.fingers: 0 is not above zero"),
    (field("N1", "l", float("nan")),   "N1.l: NaN is not finite"),
    (field("N1", "w", float("inf")),   "N1.w: Infinity is not finite"),
    (field("N1", "w", 5.62001),        "N1.w: 5.62001 is finer than 0.0001 um"),
], ids=["w_negative", "w_zero", "fingers_zero", "l_nan", "w_infinite", "w_finer_than_written"])
def test_value_out_of_range_is_refused(tmp_path, edit, message):
    path = sizes_file(tmp_path, edit)
    assert refused(path, tmp_path) == f"sizing: {path}: {message}\n"


def test_integer_width_is_read_as_a_number(tmp_path):
    path = sizes_file(tmp_path, field("N3", "w", 6))
    out = tmp_path / "sense_amp.toml"
    result = sizing("write", "--sizes", path, "--out", out)
    assert result.returncode == 0, result.stderr
    assert amplifier.read_sizes(out)["N3"] == amplifier.Size(6.0, 0.13, 4)


# ============================================================================
# Devices and fields
# ============================================================================

@pytest.mark.parametrize("edit, message", [
    (lambda sizes: sizes.pop("KP2"),                           "KP2: no size for the device"),
    (lambda sizes: sizes.update(X9=dict(sizes["N1"])),         "X9: not a device of form parallel"),
    (lambda sizes: sizes["N1"].pop("l"),                       "N1.l: missing"),
    (field("N1", "m", 2),                                      "N1.m: not a field of a size (w, l, fingers)"),
    (lambda sizes: sizes.update(N1=5.62),                      "N1: is 5.62, not a table of w, l and fingers"),
], ids=["device_missing", "device_unknown", "field_missing", "field_unknown", "device_not_a_table"])
def test_device_or_field_fault_is_refused(tmp_path, edit, message):
    path = sizes_file(tmp_path, edit)
    assert refused(path, tmp_path) == f"sizing: {path}: {message}\n"


def test_device_missing_from_another_form_is_refused(tmp_path):
    data = json.loads((ROOT / "sizing" / "forms" / "pmos_set.json").read_text())
    del data["sizes"]["KN2"]
    path = sizes_file(tmp_path, text=json.dumps(data))
    message = refused(path, tmp_path, "--form", "pmos_set")
    assert message == f"sizing: {path}: KN2: no size for the device\n"


# ============================================================================
# Files
# ============================================================================

@pytest.mark.parametrize("text, message", [
    ('{"sizes": [], "figures": {}}',                          '"sizes" is a list, not a table'),
    ('{"figures": {}}',                                       'no "sizes" table'),
    ('[]',                                                    "is a list, not a table of sizes and figures"),
    ('{"sizes": {"N1": {}, "N1": {}}, "figures": {}}',        "N1: given twice"),
    ('{"sizes": {"N1": {"w": 1, "w": 2}}, "figures": {}}',    "N1.w: given twice"),
], ids=["sizes_a_list", "sizes_missing", "file_a_list", "device_twice", "field_twice"])
def test_malformed_file_is_refused(tmp_path, text, message):
    path = sizes_file(tmp_path, text=text)
    assert refused(path, tmp_path) == f"sizing: {path}: {message}\n"


def test_garbled_file_is_refused(tmp_path):
    path = sizes_file(tmp_path, text='{"sizes": {"N1": {"w": 2.0, ')
    assert refused(path, tmp_path).startswith(f"sizing: {path}: not JSON (")


def test_missing_file_is_refused(tmp_path):
    path = tmp_path / "absent.json"
    assert refused(path, tmp_path) == f"sizing: {path}: cannot be read (No such file or directory)\n"


# ============================================================================
# Refusals by thicket
# ============================================================================

# thicket's reasons belong to the generator, so only their place is fixed here
@pytest.mark.parametrize("edit, place, words", [
    (field("KN1", "w", 0.1),           "KN1.w",       "0.15 um"),
    (field("KN1", "w", 0.152),         "KN1.w",       "0.005 um grid"),
    (field("N3", "fingers", 1000),     "N3.fingers",  "1000 fingers"),
    (lambda sizes: sizes["N2"].update(w=2.81, fingers=2),
                                       "group.n_pair of the description written from it", "N1 has 4 fingers"),
], ids=["w_under_minimum", "finger_off_grid", "fingers_over_maximum", "pair_unequal"])
def test_thicket_refusal_names_the_sizes_file(tmp_path, edit, place, words):
    path = sizes_file(tmp_path, edit)
    message = refused(path, tmp_path)
    head = f"sizing: {path}: {place}: thicket: "
    assert message.startswith(head), message
    assert words in message
    assert "/" not in message[len(head):] and "sense_amp.toml" not in message


def test_thicket_refusal_of_a_description_names_its_line(tmp_path):
    path = tmp_path / "amp.toml"
    path.write_text(CELL.read_text().replace('name    = "KN1"\ntype    = "nmos"\nw       = 0.15',
                                             'name    = "KN1"\ntype    = "nmos"\nw       = 0.1'))
    line = path.read_text().split("\n").index("w       = 0.1") + 1
    with pytest.raises(amplifier.FormError) as caught:
        amplifier.schematic(path.read_text(), folder=tmp_path, source=path)
    assert str(caught.value).startswith(f"{path}:{line}: device.KN1.w: thicket: ")


# A message of more than one line is kept whole, without the scratch names
def test_unparsed_thicket_message_hides_the_scratch_folder(tmp_path):
    scratch = tmp_path / "tmpabc"
    path = scratch / "sense_amp.toml"
    refusal = amplifier._refusal(f"thicket: {path}: cannot read\n  {scratch}/gds: denied\n", path, scratch)
    assert str(refusal) == ("thicket refused the description: the description: cannot read\n"
                            "  the scratch folder/gds: denied")
    assert str(refusal.of_sizes("sizes.json")).startswith("sizes.json: the description written from it: thicket: ")
    assert "tmpabc" not in str(refusal.of_sizes("sizes.json"))


# ============================================================================
# Description reader
# ============================================================================

@pytest.mark.parametrize("change, message", [
    ((N1, N1.replace("l       = 0.13\n", "")),             "device.N1.l: missing"),
    ((N1, N1.replace("5.62", '"5.62"')),                   'device.N1.w: "5.62" is not a number'),
    ((N1, N1.replace("fingers = 4", "fingers = true")),    "device.N1.fingers: true is not a whole number"),
    ((N1, N1.replace("5.62", "-5.62")),                    "device.N1.w: -5.62 is not above zero"),
    ((N1, N1.replace("5.62", "nan")),                      "device.N1.w: NaN is not finite"),
], ids=["field_missing", "w_string", "fingers_bool", "w_negative", "w_nan"])
def test_bad_description_is_refused(tmp_path, change, message):
    assert CELL.read_text().count(change[0]) == 1
    path = tmp_path / "amp.toml"
    path.write_text(CELL.read_text().replace(*change))
    with pytest.raises(amplifier.FormError) as caught:
        amplifier.read_sizes(path)
    assert str(caught.value) == f"{path}: {message}"


def test_garbled_description_is_refused(tmp_path):
    path = tmp_path / "amp.toml"
    path.write_text(CELL.read_text().replace('name    = "N1"', 'name    = "N1'))
    with pytest.raises(amplifier.FormError) as caught:
        amplifier.read_sizes(path)
    assert str(caught.value).startswith(f"{path}: not TOML (")


def test_missing_description_is_refused(tmp_path):
    path = tmp_path / "absent.toml"
    with pytest.raises(amplifier.FormError) as caught:
        amplifier.read_sizes(path)
    assert str(caught.value) == f"{path}: cannot be read (No such file or directory)"


def test_description_missing_a_device_of_the_form_is_refused(tmp_path):
    path = tmp_path / "amp.toml"
    text = CELL.read_text()
    start = text.index('[[device]]\nname    = "KP2"')
    path.write_text(text[:start] + text[text.index("[[device]]", start + 1):])
    assert "KP2" in amplifier.read_sizes(CELL, amplifier.PARALLEL)
    with pytest.raises(amplifier.FormError) as caught:
        amplifier.read_sizes(path, amplifier.PARALLEL)
    assert str(caught.value) == f"{path}: device.KP2: no size for the device"


# ============================================================================
# Other refusals of the write and report commands
# ============================================================================

# A small limit stands in for a sizing whose GDS outgrows the amplifier's 25 KB
def test_gds_over_the_limit_names_the_sizes_file(tmp_path, monkeypatch):
    from sizing import __main__ as command
    monkeypatch.setattr(amplifier, "GDS_LIMIT", 1000)
    sizes, _ = amplifier.read_sizes_json(SIZES, amplifier.PARALLEL)
    with pytest.raises(amplifier.FormError) as caught:
        command.checked(amplifier.PARALLEL, sizes, ["test"], SIZES)
    assert str(caught.value).startswith(f"{SIZES}: the GDS would be "), caught.value
    assert "over the amplifier's 1000" in str(caught.value)


@pytest.mark.parametrize("content", [b"not a pickle", b"", __import__("pickle").dumps({"sizes": 1})],
                         ids=["garbled", "empty", "other_object"])
def test_garbled_results_of_a_report_are_refused(tmp_path, content):
    runs = tmp_path / "runs"
    runs.mkdir()
    (runs / "results.pickle").write_bytes(content)
    out = tmp_path / "sizing.md"
    result = sizing("report", "--netlist", tmp_path / "none.spice", "--runs", runs, "--reuse", "--out", out)
    assert result.returncode == 1, result.stderr
    assert result.stderr.startswith(f"sizing: {runs / 'results.pickle'}: "), result.stderr
    assert "Traceback" not in result.stderr
    assert not out.exists()
