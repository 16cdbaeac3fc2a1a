# ----------------------------------------------------------------------------
# dcc_sweep.py  Corrector duty at several codes in one run
# ----------------------------------------------------------------------------
"""Duty of the dcc_buf and clk_buf path at several corrector codes.

One ngspice run holds one phase path per measured code side by side. The
duty of each is read from the waveform and the code for 50 % is
interpolated between the measured points.
"""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

import kitcells
import measure

CODES = (0, 16, 32, 48, 64, 80, 96, 112, 127)
CODE_MAX = 127
DRIVER = "INVx4_ASAP7_75t_R"
EDGE = 20e-12
START = 100e-12
SETTLE_CYCLES = 4
MEASURE_CYCLES = 2
MAX_STEP = 1e-12
DATA_NAME = "dcc_code.data"


class DccCodeError(Exception):
    pass


# ---------------------------------------------------------------- code search
def code_for_half(table):
    """The integer code nearest 50 % duty, interpolated in a table of (code, duty)."""
    points = sorted(table)
    codes = np.array([code for code, _ in points], dtype=float)
    duties = np.array([duty for _, duty in points], dtype=float)
    if len(points) < 2:
        raise DccCodeError("fewer than two measured codes")
    if np.any(np.diff(duties) <= 0):
        raise DccCodeError(f"duty does not rise with the code: {points}")
    if not duties[0] <= 0.5 <= duties[-1]:
        raise DccCodeError(f"50 % duty is outside the measured range "
                           f"{duties[0]:.2%} (code {points[0][0]}) to {duties[-1]:.2%} (code {points[-1][0]})")
    code = int(round(float(np.interp(0.5, duties, codes))))
    return min(max(code, 0), CODE_MAX)


# ---------------------------------------------------------------- ngspice output
FAILURES = re.compile(r"error|abort|fatal|timestep too small|singular|no such vector|"
                      r"failed|not found|unknown|cannot|can't", re.I)
HARMLESS = re.compile(r"^\s*warning:\s*(singular matrix|.*(gmin|source) stepping failed)", re.I)


def check_log(text):
    """Raise on any ngspice error, abort or failed step in a run log.

    ASAP7 operating points often pass through singular pivots and failed
    gmin or source stepping on the way to a solution, so those warnings
    alone pass; the run must still reach its transient.
    """
    if not text.strip():
        raise DccCodeError("empty ngspice log")
    for line in text.splitlines():
        if FAILURES.search(line) and not HARMLESS.search(line):
            raise DccCodeError(f"ngspice: {line.strip()}")
    if not re.search(r"^No\. of Data Rows\s*:\s*[1-9]", text, re.M):
        raise DccCodeError("the log shows no finished transient")


def read_data(text, count):
    """(time, [columns]) of a single-scale wrdata file holding count vectors."""
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise DccCodeError(f"unparsed data line {number}: {line[:60]!r}") from None
        if len(values) != count + 1:
            raise DccCodeError(f"data line {number} has {len(values)} columns, not {count + 1}")
        if not np.all(np.isfinite(values)):
            raise DccCodeError(f"data line {number} is not finite")
        rows.append(values)
    if len(rows) < 100:
        raise DccCodeError(f"only {len(rows)} data rows")
    data = np.array(rows)
    return data[:, 0], [data[:, index + 1] for index in range(count)]


# ---------------------------------------------------------------- deck
def source_points(duty, period, cycles):
    """PWL of the driver input, high for 1 - duty so that the inverter gives duty."""
    high = (1 - duty) * period
    points = [(0.0, 0.0)]
    for cycle in range(cycles):
        edge = START + cycle * period
        points += [(edge, 0.0), (edge + EDGE, 1.0), (edge + high, 1.0), (edge + high + EDGE, 0.0)]
    return points


