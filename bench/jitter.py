#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# jitter.py  Added window-edge jitter from die supply ripple
# ----------------------------------------------------------------------------
"""Switch-gate edges of the whole lane under 35 mVpp of 200 MHz die ripple.

The lane (tx_lane, six slices on the four corrected phases) runs at code 31
in two copies of one deck (jitter.sp), one on a supply without ripple and
one with it, for one ripple period after a short settle. Both copies start
in their supply network's steady state, from the network's phasors at the
ripple frequency (jitter_network.sp, AC) and the lane's mean current
(jitter_start.sp, two clock cycles without ripple). The operating point of
one copy, found once by source stepping (jitter_op.sp), is every later
run's nodeset. Every rising and falling edge of the 24 sn gates in the
rippled copy is compared with the same edge of the steady copy.
"""

import cmath
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import benchdeck  # noqa: E402
import measure  # noqa: E402
from benchdeck import BenchError  # noqa: E402
from steady_lane import (BENCH_ERRORS, CURRENT_TOL, CYCLE, LANES, RIPPLE_FREQ,  # noqa: E402
                         gate_nodes, hold_lines, mean_over_cycle, nodeset_lines, run_stepped,
                         static_lines, steady_lane, steady_start)

# ---------------------------------------------------------------- run settings
RIPPLE_AMP     = 0.0175           # 35 mVpp on the die supply
RIPPLE_PERIOD  = 1 / RIPPLE_FREQ  # ten clock cycles
SETTLE         = 0.5e-9           # first cycle of the lane's internal nodes
GUARD          = CYCLE / 8        # largest edge movement that pairs an edge
STOP           = SETTLE + RIPPLE_PERIOD + GUARD
EDGES_PER_NET  = round(RIPPLE_PERIOD / CYCLE)   # rises, and falls, of one gate in the period
RIPPLE_PP_TOL  = 0.05             # the die ripple must come within 5 % of 35 mVpp
RINGING_TOL    = 0.05             # largest residual of the die ripple's sine fit, of its amplitude
MAX_STEP       = 3e-12            # ss: added_pp_ps as at 1.5 ps; 3.5 ps moved edges 0.4 ps
FALLBACK_STEP  = 1.5e-12          # once more at this step after an abort
COPIES         = ("steady", "rippled")
PHASE_NETS     = ("ck0", "ck90", "ck180", "ck270")   # kit driver outputs, the lane's inputs


# ---------------------------------------------------------------- nodes
def phase_nodes(copy):
    return [f"x{copy}.{net}" for net in PHASE_NETS]


# ---------------------------------------------------------------- runs
def saved_names():
    """The columns of jitter.dat, as the deck writes them."""
    names = []
    for copy in COPIES:
        names += [f"die_{copy}", f"current_{copy}"] + [node for _, _, node in gate_nodes(copy)]
        names += phase_nodes(copy)
    return names


def write_stimulus(env, code, psel, starts, source_amp, step):
    lines = [f".param source_amp={source_amp:.9e} ripple_freq={RIPPLE_FREQ:.9e}",
             f".param source_phase={math.degrees(starts['rippled']['theta']):.9f}",
             f".param die_start_steady={starts['steady']['die_start']:.12e}",
             f".param die_start_rippled={starts['rippled']['die_start']:.12e}",
             f".param stop={STOP:.6e} max_step={step:.6e}"]
    lines += static_lines(env["vdd"], code, psel, STOP)
    for copy in COPIES:
        lines += hold_lines(copy)
    (env["workdir"] / "jitter_stimulus.spice").write_text("\n".join(lines) + "\n")


def run_pair(env, code, psel, starts, source_amp, state):
    """Both copies at MAX_STEP, or at FALLBACK_STEP after an abort."""
    (env["workdir"] / "jitter_nodesets.spice").write_text(
        "\n".join(nodeset_lines(state, COPIES)) + "\n")
    step, seconds = run_stepped(env, "jitter", "paired", (MAX_STEP, FALLBACK_STEP),
                                lambda step: write_stimulus(env, code, psel, starts, source_amp,
                                                            step))
    data = measure.read_wrdata(env["workdir"] / "jitter.dat", saved_names())
    if data["time"][-1] < STOP * (1 - 1e-6):
        raise BenchError(f"the run stopped at {data['time'][-1] * 1e9:.3f} ns")
    return data, step, seconds


# ---------------------------------------------------------------- edges
def edges(time, volts, level, direction, start):
    """Crossings from start on, each the root of the cubic through the four nearest points.

    At the run's 3 ps step a straight line between the two points moves an
    edge by up to 0.1 ps with where the edge falls between them.
    """
    return measure.crossings(time, volts, level, direction, start, on_level="below",
                             interpolation="cubic")


