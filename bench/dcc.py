#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# dcc.py  Duty correction and UI widths over mismatch seeds
# ----------------------------------------------------------------------------
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import benchdeck  # noqa: E402
import block_runs  # noqa: E402
import comparator_runs  # noqa: E402
import kitcells  # noqa: E402
import measure  # noqa: E402
import mismatch  # noqa: E402
import model_runs  # noqa: E402
import switch_on  # noqa: E402
from benchdeck import BenchError  # noqa: E402

# ---------------------------------------------------------------- run settings
SEEDS          = range(1, 11)
PHASES         = 4
SLICES         = 6
CODE_BITS      = 7
CODE_MAX       = 127
UI             = benchdeck.UI
PERIOD         = benchdeck.CYCLE
INPUT_DUTY     = benchdeck.INPUT_DUTY
SOURCE_EDGE    = benchdeck.SOURCE_EDGE
PHASE_START    = benchdeck.PHASE_START
MAX_STEP       = 2e-12            # kit inverters only at the logic inputs of the trip deck
FALLBACK_STEP  = 1e-12            # once more at this step after an abort
SLICE_DECK     = ROOT / "bench" / "dcc_slice.sp"

# Corrector duty run: every phase rises at DUTY_EDGE and is read on its
# first high pulse. The nominal copies measure every eighth code and the
# code below each, where the weighted loads carry; the seeds' copies measure
# two codes that bracket the 50 % code at every corner. The longest first
# pulse, code 127 at ff, ends near 465 ps.
DUTY_EDGE      = 30e-12
DUTY_STOP      = 500e-12
NOMINAL_SETS   = [(0, 0, 0, 0), (8, 16, 24, 32), (40, 48, 56, 64), (72, 80, 88, 96),
                  (104, 112, 120, 127), (1, 7, 15, 23), (31, 39, 47, 55), (63, 71, 79, 87),
                  (95, 103, 111, 119)]
SEED_CODES     = (40, 104)

# Trip points: the comparator bisection on every seed's four
# comparators at once, over +-51.2 mV to 0.4 mV. With junction areas a
# decision near the trip at ss is not yet resolved 100 ps after the edge,
# so cmp is read 150 ps after it.
TRIP_SPAN      = 0.0512
TRIP_STEPS     = 8
TRIP_EDGE      = 30e-12
TRIP_READ      = 150e-12

# Windows run: each gate and phase is read on its first rise and first fall
# after WINDOW_READ, one period of the 2 GHz sources. The first rise of a
# phase that was low at the operating point comes up to 0.4 ps early, and
# by then only settled edges are left (the last of those first rises,
# phase 2 at ss, comes near 310 ps). Falls repeat within 0.05 ps from
# the first one, so a fall that comes before the rise stands for the fall
# one period later, and the run ends one period after WINDOW_READ.
WINDOW_READ    = PHASE_START + 3 * UI + 40e-12
WINDOW_STOP    = WINDOW_READ + PERIOD + 10e-12

# The nominal run sets every seed's load bias from its phase high times, and
# a code that the logic finds can move with 0.02 ps of bias, so that run
# goes on to NOMINAL_STOP and reads each phase on one whole pulse.
NOMINAL_STOP   = 1.1e-9
SKEW           = 5e-12            # on input phase 1 of the nominal part
SKEW_PHASE     = 1
HEADROOM_DUTIES = (0.42, 0.56)
IDEAL_UI       = UI

# ripple_amp 0 turns the model's supply ripple off, so its three
# sensitivities are not measured and are written as 0.
RIPPLE_OFF     = {"ripple_amp": 0.0, "ripple_freq": block_runs.RIPPLE_FREQ,
                  "ripple_kt_open": 0.0, "ripple_kt_close": 0.0, "ripple_ki": 0.0}

# The duty loops never see the DAC or the channel, so the model's DAC keys
# hold a stand-in in place of DAC and step runs at the corner: evenly spaced
# levels, one 10 ps pole and a far end that follows the near end at once.
STANDIN_DAC    = {"dac_level": np.linspace(-0.2, 0.2, 32), "dac_tau": 10e-12,
                  "step_dt": 1e-12, "step": [1.0, 1.0]}


# ---------------------------------------------------------------- net names
def code_nets(phase, prefix="c"):
    return [f"{prefix}{phase}_{bit}" for bit in range(CODE_BITS)]


def gate_nets():
    """Switch gates of the lane, slice by slice: sn of lanes 0 to 3, then sp."""
    return [f"s{side}{slice_}_{lane}" for slice_ in range(SLICES)
            for side in "np" for lane in range(PHASES)]


PHASE_NETS     = [f"ph{phase}" for phase in range(PHASES)]
WINDOW_NETS    = [f"win{lane}" for lane in range(PHASES)]
CLOCK_PORTS    = ([f"ckin{phase}" for phase in range(PHASES)]
                  + [net for phase in range(PHASES) for net in code_nets(phase)]
                  + ["psel0", "psel1"] + PHASE_NETS + ["cksel", "cklogic", "vbias", "vdd", "vss"])
