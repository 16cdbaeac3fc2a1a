#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# lane.py  Transistor lane through pads and channel
# ----------------------------------------------------------------------------
"""PRBS7, Gray-coded to PAM4, through the transistor lane, pads and channel.

Run by signoff at each corner with SIGNOFF_HEADER, SIGNOFF_NETLIST and
SIGNOFF_DIR set. Prints the lane's figures as "name = number" and exits
non-zero when any simulation or measurement fails.
"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import block_runs  # noqa: E402
import kitcells  # noqa: E402
import logic_timing  # noqa: E402
import measure  # noqa: E402
import model_params  # noqa: E402
import model_runs  # noqa: E402
import stimulus  # noqa: E402
import switch_on  # noqa: E402
from benchdeck import (CYCLE, PHASE_START, SOURCE_EDGE, UI,  # noqa: E402
                       BenchError, cpu_seconds, environment, phase_points,
                       pwl_source, run_ngspice, spice_number, tran_stop,
                       write_netlists)

# ---------------------------------------------------------------- run settings
DECK           = ROOT / "bench" / "lane.sp"
CURSOR_DECK    = ROOT / "bench" / "cursors.sp"
SKIP_TIME      = 4e-9             # channel still far from its data before this
SETTLE_OFFSET  = 40               # symbols between the two settling windows, at least
MARKER         = "lane_run_done"
FINE_DECK      = "lane_fine.sp"
FINE_STEPS     = ("2p", "1.5p")   # largest steps of the runs after an abort, in turn
OP_MARKER      = "lane_op_done"
STATE_FILE     = "lane_state.spice"
STIMULUS_FILE  = "lane_stimulus.spice"
OP_STIMULUS    = "lane_op_stimulus.spice"
RESET_CODE     = 64               # the duty loops' code out of reset
OP_PSEL        = 3                # psel of the operating-point run, see operating_point_deck
CLOCK_STOP     = 1.2e-9           # transient that times ck_logic and the data drivers
CLOCK_SETTLE   = 0.3e-9           # edges before this are left out of every timing figure
FREE_NODES     = ("xch.", "xsup.", "xdrv_", "xin_", "txp", "txn", "rxp", "rxn", "vddl", "vsrc",
                  "vdda", "vdds", "vddc", "vddm", "psel0", "psel1", "pselin",
                  "xlane.xclocks.xmux.", "xlane.xclocks.selraw", "xlane.xclocks.xbufs.",
                  "xlane.cksel", "dcc", "xlane.xclocks.xdcc")
DOMAINS        = ("dac", "slices", "clock", "sense")      # the lane's supply pins, in lane.dat
UNIT_SLICE     = 0                # weight 1
MAJOR_SLICES   = (3, 4, 5)        # weight 8
START_STOP     = 0.2e-9           # transient of a start-only run
START_DECK     = "lane_start.sp"
SOLVER_NOTES   = re.compile(r"gmin|source step|supplies reduced|timestep too small|singular|failed",
                            re.IGNORECASE)

# Forced d[23:0] of the even and the odd frames
PATTERNS       = {"zeros":       (0x000000, 0x000000),
                  "ones":        (0xFFFFFF, 0xFFFFFF),
                  "alternating": (0x555555, 0xAAAAAA)}

NETLISTS       = "lane_netlists.spice"
OP_NETLISTS    = "lane_op_netlists.spice"

# The operating point takes the drivers from the kit's extracted netlist,
# because source stepping failed at ss with the schematic cells that the
# transient uses. Both have the same fins, so the same DC state, and the
# drivers' inner nodes are left out of the state that the transient holds.
OP_DRIVER_VIEW = "extracted"


# ---------------------------------------------------------------- channel cursors
def channel_cursors(env):
    """Far-end pulse of one UI through the pads and channel, sampled a UI apart."""
    workdir = env["workdir"]
    write_netlists(env, workdir / "cursors_netlists.spice", kit=False)
    run_ngspice(CURSOR_DECK, workdir, "cursors_done")
    data = measure.read_wrdata(workdir / "cursors.dat", ["rx"])
    time, volts = data["time"], data["rx"]
    peak = int(np.argmax(volts))
    sample = lambda t: float(np.interp(t, time, volts))
    t_peak = time[peak]
    cursors = [sample(t_peak + k * UI) for k in (-1, 0, 1, 2, 3)]
    delay = t_peak - (100e-12 + UI / 2)
    return cursors, delay


# ---------------------------------------------------------------- stimulus
def data_points(bits, vdd, offset):
    """One data input before its kit inverter.

    Frame 0 is held from t = 0, and frame n (n >= 1) starts offset after the
    bench's phase-0 edge n - 1 cycles after the one just before t = 0.
    """
    change = PHASE_START + offset
    if change <= 0:
        raise BenchError(f"a data offset of {offset * 1e12:.1f} ps puts frame 1 before t = 0")
    inverted = [1 - bit for bit in bits]
    return stimulus.pwl(inverted, change - CYCLE, CYCLE, SOURCE_EDGE, vdd)


def bit_offsets(timing, lead):
    """Source offset of each of the 24 data inputs after the bench's phase 0.

    The changes are spread evenly from the flow's earliest to its latest
    change after ck_logic, so both ends of the data window reach the first
    retimes. lead is ck_logic's delay after phase 0 less the data driver's
    own delay, which the logic's output cells take the place of.
    """
    spread = timing.t_rtl - timing.t_rtl_early
    return [lead + timing.t_rtl_early + spread * bit / 23 for bit in range(24)]


def logic_frames(env, training, cycles):
    """d[23:0] of each cycle from the logic on the model, and the PRBS7 it carries.

    The logic runs with the PRBS7 source and the codes, taps and psel found
    on the model. Its output is checked against the independent PRBS7, Gray
    and FFE reference, and the sent bits and symbols returned start with the
    symbol of lane 0 in the first cycle.
    """
    stream = model_runs.logic_stream(env["workdir"] / "stream", training.params, training.taps,
                                     training.psel, cycles, training.levels,
                                     dcc_codes=training.dcc_codes, image=training.image)
    first_symbol = 4 * stream.first_cycle
    reference, bits = stimulus.reference_frames(stream.first_cycle, cycles, training.psel,
                                                training.levels, training.taps)
    if stream.frames != reference:
        raise BenchError("the logic's d differs from the PRBS7, Gray and FFE reference")
    frames = [frame_bits(value) for value in stream.frames]
    sent_bits = bits[2 * first_symbol:]
    return frames, sent_bits, stimulus.gray_encode(sent_bits)


def frame_bits(value):
    return [(value >> bit) & 1 for bit in range(24)]


def pattern_frames(pattern, cycles):
    """Frames of a forced pattern in place of the logic's, even and odd frames from PATTERNS."""
    if pattern not in PATTERNS:
        raise BenchError(f"no frame pattern {pattern!r}; the patterns are {', '.join(PATTERNS)}")
    return [frame_bits(PATTERNS[pattern][cycle % 2]) for cycle in range(cycles)]


