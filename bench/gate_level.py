#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# gate_level.py  Routed logic netlist against the RTL in Icarus
# ----------------------------------------------------------------------------
"""Reset test and bring-up on the model with the routed tx_logic netlist.

The netlist runs on the kit's RVT behavioural models with zero delay. LVT
cells have the same function, so their models are run-time copies of the
RVT ones with the module names renamed, written to the run folder and never
into the repository. The testbenches are those of the logic and model
benches, and only the logic's sources change.
"""

import argparse
import re
import subprocess
import sys
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import logic_runs  # noqa: E402
import model_params  # noqa: E402
import model_runs  # noqa: E402
from benchdeck import cpu_seconds  # noqa: E402

TOP = "tx_logic"

# (direction, width) of every port, as the architecture's logic section lists them
PORTS = {
    "clk":       ("input", 1),
    "rst_n":     ("input", 1),
    "word":      ("input", 32),
    "word_clk":  ("output", 1),
    "reg_addr":  ("input", 5),
    "reg_wdata": ("input", 16),
    "reg_write": ("input", 1),
    "reg_rdata": ("output", 16),
    "d":         ("output", 24),
    "psel":      ("output", 2),
    "dcc0":      ("output", 7),
    "dcc1":      ("output", 7),
    "dcc2":      ("output", 7),
    "dcc3":      ("output", 7),
    "cmp_clk":   ("output", 1),
    "chop":      ("output", 1),
    "cmp":       ("input", 4),
    "done":      ("output", 1),
    "fail":      ("output", 1),
}

KIT_CELL    = re.compile(r"(\w+)_ASAP7_75t_([RL])")
MODEL_FILES = "asap7sc7p5t_*_RVT_TT_*.v"
KIT_MODULE  = re.compile(r"^module\s+(\w+)_ASAP7_75t_R\b.*?^endmodule\b", re.M | re.S)

# Icarus ignores specify blocks, and it says so for the kit flip-flop with
# asynchronous set and reset, whose path delays are all 0 anyway. The kit
# flip-flops take D and CLK through the delayed nets of $setuphold, which
# Icarus joins to the pins themselves.
KIT_NOTE = "sorry: ifnone with an edge-sensitive path is not supported"

RESET_SOURCES   = [ROOT / f"{name}.sv" for name in logic_runs.TESTBENCHES["tb_reset"]]
BRINGUP_SOURCES = [path for path in model_runs.SOURCES if path.parent.name != "rtl"]
RTL_SOURCES     = [ROOT / "rtl" / f"{name}.sv" for name in logic_runs.RTL]
COMPARED        = model_runs.BRINGUP_FIGURES + ["bringup_word_clocks"]


class GateLevelError(Exception):
    pass


# ---------------------------------------------------------------- netlist
def _statements(text):
    """Statements of a Verilog text without comments, split at semicolons."""
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    return [" ".join(part.split()) for part in text.split(";")]


def read_netlist(path):
    """Ports {name: (direction, width)} and cell counts of a flat netlist of tx_logic."""
    path = Path(path)
    if not path.is_file():
        raise GateLevelError(f"no netlist {path}")
    statements = [s for s in _statements(path.read_text(errors="replace")) if s]
    if not statements:
        raise GateLevelError(f"{path} is empty")
    header = re.fullmatch(r"module (\\\S+|\w+) ?\((.*)\)", statements[0])
    if header is None or header.group(1) != TOP:
        raise GateLevelError(f"{path} does not begin with module {TOP}")
    if statements[-1] != "endmodule":
        raise GateLevelError(f"{path} does not end with endmodule, so it is cut short")

    ports, cells = {}, Counter()
    for number, statement in enumerate(statements[1:-1], start=2):
        if statement.startswith("endmodule") or statement.startswith("module "):
            raise GateLevelError(f"{path} holds more than the one module {TOP}")
        declaration = re.fullmatch(r"(input|output|inout|wire) (?:\[(\d+):(\d+)\] )?(\S+)", statement)
        if declaration:
            kind, msb, lsb, name = declaration.groups()
            if kind != "wire":
                width = abs(int(msb) - int(lsb)) + 1 if msb is not None else 1
                ports[name] = (kind, width)
            continue
        instance = re.fullmatch(r"(\w+) (\\\S+|\w+) ?\((.*)\)", statement)
        if instance is None:
            raise GateLevelError(f"{path}: statement {number} is neither a declaration nor a "
                                 f"cell: {statement[:80]!r}")
        if not KIT_CELL.fullmatch(instance.group(1)):
            raise GateLevelError(f"{path}: {instance.group(1)} is not an ASAP7 RVT or LVT cell")
        cells[instance.group(1)] += 1

    if ports != PORTS:
        wrong = sorted(set(ports.items()) ^ set(PORTS.items()))
        raise GateLevelError(f"{path}: ports differ from the interface: {wrong}")
    if not cells:
        raise GateLevelError(f"{path} holds no cells")
    return ports, cells


