#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# handover.py  Near-end dip at the window handovers, code 31
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import benchdeck  # noqa: E402
import measure  # noqa: E402
import steady_lane  # noqa: E402
import switch_on  # noqa: E402
from benchdeck import BenchError  # noqa: E402

# ---------------------------------------------------------------- run settings
UI             = benchdeck.UI
CYCLE          = benchdeck.CYCLE
LANES          = steady_lane.LANES
COPY           = "handover"
SETTLE         = 0.5e-9           # tt: lane 2's first handover reads 6 mV deeper than later ones
STOP           = 1.5e-9           # two cycles, so each half of the window holds every handover
MAX_STEP       = 1e-12            # tt: 0.7 mV deeper than at 0.5 ps, 3.9 mV shallower than at 2 ps
FALLBACK_STEP  = 0.5e-12
DRIFT_LIMIT    = 1e-3             # settled level change from the first to the second half
EDGE_LEVELS    = (0.2, 0.8)       # gate edges are timed from 20 to 80 %
HANDOVER_SPAN  = 20e-12           # adjacent gates must cross this close to the closing edge
DECK           = "handover"


# ---------------------------------------------------------------- waveforms
def _checked(time, *waves):
    time = np.asarray(time, dtype=float)
    arrays = [np.asarray(wave, dtype=float) for wave in waves]
    if time.size < 2 or any(wave.shape != time.shape for wave in arrays):
        raise BenchError("waveform and time differ in length or hold fewer than two points")
    if not np.all(np.isfinite(time)) or not all(np.all(np.isfinite(wave)) for wave in arrays):
        raise BenchError("waveform holds a value that is not finite")
    return time, arrays


def _window(time, t_start, t_stop):
    inside = (time >= t_start) & (time <= t_stop)
    if np.count_nonzero(inside) < 2:
        raise BenchError(f"no samples from {t_start * 1e12:.0f} to {t_stop * 1e12:.0f} ps")
    return inside


def near_dip(time, volts, t_start, t_stop):
    """(settled level, largest dip below it) of the near-end voltage in the window.

    The settled level is the median, because the handovers fill only a small
    part of each UI. The dip is positive when the voltage falls below it.
    """
    time, (volts,) = _checked(time, volts)
    inside = volts[_window(time, t_start, t_stop)]
    settled = float(np.median(inside))
    return settled, settled - float(inside.min())


def phase_high_error(time, phases, vdd, t_start, t_stop):
    """Mean high time of the phases at vdd/2 less half a cycle (s)."""
    time, phases = _checked(time, *phases)
    widths = measure.ui_widths(time, phases, vdd / 2, t_start, t_stop)
    return float(np.mean([width for per_phase in widths for width in per_phase])) - CYCLE / 2


# ---------------------------------------------------------------- nodes
def gate_nodes():
    return [node for _, _, node in steady_lane.gate_nodes(COPY)]


def tail_nodes():
    return [f"x{COPY}.xlane.xslice{s}.xdac.tail" for s in range(steady_lane.SLICES)]


def phase_nodes():
    """The corrected phases, where the slices take them."""
    return [f"x{COPY}.xlane.ph{k}" for k in range(LANES)]


def saved_names():
    """The columns of handover.dat, as the deck writes them."""
    return ["near", "die", "current"] + gate_nodes() + tail_nodes() + phase_nodes()