def build_deck(header, cells, kit, data, duty, period, load_farad, codes=CODES):
    cycles = SETTLE_CYCLES + MEASURE_CYCLES + 1
    stop = START + cycles * period
    pwl = " ".join(f"{time:.6g} {{vdd*{level:g}}}" for time, level in source_points(duty, period, cycles))
    lines = ["* dcc_code: corrector duty at several codes",
             f".include {header}",
             f".include {kit}",
             f".include {cells}",
             "",
             "vdd vdd 0 {vdd}",
             "vss vss 0 0",
             f"vsource source 0 pwl({pwl})",
             "iref vdd iref 100u",
             "xbias iref vbias vdd vss dac_bias",
             "xrampbias vbias vbp vdd vss dcc_bias",
             ""]
    for index, code in enumerate(codes):
        bits = " ".join("vdd" if code >> bit & 1 else "vss" for bit in range(7))
        lines += [f"xdrive{index} vss vdd source in{index} {DRIVER}",
                  f"xdcc{index} in{index} mid{index} {bits} vbp vdd vss dcc_buf",
                  f"xclk{index} mid{index} out{index} vdd vss clk_buf",
                  f"cload{index} out{index} 0 {load_farad:.6g}"]
    vectors = " ".join(["v(vdd)"] + [f"v(out{index})" for index in range(len(codes))])
    # The copies share one ramp bias, and without a 1 Tohm shunt on every
    # node the operating point at tt failed by source stepping.
    lines += ["",
              ".options noinit klu rshunt=1e12",
              f".tran 0.5p {stop:.6g} 0 {MAX_STEP:.6g}",
              ".control",
              "set wr_singlescale",
              "run",
              f"wrdata {data} {vectors}",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n", stop


# ---------------------------------------------------------------- run
def spice_environment(workdir):
    env = dict(os.environ)
    if not env.get("SPICE_USERINIT_DIR"):
        pdk = env.get("PDK_ROOT")
        if not pdk:
            raise DccCodeError("PDK_ROOT is not set")
        Path(workdir, ".spiceinit").write_text(
            "set num_threads=1\n"
            f"osdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n")
        env["SPICE_USERINIT_DIR"] = str(Path(workdir).resolve())
    return env


def find_code(header, cells, workdir, duty=0.45, period=500e-12, load_farad=60e-15, codes=CODES):
    """(code nearest 50 % output duty, [(code, duty)]) from one ngspice run in workdir."""
    table = duty_table(header, cells, workdir, duty, period, load_farad, codes)
    return code_for_half(table), table


def duty_table(header, cells, workdir, duty=0.45, period=500e-12, load_farad=60e-15, codes=CODES):
    """[(code, output duty)] of the given codes from one ngspice run in workdir."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    for path in (header, cells):
        if not Path(path).is_file():
            raise DccCodeError(f"missing {path}")
    kit = kitcells.write([DRIVER], workdir)
    data = workdir / DATA_NAME
    data.unlink(missing_ok=True)
    deck, stop = build_deck(Path(header).resolve(), Path(cells).resolve(), kit.resolve(),
                            data.name, duty, period, load_farad, codes)
    (workdir / "dcc_code.cir").write_text(deck)

    # The kit can abort with exit code 0, so the log is always read.
    done = subprocess.run(["ngspice", "-b", "dcc_code.cir"], cwd=workdir, capture_output=True,
                          text=True, env=spice_environment(workdir), timeout=1800)
    log = done.stdout + done.stderr
    (workdir / "dcc_code.log").write_text(log)
    if done.returncode != 0:
        raise DccCodeError(f"ngspice exit code {done.returncode}")
    check_log(log)
    if not data.is_file():
        raise DccCodeError("ngspice wrote no waveform")

    time, columns = read_data(data.read_text(), len(codes) + 1)
    if time[-1] < 0.999 * stop:
        raise DccCodeError(f"the run stopped at {time[-1]:.4g} s of {stop:.4g} s")
    threshold = 0.5 * float(np.median(columns[0]))
    start = START + SETTLE_CYCLES * period
    return [(code, measure.duty_cycle(time, volts, threshold, period, start, on_level="below"))
            for code, volts in zip(codes, columns[1:])]

