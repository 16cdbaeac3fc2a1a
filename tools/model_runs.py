# ----------------------------------------------------------------------------
# model_runs.py  Lane model trained at a corner: taps, bring-up, eye
# ----------------------------------------------------------------------------
"""Training of the lane model at one corner.

run_corner() gives the parameter file, taps, corrector codes, psel and level
map found on the model, and logic_stream() the logic's own d[23:0] with
those settings.
"""

import math
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

import benchdeck
import block_runs
import comparator_runs
import level_trim
import measure
import model_eye
import model_params
import stimulus
from logic_runs import ICARUS_FLAGS, ICARUS_SENSITIVITY_NOTE, RTL

ROOT = Path(__file__).resolve().parent.parent

# ---------------------------------------------------------------- run settings
UI               = benchdeck.UI
PERIOD           = benchdeck.CYCLE
RESET_LEVELS     = stimulus.LEVELS_SPAN30      # the level registers' reset map
TIMEOUT_CLOCKS   = 8192                        # word clocks, the timeout register's reset value
TESTBENCH        = "tb_model_lane"
SOURCES          = ([ROOT / "rtl" / f"{name}.sv" for name in RTL]
                    + [ROOT / "tb" / "logic_driver.sv", ROOT / "model" / "tx_model.sv",
                       ROOT / "tb" / "driven_logic.sv", ROOT / "tb" / "logic_on_model.sv",
                       ROOT / "tb" / f"{TESTBENCH}.sv"])

# Logic timing in clk edges from the first edge on which the logic runs. The
# model's ck_logic rises 20 ps after each ck0, and the testbench releases
# rst_n so that edge 0 is the model's twelfth rising ck_logic.
D_EDGE           = 9                           # symbols 4g..4g+3 reach d on edge 9 + g
CK_LOGIC_DELAY   = 20e-12
FIRST_EDGE_TIME  = 11 * PERIOD + CK_LOGIC_DELAY
FORCED_EDGE      = 160                         # past the rebuild after the last setting write
BRINGUP_EDGE     = 1600                        # past bring-up from reset (1092 edges at settle 16)

# Eye runs. The step response lasts 51 UI, so the first 16 cycles recorded
# are history only, and the last 12 cover the channel delay after the eye.
# 33 cycles leave at least 127 symbols, a whole PRBS7 period, in the eye.
EYE_HISTORY      = 16
EYE_CYCLES       = 33
EYE_TAIL         = 12
EYE_LEAD         = 4                           # UI of wave ahead of the first slot sampled
EYE_STEP_PS      = 1                           # far-end samples of the eye
CHECK_STEP_PS    = 25                          # the model's own far end, to check the sum
FAR_TOLERANCE    = 1e-9                        # V, the sum against the model's far end
PRBS7_SYMBOLS    = 127
TAP_OFFSETS      = ((0, 0), (0, -4), (0, 4), (-2, 0), (2, 0))   # (pre, post) in 1/128

# The comparator bench bisects the trip from +-50 mV in 11 steps. Without
# mismatch the trip lies within a few hundred microvolts, so the model bench
# starts at +-50/32 mV, skips five halvings and tries the same last five
# differences, which give the same trip. A trip outside that span fails.
TRIP_SKIPPED     = 5
TRIP_SPAN        = comparator_runs.TRIP_SPAN / 2 ** TRIP_SKIPPED
TRIP_STEPS       = comparator_runs.TRIP_STEPS - TRIP_SKIPPED

COMPARATOR_NOTE  = ("the four phases share one comparator's figures: on the schematic there "
                    "is no mismatch, and every phase's sense and comparator are the same cells")


class ModelBenchError(Exception):
    pass


# ---------------------------------------------------------------- parameters
def comparator_parameters(env, folder):
    """sense_tau and both chopped trip points, one comparator on the transistors.

    The four phases get the same figures, because on the schematic there is
    no mismatch between their senses and comparators.
    """
    folder = Path(folder)
    trips = comparator_runs.trip_points(env, folder / "trip", span=TRIP_SPAN,
                                        steps=TRIP_STEPS)[comparator_runs.BENCH_COMPARATOR.name]
    tau = comparator_runs.sense_tau(env, folder / "tau")
    return {"sense_tau": tau, "cmp_trip0": [trips[0]] * 4, "cmp_trip1": [trips[1]] * 4}


