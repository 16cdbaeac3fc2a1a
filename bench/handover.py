#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# handover.py  Near-end dip at the window handovers, code 31
# ----------------------------------------------------------------------------

import shutil
import sys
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
UI             = benchdeck.UI
CYCLE          = benchdeck.CYCLE
LANES          = 4
STOP           = 1.5e-9           # the .tran stop of handover.sp
TRIM_STOP      = 1.1e-9           # the .tran stop of handover_trim.sp
SETTLE         = 0.5e-9           # the first four handovers are left out
DRIFT_LIMIT    = 1e-3             # settled level change from the first to the second half
TRIM_SETTLE    = 0.3e-9
TRIM_LIMIT     = 0.5e-12          # phase high-time error left after the trim
EDGE_LEVELS    = (0.2, 0.8)       # gate edges are timed from 20 to 80 %
BIAS_GUESS     = 0.3              # vbias and iref at the operating point, a hint only
DECK           = "handover"
TRIM_DECK      = "handover_trim"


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


def _crossings(time, volts, level):
    """(t, rising) at every crossing of level, interpolated linearly."""
    above = volts >= level
    found = []
    for k in np.flatnonzero(above[1:] != above[:-1]):
        fraction = (level - volts[k]) / (volts[k + 1] - volts[k])
        found.append((float(time[k] + fraction * (time[k + 1] - time[k])), bool(above[k + 1])))
    return found


def near_dip(time, volts, t_start, t_stop):
    """(settled level, largest dip below it) of the near-end voltage in the window.

    The settled level is the median, because the handovers fill only a small
    part of each UI. The dip is positive when the voltage falls below it.
    """
    time, (volts,) = _checked(time, volts)
    inside = volts[_window(time, t_start, t_stop)]
    settled = float(np.median(inside))
    return settled, settled - float(inside.min())


def edge_times(time, volts, vdd, t_start, t_stop, levels=EDGE_LEVELS):
    """(rise times, fall times) of every edge in the window, between the two levels."""
    time, (volts,) = _checked(time, volts)
    low, high = levels[0] * vdd, levels[1] * vdd
    lows = [(t, up) for t, up in _crossings(time, volts, low) if t_start <= t <= t_stop]
    highs = [(t, up) for t, up in _crossings(time, volts, high) if t_start <= t <= t_stop]
    rises, falls = [], []
    for t_low, up in lows:
        if up:
            later = [t for t, rising in highs if rising and t > t_low]
            if later:
                rises.append(later[0] - t_low)
        else:
            earlier = [t for t, rising in highs if not rising and t < t_low]
            if earlier:
                falls.append(t_low - earlier[-1])
    if not rises or not falls:
        raise BenchError("no complete rising and falling edge in the window")
    return rises, falls


def phase_high_error(time, phases, vdd, t_start, t_stop):
    """Mean high time of the phases at vdd/2 less half a cycle (s)."""
    time, phases = _checked(time, *phases)
    widths = measure.ui_widths(time, phases, vdd / 2, t_start, t_stop)
    return float(np.mean([width for per_phase in widths for width in per_phase])) - CYCLE / 2


def trimmed_duty(error):
    """Source duty that moves the phases' high time by -error."""
    duty = 0.5 - error / CYCLE
    if not 0.4 < duty < 0.6:
        raise BenchError(f"a phase high-time error of {error * 1e12:.1f} ps is beyond the trim")
    return duty


def clock_load(time, phase, current, vdd, t_start, t_stop):
    """Capacitance (F) that takes the charge delivered around each rising edge of phase."""
    time, (phase, current) = _checked(time, phase, current)
    charges = []
    for edge, rising in _crossings(time, phase, vdd / 2):
        if rising and t_start + 0.8 * UI <= edge <= t_stop - 0.8 * UI:
            grid = np.linspace(edge - 0.8 * UI, edge + 0.8 * UI, 401)
            sampled = np.interp(grid, time, current)
            charges.append(float(np.sum((sampled[1:] + sampled[:-1]) / 2 * np.diff(grid))))
    if not charges:
        raise BenchError("no rising phase edge to weigh the slice load")
    return float(np.mean(charges)) / vdd


# ---------------------------------------------------------------- run files
def netlist_text(env):
    return (f"* handover netlists at {env['corner']}\n" + benchdeck.includes(env)
            + "\n.include kit_cells.spice\n")


