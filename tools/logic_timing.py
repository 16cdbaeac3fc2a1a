#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# logic_timing.py  The logic's output time and psel at each corner
# ----------------------------------------------------------------------------
"""t_rtl and psel of each lane corner, from the routed logic's timing.

bench/logic_timing.csv holds, for the flow's slow, typical and fast corners,
the latest and earliest change of d[23:0] after ck_logic (clock tree
included), how much later than ck_logic the selected phase reaches the first
retime's clock pin (less its k x 125 ps), and the psel that the rule picks
from the three. The lane and model benches read it at their corner. The file
is written from a finished flow run and the lane's clock-pin figures:

    python3 tools/logic_timing.py build/flow --clock-pin-ps SLOW TYPICAL FAST --source TEXT
"""

import argparse
import csv
import io
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import stimulus  # noqa: E402

TABLE       = ROOT / "bench" / "logic_timing.csv"
REGISTERS   = ROOT / "rtl" / "reg_file.sv"
FLOW_CORNER = {"ss": "slow", "tt": "typical", "ff": "fast"}
PERIOD      = 500e-12
COLUMNS     = ["corner", "t_rtl_ps", "t_rtl_early_ps", "clock_pin_ps", "psel", "psel_margin_ps"]
MARGIN_TOLERANCE = 0.01e-12        # margin column against the rule, rounding of two decimals


class TimingError(Exception):
    pass


@dataclass
class Timing:
    corner: str          # the flow's corner
    t_rtl: float         # s, latest change of d after ck_logic
    t_rtl_early: float   # s, earliest change
    clock_pin: float     # s, first retime's clock pin after ck_logic, less psel x 125 ps
    psel: int
    margin: float        # s, sampling edge to the nearer end of the data window


# ---------------------------------------------------------------- reading
def _number(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise TimingError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise TimingError(f"{what}: {text!r} is not finite")
    return value


def read_table(path=TABLE):
    """Flow corner to Timing, every row checked against the psel rule."""
    path = Path(path)
    if not path.is_file():
        raise TimingError(f"missing {path}")
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    reader = csv.DictReader(lines)
    if reader.fieldnames != COLUMNS:
        raise TimingError(f"{path.name}: columns {reader.fieldnames}, expected {COLUMNS}")
    table = {}
    for record in reader:
        name = record["corner"]
        what = f"{path.name} {name}"
        psel_value = _number(record["psel"], f"{what} psel")
        if psel_value not in (0, 1, 2, 3):
            raise TimingError(f"{what}: psel {record['psel']} outside 0..3")
        timing = Timing(name,
                        _number(record["t_rtl_ps"], f"{what} t_rtl") * 1e-12,
                        _number(record["t_rtl_early_ps"], f"{what} t_rtl_early") * 1e-12,
                        _number(record["clock_pin_ps"], f"{what} clock_pin") * 1e-12,
                        int(psel_value),
                        _number(record["psel_margin_ps"], f"{what} margin") * 1e-12)
        if not 0 < timing.t_rtl_early <= timing.t_rtl < PERIOD:
            raise TimingError(f"{what}: d changes from {timing.t_rtl_early * 1e12:.1f} to "
                              f"{timing.t_rtl * 1e12:.1f} ps, not inside one period")
        rule = stimulus.choose_psel(timing.t_rtl, timing.t_rtl_early, timing.clock_pin, PERIOD)
        if timing.psel != rule:
            raise TimingError(f"{what}: psel {timing.psel}, but the rule picks {rule}")
        margin = stimulus.psel_margin(timing.psel, timing.t_rtl, timing.t_rtl_early,
                                      timing.clock_pin, PERIOD)
        if abs(margin - timing.margin) > MARGIN_TOLERANCE:
            raise TimingError(f"{what}: margin {timing.margin * 1e12:.2f} ps, but the rule gives "
                              f"{margin * 1e12:.2f} ps")
        if name in table:
            raise TimingError(f"{what}: corner given twice")
        table[name] = timing
    missing = sorted(set(FLOW_CORNER.values()) - set(table))
    if missing:
        raise TimingError(f"{path.name}: no row for {', '.join(missing)}")
    return table


def at_corner(corner, path=TABLE):
    """Timing for a lane corner (tt, ss or ff)."""
    if corner not in FLOW_CORNER:
        raise TimingError(f"no flow corner for the lane corner {corner!r}")
    return read_table(path)[FLOW_CORNER[corner]]


def reset_psel(path=REGISTERS):
    """psel out of reset, from the register file's PSEL_RESET."""
    path = Path(path)
    if not path.is_file():
        raise TimingError(f"missing {path}")
    found = re.findall(r"\bPSEL_RESET\s*=\s*2'd([0-3])\s*;", path.read_text())
    if len(found) != 1:
        raise TimingError(f"{path.name}: {len(found)} PSEL_RESET values, expected one")
    return int(found[0])


# ---------------------------------------------------------------- writing
def table_text(figures, source):
    """The table's text from the flow bench's figures."""
    output = io.StringIO()
    output.write("# Generated by `python3 tools/logic_timing.py` from the flow bench's figures\n")
    output.write(f"# and the lane bench's clock_pin_ps: {source}.\n")
    output.write("# Times in ps after ck_logic, clock tree included. clock_pin_ps is the\n"
                 "# selected phase at the first retime's clock pin, less psel x 125 ps.\n")
    writer = csv.writer(output, lineterminator="\n")
    writer.writerow(COLUMNS)
    for corner in ("slow", "typical", "fast"):
        try:
            writer.writerow([corner,
                             f"{figures[f't_rtl_{corner}_ps']:.2f}",
                             f"{figures[f't_rtl_early_{corner}_ps']:.2f}",
                             f"{figures[f'clock_pin_{corner}_ps']:.2f}",
                             f"{figures[f'psel_{corner}']}",
                             f"{figures[f'psel_margin_{corner}_ps']:.2f}"])
        except KeyError as error:
            raise TimingError(f"the flow's figures have no {error.args[0]}") from None
    return output.getvalue()


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", type=Path, help="folder of a finished flow run (build/flow)")
    parser.add_argument("--clock-pin-ps", type=float, nargs=3, required=True,
                        metavar=("SLOW", "TYPICAL", "FAST"),
                        help="the lane's clock_pin_ps at ss, tt and ff")
    parser.add_argument("--source", required=True,
                        help="what the runs were, for the file's header (the commits)")
    parser.add_argument("-o", "--output", type=Path, default=TABLE)
    args = parser.parse_args()

    sys.path.insert(0, str(ROOT / "bench"))
    import flow  # noqa: E402
    try:
        clock_pins = dict(zip(("slow", "typical", "fast"), args.clock_pin_ps))
        text = table_text(flow.flow_figures(args.run, clock_pins), args.source)
    except (flow.ReportError, TimingError) as error:
        print(f"logic_timing.py: {error}", file=sys.stderr)
        return 1
    args.output.write_text(text)
    try:
        read_table(args.output)
    except TimingError as error:
        print(f"logic_timing.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
