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
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "bench"))

import benchdeck  # noqa: E402
import kitcells  # noqa: E402
import logic_timing  # noqa: E402
import measure  # noqa: E402
import model_blocks  # noqa: E402
from benchdeck import BenchError  # noqa: E402

# ---------------------------------------------------------------- run settings
CYCLE          = benchdeck.CYCLE
RIPPLE_AMP     = 0.0175           # 35 mVpp on the die supply
RIPPLE_FREQ    = 200e6
RIPPLE_PERIOD  = 1 / RIPPLE_FREQ  # ten clock cycles
SETTLE         = 0.5e-9           # first cycle of the lane's internal nodes
GUARD          = CYCLE / 8        # largest edge movement that pairs an edge
STOP           = SETTLE + RIPPLE_PERIOD + GUARD
EDGES_PER_NET  = round(RIPPLE_PERIOD / CYCLE)   # rises, and falls, of one gate in the period
RIPPLE_PP_TOL  = 0.05             # the die ripple must come within 5 % of 35 mVpp
RINGING_TOL    = 0.05             # largest residual of the die ripple's sine fit, of its amplitude
CURRENT_TOL    = 0.02             # the steady copy's mean current against the start run's
MAX_STEP       = 3e-12            # ss: added_pp_ps as at 1.5 ps; 3.5 ps moved edges 0.4 ps
FALLBACK_STEP  = 1.5e-12          # once more at this step after an abort
START_CYCLES   = 2                # the mean current is read over the last of these
START_STEP     = 5e-12            # the mean within 0.3 % of a 2 ps run; 10 ps aborted
START_FALLBACK = 2e-12
SLICES         = model_blocks.SLICES
LANES          = 4
COPIES         = ("steady", "rippled")
PHASE_NETS     = ("ck0", "ck90", "ck180", "ck270")   # kit driver outputs, the lane's inputs
CHANNEL_NODES  = ("xch.", "rxp", "rxn")               # left out of the nodesets
LINE           = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$", re.M)


# ---------------------------------------------------------------- nodes
def gate_nodes(copy):
    """The 24 sn gates of one copy, slice by slice, as (slice, lane, node)."""
    return [(s, lane, f"x{copy}.xlane.xslice{s}.sn{lane}")
            for s in range(SLICES) for lane in range(LANES)]


def phase_nodes(copy):
    return [f"x{copy}.{net}" for net in PHASE_NETS]


def hold_lines(copy):
    """.ic lines that hold every retime's state at data 1 through the operating point.

    The retimes are TSPC flip-flops, whose nodes float at DC with the clock
    at rest, so the operating point alone leaves some of them at 0 and the
    first windows empty. Each true flip-flop (data 1) holds its output, its
    complement and its precharged node y, and each complementary one (data
    0) its output, its complement and its first-stage node x.
    """
    lines = []
    for s in range(SLICES):
        slice_ = f"x{copy}.xlane.xslice{s}"
        for lane in range(LANES):
            lines.append(f".ic v({slice_}.xfirst{lane}.y)={{vdd}} v({slice_}.q{lane})={{vdd}} "
                         f"v({slice_}.qb{lane})=0")
            lines.append(f".ic v({slice_}.xtrue{lane}.y)={{vdd}} v({slice_}.dt{lane})={{vdd}} "
                         f"v({slice_}.dtb{lane})=0")
            lines.append(f".ic v({slice_}.xcomp{lane}.x)={{vdd}} v({slice_}.dc{lane})=0 "
                         f"v({slice_}.dcb{lane})={{vdd}}")
    return lines


def static_lines(vdd, code, psel, stop):
    """Phase sources, corrector code and psel, common to both decks."""
    lines = []
    for phase in range(LANES):
        lines.append(benchdeck.pwl_source(f"phase{phase}", f"phin{phase}",
                                          benchdeck.phase_points(phase, vdd, stop)))
    # inverted, because each bit passes a kit inverter on the die supply
    for bit in range(7):
        lines.append(f"Vcode{bit} c{bit} 0 {0.0 if code >> bit & 1 else vdd}")
    lines.append(f"Vpsel0 psel0 0 {0.0 if psel & 1 else vdd}")
    lines.append(f"Vpsel1 psel1 0 {0.0 if psel >> 1 & 1 else vdd}")
    return lines


# ---------------------------------------------------------------- supply network
def rlc_phasors(resistance, inductance, capacitance, freq):
    """Die over source H and inductor current per source volt of R - L - (C to ground)."""
    omega = 2 * math.pi * freq
    series = resistance + 1j * omega * inductance
    die = 1 / (1 + 1j * omega * capacitance * series)
    return die, 1j * omega * capacitance * die


