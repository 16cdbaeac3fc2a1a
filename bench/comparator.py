#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# comparator.py  Polarity, trip points and time constant of the duty sense
# ----------------------------------------------------------------------------
"""Duty sense and chopped StrongARM on one phase, at one corner.

trip_points() and sense_tau() can be imported by other benches. Voltages are
in volts and times in seconds, and every function raises BenchError when its
input cannot give a valid figure.
"""

import math
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "bench"))

import benchdeck  # noqa: E402
import kitcells  # noqa: E402
import measure  # noqa: E402
from benchdeck import BenchError  # noqa: E402

# ---------------------------------------------------------------- run settings
DECK              = ROOT / "bench" / "comparator.sp"
NETLISTS          = "comparator_netlists.spice"
STIMULUS          = "comparator_stimulus.spice"
KIT_CELLS         = ["INVx4_ASAP7_75t_R", "INVx2_ASAP7_75t_R"]
MARKER            = "comparator_run_done"
CYCLE             = benchdeck.CYCLE
SOURCE_EDGE       = benchdeck.SOURCE_EDGE
TIME_STEP         = benchdeck.TIME_STEP

CLOCK_HIGH        = 2e-9           # the logic holds cmp_clk high for one word clock
SAMPLE_AFTER      = 4e-9           # and reads cmp a word clock after it falls
DECISION_PERIOD   = 4.5e-9
DECISION_TIME     = 1e-9           # a decision later than this counts as a hold error
CHOP_AFTER        = 0.2e-9
FIRST_DECISION    = 0.3e-9
POLARITY_DUTIES   = (0.45, 0.55)
POLARITY_CHOPS    = (0, 0, 1)
POLARITY_MAX_STEP = 4e-12

TRIP_EDGE         = 0.2e-9
TRIP_READ         = 0.6e-9         # after the edge, well past the slowest decision
TRIP_SPAN         = 0.05           # bisection from -50 to +50 mV
TRIP_STEPS        = 11             # 49 uV resolution
TRIP_DUTY         = 0.5
TRIP_MAX_STEP     = 2e-12
RESOLVED          = 0.6            # a read decision lies within 20 % of a rail

TAU_STEP          = 0.2e-9
TAU_STOP          = 40e-9
TAU_MAX_STEP      = 20e-12         # nothing switches after the step
TAU_RESIDUAL      = 0.05           # the tail is a single pole by then

SENSE_START       = 0.6e-9
SENSE_STOP        = 3.2e-9


# ---------------------------------------------------------------- comparators
@dataclass
class Comparator:
    """One duty_sense and strongarm pair, named by its nets in the deck.

    sense is the duty_sense instance path, sense_p and sense_n the nets on
    its outputs and cmp the strongarm's output net.
    """
    name: str
    sense: str
    sense_p: str
    sense_n: str
    cmp: str

    def presets(self, plus, minus):
        """.ic pairs that set both poles of each side."""
        return [(f"{self.sense}.mid_p", plus), (self.sense_p, plus),
                (f"{self.sense}.mid_n", minus), (self.sense_n, minus)]


BENCH_COMPARATOR = Comparator("phase", "xsense", "sense_p", "sense_n", "cmp")


# ---------------------------------------------------------------- sources
def level_points(initial, changes, high):
    """PWL points from an initial level (0 or 1) and (time, level) changes.

    Each edge lasts SOURCE_EDGE and is centred on its time.
    """
    points, level = [(0.0, high * initial)], initial
    for time, new in sorted(changes):
        if new == level:
            continue
        if time - SOURCE_EDGE / 2 <= points[-1][0]:
            raise BenchError(f"source edge at {time:.4g} s overlaps the one before")
        points += [(time - SOURCE_EDGE / 2, high * level), (time + SOURCE_EDGE / 2, high * new)]
        level = new
    return points


def clock_changes(duty, stop, first_rise=0.0):
    """(time, level) changes of a 2 GHz clock of the given duty, from t = 0 to stop."""
    if not 0 < duty < 1:
        raise BenchError(f"duty {duty} is outside 0 to 1")
    changes = []
    rise = first_rise
    while rise < stop:
        changes += [(rise, 1), (rise + duty * CYCLE, 0)]
        rise += CYCLE
    return [(t, level) for t, level in changes if SOURCE_EDGE < t < stop]


def inverted(changes):
    """Changes of a source that feeds a kit inverter."""
    return [(t, 1 - level) for t, level in changes]


def source(name, node, initial, changes, vdd):
    return benchdeck.pwl_source(name, node, level_points(initial, changes, vdd))


def pulse_changes(rises, high=CLOCK_HIGH):
    return [change for rise in rises for change in ((rise, 1), (rise + high, 0))]