def write_model_parameters(env):
    """Block runs and comparator at env's corner, then the parameter file in the run folder."""
    blocks = block_runs.run_blocks(env)
    before = benchdeck.cpu_seconds()
    sense = comparator_parameters(env, env["workdir"] / "comparator")
    blocks["cpu_comparator"] = benchdeck.cpu_seconds() - before
    path = block_runs.write_parameters(env["workdir"] / "model_params.txt", blocks, sense,
                                       title=f"lane model at {env['corner']}, {COMPARATOR_NOTE}")
    return path, blocks, sense


# ---------------------------------------------------------------- taps
def pulse_cursors(step, step_dt, ui=UI):
    """Cursors h[-1], h[0], h[1], h[2] of the one-UI pulse, h[0] at the pulse's peak.

    The pulse is the step less a copy delayed by one UI. The step must hold a
    whole number of samples a UI and reach two UI past the peak.
    """
    step = np.asarray(step, dtype=float)
    shift = int(round(ui / step_dt))
    if shift < 1 or abs(shift * step_dt - ui) > 1e-3 * step_dt:
        raise ModelBenchError(f"a UI of {ui:.4g} s is not a whole number of {step_dt:.4g} s samples")
    if step.size < 4 * shift or not np.all(np.isfinite(step)):
        raise ModelBenchError("the step response is shorter than four UI or not finite")
    pulse = step.copy()
    pulse[shift:] -= step[:-shift]
    peak = int(np.argmax(pulse))
    if pulse[peak] <= 0:
        raise ModelBenchError("the pulse response has no positive peak")
    if peak < shift or peak + 2 * shift >= step.size:
        raise ModelBenchError("the pulse peak lies within a UI of the start or two UI of the end")
    return tuple(float(pulse[peak + k * shift]) for k in (-1, 0, 1, 2))


def first_taps(params):
    """Integer taps from the zero-forcing solution on the model's pulse."""
    cursors = pulse_cursors(params["step"], params["step_dt"])
    return stimulus.quantise_taps(stimulus.ffe_taps(cursors)), cursors


def nearby_taps(taps, offsets=TAP_OFFSETS):
    """Tap sets around taps, with pre and post moved by offsets and main taking up the difference.

    main keeps |pre| + main + |post| where it was, up to 127. Sets outside
    the 8-bit range or with main not positive are left out, and so are
    repeats.
    """
    pre, main, post = (int(tap) for tap in taps)
    sets = []
    for move_pre, move_post in offsets:
        new_pre, new_post = pre + move_pre, post + move_post
        new_main = min(main - (abs(new_pre) - abs(pre)) - (abs(new_post) - abs(post)),
                       stimulus.TAP_MAX)
        candidate = (new_pre, new_main, new_post)
        in_range = all(stimulus.TAP_MIN <= tap <= stimulus.TAP_MAX for tap in candidate)
        if in_range and new_main > 0 and candidate not in sets:
            sets.append(candidate)
    return sets


def best_taps(results):
    """The tap set of the largest smallest eye height; the first of equals.

    results is a list of (taps, eye) with eye a dict holding height_min.
    """
    if not results:
        raise ModelBenchError("no tap set was measured")
    heights = [eye["height_min"] for _, eye in results]
    if not all(math.isfinite(height) for height in heights):
        raise ModelBenchError(f"an eye height is not finite: {heights}")
    return results[int(np.argmax(heights))]


