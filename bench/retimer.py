#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# retimer.py  Retimer latency and transfer slack, psel 0 to 3
# ----------------------------------------------------------------------------

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import dcc_sweep  # noqa: E402
import kitcells  # noqa: E402
import benchdeck  # noqa: E402
import measure  # noqa: E402
import stimulus  # noqa: E402
from benchdeck import BenchError  # noqa: E402

# ---------------------------------------------------------------- run settings
UI             = benchdeck.UI
CYCLE          = benchdeck.CYCLE
PHASE_START    = benchdeck.PHASE_START
SOURCE_EDGE    = benchdeck.SOURCE_EDGE
TIME_STEP      = benchdeck.TIME_STEP
RUN_STEP       = 2e-12            # largest step of the load and psel runs
CLOCK_DRIVER   = benchdeck.CLOCK_DRIVER
DATA_DRIVER    = benchdeck.DATA_DRIVER
LANES          = 4
SLICES         = 6
SLICE_WEIGHT   = 8                # heaviest switch-gate load of the six
WORDS          = 4                # logic words sent in each psel run
FIRST_WORD     = 1                # word 0 meets flip-flops still settling
PRBS_SKIP      = 33               # every lane toggles twice in its slack window at every psel
LAG_SEARCH     = 2                # cycles either side of the expected latency
TCQ_MARGIN     = 1.10             # capture counts while clock-to-q <= 110 % of nominal
COARSE_STEP    = 10e-12           # first flip-flop row
FLOP_STEP      = 1e-12            # second row, inside the first row's brackets
SETUP_LEADS    = (-50e-12, 50e-12)
HOLD_LAGS      = (-60e-12, 30e-12)
FLOPS_PER_BUF  = 12               # retime clock pins on one phase of the lane
LOAD_CYCLES    = 3
MID_CODE       = 64
CODE_ENDS      = (0, 64, 127)     # first corrector run, then the grid inside its bracket
MARKER         = "retimer_run_done"


# ---------------------------------------------------------------- alignment
def transfer_ui(psel, lane_index):
    """UI from the first retime's edge to the complementary retime's edge.

    Lane i is retimed on phase i+2. When that is phase psel itself, the
    transfer is taken on the next edge, a whole cycle later.
    """
    return (lane_index + 2 - psel) % LANES or LANES


def first_change(psel):
    """First data change at the lane inputs, half a cycle after phase psel rises.

    Phase psel must first rise inside the run, so that cksel samples frame 0
    and every first retime leaves its operating-point state before frame 1.
    """
    rise = PHASE_START + psel * UI
    while rise <= 0:
        rise += CYCLE
    return rise + CYCLE / 2


def expected_latency(psel, lane_index, change):
    """Window cycle of lane lane_index that carries logic word 0.

    Frame n reaches the inputs at change + (n-1)*CYCLE, is sampled half a
    cycle later on phase psel, passes the complementary retime and opens the
    next window of the lane 2 UI after that. Window cycle c of lane i opens
    at PHASE_START + i*UI + c*CYCLE. Word m sits in frame m + D(psel, i).
    """
    delay = stimulus.lane_delays(psel)[lane_index]
    window = (change + (delay - 1) * CYCLE + CYCLE / 2
              + (transfer_ui(psel, lane_index) + 2) * UI)
    cycles = (window - PHASE_START - lane_index * UI) / CYCLE
    if abs(cycles - round(cycles)) > 1e-6:
        raise BenchError(f"psel {psel} lane {lane_index}: window off the phase grid")
    return round(cycles)


def emitted_bits(ones, zeros, lane_index):
    """{window cycle: bit} of one lane from its switch-gate pulse starts.

    ones holds the pulse starts of the data-1 gate (sn) and zeros those of
    the data-0 gate (sp). A cycle with two pulses is marked None.
    """
    emitted = {}
    for starts, bit in ((ones, 1), (zeros, 0)):
        for start in starts:
            cycle = math.floor((start - PHASE_START - lane_index * UI) / CYCLE)
            emitted[cycle] = None if cycle in emitted else bit
    return emitted