# ---------------------------------------------------------------- lane stimulus
DATA_NODES = [f"d{bit}" for bit in range(24)]


def gate_nodes():
    return [f"xlane.xslice{slice_index}.{side}{lane}"
            for slice_index in range(6) for lane in range(4) for side in ("sp", "sn")]


def stimulus_text(frames, dcc, psel, offsets, vdd, stop):
    """Sources of lane.sp: phases, data, psel and corrector codes."""
    lines = ["* lane stimulus, written by lane.py", "", "* phases before their kit inverters"]
    for phase in range(4):
        lines.append(pwl_source(f"ph{phase}", f"phin{phase}", phase_points(phase, vdd, stop)))

    lines += ["", "* data before their kit inverters"]
    for bit in range(24):
        sequence = [frame[bit] for frame in frames]
        lines.append(pwl_source(f"d{bit}", f"din{bit}", data_points(sequence, vdd, offsets[bit])))

    lines += ["", "* psel and corrector codes before their kit inverters",
              f"Vpsel0 pselin0 0 {vdd * (1 - (psel & 1))}",
              f"Vpsel1 pselin1 0 {vdd * (1 - (psel >> 1 & 1))}"]
    for phase in range(4):
        for bit in range(7):
            lines.append(f"Vdcc{phase}_{bit} dccin{phase}_{bit} 0 {vdd * (1 - ((dcc[phase] >> bit) & 1))}")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- transient
