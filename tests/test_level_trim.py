# ----------------------------------------------------------------------------
# test_level_trim.py  RLM and the level-map trim
# ----------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import level_trim  # noqa: E402
from level_trim import TrimError  # noqa: E402

LSB = 0.013
LINEAR = [code * LSB for code in range(32)]

# Each code off by up to 0.4 LSB, except codes 3, 12, 21 and 30, so that map
# alone has equal steps.
EXACT = (3, 12, 21, 30)
OFFSETS = [0.31, -0.27, 0.38, 0.0, -0.35, 0.22, -0.4, 0.29, -0.18, 0.36, -0.33,
           0.27, 0.0, -0.39, 0.34, -0.21, 0.4, -0.3, 0.25, -0.37, 0.32, 0.0,
           -0.26, 0.39, -0.34, 0.2, -0.38, 0.28, -0.24, 0.35, 0.0, -0.29]
DISTORTED = [(code + offset) * LSB for code, offset in enumerate(OFFSETS)]


# ---------------------------------------------------------------- RLM
def test_equal_steps_give_one():
    assert level_trim.rlm([-3, -1, 1, 3]) == pytest.approx(1.0)


@pytest.mark.parametrize("levels, expected", [
    ([-3, -1.3, 1, 3], 0.7),      # inner level towards the bottom: 2 - 3 ES1
    ([-3, -0.7, 1, 3], 0.7),      # towards the middle: 3 ES1
    ([-3, -1, 1.3, 3], 0.7),      # upper inner level: 2 - 3 ES2
    ([-3, -1, 0.7, 3], 0.7),
    ([0, 0.9, 2.1, 3], 0.8),      # offset levels, middle at 1.5
])
def test_known_rlm(levels, expected):
    assert level_trim.rlm(levels) == pytest.approx(expected)


def test_map_rlm_reads_the_mapped_codes():
    assert level_trim.map_rlm(LINEAR, (1, 11, 21, 31)) == pytest.approx(1.0)
    assert level_trim.map_rlm(LINEAR, (1, 12, 21, 31)) == pytest.approx(0.8)


# ---------------------------------------------------------------- trim
def test_known_best_map():
    found = level_trim.trim(DISTORTED)
    assert found.level_map == EXACT
    assert found.rlm == pytest.approx(1.0)
    assert found.span == 27
    assert found.meets


def test_tie_goes_to_the_larger_span():
    # Every map of span 27 or 30 with equal steps gives RLM 1 on a linear DAC.
    found = level_trim.trim(LINEAR)
    assert found.level_map == (0, 10, 20, 30)
    assert found.span == 30


@pytest.mark.parametrize("spans", [range(27, 32), range(31, 26, -1)])
def test_search_order_does_not_change_the_result(spans):
    assert level_trim.trim(LINEAR, spans=spans).level_map == (0, 10, 20, 30)
    assert level_trim.trim(DISTORTED, spans=spans).level_map == EXACT


def test_better_map_wins_in_either_place():
    # The DAC mirrored about mid-scale has its equal steps at the mirrored codes.
    mirrored = [-DISTORTED[31 - code] for code in range(32)]
    assert level_trim.trim(DISTORTED).level_map == EXACT
    assert level_trim.trim(mirrored).level_map == tuple(31 - code for code in reversed(EXACT))


def test_untrimmable_dac_is_flagged_with_its_best():
    # A gap of 20 LSB at mid-scale leaves no level near a third of the swing.
    gapped = [(code if code < 16 else code + 20) * LSB for code in range(32)]
    found = level_trim.trim(gapped)
    assert not found.meets
    assert found.rlm < 0.93
    assert found.rlm == pytest.approx(level_trim.map_rlm(gapped, found.level_map))
    assert 27 <= found.span <= 31


def test_trimmed_map_of_levels():
    assert level_trim.trimmed_map(DISTORTED) == EXACT
    assert level_trim.trimmed_map([value + 0.5 for value in LINEAR]) == (0, 10, 20, 30)


# ---------------------------------------------------------------- bad input
@pytest.mark.parametrize("levels", [
    LINEAR[:31],
    LINEAR + [0.5],
    LINEAR[:31] + [math.nan],
    LINEAR[:31] + ["high"],
    None,
    [0.0] * 32,
])
def test_garbled_levels_fail(levels):
    with pytest.raises(TrimError):
        level_trim.trim(levels)


@pytest.mark.parametrize("level_map", [(1, 11, 21), (1, 11, 21, 32), (-1, 11, 21, 31), (1, 11.5, 21, 31)])
def test_garbled_map_fails(level_map):
    with pytest.raises(TrimError):
        level_trim.map_rlm(LINEAR, level_map)


@pytest.mark.parametrize("levels", [[3, 1, -1, -3], [1, 1, 1, 1], [0, 1, math.inf, 3]])
def test_levels_without_a_swing_fail(levels):
    with pytest.raises(TrimError):
        level_trim.rlm(levels)