def measured_latency(emitted, bits, words, expected, search=LAG_SEARCH):
    """The lag (cycles) at which the lane emits bits[m] for every m in words.

    The expected lag wins when it fits. Otherwise the nearest fitting lag is
    returned, or None when none fits within search cycles.
    """
    words = list(words)
    if not words:
        raise BenchError("no word to compare")
    if any(m < 0 or m >= len(bits) for m in words):
        raise BenchError("a compared word lies outside the sent words")
    for lag in sorted(range(expected - search, expected + search + 1),
                      key=lambda value: (abs(value - expected), value)):
        if all(emitted.get(m + lag) == bits[m] for m in words):
            return lag
    return None


def blind_shifts(bits, words, search=LAG_SEARCH):
    """Latency errors (cycles) that the compared words would not reveal.

    A lane that is late by s emits bits[m - s] where bits[m] is expected.
    The frames before the first word and after the last hold the end words.
    """
    held = lambda k: bits[min(max(k, 0), len(bits) - 1)]
    return [shift for shift in range(-search, search + 1)
            if shift and all(held(m - shift) == bits[m] for m in words)]


def latency_errors(measured, expected):
    """Lanes whose measured latency differs from the expected one (None counts)."""
    if set(measured) != set(expected):
        raise BenchError("measured and expected latencies cover different lanes")
    return sum(1 for key in expected if measured[key] != expected[key])


# ---------------------------------------------------------------- transfer slack
def nearest(edges, target, tolerance):
    if len(edges) == 0:
        raise BenchError("no clock edge")
    index = int(np.argmin(np.abs(np.asarray(edges) - target)))
    if abs(edges[index] - target) > tolerance:
        raise BenchError(f"no clock edge within {tolerance * 1e12:.0f} ps of {target * 1e12:.1f} ps")
    return edges[index]


def transfer_slacks(launch, capture, data, transfer, setup_time, hold_time,
                    after=0.0, before=math.inf):
    """Setup and hold slack (s) of every data edge at the complementary retime.

    launch holds the rising edges of the first retime's clock pin, capture
    those of the complementary retime's clock pin and data the edges at its
    d pin, all at vdd/2. Each data edge is laid to the last launch edge
    before it. Its capture edge is the one nearest that launch edge plus
    transfer UI and the hold edge the capture edge a cycle earlier.
    """
    launch = sorted(launch)
    capture = sorted(capture)
    edges = [t for t in data if after <= t <= before]
    if not edges:
        raise BenchError(f"no data edge from {after * 1e12:.0f} to {before * 1e12:.0f} ps")
    setups, holds = [], []
    for edge in edges:
        earlier = [t for t in launch if t <= edge]
        if not earlier or edge - earlier[-1] > CYCLE / 2:
            raise BenchError(f"data edge at {edge * 1e12:.1f} ps has no launch edge before it")
        start = earlier[-1]
        capture_edge = nearest(capture, start + transfer * UI, UI / 2)
        hold_edge = nearest(capture, capture_edge - CYCLE, UI / 2)
        setups.append(capture_edge - edge - setup_time)
        holds.append(edge - hold_edge - hold_time)
    return setups, holds


# ---------------------------------------------------------------- flip-flop timing
def capture_delay(time, q, clock_edge, next_edge, rising, vdd):
    """Clock-to-q (s) of one capture, or None when q does not settle to the new value.

    q must cross vdd/2 in the given direction after clock_edge and stay
    there until next_edge.
    """
    window = [(t, up) for t, up in measure.transitions(time, q, vdd / 2)
              if clock_edge < t < next_edge]
    if len(window) != 1 or window[0][1] != rising:
        return None
    return window[0][0] - clock_edge


def limit_bracket(offsets, delays, nominal):
    """Largest failing and smallest passing offset below the row's passing top.

    offsets are data offsets from the clock (lead for setup, lag for hold)
    and delays the clock-to-q of each copy (None for no capture). Every
    offset from the passing one up captures in time. The row must fail at
    its smallest offset, or the range did not reach the limit.
    """
    if len(offsets) != len(delays) or len(offsets) < 2:
        raise BenchError("the flip-flop row is empty or unpaired")
    if nominal is None or nominal <= 0:
        raise BenchError("the nominal clock-to-q is missing")
    order = np.argsort(offsets)
    good = [delays[k] is not None and delays[k] <= TCQ_MARGIN * nominal for k in order]
    if not good[-1]:
        raise BenchError("the largest offset of the row does not capture")
    if good[0]:
        raise BenchError("the smallest offset of the row still captures: widen the row")
    first = len(good) - 1
    while good[first - 1]:
        first -= 1
    ordered = np.asarray(offsets, dtype=float)[order]
    return float(ordered[first - 1]), float(ordered[first])