# ---------------------------------------------------------------- Icarus
def compile_testbench(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    missing = [str(path) for path in SOURCES if not path.is_file()]
    if missing:
        raise ModelBenchError(f"missing sources: {', '.join(missing)}")
    image = folder / f"{TESTBENCH}.vvp"
    done = subprocess.run(["iverilog", *ICARUS_FLAGS, "-s", TESTBENCH, "-o", str(image),
                           *map(str, SOURCES)], capture_output=True, text=True)
    (folder / f"{TESTBENCH}.compile.log").write_text(done.stdout + done.stderr)
    messages = [line for line in (done.stdout + done.stderr).splitlines()
                if line.strip() and ICARUS_SENSITIVITY_NOTE not in line]
    if done.returncode != 0 or messages:
        raise ModelBenchError(f"iverilog {TESTBENCH} exited {done.returncode}:\n" + "\n".join(messages))
    return image


FIGURE = re.compile(r"^(\w+) = (-?\d+)$")
SHORTEST_WINDOW = re.compile(r"^model_shortest_window_ui = (\d+\.\d+)$", re.MULTILINE)


def read_figures(text, required, label):
    """Integer figures printed as "name = value"; every required name exactly once."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            if match[1] in figures:
                raise ModelBenchError(f"{label} printed {match[1]} twice")
            figures[match[1]] = int(match[2])
    absent = [name for name in required if name not in figures]
    if absent:
        raise ModelBenchError(f"{label} printed no {', '.join(absent)}")
    return figures


def simulate(image, folder, plusargs, required):
    """Run the testbench in folder; its figures, or an error for a failed run.

    The model only counts windows under half a UI, and any such window is an
    error here, as the lane's figures assume none.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    done = subprocess.run(["vvp", "-n", str(image), *plusargs], cwd=folder,
                          capture_output=True, text=True)
    text = done.stdout + done.stderr
    (folder / "sim.log").write_text(text)
    if done.returncode != 0 or "FATAL" in text:
        raise ModelBenchError(f"vvp exited {done.returncode} in {folder}:\n{text[-2000:]}")
    figures = read_figures(text, list(required) + ["tb_model_lane_end", "model_narrow_windows"],
                           folder.name)
    shortest = SHORTEST_WINDOW.findall(text)
    if len(shortest) != 1:
        raise ModelBenchError(f"{folder.name} printed model_shortest_window_ui {len(shortest)} times")
    figures["model_shortest_window_ui"] = float(shortest[0])
    if figures["model_narrow_windows"]:
        raise ModelBenchError(f"{folder.name}: the model counted {figures['model_narrow_windows']} "
                              f"windows under half a UI, the shortest {shortest[0]} UI")
    return figures


# ---------------------------------------------------------------- bring-up
BRINGUP_FIGURES = (["done", "fail", "status_done", "status_fail", "flags", "bringup_time",
                    "word_clocks_counted"]
                   + [f"code_chop{chop}_{phase}" for chop in (0, 1) for phase in range(4)]
                   + [f"loaded_{phase}" for phase in range(4)])


def bringup_word_clocks(done, fail, flags, word_clocks, timeout=TIMEOUT_CLOCKS):
    """The bring-up figure: the time when done with no flag, else the time-out.

    A loop that ends flagged, a fail, or a run that ended neither done nor
    failed (the time-out passed) reads the time-out. Outputs that contradict
    each other are refused.
    """
    if done not in (0, 1) or fail not in (0, 1) or not 0 <= flags <= 15:
        raise ModelBenchError(f"status out of range: done {done}, fail {fail}, flags {flags}")
    if done and fail:
        raise ModelBenchError("bring-up reads done and fail together")
    if done and not flags and 0 < word_clocks < timeout:
        return word_clocks
    if done and not flags:
        raise ModelBenchError(f"bring-up reads done after {word_clocks} word clocks, "
                              f"outside 1 to {timeout - 1}")
    return timeout


def run_bringup(image, params, folder, plusargs=()):
    """Bring-up of the logic from reset on the model; the status, codes and figure."""
    figures = simulate(image, folder, ["+mode=bringup", f"+model_params={Path(params).resolve()}",
                                       *plusargs], BRINGUP_FIGURES)
    if (figures["done"], figures["fail"]) != (figures["status_done"], figures["status_fail"]):
        raise ModelBenchError(f"done and fail outputs differ from the status register: {figures}")
    figures["bringup_word_clocks"] = bringup_word_clocks(
        figures["done"], figures["fail"], figures["flags"], figures["bringup_time"])
    figures["codes"] = tuple(figures[f"loaded_{phase}"] for phase in range(4))
    return figures


# ---------------------------------------------------------------- logic stream
@dataclass
class Stream:
    """d[23:0] of the logic, one value per 2 GHz cycle.

    frames[k] is cycle first_cycle + k, where cycle c carries PRBS7 symbols
    4c to 4c+3 on the lanes that the alignment does not delay, as in
    stimulus.logic_d. first_time is the model's ck_logic edge (s) on which
    frames[0] leaves the logic, codes the corrector codes on dcc0..3 and
    shortest_window the model's shortest window of the run (UI).
    """
    frames: list
    first_cycle: int
    first_time: float
    codes: tuple
    done: int
    fail: int
    shortest_window: float


