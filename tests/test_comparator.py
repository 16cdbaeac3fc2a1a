# ----------------------------------------------------------------------------
# test_comparator.py  Measurements of the comparator bench
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "tools"))
import comparator  # noqa: E402
from comparator import BenchError  # noqa: E402

VDD = 0.7
NS = 1e-9
PS = 1e-12
CASES = ROOT / "tests" / "cases"


# ---------------------------------------------------------------- time constant
def two_poles(first, second, stop=60 * NS, start=0.2 * NS, step=10 * PS, low=-VDD, high=VDD):
    """Step response of two real poles, from low to high at start."""
    time = np.arange(0.0, stop, step)
    t = np.clip(time - start, 0.0, None)
    if first == second:
        error = (1 + t / first) * np.exp(-t / first)
    else:
        error = (first * np.exp(-t / first) - second * np.exp(-t / second)) / (first - second)
    return time, high + (low - high) * error


def test_equal_poles_give_their_time_constant():
    time, diff = two_poles(5 * NS, 5 * NS)
    assert comparator.time_constant(time, diff, 0.2 * NS) == pytest.approx(5 * NS, rel=0.005)


def test_doubled_poles_read_double():
    time, diff = two_poles(10 * NS, 10 * NS, stop=120 * NS)
    assert comparator.time_constant(time, diff, 0.2 * NS) == pytest.approx(10 * NS, rel=0.005)


def test_split_poles_give_their_mean():
    time, diff = two_poles(4 * NS, 6.25 * NS)
    assert comparator.time_constant(time, diff, 0.2 * NS) == pytest.approx(5.125 * NS, rel=0.01)


def test_falling_step_reads_the_same():
    time, diff = two_poles(5 * NS, 5 * NS, low=VDD, high=-VDD)
    assert comparator.time_constant(time, diff, 0.2 * NS) == pytest.approx(5 * NS, rel=0.005)


def test_tail_beyond_the_run_is_extrapolated():
    # at 30 ns the error is still 2 %, which the tail fit must add back
    time, diff = two_poles(5 * NS, 5 * NS, stop=30 * NS)
    assert comparator.time_constant(time, diff, 0.2 * NS) == pytest.approx(5 * NS, rel=0.01)


def test_a_run_far_from_settled_fails():
    time, diff = two_poles(5 * NS, 5 * NS, stop=15 * NS)
    with pytest.raises(BenchError, match="short of the final value"):
        comparator.time_constant(time, diff, 0.2 * NS)


def test_a_flat_response_fails():
    time = np.arange(0.0, 40 * NS, 10 * PS)
    with pytest.raises(BenchError):
        comparator.time_constant(time, np.full(time.shape, 0.3), 0.2 * NS)


def test_a_response_with_nan_fails():
    time, diff = two_poles(5 * NS, 5 * NS)
    diff[500] = np.nan
    with pytest.raises(BenchError, match="not finite"):
        comparator.time_constant(time, diff, 0.2 * NS)


def test_a_start_outside_the_run_fails():
    time, diff = two_poles(5 * NS, 5 * NS)
    with pytest.raises(BenchError, match="outside the run"):
        comparator.time_constant(time, diff, 80 * NS)


# ---------------------------------------------------------------- trip points
def test_trip_is_the_middle_of_the_closest_pair():
    steps = [(0.0, True), (-0.025, False), (-0.0125, False), (-0.004, False), (-0.002, True)]
    assert comparator.trip_from_steps(steps) == pytest.approx(-0.003)


def test_trip_does_not_depend_on_the_order_of_steps():
    steps = [(0.001, True), (0.0004, False), (0.0007, True), (-0.01, False)]
    assert comparator.trip_from_steps(steps) == pytest.approx(0.00055)
    assert comparator.trip_from_steps(steps[::-1]) == pytest.approx(0.00055)


@pytest.mark.parametrize("high", [True, False])
def test_trip_outside_the_span_fails(high):
    with pytest.raises(BenchError, match="outside the bisection span"):
        comparator.trip_from_steps([(0.0, high), (0.02, high), (-0.02, high)])


def test_decisions_that_are_not_monotonic_fail():
    with pytest.raises(BenchError, match="not monotonic"):
        comparator.trip_from_steps([(0.001, False), (0.0, True), (-0.001, False)])


def test_steps_are_read_from_the_log_with_chop_restored():
    steps = comparator.parse_steps((CASES / "trip_steps.log").read_text(), 1, 3, VDD)
    # chop 0: a high cmp is a high decision; chop 1: a high cmp is a low one
    assert steps[(0, 0)] == [(pytest.approx(0.0), False), (pytest.approx(0.025), True),
                             (pytest.approx(0.0125), True)]
    assert steps[(0, 1)] == [(pytest.approx(0.0), True), (pytest.approx(-0.025), False),
                             (pytest.approx(-0.0125), False)]


def test_a_missing_step_fails():
    text = (CASES / "trip_steps.log").read_text()
    text = "\n".join(line for line in text.splitlines() if not line.startswith("trip_step 1 2 0"))
    with pytest.raises(BenchError, match="2 of 3 trip steps"):
        comparator.parse_steps(text, 1, 3, VDD)


def test_a_garbled_step_fails():
    text = (CASES / "trip_steps.log").read_text().replace("0.6999", "0.69.99", 1)
    with pytest.raises(BenchError, match="unreadable"):
        comparator.parse_steps(text, 1, 3, VDD)


def test_an_unresolved_decision_fails():
    text = (CASES / "trip_steps.log").read_text().replace("0.6999", "0.36", 1)
    with pytest.raises(BenchError, match="unresolved"):
        comparator.parse_steps(text, 1, 3, VDD)


def test_the_bisection_moves_the_other_bound_with_chop_one():
    lines = comparator.trip_control([comparator.BENCH_COMPARATOR], VDD, 0.05, 11)
    at = lines.index("alterparam chop_level = 1")
    first, second = lines[:at], lines[at:]
    decision = first.index("  if cmp0 > 0.35")
    assert first[decision + 1] == "    let high0 = middle0"
    decision = second.index("  if cmp0 > 0.35")
    assert second[decision + 1] == "    let low0 = middle0"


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


# ---------------------------------------------------------------- sources and charge
def test_clock_edges_are_centred_on_their_times():
    points = comparator.level_points(0, comparator.clock_changes(0.45, 1.2 * NS, first_rise=0.1 * NS), VDD)
    times, volts = zip(*points)
    grid = np.arange(0, 1.2 * NS, 0.1 * PS)
    wave = np.interp(grid, times, volts)
    crossings = comparator.crossings(grid, wave, VDD / 2)
    assert [round(t / PS, 1) for t, _ in crossings] == [100.0, 325.0, 600.0, 825.0, 1100.0]


def test_overlapping_source_edges_fail():
    with pytest.raises(BenchError, match="overlaps"):
        comparator.level_points(0, [(1 * NS, 1), (1.01 * NS, 0)], VDD)


def test_charge_of_a_constant_current():
    time = np.linspace(0, 10 * NS, 1001)
    assert comparator.charge(time, np.full(time.shape, 2e-6), 1 * NS, 5.5 * NS) == pytest.approx(9e-15)
    with pytest.raises(BenchError):
        comparator.charge(time, np.full(time.shape, 2e-6), 1 * NS, 12 * NS)
