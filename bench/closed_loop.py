#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# closed_loop.py  Duty-loop bring-up of tx_logic on transistors
# ----------------------------------------------------------------------------
"""Bring-up of the four duty loops with the logic inside ngspice.

Run by `make dcc-closed-loop` at tt, or by signoff with its environment.
--model names the model bench's printed figures at the same corner, whose
corrector codes the loaded codes must match within one code.
"""

import argparse
import math
import os
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import benchdeck  # noqa: E402
import block_runs  # noqa: E402
import kitcells  # noqa: E402
import measure  # noqa: E402
from benchdeck import BenchError  # noqa: E402
from logic_runs import ICARUS_FLAGS, ICARUS_SENSITIVITY_NOTE, RTL  # noqa: E402

# ---------------------------------------------------------------- run settings
DECK           = ROOT / "bench" / "closed_loop.sp"
WRAPPER        = ROOT / "tb" / "closed_loop_logic.sv"
TOP            = "closed_loop_logic"
NETLISTS       = "closed_loop_netlists.spice"
STIMULUS       = "closed_loop_stimulus.spice"
SENSE_DATA     = "closed_loop_sense.dat"
PHASE_DATA     = "closed_loop_phases.dat"
MARKER         = "closed_loop_done"
LIMITS         = ROOT / "signoff" / "lane.limits.toml"
RUN_FOLDER     = ROOT / "build" / "closed_loop"

PHASES         = 4
CODE_BITS      = 7
SEARCH_STEPS   = 2 * CODE_BITS           # chop 0, then chop 1
CYCLE          = benchdeck.CYCLE
RESIDUAL_AFTER = 1e-9                    # corrector and clk_buf settle after the load
RESIDUAL_MIN   = 4                       # whole cycles at the loaded code
PERIOD_SPREAD  = 0.1                     # a cycle this far from the others is an error
CODE_AGREEMENT = 1                       # codes between the loop and the model bench
TAU_GRID       = np.geomspace(0.5e-9, 40e-9, 400)
FIT_MIN_BINS   = 4

STATUS, FIRST_CODES, BRINGUP_TIME = 16, 17, 21
REGISTERS = list(range(STATUS, BRINGUP_TIME + 1))

MODELS = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}


# ---------------------------------------------------------------- environment
def corner_environment(corner, folder):
    """Header, leaf netlists and run folder of a locked corner, as signoff would give them."""
    corners = {entry["name"]: entry for entry in tomllib.loads(LIMITS.read_text())["corner"]}
    if corner not in corners:
        raise BenchError(f"corner {corner} is not in {LIMITS.name}")
    entry = corners[corner]
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set")
    model = Path(root) / "asap7" / "models" / "ngspice" / MODELS[entry["process"]]
    if not model.is_file():
        raise BenchError(f"missing device models {model}")

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = [f"* {corner}", f".include {model}", ".option seed=1", f".temp {entry['temp']}",
              f".param vdd={entry['vdd']}"]
    header += [f".param {name}={value}" for name, value in entry["params"].items()]
    (folder / "header.spice").write_text("\n".join(header) + "\n")

    leaves = re.search(r"^LEAVES\s*:=\s*(.+)$", (ROOT / "Makefile").read_text(), re.M)
    cells = []
    for name in leaves.group(1).split():
        path = ROOT / "build" / "cells" / f"{name}.spice"
        if not path.is_file():
            raise BenchError(f"{path} is missing: run make netlists first")
        cells.append(path.read_text())
    (folder / "cells.spice").write_text("\n".join(cells))

    os.environ.update({"SIGNOFF_HEADER": str(folder / "header.spice"),
                       "SIGNOFF_NETLIST": str(folder / "cells.spice"),
                       "SIGNOFF_DIR": str(folder),
                       "SIGNOFF_VDD": str(entry["vdd"]),
                       "SIGNOFF_CORNER": corner})
    return benchdeck.environment()