# ---------------------------------------------------------------- figures
def handover_figures(data, vdd, start_current, v_on):
    """The bench's figures from the lane run, with the checks that it settled."""
    missing = [name for name in ["time"] + saved_names() if name not in data]
    if missing:
        raise BenchError(f"the lane run holds no {', '.join(missing)}")
    time = data["time"]
    end = time[-1]
    if end < STOP * (1 - 1e-6):
        raise BenchError(f"the lane run stopped at {end * 1e9:.3f} ns of {STOP * 1e9:.3f} ns")

    # settled near end
    settled, dip = near_dip(time, data["near"], SETTLE, end)
    middle = (SETTLE + end) / 2
    drift = near_dip(time, data["near"], middle, end)[0] - near_dip(time, data["near"], SETTLE, middle)[0]
    if abs(drift) > DRIFT_LIMIT:
        raise BenchError(f"the near-end level moves {drift * 1e3:.2f} mV within the window")
    run_current = steady_lane.mean_over_cycle(time, data["current"], end)
    if abs(run_current - start_current) > steady_lane.CURRENT_TOL * start_current:
        raise BenchError(f"the lane draws {run_current * 1e3:.3f} mA in the run and "
                         f"{start_current * 1e3:.3f} mA in the start run: the steady start "
                         "does not hold")

    # switch gates and tails
    gates = [data[node] for node in gate_nodes()]
    widths = measure.ui_widths(time, gates, v_on, SETTLE, end)
    widths = [width for per_gate in widths for width in per_gate]
    rises, falls = [], []
    for volts in gates:
        gate_rises, gate_falls = measure.edge_times(time, volts, EDGE_LEVELS[0] * vdd,
                                                    EDGE_LEVELS[1] * vdd, SETTLE, end)
        rises += gate_rises
        falls += gate_falls
    # Lane i+1 opens as lane i closes, in every slice.
    crossing = []
    for s in range(steady_lane.SLICES):
        for lane in range(LANES):
            closing = data[f"x{COPY}.xlane.xslice{s}.sn{lane}"]
            opening = data[f"x{COPY}.xlane.xslice{s}.sn{(lane + 1) % LANES}"]
            crossing += measure.handover_levels(time, closing, opening, vdd / 2, SETTLE,
                                                end - UI - HANDOVER_SPAN, HANDOVER_SPAN)
    after = time >= SETTLE
    tail = min(float(data[node][after].min()) for node in tail_nodes())
    phase_error = phase_high_error(time, [data[node] for node in phase_nodes()], vdd, SETTLE, end)

    return {
        "handover_dip_mv":     dip * 1e3,
        "near_settled_mv":     settled * 1e3,
        "near_drift_mv":       drift * 1e3,
        "ui_width_min_ps":     min(widths) * 1e12,
        "ui_width_max_ps":     max(widths) * 1e12,
        "gate_cross_min_v":    min(crossing),
        "gate_cross_max_v":    max(crossing),
        "gate_rise_ps":        float(np.mean(rises)) * 1e12,
        "gate_fall_ps":        float(np.mean(falls)) * 1e12,
        "tail_min_v":          tail,
        "phase_error_ps":      phase_error * 1e12,
        "lane_current_ma":     start_current * 1e3,
        "lane_current_run_ma": run_current * 1e3,
    }


# ---------------------------------------------------------------- run
def write_stimulus(env, code, psel, die_start, step):
    lines = [f".param die_start={die_start:.12e}",
             f".param stop={STOP:.6e} max_step={step:.6e}"]
    lines += steady_lane.static_lines(env["vdd"], code, psel, STOP)
    lines += steady_lane.hold_lines(COPY)
    (env["workdir"] / "handover_stimulus.spice").write_text("\n".join(lines) + "\n")


def run_lane(env, lane, die_start):
    """The lane run from the supply's steady state, at MAX_STEP or FALLBACK_STEP."""
    (env["workdir"] / "handover_nodesets.spice").write_text(
        "\n".join(steady_lane.nodeset_lines(lane["state"], [COPY])) + "\n")
    step, seconds = steady_lane.run_stepped(
        env, DECK, "handover", (MAX_STEP, FALLBACK_STEP),
        lambda step: write_stimulus(env, lane["code"], lane["psel"], die_start, step))
    return measure.read_wrdata(env["workdir"] / "handover.dat", saved_names()), step, seconds


# ---------------------------------------------------------------- main
def main():
    try:
        env = benchdeck.environment()
        vdd = env["vdd"]
        lane = steady_lane.steady_lane(env)
        network = lane["network"]
        die_start = steady_lane.steady_start(network["die"], network["current"],
                                             network["resistance"], vdd, 0.0,
                                             lane["current"])["die_start"]
        v_on = switch_on.v_on(env)
        data, step, run_seconds = run_lane(env, lane, die_start)
        figures = handover_figures(data, vdd, lane["current"], v_on)
    except steady_lane.BENCH_ERRORS as error:
        print(f"handover bench failed: {error}", file=sys.stderr)
        return 1

    print(f"dcc_code = {lane['code']}")
    print(f"psel = {lane['psel']}")
    print(f"die_start_v = {die_start:.6f}")
    print(f"max_step_ps = {step * 1e12:g}")
    print(f"v_on_v = {v_on:.3f}")
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    print(f"cpu_seconds_blocks = {lane['cpu_blocks'] + network['cpu_network']:.1f}")
    print(f"cpu_seconds_op = {lane['cpu_op']:.1f}")
    print(f"cpu_seconds_start = {lane['cpu_start']:.1f}")
    print(f"cpu_seconds_run = {run_seconds:.1f}")
    print(f"cpu_seconds = {benchdeck.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