def smallest_passing(offsets, delays, nominal):
    """Smallest offset from which every larger offset captures in time."""
    return limit_bracket(offsets, delays, nominal)[1]


def row_grid(limits, step):
    count = int(round((limits[1] - limits[0]) / step))
    return [limits[0] + k * step for k in range(count + 1)]


def refined_offsets(rows, step):
    """Nominal offsets of the next round, on a grid of step, per kind.

    rows maps (kind, rising) to (nominal offset, offset, clock-to-q) of
    every copy so far. Each row's limit lies between its largest failing and
    smallest passing nominal offset, and every grid point strictly between
    the two is taken. Rising and falling data share the copies of a kind.
    """
    wanted = {}
    for (kind, _), row in sorted(rows.items()):
        nominals = [nominal for nominal, _, _ in row]
        delays = [delay for _, _, delay in row]
        low, high = limit_bracket(nominals, delays, delays[int(np.argmax(nominals))])
        count = int(round((high - low) / step))
        for k in range(1, count):
            wanted.setdefault(kind, {})[round((low + k * step) / 1e-15)] = low + k * step
    return {kind: sorted(points.values()) for kind, points in wanted.items()}


# ---------------------------------------------------------------- deck parts
def clock_sources(vdd, stop, nodes=("ck0", "ck90", "ck180", "ck270")):
    lines = ["* phases through kit inverters"]
    for phase, name in enumerate(nodes):
        lines.append(benchdeck.pwl_source(f"ph{phase}", f"phin{phase}", benchdeck.phase_points(phase, vdd, stop)))
        lines.append(f"Xdrv_ph{phase} 0 vdd phin{phase} {name} {CLOCK_DRIVER}")
    return lines


def code_sources(vdd, code):
    lines = ["* corrector codes"]
    for phase in range(LANES):
        for bit in range(7):
            lines.append(f"Vdcc{phase}_{bit} dcc{phase}_{bit} 0 {vdd * ((code >> bit) & 1)}")
    return lines


def clock_path_lines(psel, vdd, outputs):
    dcc_ports = " ".join(f"dcc{p}_{b}" for p in range(LANES) for b in range(7))
    return ["* clock path",
            f"Vpsel0 psel0 0 {vdd * (psel & 1)}",
            f"Vpsel1 psel1 0 {vdd * (psel >> 1)}",
            f"Xclocks ck0 ck90 ck180 ck270 {dcc_ports}",
            f"+ psel0 psel1 {outputs} ck_logic vbias vdd 0 clock_path",
            "Cck_logic ck_logic 0 2f"]


def slice_lines(data, window_phases="ph0 ph1 ph2 ph3"):
    """One slice with its DAC cell, bias and pads, on the lane's four window gates.

    window_phases names the phase nets that feed the window gates, so that
    their load can be weighed apart from the slice's.
    """
    phases = window_phases.split()
    lines = ["* the lane's window gates",
             *[f"Xwin{k} {phases[k]} {phases[(k + 3) % LANES]} win{k} vdd 0 pulse_and {benchdeck.WINDOW_GATE}"
               for k in range(LANES)],
             *[f"Cwire_win{k} win{k} 0 'cwire*cspread'" for k in range(LANES)]]
    return lines + [
        "* one slice with its DAC cell, bias and pads",
        "Iref vdd iref 100u",
        "Xbias iref vbias vdd 0 dac_bias",
        f"Xslice ph0 ph1 ph2 ph3 win0 win1 win2 win3 cksel {data} vbias txp txn vdd 0 slice "
        f"weight={SLICE_WEIGHT}",
        "Xpadp txp vdd 0 term_pad",
        "Xpadn txn vdd 0 term_pad"]


def control_lines(stop, signals, name, max_step, plain=False):
    """Run and write every signal (alias: ngspice expression) to name.dat.

    plain keeps ngspice's own solver and operating-point steps in place of
    KLU without gmin stepping.
    """
    return ["", ".save " + " ".join(signals.values()),
            "" if plain else ".options klu gminsteps=0",
            f".tran {TIME_STEP} {stop} 0 {max_step}",
            ".control",
            "set wr_singlescale",
            "set wr_vecnames",
            "run",
            *[f"let {alias} = {expression}" for alias, expression in signals.items()],
            f"wrdata {name}.dat {' '.join(signals)}",
            f"echo {MARKER}",
            ".endc",
            ".end"]


