#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# comparator.py  Polarity, trip points and time constant of the duty sense
# ----------------------------------------------------------------------------
"""Duty sense and chopped StrongARM on one phase, at one corner.

Voltages are in volts and times in seconds, and every function raises
BenchError when its input cannot give a valid figure.
"""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import benchdeck  # noqa: E402
import kitcells  # noqa: E402
import measure  # noqa: E402
from benchdeck import BenchError  # noqa: E402
from comparator_runs import (BENCH_COMPARATOR, CYCLE, MARKER, TAU_STEP, TIME_STEP,  # noqa: E402
                             TRIP_DUTY, clock_changes, ic_line, inverted, read_run, run,
                             source, step_response, time_constant, trip_points)

# ---------------------------------------------------------------- run settings
CLOCK_HIGH        = 2e-9           # the logic holds cmp_clk high for one word clock
SAMPLE_AFTER      = 4e-9           # and reads cmp a word clock after it falls
DECISION_PERIOD   = 4.5e-9
DECISION_TIME     = 1e-9           # a decision later than this counts as a hold error
CHOP_AFTER        = 0.2e-9
FIRST_DECISION    = 0.3e-9
POLARITY_DUTIES   = (0.45, 0.55)
POLARITY_CHOPS    = (0, 0, 1)
POLARITY_MAX_STEP = 4e-12
SENSE_START       = 0.6e-9
SENSE_STOP        = 3.2e-9


# ---------------------------------------------------------------- sources
def pulse_changes(rises, high=CLOCK_HIGH):
    return [change for rise in rises for change in ((rise, 1), (rise + high, 0))]


def chop_changes(rises, chops):
    """chop moves CHOP_AFTER the fall of the cmp_clk pulse before its decision."""
    return [(rise + CLOCK_HIGH + CHOP_AFTER, chop) for rise, chop in zip(rises, chops[1:])]


