# ----------------------------------------------------------------------------
# test_output.py : output files, written whole through a fresh temporary
# ----------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import pytest

from sizing import amplifier, output, search

ROOT  = Path(__file__).resolve().parents[2]
SIZES = ROOT / "sizing" / "sizes.json"


def sizing(module, *arguments):
    return subprocess.run([sys.executable, "-m", module, *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=120)


def listing(folder):
    return sorted(path.relative_to(folder).as_posix() for path in folder.rglob("*"))


def outside_link(tmp_path):
    """A link in the output folder to a file outside it."""
    (tmp_path / "out").mkdir()
    (tmp_path / "elsewhere").mkdir()
    target = tmp_path / "elsewhere" / "kept.txt"
    target.write_text("kept\n")
    link = tmp_path / "out" / "written"
    link.symlink_to(target)
    return link, target


# ============================================================================
# Writer
# ============================================================================

def test_write_replaces_an_existing_file(tmp_path):
    path = tmp_path / "best.json"
    path.write_text("old\n")
    output.write(path, "new\n")
    assert path.read_text() == "new\n"
    assert listing(tmp_path) == ["best.json"]


def test_write_makes_the_folders_above(tmp_path):
    path = tmp_path / "a" / "b" / "table.csv"
    output.write(path, b"seed\r\n")
    assert path.read_bytes() == b"seed\r\n"


def test_folder_is_refused(tmp_path):
    folder = tmp_path / "best.json"
    folder.mkdir()
    (folder / "inside").write_text("inside\n")
    with pytest.raises(output.OutputError, match="is a folder; nothing was written"):
        output.write(folder, "new\n")
    assert listing(tmp_path) == ["best.json", "best.json/inside"]
    assert (folder / "inside").read_text() == "inside\n"


def test_link_to_a_file_outside_is_refused(tmp_path):
    link, target = outside_link(tmp_path)
    with pytest.raises(output.OutputError, match="is a symbolic link"):
        output.write(link, "new\n")
    assert link.is_symlink() and os.readlink(link) == str(target)
    assert target.read_text() == "kept\n"
    assert listing(tmp_path / "out") == ["written"]


def test_link_at_the_temporary_name_is_not_written_through(tmp_path):
    link, target = outside_link(tmp_path)
    link.unlink()
    planted = link.parent / f".{link.name}.{os.getpid()}.0.tmp"
    planted.symlink_to(target)
    output.write(link, "new\n")
    assert link.read_text() == "new\n" and not link.is_symlink()
    assert planted.is_symlink() and target.read_text() == "kept\n"
    assert listing(tmp_path / "out") == [planted.name, "written"]


# A failure after the temporary is made must take it and the new folders away
@pytest.mark.parametrize("step", ["fsync", "replace"])
def test_failure_leaves_nothing_behind(tmp_path, monkeypatch, step):
    def fail(*arguments):
        raise OSError(5, "Input/output error")

    (tmp_path / "kept").write_text("kept\n")
    monkeypatch.setattr(os, step, fail)
    with pytest.raises(output.OutputError, match=r"cannot write \(Input/output error\); nothing was written"):
        output.write(tmp_path / "new" / "deeper" / "best.json", "new\n")
    with pytest.raises(output.OutputError):
        output.write(tmp_path / "kept", "new\n")
    monkeypatch.undo()
    assert listing(tmp_path) == ["kept"]
    assert (tmp_path / "kept").read_text() == "kept\n"


def test_search_save_refuses_a_link(tmp_path):
    link, target = outside_link(tmp_path)
    point = search.load(SIZES, amplifier.PARALLEL)
    with pytest.raises(output.OutputError, match="is a symbolic link"):
        search.save(point, link)
    assert target.read_text() == "kept\n"


# ============================================================================
# Commands
# ============================================================================

def test_write_command_refuses_a_folder(tmp_path):
    folder = tmp_path / "sense_amp.toml"
    folder.mkdir()
    result = sizing("sizing", "write", "--sizes", SIZES, "--out", folder)
    assert (result.returncode, result.stderr) == (1, f"sizing: {folder}: is a folder; nothing was written\n")
    assert listing(tmp_path) == ["sense_amp.toml"]


def test_write_command_refuses_a_link(tmp_path):
    link, target = outside_link(tmp_path)
    result = sizing("sizing", "write", "--sizes", SIZES, "--out", link)
    assert result.returncode == 1
    assert result.stderr == f"sizing: {link}: is a symbolic link, which is left as it is; nothing was written\n"
    assert link.is_symlink() and target.read_text() == "kept\n"
    assert listing(tmp_path / "out") == ["written"]


def test_write_command_under_a_file_fails_without_a_traceback(tmp_path):
    (tmp_path / "plain").write_text("plain\n")
    out = tmp_path / "plain" / "sense_amp.toml"
    result = sizing("sizing", "write", "--sizes", SIZES, "--out", out)
    assert result.returncode == 1
    assert result.stderr.startswith(f"sizing: {out}: cannot make a temporary file (")
    assert "Traceback" not in result.stderr
    assert listing(tmp_path) == ["plain"]


# Each command refuses its output before any run
@pytest.mark.parametrize("module, arguments, name", [
    ("sizing",              ["search", "--netlist", "absent.spice"],  "best.json"),
    ("sizing",              ["report", "--netlist", "absent.spice"],  "sizing.md"),
    ("sizing.characterise", ["--corners", "absent.toml"],             "devices.csv"),
    ("sizing.offset",       ["--description", "absent.toml", "--netlist", "absent.spice"], "offset_tt_samples.csv"),
], ids=["search", "report", "characterise", "offset"])
def test_command_refuses_a_folder_before_running(tmp_path, module, arguments, name):
    folder = tmp_path / name
    folder.mkdir()
    out = folder if name in ("sizing.md", "devices.csv") else tmp_path
    result = sizing(module, *arguments, "--out", out)
    assert (result.returncode, result.stderr) == (1, f"sizing: {folder}: is a folder; nothing was written\n")
    assert listing(tmp_path) == [name]