PULSE_PORTS    = PHASE_NETS + gate_nets() + ["vdd", "vss"]
SENSE_PORTS    = (PHASE_NETS + [f"sense_p{phase}" for phase in range(PHASES)]
                  + [f"sense_n{phase}" for phase in range(PHASES)] + ["vdd", "vss"])
COMPARE_PORTS  = ([f"sense_p{phase}" for phase in range(PHASES)]
                  + [f"sense_n{phase}" for phase in range(PHASES)]
                  + ["cmp_clk", "chop"] + [f"cmp{phase}" for phase in range(PHASES)] + ["vdd", "vss"])


# ---------------------------------------------------------------- part under test
def part_lines():
    """Top instances of the part under test, in the order their offsets are drawn."""
    lines = ["Xclocks " + " ".join(CLOCK_PORTS) + " clock_path"]
    lines.append(f"Xwindows {' '.join(PHASE_NETS)} {' '.join(WINDOW_NETS)} vdd vss dcc_windows")
    for slice_, weight in enumerate(benchdeck.WEIGHTS):
        gates = [f"s{side}{slice_}_{lane}" for side in "np" for lane in range(PHASES)]
        lines.append(f"Xslice{slice_} {' '.join(WINDOW_NETS)} {' '.join(gates)} vdd vss dcc_slice "
                     f"weight={weight}")
    for phase in range(PHASES):
        lines.append(f"Xsense{phase} ph{phase} sense_p{phase} sense_n{phase} vdd vss duty_sense")
    for phase in range(PHASES):
        lines.append(f"Xcmp{phase} sense_p{phase} sense_n{phase} cmp_clk chop cmp{phase} vdd vss "
                     "strongarm")
    return lines


def part_groups(suffix):
    return [(f"clocks{suffix}", ["Xclocks"], CLOCK_PORTS),
            (f"pulses{suffix}", ["Xwindows"] + [f"Xslice{slice_}" for slice_ in range(SLICES)],
             PULSE_PORTS),
            (f"senses{suffix}", [f"Xsense{phase}" for phase in range(PHASES)], SENSE_PORTS),
            (f"compare{suffix}", [f"Xcmp{phase}" for phase in range(PHASES)], COMPARE_PORTS)]


def flat_part(cells):
    library = mismatch.read_library([cells, ROOT / "build" / "spice" / "clock_path.spice",
                                     SLICE_DECK])
    return mismatch.flatten(part_lines(), library)


def part_text(flat, seed, suffix):
    """The seed's part as four subcircuits named clocks, pulses, senses and compare + suffix.

    Seed None gives the part with no offsets.
    """
    if seed is None:
        return mismatch.grouped_text(flat, np.zeros(len(flat.devices)), part_groups(suffix),
                                     f"no mismatch, {len(flat.devices)} devices")
    values = mismatch.draw(flat.devices, seed)
    return mismatch.grouped_text(flat, values, part_groups(suffix),
                                 f"seed {seed}, {len(flat.devices)} devices, "
                                 f"{mismatch.SIGMA_ONE_FIN * 1e3:g} mV/sqrt(nfin)")


def seed_suffix(seed):
    return f"_seed{seed:02d}"


# ---------------------------------------------------------------- sources
def phase_points(vdd, stop, rise, duty=INPUT_DUTY):
    """Ideal 2 GHz phase that rises at rise + n cycles, each edge SOURCE_EDGE long and centred."""
    first = rise - PERIOD * (math.floor(rise / PERIOD) + 1)
    edges = []
    while first < stop:
        edges += [(first, 1), (first + duty * PERIOD, 0)]
        first += PERIOD
    level = int(any(time <= 0 < time + duty * PERIOD for time, new in edges if new))
    points = [(0.0, vdd * level)]
    for time, new in edges:
        if time <= 0:
            continue
        if time < SOURCE_EDGE:
            raise BenchError(f"a phase edge at {time * 1e12:.1f} ps is too close to the start")
        points += [(time - SOURCE_EDGE / 2, vdd * level), (time + SOURCE_EDGE / 2, vdd * new)]
        level = new
    return points


def code_sources(codes, vdd, prefix="c"):
    lines = []
    for phase, code in enumerate(codes):
        if not 0 <= code <= CODE_MAX or int(code) != code:
            raise BenchError(f"corrector code {code} of phase {phase} is outside 0 to {CODE_MAX}")
        for bit, net in enumerate(code_nets(phase, prefix)):
            lines.append(f"V{net} {net} 0 {vdd if int(code) >> bit & 1 else 0.0:g}")
    return lines


