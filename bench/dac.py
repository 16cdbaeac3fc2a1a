#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# dac.py  DAC levels, RLM, level-map trim and de-emphasis over seeds
# ----------------------------------------------------------------------------

import math
import re
import shutil
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import benchdeck  # noqa: E402
import kitcells  # noqa: E402
import level_trim  # noqa: E402
import measure  # noqa: E402
import mismatch  # noqa: E402
import stimulus  # noqa: E402
from benchdeck import BenchError  # noqa: E402

# ---------------------------------------------------------------- run settings
SEEDS          = range(1, 21)
CODES          = 32
SLICES         = 6
DECK           = "dac"
LEVELS         = ["term_pad", "supply_net", "channel"]
SEED_PORTS     = [f"g{slice_}{side}" for slice_ in range(SLICES) for side in "pn"] + [
                  "iref", "txp", "txn", "vdd"]

# De-emphasis taps (pre, main, post) in 1/128: the post tap at a quarter of
# the full scale of 128, the main tap at the rest.
DEEMPHASIS_TAPS = (0, 96, -32)


# ---------------------------------------------------------------- the lane's DAC
def dac_top_lines(weights):
    """The DAC bias and cells, lane 0's gates on ports and lanes 1 to 3 held low."""
    lines = ["Xbias iref vbias vdd 0 dac_bias"]
    for index, weight in enumerate(weights):
        lines.append(f"Xdac{index} g{index}p 0 0 0 g{index}n 0 0 0 txp txn vbias 0 dac_cell "
                     f"weight={weight}")
    return lines


# ---------------------------------------------------------------- figures
def read_levels(text):
    """Near-end differential level (V) of each code from the run's log."""
    found = {}
    for match in re.finditer(r"^\s*level(\d+)\s*=\s*(\S+)\s*$", text, re.M):
        code = int(match.group(1))
        if code in found:
            raise BenchError(f"level{code} is printed twice")
        try:
            found[code] = float(match.group(2))
        except ValueError:
            raise BenchError(f"level{code} reads {match.group(2)!r}") from None
    if sorted(found) != list(range(CODES)):
        missing = sorted(set(range(CODES)) - set(found))
        raise BenchError(f"the log lacks the levels of codes {missing}")
    levels = [found[code] for code in range(CODES)]
    if not all(math.isfinite(level) for level in levels):
        raise BenchError("a level is not finite")
    return levels


def deemphasis_db(levels, level_map, taps=DEEMPHASIS_TAPS):
    """Post-cursor de-emphasis (dB) of a level map at the near-end pad.

    The FFE of the logic gives the DAC codes of the outer symbols 3 and 0,
    after a symbol of the other polarity (transition) and after itself
    (steady). De-emphasis is 20 log10 of the transition swing over the
    steady swing, each read from the measured levels of its two codes.
    """
    if len(levels) != CODES:
        raise BenchError(f"{CODES} levels expected, not {len(levels)}")

    def code(symbol, predecessor):
        return stimulus.ffe_code_int(level_map, taps, symbol, symbol, predecessor)

    transition = levels[code(3, 0)] - levels[code(0, 3)]
    steady = levels[code(3, 3)] - levels[code(0, 0)]
    if transition <= 0 or steady <= 0:
        raise BenchError(f"map {level_map} gives a swing of {transition:.4f} V on a transition "
                         f"and {steady:.4f} V held, so no de-emphasis can be read")
    return 20 * math.log10(transition / steady)


# ---------------------------------------------------------------- run files
def netlist_text(env):
    lines = [f"* dac netlists at {env['corner']}", f".include {env['header']}",
             f".include {env['cells']}"]
    lines += [f".include {ROOT / 'build' / 'spice' / name}.spice" for name in LEVELS]
    lines += [f".include {benchdeck.DAC_GATES}", ".include kit_cells.spice"]
    return "\n".join(lines) + "\n"