def read_run(path, names, stop):
    """Waveforms of a finished run, which must reach stop."""
    data = measure.read_wrdata(path, list(names))
    if data["time"][-1] < stop * 0.999:
        raise BenchError(f"{Path(path).name} stops at {data['time'][-1]:.3e} s of {stop:.3e} s")
    return data


def run_deck(env, name, lines, signals, stop, max_step=TIME_STEP):
    """Run a deck, repeating it while its operating point or its time step fails.

    Gmin stepping fails on most of these decks after some 20 CPU s, and
    source stepping then finds the same operating point, so a run starts
    with KLU and without gmin stepping. Where that finds no operating point,
    as on the slice-load deck at ff, the run is repeated with ngspice's own
    solver and steps. The kit inverters abort with a time step too small at
    scattered points above 1 ps, so a run that aborts in its transient is
    repeated with half the step.
    """
    deck = env["workdir"] / f"{name}.sp"
    plain = False
    while True:
        deck.write_text("\n".join(lines + control_lines(stop, signals, name, max_step, plain)) + "\n")
        try:
            benchdeck.run_ngspice(deck, env["workdir"], MARKER)
        except (BenchError, measure.MeasureError):
            log = (env["workdir"] / f"{name}.log").read_text()
            if re.search(r"transient op failed|initial timepoint", log, re.I):
                if plain:
                    raise
                print(f"retimer.py: {name} found no operating point with KLU by source stepping, "
                      "repeated with the default solver and steps", file=sys.stderr)
                plain = True
                continue
            if max_step > TIME_STEP and re.search(r"timestep too small", log, re.I):
                print(f"retimer.py: {name} aborted at a {max_step * 1e12:.2g} ps largest step, "
                      "repeated with half", file=sys.stderr)
                max_step = max(max_step / 2, TIME_STEP)
                continue
            raise
        return read_run(env["workdir"] / f"{name}.dat", signals, stop)


def header_lines(env, title):
    return [f"* {title} at {env['corner']}", benchdeck.includes(env), ".include kit_cells.spice",
            "", f"Vdd vdd 0 {env['vdd']}", ""]


# ---------------------------------------------------------------- slice clock load
def slice_load(env, code):
    """Clock load of one slice and the delay of a phase buffer.

    Returns the switched capacitance (F) that one slice puts on a phase and
    on cksel, from the charge that the clock path delivers into a real slice
    on each rising edge, the delay (s) of clk_buf from the corrected phase to
    the slice phase, at vdd/2, and the load (F) of the lane's window gates on
    a phase, weighed apart.
    """
    vdd = env["vdd"]
    stop = LOAD_CYCLES * CYCLE
    pins = ["0", "1", "2", "3", "sel"]
    lines = header_lines(env, "slice clock load")
    lines += clock_sources(vdd, stop)
    lines += code_sources(vdd, code)
    lines += clock_path_lines(0, vdd, "drv0 drv1 drv2 drv3 drvsel")
    lines += [f"Vsense{pin} drv{pin} {'cksel' if pin == 'sel' else 'ph' + pin} 0" for pin in pins]
    lines += [f"Vwindow{k} drv{k} wph{k} 0" for k in range(LANES)]
    lines += [f"Vdat{k} d{k} 0 {vdd * (k % 2)}" for k in range(LANES)]
    lines += slice_lines("d0 d1 d2 d3", " ".join(f"wph{k}" for k in range(LANES)))

    signals = {"raw0": "v(xclocks.raw0)"}
    for pin in pins:
        signals[f"clock{pin}"] = f"v(drv{pin})"
        signals[f"sense{pin}"] = f"i(vsense{pin})"
    for k in range(LANES):
        signals[f"window{k}"] = f"i(vwindow{k})"
    data = run_deck(env, "load", lines, signals, stop, RUN_STEP)
    time = data["time"]

    loads = {}
    meters = [(pin, pin, f"sense{pin}") for pin in pins]
    meters += [(f"window{k}", str(k), f"window{k}") for k in range(LANES)]
    for name, pin, meter in meters:
        charges = []
        for edge in measure.crossings(time, data[f"clock{pin}"], vdd / 2, +1):
            if CYCLE <= edge <= stop - UI:
                grid = np.linspace(edge - 0.8 * UI, edge + 0.8 * UI, 401)
                current = np.interp(grid, time, data[meter])
                charges.append(float(np.sum((current[1:] + current[:-1]) / 2 * np.diff(grid))))
        if not charges:
            raise BenchError(f"no rising edge on clock {pin} to weigh its load")
        loads[name] = float(np.mean(charges)) / vdd
        if loads[name] <= 0:
            raise BenchError(f"clock {name} load came out at {loads[name]:.3e} F")

    inputs = [t for t in measure.crossings(time, data["raw0"], vdd / 2, +1)
              if CYCLE <= t <= stop - CYCLE / 2]
    outputs = measure.crossings(time, data["clock0"], vdd / 2, +1)
    delays = [min([o for o in outputs if o > t], default=math.inf) - t for t in inputs]
    if not delays or not max(delays) < CYCLE / 2:
        raise BenchError("no corrected phase edge reaches the slice phase within half a cycle")
    return (float(np.mean([loads[str(k)] for k in range(LANES)])), loads["sel"],
            float(np.mean(delays)), float(np.mean([loads[f"window{k}"] for k in range(LANES)])))