# ---------------------------------------------------------------- netlists
def write_nets(env, folder):
    lines = [f"* dcc netlists at {env['corner']}", f".include {env['header']}",
             f".include {env['cells']}"]
    lines += [f".include {ROOT / 'build' / 'spice' / name}.spice"
              for name in ("clock_path", "term_pad")]
    (Path(folder) / "dcc_nets.spice").write_text("\n".join(lines) + "\n")


def run_deck(env, folder, name, write, marker=None):
    """Write the stimulus for a largest step and run bench/NAME.sp in folder.

    ASAP7 devices abort at scattered time steps (a time step too small), so
    an aborted run is run once more at FALLBACK_STEP. Returns the log text,
    the CPU seconds of every attempt and the step that finished.
    """
    before = benchdeck.cpu_seconds()
    for step in (MAX_STEP, FALLBACK_STEP):
        write(step)
        try:
            text = benchdeck.run_ngspice(ROOT / "bench" / f"{name}.sp", folder,
                                         marker or f"{name}_done")
            return text, benchdeck.cpu_seconds() - before, step
        except (BenchError, measure.MeasureError):
            log = Path(folder) / f"{name}.log"
            aborted = log.is_file() and "timestep too small" in log.read_text().lower()
            if step == FALLBACK_STEP or not aborted:
                raise
            print(f"dcc.py: {name} in {Path(folder).name} aborted at a largest step of "
                  f"{step * 1e12:g} ps, run again at {FALLBACK_STEP * 1e12:g} ps", file=sys.stderr)


# ---------------------------------------------------------------- windows run
def write_windows(env, folder, part, codes, load, weights, skew=0.0, max_step=MAX_STEP,
                  stop=WINDOW_STOP):
    """Part and stimulus of one windows run; skew delays input phase SKEW_PHASE."""
    folder = Path(folder)
    vdd = env["vdd"]
    (folder / "dcc_windows_part.spice").write_text(part)
    lines = [f".param stop={stop:.6e} max_step={max_step:.6e}",
             f".param flop_load={load['phase_flops']:.6e} select_load={load['select_load']:.6e}",
             ".param " + " ".join(f"weight{index}={weight}" for index, weight in enumerate(weights))]
    for phase in range(PHASES):
        rise = PHASE_START + phase * UI + (skew if phase == SKEW_PHASE else 0.0)
        lines.append(benchdeck.pwl_source(f"phase{phase}", f"ckin{phase}",
                                          phase_points(vdd, stop, rise)))
    lines += code_sources(codes, vdd)
    (folder / "dcc_windows_stimulus.spice").write_text("\n".join(lines) + "\n")
    return stop


WINDOW_NAMES = PHASE_NETS + gate_nets()


def windows_part(flat, seed):
    """The seed's clock path, pulse generators and senses under the names the deck uses."""
    return _subckts(part_text(flat, seed, ""), ["clocks", "pulses", "senses"]) + "\n"


def run_windows(env, folder, part, codes, load, weights, skew=0.0, stop=WINDOW_STOP):
    """One windows run: its waveforms, CPU seconds and the step."""
    folder = Path(folder)
    (folder / "dcc_windows.dat").unlink(missing_ok=True)
    _, seconds, step = run_deck(env, folder, "dcc_windows", lambda step: write_windows(
        env, folder, part, codes, load, weights, skew, step, stop))
    return read_windows(folder, stop), seconds, step


def read_windows(folder, stop):
    data = measure.read_wrdata(Path(folder) / "dcc_windows.dat", WINDOW_NAMES)
    if data["time"][-1] < stop * (1 - 1e-6):
        raise BenchError(f"the windows run stopped at {data['time'][-1] * 1e12:.1f} ps "
                         f"of {stop * 1e12:.1f} ps")
    return data


def window_widths(data, threshold, start=WINDOW_READ):
    """{gate: width (s)} above threshold (v_on) of each gate, read in the period after start."""
    return measure.folded_widths(data["time"], {name: data[name] for name in gate_nets()},
                                 threshold, start, PERIOD)


def phase_highs(data, vdd, start=WINDOW_READ):
    """{phase: high time (s)} at vdd/2 of each corrected phase, read in the period after start."""
    phases = {phase: data[f"ph{phase}"] for phase in range(PHASES)}
    return measure.folded_widths(data["time"], phases, vdd / 2, start, PERIOD)


def whole_phase_highs(data, vdd, start=WINDOW_READ):
    """{phase: high time (s)} of each corrected phase's first whole pulse that rises after start."""
    time = data["time"]
    highs = measure.ui_widths(time, {phase: data[f"ph{phase}"] for phase in range(PHASES)},
                              vdd / 2, start, time[-1])
    return {phase: found[0] for phase, found in highs.items()}


def lane_change(widths, reference, lane):
    """Mean width change (s) of one lane's twelve gates against a reference run."""
    names = [f"s{side}{slice_}_{lane}" for slice_ in range(SLICES) for side in "np"]
    missing = [name for name in names if name not in widths or name not in reference]
    if missing:
        raise BenchError(f"no width for {', '.join(missing)}")
    return float(np.mean([widths[name] - reference[name] for name in names]))