# ---------------------------------------------------------------- logic image
def compile_logic(folder):
    # The wrapper goes first, so its timescale holds for the whole image.
    sources = [WRAPPER] + [ROOT / "rtl" / f"{name}.sv" for name in RTL]
    missing = [str(path) for path in sources if not path.is_file()]
    if missing:
        raise BenchError(f"missing sources: {', '.join(missing)}")
    image = Path(folder) / f"{TOP}.vvp"
    done = subprocess.run(["iverilog", *ICARUS_FLAGS, "-s", TOP, "-o", str(image),
                           *map(str, sources)], capture_output=True, text=True)
    text = done.stdout + done.stderr
    (Path(folder) / f"{TOP}.compile.log").write_text(text)
    messages = [line for line in text.splitlines()
                if line.strip() and ICARUS_SENSITIVITY_NOTE not in line]
    if done.returncode != 0 or messages:
        raise BenchError(f"iverilog {TOP} exited {done.returncode}:\n" + "\n".join(messages))
    return image


# ---------------------------------------------------------------- stimulus
def write_stimulus(env, load, stop):
    vdd = env["vdd"]
    lines = ["* bench phases at 45 % and the slices' clock load, written by closed_loop.py",
             f".param phase_load={load['phase_load']:.6e} select_load={load['select_load']:.6e}"]
    for phase in range(PHASES):
        points = benchdeck.phase_points(phase, vdd, stop)
        lines.append(benchdeck.pwl_source(f"phase{phase}", f"phin{phase}", points))
    (env["workdir"] / STIMULUS).write_text("\n".join(lines) + "\n")


# ---------------------------------------------------------------- trace
@dataclass
class Trace:
    """What the wrapper printed: times in seconds, codes per phase."""
    release: float = math.nan
    codes: list = field(default_factory=list)      # (time, (c0, c1, c2, c3))
    strobes: list = field(default_factory=list)    # (time, chop, (c0, c1, c2, c3))
    done: float = math.nan
    fail: float = math.nan
    registers: dict = field(default_factory=dict)


TRACE_LINE = re.compile(r"closed_loop (\w+)((?: -?[\d.]+)*)\s*$")
TRACE_FIELDS = {"release": 1, "codes": 5, "strobe": 6, "done": 1, "fail": 1, "register": 2}


def parse_trace(text):
    """The wrapper's lines in an ngspice log; a garbled or missing line fails."""
    trace = Trace()
    for line in text.splitlines():
        # ngspice echoes the deck's title, which begins with the same word
        if "closed_loop " not in line or line.startswith("Circuit:"):
            continue
        found = TRACE_LINE.search(line)
        kind = found.group(1) if found else None
        if kind not in TRACE_FIELDS:
            raise BenchError(f"unreadable trace line: {line.strip()}")
        words = found.group(2).split()
        if len(words) != TRACE_FIELDS[kind]:
            raise BenchError(f"trace line with {len(words)} values: {line.strip()}")
        try:
            values = [float(word) if k == 0 and kind != "register" else int(word)
                      for k, word in enumerate(words)]
        except ValueError:
            raise BenchError(f"unreadable trace line: {line.strip()}") from None
        if kind != "register":
            values[0] *= 1e-12
        if kind in ("release", "done", "fail"):
            if not math.isnan(getattr(trace, kind)):
                raise BenchError(f"the trace holds two {kind} lines")
            setattr(trace, kind, values[0])
        elif kind == "codes":
            trace.codes.append((values[0], tuple(values[1:])))
        elif kind == "strobe":
            trace.strobes.append((values[0], values[1], tuple(values[2:])))
        else:
            if values[0] in trace.registers:
                raise BenchError(f"register {values[0]} was read twice")
            trace.registers[values[0]] = values[1]

    if math.isnan(trace.release):
        raise BenchError("the logic never left reset")
    if math.isnan(trace.done) == math.isnan(trace.fail):
        state = "neither done nor fail" if math.isnan(trace.done) else "both done and fail"
        raise BenchError(f"bring-up ended in {state}")
    missing = [str(address) for address in REGISTERS if address not in trace.registers]
    if missing:
        raise BenchError(f"registers {', '.join(missing)} were not read")
    if not trace.codes:
        raise BenchError("the trace holds no corrector codes")
    return trace


