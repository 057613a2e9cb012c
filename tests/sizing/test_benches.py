# ----------------------------------------------------------------------------
# test_benches.py : run decks of the bench files and moved corners
# ----------------------------------------------------------------------------

import pytest

from sizing import benches, kit, ngspice

TYPICAL = kit.Corner("tt", "tt", 1.2, 27.0)
CELLS   = ".subckt sense_amp BL BLB SAEN OUT OUTB VDD VSS\nR1 BL BLB 1k\n.ends sense_amp\n\n"


def bench_body(name):
    return (benches.BENCHES / f"{name}.sp").read_text().partition("\n")[2]


# ============================================================================
# Decks
# ============================================================================

def test_deck_without_seed_has_typical_models():
    models = kit.model_lines(TYPICAL)
    lines = benches.deck("delay", CELLS, TYPICAL).split("\n")
    assert lines[0] == "* delay at tt"
    assert lines[1:1 + len(models)] == models
    rest = lines[1 + len(models):]
    assert rest[:6] == [".option seed=1", ".temp 27", ".param vdd=1.2", *CELLS.rstrip().split("\n")]
    assert "\n".join(rest[6:]) == bench_body("delay")
    assert not any("_mismatch" in line for line in lines)


def test_deck_with_seed_has_mismatch_sections():
    hot = kit.Corner("ss_hot", "ss", 1.08, 125.0, "wcs", "wcs")
    models = kit.model_lines(hot, mismatch=True)
    lines = benches.deck("offset", CELLS, hot, seed=17).split("\n")
    assert lines[0] == "* offset at ss_hot, seed 17"
    assert lines[1:1 + len(models)] == models
    assert lines[1 + len(models):4 + len(models)] == [".option seed=17", ".temp 125", ".param vdd=1.08"]
    assert models[0].endswith("mos_ss_mismatch")


def test_deck_leaves_out_the_bench_title():
    title = (benches.BENCHES / "energy_probe.sp").read_text().split("\n")[0]
    deck = benches.deck("energy_probe", CELLS, TYPICAL)
    assert title.startswith("* energy_probe")
    assert title not in deck.split("\n")
    assert deck.endswith(bench_body("energy_probe"))


def test_bench_without_title_is_refused(tmp_path, monkeypatch):
    (tmp_path / "untitled.sp").write_text("X1 BL BLB SAEN OUT OUTB VDD VSS sense_amp\n.end\n")
    monkeypatch.setattr(benches, "BENCHES", tmp_path)
    with pytest.raises(ngspice.SimError, match=r"untitled\.sp: the first line is not a title"):
        benches.deck("untitled", CELLS, TYPICAL)


def test_missing_bench_is_refused(tmp_path, monkeypatch):
    monkeypatch.setattr(benches, "BENCHES", tmp_path)
    with pytest.raises(ngspice.SimError, match=r"absent\.sp: cannot be read"):
        benches.deck("absent", CELLS, TYPICAL)


# ============================================================================
# Moved corners
# ============================================================================

def test_moved_corner_is_named_after_both_values():
    hot = benches.corner_at(TYPICAL, 1.32, 125)
    assert hot == kit.Corner("tt_1.32V_125C", "tt", 1.32, 125)
    assert benches.corner_at(TYPICAL, vdd=1.08).name == "tt_1.08V_27C"
    assert benches.corner_at(TYPICAL, temp=-40).name == "tt_1.2V_-40C"


def test_unmoved_corner_keeps_its_name():
    assert benches.corner_at(TYPICAL) == TYPICAL
    assert benches.corner_at(TYPICAL, 1.2, 27) == TYPICAL