def read_stream(path, cycles):
    """d values of a stream file, six hex digits a line, exactly cycles lines."""
    path = Path(path)
    if not path.is_file():
        raise ModelBenchError(f"no stream file {path}")
    lines = path.read_text().split()
    if len(lines) != cycles:
        raise ModelBenchError(f"{path} holds {len(lines)} values, {cycles} expected")
    frames = []
    for number, line in enumerate(lines, start=1):
        if not re.fullmatch(r"[0-9a-fA-F]{6}", line):
            raise ModelBenchError(f"{path} line {number} is not a known 24-bit value: {line!r}")
        frames.append(int(line, 16))
    return frames


def stream_plusargs(taps, psel, levels, dcc_codes):
    args = [f"+psel={psel}", f"+tap_pre={taps[0]}", f"+tap_main={taps[1]}", f"+tap_post={taps[2]}"]
    args += [f"+level{k}={level}" for k, level in enumerate(levels)]
    if dcc_codes is None:
        return args + ["+force=0"]
    return args + ["+force=1"] + [f"+code{k}={code}" for k, code in enumerate(dcc_codes)]


def logic_stream(folder, params, taps, psel, cycles, levels=RESET_LEVELS, dcc_codes=None,
                 wave=None, image=None, steps=None):
    """The logic's d[23:0] for cycles 2 GHz cycles, PRBS7 source, on the model in Icarus.

    The logic is reset, then psel, the corrector codes with dcc_force (when
    dcc_codes is given), the level map and the taps are written. With
    dcc_codes None the logic's own bring-up on the model sets the codes,
    and the stream starts only after it has ended in done. wave is None or
    (path, start_s, stop_s, step_ps) for the model's wave file, and steps
    None or the path of its steps file. Returns a Stream.
    """
    folder = Path(folder)
    _check_settings(taps, psel, levels, dcc_codes)
    if cycles < 1:
        raise ModelBenchError(f"{cycles} cycles asked for")
    if image is None:
        image = compile_testbench(folder)
    edge = FORCED_EDGE if dcc_codes is not None else BRINGUP_EDGE
    plusargs = ["+mode=stream", f"+model_params={Path(params).resolve()}", "+stream=stream.hex",
                f"+record_edge={edge}", f"+cycles={cycles}"]
    plusargs += stream_plusargs(taps, psel, levels, dcc_codes)
    if wave is not None:
        path, start, stop, step = wave
        plusargs += [f"+model_wave={path}", f"+model_wave_start={start:.6e}",
                     f"+model_wave_stop={stop:.6e}", f"+model_wave_step_ps={step}"]
    if steps is not None:
        plusargs += [f"+model_steps={steps}"]
    required = ["first_edge", "first_edge_ps", "done_at_first_edge", "fail_at_first_edge",
                "stream_cycles"] + [f"stream_code{k}" for k in range(4)]
    figures = simulate(image, folder, plusargs, required)

    expected_time = FIRST_EDGE_TIME + edge * PERIOD
    if figures["first_edge"] != edge or abs(figures["first_edge_ps"] * 1e-12 - expected_time) > 1e-12:
        raise ModelBenchError(f"the stream starts on edge {figures['first_edge']} at "
                              f"{figures['first_edge_ps']} ps, not edge {edge} at "
                              f"{expected_time * 1e12:.0f} ps")
    codes = tuple(figures[f"stream_code{k}"] for k in range(4))
    if dcc_codes is not None and codes != tuple(dcc_codes):
        raise ModelBenchError(f"forced codes {tuple(dcc_codes)} read {codes} on dcc0..3")
    if dcc_codes is None and not figures["done_at_first_edge"]:
        raise ModelBenchError(f"bring-up on the model had not ended in done by edge {edge}")
    return Stream(read_stream(folder / "stream.hex", cycles), edge - D_EDGE, expected_time, codes,
                  figures["done_at_first_edge"], figures["fail_at_first_edge"],
                  figures["model_shortest_window_ui"])