@dataclass
class Status:
    done: int
    fail: int
    flags: tuple
    chop0: tuple
    chop1: tuple
    loaded: tuple
    word_clocks: int


def decode_registers(registers):
    """Status, both chopped codes and the loaded code of each phase, and the bring-up time."""
    status = registers[STATUS]
    chop0 = tuple(registers[FIRST_CODES + phase] & 0x7F for phase in range(PHASES))
    chop1 = tuple(registers[FIRST_CODES + phase] >> 8 & 0x7F for phase in range(PHASES))
    return Status(done=status & 1, fail=status >> 1 & 1,
                  flags=tuple(status >> (2 + phase) & 1 for phase in range(PHASES)),
                  chop0=chop0, chop1=chop1,
                  loaded=tuple((a + b + 1) >> 1 for a, b in zip(chop0, chop1)),
                  word_clocks=registers[BRINGUP_TIME])


# ---------------------------------------------------------------- residual duty
def duty_after(time, volts, level, start):
    """(duty, whole cycles) of a clock over its whole cycles that rise after start."""
    rises = measure.crossings(time, volts, level, +1, start, on_level="below")
    falls = measure.crossings(time, volts, level, -1, on_level="below")
    if len(rises) < 2:
        raise BenchError(f"fewer than two rising edges after {start * 1e9:.3f} ns")
    periods = np.diff(rises)
    typical = float(np.median(periods))
    odd = periods[np.abs(periods - typical) > PERIOD_SPREAD * typical]
    if odd.size:
        raise BenchError(f"a cycle of {odd[0] * 1e12:.1f} ps among cycles of {typical * 1e12:.1f} ps")
    high = 0.0
    for first, second in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > first) & (falls < second)]
        if len(inside) != 1:
            raise BenchError(f"{len(inside)} falling edges in the cycle from {first * 1e9:.3f} ns")
        high += inside[0] - first
    cycles = len(rises) - 1
    return high / (rises[-1] - rises[0]), cycles


