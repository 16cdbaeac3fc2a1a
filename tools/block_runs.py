# ----------------------------------------------------------------------------
# block_runs.py  Transistor block runs behind the model's parameters
# ----------------------------------------------------------------------------

import math
import resource
import subprocess
from pathlib import Path

import numpy as np

import benchdeck
import kitcells
import measure
import model_params
import stimulus

ROOT = Path(__file__).resolve().parent.parent

# ---------------------------------------------------------------- run settings
PERIOD         = benchdeck.CYCLE      # 2 GHz phases
INPUT_DUTY     = benchdeck.INPUT_DUTY
SOURCE_EDGE    = benchdeck.SOURCE_EDGE
FIRST_EDGE     = 10e-12               # first source edge of the clock decks
SLICES         = 6
WEIGHTS        = benchdeck.WEIGHTS
DAC_CODES      = 32
DCC_CODES      = 128
STEP_DT        = 1e-12
STEP_LENGTH    = 6.4e-9               # channel delay (2.13 ns) and 4.3 ns of response
STEP_EDGE      = 50e-12               # data source edge of the step deck
NEAR_LENGTH    = 1.0e-9               # near end of the step deck, held from there on
NEAR_SETTLED   = 2e-3                 # its last sample against the DAC levels' step
CHANNEL_START  = 10e-12               # ideal source edge of the channel deck
CHANNEL_EDGE   = STEP_DT
CHANNEL_LENGTH = 6.5e-9               # the step and up to 100 ps of near-end lead
RIPPLE_AMP     = 0.0175               # 35 mVpp
RIPPLE_FREQ    = 200e6
RIPPLE_FIT     = 10e-9                # four time constants of the bias filter at ss
RIPPLE_LAST    = 600e-12              # last low-supply edge that is compared
LOAD_SETTLE    = 10e-12               # leakage read over this span either side of an edge
ORIGIN_LEVEL   = 1e-3                 # first sample of a step response, of its largest

# Corrector codes, four phases a set. Set 0 holds code 0 on every phase, so
# each phase is referred to its own code 0. Every fourth code is measured.
DCC_SETS = [
    (0,   0,   0,   0),
    (4,   8,   12,  16),
    (20,  24,  28,  32),
    (36,  40,  44,  48),
    (52,  56,  60,  64),
    (68,  72,  76,  80),
    (84,  88,  92,  96),
    (100, 104, 108, 112),
    (116, 120, 124, 127),
]

# Parameter file keys and their value counts (None: any count from 2 up)
PARAMETER_COUNTS = model_params.COUNTS


class BlockError(Exception):
    pass