# ---------------------------------------------------------------- trip points
def trip_comparators(seeds):
    """The comparators of every seed, named seed_phase, as dcc_trip_parts.spice instantiates them."""
    found = []
    for seed in seeds:
        for phase in range(PHASES):
            found.append(comparator_runs.Comparator(
                f"{seed}_{phase}", f"xsenses{seed:02d}.xsense{phase}", f"sense_p{seed:02d}_{phase}",
                f"sense_n{seed:02d}_{phase}", f"cmp{seed:02d}_{phase}"))
    return found


def trip_parts(flat, seeds):
    """Every seed's senses and comparators on the shared phase, cmp_clk and chop from kit inverters.

    Each seed's four comparators share one driver of each, as the lane's four
    share the logic's outputs."""
    lines = [f"* senses and comparators of seeds {', '.join(str(seed) for seed in seeds)}"]
    for seed in seeds:
        suffix = seed_suffix(seed)
        text = part_text(flat, seed, suffix)
        lines.append(_subckts(text, [f"senses{suffix}", f"compare{suffix}"]))
        plus = [f"sense_p{seed:02d}_{phase}" for phase in range(PHASES)]
        minus = [f"sense_n{seed:02d}_{phase}" for phase in range(PHASES)]
        outputs = [f"cmp{seed:02d}_{phase}" for phase in range(PHASES)]
        lines.append(f"Xsenses{seed:02d} {' '.join(['phase'] * PHASES)} {' '.join(plus)} "
                     f"{' '.join(minus)} vdd 0 senses{suffix}")
        clock, chop = f"cmp_clk{seed:02d}", f"chop{seed:02d}"
        lines.append(f"Xdrive_clock{seed:02d} 0 vdd cmp_clk_in {clock} {benchdeck.DATA_DRIVER}")
        lines.append(f"Xdrive_chop{seed:02d}  0 vdd chop_in    {chop} {benchdeck.DATA_DRIVER}")
        lines.append(f"Xcompare{seed:02d} {' '.join(plus)} {' '.join(minus)} {clock} {chop} "
                     f"{' '.join(outputs)} vdd 0 compare{suffix}")
        lines += [f"Cwire_{net} {net} 0 'cwire*cspread'" for net in plus + minus + outputs + [clock, chop]]
    return "\n".join(lines) + "\n"


def _subckts(text, names):
    """The named .subckt blocks of a netlist text."""
    found = {match.group(1): match.group(0)
             for match in re.finditer(r"^\.subckt (\S+) .*?^\.ends \1$", text, re.M | re.S)}
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"the part lacks {', '.join(missing)}")
    return "\n".join(found[name] for name in names)


def write_trip(env, folder, flat, seeds, max_step=MAX_STEP):
    """Parts and stimulus of the bisection; the comparators it measures."""
    folder = Path(folder)
    vdd = env["vdd"]
    stop = TRIP_EDGE + TRIP_READ + 5e-12
    comparators = trip_comparators(seeds)
    kitcells.write([benchdeck.DATA_DRIVER], folder)
    (folder / "dcc_trip_parts.spice").write_text(".include kit_cells.spice\n" + trip_parts(flat, seeds))
    params = " ".join(f"delta{k}=0" for k in range(len(comparators)))
    lines = ["* trip points by bisection of the preset sense difference",
             f".param chop_level=0 {params}",
             comparator_runs.source("clock", "cmp_clk_in", 1, [(TRIP_EDGE, 0)], vdd),
             "Vchop chop_in 0 {vdd*(1-chop_level)}",
             benchdeck.pwl_source("phase", "phase", phase_points(vdd, stop, PHASE_START, 0.5))]
    for k, found in enumerate(comparators):
        lines.append(comparator_runs.ic_line(found.presets(f"vdd/2+delta{k}/2", f"vdd/2-delta{k}/2")))
    # The run starts from the presets and zero elsewhere, as no operating
    # point is solved; the comparators settle well before the edge.
    lines.append(f".tran 1p {stop:.6g} 0 {max_step:.6g} uic")
    lines += comparator_runs.trip_control(comparators, vdd, TRIP_SPAN, TRIP_STEPS, TRIP_EDGE, TRIP_READ)
    (folder / "dcc_trip_stimulus.spice").write_text("\n".join(lines) + "\n")
    return comparators


def measure_trips(env, folder, flat, seeds):
    """{(seed, phase): (trip chop 0, trip chop 1)} in volts, the raw decisions, CPU seconds, step."""
    folder = Path(folder)
    comparators = trip_comparators(seeds)
    text, seconds, step = run_deck(env, folder, "dcc_trip",
                                   lambda step: write_trip(env, folder, flat, seeds, step),
                                   comparator_runs.MARKER)
    steps = comparator_runs.parse_steps(text, len(comparators), TRIP_STEPS, env["vdd"])
    trips = {}
    for k, found in enumerate(comparators):
        seed, phase = (int(word) for word in found.name.split("_"))
        trips[(seed, phase)] = tuple(comparator_runs.trip_from_steps(steps[(k, chop)]) for chop in (0, 1))
    return trips, raw_outputs(text, env["vdd"]), seconds, step