def tran_changed(text, position, value):
    """lane.sp with one word of its one .tran line replaced."""
    lines = text.splitlines()
    found = [index for index, line in enumerate(lines) if line.lower().startswith(".tran")]
    if len(found) != 1 or len(lines[found[0]].split()) != 5:
        raise BenchError("the lane deck needs one .tran line with a largest step")
    words = lines[found[0]].split()
    words[position] = value
    lines[found[0]] = " ".join(words)
    return "\n".join(lines) + "\n"


def fine_deck(text, step):
    """lane.sp with a smaller largest step on its one .tran line."""
    return tran_changed(text, 4, step)


def start_deck(text, stop):
    """lane.sp stopped early, for a run that only shows the transient starts."""
    return tran_changed(text, 2, f"{stop * 1e12:g}p")


def largest_step(text):
    """Largest step (s) on the one .tran line of a deck's text."""
    lines = [line.split() for line in text.splitlines() if line.lower().startswith(".tran")]
    if len(lines) != 1 or len(lines[0]) != 5:
        raise BenchError("the lane deck needs one .tran line with a largest step")
    return spice_number(lines[0][4])


def run_transient(workdir, stop=None):
    """The lane's transient at its deck's step, or at each of FINE_STEPS in turn after an abort.

    Returns the largest step (s) of the run that finished. At ff the run
    aborts about 135 ps in, where the data's first edges pass the first
    retimes, at 2.5 ps with the schematic drivers and at 2 ps with the
    extracted ones, and it runs at the next step down. A stop (s) runs a
    copy of the deck that ends there.
    """
    text = DECK.read_text()
    deck, step = DECK, largest_step(text)
    if stop is not None:
        text = start_deck(text, stop)
        deck = Path(workdir) / START_DECK
        deck.write_text(text)
    for fine_step in (None,) + FINE_STEPS:
        if fine_step is not None:
            fine = fine_deck(text, fine_step)
            print(f"lane.py: the transient aborted at a largest step of {step * 1e12:g} ps, "
                  f"again at {largest_step(fine) * 1e12:g} ps", file=sys.stderr)
            deck, step = Path(workdir) / FINE_DECK, largest_step(fine)
            deck.write_text(fine)
        try:
            run_ngspice(deck, workdir, MARKER)
            return step
        except BenchError:
            log = Path(workdir) / f"{deck.stem}.log"
            if not (log.is_file() and "timestep too small" in log.read_text().lower()):
                raise
    raise BenchError(f"the transient aborted at every largest step down to {step * 1e12:g} ps")


