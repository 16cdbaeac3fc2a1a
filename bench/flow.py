#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# flow.py  Routed tx_logic: violations, slack, derate, t_rtl and psel
# ----------------------------------------------------------------------------

import argparse
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import logic_timing  # noqa: E402
import stimulus  # noqa: E402
from benchdeck import cpu_seconds  # noqa: E402

# ---------------------------------------------------------------- run settings
FLOW_SCRIPT   = ROOT / "flow" / "run_flow.sh"
RUN_PATH      = Path("asap7") / "tx_logic" / "base"
FLOW_CORNERS  = ("slow", "fast")
CORNERS       = FLOW_CORNERS + ("typical",)
SINGLE_CORNER = ("typical",)       # timed alone, so its paths name no corner
PERIOD_PS     = 500.0
PHASE_PS      = PERIOD_PS / stimulus.LANES
FILL_CELLS    = ("Fill cell", "Tap cell")
TABLE_TOLERANCE_PS = 2.0          # t_rtl against bench/logic_timing.csv


class ReportError(Exception):
    pass


# ---------------------------------------------------------------- numbers
NUMBER = re.compile(r"^-?\d+(\.\d+)?([eE][-+]?\d+)?$")


def number(text, what):
    """A finite number from a report field, or ReportError."""
    text = str(text).strip()
    if not NUMBER.match(text):
        raise ReportError(f"{what}: {text!r} is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise ReportError(f"{what}: {text!r} is not finite")
    return value


# ---------------------------------------------------------------- sections
# Each section is a rule of '=', its title, a rule of '-', then its text, as
# the flow's own report_metrics writes them.
SECTION = re.compile(r"^={20,}\n(.*)\n-{20,}\n", re.M)


def sections(text, label):
    """Title to text of every section of a report."""
    parts = SECTION.split(text)
    found = {}
    for title, body in zip(parts[1::2], parts[2::2]):
        title = title.strip()
        if title in found:
            raise ReportError(f"{label}: section '{title}' appears twice")
        found[title] = body
    return found


def section(found, title, label):
    if title not in found:
        raise ReportError(f"{label}: no section '{title}'")
    return found[title]


# ---------------------------------------------------------------- timing paths
ARRIVAL  = re.compile(r"^\s*(\S+)\s+data arrival time\s*$", re.M)
SLACK    = re.compile(r"^\s*(\S+)\s+slack \((?:MET|VIOLATED)\)\s*$", re.M)
CORNER   = re.compile(r"^Corner: (\S+)\s*$", re.M)
ENDPOINT = re.compile(r"^Endpoint: (\S+)", re.M)
START    = re.compile(r"^Startpoint: (\S+)", re.M)


def timing_paths(body, corner, label):
    """(startpoint, endpoint, arrival, slack) of every path of one report_checks."""
    blocks = re.split(r"^(?=Startpoint: )", body, flags=re.M)[1:]
    if not blocks:
        raise ReportError(f"{label}: no timing path")
    paths = []
    for block in blocks:
        corners = CORNER.findall(block)
        if corners != ([] if corner in SINGLE_CORNER else [corner]):
            raise ReportError(f"{label}: path timed at {corners or 'no corner'}, not {corner}")
        arrivals = ARRIVAL.findall(block)
        slacks = SLACK.findall(block)
        if len(arrivals) != 2 or len(slacks) != 1:
            raise ReportError(f"{label}: path without its arrival and slack lines")
        arrival = number(arrivals[0], f"{label} arrival")
        if number(arrivals[1], f"{label} arrival") != -arrival:
            raise ReportError(f"{label}: the two arrival lines disagree")
        paths.append((START.search(block).group(1), ENDPOINT.search(block).group(1), arrival,
                      number(slacks[0], f"{label} slack")))
    return paths


def worst_slack(found, title, corner, label):
    return min(slack for _, _, _, slack in
               timing_paths(section(found, title, label), corner, f"{label} {title}"))


def data_path(found, title, corner, label):
    """(startpoint, endpoint, arrival) of the one path to a d port in a section."""
    paths = timing_paths(section(found, title, label), corner, f"{label} {title}")
    if len(paths) != 1:
        raise ReportError(f"{label} {title}: {len(paths)} paths, not one")
    start, end, arrival, _ = paths[0]
    if not re.fullmatch(r"d\[\d+\]", end):
        raise ReportError(f"{label} {title}: ends at {end}, not at a d port")
    return start, end, arrival


def derate_ratio(found, corner, edge, label):
    """Arrival with the derate over arrival without it, on the same clk-to-d path."""
    derated = data_path(found, f"{corner} clk to d {edge}", corner, label)
    plain = data_path(found, f"{corner} clk to d {edge} without derate", corner, label)
    if derated[:2] != plain[:2]:
        raise ReportError(f"{label}: the {edge} clk-to-d path differs without the derate")
    if plain[2] <= 0:
        raise ReportError(f"{label}: clk-to-d arrival {plain[2]} ps without the derate")
    return derated[2] / plain[2]


def corner_figures(text, corner, label):
    """Slack, clk-to-d times and derate of one corner's report."""
    found = sections(text, label)
    latest = data_path(found, f"{corner} clk to d latest", corner, label)[2]
    earliest = data_path(found, f"{corner} clk to d earliest", corner, label)[2]
    return {
        "setup_slack":  worst_slack(found, f"{corner} setup", corner, label),
        "hold_slack":   worst_slack(found, f"{corner} hold", corner, label),
        "t_rtl":        latest,
        "t_rtl_early":  earliest,
        "late_derate":  derate_ratio(found, corner, "latest", label) - 1.0,
        "early_derate": 1.0 - derate_ratio(found, corner, "earliest", label),
    }


# ---------------------------------------------------------------- flow reports
def metric(metrics, key, label):
    if key not in metrics:
        raise ReportError(f"{label}: no metric {key}")
    return number(metrics[key], f"{label} {key}")


def read_metrics(path):
    if not path.is_file():
        raise ReportError(f"missing {path}")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: {error}") from None


CELL_ROW = re.compile(r"^\s{2}(\S.*?)\s{2,}(\S+)\s+(\S+)\s*$")


def cell_count(log_text, label):
    """Cells other than fill and taps, from the flow's report_cell_usage."""
    start = log_text.find("Cell type report:")
    if start < 0:
        raise ReportError(f"{label}: no cell type report")
    rows = {}
    for line in log_text[start:].splitlines()[1:]:
        match = CELL_ROW.match(line)
        if not match:
            break
        rows[match.group(1)] = number(match.group(2), f"{label} {match.group(1)} count")
    if "Total" not in rows:
        raise ReportError(f"{label}: cell type report without a total")
    return int(rows["Total"] - sum(rows.get(kind, 0) for kind in FILL_CELLS))


# ---------------------------------------------------------------- psel
def psel_margin(psel, t_latest, t_earliest, clock_pin=0.0, period=PERIOD_PS):
    """Margin (ps) of phase psel at the first retime's clock pin, times in ps after ck_logic."""
    try:
        return stimulus.psel_margin(psel, t_latest, t_earliest, clock_pin, period)
    except ValueError as error:
        raise ReportError(str(error)) from None


def choose_psel(t_latest, t_earliest, clock_pin, period=PERIOD_PS):
    """psel with the larger of both margins, times in ps."""
    try:
        return stimulus.choose_psel(t_latest, t_earliest, clock_pin, period)
    except ValueError as error:
        raise ReportError(str(error)) from None


def flow_figures(run, clock_pins):
    """The flow's figures, psel chosen with the clock-pin delays (ps) of clock_pins by corner."""
    missing = [corner for corner in CORNERS if corner not in clock_pins]
    if missing:
        raise ReportError(f"no clock-pin delay for the {', '.join(missing)} corner")
    reports = run / "reports" / RUN_PATH
    logs = run / "logs" / RUN_PATH

    corners = {}
    for corner in CORNERS:
        path = reports / f"6_timing_{corner}.rpt"
        if not path.is_file():
            raise ReportError(f"missing {path}")
        corners[corner] = corner_figures(path.read_text(), corner, path.name)

    route = read_metrics(logs / "5_2_route.json")
    finish = read_metrics(logs / "6_report.json")
    report_log = logs / "6_report.log"
    if not report_log.is_file():
        raise ReportError(f"missing {report_log}")

    derates = [corners[corner][edge] for corner in FLOW_CORNERS
               for edge in ("late_derate", "early_derate")]
    figures = {
        "route_violations": int(metric(route, "detailedroute__route__drc_errors", "5_2_route.json")),
        "derate_pct":       100.0 * min(derates),
    }
    for corner in FLOW_CORNERS:
        figures[f"setup_slack_{corner}_ps"] = corners[corner]["setup_slack"]
        figures[f"hold_slack_{corner}_ps"] = corners[corner]["hold_slack"]
    figures["cell_count"] = cell_count(report_log.read_text(), report_log.name)
    figures["core_area_um2"] = metric(finish, "finish__design__core__area", "6_report.json")

    for corner in CORNERS:
        t_latest = corners[corner]["t_rtl"]
        t_earliest = corners[corner]["t_rtl_early"]
        clock_pin = clock_pins[corner]
        psel = choose_psel(t_latest, t_earliest, clock_pin)
        figures[f"t_rtl_{corner}_ps"] = t_latest
        figures[f"t_rtl_early_{corner}_ps"] = t_earliest
        figures[f"clock_pin_{corner}_ps"] = clock_pin
        figures[f"psel_{corner}"] = psel
        figures[f"psel_margin_{corner}_ps"] = psel_margin(psel, t_latest, t_earliest, clock_pin)
    return figures


def reset_figures(figures, reset):
    """Margin (ps) of the psel register's reset value at each corner, and the smallest."""
    figures = dict(figures)
    margins = [psel_margin(reset, figures[f"t_rtl_{corner}_ps"], figures[f"t_rtl_early_{corner}_ps"],
                           figures[f"clock_pin_{corner}_ps"]) for corner in CORNERS]
    for corner, margin in zip(CORNERS, margins):
        figures[f"reset_psel_margin_{corner}_ps"] = margin
    figures["reset_psel"] = reset
    figures["reset_psel_margin_ps"] = min(margins)
    return figures


# ---------------------------------------------------------------- timing table
def table_mismatches(figures, table, tolerance_ps=TABLE_TOLERANCE_PS):
    """Corners where the flow's psel or t_rtl differs from the lane's timing table."""
    found = []
    for corner in CORNERS:
        row = table.get(corner)
        if row is None:
            raise ReportError(f"the timing table has no {corner} corner")
        difference = figures[f"t_rtl_{corner}_ps"] - row.t_rtl * 1e12
        if figures[f"psel_{corner}"] != row.psel or abs(difference) > tolerance_ps:
            found.append(corner)
    return found


def table_figures(figures, table):
    figures = dict(figures)
    for corner in CORNERS:
        figures[f"table_t_rtl_diff_{corner}_ps"] = figures[f"t_rtl_{corner}_ps"] - table[corner].t_rtl * 1e12
    figures["table_mismatches"] = len(table_mismatches(figures, table))
    return figures


# ---------------------------------------------------------------- run
def run_flow(run):
    run.mkdir(parents=True, exist_ok=True)
    log = run / "run_flow.log"
    with log.open("w") as output:
        done = subprocess.run(["bash", str(FLOW_SCRIPT), str(run)], stdout=output,
                              stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise ReportError(f"{FLOW_SCRIPT.name} exited {done.returncode}, see {log}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--reuse", action="store_true",
                        help="read the flow outputs already in this run folder")
    args = parser.parse_args()

    signoff_dir = os.environ.get("SIGNOFF_DIR")
    workdir = Path(signoff_dir) if signoff_dir else ROOT / "build"
    run = workdir / "flow"
    try:
        if not args.reuse:
            run_flow(run)
        table = logic_timing.read_table()
        clock_pins = {corner: row.clock_pin * 1e12 for corner, row in table.items()}
        figures = table_figures(flow_figures(run, clock_pins), table)
        figures = reset_figures(figures, logic_timing.reset_psel())
    except (ReportError, logic_timing.TimingError, OSError) as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.2f}")
    print(f"cpu_seconds = {cpu_seconds():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