def network_elements(die, current, freq):
    """R, L and C of a series R-L into a C to ground, from its phasors at freq.

    die is the die over the source and current the inductor's current per
    source volt. A network that is not of this form is refused.
    """
    omega = 2 * math.pi * freq
    if die == 0 or current == 0:
        raise BenchError("the supply network's phasors are zero")
    series = (1 - die) / current
    shunt = current / (1j * omega * die)
    resistance, inductance, capacitance = series.real, series.imag / omega, shunt.real
    if not (resistance > 0 and inductance > 0 and capacitance > 0):
        raise BenchError(f"the supply network reads R = {resistance:.4g} ohm, "
                         f"L = {inductance:.4g} H, C = {capacitance:.4g} F")
    if abs(shunt.imag) > 1e-4 * capacitance:
        raise BenchError("the supply network's die node is not a capacitor to ground")
    return resistance, inductance, capacitance


def steady_start(die, current, resistance, vdc, amplitude, mean_current):
    """Start of a source vdc + amplitude*sin(2*pi*f*t + theta) in the network's steady state.

    theta puts the inductor's ripple current at its extremum at t = 0, so
    its voltage is 0 there and the DC solution with the die held is the
    steady state. Returns theta (rad), the die voltage and the source
    voltage at t = 0.
    """
    theta = math.pi / 2 - cmath.phase(current)
    die_start = vdc - resistance * mean_current \
        + amplitude * abs(die) * math.sin(theta + cmath.phase(die))
    return {"theta": theta, "die_start": die_start,
            "source_start": vdc + amplitude * math.sin(theta)}


def read_lines(text, names, what):
    """The numbers printed as "name = number", each exactly once."""
    found = {}
    for name, value in LINE.findall(text):
        if name in names:
            if name in found:
                raise BenchError(f"the {what} run printed {name} twice")
            found[name] = benchdeck.spice_number(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"the {what} run printed no {', '.join(missing)}")
    if not all(math.isfinite(value) for value in found.values()):
        raise BenchError(f"the {what} run printed a number that is not finite")
    return found


NETWORK_LINES = ("die_real", "die_imag", "current_real", "current_imag")


def supply_network(env):
    """Phasors and elements of the supply network at the ripple frequency."""
    (env["workdir"] / "jitter_network_stimulus.spice").write_text(
        f".param ripple_freq={RIPPLE_FREQ:.6e}\n.csparam ripple_freq={{ripple_freq}}\n")
    seconds = model_blocks.run_deck(env, "jitter_network")
    found = read_lines((env["workdir"] / "jitter_network.log").read_text(), NETWORK_LINES,
                       "network")
    die = complex(found["die_real"], found["die_imag"])
    current = complex(found["current_real"], found["current_imag"])
    resistance, inductance, capacitance = network_elements(die, current, RIPPLE_FREQ)
    if not 0.5 < abs(die) < 2.0:
        raise BenchError(f"the supply network's gain at the ripple frequency reads {abs(die):.3f}")
    return {"die": die, "current": current, "resistance": resistance,
            "inductance": inductance, "capacitance": capacitance, "cpu_network": seconds}


# ---------------------------------------------------------------- runs
class Aborted(Exception):
    pass


def run_aborting(env, name, label, step):
    """Run bench/NAME.sp; Aborted when ASAP7 gave up on a time step."""
    try:
        return model_blocks.run_deck(env, name)
    except (model_blocks.BlockError, measure.MeasureError) as error:
        log = env["workdir"] / f"{name}.log"
        if log.is_file() and "timestep too small" in log.read_text().lower():
            raise Aborted(f"the {label} run aborted at a largest step of {step * 1e12:g} ps") \
                from error
        raise


def run_stepped(env, name, label, steps, write):
    """Run bench/NAME.sp at the first of steps, and at the next after each abort.

    write(step) writes the deck's stimulus for that largest step. Returns
    the step that finished and the run's CPU seconds.
    """
    for index, step in enumerate(steps):
        write(step)
        try:
            return step, run_aborting(env, name, label, step)
        except Aborted as error:
            if index == len(steps) - 1:
                raise BenchError(str(error)) from error
            print(f"{name}: {error}, again at {steps[index + 1] * 1e12:g} ps", file=sys.stderr)