def _check_settings(taps, psel, levels, dcc_codes):
    if len(taps) != 3 or any(int(tap) != tap or not -128 <= tap <= 127 for tap in taps):
        raise ModelBenchError(f"taps {taps} are not three 8-bit signed integers")
    if psel not in range(4):
        raise ModelBenchError(f"psel {psel} outside 0..3")
    if len(levels) != 4 or any(int(level) != level or not 0 <= level <= 31 for level in levels):
        raise ModelBenchError(f"level map {levels} is not four codes 0..31")
    if dcc_codes is not None and (len(dcc_codes) != 4
                                  or any(int(code) != code or not 0 <= code <= 127
                                         for code in dcc_codes)):
        raise ModelBenchError(f"corrector codes {dcc_codes} are not four codes 0..127")


# ---------------------------------------------------------------- model eye
def symbol_slot(edge_time, lane, psel):
    """Window slot of lane `lane` of the d value that leaves the logic at edge_time (s).

    The first retime samples on phase psel, in the same frame unless psel
    is 0, and lane i of frame n leaves in frame n + 1 - a(i).
    """
    frame = int(round((edge_time - CK_LOGIC_DELAY) / PERIOD))
    if abs(frame * PERIOD + CK_LOGIC_DELAY - edge_time) > 1e-15:
        raise ModelBenchError(f"{edge_time:.6e} s is not a ck_logic edge")
    if psel == 0:
        frame += 1
    advance = math.floor((lane + 2 - psel - 0.5) / 4)
    return 4 * (frame + 1 - advance) + lane


def step_delay(params):
    """Time (s) at which the far-end step reaches half its final value."""
    step = np.asarray(params["step"], dtype=float)
    crossing = measure.crossings(np.arange(step.size) * params["step_dt"], step, step[-1] / 2, +1,
                                 on_level="below")
    if len(crossing) == 0:
        raise ModelBenchError("the far-end step never reaches half its final value")
    return float(crossing[0])


def far_wave(folder, params, start, stop):
    """Times on the eye's grid from start to stop and the far end there, from the steps file.

    The model's own far end, written every CHECK_STEP_PS, must agree with
    the sum to FAR_TOLERANCE.
    """
    folder = Path(folder)
    initial, step_times, step_sizes = model_eye.read_steps(folder / "steps.txt")
    first = math.ceil(start * 1e12 / EYE_STEP_PS - 1e-6)
    last = math.floor(stop * 1e12 / EYE_STEP_PS + 1e-6)
    times = np.arange(first, last + 1) * EYE_STEP_PS * 1e-12
    far = model_eye.far_from_steps(times, initial, step_times, step_sizes, params["step"],
                                   params["step_dt"])

    check = measure.read_wrdata(folder / "model_wave.txt", ["v_far", "v_near"])
    expected = (math.floor(stop * 1e12 / CHECK_STEP_PS + 1e-6)
                - math.ceil(start * 1e12 / CHECK_STEP_PS - 1e-6) + 1)
    if (check["time"].size != expected or check["time"][0] < times[0]
            or check["time"][-1] > times[-1]):
        raise ModelBenchError(f"the model's wave file holds {check['time'].size} points, not "
                              f"the {expected} every {CHECK_STEP_PS} ps inside the eye's span")
    summed = model_eye.far_from_steps(check["time"], initial, step_times, step_sizes,
                                      params["step"], params["step_dt"])
    error = float(np.max(np.abs(summed - check["v_far"])))
    if not error <= FAR_TOLERANCE:
        raise ModelBenchError(f"the far end summed from the steps differs from the model's "
                              f"by {error * 1e3:.3g} mV")
    np.savetxt(folder / "wave.txt", np.column_stack([times, far]), fmt="%.12e %.9e",
               header="time_s v_far", comments="")
    return times, far


@dataclass
class EyeFrame:
    """Timing and symbols of an eye run on the model with forced codes.

    sent[m] is the symbol expected in slot m from t_first (s), the wave file
    spans start to stop (s), and the eye skips the first `skip` slots.
    """
    cycles: int
    bits: list
    sent: list
    t_first: float
    start: float
    stop: float
    skip: int


def eye_frame(params, psel):
    cycles = EYE_HISTORY + EYE_CYCLES + EYE_TAIL
    first_time = FIRST_EDGE_TIME + FORCED_EDGE * PERIOD
    first_symbol = 4 * (FORCED_EDGE - D_EDGE)
    delay = math.floor(step_delay(params) / UI) * UI
    t_first = symbol_slot(first_time, 0, psel) * UI + delay
    start = t_first + (4 * EYE_HISTORY - EYE_LEAD) * UI
    stop = t_first + 4 * (EYE_HISTORY + EYE_CYCLES) * UI
    bits = stimulus.prbs7(2 * (first_symbol + 4 * cycles))
    sent = stimulus.gray_encode(bits)[first_symbol:]
    return EyeFrame(cycles, bits, sent, t_first, start, stop, 4 * EYE_HISTORY)