# ---------------------------------------------------------------- edge charge
def edge_charge(time, current, start, stop, crossing, settle=LOAD_SETTLE):
    """Charge (C) that one clock edge draws through a sense source.

    The leakage read just before start is taken off up to the crossing and
    the leakage read just before stop after it, so that only the edge's
    charge is left.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if not (time[0] <= start - settle and stop <= time[-1] and start < crossing < stop):
        raise BlockError(f"edge window {start * 1e12:.1f} to {stop * 1e12:.1f} ps "
                         f"does not hold its crossing inside the run")
    grid = np.linspace(start, stop, 2001)
    values = np.interp(grid, time, current)
    before = float(np.mean(np.interp(np.linspace(start - settle, start, 21), time, current)))
    after = float(np.mean(np.interp(np.linspace(stop - settle, stop, 21), time, current)))
    values -= np.where(grid < crossing, before, after)
    return float(np.trapezoid(values, grid))


def switched_capacitance(rise_charge, fall_charge, vdd):
    """Capacitance (F) that draws the mean of the rising and falling charges."""
    if rise_charge <= 0 or fall_charge >= 0:
        raise BlockError(f"edge charges of the wrong sign: {rise_charge:.3e} C rising, "
                         f"{fall_charge:.3e} C falling")
    return (rise_charge - fall_charge) / (2 * vdd)


# ---------------------------------------------------------------- corrector table
def added_high_table(measured, codes=DCC_CODES):
    """High time added by every code (s), linear between the measured codes.

    measured maps code to the high time added over code 0. It must hold
    codes 0 and codes-1 and rise strictly from each measured code to the
    next, or the table is refused with the codes where it does not.
    """
    points = sorted(measured.items())
    if not points or points[0][0] != 0 or points[-1][0] != codes - 1:
        raise BlockError(f"the measured codes must include 0 and {codes - 1}")
    if points[0][1] != 0:
        raise BlockError(f"code 0 adds {points[0][1]:.3e} s to itself, not 0")
    known = np.array([code for code, _ in points], dtype=float)
    added = np.array([value for _, value in points], dtype=float)
    if not np.all(np.isfinite(added)):
        raise BlockError("a measured high time is not finite")
    falls = [f"{points[k][0]} to {points[k + 1][0]} ({(added[k + 1] - added[k]) * 1e12:+.3f} ps)"
             for k in range(len(points) - 1) if added[k + 1] <= added[k]]
    if falls:
        raise BlockError("corrector not monotonic from code " + ", ".join(falls))
    return np.interp(np.arange(codes), known, added)


def largest_step(measured):
    """Largest mean step per code (s) between consecutive measured codes."""
    points = sorted(measured.items())
    if len(points) < 2:
        raise BlockError("fewer than two measured codes")
    return max((b - a) / (cb - ca) for (ca, a), (cb, b) in zip(points[:-1], points[1:]))


def code_for_half(input_duty, table, period=PERIOD):
    """(code nearest 50 % duty, whether 50 % lies inside the code range)."""
    duty = float(input_duty) + np.asarray(table, dtype=float) / period
    code = int(np.argmin(np.abs(duty - 0.5)))
    return code, bool(duty[0] <= 0.5 <= duty[-1])


# ---------------------------------------------------------------- DAC levels
def inl_lsb(levels):
    """Largest end-point INL (LSB) of a level table."""
    levels = np.asarray(levels, dtype=float)
    if levels.size < 3 or not np.all(np.isfinite(levels)):
        raise BlockError("a level table needs three or more finite levels")
    lsb = (levels[-1] - levels[0]) / (levels.size - 1)
    if lsb <= 0:
        raise BlockError("the levels do not rise from the first code to the last")
    return float(np.max(np.abs((levels - levels[0]) / lsb - np.arange(levels.size))))


def in_phase_gain(time, signal, freq, amplitude, start):
    """Relative change of signal per volt of a supply ripple amplitude*sin(2*pi*freq*t).

    Fitted over the whole ripple periods from start, with an offset, the
    in-phase and quadrature terms and a slope for what is still settling.
    Returns (in-phase gain, quadrature gain), both in 1/V.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    periods = math.floor((time[-1] - start) * freq + 1e-6)
    if periods < 1:
        raise BlockError("less than one ripple period after the settling time")
    stop = start + periods / freq
    grid = np.linspace(start, stop, 200 * periods, endpoint=False)
    values = np.interp(grid, time, signal)
    omega = 2 * math.pi * freq
    basis = np.stack([np.ones_like(grid), np.sin(omega * grid), np.cos(omega * grid),
                      grid - (start + stop) / 2], axis=1)
    offset, sine, cosine, _ = np.linalg.lstsq(basis, values, rcond=None)[0]
    if offset == 0:
        raise BlockError("the signal has no mean to refer the ripple to")
    return float(sine / offset / amplitude), float(cosine / offset / amplitude)


# ---------------------------------------------------------------- step and pole
def switching_instant(time, gates, weights, level):
    """Weighted mean of the first rising crossing of each switch gate."""
    if len(gates) != len(weights) or not gates:
        raise BlockError("one weight is needed for each gate")
    firsts = []
    for volts in gates:
        rises = measure.crossings(time, volts, level, +1, on_level="below")
        if len(rises) == 0:
            raise BlockError("a switch gate never rises")
        firsts.append(rises[0])
    return float(np.dot(weights, firsts) / np.sum(weights))


def pole_tau(time, volts, start_level, end_level, after):
    """Single-pole time constant from the 10 to 90 % time of a step."""
    swing = end_level - start_level
    if abs(swing) < 1e-6:
        raise BlockError("the step is too small to time")
    unit = (np.asarray(volts, dtype=float) - start_level) / swing
    times = []
    for fraction in (0.1, 0.9):
        found = measure.crossings(time, unit, fraction, +1, after, on_level="below")
        if len(found) == 0:
            raise BlockError(f"the step never reaches {fraction * 100:.0f} % after {after * 1e12:.1f} ps")
        times.append(found[0])
    return float((times[1] - times[0]) / math.log(9))