# ---------------------------------------------------------------- duty run
def duty_copies(seeds):
    """(label, subckt, codes) of every copy: the nominal sets, then two sets a seed."""
    copies = [(f"nominal{index}", "clock_path", codes) for index, codes in enumerate(NOMINAL_SETS)]
    for seed in seeds:
        for code in SEED_CODES:
            copies.append((f"seed{seed:02d}_{code}", f"clocks{seed_suffix(seed)}", (code,) * PHASES))
    return copies


def duty_outputs(seeds):
    return [f"{label}_ph{phase}" for label, _, _ in duty_copies(seeds) for phase in range(PHASES)]


def write_duty(env, folder, flat, seeds, load, max_step=MAX_STEP):
    folder = Path(folder)
    vdd = env["vdd"]
    parts = [f"* clock paths of seeds {', '.join(str(seed) for seed in seeds)}"]
    for seed in seeds:
        parts.append(_subckts(part_text(flat, seed, seed_suffix(seed)), [f"clocks{seed_suffix(seed)}"]))
    (folder / "dcc_duty_parts.spice").write_text("\n".join(parts) + "\n")

    lines = [f".param stop={DUTY_STOP:.6e} max_step={max_step:.6e}",
             f".param phase_load={load['phase_load']:.6e} select_load={load['select_load']:.6e}",
             benchdeck.pwl_source("phase", "phin", phase_points(vdd, DUTY_STOP, DUTY_EDGE))]
    for label, subckt, codes in duty_copies(seeds):
        nets = [f"{label}_ph{phase}" for phase in range(PHASES)]
        bits = ["vdd" if code >> bit & 1 else "0" for code in codes for bit in range(CODE_BITS)]
        lines.append(f"X{label} {' '.join(['phin'] * PHASES)}")
        for phase in range(PHASES):
            lines.append("+ " + " ".join(bits[phase * CODE_BITS:(phase + 1) * CODE_BITS]))
        lines.append(f"+ vdd vdd {' '.join(nets)} {label}_cksel {label}_cklogic vbias vdd 0 {subckt}")
        lines.append(f"X{label}_loads {' '.join(nets)} {label}_cksel {label}_cklogic 0 duty_loads")
    outputs = duty_outputs(seeds)
    for start in range(0, len(outputs), 8):
        lines.append((".save " if start == 0 else "+ ")
                     + " ".join(f"v({net})" for net in outputs[start:start + 8]))
    (folder / "dcc_duty_stimulus.spice").write_text("\n".join(lines) + "\n")


def read_duty(folder, vdd, seeds, outputs):
    """{(label, phase): duty} of each copy's first high pulse at vdd/2."""
    data = measure.read_wrdata(Path(folder) / "dcc_duty.dat", outputs)
    if data["time"][-1] < DUTY_STOP * (1 - 1e-6):
        raise BenchError(f"the duty run stopped at {data['time'][-1] * 1e12:.1f} ps")
    duty = {}
    for label, _, _ in duty_copies(seeds):
        for phase in range(PHASES):
            rise, fall = measure.first_pulse(data["time"], data[f"{label}_ph{phase}"], vdd / 2,
                                             on_level="below")
            duty[(label, phase)] = (fall - rise) / PERIOD
    return duty


def raw_outputs(text, vdd):
    """Raw cmp (V) with the sense above its trip by the widest step: (lowest in chop 0, highest in chop 1).

    While chop is 0 the raw output must read high there, and while chop is 1
    it must read low, whatever each comparator's offset.
    """
    widest = {}
    for match in comparator_runs.STEP_LINE.finditer(text):
        chop, index = int(match[1]), int(match[3])
        difference, cmp = float(match[4]) - float(match[5]), float(match[6])
        if (chop, index) not in widest or difference > widest[(chop, index)][0]:
            widest[(chop, index)] = (difference, cmp)
    chops = {chop: [cmp for (found, _), (_, cmp) in widest.items() if found == chop] for chop in (0, 1)}
    if not chops[0] or not chops[1]:
        raise BenchError("the trip log holds no decision in one chop state")
    return min(chops[0]), max(chops[1])


# ---------------------------------------------------------------- corrector table
def nominal_table(duty):
    """Added high time of every code (s) and the measured points, from the nominal copies.

    Each phase is referred to its own code 0 in the first nominal set.
    """
    base = [duty[("nominal0", phase)] for phase in range(PHASES)]
    measured = {0: 0.0}
    for index, codes in enumerate(NOMINAL_SETS[1:], start=1):
        for phase, code in enumerate(codes):
            if code in measured:
                raise BenchError(f"code {code} is measured twice in the nominal sets")
            measured[code] = (duty[(f"nominal{index}", phase)] - base[phase]) * PERIOD
    return block_runs.added_high_table(measured), measured, base