# ---------------------------------------------------------------- corrector code
def bracket_codes(table, grid=dcc_sweep.CODES):
    """Codes of grid strictly between the two measured codes whose duties straddle 50 %."""
    points = sorted(table)
    for (low, low_duty), (high, high_duty) in zip(points, points[1:]):
        if low_duty <= 0.5 <= high_duty:
            return [code for code in grid if low < code < high]
    raise BenchError(f"no two measured codes straddle 50 % duty: {points}")


def corrector_code(env, load):
    """Corrector code for 50 % duty on a phase carrying load.

    The interpolation between neighbouring codes of the grid only needs the
    two codes that straddle 50 %, so the grid is measured only inside the
    bracket of a first run at the ends and the middle of the range.
    """
    common = {"duty": benchdeck.INPUT_DUTY, "period": CYCLE, "load_farad": load}
    table = dcc_sweep.duty_table(env["header"], env["cells"], env["workdir"] / "dcc_sweep",
                                 codes=CODE_ENDS, **common)
    dcc_sweep.code_for_half(table)
    inner = bracket_codes(table)
    if inner:
        table += dcc_sweep.duty_table(env["header"], env["cells"], env["workdir"] / "dcc_fine",
                                      codes=inner, **common)
    return dcc_sweep.code_for_half(table)


# ---------------------------------------------------------------- flip-flop row
def flop_row(offsets_setup, offsets_hold):
    return ([("setup", lead) for lead in offsets_setup]
            + [("hold", lag) for lag in offsets_hold])


def flop_times(env, phase_total, select_load, buffer_delay):
    """Setup and hold time (s) of tspc_dff, the worse of rising and falling data.

    A coarse row brackets each limit, and a second row fills the bracket on
    a 1 ps grid. The rows are pooled and read by their offsets at the pins.
    The clock edge of a group moves by up to a picosecond with its copies'
    data, so the pins of two rows do not share one grid.
    """
    rows = flop_round(env, "flops", flop_row(row_grid(SETUP_LEADS, COARSE_STEP),
                                             row_grid(HOLD_LAGS, COARSE_STEP)),
                      phase_total, select_load, buffer_delay)
    wanted = refined_offsets(rows, FLOP_STEP)
    fine = flop_row(wanted.get("setup", []), wanted.get("hold", []))
    if fine:
        more = flop_round(env, "flops_fine", fine, phase_total, select_load, buffer_delay)
        rows = {key: rows[key] + more[key] for key in rows}
    return flop_limits(rows)