def mean_over_cycle(time, values, stop, period=CYCLE):
    """Mean of values over the last whole period before stop."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    start = stop - period
    if time.size < 2 or time[0] > start or time[-1] < stop * (1 - 1e-9):
        raise BenchError(f"the run does not cover {start * 1e9:.3f} to {stop * 1e9:.3f} ns")
    grid = np.linspace(start, stop, 2001)
    return float(np.trapezoid(np.interp(grid, time, values), grid) / period)


def write_start_stimulus(env, code, psel, step):
    stop = START_CYCLES * CYCLE
    lines = [f".param stop={stop:.6e} max_step={step:.6e}"]
    lines += static_lines(env["vdd"], code, psel, stop) + hold_lines("start")
    (env["workdir"] / "jitter_start_stimulus.spice").write_text("\n".join(lines) + "\n")


def held_nodes(lines):
    """Nodes that .ic lines hold."""
    return {name.lower() for line in lines for name in re.findall(r"v\(([^)]+)\)", line)}


def operating_point(env, code, psel):
    """The lane's node voltages at the operating point, by name inside a copy, and CPU seconds.

    The retimes' held nodes, the devices' inner nodes (named with #) and the
    channel's and far end's nodes are left out. With nodesets on the channel
    the later operating points failed by source stepping, and Newton finds
    that linear network without them.
    """
    write_start_stimulus(env, code, psel, START_STEP)
    seconds = model_blocks.run_deck(env, "jitter_op")
    voltages = measure.read_raw_voltages(env["workdir"] / "jitter_op.raw")
    held = held_nodes(hold_lines("start"))
    state = {name[len("xstart."):]: volts for name, volts in voltages.items()
             if name.startswith("xstart.") and "#" not in name and name not in held
             and not name[len("xstart."):].startswith(CHANNEL_NODES)}
    if len(state) < 1000:
        raise BenchError(f"the operating point gives {len(state)} nodes of the lane")
    return state, seconds


def nodeset_lines(state, copies):
    return [f".nodeset v(x{copy}.{name})={volts:.12g}" for copy in copies
            for name, volts in state.items()]


def lane_current(env, code, psel, state):
    """The lane's mean supply current without ripple (A), its largest step and CPU seconds."""
    stop = START_CYCLES * CYCLE
    (env["workdir"] / "jitter_start_nodesets.spice").write_text(
        "\n".join(nodeset_lines(state, ["start"])) + "\n")
    step, seconds = run_stepped(env, "jitter_start", "start", (START_STEP, START_FALLBACK),
                                lambda step: write_start_stimulus(env, code, psel, step))
    data = measure.read_wrdata(env["workdir"] / "jitter_start.dat", ["die", "lane_current"])
    current = mean_over_cycle(data["time"], data["lane_current"], stop)
    if not 0 < current < 0.1:
        raise BenchError(f"the lane draws {current * 1e3:.3f} mA on average")
    return current, step, seconds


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
def crossing_times(time, volts, level, direction):
    """Times where volts crosses level upwards (+1) or downwards (-1).

    Each crossing is the root, between the two points that straddle the
    level, of the cubic through those points and one more on either side.
    At the run's 3 ps step a straight line between the two points moves an
    edge by up to 0.1 ps with where the edge falls between them.
    """
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if time.shape != volts.shape or time.ndim != 1 or time.size < 4:
        raise BenchError("time and waveform differ in length or hold fewer than four points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(volts))):
        raise BenchError("a waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise BenchError("time does not increase")
    above = volts > level
    if direction > 0:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    first = np.clip(index - 1, 0, time.size - 4)
    points = first[:, None] + np.arange(4)[None, :]
    knots, values = time[points], volts[points] - level

    def cubic(at):
        total = np.zeros_like(at)
        for j in range(4):
            term = values[:, j].copy()
            for m in range(4):
                if m != j:
                    term *= (at - knots[:, m]) / (knots[:, j] - knots[:, m])
            total += term
        return total

    # bisection keeps the root between the straddling points, where the
    # cubic takes their two values of opposite sign
    low, high = time[index].copy(), time[index + 1].copy()
    below = volts[index] - level
    for _ in range(48):
        middle = 0.5 * (low + high)
        same = np.sign(cubic(middle)) == np.sign(below)
        low, high = np.where(same, middle, low), np.where(same, high, middle)
    return 0.5 * (low + high)


def edges(time, volts, level, direction, start):
    times = crossing_times(time, volts, level, direction)
    return times[times >= start]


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


# ---------------------------------------------------------------- lane at code 31
def steady_lane(env):
    """Corrector code, psel, supply network, operating point and mean current of the lane.

    The code is the one nearest 50 % duty in the bench's own corrector run,
    and psel the logic's choice at the corner.
    """
    model_blocks.prepare(env)
    load = model_blocks.measure_clock_load(env)
    corrector = model_blocks.measure_corrector(env, load)
    code, inside = model_blocks.code_for_half(np.mean(corrector["input_duty"]),
                                              corrector["dcc_added_high"])
    if not inside:
        raise BenchError(f"50 % duty lies outside the corrector's range (code {code})")
    psel = logic_timing.at_corner(env["corner"]).psel
    network = supply_network(env)
    state, op_seconds = operating_point(env, code, psel)
    current, start_step, start_seconds = lane_current(env, code, psel, state)
    return {"code": code, "psel": psel, "network": network, "state": state,
            "current": current, "start_step": start_step,
            "cpu_blocks": load["cpu_load"] + corrector["cpu_dcc"], "cpu_op": op_seconds,
            "cpu_start": start_seconds}


BENCH_ERRORS = (BenchError, model_blocks.BlockError, measure.MeasureError, kitcells.KitCellError,
                logic_timing.TimingError, OSError, ValueError)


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