# ---------------------------------------------------------------- operating point
def operating_point_deck(text):
    """lane.sp cut to its operating point, solved by the default solver.

    KLU meets singular matrices in every operating-point method on this
    lane, so the operating point comes from this separate run, and the
    transient holds it by .ic through its own. The run keeps the default
    tolerance, because every later step starts from its result.

    The run takes the corrector codes at their value out of reset and psel
    at OP_PSEL. Source stepping failed with psel 1 at ss, whose phase is low
    at t = 0, and at ss with doubled wire loads at the trained code 101, and
    with psel 0 at ff the first time step after source stepping was too
    small. psel 3 holds at every corner. The clock multiplexer, cksel and
    the correctors are left free in the state, so the transient's own
    operating point sets them from the trained psel and codes.
    """
    lines = []
    continuing_save = False
    for line in text.splitlines():
        word = line.split()[0].lower() if line.split() else ""
        if continuing_save and word == "+":
            continue
        continuing_save = word == ".save"
        if word == ".save" or (word == ".include" and line.split()[-1] == STATE_FILE):
            continue
        if word == ".include" and line.split()[-1] == STIMULUS_FILE:
            line = f".include {OP_STIMULUS}"
        if word == ".include" and line.split()[-1] == NETLISTS:
            line = f".include {OP_NETLISTS}"
        if word == ".options":
            line = re.sub(r"\s+(klu|reltol=\S+)(?=\s|$)", "", line, flags=re.IGNORECASE)
        elif word == ".tran":
            line = ".tran 1p 1p"
        elif word == ".control":
            break
        lines.append(line)
    if not any(line.lower().startswith(".tran") for line in lines):
        raise BenchError("the lane deck has no .tran line before its .control block")
    lines += [".control", "set filetype=ascii", "run", "write lane_op.raw", f"echo {OP_MARKER}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def state_text(voltages, held):
    """.ic lines that hold the operating point of every node of the lane and its sources.

    The supply network, the pads' outer nodes and the channel are left free,
    because their inductors would fight two held ends, and the nodes that the
    deck itself holds are left to it. The drivers' inner nodes exist only in
    the extracted cells of the operating-point run.
    """
    lines = ["* operating point of the default solver, written by lane.py"]
    for node, volts in voltages.items():
        if "#" in node or node.startswith(FREE_NODES) or node in held:
            continue
        lines.append(f".ic v({node})={volts:.16g}")
    if len(lines) == 1:
        raise BenchError("the operating-point run gave no node of the lane")
    return "\n".join(lines) + "\n"


def held_nodes(text):
    """Nodes that the deck's own .ic lines hold."""
    return {name.lower() for line in text.splitlines() if line.lower().startswith(".ic")
            for name in re.findall(r"v\(([^)]+)\)", line, flags=re.IGNORECASE)}


def run_operating_point(workdir):
    text = DECK.read_text()
    deck = Path(workdir) / "lane_op.sp"
    deck.write_text(operating_point_deck(text))
    run_ngspice(deck, workdir, OP_MARKER)
    voltages = measure.read_raw_voltages(Path(workdir) / "lane_op.raw")
    (Path(workdir) / STATE_FILE).write_text(state_text(voltages, held_nodes(text)))


# ---------------------------------------------------------------- eye plot
def plot_eye(path, time, volts, t_first, skip, result):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    start = t_first + skip * UI
    mask = time >= start
    folded = ((time[mask] - start) % (2 * UI)) / UI
    order = np.argsort(time[mask])
    axes.plot(folded[order], volts[mask][order] * 1e3, ",", color="tab:blue", alpha=0.5)
    axes.set_xlabel("time (UI)")
    axes.set_ylabel("far-end differential (mV)")
    axes.set_title(f"Far-end eye, {os.environ.get('SIGNOFF_CORNER', '')}, schematic")
    for threshold in result["thresholds"]:
        axes.axhline(threshold * 1e3, color="gray", lw=0.5)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# ---------------------------------------------------------------- measurements
def skew_pairs(data):
    """Each weight-8 gate with the weight-1 gate of its lane and side."""
    return {f"{side}{lane}_slice{major}": (data[f"xlane.xslice{UNIT_SLICE}.{side}{lane}"],
                                           data[f"xlane.xslice{major}.{side}{lane}"])
            for lane in range(4) for side in ("sp", "sn") for major in MAJOR_SLICES}


def measure_lane(env, gate_names, bits, symbols, channel_delay, stop, psel, timing, v_on):
    """The lane's figures from its waveforms, as {name: formatted value}."""
    vdd = env["vdd"]
    data = measure.read_wrdata(env["workdir"] / "lane.dat", ["rx", "supply", "vdie"] + list(DOMAINS)
                              + ["ck_logic", "xlane.cksel"] + DATA_NODES + gate_names)
    time = data["time"]
    if time[-1] < stop * 0.999:
        raise BenchError(f"the run stopped at {time[-1]:.3e} s of {stop:.3e} s")
    end = time[-1]

    # Far-end start of symbol 0, to within a few UI: frame 1 is sampled on
    # phase psel and, aligned, leaves from lane 0 two cycles after its ck0.
    t_first = PHASE_START + CYCLE + channel_delay
    skip = max(0, math.ceil((SKIP_TIME - t_first) / UI))
    result = measure.eye(time, data["rx"], symbols, UI, t_first, skip)
    if result["slots"] < measure.PRBS7_PERIOD + SETTLE_OFFSET:
        raise BenchError(f"{result['slots']} symbols compared, fewer than a PRBS7 period and "
                         f"{SETTLE_OFFSET} more for the settling check")
    change = measure.eye_width_change(time, data["rx"], symbols, UI, t_first, skip)
    supply_pp = measure.peak_to_peak(time, data["vdie"], SKIP_TIME, end)
    received = measure.slice(result["samples"], result["thresholds"])
    errors, compared, latency = measure.compare_bits(bits, received, result["first_symbol"])
    (env["workdir"] / "received.txt").write_text(
        "".join(f"{slot} {received[slot]}\n" for slot in range(result["first_symbol"], len(received))))

    pairs = {name: (data[name], data[name.replace(".sp", ".sn")])
             for name in gate_names if ".sp" in name}
    widths = list(measure.pair_widths(time, pairs, v_on, SKIP_TIME, end).values())
    spread = measure.ui_spread([width for per_gate in widths for width in per_gate], UI)
    gate_skew = measure.gate_skew(time, skew_pairs(data), v_on, SKIP_TIME, CYCLE)
    energy = measure.energy_per_bit(time, data["supply"], vdd, SKIP_TIME, end)
    domains = {name: measure.energy_per_bit(time, data[name], data["vdie"], SKIP_TIME, end)
               for name in DOMAINS}

    plot_eye(env["workdir"] / "eye.png", time, data["rx"], result["t_first"], skip, result)
    return {
        "bit_errors": errors,
        "bits_compared": compared,
        "latency_symbols": latency,
        "eye_height_mv": f"{min(result['heights']) * 1e3:.3f}",
        "eye_width_ui": f"{min(result['widths']):.4f}",
        "eye_width_change_ui": f"{change:.4f}",
        "supply_pp_mv": f"{supply_pp * 1e3:.3f}",
        "ui_spread_ps": f"{spread * 1e12:.3f}",
        "ui_width_min_ps": f"{min(min(w) for w in widths) * 1e12:.3f}",
        "ui_width_max_ps": f"{max(max(w) for w in widths) * 1e12:.3f}",
        "gate_skew_ps": f"{gate_skew * 1e12:.3f}",
        "energy_pj_per_bit": f"{energy * 1e12:.4f}",
        **{f"energy_{name}_pj_per_bit": f"{value * 1e12:.4f}" for name, value in domains.items()},
        **retime_figures(data, vdd, psel, timing),
    }


# ---------------------------------------------------------------- lane inputs
def write_lane_inputs(env, frames, dcc, psel, offsets, stop):
    """Netlists and stimuli of the operating-point run and of the transient."""
    workdir, vdd = env["workdir"], env["vdd"]
    write_netlists(env, workdir / NETLISTS)
    write_netlists(env, workdir / OP_NETLISTS, kit_view=OP_DRIVER_VIEW, kit_file="kit_extracted.spice")
    (workdir / STIMULUS_FILE).write_text(stimulus_text(frames, dcc, psel, offsets, vdd, stop))
    (workdir / OP_STIMULUS).write_text(stimulus_text(frames, [RESET_CODE] * 4, OP_PSEL, offsets, vdd, stop))


# ---------------------------------------------------------------- ck_logic timing
def clock_timing(workdir, vdd, offsets):
    """(ck_logic after the bench's phase 0, data driver delay) from a short transient."""
    data = measure.read_wrdata(Path(workdir) / "lane.dat", ["ck_logic"] + DATA_NODES)
    time = data["time"]
    if time[-1] < CLOCK_STOP * 0.999:
        raise BenchError(f"the clock run stopped at {time[-1]:.3e} s of {CLOCK_STOP:.3e} s")
    grid = PHASE_START + CYCLE * np.arange(0, math.ceil(CLOCK_STOP / CYCLE) + 1)
    clock = measure.rising_edges(time, data["ck_logic"], vdd / 2, CLOCK_SETTLE)
    delay = float(np.mean(measure.delays_after(clock, grid)))
    # a bit that holds its value through the run has no delay to give
    driver = []
    for bit, node in enumerate(DATA_NODES):
        try:
            found = measure.changes(time, [data[node]], vdd / 2, CLOCK_SETTLE)
        except measure.MeasureError:
            continue
        driver += list(measure.delays_after(found, grid + offsets[bit]))
    if not driver:
        raise BenchError(f"no data input changed in the first {CLOCK_STOP * 1e9:g} ns")
    return delay, float(np.mean(driver))


def retime_figures(data, vdd, psel, timing):
    """Data window after ck_logic and the first retime's margins at its clock pin."""
    time = data["time"]
    clock = measure.rising_edges(time, data["ck_logic"], vdd / 2, CLOCK_SETTLE)
    select = measure.rising_edges(time, data["xlane.cksel"], vdd / 2, CLOCK_SETTLE + CYCLE)
    found = measure.changes(time, [data[node] for node in DATA_NODES], vdd / 2, CLOCK_SETTLE)
    after_clock = measure.delays_after(found, clock)
    setup, hold = measure.sampling_margins(select, found, CYCLE)
    pin = measure.delays_after(select, clock) - psel * UI
    pin = (pin + CYCLE / 2) % CYCLE - CYCLE / 2
    return {
        "d_early_ps":          f"{after_clock.min() * 1e12:.2f}",
        "d_late_ps":           f"{after_clock.max() * 1e12:.2f}",
        "clock_pin_ps":        f"{np.mean(pin) * 1e12:.2f}",
        "clock_pin_diff_ps":   f"{abs(np.mean(pin) - timing.clock_pin) * 1e12:.2f}",
        "retime_setup_ps":     f"{setup.min() * 1e12:.2f}",
        "retime_hold_ps":      f"{hold.min() * 1e12:.2f}",
        "retime_margin_ps":    f"{min(setup.min(), hold.min()) * 1e12:.2f}",
    }


# ---------------------------------------------------------------- start-only run
def solver_notes(workdir):
    """Gmin, source-stepping and abort lines of each ngspice log of the run, in run order."""
    notes = []
    for name in ("lane_op", Path(START_DECK).stem, Path(FINE_DECK).stem):
        log = Path(workdir) / f"{name}.log"
        if log.is_file():
            notes += [f"{name}: {line.strip()}" for line in log.read_text().splitlines()
                      if SOLVER_NOTES.search(line)]
    return notes


def start_only(env, training, timing, patterns):
    """Operating point and the first START_STOP of the transient on each forced pattern.

    Every pattern runs in a folder of its own on the one training, and the
    solver's notes are printed even when a run fails. Any failed pattern
    fails the bench once all have run.
    """
    failed = []
    for pattern in patterns:
        workdir = env["workdir"] / pattern
        workdir.mkdir(exist_ok=True)
        frames = pattern_frames(pattern, math.ceil(START_STOP / CYCLE) + 8)
        write_lane_inputs({**env, "workdir": workdir}, frames, list(training.dcc_codes), training.psel,
                          bit_offsets(timing, 0.0), START_STOP)
        try:
            run_operating_point(workdir)
            max_step = run_transient(workdir, START_STOP)
            time = measure.read_wrdata(workdir / "lane.dat", ["rx"])["time"]
            if time[-1] < START_STOP * 0.999:
                raise BenchError(f"the run stopped at {time[-1]:.3e} s of {START_STOP:.3e} s")
        except (BenchError, measure.MeasureError) as error:
            failed.append(f"{pattern}: {error}")
            continue
        finally:
            for note in solver_notes(workdir):
                print(f"solver {pattern}: {note}")
        print(f"start_stop_ps_{pattern} = {time[-1] * 1e12:.1f}")
        print(f"max_step_ps_{pattern} = {max_step * 1e12:g}")
    print(f"cpu_seconds = {cpu_seconds():.1f}")
    if failed:
        raise BenchError("start-only runs failed: " + "; ".join(failed))
    return 0


# ---------------------------------------------------------------- main
def parse_arguments(argv=None):
    parser = argparse.ArgumentParser(description="Transistor lane through pads and channel")
    parser.add_argument("--first-frames", choices=sorted(PATTERNS), nargs="+",
                        help="force every frame to each pattern in turn (start-only runs only)")
    parser.add_argument("--start-only", action="store_true",
                        help=f"run the operating point and {START_STOP * 1e9:g} ns of the transient")
    args = parser.parse_args(argv)
    if args.start_only != (args.first_frames is not None):
        parser.error("--first-frames and --start-only go together")
    return args


def main(argv=None):
    args = parse_arguments(argv)
    env = environment()
    workdir = env["workdir"]

    # training on the model at this corner, with the routed logic's psel
    timing = logic_timing.at_corner(env["corner"])
    training = model_runs.run_corner(env, timing.psel)
    if training.eye is None:
        raise BenchError(f"bring-up on the model did not end done "
                         f"({training.bringup['bringup_word_clocks']} word clocks)")
    if args.start_only:
        return start_only(env, training, timing, args.first_frames)
    dcc = list(training.dcc_codes)

    v_on = switch_on.v_on(env)
    _, channel_delay = channel_cursors(env)
    stop = tran_stop(DECK)
    cycles = math.ceil(stop / CYCLE) + 8
    frames, bits, symbols = logic_frames(env, training, cycles)

    # ck_logic and the data drivers timed on a short run, then d placed after ck_logic
    first = bit_offsets(timing, 0.0)
    write_lane_inputs(env, frames, dcc, training.psel, first, stop)
    run_operating_point(workdir)
    run_transient(workdir, CLOCK_STOP)
    clock_delay, driver_delay = clock_timing(workdir, env["vdd"], first)
    offsets = bit_offsets(timing, clock_delay - driver_delay)
    (workdir / STIMULUS_FILE).write_text(stimulus_text(frames, dcc, training.psel, offsets,
                                                       env["vdd"], stop))

    max_step = run_transient(workdir)
    figures = measure_lane(env, gate_nodes(), bits, symbols, channel_delay, stop, training.psel, timing,
                           v_on)
    figures["max_step_ps"] = f"{max_step * 1e12:g}"

    lane_height = float(figures["eye_height_mv"])
    model_height = training.eye["height_min"] * 1e3
    if lane_height <= 0:
        raise BenchError(f"the lane's eye is closed ({lane_height} mV), so the model cannot be compared")
    figures["model_eye_height_mv"] = f"{model_height:.3f}"
    figures["model_error_pct"] = f"{abs(model_height - lane_height) / lane_height * 100:.2f}"

    print(f"v_on_v = {v_on:.3f}")
    print(f"psel = {training.psel}")
    print(f"t_rtl_ps = {timing.t_rtl * 1e12:.2f}")
    print(f"t_rtl_early_ps = {timing.t_rtl_early * 1e12:.2f}")
    print(f"ck_logic_delay_ps = {clock_delay * 1e12:.2f}")
    print(f"data_driver_delay_ps = {driver_delay * 1e12:.2f}")
    for phase in range(4):
        print(f"dcc_code{phase} = {dcc[phase]}")
    print(f"ffe_pre = {training.taps[0]}")
    print(f"ffe_main = {training.taps[1]}")
    print(f"ffe_post = {training.taps[2]}")
    print(f"bringup_word_clocks = {training.bringup['bringup_word_clocks']}")
    for name, value in figures.items():
        print(f"{name} = {value}")
    print(f"cpu_seconds = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, model_runs.ModelBenchError, block_runs.BlockError,
            model_params.ParamsError, measure.MeasureError, kitcells.KitCellError,
            OSError, ValueError) as error:
        print(f"lane.py: {error}", file=sys.stderr)
        sys.exit(1)
