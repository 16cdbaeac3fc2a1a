# ----------------------------------------------------------------------------
# test_handover.py  Tests of the handover bench's measurements
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "tools"))
import handover  # noqa: E402
import measure  # noqa: E402
from handover import BenchError  # noqa: E402

VDD = 0.7
PS = 1e-12
STEP = 0.1 * PS
GRID = np.arange(0.0, 2e-9, STEP)
CYCLE = handover.CYCLE


# ---------------------------------------------------------------- synthetic waveforms
def with_dips(level, dips, width=6 * PS):
    """A flat level with triangular dips (time, depth); a negative depth is a bump."""
    volts = np.full(GRID.shape, level)
    for centre, depth in dips:
        volts -= depth * np.clip(1 - np.abs(GRID - centre) / width, 0, None)
    return volts


def pulses(rise_time, fall_time, high_time, first=0.2e-9, period=CYCLE):
    """0 to VDD pulses with linear edges; high_time is read at VDD/2."""
    times, volts = [0.0], [0.0]
    start = first
    while start + high_time + fall_time < GRID[-1]:
        times += [start, start + rise_time, start + rise_time / 2 + high_time - fall_time / 2,
                  start + rise_time / 2 + high_time + fall_time / 2]
        volts += [0.0, VDD, VDD, 0.0]
        start += period
    times.append(GRID[-1])
    volts.append(0.0)
    return np.interp(GRID, times, volts)


# ---------------------------------------------------------------- near-end dip
def test_dip_of_a_known_notch():
    settled, dip = handover.near_dip(GRID, with_dips(0.2, [(1e-9, 0.012)]), 0.5e-9, 1.5e-9)
    assert settled == pytest.approx(0.2, abs=1e-9)
    assert dip == pytest.approx(0.012, rel=1e-3)


def test_a_bump_is_not_a_dip():
    _, dip = handover.near_dip(GRID, with_dips(0.2, [(1e-9, -0.012)]), 0.5e-9, 1.5e-9)
    assert dip == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("depths", [(0.005, 0.012), (0.012, 0.005)])
def test_largest_of_two_dips_in_either_order(depths):
    volts = with_dips(0.2, [(0.8e-9, depths[0]), (1.2e-9, depths[1])])
    _, dip = handover.near_dip(GRID, volts, 0.5e-9, 1.5e-9)
    assert dip == pytest.approx(0.012, rel=1e-3)


def test_dip_outside_the_window_is_left_out():
    volts = with_dips(0.2, [(0.2e-9, 0.030), (1.2e-9, 0.004)])
    _, dip = handover.near_dip(GRID, volts, 0.5e-9, 1.5e-9)
    assert dip == pytest.approx(0.004, rel=1e-3)


def test_dip_rejects_garbled_waveforms():
    volts = with_dips(0.2, [(1e-9, 0.012)])
    volts[5000] = np.nan
    with pytest.raises(BenchError):
        handover.near_dip(GRID, volts, 0.5e-9, 1.5e-9)
    with pytest.raises(BenchError):
        handover.near_dip(GRID, volts[:-3], 0.5e-9, 1.5e-9)
    with pytest.raises(BenchError):
        handover.near_dip(GRID, with_dips(0.2, []), 3e-9, 4e-9)


# ---------------------------------------------------------------- switch-gate edges
def test_rise_and_fall_times_are_not_swapped():
    volts = pulses(rise_time=5 * PS, fall_time=15 * PS, high_time=125 * PS)
    rises, falls = handover.edge_times(GRID, volts, VDD, 0.0, GRID[-1])
    # 20 to 80 % of a linear edge is 60 % of it
    assert np.mean(rises) == pytest.approx(3 * PS, rel=0.02)
    assert np.mean(falls) == pytest.approx(9 * PS, rel=0.02)
    assert len(rises) == len(falls) == 4


def test_edges_need_a_rise_and_a_fall():
    with pytest.raises(BenchError):
        handover.edge_times(GRID, np.full(GRID.shape, VDD), VDD, 0.0, GRID[-1])
    with pytest.raises(BenchError):
        handover.edge_times(GRID, np.clip((GRID - 1e-9) / 10e-12, 0, 1) * VDD, VDD, 0.0, GRID[-1])


# ---------------------------------------------------------------- phase trim
@pytest.mark.parametrize("high, error", [(252 * PS, 2 * PS), (247 * PS, -3 * PS)])
def test_phase_high_error(high, error):
    phases = [pulses(20 * PS, 20 * PS, high, first=0.1e-9 + k * 125 * PS) for k in range(4)]
    found = handover.phase_high_error(GRID, phases, VDD, 0.0, GRID[-1])
    assert found == pytest.approx(error, abs=0.02 * PS)


def test_phase_high_error_needs_whole_pulses():
    flat = [np.zeros(GRID.shape) for _ in range(4)]
    with pytest.raises((BenchError, measure.MeasureError)):
        handover.phase_high_error(GRID, flat, VDD, 0.0, GRID[-1])


def test_trim_moves_the_high_time_against_the_error():
    assert handover.trimmed_duty(2 * PS) == pytest.approx(0.5 - 2 * PS / CYCLE)
    assert handover.trimmed_duty(-3 * PS) == pytest.approx(0.5 + 3 * PS / CYCLE)
    with pytest.raises(BenchError):
        handover.trimmed_duty(60 * PS)


# ---------------------------------------------------------------- slice clock load
def test_clock_load_counts_rising_edges_only():
    phase = pulses(20 * PS, 20 * PS, 250 * PS)
    current = np.zeros(GRID.shape)
    charge = 7e-15 * VDD
    for t, rising in handover._crossings(GRID, phase, VDD / 2):
        pulse = np.clip(1 - np.abs(GRID - t) / (10 * PS), 0, None)
        current += pulse / (np.sum(pulse) * STEP) * (charge if rising else -2 * charge)
    load = handover.clock_load(GRID, phase, current, VDD, 0.0, GRID[-1])
    assert load == pytest.approx(7e-15, rel=0.01)


def test_clock_load_needs_a_rising_edge():
    with pytest.raises(BenchError):
        handover.clock_load(GRID, np.zeros(GRID.shape), np.zeros(GRID.shape), VDD, 0.0, GRID[-1])
