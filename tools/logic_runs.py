# ----------------------------------------------------------------------------
# logic_runs.py  Icarus sources, runs and nominal model figures
# ----------------------------------------------------------------------------

import math
import re
import subprocess
import sys

# ---------------------------------------------------------------- sources
RTL = ["reset_sync", "word_source", "ffe_entry", "ffe_table", "lane_align", "reg_file",
       "duty_loop", "bringup", "tx_logic"]
DRIVEN   = ["tb/logic_driver", "tb/driven_logic"]
ON_MODEL = DRIVEN + ["model/tx_model", "tb/logic_on_model"]
TESTBENCHES = {
    "tb_data":          ["tb/tb_data"],
    "tb_registers":     DRIVEN + ["tb/tb_registers"],
    "tb_bringup":       DRIVEN + ["tb/cmp_standin", "tb/tb_bringup"],
    "tb_reset":         ["tb/tb_reset"],
    "tb_model_bringup": ON_MODEL + ["tb/tb_model_bringup"],
    "tb_model_symbols": ON_MODEL + ["tb/tb_model_symbols"],
}

# Icarus prints this for every constant part-select read inside an always_comb
# block. It widens the sensitivity list and does not change the result. The
# RTL holds no delays, so it carries no time unit, and -Wno-timescale keeps
# Icarus from asking for one.
ICARUS_FLAGS = ["-g2012", "-Wall", "-Wno-timescale"]
ICARUS_SENSITIVITY_NOTE = "sorry: constant selects in always_* processes are not fully supported"

BRINGUP_NOT_DONE = 8192          # word clocks printed when bring-up never ends done


class BenchError(Exception):
    pass


# ---------------------------------------------------------------- model figures
# Plain nominal figures of the lane, stated here rather than taken from block
# runs, so that the logic bench needs no ngspice. The input duties are near the
# 37 % that the transistors give at tt at code 0.
PERIOD            = 500e-12
UI                = 125e-12
MODEL_VDD         = 0.7
MODEL_DUTY        = (0.368, 0.372, 0.366, 0.375)
CORRECTOR_STEP_TT = 0.8e-12       # added high time a code
CORRECTOR_STEP_SS = 0.9e-12
SENSE_TAU_TT      = 5e-9
SENSE_TAU_SS      = 6.3e-9
DAC_STEP          = 13e-3         # 31 steps, centred on code 15.5
DAC_TAU           = 15e-12
CHANNEL_DELAY     = 200e-12       # far-end step: a delay, then one pole to the DC ratio
CHANNEL_TAU       = 30e-12
CHANNEL_GAIN      = 0.9
STEP_DT           = 1e-12
STEP_POINTS       = 500
RIPPLE_AMP        = 0.0175        # 35 mVpp
RIPPLE_FREQ       = 200e6
RIPPLE_KT_OPEN    = -5e-11        # s/V
RIPPLE_KT_CLOSE   = -5e-11        # s/V
RIPPLE_KI         = 0.3           # 1/V
NO_OFFSET         = (0.0, 0.0, 0.0, 0.0)
PHASES            = 4
CODES             = 128


def model_parameters(duty=MODEL_DUTY, corrector_step=CORRECTOR_STEP_TT, sense_tau=SENSE_TAU_TT,
                     offset=NO_OFFSET):
    """Model parameters from the nominal figures.

    offset is each comparator's input offset (V). The comparator decides
    [sense + (-1)^chop * offset > 0] XOR chop, so its trip point is -offset
    with chop 0 and +offset with chop 1.
    """
    step = [0.0 if k * STEP_DT < CHANNEL_DELAY else
            CHANNEL_GAIN * (1.0 - math.exp(-(k * STEP_DT - CHANNEL_DELAY) / CHANNEL_TAU))
            for k in range(STEP_POINTS)]
    return {
        "vdd":             MODEL_VDD,
        "input_duty":      list(duty),
        "dcc_added_high":  [corrector_step * code for code in range(CODES)],
        "sense_tau":       sense_tau,
        "cmp_trip0":       [-value for value in offset],
        "cmp_trip1":       list(offset),
        "dac_level":       [DAC_STEP * (code - 15.5) for code in range(32)],
        "dac_tau":         DAC_TAU,
        "step_dt":         STEP_DT,
        "step":            step,
        "ripple_amp":      RIPPLE_AMP,
        "ripple_freq":     RIPPLE_FREQ,
        "ripple_kt_open":  RIPPLE_KT_OPEN,
        "ripple_kt_close": RIPPLE_KT_CLOSE,
        "ripple_ki":       RIPPLE_KI,
    }


# ---------------------------------------------------------------- Icarus
FIGURE = re.compile(r"^(\w+) = (-?\d+)$")
FAIL_LINES_SHOWN = 10


# A model assertion on what the lane does (a window out of range, a code out
# of range, an unknown input) is a failed check of the case that drove it: the
# logic under test made the lane misbehave. A model message on its files, its
# plusargs or its own queues is a bench error.
MODEL_ASSERTION = re.compile(r"FATAL: .*tx_model: (?!parameter file|no parameter file|cannot|"
                             r"\+model_|\d+ channel steps pending|window edge queue full)(.*)")


def model_assertion(text):
    """The message of the model assertion that stopped a run, or None."""
    for line in text.splitlines():
        match = MODEL_ASSERTION.search(line)
        if match:
            return match.group(1).strip()
    return None


def simulate(program, folder, plusargs, required):
    folder.mkdir(parents=True, exist_ok=True)
    done = subprocess.run(["vvp", "-n", str(program), *plusargs], cwd=folder,
                          capture_output=True, text=True)
    text = done.stdout + done.stderr
    (folder / "sim.log").write_text(text)
    if done.returncode != 0:
        assertion = model_assertion(text)
        if assertion is None:
            raise BenchError(f"vvp exited {done.returncode} in {folder}:\n{text[-2000:]}")
        print(f"{folder.name}: FAIL model assertion: {assertion}", file=sys.stderr)
        return stopped_figures(required)
    # the first few failures of a case, the rest stay in its log
    failed = [line for line in text.splitlines() if line.startswith("FAIL")]
    for line in failed[:FAIL_LINES_SHOWN]:
        print(f"{folder.name}: {line}", file=sys.stderr)
    if len(failed) > FAIL_LINES_SHOWN:
        print(f"{folder.name}: {len(failed) - FAIL_LINES_SHOWN} more failures in {folder / 'sim.log'}",
              file=sys.stderr)
    return read_figures(text, required, folder.name)


def stopped_figures(required):
    """A case stopped by a model assertion: one check, failed; nothing else counts."""
    figures = {name: 0 for name in required}
    figures.update(checks=1, failures=1, stopped=1)
    if "bringup_word_clocks" in figures:
        figures["bringup_word_clocks"] = BRINGUP_NOT_DONE
    return figures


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