def flop_round(env, name, copies, phase_total, select_load, buffer_delay):
    """(nominal offset, offset, clock-to-q) of every copy of one row, by kind and data edge.

    Every copy sees one data edge near the second and one near the third
    clock edge. A setup copy moves to the new value with a lead before the
    clock, and a hold copy keeps the old one for a lag after it. Offsets are
    read back at the d and clk pins, so the source timing only has to
    bracket the limits.
    """
    vdd = env["vdd"]
    edges = [UI + k * CYCLE for k in range(3)]
    stop = edges[-1] + buffer_delay + CYCLE - UI / 4
    lines = header_lines(env, "tspc_dff setup and hold")

    # clock groups
    # Each clk_buf drives a dozen copies plus a capacitor that brings its net
    # to the whole load of a phase, so the clock edge has the slope of a
    # retime phase. One copy's clock pin is a quarter of a slice's cksel load.
    # A kit inverter stands in for dcc_buf ahead of each clk_buf, because the
    # corrector's MOS capacitors would add more than half to this deck's cost.
    clock_points = [(0.0, vdd)]
    for rise in edges:
        fall = rise + benchdeck.INPUT_DUTY * CYCLE
        clock_points += [(rise - SOURCE_EDGE / 2, vdd), (rise + SOURCE_EDGE / 2, 0.0),
                         (fall - SOURCE_EDGE / 2, 0.0), (fall + SOURCE_EDGE / 2, vdd)]
    lines.append(benchdeck.pwl_source("clock", "clockin", clock_points))
    groups = math.ceil(len(copies) / FLOPS_PER_BUF)
    signals = {}
    for group in range(groups):
        members = min(FLOPS_PER_BUF, len(copies) - group * FLOPS_PER_BUF)
        fill = max(phase_total - members * select_load / LANES, 0.0)
        lines += [f"Xdrv_clock{group} 0 vdd clockin raw{group} {CLOCK_DRIVER}",
                  f"Xbuf{group} raw{group} clk{group} vdd 0 clk_buf",
                  f"Cfill{group} clk{group} 0 {fill:.4e}"]
        signals[f"clock{group}"] = f"v(clk{group})"

    # copies
    for index, (kind, offset) in enumerate(copies):
        pin = [t + buffer_delay for t in edges]
        if kind == "setup":
            changes = [pin[1] - offset, pin[2] - offset]
        else:
            changes = [pin[1] - CYCLE / 2, pin[1] + offset, pin[2] + offset]
        points, level = [(0.0, vdd)], 0
        for change in changes:
            points += [(change - SOURCE_EDGE / 2, vdd * (1 - level)),
                       (change + SOURCE_EDGE / 2, vdd * level)]
            level = 1 - level
        lines.append(benchdeck.pwl_source(f"d{index}", f"din{index}", points))
        # q loads input b of a weight-8 gate AND, as the retimed data does in the slice
        lines += [f"Xdrv_d{index} 0 vdd din{index} d{index} {DATA_DRIVER}",
                  f"Xflop{index} d{index} clk{index // FLOPS_PER_BUF} q{index} qb{index} vdd 0 tspc_dff",
                  f"Xload{index} vdd q{index} y{index} vdd 0 pulse_and logic={SLICE_WEIGHT} stack={SLICE_WEIGHT} "
                  f"drive={SLICE_WEIGHT}"]
        signals[f"data{index}"] = f"v(d{index})"
        signals[f"out{index}"] = f"v(q{index})"

    data = run_deck(env, name, lines, signals, stop)
    return flop_captures(data, copies, [t + buffer_delay for t in edges], vdd)


def flop_captures(data, copies, edges, vdd):
    """Captures of a flip-flop row from its waveforms.

    edges are the expected clock edges at the clk pins.
    """
    time = data["time"]

    # offset and clock-to-q of every capture
    rows = {(kind, rising): [] for kind in ("setup", "hold") for rising in (True, False)}
    for index, (kind, nominal) in enumerate(copies):
        clock_edges = measure.crossings(time, data[f"clock{index // FLOPS_PER_BUF}"], vdd / 2, +1)
        data_edges = measure.crossings(time, data[f"data{index}"], vdd / 2)
        if len(data_edges) != (2 if kind == "setup" else 3):
            raise BenchError(f"flip-flop copy {index} shows {len(data_edges)} data edges")
        for number, t_data, rising in ((1, data_edges[-2], True), (2, data_edges[-1], False)):
            t_clock = nearest(clock_edges, edges[number], UI / 2)
            offset = t_clock - t_data if kind == "setup" else t_data - t_clock
            delay = capture_delay(time, data[f"out{index}"], t_clock, t_clock + CYCLE - UI / 2,
                                  rising, vdd)
            rows[(kind, rising)].append((nominal, offset, delay))
    return rows


def flop_limits(rows):
    """Setup and hold time from the captures of every row."""
    limits = {}
    for (kind, rising), row in rows.items():
        offsets = [offset for _, offset, _ in row]
        delays = [delay for _, _, delay in row]
        limit = smallest_passing(offsets, delays, delays[int(np.argmax(offsets))])
        limits[kind] = max(limits.get(kind, -math.inf), limit)
    return limits["setup"], limits["hold"]