def normalised_step(time, volts, start, volts_before, step_size, dt, length):
    """Samples every dt from start of (volts - volts_before) / step_size."""
    time = np.asarray(time, dtype=float)
    count = int(round(length / dt))
    if abs(step_size) < 1e-6:
        raise BlockError("the near-end step is too small to normalise by")
    if start < time[0] or start + (count - 1) * dt > time[-1] * (1 + 1e-9):
        raise BlockError(f"the run does not cover {length * 1e9:.2f} ns from "
                         f"{start * 1e12:.1f} ps")
    grid = start + dt * np.arange(count)
    return (np.interp(grid, time, np.asarray(volts, dtype=float)) - volts_before) / step_size


def _step_samples(name, values):
    if values is None:
        raise BlockError(f"no {name} step")
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise BlockError(f"the {name} step needs two or more samples in one row")
    if not np.all(np.isfinite(values)):
        raise BlockError(f"the {name} step holds a value that is not finite")
    if abs(values[0]) > ORIGIN_LEVEL * np.max(np.abs(values)):
        raise BlockError(f"the {name} step starts at {values[0]:.4g}, not from 0")
    return values


def far_step(near, channel, near_dt, channel_dt):
    """Far-end step: the near-end step convolved with the channel's impulse response.

    Both are step responses sampled every dt from their own origin, each 0
    before it. The near end is held at its last sample past its end, and
    the result has the channel's length. Both are linear between samples,
    so each change of the near end over one sample meets the channel's step
    averaged over one sample.
    """
    near = _step_samples("near-end", near)
    channel = _step_samples("channel", channel)
    if not (near_dt > 0 and channel_dt > 0):
        raise BlockError("sample steps must be positive")
    if abs(near_dt - channel_dt) > 1e-9 * channel_dt:
        raise BlockError(f"the near end is sampled every {near_dt:.4g} s and the channel "
                         f"every {channel_dt:.4g} s")
    count = channel.size
    held = np.concatenate((near, np.full(max(count - near.size, 0), near[-1])))[:count]
    changes = np.diff(held, prepend=0.0)
    averaged = (channel + np.append(channel[1:], channel[-1])) / 2
    return np.convolve(changes, averaged)[:count]


# ---------------------------------------------------------------- supply ripple
def edge_shift(low_edges, high_edges, supply_step, last, tolerance=20e-12):
    """Mean edge shift (s) per volt from a low-supply copy to a high-supply copy.

    Both arguments list the edge times of each net, in the same net order.
    Every low-supply edge up to `last` is paired with the nearest edge of the
    same net in the high-supply copy, which must lie within tolerance.
    """
    if len(low_edges) != len(high_edges) or not low_edges:
        raise BlockError("the two copies list different nets")
    shifts = []
    for net, (low, high) in enumerate(zip(low_edges, high_edges)):
        high = np.asarray(high, dtype=float)
        for edge in low:
            if edge > last:
                continue
            if high.size == 0 or np.min(np.abs(high - edge)) > tolerance:
                raise BlockError(f"net {net}: the edge at {edge * 1e12:.1f} ps has no partner "
                                 f"within {tolerance * 1e12:.0f} ps at the high supply")
            shifts.append(float(high[np.argmin(np.abs(high - edge))] - edge))
    if not shifts:
        raise BlockError("no edge to compare")
    return float(np.mean(shifts)) / supply_step


# ---------------------------------------------------------------- parameter file
def _values(key, value):
    values = np.atleast_1d(np.asarray(value, dtype=float)).ravel()
    count = PARAMETER_COUNTS[key]
    if count is None and values.size < 2:
        raise BlockError(f"parameter {key} needs two or more values, not {values.size}")
    if count is not None and values.size != count:
        raise BlockError(f"parameter {key} needs {count} values, not {values.size}")
    if not np.all(np.isfinite(values)):
        raise BlockError(f"parameter {key} holds a value that is not finite")
    return values