def stimulus_text(env, duty):
    vdd = env["vdd"]
    lines = [f"* handover stimulus at {env['corner']}, phase duty {duty:.5f} at the sources",
             f"Vsupply vdd 0 {vdd}"]
    for phase in range(LANES):
        points = benchdeck.phase_points(phase, vdd, STOP, duty)
        lines.append(benchdeck.pwl_source(f"ph{phase}", f"phin{phase}", points))
    # Every lane's flip-flops start in the state that a held 1 leaves them in,
    # internal nodes included. A nodeset on their outputs alone lets the
    # operating point settle at 0, and the 1 then takes two cycles to arrive.
    held = []
    for lane in range(LANES):
        for flop, one in ((f"xfirst{lane}", True), (f"xtrue{lane}", True), (f"xcomp{lane}", False)):
            held.append(f"v(xslice.{flop}.x)={0 if one else vdd}")
            if one:
                held.append(f"v(xslice.{flop}.y)={vdd}")
        held += [f"v(xslice.q{lane})={vdd}", f"v(xslice.qb{lane})=0",
                 f"v(xslice.dt{lane})={vdd}", f"v(xslice.dtb{lane})=0",
                 f"v(xslice.dc{lane})=0", f"v(xslice.dcb{lane})={vdd}"]
    lines += [".ic " + " ".join(held),
              f".nodeset v(iref)={BIAS_GUESS} v(vbias)={BIAS_GUESS}"]
    return "\n".join(lines) + "\n"


def run(env, deck, duty, names, stop):
    """Waveforms of one deck, copied into the run folder beside its stimulus."""
    workdir = env["workdir"]
    (workdir / f"{deck}_stimulus.spice").write_text(stimulus_text(env, duty))
    copy = workdir / f"{deck}.sp"
    shutil.copyfile(ROOT / "bench" / f"{deck}.sp", copy)
    benchdeck.run_ngspice(copy, workdir, f"{deck}_done")
    data = measure.read_wrdata(workdir / f"{deck}.dat", names)
    if data["time"][-1] < stop * 0.999:
        raise BenchError(f"{deck} stops at {data['time'][-1]:.3e} s of {stop:.3e} s")
    return data


# ---------------------------------------------------------------- main
def main():
    env = benchdeck.environment()
    vdd = env["vdd"]
    workdir = env["workdir"]
    kitcells.write([benchdeck.CLOCK_DRIVER], workdir)
    (workdir / "handover_netlists.spice").write_text(netlist_text(env))
    phases = [f"phase{k}" for k in range(LANES)]

    # phase trim
    data = run(env, TRIM_DECK, 0.5, phases, TRIM_STOP)
    trim = phase_high_error(data["time"], [data[name] for name in phases], vdd, TRIM_SETTLE, TRIM_STOP)
    duty = trimmed_duty(trim)

    # handover run
    gates = [f"gate{k}" for k in range(LANES)]
    senses = [f"sense{k}" for k in range(LANES)]
    data = run(env, DECK, duty, ["near", "tail"] + gates + phases + senses, STOP)
    time = data["time"]
    end = time[-1]

    residual = phase_high_error(time, [data[name] for name in phases], vdd, SETTLE, end)
    if abs(residual) > TRIM_LIMIT:
        raise BenchError(f"phase high time is {residual * 1e12:.2f} ps off after the trim")
    load = float(np.mean([clock_load(time, data[phase], data[sense], vdd, SETTLE, end)
                          for phase, sense in zip(phases, senses)]))

    settled, dip = near_dip(time, data["near"], SETTLE, end)
    middle = (SETTLE + end) / 2
    drift = near_dip(time, data["near"], middle, end)[0] - near_dip(time, data["near"], SETTLE, middle)[0]
    if abs(drift) > DRIFT_LIMIT:
        raise BenchError(f"the near-end level moves {drift * 1e3:.2f} mV within the window")
    widths = measure.ui_widths(time, [data[name] for name in gates], vdd / 2, SETTLE, end)
    widths = [width for per_gate in widths for width in per_gate]
    rises, falls = [], []
    for name in gates:
        gate_rises, gate_falls = edge_times(time, data[name], vdd, SETTLE, end)
        rises += gate_rises
        falls += gate_falls

    print(f"handover_dip_mv = {dip * 1e3:.2f}")
    print(f"near_settled_mv = {settled * 1e3:.1f}")
    print(f"ui_width_min_ps = {min(widths) * 1e12:.2f}")
    print(f"ui_width_max_ps = {max(widths) * 1e12:.2f}")
    print(f"gate_rise_ps = {np.mean(rises) * 1e12:.2f}")
    print(f"gate_fall_ps = {np.mean(falls) * 1e12:.2f}")
    print(f"tail_min_v = {float(data['tail'][time >= SETTLE].min()):.3f}")
    print(f"phase_trim_ps = {-trim * 1e12:.2f}")
    print(f"phase_error_ps = {residual * 1e12:.2f}")
    print(f"slice_phase_load_ff = {load * 1e15:.2f}")
    print(f"cpu_seconds = {benchdeck.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, measure.MeasureError, kitcells.KitCellError, OSError, ValueError) as error:
        print(f"handover.py: {error}", file=sys.stderr)
        sys.exit(1)