# ---------------------------------------------------------------- retimer run
# One slice (weight 8, the heaviest switch gates) runs with its DAC cell,
# bias and pads on the real clock path, and the other five slices are
# capacitors of the clock load weighed in slice_load. The whole tx_lane
# costs about 40 CPU s per ns, or some 20 CPU minutes for the four psel
# runs, and the slices meet only on the clock nets and the supply. The
# supply is ideal, because the DAC current of one slice would not load the
# package network as the lane does.
def lane_words(count):
    bits = stimulus.prbs7(PRBS_SKIP + LANES * count)[PRBS_SKIP:]
    return [bits[i * count:(i + 1) * count] for i in range(LANES)]


def frames_of(words, psel):
    """Per lane, the bit in each frame after the logic's lane delay."""
    delays = stimulus.lane_delays(psel)
    count = len(words[0]) + max(delays)
    frames = []
    for i in range(LANES):
        lane_bits = [words[i][n - delays[i]] if 0 <= n - delays[i] < len(words[i])
                     else words[i][0] if n < delays[i] else words[i][-1]
                     for n in range(count)]
        frames.append(lane_bits)
    return frames


def run_stop(expected):
    """End of a psel run, once the last word's pulse has closed on every lane."""
    return PHASE_START + (max(expected.values()) + WORDS - 1) * CYCLE + (LANES + 2) * UI


def retimer_run(env, code, psel, phase_load, select_load, words):
    vdd = env["vdd"]
    change = first_change(psel)
    expected = {i: expected_latency(psel, i, change) for i in range(LANES)}
    compared = range(FIRST_WORD, WORDS)
    stop = run_stop(expected)

    lines = header_lines(env, f"retimer, psel {psel}")
    lines += clock_sources(vdd, stop)
    lines += code_sources(vdd, code)
    lines += clock_path_lines(psel, vdd, "ph0 ph1 ph2 ph3 cksel")

    lines.append("* data through kit inverters")
    frames = frames_of(words, psel)
    for i in range(LANES):
        inverted = [1 - bit for bit in frames[i]]
        points = stimulus.pwl(inverted, change - CYCLE, CYCLE, SOURCE_EDGE, vdd)
        lines.append(benchdeck.pwl_source(f"d{i}", f"din{i}", points))
        lines.append(f"Xdrv_d{i} 0 vdd din{i} d{i} {DATA_DRIVER}")

    lines += slice_lines("d0 d1 d2 d3")
    lines += ["* the other five slices, as their measured clock load",
              f"Cslices_sel cksel 0 {(SLICES - 1) * select_load:.4e}"]
    lines += [f"Cslices_ph{k} ph{k} 0 {(SLICES - 1) * phase_load:.4e}" for k in range(LANES)]
    lines.append("* wire load of the lane's own nets")
    lines += [f"Cwire_{node} {node} 0 'cwire*cspread'"
              for node in ("ph0", "ph1", "ph2", "ph3", "cksel", "vbias")]

    signals = {"launch": "v(cksel)"}
    for i in range(LANES):
        signals[f"clock{i}"] = f"v(ph{i})"
        signals[f"true{i}"] = f"v(xslice.q{i})"
        signals[f"comp{i}"] = f"v(xslice.qb{i})"
        signals[f"one{i}"] = f"v(xslice.sn{i})"
        signals[f"zero{i}"] = f"v(xslice.sp{i})"
    data = run_deck(env, f"psel{psel}", lines, signals, stop, RUN_STEP)
    return data, expected, compared


def slack_start(psel):
    """Start of the slack window, half a UI before frame 1 is sampled.

    Earlier data edges come from cksel edges that meet the flip-flops in
    their operating-point state.
    """
    return first_change(psel) + CYCLE / 2 - UI / 2


def lane_slack_start(psel, capture):
    """Slack window start of a lane whose capture clock rises at capture.

    A data edge before the capture clock's first rising edge in the run
    would be held against an edge before time zero.
    """
    if len(capture) == 0:
        raise BenchError("the capture clock never rises")
    return max(slack_start(psel), min(capture))


