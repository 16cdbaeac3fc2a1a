#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# jitter.py  Added window-edge jitter from die supply ripple
# ----------------------------------------------------------------------------

import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "bench"))

import benchdeck  # noqa: E402
import measure  # noqa: E402
import model_blocks  # noqa: E402
import stimulus  # noqa: E402
from benchdeck import BenchError  # noqa: E402

# ---------------------------------------------------------------- run settings
CYCLE          = benchdeck.CYCLE
RIPPLE_AMP     = 0.0175           # 35 mVpp on the die supply
RIPPLE_FREQ    = 200e6
RIPPLE_PERIODS = 2
SETTLE         = 0.5e-9           # first cycles of the clock path
STOP           = SETTLE + RIPPLE_PERIODS / RIPPLE_FREQ + 100e-12
RIPPLE_PP_TOL  = 0.05             # the die ripple must come within 5 % of 35 mVpp
MAX_STEP       = 2e-12
FALLBACK_STEP  = 1e-12            # once more at this step after an abort
LANES          = 4
NAMES          = [f"sn{lane}" for lane in range(LANES)] + ["vddl"] + \
                 [f"xcopy.ckin{phase}" for phase in range(LANES)]


# ---------------------------------------------------------------- edges
def edges(time, volts, level, direction, start):
    times = model_blocks.crossing_times(time, volts, level, direction)
    return times[times >= start]


def edge_movement(rippled, steady):
    """Each rippled edge's offset (s) from the same edge of the run without ripple.

    The supply network rings for a few nanoseconds after the clocks start, in
    both runs alike, so edges are paired in order rather than against an
    ideal period.
    """
    rippled = np.asarray(rippled, dtype=float)
    steady = np.asarray(steady, dtype=float)
    if rippled.size == 0:
        raise BenchError("the rippled run holds no edge of a net after settling")
    if rippled.size != steady.size:
        raise BenchError(f"the runs hold {rippled.size} and {steady.size} edges of a net: "
                         "a pulse was lost or added")
    moved = rippled - steady
    if np.max(np.abs(moved)) > CYCLE / 8:
        raise BenchError(f"an edge moved by {np.max(np.abs(moved)) * 1e12:.1f} ps, "
                         "more than an eighth of a cycle")
    return moved


def peak_to_peak(values):
    values = np.concatenate([np.atleast_1d(np.asarray(v, dtype=float)) for v in values])
    if values.size == 0:
        raise BenchError("no edge to measure")
    return float(np.max(values) - np.min(values))


def ripple_pp(time, volts, freq, start, periods):
    """Peak-to-peak of the sine at freq fitted to volts over whole periods from start."""
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    stop = start + periods / freq
    if time[-1] < stop * (1 - 1e-6):
        raise BenchError(f"the run stops at {time[-1] * 1e9:.2f} ns, before {stop * 1e9:.2f} ns")
    grid = np.linspace(start, stop, 4000, endpoint=False)
    values = np.interp(grid, time, volts)
    omega = 2 * np.pi * freq * grid
    basis = np.column_stack([np.ones_like(grid), np.sin(omega), np.cos(omega)])
    coeffs, *_ = np.linalg.lstsq(basis, values, rcond=None)
    return float(2 * np.hypot(coeffs[1], coeffs[2]))


def closing_delays(time, gates, phases, level, start):
    """Delay from the falling input phase that closes each window to the gate's fall.

    The window of lane i is closed by phase i+3, as in the slice.
    """
    delays = []
    for lane in range(LANES):
        closing = edges(time, phases[(lane + 3) % LANES], level, -1, 0.0)
        for fall in edges(time, gates[lane], level, -1, start):
            before = closing[closing < fall]
            if before.size == 0:
                continue
            delay = fall - before[-1]
            if not 0 < delay < CYCLE / 2:
                raise BenchError(f"lane {lane}: the window closes {delay * 1e12:.1f} ps after "
                                 "its closing phase, outside half a cycle")
            delays.append(delay)
    if not delays:
        raise BenchError("no window closed after settling")
    return delays


# ---------------------------------------------------------------- runs
def write_stimulus(env, load, code, amplitude, stop, max_step):
    vdd = env["vdd"]
    # the other five slices and this slice's retimes, as in the model's ripple run
    phase_load = ((model_blocks.SLICES - 1) * load["slice_gate_load"]
                  + model_blocks.SLICES * load["slice_flop_load"])
    lines = [f".param source_amp={amplitude:.6e} ripple_freq={RIPPLE_FREQ:.6e} stop={stop:.6e}",
             f".param max_step={max_step:.6e}",
             f".param phase_load={phase_load:.6e} select_load={load['select_load']:.6e}"]
    for phase in range(LANES):
        lines.append(benchdeck.pwl_source(f"phase{phase}", f"phin{phase}",
                                          benchdeck.phase_points(phase, vdd, stop)))
    for bit in range(7):
        lines.append(f"Vcode{bit} c{bit} 0 {vdd if code >> bit & 1 else 0.0}")
    (env["workdir"] / "jitter_stimulus.spice").write_text("\n".join(lines) + "\n")


GAIN_LINE = re.compile(r"^network_gain\s*=\s*(\S+)\s*$", re.M)