def edge_movement(rippled, steady, start, stop, tolerance=GUARD):
    """Offset (s) of each rippled edge from its steady edge, for steady edges in [start, stop).

    Each steady edge pairs with the nearest rippled edge, which must lie
    within tolerance and pair with no other. A rippled edge inside the
    window, clear of its ends by tolerance, that pairs with no steady edge
    was added.
    """
    rippled = np.asarray(rippled, dtype=float)
    steady = np.asarray(steady, dtype=float)
    reference = steady[(steady >= start) & (steady < stop)]
    if reference.size == 0:
        raise BenchError("the steady run holds no edge of a net in the window")
    if rippled.size == 0:
        raise BenchError("the rippled run holds no edge of a net")
    nearest = np.array([int(np.argmin(np.abs(rippled - edge))) for edge in reference])
    moved = rippled[nearest] - reference
    if np.max(np.abs(moved)) > tolerance:
        worst = int(np.argmax(np.abs(moved)))
        raise BenchError(f"the edge at {reference[worst] * 1e12:.1f} ps has no rippled partner "
                         f"within {tolerance * 1e12:.1f} ps: a pulse was lost or moved")
    if np.unique(nearest).size != nearest.size:
        raise BenchError("two steady edges pair with one rippled edge: a pulse was lost")
    inside = np.flatnonzero((rippled >= start + tolerance) & (rippled < stop - tolerance))
    added = np.setdiff1d(inside, nearest)
    if added.size:
        raise BenchError(f"the rippled edge at {rippled[added[0]] * 1e12:.1f} ps pairs with no "
                         "steady edge: a pulse was added")
    return moved


def peak_to_peak(values):
    values = np.concatenate([np.atleast_1d(np.asarray(v, dtype=float)) for v in values])
    if values.size == 0:
        raise BenchError("no edge to measure")
    return float(np.max(values) - np.min(values))


def sine_fit(time, volts, freq, start, stop):
    """Offset, sine and cosine amplitudes at freq fitted to volts over [start, stop]."""
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if time[0] > start or time[-1] < stop * (1 - 1e-6):
        raise BenchError(f"the run covers {time[0] * 1e9:.2f} to {time[-1] * 1e9:.2f} ns, "
                         f"not {start * 1e9:.2f} to {stop * 1e9:.2f} ns")
    grid = np.linspace(start, stop, 4000, endpoint=False)
    values = np.interp(grid, time, volts)
    omega = 2 * np.pi * freq * grid
    basis = np.column_stack([np.ones_like(grid), np.sin(omega), np.cos(omega)])
    coeffs, *_ = np.linalg.lstsq(basis, values, rcond=None)
    return grid, values, basis, coeffs


def ripple_pp(time, volts, freq, start, periods):
    """Peak-to-peak of the sine at freq fitted to volts over whole periods from start."""
    *_, coeffs = sine_fit(time, volts, freq, start, start + periods / freq)
    return float(2 * np.hypot(coeffs[1], coeffs[2]))


def ringing(time, difference, freq, stop):
    """Largest residual of the sine at freq fitted to difference from t = 0, of its amplitude.

    Start-up ringing of the supply network (650 MHz, 6 ns) is what a sine
    at the ripple frequency leaves unexplained.
    """
    grid, values, basis, coeffs = sine_fit(time, difference, freq, 0.0, stop)
    amplitude = float(np.hypot(coeffs[1], coeffs[2]))
    if amplitude <= 0:
        raise BenchError("the die ripple difference holds no sine at the ripple frequency")
    return float(np.max(np.abs(values - basis @ coeffs))) / amplitude


def cycle_swing(time, volts, stop, period=CYCLE):
    """Peak-to-peak of the means of volts over each whole cycle from t = 0.

    The means leave out the clock's own ripple, so the network's ringing
    and any drift remain. The die starts at its mean voltage, not where the
    lane's 2 GHz current puts it at t = 0, so the network rings by about a
    millivolt in both copies alike, which the rippled copy's difference
    from the steady one leaves out.
    """
    count = int(math.floor(stop / period + 1e-9))
    if count < 2:
        raise BenchError("fewer than two whole cycles to compare")
    means = [mean_over_cycle(time, volts, (k + 1) * period, period) for k in range(count)]
    return float(max(means) - min(means))


def closing_delays(time, gates, phases, level, start):
    """Delay from the falling input phase that closes each window to the gate's fall.

    gates lists (lane, waveform) pairs, since six slices carry each lane;
    the window of lane i is closed by phase i+3, as in the slice.
    """
    delays = []
    for lane, volts in gates:
        closing = edges(time, phases[(lane + 3) % LANES], level, -1, 0.0)
        for fall in edges(time, volts, level, -1, start):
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