def check_run(data, psel, expected, compared, words, vdd, setup_time, hold_time):
    """Latency of every lane and the worst setup and hold slack of one psel run.

    Every first retime output must rise and fall inside the slack window,
    because rising and falling data differ in slack by about a picosecond.
    """
    time = data["time"]
    measured, setups, holds = {}, [], []
    launch = measure.crossings(time, data["launch"], vdd / 2, +1)
    before = time[-1] - CYCLE - UI
    for i in range(LANES):
        ones = [rise for rise, _ in measure.pulses(time, data[f"one{i}"], vdd / 2)]
        zeros = [rise for rise, _ in measure.pulses(time, data[f"zero{i}"], vdd / 2)]
        emitted = emitted_bits(ones, zeros, i)
        measured[(psel, i)] = measured_latency(emitted, words[i], compared, expected[i])

        capture = measure.crossings(time, data[f"clock{(i + 2) % LANES}"], vdd / 2, +1)
        after = lane_slack_start(psel, capture)
        for name in ("true", "comp"):
            found = measure.transitions(time, data[f"{name}{i}"], vdd / 2)
            directions = {rising for t, rising in found if after <= t <= before}
            if directions != {True, False}:
                raise BenchError(f"psel {psel}: {name} output of lane {i} does not both rise "
                                 f"and fall from {after * 1e12:.0f} to {before * 1e12:.0f} ps")
            setup, hold = transfer_slacks(launch, capture, [t for t, _ in found],
                                          transfer_ui(psel, i), setup_time, hold_time,
                                          after, before)
            setups += setup
            holds += hold
    return measured, min(setups), min(holds)


# ---------------------------------------------------------------- main
def main():
    env = benchdeck.environment()
    vdd = env["vdd"]
    kitcells.write([CLOCK_DRIVER, DATA_DRIVER], env["workdir"])

    # The slice load hardly depends on the corrector code, so it is weighed at
    # the mid code and the code is then found on the phase's full load.
    phase_load, select_load, buffer_delay, window_load = slice_load(env, MID_CODE)
    code = corrector_code(env, SLICES * phase_load + window_load)
    setup_time, hold_time = flop_times(env, SLICES * phase_load + window_load, select_load,
                                       buffer_delay)

    words = lane_words(WORDS)
    for i in range(LANES):
        blind = blind_shifts(words[i], range(FIRST_WORD, WORDS))
        if blind:
            raise BenchError(f"lane {i} data would not show a latency error of {blind} cycles")

    measured, expected, setup_worst, hold_worst = {}, {}, [], []
    for psel in range(LANES):
        data, lane_expected, compared = retimer_run(env, code, psel, phase_load, select_load, words)
        if len(set(lane_expected.values())) != 1:
            raise BenchError(f"psel {psel}: the delay table leaves the lanes out of order")
        expected.update({(psel, i): lane_expected[i] for i in range(LANES)})
        lane_measured, setup, hold = check_run(data, psel, lane_expected, compared, words, vdd,
                                               setup_time, hold_time)
        measured.update(lane_measured)
        setup_worst.append(setup)
        hold_worst.append(hold)
        print(f"psel {psel}: latency {[lane_measured[(psel, i)] for i in range(LANES)]} "
              f"expected {[lane_expected[i] for i in range(LANES)]}, "
              f"setup slack {setup * 1e12:.1f} ps, hold slack {hold * 1e12:.1f} ps", file=sys.stderr)

    times = os.times()
    spent = times.user + times.system + times.children_user + times.children_system
    print(f"dcc_code = {code}")
    print(f"slice_phase_load_ff = {phase_load * 1e15:.2f}")
    print(f"slice_select_load_ff = {select_load * 1e15:.2f}")
    print(f"window_phase_load_ff = {window_load * 1e15:.2f}")
    print(f"setup_time_ps = {setup_time * 1e12:.1f}")
    print(f"hold_time_ps = {hold_time * 1e12:.1f}")
    print(f"latency_errors = {latency_errors(measured, expected)}")
    print(f"setup_slack_ps = {min(setup_worst) * 1e12:.1f}")
    print(f"hold_slack_ps = {min(hold_worst) * 1e12:.1f}")
    print(f"cpu_seconds = {spent:.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, measure.MeasureError, dcc_sweep.DccCodeError, kitcells.KitCellError,
            OSError, ValueError) as error:
        print(f"retimer.py: {error}", file=sys.stderr)
        sys.exit(1)
