#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# junction.py  Drain capacitance with and without junction areas
# ----------------------------------------------------------------------------

import argparse
import math
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import measure  # noqa: E402
import netlist  # noqa: E402

FLAVOURS  = ("slvt", "lvt", "rvt", "sram")
FINS      = 20
REVERSE   = 0.5                   # drain junction bias (V)
FREQUENCY = 1e9
CORNERS   = {"tt": ("TT", 25, 0.70), "ss": ("SS", 105, 0.665), "ff": ("FF", 0, 0.735)}


class JunctionError(Exception):
    pass


def devices(vdd):
    """Device lines, a drain source each: every flavour of nmos and pmos, bare and with areas."""
    areas = netlist.junction_text(FINS, False, False)
    lines = [f"Vhigh high 0 {vdd}"]
    names = []
    for polarity in ("nmos", "pmos"):
        rest, drain = ("0", REVERSE) if polarity == "nmos" else ("high", vdd - REVERSE)
        for flavour in FLAVOURS:
            for kind, extra in (("bare", ""), ("areas", " " + areas)):
                name = f"{polarity}_{flavour}_{kind}"
                lines.append(f"V{name} d_{name} 0 DC {drain} AC 1")
                lines.append(f"N{name} d_{name} {rest} {rest} {rest} {polarity}_{flavour} "
                             f"nfin={FINS}{extra}")
                names.append(name)
    return lines, names


def header(corner):
    if corner not in CORNERS:
        raise JunctionError(f"unknown corner {corner}")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise JunctionError("PDK_ROOT is not set")
    card, temp, vdd = CORNERS[corner]
    path = Path(root) / "asap7" / "models" / "ngspice" / f"7nm_{card}.pm"
    if not path.is_file():
        raise JunctionError(f"missing {path}")
    return [f"* {corner}", f".include {path}", f".temp {temp}"], vdd


def run(corner, workdir):
    """{device name: drain capacitance (F)} from one ac run in workdir."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    lines, vdd = header(corner)
    (workdir / "junction_header.spice").write_text("\n".join(lines) + "\n")
    device_lines, names = devices(vdd)
    (workdir / "junction_devices.spice").write_text("\n".join(device_lines) + "\n")
    (workdir / ".spiceinit").write_text(
        f"set num_threads=1\nosdi {os.environ['PDK_ROOT']}/asap7/models/osdi/bsimcmg.osdi\n")
    env = dict(os.environ, SPICE_USERINIT_DIR=str(workdir.resolve()))
    done = subprocess.run(["ngspice", "-b", str(ROOT / "bench" / "junction.sp")], cwd=workdir,
                          capture_output=True, text=True, env=env, timeout=300)
    text = done.stdout + done.stderr
    (workdir / "junction.log").write_text(text)
    if done.returncode != 0:
        raise JunctionError(f"ngspice exited {done.returncode}; see {workdir / 'junction.log'}")
    measure.check_log(text, "junction_done")
    return {name: capacitance(workdir / "junction.dat", name) for name in names}


def capacitance(path, name):
    """Drain capacitance from the imaginary part of the drain source's current.

    wrdata writes the frequency once and every other vector as a real and an
    imaginary column under its name written twice.
    """
    lines = Path(path).read_text().splitlines()
    if len(lines) < 2:
        raise JunctionError(f"{Path(path).name} holds no data row")
    heads, values = lines[0].split(), lines[1].split()
    column = f"v{name}#branch"
    if len(values) != len(heads) or heads.count(column) != 2:
        raise JunctionError(f"{Path(path).name} holds no whole {column}")
    imaginary = float(values[heads.index(column) + 1])
    return -imaginary / (2 * math.pi * FREQUENCY)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Drain capacitance with and without areas")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--workdir", default=str(ROOT / "build" / "junction"))
    args = parser.parse_args(argv)
    try:
        found = run(args.corner, args.workdir)
    except (JunctionError, measure.MeasureError, OSError, subprocess.TimeoutExpired) as error:
        print(f"junction.py: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"drain_{name}_ff = {value * 1e15:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
