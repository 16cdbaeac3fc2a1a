# ----------------------------------------------------------------------------
# steady_lane.py  Lane at code 31 in its supply's steady state
# ----------------------------------------------------------------------------
"""Start of a whole-lane run (tx_lane, six slices on the four corrected phases).

The lane starts in its supply network's steady state, from the network's
phasors at the ripple frequency (jitter_network.sp, AC) and the lane's mean
current (jitter_start.sp, two clock cycles without ripple). The operating
point of one copy, found once by source stepping (jitter_op.sp), is every
later run's nodeset.
"""

import cmath
import math
import re
import sys

import numpy as np

import benchdeck
import block_runs
import kitcells
import logic_timing
import measure
from benchdeck import BenchError

# ---------------------------------------------------------------- run settings
CYCLE          = benchdeck.CYCLE
RIPPLE_FREQ    = 200e6
CURRENT_TOL    = 0.02             # the steady copy's mean current against the start run's
START_CYCLES   = 2                # the mean current is read over the last of these
START_STEP     = 5e-12            # the mean within 0.3 % of a 2 ps run; 10 ps aborted
START_FALLBACK = 2e-12
SLICES         = block_runs.SLICES
LANES          = 4
CHANNEL_NODES  = ("xch.", "rxp", "rxn")               # left out of the nodesets
LINE           = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$", re.M)


# ---------------------------------------------------------------- nodes
def gate_nodes(copy):
    """The 24 sn gates of one copy, slice by slice, as (slice, lane, node)."""
    return [(s, lane, f"x{copy}.xlane.xslice{s}.sn{lane}")
            for s in range(SLICES) for lane in range(LANES)]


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
    seconds = block_runs.run_deck(env, "jitter_network")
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
        return block_runs.run_deck(env, name)
    except (block_runs.BlockError, measure.MeasureError) as error:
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
    seconds = block_runs.run_deck(env, "jitter_op")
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


# ---------------------------------------------------------------- lane at code 31
def steady_lane(env):
    """Corrector code, psel, supply network, operating point and mean current of the lane.

    The code is the one nearest 50 % duty in the bench's own corrector run,
    and psel the logic's choice at the corner.
    """
    block_runs.prepare(env)
    load = block_runs.measure_clock_load(env)
    corrector = block_runs.measure_corrector(env, load)
    code, inside = block_runs.code_for_half(np.mean(corrector["input_duty"]),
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


BENCH_ERRORS = (BenchError, block_runs.BlockError, measure.MeasureError, kitcells.KitCellError,
                logic_timing.TimingError, OSError, ValueError)