# ---------------------------------------------------------------- waveforms
def charge(time, current, start, stop):
    """Charge (C) of a current over [start, stop], by trapezoids on the run's points."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise BenchError(f"charge window {start:.4g} to {stop:.4g} s lies outside the run")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    values = np.interp(grid, time, current)
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(grid)))


# ---------------------------------------------------------------- polarity
def expected_cmp(duty, chops):
    """Raw decisions: 1 for a phase high more than half the period, inverted while chop is 1."""
    if duty == 0.5:
        raise BenchError("a 50 % phase has no defined decision")
    return [int(duty > 0.5) ^ chop for chop in chops]


def polarity_errors(time, cmp, vdd, rises, expected, stop):
    """Decisions that read wrong, and decisions that the latch did not hold.

    rises are the rising edges of cmp_clk and expected the raw decision of
    each. cmp is read SAMPLE_AFTER each edge. It must not cross vdd/2 from
    DECISION_TIME after an edge until the next edge, or until stop after
    the last.
    """
    if len(rises) != len(expected) or len(rises) == 0:
        raise BenchError(f"{len(rises)} cmp_clk edges for {len(expected)} expected decisions")
    if rises[-1] + SAMPLE_AFTER > time[-1]:
        raise BenchError("the run ends before the last decision is read")
    edges = measure.crossings(time, cmp, vdd / 2)
    errors = 0
    for k, (rise, value) in enumerate(zip(rises, expected)):
        read = float(np.interp(rise + SAMPLE_AFTER, time, cmp)) > vdd / 2
        until = rises[k + 1] if k + 1 < len(rises) else stop
        moved = any(rise + DECISION_TIME <= t < until for t in edges)
        errors += int(read != bool(value)) + int(moved)
    return errors


def decision_delays(time, clock, cmp, vdd):
    """Delay (s) from each rising cmp_clk to a change of cmp within DECISION_TIME."""
    edges = measure.crossings(time, cmp, vdd / 2)
    delays = []
    for rise in measure.crossings(time, clock, vdd / 2, +1):
        after = [t - rise for t in edges if rise < t < rise + DECISION_TIME]
        if after:
            delays.append(after[0])
    return delays


# ---------------------------------------------------------------- sense
def ripple(time, diff, period, start, stop, harmonics=3):
    """Peak-to-peak (V) of the part of diff that repeats with the period, over [start, stop].

    A cubic trend and the first harmonics of the period are fitted
    together by least squares, so a slow settling does not count as
    ripple.
    """
    time = np.asarray(time, dtype=float)
    diff = np.asarray(diff, dtype=float)
    if time.shape != diff.shape or not np.all(np.isfinite(diff)):
        raise BenchError("ripple waveform is unequal in length to its time or not finite")
    if not time[0] <= start < stop <= time[-1] or stop - start < 2 * period:
        raise BenchError(f"ripple window {start:.4g} to {stop:.4g} s is shorter than two periods "
                         "or lies outside the run")
    inside = (time >= start) & (time <= stop)
    t = time[inside]
    x = (t - start) / (stop - start)
    trend = [x ** power for power in range(4)]
    waves = []
    for order in range(1, harmonics + 1):
        angle = 2 * np.pi * order * t / period
        waves += [np.cos(angle), np.sin(angle)]
    basis = np.column_stack(trend + waves)
    weights = np.linalg.lstsq(basis, diff[inside], rcond=None)[0]
    grid = np.linspace(0, period, 201)
    periodic = sum(weights[4 + 2 * k] * np.cos(2 * np.pi * (k + 1) * grid / period)
                   + weights[5 + 2 * k] * np.sin(2 * np.pi * (k + 1) * grid / period)
                   for k in range(harmonics))
    return float(periodic.max() - periodic.min())


def sense_error(time, phase, complement, vdd, start, stop):
    """Sense difference at equilibrium less (2D - 1) vdd, D the phase's duty at vdd/2.

    Both averages and the duty are taken over the whole cycles of phase
    that start inside [start, stop].
    """
    time = np.asarray(time, dtype=float)
    rises = [t for t in measure.crossings(time, phase, vdd / 2, +1, start)
             if t + CYCLE * 0.98 <= min(stop, time[-1])]
    if len(rises) < 2:
        raise BenchError(f"fewer than two whole phase cycles from {start:.4g} to {stop:.4g} s")
    first, last = rises[0], rises[-1]
    falls = [t for t in measure.crossings(time, phase, vdd / 2, -1) if first < t < last]
    cycles = len(rises) - 1
    if len(falls) != cycles:
        raise BenchError(f"{len(falls)} falling edges in {cycles} phase cycles")
    high = sum(fall - rise for rise, fall in zip(rises[:-1], falls))
    duty = high / (last - first)
    plus = charge(time, phase, first, last) / (last - first)
    minus = charge(time, complement, first, last) / (last - first)
    return plus - minus - (2 * duty - 1) * vdd


# ---------------------------------------------------------------- polarity run
def polarity_run(env, folder, duty):
    """Three decisions with chop 0, 0, 1 on a phase of the given duty, sense preset."""
    vdd = env["vdd"]
    rises = [FIRST_DECISION + k * DECISION_PERIOD for k in range(len(POLARITY_CHOPS))]
    stop = rises[-1] + DECISION_PERIOD
    plus, minus = duty * vdd, (1 - duty) * vdd
    chops = inverted(chop_changes(rises, POLARITY_CHOPS))
    names = ["cmp", "clock", "supply"]
    stimulus = [f"* polarity at {duty:.0%} duty",
                source("phase", "phase_in", 1, inverted(clock_changes(duty, stop)), vdd),
                source("clock", "cmp_clk_in", 1, inverted(pulse_changes(rises)), vdd),
                source("chop", "chop_in", 1 - POLARITY_CHOPS[0], chops, vdd),
                ic_line(BENCH_COMPARATOR.presets(f"{plus:.6g}", f"{minus:.6g}")),
                ".control",
                "set wr_singlescale",
                "set wr_vecnames",
                "run",
                "let cmp = v(cmp)",
                "let clock = v(xcomparator.clk)",
                "let supply = -i(vcmp)",
                f"wrdata polarity.dat {' '.join(names)}",
                f"echo {MARKER}",
                ".endc"]
    run(env, folder, stimulus, stop, POLARITY_MAX_STEP)
    data = read_run(Path(folder) / "polarity.dat", names, stop)
    return data, rises, stop


# ---------------------------------------------------------------- sense run
def sense_run(env, folder):
    """(sense error, ripple) in volts at 50 % duty, with the comparator idle.

    The error is the settled sense difference less (2D - 1) vdd, read from
    the averages of the phase and its complement over whole cycles. The
    ripple is read on the sense outputs, preset to vdd/2.
    """
    vdd = env["vdd"]
    names = ["diff", "phase", "complement"]
    stimulus = ["* sense error and ripple at 50 % duty",
                source("phase", "phase_in", 1, inverted(clock_changes(TRIP_DUTY, SENSE_STOP)), vdd),
                source("clock", "cmp_clk_in", 1, [], vdd),
                source("chop", "chop_in", 1, [], vdd),
                ic_line(BENCH_COMPARATOR.presets("vdd/2", "vdd/2")),
                ".control",
                "set wr_singlescale",
                "set wr_vecnames",
                "run",
                "let diff = v(sense_p) - v(sense_n)",
                "let phase = v(phase)",
                "let complement = v(xsense.in_n)",
                f"wrdata sense.dat {' '.join(names)}",
                f"echo {MARKER}",
                ".endc"]
    run(env, folder, stimulus, SENSE_STOP, TIME_STEP)
    data = read_run(Path(folder) / "sense.dat", names, SENSE_STOP)
    time = data["time"]
    error = sense_error(time, data["phase"], data["complement"], vdd, SENSE_START, SENSE_STOP)
    return error, ripple(time, data["diff"], CYCLE, SENSE_START, min(SENSE_STOP, time[-1]))


# ---------------------------------------------------------------- main
def main():
    env = benchdeck.environment()
    vdd = env["vdd"]
    workdir = env["workdir"]

    # polarity, hold, delay and energy
    errors, delays, energies = 0, [], []
    for duty in POLARITY_DUTIES:
        data, rises, stop = polarity_run(env, workdir / f"polarity{round(duty * 100)}", duty)
        time = data["time"]
        edges = measure.crossings(time, data["clock"], vdd / 2, +1)
        if len(edges) != len(rises):
            raise BenchError(f"{len(edges)} cmp_clk edges at the comparator, {len(rises)} sent")
        expected = expected_cmp(duty, POLARITY_CHOPS)
        errors += polarity_errors(time, data["cmp"], vdd, edges, expected, stop)
        delays += decision_delays(time, data["clock"], data["cmp"], vdd)
        start = rises[0] - CHOP_AFTER
        energies.append(charge(time, data["supply"], start, start + len(rises) * DECISION_PERIOD)
                        * vdd / len(rises))
    if not delays:
        raise BenchError("no decision changed cmp, so no decision delay was read")

    # sense direction and time constant
    time, diff = step_response(env, workdir / "step")
    if diff[-1] <= 0:
        errors += 1
        print(f"comparator.py: the sense difference ends at {diff[-1]:.3f} V with the phase high",
              file=sys.stderr)
    tau = time_constant(time, diff, TAU_STEP)
    error, ripple_pp = sense_run(env, workdir / "sense")

    trips = trip_points(env, workdir / "trip")[BENCH_COMPARATOR.name]

    print(f"polarity_errors = {errors}")
    print(f"trip_chop0_mv = {trips[0] * 1e3:.3f}")
    print(f"trip_chop1_mv = {trips[1] * 1e3:.3f}")
    print(f"sense_tau_ns = {tau * 1e9:.3f}")
    print(f"decision_delay_ps = {max(delays) * 1e12:.1f}")
    print(f"sense_error_mv = {error * 1e3:.3f}")
    print(f"sense_ripple_mv = {ripple_pp * 1e3:.3f}")
    print(f"decision_energy_fj = {np.mean(energies) * 1e15:.1f}")
    print(f"cpu_seconds = {benchdeck.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, measure.MeasureError, kitcells.KitCellError, OSError, ValueError) as error:
        print(f"comparator.py: {error}", file=sys.stderr)
        sys.exit(1)