def chop_changes(rises, chops):
    """chop moves CHOP_AFTER the fall of the cmp_clk pulse before its decision."""
    return [(rise + CLOCK_HIGH + CHOP_AFTER, chop) for rise, chop in zip(rises, chops[1:])]


# ---------------------------------------------------------------- runs
def write_netlists(env, folder):
    kitcells.write(KIT_CELLS, folder)
    (folder / NETLISTS).write_text(f"* netlists of the comparator bench at {env['corner']}\n"
                                   f".include {env['header']}\n"
                                   f".include {env['cells']}\n"
                                   ".include kit_cells.spice\n")


def run(env, folder, stimulus, stop, max_step, deck=DECK):
    """Write the stimulus next to the netlists and run the deck in folder.

    The transient line goes in ahead of the control block. A run that
    aborts on a time step too small is repeated with half the largest step,
    down to TIME_STEP, because the kit devices fail at scattered steps
    above it.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_netlists(env, folder)
    if not Path(deck).is_file():
        raise BenchError(f"missing deck {deck}")
    if ".control" not in stimulus:
        raise BenchError("the stimulus has no control block")
    at = stimulus.index(".control")
    log = folder / "run.log"
    while True:
        tran = f".tran {TIME_STEP:.6g} {stop:.6g} 0 {max_step:.6g}"
        (folder / STIMULUS).write_text("\n".join(stimulus[:at] + [tran] + stimulus[at:]) + "\n")
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
        text = done.stdout + done.stderr
        log.write_text(text)
        if max_step > TIME_STEP and re.search(r"timestep too small", text, re.I):
            print(f"comparator.py: {folder.name} aborted at a {max_step * 1e12:.2g} ps largest step, "
                  "repeated with half", file=sys.stderr)
            max_step = max(max_step / 2, TIME_STEP)
            continue
        break
    if done.returncode != 0:
        raise BenchError(f"ngspice exited {done.returncode}; see {log}")
    measure.check_log(text, MARKER)
    return text


def read_run(path, names, stop):
    data = measure.read_wrdata(path, names)
    if data["time"][-1] < stop * 0.999:
        raise BenchError(f"{Path(path).name} stops at {data['time'][-1]:.4g} s of {stop:.4g} s")
    return data


def ic_line(pairs):
    return ".ic " + " ".join(f"v({node})={{{value}}}" for node, value in pairs)


# ---------------------------------------------------------------- waveforms
def crossings(time, volts, level):
    """(time, rising) of every crossing of level, interpolated linearly."""
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if time.shape != volts.shape or time.size < 2:
        raise BenchError("waveform and time differ in length or hold fewer than two points")
    if not np.all(np.isfinite(volts)):
        raise BenchError("waveform holds a value that is not finite")
    above = volts >= level
    found = []
    for k in np.flatnonzero(above[1:] != above[:-1]):
        fraction = (level - volts[k]) / (volts[k + 1] - volts[k])
        found.append((float(time[k] + fraction * (time[k + 1] - time[k])), bool(above[k + 1])))
    return found


def rising_edges(time, volts, level):
    return [t for t, rising in crossings(time, volts, level) if rising]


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
    if len(rises) != len(expected) or not rises:
        raise BenchError(f"{len(rises)} cmp_clk edges for {len(expected)} expected decisions")
    if rises[-1] + SAMPLE_AFTER > time[-1]:
        raise BenchError("the run ends before the last decision is read")
    edges = [t for t, _ in crossings(time, cmp, vdd / 2)]
    errors = 0
    for k, (rise, value) in enumerate(zip(rises, expected)):
        read = float(np.interp(rise + SAMPLE_AFTER, time, cmp)) > vdd / 2
        until = rises[k + 1] if k + 1 < len(rises) else stop
        moved = any(rise + DECISION_TIME <= t < until for t in edges)
        errors += int(read != bool(value)) + int(moved)
    return errors


def decision_delays(time, clock, cmp, vdd):
    """Delay (s) from each rising cmp_clk to a change of cmp within DECISION_TIME."""
    edges = [t for t, _ in crossings(time, cmp, vdd / 2)]
    delays = []
    for rise in rising_edges(time, clock, vdd / 2):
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
    rises = [t for t in rising_edges(time, phase, vdd / 2) if start <= t]
    rises = [t for t in rises if t + CYCLE * 0.98 <= min(stop, time[-1])]
    if len(rises) < 2:
        raise BenchError(f"fewer than two whole phase cycles from {start:.4g} to {stop:.4g} s")
    first, last = rises[0], rises[-1]
    falls = [t for t, rising in crossings(time, phase, vdd / 2) if not rising and first < t < last]
    cycles = len(rises) - 1
    if len(falls) != cycles:
        raise BenchError(f"{len(falls)} falling edges in {cycles} phase cycles")
    high = sum(fall - rise for rise, fall in zip(rises[:-1], falls))
    duty = high / (last - first)
    plus = charge(time, phase, first, last) / (last - first)
    minus = charge(time, complement, first, last) / (last - first)
    return plus - minus - (2 * duty - 1) * vdd


def time_constant(time, diff, start):
    """Time constant (s) of one of two equal poles that give this step response.

    The step starts at start. The area of the settling error is the sum of
    the time constants, so two equal poles of tau give 2 tau. The final
    value and the area beyond the run are extrapolated from the decay of
    the last third, which must have fallen below TAU_RESIDUAL of the step.
    """
    time = np.asarray(time, dtype=float)
    diff = np.asarray(diff, dtype=float)
    if time.shape != diff.shape or time.size < 10:
        raise BenchError("step response and time differ in length or hold too few points")
    if not np.all(np.isfinite(diff)):
        raise BenchError("step response holds a value that is not finite")
    if not time[0] <= start < time[-1]:
        raise BenchError(f"step start {start:.4g} s lies outside the run")
    after = time >= start
    t, v = time[after], diff[after]
    initial = float(np.interp(start, time, diff))

    # decay rate and final value from the tail
    tail = t >= t[0] + 2 * (t[-1] - t[0]) / 3
    slope = np.gradient(v[tail], t[tail])
    if np.any(slope == 0) or np.any(np.sign(slope) != np.sign(slope[0])):
        raise BenchError("the step response is flat or turns back in its tail")
    rate = np.polyfit(t[tail], np.log(np.abs(slope)), 1)[0]
    if rate >= 0:
        raise BenchError("the step response does not decay in its tail")
    final = float(np.median(v[tail] - slope / rate))
    if abs(final - initial) < 1e-6:
        raise BenchError("the step response does not move")

    error = (final - v) / (final - initial)
    if abs(error[-1]) > TAU_RESIDUAL:
        raise BenchError(f"the run ends {abs(error[-1]):.1%} short of the final value")
    area = float(np.sum((error[1:] + error[:-1]) / 2 * np.diff(t))) - error[-1] / rate
    return area / 2


# ---------------------------------------------------------------- trip points
STEP_LINE = re.compile(r"^trip_step\s+(\d)\s+(\d+)\s+(\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.M)


def parse_steps(text, count, steps, vdd):
    """{(comparator, chop): [(sense difference, decision_high)]} from a trip run's log."""
    found = {}
    for match in STEP_LINE.finditer(text):
        chop, step, index = int(match[1]), int(match[2]), int(match[3])
        try:
            plus, minus, cmp = float(match[4]), float(match[5]), float(match[6])
        except ValueError:
            raise BenchError(f"unreadable trip step line: {match[0].strip()}") from None
        if not all(map(math.isfinite, (plus, minus, cmp))):
            raise BenchError(f"trip step value that is not finite: {match[0].strip()}")
        if abs(cmp - vdd / 2) < RESOLVED * vdd / 2:
            raise BenchError(f"comparator {index}, chop {chop}: cmp at {cmp:.3f} V is unresolved "
                             f"at step {step}")
        found.setdefault((index, chop), {})[step] = (plus - minus, (cmp > vdd / 2) != bool(chop))
    for index in range(count):
        for chop in (0, 1):
            if sorted(found.get((index, chop), {})) != list(range(steps)):
                raise BenchError(f"comparator {index}, chop {chop}: the log holds "
                                 f"{len(found.get((index, chop), {}))} of {steps} trip steps")
    return {key: [row[step] for step in sorted(row)] for key, row in found.items()}


