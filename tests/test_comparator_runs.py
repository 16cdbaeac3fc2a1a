# ----------------------------------------------------------------------------
# test_comparator_runs.py  Time constant, trip points and sources of sense runs
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import comparator_runs  # noqa: E402
import measure  # noqa: E402
from comparator_runs import BenchError  # noqa: E402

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
    assert comparator_runs.time_constant(time, diff, 0.2 * NS) == pytest.approx(5 * NS, rel=0.005)


def test_doubled_poles_read_double():
    time, diff = two_poles(10 * NS, 10 * NS, stop=120 * NS)
    assert comparator_runs.time_constant(time, diff, 0.2 * NS) == pytest.approx(10 * NS, rel=0.005)


def test_split_poles_give_their_mean():
    time, diff = two_poles(4 * NS, 6.25 * NS)
    assert comparator_runs.time_constant(time, diff, 0.2 * NS) == pytest.approx(5.125 * NS, rel=0.01)


def test_falling_step_reads_the_same():
    time, diff = two_poles(5 * NS, 5 * NS, low=VDD, high=-VDD)
    assert comparator_runs.time_constant(time, diff, 0.2 * NS) == pytest.approx(5 * NS, rel=0.005)


def test_tail_beyond_the_run_is_extrapolated():
    # at 30 ns the error is still 2 %, which the tail fit must add back
    time, diff = two_poles(5 * NS, 5 * NS, stop=30 * NS)
    assert comparator_runs.time_constant(time, diff, 0.2 * NS) == pytest.approx(5 * NS, rel=0.01)


def test_a_run_far_from_settled_fails():
    time, diff = two_poles(5 * NS, 5 * NS, stop=15 * NS)
    with pytest.raises(BenchError, match="short of the final value"):
        comparator_runs.time_constant(time, diff, 0.2 * NS)


def test_a_flat_response_fails():
    time = np.arange(0.0, 40 * NS, 10 * PS)
    with pytest.raises(BenchError):
        comparator_runs.time_constant(time, np.full(time.shape, 0.3), 0.2 * NS)


def test_a_response_with_nan_fails():
    time, diff = two_poles(5 * NS, 5 * NS)
    diff[500] = np.nan
    with pytest.raises(BenchError, match="not finite"):
        comparator_runs.time_constant(time, diff, 0.2 * NS)


def test_a_start_outside_the_run_fails():
    time, diff = two_poles(5 * NS, 5 * NS)
    with pytest.raises(BenchError, match="outside the run"):
        comparator_runs.time_constant(time, diff, 80 * NS)


# ---------------------------------------------------------------- trip points
def test_trip_is_the_middle_of_the_closest_pair():
    steps = [(0.0, True), (-0.025, False), (-0.0125, False), (-0.004, False), (-0.002, True)]
    assert comparator_runs.trip_from_steps(steps) == pytest.approx(-0.003)


def test_trip_does_not_depend_on_the_order_of_steps():
    steps = [(0.001, True), (0.0004, False), (0.0007, True), (-0.01, False)]
    assert comparator_runs.trip_from_steps(steps) == pytest.approx(0.00055)
    assert comparator_runs.trip_from_steps(steps[::-1]) == pytest.approx(0.00055)


@pytest.mark.parametrize("high", [True, False])
def test_trip_outside_the_span_fails(high):
    with pytest.raises(BenchError, match="outside the bisection span"):
        comparator_runs.trip_from_steps([(0.0, high), (0.02, high), (-0.02, high)])


def test_decisions_that_are_not_monotonic_fail():
    with pytest.raises(BenchError, match="not monotonic"):
        comparator_runs.trip_from_steps([(0.001, False), (0.0, True), (-0.001, False)])


def test_steps_are_read_from_the_log_with_chop_restored():
    steps = comparator_runs.parse_steps((CASES / "trip_steps.log").read_text(), 1, 3, VDD)
    # chop 0: a high cmp is a high decision; chop 1: a high cmp is a low one
    assert steps[(0, 0)] == [(pytest.approx(0.0), False), (pytest.approx(0.025), True),
                             (pytest.approx(0.0125), True)]
    assert steps[(0, 1)] == [(pytest.approx(0.0), True), (pytest.approx(-0.025), False),
                             (pytest.approx(-0.0125), False)]


def test_a_missing_step_fails():
    text = (CASES / "trip_steps.log").read_text()
    text = "\n".join(line for line in text.splitlines() if not line.startswith("trip_step 1 2 0"))
    with pytest.raises(BenchError, match="2 of 3 trip steps"):
        comparator_runs.parse_steps(text, 1, 3, VDD)


def test_a_garbled_step_fails():
    text = (CASES / "trip_steps.log").read_text().replace("0.6999", "0.69.99", 1)
    with pytest.raises(BenchError, match="unreadable"):
        comparator_runs.parse_steps(text, 1, 3, VDD)


def test_an_unresolved_decision_fails():
    text = (CASES / "trip_steps.log").read_text().replace("0.6999", "0.36", 1)
    with pytest.raises(BenchError, match="unresolved"):
        comparator_runs.parse_steps(text, 1, 3, VDD)


def test_the_bisection_moves_the_other_bound_with_chop_one():
    lines = comparator_runs.trip_control([comparator_runs.BENCH_COMPARATOR], VDD, 0.05, 11)
    at = lines.index("alterparam chop_level = 1")
    first, second = lines[:at], lines[at:]
    decision = first.index("  if cmp0 > 0.35")
    assert first[decision + 1] == "    let high0 = middle0"
    decision = second.index("  if cmp0 > 0.35")
    assert second[decision + 1] == "    let low0 = middle0"


# ---------------------------------------------------------------- sources
def test_clock_edges_are_centred_on_their_times():
    changes = comparator_runs.clock_changes(0.45, 1.2 * NS, first_rise=0.1 * NS)
    points = comparator_runs.level_points(0, changes, VDD)
    times, volts = zip(*points)
    grid = np.arange(0, 1.2 * NS, 0.1 * PS)
    wave = np.interp(grid, times, volts)
    crossings = measure.crossings(grid, wave, VDD / 2)
    assert [round(t / PS, 1) for t in crossings] == [100.0, 325.0, 600.0, 825.0, 1100.0]


def test_overlapping_source_edges_fail():
    with pytest.raises(BenchError, match="overlaps"):
        comparator_runs.level_points(0, [(1 * NS, 1), (1.01 * NS, 0)], VDD)
