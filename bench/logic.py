#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# logic.py  Self-checking logic bench and reset test in Icarus
# ----------------------------------------------------------------------------

import math
import os
import random
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import model_params  # noqa: E402
import stimulus  # noqa: E402
from benchdeck import cpu_seconds  # noqa: E402
from logic_runs import (CODES, CORRECTOR_STEP_SS, ICARUS_FLAGS,  # noqa: E402
                        ICARUS_SENSITIVITY_NOTE, PERIOD, PHASES, RTL, SENSE_TAU_SS, TESTBENCHES, UI,
                        BenchError, model_parameters, simulate, stopped_figures)

# ---------------------------------------------------------------- logic timing
# Clk edges counted from the first edge on which the logic runs after reset
FIRST_CAPTURE  = 1                # word n is taken on edge 1 + 4n
LOOKUP_EDGE    = 7                # symbols 4g..4g+3 are looked up on edge 7 + g
D_EDGE         = 9                # and reach d on edge 9 + g
REBUILD_START  = 1                # a rebuild starts the edge after its register write
REBUILD_EDGES  = 70               # look-ups on the 70 edges after a rebuild starts give code 16
IDLE_CODE      = stimulus.MID_CODE

# ---------------------------------------------------------------- register map
ADDR_TAP_POST  = 6
ADDR_PSEL      = 7
ADDR_SOURCE    = 8
ADDR_RESTART   = 22
RESET_SETTINGS = {0: 1, 1: 11, 2: 21, 3: 31, 4: 0, 5: 127, 6: 0, 7: 0, 8: 1}

WORD_SEED      = 7                # user words of each case come from this seed and its name


# ---------------------------------------------------------------- data cases
def setting_writes(first_edge, levels=None, taps=None, psel=None, source=None):
    """Register writes (edge, addr, data) of a setting, one a clk edge."""
    values = []
    if psel is not None:
        values.append((ADDR_PSEL, psel))
    if source is not None:
        values.append((ADDR_SOURCE, source))
    if levels is not None:
        values += list(enumerate(levels))
    if taps is not None:
        values += [(4 + k, tap & 0xFFFF) for k, tap in enumerate(taps)]
    return [(first_edge + k, addr, data) for k, (addr, data) in enumerate(values)]


def data_cases():
    channel_taps = stimulus.quantise_taps(stimulus.ffe_taps((0.08, 0.62, 0.24, 0.06)))
    during = [(400, 1, 9), (700, ADDR_TAP_POST, (-20) & 0xFFFF), (1000, ADDR_SOURCE, 0),
              (1200, ADDR_RESTART, 1)]
    return [
        {"name": "prbs_reset_settings", "cycles": 1200, "writes": []},
        {"name": "prbs_channel_taps_psel0", "cycles": 1200,
         "writes": setting_writes(1, (2, 12, 20, 29), channel_taps, psel=0)},
        {"name": "user_words_psel1", "cycles": 1200,
         "writes": setting_writes(1, (0, 10, 21, 31), (-6, 96, -26), psel=1, source=0)},
        {"name": "user_words_clamped_psel2", "cycles": 1200,
         "writes": setting_writes(1, (0, 9, 22, 31), (-40, 127, -60), psel=2, source=0)},
        {"name": "user_words_extreme_taps_psel0", "cycles": 1200,
         "writes": setting_writes(1, (31, 0, 17, 5), (-128, 127, -128), psel=0, source=0)},
        {"name": "writes_during_operation", "cycles": 1600,
         "writes": setting_writes(1, psel=3) + during},
    ]


def taps_of(settings):
    return tuple(((settings[addr] & 0xFF) ^ 0x80) - 0x80 for addr in (4, 5, 6))


def levels_of(settings):
    return tuple(settings[addr] & 0x1F for addr in range(4))


