#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# benchdeck.py  Settings and deck pieces shared by the transistor benches
# ----------------------------------------------------------------------------

import os
import re
import resource
import subprocess
from pathlib import Path

import kitcells
import measure
import stimulus

ROOT = Path(__file__).resolve().parent.parent

# ---------------------------------------------------------------- run settings
UI             = 125e-12          # 8 GBd
CYCLE          = 4 * UI           # 2 GHz phases and data
PHASE_START    = -60e-12          # ck0 rose 60 ps before t = 0, so lane 0 is open
INPUT_DUTY     = 0.45
SOURCE_EDGE    = 20e-12           # PWL edge ahead of the kit inverters
TIME_STEP      = 1e-12            # largest step of the block benches
UPPER_LEVELS   = ["term_pad", "slice", "clock_path", "tx_lane", "supply_net", "channel"]
CLOCK_DRIVER   = "INVx4_ASAP7_75t_R"
DATA_DRIVER    = "INVx2_ASAP7_75t_R"
DAC_GATES      = ROOT / "bench" / "dac_gates.spice"
WEIGHTS        = (1, 2, 4, 8, 8, 8)   # DAC cell of slices 0 to 5, as tx_lane holds them
WINDOW_GATE    = "logic=3.5 stack=4.375 drive=14"   # tx_lane's window pulse_and


class BenchError(Exception):
    pass


# ---------------------------------------------------------------- CPU time
def cpu_seconds():
    """User and system CPU seconds of this script and every process it waited for."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


# ---------------------------------------------------------------- environment
def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
    workdir = Path(os.environ["SIGNOFF_DIR"])
    workdir.mkdir(parents=True, exist_ok=True)
    if not os.environ.get("SPICE_USERINIT_DIR"):
        (workdir / ".spiceinit").write_text(
            "set num_threads=1\n"
            f"osdi {os.environ['PDK_ROOT']}/asap7/models/osdi/bsimcmg.osdi\n")
        os.environ["SPICE_USERINIT_DIR"] = str(workdir)
    for name in UPPER_LEVELS:
        if not (ROOT / "build" / "spice" / f"{name}.spice").is_file():
            raise BenchError(f"build/spice/{name}.spice is missing: run make first")
    return {
        "header": Path(os.environ["SIGNOFF_HEADER"]),
        "cells": Path(os.environ["SIGNOFF_NETLIST"]),
        "workdir": workdir,
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "corner": os.environ["SIGNOFF_CORNER"],
    }


def run_ngspice(deck, workdir, marker):
    """Run a deck in workdir, where its relative includes resolve, and check its log."""
    deck = Path(deck)
    if not deck.is_file():
        raise BenchError(f"missing deck {deck}")
    log = Path(workdir) / f"{deck.stem}.log"
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=workdir, capture_output=True, text=True)
    text = done.stdout + done.stderr
    log.write_text(text)
    if done.returncode != 0:
        raise BenchError(f"ngspice exited {done.returncode}; see {log}")
    measure.check_log(text, marker)
    return text


def includes(env):
    lines = [f".include {env['header']}", f".include {env['cells']}"]
    lines += [f".include {ROOT / 'build' / 'spice' / name}.spice" for name in UPPER_LEVELS]
    return "\n".join(lines)


def write_netlists(env, path, kit=True, kit_view="schematic", kit_file="kit_cells.spice"):
    """The netlist includes of a plain deck, with the kit drivers when kit is set."""
    lines = [f"* netlists of {env['corner']}, written by the bench", includes(env)]
    if kit:
        kitcells.write([CLOCK_DRIVER, DATA_DRIVER], Path(path).parent, view=kit_view, name=kit_file)
        lines.append(f".include {kit_file}")
    Path(path).write_text("\n".join(lines) + "\n")
    return path


# ---------------------------------------------------------------- deck settings
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15}


def spice_number(text):
    """A SPICE number such as 28n, 2.5p, 1meg or 3e-12; units after the scale are ignored."""
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*",
                         text.strip().lower())
    if not found:
        raise BenchError(f"{text!r} is not a number")
    return float(found.group(1)) * SCALES.get(found.group(2), 1.0)


def tran_stop(deck):
    """Stop time (s) of the one .tran line of a deck."""
    lines = [line.split() for line in Path(deck).read_text().splitlines()
             if line.strip().lower().startswith(".tran")]
    if len(lines) != 1 or len(lines[0]) < 3:
        raise BenchError(f"{Path(deck).name} needs exactly one .tran line with a stop time")
    return spice_number(lines[0][2])


# ---------------------------------------------------------------- stimulus
def pwl_source(name, node, points):
    return f"V{name} {node} 0 " + stimulus.pwl_text(points)


def phase_points(phase, vdd, stop, duty=INPUT_DUTY):
    """Bench phase k before its kit inverter, which inverts it."""
    high = duty * CYCLE
    rise = PHASE_START + phase * UI
    while rise > 0:
        rise -= CYCLE
    points = []
    level = lambda on: 0.0 if on else vdd
    t = rise
    first = True
    while t < stop:
        fall = t + high
        if first:
            points.append((0.0, level(t <= 0 < fall)))
            first = False
        for edge, on in ((t, True), (fall, False)):
            if edge > 0:
                points.append((edge, level(not on)))
                points.append((edge + SOURCE_EDGE, level(on)))
        t += CYCLE
    return points