def write_parameters(path, blocks, comparator, title="model parameters"):
    """Write the model's parameter file, or refuse and write nothing.

    blocks holds the keys that the block runs give, among other figures
    that are left out, and comparator either the comparator's keys
    (sense_tau, cmp_trip0, cmp_trip1) or a function that returns them from
    blocks. Every key must be given exactly once with its count of finite
    values.
    """
    extra = comparator(blocks) if callable(comparator) else comparator
    if extra is None:
        raise BlockError("no comparator parameters")
    known = {key: value for key, value in blocks.items() if key in PARAMETER_COUNTS}
    twice = sorted(set(known) & set(extra))
    if twice:
        raise BlockError(f"given twice: {', '.join(twice)}")
    unknown = sorted(set(extra) - set(PARAMETER_COUNTS))
    if unknown:
        raise BlockError(f"unknown parameter {', '.join(unknown)}")
    merged = {**known, **extra}
    missing = [key for key in PARAMETER_COUNTS if key not in merged]
    if missing:
        raise BlockError(f"missing parameter {', '.join(missing)}")

    lines = [f"# {title}"]
    for key in PARAMETER_COUNTS:
        values = _values(key, merged[key])
        lines.append(key + " " + " ".join(f"{value:.10g}" for value in values))
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


# ---------------------------------------------------------------- ngspice
def _child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_deck(env, name):
    """Run bench/NAME.sp in the run folder and return its CPU seconds."""
    workdir = env["workdir"]
    before = _child_seconds()
    done = subprocess.run(["ngspice", "-b", str(ROOT / "bench" / f"{name}.sp")], cwd=workdir,
                          capture_output=True, text=True)
    text = done.stdout + done.stderr
    (workdir / f"{name}.log").write_text(text)
    if done.returncode != 0:
        raise BlockError(f"{name}: ngspice exited {done.returncode}; see {workdir / name}.log")
    measure.check_log(text, f"{name}_done")
    return _child_seconds() - before


def prepare(env, driver_view="extracted"):
    """Write the netlist-include file and the kit cells into the run folder.

    The block runs keep the kit's extracted drivers. With schematic drivers
    the corrector code found at ss moved by one, and the lane's operating
    point failed at that code. The jitter bench's deck, which shares this
    file, failed its operating point at ff with them.
    """
    kitcells.write([benchdeck.CLOCK_DRIVER, benchdeck.DATA_DRIVER], env["workdir"], view=driver_view)
    (env["workdir"] / "model_nets.spice").write_text(
        benchdeck.includes(env) + "\n.include kit_cells.spice\n")


def _write(env, name, lines):
    (env["workdir"] / name).write_text("\n".join(lines) + "\n")


def _pwl(name, node, points):
    return f"V{name} {node} 0 " + stimulus.pwl_text(points)


def clock_source_points(vdd, cycles=1, first=FIRST_EDGE, duty=INPUT_DUTY):
    """Kit inverter input for a phase that starts low and rises at first + SOURCE_EDGE/2."""
    points = [(0.0, vdd)]
    for cycle in range(cycles):
        rise = first + cycle * PERIOD
        fall = rise + duty * PERIOD
        points += [(rise, vdd), (rise + SOURCE_EDGE, 0.0), (fall, 0.0), (fall + SOURCE_EDGE, vdd)]
    return points


# ---------------------------------------------------------------- clock load run
def measure_clock_load(env):
    """Clock load of the window gates and six slices on a corrected phase and on the retime select."""
    vdd = env["vdd"]
    _write(env, "model_load_stimulus.spice", [_pwl("phase", "phin", clock_source_points(vdd))])
    seconds = run_deck(env, "model_load")
    data = measure.read_wrdata(env["workdir"] / "model_load.dat", ["gates", "flops", "clock"])
    time = data["time"]
    rise, fall = measure.first_pulse(time, data["clock"], vdd / 2, on_level="below")
    turn = FIRST_EDGE + INPUT_DUTY * PERIOD
    loads = {}
    for name in ("gates", "flops"):
        rising = edge_charge(time, data[name], FIRST_EDGE, turn, rise)
        falling = edge_charge(time, data[name], turn, time[-1], fall)
        loads[name] = switched_capacitance(rising, falling, vdd)

    # A phase drives two window-gate pins and two retime clocks a slice, and
    # the retime select four first-retime clocks.
    return {
        "window_gate_load": loads["gates"],
        "slice_flop_load": loads["flops"] / SLICES,
        "phase_load":      loads["gates"] + loads["flops"],
        "select_load":     2 * loads["flops"],
        "cpu_load":        seconds,
    }