def measure_jitter(data, vdd):
    """The bench's figures from the paired run."""
    time = data["time"]
    level = vdd / 2
    stop = SETTLE + RIPPLE_PERIOD
    moved = {+1: [], -1: []}
    for (s, lane, steady_node), (_, _, rippled_node) in zip(gate_nodes("steady"),
                                                             gate_nodes("rippled")):
        for direction in (+1, -1):
            reference = edges(time, data[steady_node], level, direction, 0.0)
            counted = np.count_nonzero((reference >= SETTLE) & (reference < stop))
            if counted != EDGES_PER_NET:
                raise BenchError(f"slice {s} lane {lane}: {counted} "
                                 f"{'rising' if direction > 0 else 'falling'} edges in the "
                                 f"ripple period, not {EDGES_PER_NET}")
            found = edges(time, data[rippled_node], level, direction, 0.0)
            moved[direction].append(edge_movement(found, reference, SETTLE, stop))
    figures = {
        "added_pp_ps":          peak_to_peak(moved[+1] + moved[-1]) * 1e12,
        "added_rise_pp_ps":     peak_to_peak(moved[+1]) * 1e12,
        "added_fall_pp_ps":     peak_to_peak(moved[-1]) * 1e12,
        "die_ripple_pp_mv":     ripple_pp(time, data["die_rippled"], RIPPLE_FREQ, SETTLE, 1) * 1e3,
        "die_ringing_pct":      ringing(time, data["die_rippled"] - data["die_steady"],
                                        RIPPLE_FREQ, STOP) * 100,
        "die_steady_swing_mv":  cycle_swing(time, data["die_steady"], STOP) * 1e3,
        "lane_current_run_ma":  mean_over_cycle(time, data["current_steady"], stop,
                                                RIPPLE_PERIOD) * 1e3,
    }
    for copy in COPIES:
        gates = [(lane, data[node]) for _, lane, node in gate_nodes(copy)]
        phases = [data[node] for node in phase_nodes(copy)]
        name = "closing_delay_ps" if copy == "steady" else "closing_delay_rippled_ps"
        figures[name] = max(closing_delays(time, gates, phases, level, SETTLE)) * 1e12
    return figures


def check_figures(figures):
    start, run = figures["lane_current_ma"], figures["lane_current_run_ma"]
    if abs(run - start) > CURRENT_TOL * start:
        raise BenchError(f"the lane draws {run:.3f} mA in the steady copy and {start:.3f} mA "
                         "in the start run: the steady start does not hold")
    target = 2 * RIPPLE_AMP * 1e3
    if abs(figures["die_ripple_pp_mv"] - target) > RIPPLE_PP_TOL * target:
        raise BenchError(f"the die supply carries {figures['die_ripple_pp_mv']:.2f} mVpp "
                         f"at {RIPPLE_FREQ / 1e6:.0f} MHz, not {target:.0f}")
    if figures["die_ringing_pct"] > RINGING_TOL * 100:
        raise BenchError(f"the die ripple leaves {figures['die_ringing_pct']:.2f} % of its "
                         f"amplitude outside its {RIPPLE_FREQ / 1e6:.0f} MHz sine: the run "
                         "did not start in the network's steady state")


# ---------------------------------------------------------------- main
def main():
    try:
        env = benchdeck.environment()
        vdd = env["vdd"]
        lane = steady_lane(env)
        code, psel, network = lane["code"], lane["psel"], lane["network"]
        source_amp = RIPPLE_AMP / abs(network["die"])
        starts = {copy: steady_start(network["die"], network["current"],
                                     network["resistance"], vdd, amplitude, lane["current"])
                  for copy, amplitude in (("steady", 0.0), ("rippled", source_amp))}
        data, step, run_seconds = run_pair(env, code, psel, starts, source_amp, lane["state"])
        figures = {"lane_current_ma": lane["current"] * 1e3, **measure_jitter(data, vdd)}
        check_figures(figures)
    except BENCH_ERRORS as error:
        print(f"jitter bench failed: {error}", file=sys.stderr)
        return 1

    print(f"dcc_code = {code}")
    print(f"psel = {psel}")
    print(f"network_gain = {abs(network['die']):.4f}")
    print(f"network_phase_deg = {math.degrees(cmath.phase(network['die'])):.4f}")
    print(f"network_r_ohm = {network['resistance']:.4f}")
    print(f"network_l_nh = {network['inductance'] * 1e9:.4f}")
    print(f"network_c_pf = {network['capacitance'] * 1e12:.3f}")
    print(f"source_phase_deg = {math.degrees(starts['rippled']['theta']):.4f}")
    print(f"die_start_v = {starts['rippled']['die_start']:.6f}")
    print(f"max_step_ps = {step * 1e12:g}")
    print(f"start_step_ps = {lane['start_step'] * 1e12:g}")
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    print(f"cpu_seconds_blocks = {lane['cpu_blocks']:.1f}")
    print(f"cpu_seconds_network = {network['cpu_network']:.1f}")
    print(f"cpu_seconds_op = {lane['cpu_op']:.1f}")
    print(f"cpu_seconds_start = {lane['cpu_start']:.1f}")
    print(f"cpu_seconds_runs = {run_seconds:.1f}")
    print(f"cpu_seconds = {benchdeck.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