def network_gain(env):
    """Die supply over source at the ripple frequency, from an AC run of the network."""
    (env["workdir"] / "jitter_network_stimulus.spice").write_text(
        f".param ripple_freq={RIPPLE_FREQ:.6e}\n.csparam ripple_freq={{ripple_freq}}\n")
    model_blocks.run_deck(env, "jitter_network")
    text = (env["workdir"] / "jitter_network.log").read_text()
    found = GAIN_LINE.findall(text)
    if len(found) != 1:
        raise BenchError("the network run printed no single network_gain")
    gain = benchdeck.spice_number(found[0])
    if not 0.5 < gain < 2.0:
        raise BenchError(f"the supply network's gain at the ripple frequency reads {gain:.3f}")
    return gain


class Aborted(Exception):
    pass


def run(env, load, code, amplitude, stop, label, step):
    write_stimulus(env, load, code, amplitude, stop, step)
    try:
        model_blocks.run_deck(env, "jitter")
    except (model_blocks.BlockError, measure.MeasureError) as error:
        log = env["workdir"] / "jitter.log"
        if log.is_file() and "timestep too small" in log.read_text().lower():
            raise Aborted(f"the {label} run aborted at a largest step of {step * 1e12:g} ps") \
                from error
        raise
    path = env["workdir"] / f"jitter_{label}.dat"
    (env["workdir"] / "jitter.dat").replace(path)
    data = measure.read_wrdata(path, NAMES)
    if data["time"][-1] < stop * (1 - 1e-6):
        raise BenchError(f"the {label} run stopped at {data['time'][-1] * 1e9:.2f} ns")
    return data


def run_pair(env, load, code, source_amp):
    """Both runs at one largest step: 2 ps, or 1 ps for both when either aborts."""
    for step in (MAX_STEP, FALLBACK_STEP):
        try:
            steady = run(env, load, code, 0.0, STOP, "steady", step)
            rippled = run(env, load, code, source_amp, STOP, "rippled", step)
            return steady, rippled, step
        except Aborted as error:
            if step == FALLBACK_STEP:
                raise BenchError(str(error)) from error
            print(f"jitter.py: {error}, both runs again at {FALLBACK_STEP * 1e12:g} ps",
                  file=sys.stderr)


def measure_jitter(steady, rippled, vdd):
    level = vdd / 2
    moved = {+1: [], -1: []}
    for lane in range(LANES):
        name = f"sn{lane}"
        for direction in (+1, -1):
            found = edges(rippled["time"], rippled[name], level, direction, SETTLE)
            reference = edges(steady["time"], steady[name], level, direction, SETTLE)
            moved[direction].append(edge_movement(found, reference))
    gates = [rippled[f"sn{lane}"] for lane in range(LANES)]
    phases = [rippled[f"xcopy.ckin{phase}"] for phase in range(LANES)]
    steady_gates = [steady[f"sn{lane}"] for lane in range(LANES)]
    steady_phases = [steady[f"xcopy.ckin{phase}"] for phase in range(LANES)]
    return {
        "added_pp_ps":          peak_to_peak(moved[+1] + moved[-1]) * 1e12,
        "added_rise_pp_ps":     peak_to_peak(moved[+1]) * 1e12,
        "added_fall_pp_ps":     peak_to_peak(moved[-1]) * 1e12,
        "die_ripple_pp_mv":     ripple_pp(rippled["time"], rippled["vddl"], RIPPLE_FREQ, SETTLE,
                                          RIPPLE_PERIODS) * 1e3,
        "closing_delay_ps":     max(closing_delays(steady["time"], steady_gates, steady_phases,
                                                   level, SETTLE)) * 1e12,
        "closing_delay_rippled_ps": max(closing_delays(rippled["time"], gates, phases,
                                                       level, SETTLE)) * 1e12,
    }


def main():
    try:
        env = benchdeck.environment()
        model_blocks.prepare(env)
        load = model_blocks.measure_clock_load(env)
        corrector = model_blocks.measure_corrector(env, load)
        code, inside = model_blocks.code_for_half(np.mean(corrector["input_duty"]),
                                                  corrector["dcc_added_high"])
        if not inside:
            raise BenchError(f"50 % duty lies outside the corrector's range (code {code})")
        gain = network_gain(env)
        before = benchdeck.cpu_seconds()
        steady, rippled, step = run_pair(env, load, code, RIPPLE_AMP / gain)
        run_seconds = benchdeck.cpu_seconds() - before
        figures = measure_jitter(steady, rippled, env["vdd"])
        target = 2 * RIPPLE_AMP * 1e3
        if abs(figures["die_ripple_pp_mv"] - target) > RIPPLE_PP_TOL * target:
            raise BenchError(f"the die supply carries {figures['die_ripple_pp_mv']:.2f} mVpp "
                             f"at {RIPPLE_FREQ / 1e6:.0f} MHz, not {target:.0f}")
    except (BenchError, model_blocks.BlockError, measure.MeasureError, OSError) as error:
        print(f"jitter bench failed: {error}", file=sys.stderr)
        return 1

    print(f"dcc_code = {code}")
    print(f"network_gain = {gain:.4f}")
    print(f"max_step_ps = {step * 1e12:g}")
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    print(f"cpu_seconds_blocks = {load['cpu_load'] + corrector['cpu_dcc']:.1f}")
    print(f"cpu_seconds_runs = {run_seconds:.1f}")
    print(f"cpu_seconds = {benchdeck.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
