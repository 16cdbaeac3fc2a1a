# ----------------------------------------------------------------------------
# comparator_runs.py  Trip points and time constant of the duty sense
# ----------------------------------------------------------------------------
"""Deck pieces and runs of a duty sense and chopped StrongARM.

Voltages are in volts and times in seconds, and every function raises
BenchError when its input cannot give a valid figure.
"""

import math
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

import benchdeck
import kitcells
import measure
from benchdeck import BenchError

ROOT = Path(__file__).resolve().parent.parent

# ---------------------------------------------------------------- run settings
DECK              = ROOT / "bench" / "comparator.sp"
NETLISTS          = "comparator_netlists.spice"
STIMULUS          = "comparator_stimulus.spice"
KIT_CELLS         = ["INVx4_ASAP7_75t_R", "INVx2_ASAP7_75t_R"]
MARKER            = "comparator_run_done"
CYCLE             = benchdeck.CYCLE
SOURCE_EDGE       = benchdeck.SOURCE_EDGE
TIME_STEP         = benchdeck.TIME_STEP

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


# ---------------------------------------------------------------- time constant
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