# ---------------------------------------------------------------- cell models
def kit_models(folder):
    """The kit's RVT model files and {cell base name: its module text}."""
    folder = Path(folder)
    files = sorted(folder.glob(MODEL_FILES))
    if not files:
        raise GateLevelError(f"no RVT cell models {MODEL_FILES} in {folder}")
    modules = {}
    for path in files:
        for match in KIT_MODULE.finditer(path.read_text(errors="replace")):
            modules[match.group(1)] = match.group(0)
    if not modules:
        raise GateLevelError(f"no _ASAP7_75t_R module in the models of {folder}")
    return files, modules


def lvt_models(cells, modules):
    """Verilog of the LVT cells used, each a renamed copy of its RVT model."""
    used = {}
    for cell in sorted(cells):
        base, flavour = KIT_CELL.fullmatch(cell).groups()
        if base not in modules:
            raise GateLevelError(f"no RVT model of {cell}")
        if flavour == "L":
            used[base] = modules[base]
    parts = ["// Run-time copies of kit RVT models, renamed to their LVT cells\n"
             "`timescale 1ns/10ps\n"]
    for base, text in used.items():
        renamed = re.sub(rf"^module\s+{base}_ASAP7_75t_R\b", f"module {base}_ASAP7_75t_L", text,
                         count=1, flags=re.M)
        parts.append(f"`celldefine\n{renamed}\n`endcelldefine\n")
    return "\n".join(parts), len(used)


# ---------------------------------------------------------------- Icarus
def compile_image(top, sources, folder, name, kit_files=()):
    """Icarus image of top. Any message other than the known notes fails.

    kit_files holds the paths (or folders) whose lines may carry KIT_NOTE.
    """
    folder.mkdir(parents=True, exist_ok=True)
    missing = [str(path) for path in sources if not Path(path).is_file()]
    if missing:
        raise GateLevelError(f"missing sources: {', '.join(missing)}")
    image = folder / f"{name}.vvp"
    done = subprocess.run(["iverilog", *logic_runs.ICARUS_FLAGS, "-s", top, "-o", str(image),
                           *map(str, sources)], capture_output=True, text=True)
    text = done.stdout + done.stderr
    (folder / f"{name}.compile.log").write_text(text)
    messages = [line for line in text.splitlines() if line.strip()
                and logic_runs.ICARUS_SENSITIVITY_NOTE not in line
                and not (KIT_NOTE in line and line.startswith(tuple(kit_files)))]
    if done.returncode != 0 or messages:
        raise GateLevelError(f"iverilog {name} exited {done.returncode}:\n" + "\n".join(messages[:20]))
    return image


def parameter_file(text):
    """(label, path) of a LABEL=FILE argument, or of a bare FILE labelled by its stem."""
    label, _, name = text.rpartition("=")
    path = Path(name)
    label = label or path.stem
    if not re.fullmatch(r"[A-Za-z]\w*", label):
        raise GateLevelError(f"label {label!r} of {name} is not a plain name")
    if not path.is_file():
        raise GateLevelError(f"no model parameter file {path}")
    return label, path


def compare_bringup(rtl, gate):
    """Names of the bring-up figures that differ between the RTL and the netlist."""
    return [name for name in COMPARED if rtl[name] != gate[name]]


# ---------------------------------------------------------------- run
FLAVOURS = ("rtl", "gate")


def prepare(netlist, kit_folder, workdir):
    """Logic sources of each flavour, the folders allowed the kit note, and the cell counts."""
    _, cells = read_netlist(netlist)
    model_files, modules = kit_models(kit_folder)
    lvt_text, lvt_types = lvt_models(cells, modules)
    workdir.mkdir(parents=True, exist_ok=True)
    lvt_path = workdir / "cells_lvt.v"
    lvt_path.write_text(lvt_text)
    sources = {"rtl": RTL_SOURCES, "gate": [Path(netlist), *model_files, lvt_path]}
    counts = {"cells": sum(cells.values()),
              "lvt_cells": sum(n for cell, n in cells.items() if cell.endswith("_L")),
              "lvt_cell_types": lvt_types}
    return sources, (str(kit_folder), str(lvt_path)), counts