def trip_from_steps(steps):
    """Sense difference (V) where the decision flips, from (difference, decision_high) pairs.

    Every high decision must lie above every low one. The trip is the mean
    of the closest pair across the flip.
    """
    lows = [diff for diff, high in steps if not high]
    highs = [diff for diff, high in steps if high]
    if not lows or not highs:
        side = "high" if highs else "low"
        raise BenchError(f"every decision was {side}: the trip lies outside the bisection span")
    if max(lows) >= min(highs):
        raise BenchError(f"decisions are not monotonic: low at {max(lows) * 1e3:.3f} mV, "
                         f"high at {min(highs) * 1e3:.3f} mV")
    return (max(lows) + min(highs)) / 2


def trip_control(comparators, vdd, span, steps, edge=TRIP_EDGE, read=TRIP_READ):
    """Bisection of every comparator's preset difference, first with chop 0, then 1."""
    half = vdd / 2
    lines = [".control", "set wr_singlescale"]
    for chop in (0, 1):
        lines.append(f"alterparam chop_level = {chop}")
        for k in range(len(comparators)):
            lines += [f"let low{k} = {-span}", f"let high{k} = {span}"]
        lines += ["let step = 0", f"while step < {steps}"]
        for k in range(len(comparators)):
            lines += [f"  let middle{k} = (low{k} + high{k}) / 2",
                      f"  alterparam delta{k} = $&middle{k}"]
        lines += ["  reset", "  run"]
        for k, comparator in enumerate(comparators):
            # decision_high = cmp xor chop moves the upper bound down
            above, below = ("high", "low") if chop == 0 else ("low", "high")
            lines += [f"  meas tran plus{k} find v({comparator.sense_p}) at={edge:.6g}",
                      f"  meas tran minus{k} find v({comparator.sense_n}) at={edge:.6g}",
                      f"  meas tran cmp{k} find v({comparator.cmp}) at={edge + read:.6g}",
                      f"  echo trip_step {chop} $&step {k} $&plus{k} $&minus{k} $&cmp{k}",
                      f"  if cmp{k} > {half:.6g}",
                      f"    let {above}{k} = middle{k}",
                      "  else",
                      f"    let {below}{k} = middle{k}",
                      "  end"]
        lines += ["  destroy all", "  let step = step + 1", "end"]
    lines += [f"echo {MARKER}", ".endc"]
    return lines