def run_seed(env, flat, seed):
    values = mismatch.draw(flat.devices, seed)
    title = f"dac stimulus at {env['corner']}: seed {seed}, {len(flat.devices)} devices"
    (env["workdir"] / "dac_stimulus.spice").write_text(
        mismatch.netlist_text(flat, values, title, "dac_seed", SEED_PORTS))
    text = benchdeck.run_ngspice(env["workdir"] / f"{DECK}.sp", env["workdir"], "dac_done")
    shutil.copyfile(env["workdir"] / f"{DECK}.log", env["workdir"] / f"{DECK}_seed{seed:02d}.log")
    return values, read_levels(text)


# ---------------------------------------------------------------- main
def main():
    env = benchdeck.environment()
    workdir = env["workdir"]
    for name in LEVELS + ["tx_lane", "slice"]:
        if not (ROOT / "build" / "spice" / f"{name}.spice").is_file():
            raise BenchError(f"build/spice/{name}.spice is missing: run make netlists first")
    weights = mismatch.lane_weights(ROOT / "build" / "spice" / "tx_lane.spice",
                                    ROOT / "build" / "spice" / "slice.spice")
    library = mismatch.read_library([env["cells"]])
    flat = mismatch.flatten(dac_top_lines(weights), library)
    kitcells.write([benchdeck.CLOCK_DRIVER, benchdeck.DATA_DRIVER], workdir)
    (workdir / "dac_netlists.spice").write_text(netlist_text(env))
    shutil.copyfile(ROOT / "bench" / f"{DECK}.sp", workdir / f"{DECK}.sp")

    # seeds
    offsets, results = [], []
    for seed in SEEDS:
        values, levels = run_seed(env, flat, seed)
        offsets.append(values)
        untrimmed = level_trim.map_rlm(levels, level_trim.RESET_MAP)
        found = level_trim.trim(levels)
        results.append({"seed": seed, "levels": levels, "untrimmed": untrimmed, "trim": found,
                        "deemphasis": deemphasis_db(levels, found.level_map)})

    # per seed
    for result in results:
        prefix = f"seed{result['seed']:02d}"
        found = result["trim"]
        print(f"{prefix}_span = {found.span}")
        for index, code in enumerate(found.level_map):
            print(f"{prefix}_code{index} = {code}")
        print(f"{prefix}_rlm = {found.rlm:.4f}")
        print(f"{prefix}_rlm_untrimmed = {result['untrimmed']:.4f}")
        print(f"{prefix}_deemphasis_db = {result['deemphasis']:.3f}")
        print(f"{prefix}_swing_mv = {(result['levels'][-1] - result['levels'][0]) * 1e3:.1f}")

    # worst seeds
    worst = min(results, key=lambda result: (result["trim"].rlm, result["seed"]))
    worst_untrimmed = min(results, key=lambda result: (result["untrimmed"], result["seed"]))
    worst_deemphasis = min(results, key=lambda result: (result["deemphasis"], result["seed"]))
    sigma = mismatch.one_fin_sigma(flat.devices * len(results), np.concatenate(offsets))
    print(f"rlm_trimmed_min = {worst['trim'].rlm:.4f}")
    print(f"rlm_trimmed_worst_seed = {worst['seed']}")
    print(f"rlm_untrimmed_min = {worst_untrimmed['untrimmed']:.4f}")
    print(f"rlm_untrimmed_worst_seed = {worst_untrimmed['seed']}")
    print(f"deemphasis_range_db = {worst_deemphasis['deemphasis']:.3f}")
    print(f"deemphasis_worst_seed = {worst_deemphasis['seed']}")
    print(f"span_min = {min(result['trim'].span for result in results)}")
    print(f"trim_misses = {sum(not result['trim'].meets for result in results)}")
    print(f"seeds = {len(results)}")
    print(f"devices_per_seed = {len(flat.devices)}")
    print(f"offset_sigma_1fin_mv = {sigma * 1e3:.2f}")
    print(f"cpu_seconds = {benchdeck.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, measure.MeasureError, mismatch.MismatchError, level_trim.TrimError,
            kitcells.KitCellError, OSError, ValueError) as error:
        print(f"dac.py: {error}", file=sys.stderr)
        sys.exit(1)
