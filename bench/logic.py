#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# logic.py  Self-checking logic bench and reset test in Icarus
# ----------------------------------------------------------------------------

import os
import random
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "bench"))

import stimulus  # noqa: E402
from benchdeck import cpu_seconds  # noqa: E402

# ---------------------------------------------------------------- sources
RTL = ["reset_sync", "word_source", "ffe_entry", "ffe_table", "lane_align", "reg_file",
       "duty_loop", "bringup", "tx_logic"]
TESTBENCHES = {
    "tb_data":      ["tb_data"],
    "tb_registers": ["logic_driver", "tb_registers"],
    "tb_bringup":   ["logic_driver", "cmp_standin", "tb_bringup"],
    "tb_reset":     ["tb_reset"],
}

# Icarus prints this for every constant part-select read inside an always_comb
# block. It widens the sensitivity list and does not change the result. The
# RTL holds no delays, so it carries no time unit, and -Wno-timescale keeps
# Icarus from asking for one.
ICARUS_FLAGS = ["-g2012", "-Wall", "-Wno-timescale"]
ICARUS_SENSITIVITY_NOTE = "sorry: constant selects in always_* processes are not fully supported"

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
RESET_SETTINGS = {0: 1, 1: 11, 2: 21, 3: 31, 4: 0, 5: 127, 6: 0, 7: 3, 8: 1}

WORD_SEED      = 7                # user words of each case come from this seed and its name


class BenchError(Exception):
    pass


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
]


def bringup_plusargs(case):
    args = [f"+target{phase}={target}" for phase, target in enumerate(case["targets"])]
    args.append(f"+offset={case['offset']}")
    for key in ("settle", "timeout", "timeout_end", "restart", "force_check", "outcome"):
        if key in case:
            args.append(f"+{key}={case[key]}")
    return args


# ---------------------------------------------------------------- Icarus
def compile_bench(top, workdir):
    sources = [ROOT / "rtl" / f"{name}.sv" for name in RTL]
    sources += [ROOT / "tb" / f"{name}.sv" for name in TESTBENCHES[top]]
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


FIGURE = re.compile(r"^(\w+) = (-?\d+)$")


def simulate(program, folder, plusargs, required):
    folder.mkdir(parents=True, exist_ok=True)
    done = subprocess.run(["vvp", "-n", str(program), *plusargs], cwd=folder,
                          capture_output=True, text=True)
    text = done.stdout + done.stderr
    (folder / "sim.log").write_text(text)
    if done.returncode != 0:
        raise BenchError(f"vvp exited {done.returncode} in {folder}:\n{text[-2000:]}")
    for line in text.splitlines():
        if line.startswith("FAIL"):
            print(f"{folder.name}: {line}", file=sys.stderr)
    return read_figures(text, required, folder.name)


def read_figures(text, required, label):
    """Figures printed as "name = integer", summed where a name repeats."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = figures.get(match.group(1), 0) + int(match.group(2))
    absent = [name for name in required if name not in figures]
    if absent:
        raise BenchError(f"{label} printed no {', '.join(absent)}")
    return figures


# ---------------------------------------------------------------- run
def run_bench(workdir):
    workdir.mkdir(parents=True, exist_ok=True)
    programs = {top: compile_bench(top, workdir) for top in TESTBENCHES}
    totals = {"failures": 0, "checks": 0, "impossible_cal_flagged": 0}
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

    for case in BRINGUP_CASES:
        figures = simulate(programs["tb_bringup"], workdir / case["name"], bringup_plusargs(case),
                           ["checks", "failures", "flagged", "bringup_word_clocks"])
        count(case["name"], figures)
        totals["impossible_cal_flagged"] += figures["flagged"]
        if case["name"] == "bringup_from_reset":
            totals["bringup_word_clocks"] = figures["bringup_word_clocks"]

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

    for name in ("failures", "checks", "impossible_cal_flagged", "reset_unknown_bits",
                 "bringup_word_clocks"):
        print(f"{name} = {totals[name]}")
    print(f"cpu_seconds = {cpu_seconds():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
