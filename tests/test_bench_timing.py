# ----------------------------------------------------------------------------
# test_bench_timing.py  Phase and data sources of the transistor benches
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "tools"))

import benchdeck  # noqa: E402
import lane  # noqa: E402

VDD = 0.7


def level_at(points, t):
    times, volts = zip(*points)
    return float(np.interp(t, times, volts))


def crossings(points, stop):
    """(time, rising) of the source at vdd/2, read on a 0.1 ps grid."""
    grid = np.arange(0, stop, 0.1e-12)
    volts = np.array([level_at(points, t) for t in grid])
    above = volts > VDD / 2
    edges = np.flatnonzero(above[1:] != above[:-1])
    return [(grid[k], bool(above[k + 1])) for k in edges]


# ---------------------------------------------------------------- phases
def test_lane_zero_window_is_open_at_start():
    # The source is inverted by its kit inverter: a low source is a high phase.
    high = [level_at(benchdeck.phase_points(k, VDD, 2e-9), 0.0) < VDD / 2 for k in range(4)]
    assert high == [True, False, False, True]


@pytest.mark.parametrize("phase", range(4))
def test_phase_edges_and_duty(phase):
    edges = crossings(benchdeck.phase_points(phase, VDD, 2.2e-9), 2.2e-9)
    # the phase rises where the source falls
    rises = [t for t, rising in edges if not rising]
    falls = [t for t, rising in edges if rising]
    first_rise = (benchdeck.PHASE_START + phase * benchdeck.UI) % benchdeck.CYCLE
    assert rises[0] == pytest.approx(first_rise + benchdeck.SOURCE_EDGE / 2, abs=0.2e-12)
    assert np.diff(rises) == pytest.approx(benchdeck.CYCLE, abs=0.2e-12)
    after = [fall for fall in falls if fall > rises[0]][0]
    assert after - rises[0] == pytest.approx(0.45 * benchdeck.CYCLE, abs=0.2e-12)


# ---------------------------------------------------------------- data
@pytest.mark.parametrize("t_rtl", [125e-12, 307.62e-12])
def test_data_changes_t_rtl_after_ck0_and_is_inverted(t_rtl):
    bits = [1, 0, 1, 1, 0]
    points = lane.data_points(bits, VDD, t_rtl)
    edges = crossings(points, 2.5e-9)
    ck0_rise = benchdeck.PHASE_START + benchdeck.CYCLE
    first = benchdeck.PHASE_START + t_rtl
    assert [t for t, _ in edges] == pytest.approx([first, first + benchdeck.CYCLE,
                                                    first + 3 * benchdeck.CYCLE], abs=0.2e-12)
    assert first == pytest.approx(ck0_rise - benchdeck.CYCLE + t_rtl)
    # frame 0 holds 1, so the source starts low
    assert level_at(points, 0.0) == 0.0
    assert level_at(points, first + benchdeck.CYCLE / 2) == VDD