def expected_d(cycles, user_words, writes):
    """d on every edge from cycle 0, from the reference chain and the logic's timing.

    A level, tap or restart write on edge W starts a rebuild on edge W+1, so the
    look-ups on edges W+2 .. W+71 give code 16, and later look-ups use the
    table of the settings after W. The reset counts as a rebuild started on
    edge -1.
    """
    settings = dict(RESET_SETTINGS)
    history = []
    builds = [(-1, levels_of(settings), taps_of(settings))]
    for edge, addr, data in sorted(writes):
        if addr in settings:
            settings[addr] = data
        history.append((edge, dict(settings)))
        if addr <= ADDR_TAP_POST or (addr == ADDR_RESTART and data & 1):
            builds.append((edge + REBUILD_START, levels_of(settings), taps_of(settings)))
        if addr == ADDR_PSEL and edge >= D_EDGE:
            raise BenchError("a psel write must come before the first data reaches d")

    def setting_before(edge, addr):
        value = RESET_SETTINGS[addr]
        for write_edge, state in history:
            if write_edge < edge:
                value = state[addr]
        return value

    # symbol stream of the words taken
    word_count = cycles // 4 + 2
    if len(user_words) < word_count:
        raise BenchError(f"{len(user_words)} user words for {word_count} word clocks")
    prbs_words = stimulus.prbs7_words(word_count)
    symbols = []
    for n in range(word_count):
        prbs = setting_before(FIRST_CAPTURE + 4 * n, ADDR_SOURCE) & 1
        word = prbs_words[n] if prbs else user_words[n]
        symbols += stimulus.gray_encode(stimulus.word_bits([word]))

    # codes of each group, from the table in force at its look-up
    codes_by_build = [stimulus.ffe_codes_int(symbols, levels, taps) for _, levels, taps in builds]
    codes = []
    for group in range(len(symbols) // 4):
        edge = LOOKUP_EDGE + group
        if any(start < edge <= start + REBUILD_EDGES for start, _, _ in builds):
            codes += [IDLE_CODE] * 4
            continue
        latest = max(k for k, (start, _, _) in enumerate(builds) if start + REBUILD_EDGES < edge)
        codes += codes_by_build[latest][4 * group:4 * group + 4]

    psel = setting_before(cycles, ADDR_PSEL) & 3
    idle = stimulus.frame_value(stimulus.serialise([IDLE_CODE] * 4, 1)[0])
    frames = [stimulus.frame_value(frame) for frame in stimulus.serialise(codes, psel)]
    expected = [idle] * D_EDGE + frames
    if len(expected) < cycles:
        raise BenchError(f"the reference covers {len(expected)} cycles, not {cycles}")
    return expected[:cycles]


def write_data_case(case, folder):
    folder.mkdir(parents=True, exist_ok=True)
    generator = random.Random(f"{WORD_SEED}-{case['name']}")
    user_words = [generator.getrandbits(32) for _ in range(case["cycles"] // 4 + 2)]
    expected = expected_d(case["cycles"], user_words, case["writes"])
    edges = [edge for edge, _, _ in case["writes"]]
    if edges != sorted(set(edges)) or any(edge < 0 for edge in edges):
        raise BenchError(f"{case['name']}: writes must be on distinct edges in order, from edge 0")
    (folder / "words.hex").write_text("".join(f"{word:08x}\n" for word in user_words))
    (folder / "expected.hex").write_text("".join(f"{value:06x}\n" for value in expected))
    (folder / "writes.txt").write_text("".join(f"{edge} {addr} {data}\n"
                                               for edge, addr, data in case["writes"]))
    return [f"+cycles={case['cycles']}"]


# ---------------------------------------------------------------- bring-up cases
# Targets are the stand-in comparator's trip codes per phase, and offset moves
# them up with chop 0 and down with chop 1.
TARGETS = (37.4, 64.0, 90.7, 101.2)

BRINGUP_CASES = [
    {"name": "bringup_from_reset", "targets": TARGETS, "offset": 3.3, "force_check": 1},
    {"name": "bringup_offset_30_codes", "targets": (20.5, 45.0, 70.2, 110.0), "offset": 15.0,
     "restart": 1},
    {"name": "bringup_negative_offset_settle3", "targets": (12.8, 55.5, 83.1, 99.9), "offset": -4.6,
     "settle": 3, "restart": 1},
    {"name": "bringup_settle1", "targets": TARGETS, "offset": 7.0, "settle": 1, "restart": 1},
    {"name": "bringup_range_ends", "targets": (1.0, 126.6, 2.2, 125.0), "offset": 0.0, "restart": 1},
    {"name": "impossible_above_127", "targets": (37.4, 140.0, 90.7, 101.2), "offset": 2.0,
     "outcome": "flag"},
    {"name": "impossible_below_0", "targets": (37.4, 64.0, 90.7, -5.0), "offset": 2.0,
     "outcome": "flag"},
    {"name": "timeout", "targets": TARGETS, "offset": 3.3, "timeout": 150, "restart": 1,
     "outcome": "timeout"},
    # the time-out test is cleared for the first tick after a restart
    {"name": "timeout_one_word_clock", "targets": TARGETS, "offset": 3.3, "timeout": 1,
     "timeout_end": 2, "restart": 1, "outcome": "timeout"},
    {"name": "forced_during_search", "targets": TARGETS, "offset": 3.3, "force_at": 100,
     "outcome": "forced"},
]


def bringup_plusargs(case):
    args = [f"+target{phase}={target}" for phase, target in enumerate(case["targets"])]
    args.append(f"+offset={case['offset']}")
    for key in ("settle", "timeout", "timeout_end", "restart", "force_check", "force_at", "outcome"):
        if key in case:
            args.append(f"+{key}={case[key]}")
    return args


# ---------------------------------------------------------------- settled searches
def sense_difference(params, phase, code):
    duty = params["input_duty"][phase] + params["dcc_added_high"][code] / PERIOD
    return (2.0 * duty - 1.0) * params["vdd"]


def settled_search(params, phase, trip):
    """(code, range flag) of one 7-step search with the sense fully settled.

    Each step sets a bit and clears it when the sense lies above the trip
    point. The flag rises when the search ends at 0 still high or at 127
    still low.
    """
    code = 0
    high = False
    for position in range(6, -1, -1):
        trial = code | 1 << position
        high = sense_difference(params, phase, trial) > trip
        if not high:
            code = trial
    return code, (code == 0 and high) or (code == CODES - 1 and not high)


def settled_bringup(params):
    """Codes, flags and strobes of a bring-up with the sense fully settled.

    A flag after the searches with chop 0 ends bring-up before those with
    chop 1, whose codes then read 0. The loaded code is the rounded mean of
    the two chopped codes, and offset_free the code with no offset.
    """
    chop0 = [settled_search(params, phase, params["cmp_trip0"][phase]) for phase in range(PHASES)]
    chop1 = [settled_search(params, phase, params["cmp_trip1"][phase]) for phase in range(PHASES)]
    flags0 = sum(1 << phase for phase, (_, flag) in enumerate(chop0) if flag)
    flags1 = sum(1 << phase for phase, (_, flag) in enumerate(chop1) if flag)
    codes0 = [code for code, _ in chop0]
    codes1 = [code for code, _ in chop1] if not flags0 else [0] * PHASES
    return {
        "chop0":       codes0,
        "chop1":       codes1,
        "loaded":      [(c0 + c1 + 1) >> 1 for c0, c1 in zip(codes0, codes1)],
        "offset_free": [settled_search(params, phase, 0.0)[0] for phase in range(PHASES)],
        "flags":       flags0 or flags1,
        "strobes":     7 if flags0 else 14,
    }


# ---------------------------------------------------------------- far-end symbols
def model_latency_frames(psel):
    """Frames from the logic's edge 0 to the window of PRBS7 symbol 0 on the model.

    Symbols 0 to 3 reach d on edge 9 on the lanes that the logic does not
    delay. The first retime takes them in that frame, or in the next one at
    psel 0, whose phase rises before ck_logic. Lane i then leaves 1 - a(i)
    frames later, and the logic's lane delays make the sum the same on
    every lane.
    """
    if psel not in range(4):
        raise BenchError(f"psel {psel} outside 0..3")
    advance = [math.floor((lane + 2 - psel - 0.5) / 4) for lane in range(4)]
    return D_EDGE + (1 if psel == 0 else 0) + 1 - min(advance)


def half_rise_time(step, dt):
    """Time where a step response first reaches half its last sample."""
    half = step[-1] / 2
    if not half > 0:
        raise BenchError("the step response does not settle above 0")
    for k in range(1, len(step)):
        if step[k] >= half:
            return dt * (k - 1 + (half - step[k - 1]) / (step[k] - step[k - 1]))
    raise BenchError("the step response never reaches half its last sample")


def far_thresholds(params, levels):
    """Slicing thresholds midway between the settled far-end levels."""
    codes = [stimulus.ffe_code_int(levels, taps_of(RESET_SETTINGS), symbol, symbol, symbol)
             for symbol in range(4)]
    far = [params["step"][-1] * params["dac_level"][code] for code in codes]
    if any(upper <= lower for lower, upper in zip(far, far[1:])):
        raise BenchError(f"far-end levels {far} do not rise with the symbol")
    return [(lower + upper) / 2 for lower, upper in zip(far, far[1:])]


SYMBOL_FILE_COUNT = 16384         # symbols written, from symbol 0 of word 0
SYMBOLS_COMPARED  = 508           # four PRBS7 periods a case


def write_symbols(path, count=SYMBOL_FILE_COUNT):
    """PRBS7 Gray symbols from symbol 0 of word 0, one hex digit a line."""
    symbols = stimulus.gray_encode(stimulus.prbs7(2 * count))
    path.write_text("".join(f"{symbol:x}\n" for symbol in symbols))
    return symbols


# ---------------------------------------------------------------- model cases
# The offset cases put the same offset on every comparator. The ss case at
# settle 16 is held to the codes that the ss case with long settling gives,
# so that one runs first. settle 2 must not end done with the right codes.
# The forced case restarts with dcc_force set and the code registers at
# their reset value, after bring-up from reset.
SS = {"sense_tau": SENSE_TAU_SS, "corrector_step": CORRECTOR_STEP_SS}

MODEL_CASES = [
    {"name": "model_symbols_psel0", "bench": "tb_model_symbols", "psel": 0},
    {"name": "model_symbols_psel1", "bench": "tb_model_symbols", "psel": 1},
    {"name": "model_symbols_psel2", "bench": "tb_model_symbols", "psel": 2},
    {"name": "model_symbols_psel3", "bench": "tb_model_symbols", "psel": 3},
    {"name": "model_offset_plus_20mv", "model": {"offset": (0.020,) * 4}},
    {"name": "model_offset_minus_20mv", "model": {"offset": (-0.020,) * 4}},
    {"name": "model_ss_long_settle", "model": SS, "settle": 64},
    {"name": "model_ss_settle16", "model": SS, "reference": "model_ss_long_settle"},
    {"name": "model_settle2", "settle": 2, "outcome": "missed"},
    {"name": "model_forced_restart", "outcome": "forced"},
    {"name": "model_timeout", "timeout": 100, "outcome": "timeout"},
    {"name": "model_impossible_half_corrector", "model": {"corrector_step": 0.4e-12},
     "outcome": "flag"},
    {"name": "model_impossible_long_input", "model": {"duty": (0.378, 0.382, 0.515, 0.385)},
     "outcome": "flag"},
]


def model_case_plusargs(case, folder, references):
    """Write the case's parameter file (and symbols) and return its plusargs."""
    folder.mkdir(parents=True, exist_ok=True)
    params = model_params.write(folder / "model_params.txt", model_parameters(**case.get("model", {})),
                                comment=f"Nominal model figures of logic bench case {case['name']}")
    settled = settled_bringup(params)
    args = ["+model_params=model_params.txt"]

    if case.get("bench") == "tb_model_symbols":
        write_symbols(folder / "symbols.hex")
        centre = half_rise_time(params["step"], params["step_dt"]) + UI / 2
        args += [f"+psel={case['psel']}", f"+latency={model_latency_frames(case['psel'])}",
                 f"+symbol_count={SYMBOLS_COMPARED}", f"+centre_ps={centre * 1e12:.3f}",
                 "+symbols=symbols.hex"]
        args += [f"+threshold{k}={value:.6e}"
                 for k, value in enumerate(far_thresholds(params, levels_of(RESET_SETTINGS)))]
        args += [f"+loaded{phase}={code}" for phase, code in enumerate(settled["offset_free"])]
        return args

    outcome = case.get("outcome", "done")
    if outcome == "flag" and not settled["flags"]:
        raise BenchError(f"{case['name']}: the parameters leave every search in range")
    if outcome != "flag" and settled["flags"]:
        raise BenchError(f"{case['name']}: the parameters put a search out of range")
    if "reference" in case:
        if case["reference"] not in references:
            raise BenchError(f"{case['name']}: reference case {case['reference']} has not run")
        figures = references[case["reference"]]
        chop0 = [figures[f"code_chop0_{phase}"] for phase in range(PHASES)]
        chop1 = [figures[f"code_chop1_{phase}"] for phase in range(PHASES)]
        loaded = [figures[f"loaded_{phase}"] for phase in range(PHASES)]
    else:
        chop0, chop1, loaded = settled["chop0"], settled["chop1"], settled["offset_free"]
    args += [f"+outcome={outcome}", f"+flags={settled['flags']}", f"+strobes={settled['strobes']}"]
    for key in ("settle", "timeout"):
        if key in case:
            args.append(f"+{key}={case[key]}")
    if "settle" in case or "timeout" in case:
        args.append("+restart=1")
    for phase in range(PHASES):
        args += [f"+chop0_code{phase}={chop0[phase]}", f"+chop1_code{phase}={chop1[phase]}",
                 f"+loaded{phase}={loaded[phase]}"]
    return args


# ---------------------------------------------------------------- Icarus
def compile_bench(top, workdir):
    sources = [ROOT / "rtl" / f"{name}.sv" for name in RTL]
    sources += [ROOT / f"{name}.sv" for name in TESTBENCHES[top]]
    missing = [str(path) for path in sources if not path.is_file()]
    if missing:
        raise BenchError(f"missing sources: {', '.join(missing)}")
    output = workdir / f"{top}.vvp"
    done = subprocess.run(["iverilog", *ICARUS_FLAGS, "-s", top, "-o", str(output),
                           *map(str, sources)], capture_output=True, text=True)
    messages = [line for line in (done.stdout + done.stderr).splitlines()
                if line.strip() and ICARUS_SENSITIVITY_NOTE not in line]
    (workdir / f"{top}.compile.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or messages:
        raise BenchError(f"iverilog {top} exited {done.returncode}:\n" + "\n".join(messages))
    return output


def narrow_window_check(label, figures):
    """One more check of a model case: no window under half a UI.

    The model only counts such windows, and no case of this bench may drive
    one.
    """
    figures["checks"] += 1
    if figures["model_narrow_windows"]:
        figures["failures"] += 1
        print(f"{label}: FAIL {figures['model_narrow_windows']} windows under half a UI",
              file=sys.stderr)


# ---------------------------------------------------------------- run
def impossible_figures(flagged):
    """(impossible cases, cases that flagged), the second 0 unless every case flagged."""
    return len(flagged), sum(flagged) if flagged and all(flagged) else 0


def run_bench(workdir):
    workdir.mkdir(parents=True, exist_ok=True)
    programs = {top: compile_bench(top, workdir) for top in TESTBENCHES}
    totals = {"failures": 0, "checks": 0, "model_narrow_windows": 0}
    cases = []

    def count(name, figures):
        totals["failures"] += figures["failures"]
        totals["checks"] += figures["checks"]
        cases.append((name, figures["checks"], figures["failures"]))

    for case in data_cases():
        folder = workdir / case["name"]
        plusargs = write_data_case(case, folder)
        count(case["name"], simulate(programs["tb_data"], folder, plusargs, ["checks", "failures"]))

    count("registers", simulate(programs["tb_registers"], workdir / "registers", [],
                                ["checks", "failures"]))

    impossible = []
    for case in BRINGUP_CASES:
        figures = simulate(programs["tb_bringup"], workdir / case["name"], bringup_plusargs(case),
                           ["checks", "failures", "flagged", "bringup_word_clocks"])
        count(case["name"], figures)
        if case.get("outcome") == "flag":
            impossible.append(figures["flagged"])
        if case["name"] == "bringup_from_reset":
            totals["bringup_word_clocks"] = figures["bringup_word_clocks"]

    references = {}
    for case in MODEL_CASES:
        folder = workdir / case["name"]
        if references.get(case.get("reference"), {}).get("stopped"):
            # the codes this case compares with were never found
            print(f"{case['name']}: FAIL reference case {case['reference']} was stopped",
                  file=sys.stderr)
            count(case["name"], stopped_figures(["checks", "failures"]))
            continue
        plusargs = model_case_plusargs(case, folder, references)
        figures = simulate(programs[case.get("bench", "tb_model_bringup")], folder, plusargs,
                           ["checks", "failures", "flagged", "bringup_word_clocks",
                            "model_narrow_windows"])
        if not figures.get("stopped"):
            narrow_window_check(case["name"], figures)
        totals["model_narrow_windows"] += figures["model_narrow_windows"]
        count(case["name"], figures)
        references[case["name"]] = figures
        if case.get("outcome") == "flag":
            impossible.append(figures["flagged"])

    totals["impossible_cal_cases"], totals["impossible_cal_flagged"] = impossible_figures(impossible)

    reset = simulate(programs["tb_reset"], workdir / "reset", [], ["reset_unknown_bits"])
    totals["reset_unknown_bits"] = reset["reset_unknown_bits"]

    for name, checks, failures in cases:
        print(f"{name:34s} {checks:6d} checks {failures:4d} failures", file=sys.stderr)
    return totals


def main():
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    workdir = Path(signoff_dir) if signoff_dir else ROOT / "build" / "logic"
    try:
        totals = run_bench(workdir)
    except (BenchError, OSError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1

    for name in ("failures", "checks", "impossible_cal_flagged", "impossible_cal_cases",
                 "reset_unknown_bits", "bringup_word_clocks", "model_narrow_windows"):
        print(f"{name} = {totals[name]}")
    print(f"cpu_seconds = {cpu_seconds():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