# ---------------------------------------------------------------- settling
def two_pole_fit(time, values, start, taus=TAU_GRID):
    """(final, amplitude, tau) of values = final + amplitude (1 + u) e^-u, u = (t - start)/tau.

    tau is searched on the grid, then on a finer grid around the best point.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.size < 3 or time.shape != values.shape or not np.all(np.isfinite(values)):
        raise BenchError("a settling fit needs three or more finite samples")

    def best_of(grid):
        best = None
        for tau in grid:
            u = (time - start) / tau
            basis = np.column_stack([np.ones_like(u), (1 + u) * np.exp(-u)])
            weights = np.linalg.lstsq(basis, values, rcond=None)[0]
            error = float(np.sum((basis @ weights - values) ** 2))
            if best is None or error < best[0]:
                best = (error, float(weights[0]), float(weights[1]), float(tau))
        return best

    coarse = best_of(taus)
    ratio = float(taus[1] / taus[0]) if len(taus) > 1 else 1.01
    fine = best_of(np.geomspace(coarse[3] / ratio, coarse[3] * ratio, 101))
    return fine[1], fine[2], fine[3]


def cycle_means(time, values, start, stop, period=CYCLE):
    """(centres, means) of values over whole periods counted back from stop to start."""
    count = int((stop - start) // period)
    if count < FIT_MIN_BINS:
        raise BenchError(f"{count} whole cycles from {start * 1e9:.3f} to {stop * 1e9:.3f} ns")
    centres, means = [], []
    for k in range(count, 0, -1):
        low, high = stop - k * period, stop - (k - 1) * period
        grid = np.linspace(low, high, 100, endpoint=False)
        centres.append((low + high) / 2)
        means.append(float(np.mean(np.interp(grid, time, values))))
    return np.array(centres), np.array(means)


def settling(trace, time, diffs):
    """Per strobe and phase: (code, settled difference, unsettled part, tau), all in SI units.

    Each step's sense difference, averaged over whole cycles, is fitted by
    two equal poles from the phase's last code change before the strobe.
    The unsettled part is what the fit leaves to come after the strobe.
    """
    rows = []
    for strobe, chop, codes in trace.strobes:
        for phase in range(PHASES):
            start, previous = None, None
            for time_changed, values in trace.codes:
                if time_changed >= strobe:
                    break
                if values[phase] != previous:
                    start, previous = time_changed, values[phase]
            if previous != codes[phase]:
                raise BenchError(f"phase {phase}: the strobe at {strobe * 1e9:.3f} ns reads code "
                                 f"{codes[phase]}, the trace holds {previous}")
            centres, means = cycle_means(time, diffs[phase], start, strobe)
            final, amplitude, tau = two_pole_fit(centres, means, start)
            u = (strobe - start) / tau
            rows.append((phase, chop, codes[phase], final, amplitude * (1 + u) * math.exp(-u), tau))
    return rows


def settle_margin(rows, slopes, found):
    """Smallest margin (codes) of a decision over its unsettled part.

    A trial code's margin is its distance from the trip, taken half a code
    above the code that its search found, and found maps (phase, chop) to
    that code. A margin below zero means the decision was read before the
    sense had settled enough to make it.
    """
    margins = [abs(row[2] - (found[(row[0], row[1])] + 0.5)) - abs(row[4]) / slopes[row[0]]
               for row in rows]
    if not margins:
        raise BenchError("no decision to judge")
    return min(margins)


def volts_per_code(rows, phase):
    """Slope (V a code) of the settled sense difference against the trial code."""
    codes = np.array([row[2] for row in rows if row[0] == phase], dtype=float)
    finals = np.array([row[3] for row in rows if row[0] == phase])
    if codes.size < 2 or np.ptp(codes) == 0:
        raise BenchError(f"phase {phase}: too few distinct trial codes for a slope")
    slope = float(np.polyfit(codes, finals, 1)[0])
    if slope <= 0:
        raise BenchError(f"phase {phase}: the sense difference falls with the code")
    return slope


# ---------------------------------------------------------------- model bench
def model_codes(path):
    """dcc_code0..3 from the model bench's printed figures."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no model bench figures at {path}")
    found = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"\s*dcc_code([0-3]) = (\S+)\s*", line)
        if match:
            if match[1] in found:
                raise BenchError(f"{path.name} prints dcc_code{match[1]} twice")
            try:
                found[match[1]] = int(match[2])
            except ValueError:
                raise BenchError(f"{path.name}: dcc_code{match[1]} is not a code") from None
    missing = [f"dcc_code{k}" for k in range(PHASES) if str(k) not in found]
    if missing:
        raise BenchError(f"{path.name} prints no {', '.join(missing)}")
    return tuple(found[str(k)] for k in range(PHASES))