# ---------------------------------------------------------------- DAC run
def measure_dac(env):
    """DAC levels into the pads and 50 ohm a pin, and the current's ripple gain."""
    _write(env, "model_dac_stimulus.spice",
           [f".include {benchdeck.DAC_GATES}",
            f".param ripple_amp={RIPPLE_AMP} ripple_freq={RIPPLE_FREQ}"])
    seconds = run_deck(env, "model_dac")
    levels = measure.read_wrdata(env["workdir"] / "model_dac_levels.dat", ["near"])
    if not np.allclose(levels["time"], np.arange(DAC_CODES)):
        raise BlockError("the level sweep does not hold codes 0 to 31")
    ripple = measure.read_wrdata(env["workdir"] / "model_dac_ripple.dat", ["near", "supply"])
    ki, quadrature = in_phase_gain(ripple["time"], ripple["near"], RIPPLE_FREQ, RIPPLE_AMP,
                                   RIPPLE_FIT)
    return {
        "dac_level":       levels["near"],
        "ripple_ki":       ki,
        "ripple_ki_quadrature": quadrature,
        "cpu_dac":         seconds,
    }


# ---------------------------------------------------------------- step runs
def measure_near_step(env, near_levels):
    """Near-end pole and step of a code 0 to 31 step into the pads and 50 ohm a pin.

    The step is sampled from a whole number of samples before the switching
    instant, at or before the data source's edge, so that it holds all of
    the near end's movement. Returns the pole, the step, the switching
    instant and that number of samples.
    """
    vdd = env["vdd"]
    low, high = float(near_levels[0]), float(near_levels[-1])
    # Both sources feed kit inverters, so "one" falls where the sn gates rise.
    _write(env, "model_step_stimulus.spice", [
        _pwl("one", "inone", [(0.0, vdd), (STEP_EDGE, vdd), (STEP_EDGE + SOURCE_EDGE, 0.0)]),
        _pwl("zero", "inzero", [(0.0, 0.0), (STEP_EDGE, 0.0), (STEP_EDGE + SOURCE_EDGE, vdd)])])
    seconds = run_deck(env, "model_step")
    gates = [f"gate{s}" for s in range(SLICES)]
    data = measure.read_wrdata(env["workdir"] / "model_step.dat", ["near"] + gates)
    time = data["time"]

    start = switching_instant(time, [data[name] for name in gates], WEIGHTS, vdd / 2)
    if abs(data["near"][0] - low) > 1e-3 * (high - low):
        raise BlockError(f"the step starts at {data['near'][0] * 1e3:.2f} mV, "
                         f"not at the code 0 level {low * 1e3:.2f} mV")
    tau = pole_tau(time, data["near"], low, high, start - SOURCE_EDGE)
    lead = max(math.ceil((start - STEP_EDGE) / STEP_DT - 1e-9), 0)
    origin = start - lead * STEP_DT
    near = normalised_step(time, data["near"], origin, np.interp(origin, time, data["near"]),
                           high - low, STEP_DT, NEAR_LENGTH)
    if abs(near[-1] - 1) > NEAR_SETTLED:
        raise BlockError(f"the near end ends at {near[-1]:.5f} of the code 0 to 31 step "
                         f"{NEAR_LENGTH * 1e9:.2f} ns on, not settled")
    return tau, near, start, lead, seconds


def measure_channel(env):
    """The channel's far-end step per volt of an ideal differential step at its near end.

    The source ramps over one sample, and the step's origin is the middle of
    that ramp, which gives the step to second order in the sample step.
    """
    half = [(0.0, 0.0), (CHANNEL_START, 0.0), (CHANNEL_START + CHANNEL_EDGE, 0.5)]
    _write(env, "model_channel_stimulus.spice", [
        _pwl("sp", "inp", half),
        _pwl("sn", "inn", [(when, -volts) for when, volts in half])])
    seconds = run_deck(env, "model_channel")
    data = measure.read_wrdata(env["workdir"] / "model_channel.dat", ["source", "far"])
    source = data["source"]
    step = normalised_step(data["time"], data["far"], CHANNEL_START + CHANNEL_EDGE / 2,
                           data["far"][0], source[-1] - source[0], STEP_DT, CHANNEL_LENGTH)
    return step, seconds