def trip_points(env, folder, comparators=(BENCH_COMPARATOR,), extra=None, deck=DECK,
                span=TRIP_SPAN, steps=TRIP_STEPS):
    """Both chopped trip points (V) of each comparator: {name: (trip_chop0, trip_chop1)}.

    Each run presets both poles of every sense around vdd/2 by .ic, fires
    cmp_clk once at TRIP_EDGE and reads cmp TRIP_READ later. The bisection
    runs inside one ngspice session, so a mismatch sample is kept across
    its steps. The deck must drive cmp_clk and chop through inverters from
    the sources cmp_clk_in and chop_in, which this writes. extra holds the
    rest of the stimulus (the bench deck's own phase at 50 % when None).
    A trip is the sense difference, sense_p - sense_n at the edge, where
    the raw cmp flips.
    """
    vdd = env["vdd"]
    comparators = list(comparators)
    if not comparators:
        raise BenchError("no comparator to measure")
    stop = TRIP_EDGE + TRIP_READ + 20e-12
    if extra is None:
        extra = [source("phase", "phase_in", 1, inverted(clock_changes(TRIP_DUTY, stop)), vdd)]
    params = " ".join(f"delta{k}=0" for k in range(len(comparators)))
    stimulus = ["* trip points by bisection of the preset sense difference",
                f".param chop_level=0 {params}",
                source("clock", "cmp_clk_in", 1, [(TRIP_EDGE, 0)], vdd),
                "Vchop chop_in 0 {vdd*(1-chop_level)}"]
    stimulus += list(extra)
    for k, comparator in enumerate(comparators):
        stimulus.append(ic_line(comparator.presets(f"vdd/2+delta{k}/2", f"vdd/2-delta{k}/2")))
    stimulus += trip_control(comparators, vdd, span, steps)

    text = run(env, folder, stimulus, stop, TRIP_MAX_STEP, deck)
    found = parse_steps(text, len(comparators), steps, vdd)
    trips = {}
    for k, comparator in enumerate(comparators):
        trips[comparator.name] = tuple(trip_from_steps(found[(k, chop)]) for chop in (0, 1))
    return trips


# ---------------------------------------------------------------- time constant
def step_response(env, folder, deck=DECK):
    """(time, sense difference) of the bench deck's sense for a phase stepping high at TAU_STEP."""
    vdd = env["vdd"]
    # Gear integration lets the step grow to TAU_MAX_STEP once the phase has
    # risen, where trapezoidal integration aborts in the kit inverter.
    stimulus = ["* sense step: the phase rises once and stays high",
                ".options method=gear",
                source("phase", "phase_in", 1, [(TAU_STEP, 0)], vdd),
                source("clock", "cmp_clk_in", 1, [], vdd),
                source("chop", "chop_in", 1, [], vdd),
                ".control",
                "set wr_singlescale",
                "set wr_vecnames",
                "run",
                "let diff = v(sense_p) - v(sense_n)",
                "wrdata step.dat diff",
                f"echo {MARKER}",
                ".endc"]
    run(env, folder, stimulus, TAU_STOP, TAU_MAX_STEP, deck)
    data = read_run(Path(folder) / "step.dat", ["diff"], TAU_STOP)
    return data["time"], data["diff"]


def sense_tau(env, folder, deck=DECK):
    """Time constant (s) of each of the sense's two poles, from a step of the phase."""
    time, diff = step_response(env, folder, deck)
    if diff[-1] <= 0:
        raise BenchError(f"the sense difference ends at {diff[-1]:.3f} V with the phase high")
    return time_constant(time, diff, TAU_STEP)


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
        edges = rising_edges(time, data["clock"], vdd / 2)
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