# ---------------------------------------------------------------- main
def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--model", help="the model bench's printed figures at the same corner")
    parser.add_argument("--reuse", action="store_true",
                        help="read the last run in the run folder again, without simulating")
    options = parser.parse_args()

    if os.environ.get("SIGNOFF_HEADER"):
        env = benchdeck.environment()
    else:
        env = corner_environment(options.corner, RUN_FOLDER / options.corner)
    workdir, vdd = env["workdir"], env["vdd"]
    stop = benchdeck.tran_stop(DECK)

    if options.reuse:
        log = workdir / f"{DECK.stem}.log"
        if not log.is_file():
            raise BenchError(f"no run to reuse in {workdir}")
        text = log.read_text()
        measure.check_log(text, MARKER)
        run_seconds = None
    else:
        block_runs.prepare(env)
        load = block_runs.measure_clock_load(env)
        benchdeck.write_netlists(env, workdir / NETLISTS)
        write_stimulus(env, load, stop)
        compile_logic(workdir)
        before = benchdeck.cpu_seconds()
        text = benchdeck.run_ngspice(DECK, workdir, MARKER)
        run_seconds = benchdeck.cpu_seconds() - before

    # codes and status
    trace = parse_trace(text)
    status = decode_registers(trace.registers)
    end = trace.done if status.done else trace.fail
    final_codes = trace.codes[-1][1]
    if status.done and final_codes != status.loaded:
        raise BenchError(f"the dcc outputs end at {final_codes}, the registers load {status.loaded}")
    if status.done and len(trace.strobes) != SEARCH_STEPS:
        raise BenchError(f"{len(trace.strobes)} strobes in a bring-up that ended done")

    # residual duty at the loaded code
    phases = measure.read_wrdata(workdir / PHASE_DATA, [f"ph{k}" for k in range(PHASES)])
    start = trace.codes[-1][0] + RESIDUAL_AFTER
    residual = []
    for phase in range(PHASES):
        duty, cycles = duty_after(phases["time"], phases[f"ph{phase}"], vdd / 2, start)
        if cycles < RESIDUAL_MIN:
            raise BenchError(f"phase {phase}: {cycles} cycles at the loaded code, "
                             f"{RESIDUAL_MIN} needed; lengthen the run")
        residual.append(duty - 0.5)

    # settling at each strobe
    sense = measure.read_wrdata(workdir / SENSE_DATA, [f"diff{k}" for k in range(PHASES)])
    rows = settling(trace, sense["time"], [sense[f"diff{k}"] for k in range(PHASES)])
    slopes = [volts_per_code(rows, phase) for phase in range(PHASES)]
    unsettled = [abs(row[4]) / slopes[row[0]] for row in rows]
    worst = int(np.argmax(unsettled))

    print(f"corner = {env['corner']}")
    for phase in range(PHASES):
        print(f"dcc_code{phase} = {status.loaded[phase]}")
    for chop, codes in ((0, status.chop0), (1, status.chop1)):
        for phase in range(PHASES):
            print(f"dcc_chop{chop}_code{phase} = {codes[phase]}")
    print(f"done = {status.done}")
    print(f"fail = {status.fail}")
    print(f"range_flags = {''.join(str(flag) for flag in reversed(status.flags))}")
    print(f"bringup_word_clocks = {status.word_clocks}")
    print(f"bringup_ns = {(end - trace.release) * 1e9:.1f}")
    for phase in range(PHASES):
        print(f"residual_duty_pct{phase} = {residual[phase] * 100:.3f}")
        print(f"residual_high_ps{phase} = {residual[phase] * CYCLE * 1e12:.2f}")
    print(f"sense_mv_per_code = {np.mean(slopes) * 1e3:.3f}")
    print(f"sense_tau_fit_ns = {np.median([row[5] for row in rows]) * 1e9:.2f}")
    print(f"unsettled_max_mv = {abs(rows[worst][4]) * 1e3:.3f}")
    print(f"unsettled_max_codes = {unsettled[worst]:.3f}")
    found = {(phase, chop): codes[phase] for chop, codes in ((0, status.chop0), (1, status.chop1))
             for phase in range(PHASES)}
    print(f"settle_margin_min_codes = {settle_margin(rows, slopes, found):.3f}")
    if run_seconds is not None:
        print(f"cpu_seconds_closed_loop = {run_seconds:.1f}")

    failures = []
    if not status.done:
        failures.append("bring-up did not end done")
    if options.model:
        reference = model_codes(options.model)
        apart = max(abs(a - b) for a, b in zip(status.loaded, reference))
        for phase in range(PHASES):
            print(f"model_dcc_code{phase} = {reference[phase]}")
        print(f"code_difference_max = {apart}")
        if apart > CODE_AGREEMENT:
            failures.append(f"loaded codes {status.loaded} lie {apart} codes from the model "
                            f"bench's {reference}")
    print(f"cpu_seconds = {benchdeck.cpu_seconds():.1f}")
    for failure in failures:
        print(f"closed_loop.py: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, block_runs.BlockError, measure.MeasureError, kitcells.KitCellError,
            OSError, ValueError) as error:
        print(f"closed_loop.py: {error}", file=sys.stderr)
        sys.exit(1)