def measure_step(env, near_levels):
    """Near-end pole and the far-end step composed from the near-end and channel runs."""
    tau, near, start, lead, near_seconds = measure_near_step(env, near_levels)
    channel, channel_seconds = measure_channel(env)
    count = int(round(STEP_LENGTH / STEP_DT))
    if lead + count > channel.size:
        raise BlockError(f"the channel step ends {(lead + count - channel.size) * STEP_DT * 1e12:.0f} ps "
                         f"short of the far-end step")
    far = far_step(near, channel, STEP_DT, STEP_DT)[lead:lead + count]
    return {"dac_tau": tau, "step_dt": STEP_DT, "step": far, "switch_time": start,
            "near_step": near, "channel_step": channel,
            "cpu_step": near_seconds, "cpu_channel": channel_seconds}


# ---------------------------------------------------------------- corrector run
def measure_corrector(env, load):
    """High time added by every code and the duty at code 0 of each phase."""
    vdd = env["vdd"]
    lines = [f".param phase_load={load['phase_load']:.6e} select_load={load['select_load']:.6e}",
             _pwl("phase", "phin", clock_source_points(vdd))]
    outputs = []
    for index, codes in enumerate(DCC_SETS):
        bits = " ".join("vdd" if code >> bit & 1 else "0" for code in codes for bit in range(7))
        nets = [f"o{index}_{phase}" for phase in range(4)]
        outputs += nets
        lines.append(f"Xset{index} phin {' '.join(nets)}")
        lines.append(f"+ {bits}")
        lines.append("+ vbias vdd vbench 0 corrector_set")
    lines.append(".save " + " ".join(f"v({net})" for net in outputs))
    _write(env, "model_dcc_stimulus.spice", lines)
    seconds = run_deck(env, "model_dcc")
    data = measure.read_wrdata(env["workdir"] / "model_dcc.dat", outputs)

    high = {}
    for index, codes in enumerate(DCC_SETS):
        for phase, code in enumerate(codes):
            rise, fall = measure.first_pulse(data["time"], data[f"o{index}_{phase}"], vdd / 2,
                                             on_level="below")
            high[(index, phase)] = fall - rise
    base = [high[(0, phase)] for phase in range(4)]
    measured = {0: 0.0}
    for index, codes in enumerate(DCC_SETS[1:], start=1):
        for phase, code in enumerate(codes):
            measured[code] = high[(index, phase)] - base[phase]
    table = added_high_table(measured)
    return {
        "input_duty":     [value / PERIOD for value in base],
        "dcc_added_high": table,
        "dcc_measured":   measured,
        "cpu_dcc":        seconds,
    }


# ---------------------------------------------------------------- window-edge run
def measure_ripple(env, load, code):
    """Window-edge shift at the switch gates per volt of die supply."""
    vdd = env["vdd"]
    phase_cap = SLICES * load["slice_flop_load"]
    lines = [f".param ripple_amp={RIPPLE_AMP} phase_load={phase_cap:.6e} "
             f"select_load={load['select_load']:.6e}"]
    for phase in range(4):
        lines.append(_pwl(f"phase{phase}", f"phin{phase}", benchdeck.phase_points(phase, vdd, 2 * PERIOD)))
    for copy, supply in (("low", "vlow"), ("high", "vhigh")):
        bits = " ".join(supply if code >> bit & 1 else "0" for bit in range(7))
        gates = " ".join(f"{copy}{lane}" for lane in range(4))
        lines.append(f"X{copy} phin0 phin1 phin2 phin3 {gates} {bits} {supply} vbench 0 window_copy")
    lines.append(".save " + " ".join(f"v({copy}{lane})" for copy in ("low", "high")
                                     for lane in range(4)))
    _write(env, "model_ripple_stimulus.spice", lines)
    seconds = run_deck(env, "model_ripple")
    names = [f"{copy}{lane}" for copy in ("low", "high") for lane in range(4)]
    data = measure.read_wrdata(env["workdir"] / "model_ripple.dat", names)

    # Both copies are read at the nominal mid-supply.
    edges = {}
    for copy in ("low", "high"):
        for direction in (+1, -1):
            found = []
            for lane in range(4):
                times = measure.crossings(data["time"], data[f"{copy}{lane}"], vdd / 2, direction,
                                          on_level="below")
                found.append(list(times))
            edges[(copy, direction)] = found
    # a rising gate opens a window and a falling gate closes it
    step = 2 * RIPPLE_AMP
    return {"ripple_kt_open":  edge_shift(edges[("low", +1)], edges[("high", +1)], step, RIPPLE_LAST),
            "ripple_kt_close": edge_shift(edges[("low", -1)], edges[("high", -1)], step, RIPPLE_LAST),
            "cpu_ripple":      seconds}