def worst_step(measured):
    """(largest added high time a code, first code of that step) over consecutive measured codes."""
    points = sorted(measured.items())
    if len(points) < 2:
        raise BenchError("fewer than two measured codes")
    steps = [((b - a) / (cb - ca), ca) for (ca, a), (cb, b) in zip(points[:-1], points[1:])]
    return max(steps)


def code_at(table, added):
    """Code (not rounded) where the table reaches an added high time, straight beyond the ends.

    Beyond code 127 the last measured slope continues, and below code 0 the
    first, so that a shortfall reads as a negative headroom.
    """
    table = np.asarray(table, dtype=float)
    codes = np.arange(table.size, dtype=float)
    if np.any(np.diff(table) <= 0):
        raise BenchError("the corrector table does not rise with the code")
    if added > table[-1]:
        return codes[-1] + (added - table[-1]) / (table[-1] - table[-2])
    if added < 0:
        return added / (table[1] - table[0])
    return float(np.interp(added, table, codes))


def headroom(table, code0_duty, input_duty, reference=INPUT_DUTY):
    """Codes of headroom with another input duty: to code 127 for a short input, to 0 for a long one.

    The input's duty moves the corrected phase's duty one for one, since the
    path's delays do not depend on it.
    """
    needed = (0.5 - code0_duty - (input_duty - reference)) * PERIOD
    code = code_at(table, needed)
    return CODE_MAX - code if input_duty < reference else code


def load_bias(highs, code0_duties, table, code):
    """Per phase, the windows run's high time less the duty run's at the same code (s).

    The duty run loads each phase with capacitors and switches the four
    phases together, while in the windows run each phase drives real gates
    whose other inputs move at their own times. The difference is taken on
    the nominal part and added to every seed.
    """
    return [highs[phase] - (code0_duties[phase] * PERIOD + table[code]) for phase in range(PHASES)]


def seed_fit(duty, seed, table, bias):
    """Per phase (offset, gain) with duty = offset + gain * table(code) / T at the seed's two codes.

    The offset includes the phase's load bias, so that it gives the duty of
    the windows run.
    """
    low, high = SEED_CODES
    fits = []
    for phase in range(PHASES):
        first = duty[(f"seed{seed:02d}_{low}", phase)]
        second = duty[(f"seed{seed:02d}_{high}", phase)]
        gain = (second - first) * PERIOD / (table[high] - table[low])
        if gain <= 0:
            raise BenchError(f"seed {seed}, phase {phase}: the duty falls from code {low} to {high}")
        fits.append((first - gain * table[low] / PERIOD + bias[phase] / PERIOD, gain))
    return fits


def seed_corrector(fits, table):
    """The model's corrector of one seed: (input_duty per phase, table, 50 % code per phase).

    The model holds one table for all four phases, so the table takes the
    mean gain and each phase's input duty is set where that phase crosses
    50 %, which keeps the searches right where they end.
    """
    table = np.asarray(table, dtype=float)
    mean_gain = float(np.mean([gain for _, gain in fits]))
    halves, inputs = [], []
    for offset, gain in fits:
        added = (0.5 - offset) * PERIOD / gain
        halves.append(code_at(table, added))
        inputs.append(offset + (gain - mean_gain) * added / PERIOD)
    return inputs, mean_gain * table, halves


# ---------------------------------------------------------------- logic on the model
def seed_parameters(path, env, corrector, trips, nominal, seed):
    inputs, table, _ = corrector
    blocks = {"vdd": env["vdd"], "input_duty": inputs, "dcc_added_high": table, **STANDIN_DAC,
              **RIPPLE_OFF}
    sense = {"sense_tau": nominal["sense_tau"],
             "cmp_trip0": [trips[(seed, phase)][0] for phase in range(PHASES)],
             "cmp_trip1": [trips[(seed, phase)][1] for phase in range(PHASES)]}
    title = (f"dcc seed {seed} at {env['corner']}: corrector and comparators of the seed, "
             "a stand-in DAC and channel, supply ripple off")
    return block_runs.write_parameters(path, blocks, sense, title)


# ---------------------------------------------------------------- nominal blocks
def nominal_blocks(env):
    """Clock load and the sense's time constant, without mismatch."""
    block_runs.prepare(env)
    load = block_runs.measure_clock_load(env)
    load["phase_flops"] = SLICES * load["slice_flop_load"]
    found = {"load": load}
    found["sense_tau"] = comparator_runs.sense_tau(env, env["workdir"] / "tau")
    return found