def eye_on_model(folder, image, params_path, params, taps, psel, levels, dcc_codes):
    """The model's far-end eye for one tap set, with the corrector codes forced.

    Icarus spends most of a run summing the far end at every point of a
    dense wave file, so the model writes its level steps and its far end
    every CHECK_STEP_PS only, and the eye's wave is summed here from the
    steps and checked against the model's far end.
    """
    folder = Path(folder)
    frame = eye_frame(params, psel)
    cycles = frame.cycles
    stream = logic_stream(folder, params_path, taps, psel, cycles, levels, dcc_codes,
                          wave=("model_wave.txt", frame.start, frame.stop, CHECK_STEP_PS),
                          image=image, steps="steps.txt")

    check, _ = stimulus.reference_frames(stream.first_cycle, cycles, psel, levels, taps)
    if stream.frames != check:
        raise ModelBenchError("the logic's d differs from the PRBS7, Gray and FFE reference")
    times, far = far_wave(folder, params, frame.start, frame.stop)
    eye = model_eye.eye_1e12(times, far, frame.sent, UI, frame.t_first, frame.skip)
    if eye["slots"] < PRBS7_SYMBOLS:
        raise ModelBenchError(f"the eye holds {eye['slots']} symbols, less than a PRBS7 period")
    eye["shortest_window_ui"] = stream.shortest_window
    return eye


# ---------------------------------------------------------------- corner
@dataclass
class Training:
    """What the model bench found at a corner, for the lane bench."""
    params: Path
    taps: tuple
    dcc_codes: tuple
    psel: int
    levels: tuple
    bringup: dict = field(default_factory=dict)
    eye: dict = field(default_factory=dict)
    candidates: list = field(default_factory=list)
    cursors: tuple = ()
    blocks: dict = field(default_factory=dict)
    sense: dict = field(default_factory=dict)
    image: Path = None
    shortest_window: float = None
    rippled_eye: dict = None


def run_corner(env, psel):
    """Block runs, parameter file, level-map trim, bring-up and tap choice on the model."""
    workdir = env["workdir"]
    params_path, blocks, sense = write_model_parameters(env)
    params = model_params.read(params_path)
    steady_path = workdir / "model_params_steady.txt"
    steady = model_params.write(steady_path, model_params.without_ripple(params),
                                comment=f"lane model at {env['corner']} on a steady supply")
    try:
        trim = level_trim.trim(params["dac_level"])
    except level_trim.TrimError as error:
        raise ModelBenchError(f"level-map trim: {error}") from error
    levels = trim.level_map
    blocks["trim"] = trim
    before = benchdeck.cpu_seconds()
    image = compile_testbench(workdir / "icarus")

    bringup = run_bringup(image, params_path, workdir / "bringup")
    codes = bringup["codes"]

    # A lane whose loops did not end done has no codes to choose taps on. The
    # taps are chosen on a steady supply, the lane bench's condition, and the
    # kept set runs once more with the ripple for the estimate at 1e-12.
    taps, cursors = first_taps(params)
    candidates = []
    chosen, eye, rippled = taps, None, None
    if bringup["bringup_word_clocks"] < TIMEOUT_CLOCKS:
        for index, candidate in enumerate(nearby_taps(taps)):
            found = eye_on_model(workdir / f"taps{index}", image, steady_path, steady, candidate,
                                 psel, levels, codes)
            candidates.append((candidate, found))
        chosen, eye = best_taps(candidates)
        rippled = eye_on_model(workdir / "rippled", image, params_path, params, chosen, psel,
                               levels, codes)
    blocks["cpu_icarus"] = benchdeck.cpu_seconds() - before
    eyes = [found for _, found in candidates] + ([rippled] if rippled else [])
    shortest = min([bringup["model_shortest_window_ui"]]
                   + [found["shortest_window_ui"] for found in eyes])
    return Training(params_path, chosen, codes, psel, tuple(levels), bringup, eye, candidates,
                    cursors, blocks, sense, image, shortest, rippled)