def reset_test(sources, allowed, workdir):
    """Unknown output bits of the reset test, {flavour: count}."""
    unknown = {}
    for flavour in FLAVOURS:
        image = compile_image("tb_reset", sources[flavour] + RESET_SOURCES, workdir / "icarus",
                              f"tb_reset_{flavour}", allowed)
        result = logic_runs.simulate(image, workdir / f"reset_{flavour}", [], ["reset_unknown_bits"])
        unknown[flavour] = result["reset_unknown_bits"]
    return unknown


def bringups(sources, allowed, workdir, param_files):
    """[(label, {flavour: bring-up figures}, figures that differ)] a parameter file."""
    images = {flavour: compile_image(model_runs.TESTBENCH, sources[flavour] + BRINGUP_SOURCES,
                                     workdir / "icarus", f"{model_runs.TESTBENCH}_{flavour}",
                                     allowed)
              for flavour in FLAVOURS}
    runs = []
    for label, path in param_files:
        results = {flavour: model_runs.run_bringup(images[flavour], path,
                                                   workdir / f"{label}_{flavour}")
                   for flavour in FLAVOURS}
        runs.append((label, results, compare_bringup(results["rtl"], results["gate"])))
    return runs


def print_bringup(label, results, differ):
    print(f"{label}: {'figure':22s} {'rtl':>6s} {'gate':>6s}", file=sys.stderr)
    for name in COMPARED:
        mark = "  differs" if name in differ else ""
        print(f"{label}: {name:22s} {results['rtl'][name]:6d} {results['gate'][name]:6d}{mark}",
              file=sys.stderr)
    for flavour in FLAVOURS:
        result = results[flavour]
        print(f"{label}_done_{flavour} = {result['done']}")
        print(f"{label}_fail_{flavour} = {result['fail']}")
        print(f"{label}_flags_{flavour} = {result['flags']}")
        print(f"{label}_bringup_time_{flavour} = {result['bringup_time']}")
        for phase in range(4):
            print(f"{label}_code{phase}_{flavour} = {result[f'loaded_{phase}']}")
    print(f"{label}_figures_differing = {len(differ)}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--netlist", required=True, help="routed netlist of tx_logic (6_final.v)")
    parser.add_argument("--cells", required=True, help="folder of the kit's RVT cell models")
    parser.add_argument("--params", nargs="*", default=[], metavar="[LABEL=]FILE",
                        help="model parameter files besides the logic bench's nominal figures")
    parser.add_argument("--workdir", default=str(ROOT / "build" / "gate_level"))
    args = parser.parse_args(argv)
    workdir = Path(args.workdir).resolve()
    failed = []
    try:
        nominal = workdir / "nominal" / "model_params.txt"
        param_files = [("nominal", nominal)] + [parameter_file(text) for text in args.params]
        labels = [label for label, _ in param_files]
        if len(set(labels)) != len(labels):
            raise GateLevelError(f"parameter file labels repeat: {labels}")

        sources, allowed, counts = prepare(Path(args.netlist).resolve(), Path(args.cells).resolve(),
                                           workdir)
        for name, value in counts.items():
            print(f"{name} = {value}")

        # reset test
        for flavour, count in reset_test(sources, allowed, workdir).items():
            print(f"reset_unknown_bits_{flavour} = {count}", flush=True)
            if count:
                failed.append(f"{count} unknown output bits after reset ({flavour})")

        # bring-up on the model
        nominal.parent.mkdir(parents=True, exist_ok=True)
        model_params.write(nominal, logic_runs.model_parameters(),
                           comment="Nominal model figures of the logic bench")
        for label, results, differ in bringups(sources, allowed, workdir, param_files):
            print_bringup(label, results, differ)
            if differ:
                failed.append(f"{label}: {', '.join(differ)} differ")
    except (GateLevelError, logic_runs.BenchError, model_runs.ModelBenchError,
            model_params.ParamsError, OSError) as error:
        failed.append(str(error))
    print(f"cpu_seconds = {cpu_seconds():.1f}")
    for line in failed:
        print(f"gate_level.py: FAIL {line}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