# ---------------------------------------------------------------- seeds
def run_seeds(env, nominal, seeds, v_on):
    workdir = env["workdir"]
    vdd = env["vdd"]
    flat = flat_part(env["cells"])
    weights = mismatch.lane_weights(ROOT / "build" / "spice" / "tx_lane.spice",
                                    ROOT / "build" / "spice" / "slice.spice")
    load = nominal["load"]
    seconds = {}
    for name in ("duty", "trip", "windows"):
        (workdir / name).mkdir(exist_ok=True)
        write_nets(env, workdir / name)

    steps = []

    # corrector duty, nominal and per seed
    outputs = duty_outputs(seeds)
    (workdir / "duty" / "dcc_duty.dat").unlink(missing_ok=True)
    _, seconds["duty"], step = run_deck(env, workdir / "duty", "dcc_duty", lambda step: write_duty(
        env, workdir / "duty", flat, seeds, load, step))
    steps.append(step)
    duty = read_duty(workdir / "duty", vdd, seeds, outputs)
    table, measured, code0_duties = nominal_table(duty)
    half, _ = block_runs.code_for_half(np.mean(code0_duties), table)

    # nominal windows at the nominal 50 % code, with and without skew
    plain = windows_part(flat, None)
    data, seconds["nominal"], step = run_windows(env, workdir / "windows", plain, (half,) * PHASES,
                                                 load, weights, stop=NOMINAL_STOP)
    steps.append(step)
    widths = window_widths(data, v_on)
    bias = load_bias(whole_phase_highs(data, vdd), code0_duties, table, half)
    data, seconds["skew"], step = run_windows(env, workdir / "windows", plain, (half,) * PHASES,
                                              load, weights, SKEW)
    steps.append(step)
    skewed = window_widths(data, v_on)

    # trip points
    trips, raw, seconds["trip"], step = measure_trips(env, workdir / "trip", flat, seeds)
    steps.append(step)

    # the logic's searches on the model
    before = benchdeck.cpu_seconds()
    image = model_runs.compile_testbench(workdir / "icarus")
    results = {}
    for seed in seeds:
        corrector = seed_corrector(seed_fit(duty, seed, table, bias), table)
        params = seed_parameters(workdir / f"model_params_seed{seed:02d}.txt", env, corrector,
                                 trips, nominal, seed)
        bringup = model_runs.run_bringup(image, params, workdir / f"bringup_seed{seed:02d}")
        results[seed] = {"corrector": corrector, "bringup": bringup}
    seconds["logic"] = benchdeck.cpu_seconds() - before

    # windows at the loaded codes
    seconds["windows"] = 0.0
    for seed in seeds:
        data, spent, step = run_windows(env, workdir / "windows", windows_part(flat, seed),
                                        results[seed]["bringup"]["codes"], load, weights)
        results[seed].update(widths=window_widths(data, v_on), highs=phase_highs(data, vdd))
        seconds["windows"] += spent
        steps.append(step)

    offsets = np.concatenate([mismatch.draw(flat.devices, seed) for seed in seeds])
    return {"flat": flat, "table": table, "measured": measured, "code0_duties": code0_duties,
            "half": half, "bias": bias, "nominal_widths": widths, "skewed": skewed,
            "trips": trips, "raw": raw, "results": results, "seconds": seconds,
            "fallbacks": sum(step != MAX_STEP for step in steps),
            "sigma": mismatch.one_fin_sigma(flat.devices * len(seeds), offsets)}


# ---------------------------------------------------------------- figures
def corrector_figures(table, measured, code0_duties):
    code0_duty = float(np.mean(code0_duties))
    step, step_code = worst_step(measured)
    half, inside = block_runs.code_for_half(code0_duty, table)
    figures = {
        "input_duty_code0_pct":  f"{code0_duty * 100:.3f}",
        "duty_code127_pct":      f"{(code0_duty + table[-1] / PERIOD) * 100:.3f}",
        "range_ps":              f"{table[-1] * 1e12:.2f}",
        "step_max_ps":           f"{step * 1e12:.3f}",
        "step_max_from_code":    f"{step_code}",
        "code_for_half":         f"{half}",
        "half_in_range":         f"{int(inside)}",
    }
    for duty in HEADROOM_DUTIES:
        figures[f"headroom_{round(duty * 100)}pct_codes"] = f"{headroom(table, code0_duty, duty):.1f}"
    return figures


