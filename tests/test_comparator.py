# ----------------------------------------------------------------------------
# test_comparator.py  Measurements of the comparator bench
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import comparator  # noqa: E402
from comparator import BenchError  # noqa: E402

VDD = 0.7
NS = 1e-9
PS = 1e-12


# ---------------------------------------------------------------- polarity
def test_expected_decisions_follow_duty_and_chop():
    assert comparator.expected_cmp(0.55, [0, 0, 1]) == [1, 1, 0]
    assert comparator.expected_cmp(0.45, [0, 0, 1]) == [0, 0, 1]
    with pytest.raises(BenchError):
        comparator.expected_cmp(0.5, [0])


def latch(values, rises, delay=30 * PS, stop=14 * NS, step=2 * PS, drop=None):
    """cmp that takes values[k] delay after rises[k] and holds it, or falls at drop."""
    time = np.arange(0.0, stop, step)
    cmp = np.zeros(time.shape)
    for rise, value in zip(rises, values):
        cmp[time >= rise + delay] = VDD * value
    if drop is not None:
        cmp[time >= drop] = 0.0
    return time, cmp


RISES = [0.3 * NS, 4.8 * NS, 9.3 * NS]


def test_a_correct_latch_has_no_error():
    time, cmp = latch([1, 1, 0], RISES)
    assert comparator.polarity_errors(time, cmp, VDD, RISES, [1, 1, 0], 13.8 * NS) == 0


def test_a_swapped_polarity_counts_every_decision():
    time, cmp = latch([0, 0, 1], RISES)
    assert comparator.polarity_errors(time, cmp, VDD, RISES, [1, 1, 0], 13.8 * NS) == 3


def test_a_latch_that_drops_while_cmp_clk_is_low_counts():
    # cmp falls 3 ns after the first decision, before it is read
    time, cmp = latch([1, 1, 0], RISES, drop=3.3 * NS)
    assert comparator.polarity_errors(time, cmp, VDD, RISES, [1, 1, 0], 13.8 * NS) == 3


def test_a_late_decision_counts_as_a_hold_error():
    time, cmp = latch([1, 1, 0], RISES, delay=1.5 * NS)
    assert comparator.polarity_errors(time, cmp, VDD, RISES, [1, 1, 0], 13.8 * NS) == 2


def test_edges_and_decisions_must_pair():
    time, cmp = latch([1, 1, 0], RISES)
    with pytest.raises(BenchError):
        comparator.polarity_errors(time, cmp, VDD, RISES[:2], [1, 1, 0], 13.8 * NS)


def test_decision_delay_is_read_from_the_clock_edge():
    time = np.arange(0.0, 14 * NS, 1 * PS)
    clock = np.zeros(time.shape)
    for rise in RISES:
        clock[(time >= rise) & (time < rise + 2 * NS)] = VDD
    _, cmp = latch([1, 1, 0], RISES, delay=40 * PS, step=1 * PS)
    delays = comparator.decision_delays(time, clock, cmp, VDD)
    assert delays == [pytest.approx(40 * PS, abs=2 * PS)] * 2


# ---------------------------------------------------------------- sense
def test_ripple_of_a_sine_on_a_settling_trend():
    time = np.arange(0.0, 3.2 * NS + 1 * PS, 1 * PS)
    diff = 0.01 * np.exp(-time / (2 * NS)) + 0.15e-3 * np.sin(2 * np.pi * time / (500 * PS) + 0.3)
    assert comparator.ripple(time, diff, 500 * PS, 0.6 * NS, 3.2 * NS) == pytest.approx(0.3e-3, rel=0.03)


def test_ripple_window_shorter_than_two_periods_fails():
    time = np.arange(0.0, 3.2 * NS, 1 * PS)
    with pytest.raises(BenchError):
        comparator.ripple(time, np.zeros(time.shape), 500 * PS, 2.6 * NS, 3.2 * NS)


def clock_wave(duty, edge=20 * PS, period=500 * PS, stop=3.2 * NS, delay=37 * PS, step=0.25 * PS):
    """Trapezoidal clock whose high time at vdd/2 is duty * period."""
    time = np.arange(0.0, stop, step)
    phase = np.mod(time - delay + edge, period) - edge
    rising = np.clip(phase / edge + 0.5, 0, 1)
    falling = np.clip((duty * period - phase) / edge + 0.5, 0, 1)
    return time, VDD * np.minimum(rising, falling)


def test_a_true_complement_has_no_sense_error():
    time, phase = clock_wave(0.46)
    assert comparator.sense_error(time, phase, VDD - phase, VDD, 0.2 * NS, 3.2 * NS) == pytest.approx(0, abs=1e-6)


def test_a_short_complement_reads_its_error():
    # the complement is high 2 ps less than the phase is low: 2/500 of vdd
    time, phase = clock_wave(0.46)
    _, complement = clock_wave(0.54 - 2 * PS / (500 * PS), delay=37 * PS + 0.46 * 500 * PS)
    error = comparator.sense_error(time, phase, complement, VDD, 0.2 * NS, 3.2 * NS)
    assert error == pytest.approx(VDD * 2 / 500, rel=0.01)


def test_sense_error_needs_whole_cycles():
    time, phase = clock_wave(0.5)
    with pytest.raises(BenchError, match="whole phase cycles"):
        comparator.sense_error(time, phase, VDD - phase, VDD, 2.6 * NS, 3.2 * NS)


# ---------------------------------------------------------------- charge
def test_charge_of_a_constant_current():
    time = np.linspace(0, 10 * NS, 1001)
    assert comparator.charge(time, np.full(time.shape, 2e-6), 1 * NS, 5.5 * NS) == pytest.approx(9e-15)
    with pytest.raises(BenchError):
        comparator.charge(time, np.full(time.shape, 2e-6), 1 * NS, 12 * NS)