# ---------------------------------------------------------------- all blocks
def run_blocks(env):
    """Every block run at env's corner; the parameter keys and the figures behind them."""
    prepare(env)
    blocks = {"vdd": env["vdd"], "ripple_amp": RIPPLE_AMP, "ripple_freq": RIPPLE_FREQ}
    load = measure_clock_load(env)
    blocks.update(load)
    blocks.update(measure_dac(env))
    blocks.update(measure_step(env, blocks["dac_level"]))
    blocks.update(measure_corrector(env, load))
    code, inside = code_for_half(np.mean(blocks["input_duty"]), blocks["dcc_added_high"])
    blocks["dcc_code_for_half"] = code
    blocks["dcc_half_in_range"] = inside
    blocks.update(measure_ripple(env, load, code))
    return blocks


def figures(blocks):
    """The printed figures of a block run, as {name: text}."""
    levels = np.asarray(blocks["dac_level"])
    step = np.asarray(blocks["step"])
    arrival = measure.crossings(np.arange(step.size) * blocks["step_dt"], step, step[-1] / 2, +1,
                                on_level="below")
    return {
        "dac_full_scale_mv":               f"{(levels[-1] - levels[0]) * 1e3:.3f}",
        "dac_inl_lsb":                     f"{inl_lsb(levels):.4f}",
        "dac_tau_ps":                      f"{blocks['dac_tau'] * 1e12:.3f}",
        "input_duty_pct":                  f"{np.mean(blocks['input_duty']) * 100:.3f}",
        "dcc_range_ps":                    f"{blocks['dcc_added_high'][-1] * 1e12:.3f}",
        "dcc_step_max_ps":                 f"{largest_step(blocks['dcc_measured']) * 1e12:.3f}",
        "dcc_code_for_half":               f"{blocks['dcc_code_for_half']}",
        "dcc_half_in_range":               f"{int(blocks['dcc_half_in_range'])}",
        "step_delay_ps":                   f"{arrival[0] * 1e12:.1f}",
        "step_final":                      f"{step[-1]:.4f}",
        "channel_final":                   f"{blocks['channel_step'][-1]:.4f}",
        "ripple_kt_open_ps_per_mv":        f"{blocks['ripple_kt_open'] * 1e12 / 1e3:.5f}",
        "ripple_kt_close_ps_per_mv":       f"{blocks['ripple_kt_close'] * 1e12 / 1e3:.5f}",
        "ripple_ki_pct_per_mv":            f"{blocks['ripple_ki'] * 100 / 1e3:.5f}",
        "ripple_ki_quadrature_pct_per_mv": f"{blocks['ripple_ki_quadrature'] * 100 / 1e3:.5f}",
        "phase_load_ff":                   f"{blocks['phase_load'] * 1e15:.2f}",
        "cpu_seconds_load":                f"{blocks['cpu_load']:.1f}",
        "cpu_seconds_dac":                 f"{blocks['cpu_dac']:.1f}",
        "cpu_seconds_step":                f"{blocks['cpu_step']:.1f}",
        "cpu_seconds_channel":             f"{blocks['cpu_channel']:.1f}",
        "cpu_seconds_dcc":                 f"{blocks['cpu_dcc']:.1f}",
        "cpu_seconds_ripple":              f"{blocks['cpu_ripple']:.1f}",
    }

