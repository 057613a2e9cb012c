# ----------------------------------------------------------------------------
# test_search.py : sizing steps and the greedy choice among them
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from sizing import amplifier, kit, search

ROOT    = Path(__file__).resolve().parents[2]
START   = amplifier.read_sizes(ROOT / "cells" / "sense_amp.toml")
S       = amplifier.Size
TYPICAL = kit.Corner("tt", "tt", 1.2, 27.0)
HOT     = kit.Corner("ss_hot", "ss", 1.08, 125.0, "wcs", "wcs")
CROSS   = ("N1", "N2", "P1", "P2")


def resized(group, w, fingers):
    names = search.GROUPS[group][0]
    return START | {name: S(w, 0.13, fingers) for name in names}


def inside_bounds(sizes, group):
    names, narrowest, widest, largest = search.GROUPS[group]
    for name in names:
        finger = sizes[name].w / sizes[name].fingers
        assert narrowest - 1e-9 <= finger <= widest + 1e-9, name
        assert sizes[name].w <= largest + 1e-9, name


# ============================================================================
# Steps
# ============================================================================

def test_fingers_double_past_the_widest_finger():
    scaled = search.scale(resized("pull", 3.0, 1), "pull", 1.5)
    for name in ("ND1", "ND2", "NG1", "NG2"):
        assert scaled[name] == S(4.5, 0.13, 2)
    inside_bounds(scaled, "pull")


def test_fingers_halve_below_the_narrowest_finger():
    scaled = search.scale(resized("invert", 0.8, 4), "invert", 0.67)
    for name in ("NS1", "NS2", "PS1", "PS2"):
        assert scaled[name].fingers == 2
        assert scaled[name].w == pytest.approx(0.8 * 0.67, abs=2 * search.GRID)
    inside_bounds(scaled, "invert")


# Three fingers halve to one, so the finger width must take all three
def test_halving_an_odd_finger_count_keeps_the_total_width():
    scaled = search.scale(resized("invert", 0.54, 3), "invert", 0.83)
    for name in ("NS1", "NS2", "PS1", "PS2"):
        assert scaled[name].fingers == 1
        assert scaled[name].w == pytest.approx(0.54 * 0.83, abs=search.GRID)
    inside_bounds(scaled, "invert")


@pytest.mark.parametrize("group, w, fingers, factor, expected", [
    ("n_pair", 6.0, 4, 1.5,  8),
    ("n_pair", 2.8, 8, 0.67, 4),
    ("n_pair", 1.3, 4, 0.67, 4),
    ("p_pair", 6.0, 4, 1.5,  8),
    ("p_pair", 0.8, 4, 0.67, 4),
], ids=["n_double", "n_halve", "n_held_at_four", "p_double", "p_held_at_four"])
def test_cross_pairs_keep_multiples_of_four(group, w, fingers, factor, expected):
    scaled = search.scale(resized(group, w, fingers), group, factor)
    for name in search.GROUPS[group][0]:
        assert scaled[name].fingers == expected
        assert scaled[name].fingers % 4 == 0
    inside_bounds(scaled, group)


def test_step_that_changes_nothing_gives_none():
    assert search.scale(resized("enable", 0.3, 2), "enable", 0.83) is None


def test_step_just_past_the_largest_width_gives_none():
    assert search.scale(resized("tail", 4.02, 4), "tail", 1.5) is None


def test_step_just_under_the_largest_width_is_taken():
    scaled = search.scale(resized("tail", 3.98, 4), "tail", 1.5)
    assert scaled is not None
    assert scaled["N3"].fingers == 4
    assert scaled["N3"].w == pytest.approx(3.98 * 1.5, abs=4 * search.GRID)
    assert scaled["N3"].w <= search.GROUPS["tail"][3]


# ============================================================================
# Greedy choice
# ============================================================================

def key(sizes):
    return tuple(sorted(sizes.items()))


def figures(delay, energy):
    return {"delay_ss_hot": delay, "energy_hot": energy}


def stand_in(table, default):
    """An evaluate that looks each candidate up in `table` and gives every
    other candidate `default`, and keeps the folder of each call."""
    calls = []

    def evaluate(form, candidates, pairs, corners, folder, workers, hot):
        calls.append(Path(folder).name)
        return [dict(table.get(key(sizes), default)) for sizes in candidates]
    return evaluate, calls


def descend(monkeypatch, tmp_path, start, steps, default):
    table = {key(START): start}
    for (group, factor), found in steps.items():
        table[key(search.scale(START, group, factor))] = found
    evaluate, calls = stand_in(table, default)
    monkeypatch.setattr(search, "evaluate", evaluate)
    point = search.descend(amplifier.PARALLEL, START, {}, [TYPICAL, HOT], tmp_path, 2, log=lambda line: None,
                           target=255.0)
    return point, calls


FIRST, SECOND = ("pull", 1.2), ("invert", 1.2)


@pytest.mark.parametrize("better, worse", [(FIRST, SECOND), (SECOND, FIRST)], ids=["pull", "invert"])
def test_above_target_takes_most_delay_per_energy(monkeypatch, tmp_path, better, worse):
    # 5 ps per fJ against 2 ps per fJ for the larger saving
    steps = {better: figures(290.0, 102.0), worse: figures(280.0, 110.0)}
    point, calls = descend(monkeypatch, tmp_path, figures(300.0, 100.0), steps, figures(310.0, 90.0))
    assert point.sizes == search.scale(START, *better)
    assert point.figures == figures(290.0, 102.0)
    assert calls == ["start", "step0", "step1"]


@pytest.mark.parametrize("kept, passed", [(FIRST, SECOND), (SECOND, FIRST)], ids=["pull", "invert"])
def test_under_target_lowers_energy_without_passing_it(monkeypatch, tmp_path, kept, passed):
    steps = {kept: figures(254.0, 95.0), passed: figures(256.0, 80.0)}
    point, calls = descend(monkeypatch, tmp_path, figures(250.0, 100.0), steps, figures(240.0, 105.0))
    assert point.sizes == search.scale(START, *kept)
    assert point.figures == figures(254.0, 95.0)
    assert calls == ["start", "step0", "step1"]


@pytest.mark.parametrize("start, default", [
    (figures(300.0, 100.0), figures(301.0, 60.0)),
    (figures(250.0, 100.0), figures(200.0, 101.0)),
], ids=["above_target", "under_target"])
def test_search_stops_when_no_step_gains(monkeypatch, tmp_path, start, default):
    point, calls = descend(monkeypatch, tmp_path, start, {}, default)
    assert point.sizes == START
    assert point.figures == start
    assert calls == ["start", "step0"]


def test_hot_corner_needs_tt():
    with pytest.raises(search.SearchError, match="no tt corner"):
        search.hot_corner([HOT])


def test_hot_corner_is_tt_at_high_supply_and_temperature():
    assert search.hot_corner([HOT, TYPICAL]) == kit.Corner("tt_1.32V_125C", "tt", 1.32, 125.0)


def test_descend_needs_ss_hot(monkeypatch, tmp_path):
    evaluate, calls = stand_in({}, figures(300.0, 100.0))
    monkeypatch.setattr(search, "evaluate", evaluate)
    with pytest.raises(search.SearchError, match="no ss_hot corner"):
        search.descend(amplifier.PARALLEL, START, {}, [TYPICAL], tmp_path, 2, log=lambda line: None)
    assert calls == []