def seed_figures(seed, result, trips, vdd):
    bringup, widths, highs = result["bringup"], result["widths"], result["highs"]
    prefix = f"seed{seed:02d}"
    lines = {}
    for phase in range(PHASES):
        lines[f"{prefix}_code_chop0_{phase}"] = f"{bringup[f'code_chop0_{phase}']}"
        lines[f"{prefix}_code_chop1_{phase}"] = f"{bringup[f'code_chop1_{phase}']}"
        lines[f"{prefix}_code_loaded_{phase}"] = f"{bringup[f'loaded_{phase}']}"
        lines[f"{prefix}_code_half_{phase}"] = f"{result['corrector'][2][phase]:.2f}"
        lines[f"{prefix}_trip_chop0_mv_{phase}"] = f"{trips[(seed, phase)][0] * 1e3:.3f}"
        lines[f"{prefix}_trip_chop1_mv_{phase}"] = f"{trips[(seed, phase)][1] * 1e3:.3f}"
        lines[f"{prefix}_residual_duty_ps_{phase}"] = f"{(highs[phase] - PERIOD / 2) * 1e12:.3f}"
    lines[f"{prefix}_flags"] = f"{bringup['flags']}"
    lines[f"{prefix}_done"] = f"{bringup['done']}"
    lines[f"{prefix}_bringup_word_clocks"] = f"{bringup['bringup_word_clocks']}"
    lines[f"{prefix}_width_min_ps"] = f"{min(widths.values()) * 1e12:.3f}"
    lines[f"{prefix}_width_max_ps"] = f"{max(widths.values()) * 1e12:.3f}"
    lines[f"{prefix}_ui_spread_ps"] = f"{measure.ui_spread(list(widths.values()), IDEAL_UI) * 1e12:.3f}"
    return lines


def worst_seed(spreads):
    """The seed of the largest spread; the lowest seed of equals."""
    if not spreads:
        raise BenchError("no seed to judge")
    return max(sorted(spreads), key=lambda seed: spreads[seed])


def summary_figures(found, seeds):
    results = found["results"]
    spreads = {seed: measure.ui_spread(list(results[seed]["widths"].values()), IDEAL_UI)
               for seed in seeds}
    worst = worst_seed(spreads)
    residuals = [abs(result["highs"][phase] - PERIOD / 2) for result in results.values()
                 for phase in range(PHASES)]
    first = seeds[0]
    reference = found["nominal_widths"]
    figures = {f"load_bias_ps_{phase}": f"{found['bias'][phase] * 1e12:.3f}"
               for phase in range(PHASES)}
    figures.update({
        "ui_spread_ps":             f"{spreads[worst] * 1e12:.3f}",
        "ui_spread_worst_seed":     f"{worst}",
        "seeds":                    f"{len(seeds)}",
        "windows_per_seed":         f"{len(results[first]['widths'])}",
        "flagged_seeds":            f"{sum(result['bringup']['flags'] != 0 for result in results.values())}",
        "residual_duty_max_ps":     f"{max(residuals) * 1e12:.3f}",
        "cmp_raw_chop0_v":          f"{found['raw'][0]:.3f}",
        "cmp_raw_chop1_v":          f"{found['raw'][1]:.3f}",
        "nominal_code":             f"{found['half']}",
        "nominal_ui_spread_ps":     f"{measure.ui_spread(list(reference.values()), IDEAL_UI) * 1e12:.3f}",
        "skew_ps":                  f"{SKEW * 1e12:g}",
        "skew_phase":               f"{SKEW_PHASE}",
        "skew_ui_spread_ps":        f"{measure.ui_spread(list(found['skewed'].values()), IDEAL_UI) * 1e12:.3f}",
        "skew_lane_opened_change_ps":
            f"{lane_change(found['skewed'], reference, SKEW_PHASE) * 1e12:.3f}",
        "skew_lane_closed_change_ps":
            f"{lane_change(found['skewed'], reference, (SKEW_PHASE + 1) % PHASES) * 1e12:.3f}",
        "runs_at_fallback_step":    f"{found['fallbacks']}",
        "devices_per_seed":         f"{len(found['flat'].devices)}",
        "offset_sigma_1fin_mv":     f"{found['sigma'] * 1e3:.2f}",
    })
    return figures


# ---------------------------------------------------------------- main
def main():
    env = benchdeck.environment()
    seeds = list(SEEDS)
    before = benchdeck.cpu_seconds()
    v_on = switch_on.v_on(env)
    print(f"v_on_v = {v_on:.3f}")
    nominal = nominal_blocks(env)
    blocks_seconds = benchdeck.cpu_seconds() - before
    found = run_seeds(env, nominal, seeds, v_on)

    for name, value in corrector_figures(found["table"], found["measured"],
                                         found["code0_duties"]).items():
        print(f"{name} = {value}")
    for seed in seeds:
        for name, value in seed_figures(seed, found["results"][seed], found["trips"],
                                        env["vdd"]).items():
            print(f"{name} = {value}")
    for name, value in summary_figures(found, seeds).items():
        print(f"{name} = {value}")
    print(f"cpu_seconds_blocks = {blocks_seconds:.1f}")
    for name, value in found["seconds"].items():
        print(f"cpu_seconds_{name} = {value:.1f}")
    print(f"cpu_seconds = {benchdeck.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, measure.MeasureError, mismatch.MismatchError, block_runs.BlockError,
            model_runs.ModelBenchError, kitcells.KitCellError, OSError, ValueError) as error:
        print(f"dcc.py: {error}", file=sys.stderr)
        sys.exit(1)
