#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# corner_runs.py  Benches at crossed corners and at doubled wire loads
# ----------------------------------------------------------------------------
"""Run benches through `signoff sim` away from the locked corners and tabulate their rows.

    corner_runs.py crossed    [-j N]   each block's shortest bench at the four crossings, and
                                       the lane at ss_cold and ff_hot_low
    corner_runs.py wire-loads [-j N] [--reference VALUES_CSV]
                                       every bench at every corner, cwire 0.15 and 0.30 fF;
                                       with a reference, the 1x rows come from the values.csv
                                       of a whole sign-off run of the same commit

Each run has its own folder under build/corner_runs. The table goes to doc/
and names the command, the commit and every run that failed.
"""

import argparse
import csv
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/lane.toml"
OUT = ROOT / "build" / "corner_runs"

# ---------------------------------------------------------------- run sets
# The crossings that the specification's ranges allow beyond the locked
# corners: process, supply, temperature and the passives' spread apart.
CROSSINGS = {
    "ss_cold":       ("ss", ["temp=0"]),
    "ff_hot_low":    ("ff", ["temp=105", "vdd=0.665"]),
    "ss_passive_lo": ("ss", ["rspread=0.85", "cspread=0.90"]),
    "ff_passive_hi": ("ff", ["rspread=1.15", "cspread=1.10"]),
}

# A lane run costs about 17 CPU minutes, so the lane takes the two crossings of
# supply and temperature only, and is listed first to start first.
CROSSED_BENCHES = ["lane", "comparator", "handover", "dac", "jitter", "retimer", "model", "dcc"]
LANE_CROSSINGS  = ["ss_cold", "ff_hot_low"]

CORNERS = ["tt", "ss", "ff"]
WIRE_LOADS = {"1x": [], "2x": ["cwire=0.3e-15"]}
# The channel is off-die and the logic bench runs on the model, so neither
# carries a wire load.
WIRE_BENCHES = ["comparator", "handover", "dac", "jitter", "retimer", "model", "dcc", "lane"]
NO_CORNER_BENCHES = {"channel", "logic"}

ROW = re.compile(r"^row (\w+), (met|missed|not measured|measured)\b[^:]*:\s*(.*)$")


@dataclass
class Run:
    bench: str
    corner: str
    settings: list
    label: str
    folder: Path
    rows: dict = field(default_factory=dict)      # row -> (status, value, unit)
    error: str = ""
    expected: tuple = ()                          # rows that the run must print


class RunError(Exception):
    pass


# ---------------------------------------------------------------- one run
def command(run):
    args = ["signoff", "sim", CONFIG, run.bench, "--out", str(run.folder / "sim")]
    if run.bench not in NO_CORNER_BENCHES:
        args += ["--corner", run.corner]
    for setting in run.settings:
        args += ["--at", setting]
    return args


def read_rows(text, values_csv, expected=()):
    """Row status from the printed lines and values from spec/values.csv.

    A value that is not a number, or a row of expected that was not printed,
    raises RunError.
    """
    rows = {}
    for line in text.splitlines():
        match = ROW.match(line.strip())
        if match:
            rows[match.group(1)] = [match.group(2), None, ""]
    if values_csv.is_file():
        with values_csv.open() as handle:
            for record in csv.DictReader(handle):
                name, value = record.get("row"), record.get("value")
                if name in rows and value not in ("", None):
                    try:
                        rows[name][1] = float(value)
                    except ValueError:
                        raise RunError(f"{values_csv}: row {name} has value {value!r}") from None
                    rows[name][2] = record.get("unit") or ""
    missing = [name for name in expected if name not in rows]
    if missing:
        raise RunError(f"rows not printed: {', '.join(missing)}")
    return {name: tuple(value) for name, value in rows.items()}


def execute(run, again=True):
    # signoff refuses an --out folder that holds other files, so the record of
    # the commit and the log sit beside its own folder
    run.folder.mkdir(parents=True, exist_ok=True)
    log = run.folder / "sim.log"
    if again or not log.is_file():
        (run.folder / "commit").write_text(commit() + "\n")
        done = subprocess.run(command(run), cwd=ROOT, capture_output=True, text=True)
        text = done.stdout + done.stderr
        log.write_text(text)
        status = f"exit {done.returncode}"
    else:
        text = log.read_text()
        status = f"read from {log}"
    try:
        run.rows = read_rows(text, run.folder / "sim" / "spec" / "values.csv", run.expected)
    except RunError as error:
        run.error = f"{error} ({status})"
    if not run.rows and not run.error:
        run.error = f"no row printed ({status})"
    failed = [line for line in text.splitlines() if "exited with" in line or "failed" in line]
    if failed and not run.error:
        run.error = failed[0].strip()[:200]
    return run


def run_all(runs, jobs, again=True):
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(lambda run: execute(run, again), runs))


# ---------------------------------------------------------------- tables
def commit():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                          capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return done.stdout.strip() + (" with local changes" if dirty else "")


def fmt(value):
    if value is None:
        return "none"
    return f"{value:.4g}"


def crossed_table(runs):
    lines = ["| Bench | Crossing | Row | Figure | Status |", "|---|---|---|---|---|"]
    for run in runs:
        if run.error:
            lines.append(f"| {run.bench} | {run.label} | | | run failed: {run.error} |")
        for name, (status, value, unit) in sorted(run.rows.items()):
            lines.append(f"| {run.bench} | {run.label} | {name} | {fmt(value)} {unit} | {status} |")
    return lines


def with_unit(value, unit):
    return "not measured" if value is None else f"{fmt(value)} {unit}".strip()


def wire_table(runs, row_corners=None):
    """Each row at 1x and 2x. row_corners maps a row to the corners it is judged at."""
    row_corners = row_corners or {}
    by_key = {}
    for run in runs:
        for name, (status, value, unit) in run.rows.items():
            if run.corner not in row_corners.get(name, CORNERS):
                continue
            by_key.setdefault((name, run.corner), {})[run.label] = (status, value, unit)
    errors = [f"| {run.bench} | {run.corner} | {run.label} | {run.error} |"
              for run in runs if run.error]
    lines = ["| Row | Corner | 1x | 2x | Movement | Status at 2x |", "|---|---|---|---|---|---|"]
    for (name, corner), found in sorted(by_key.items()):
        one = found.get("1x", (None, None, ""))
        two = found.get("2x", (None, None, ""))
        unit = one[2] or two[2]
        move = (two[1] - one[1]) if one[1] is not None and two[1] is not None else None
        lines.append(f"| {name} | {corner} | {with_unit(one[1], unit)} | {with_unit(two[1], unit)} | "
                     f"{'' if move is None else fmt(move)} | {two[0] or 'not run'} |")
    if errors:
        lines += ["", "Runs that failed:", "", "| Bench | Corner | Load | Message |",
                  "|---|---|---|---|"] + errors
    return lines


def run_commits(runs):
    """The commits that the runs were made at, from each run folder."""
    found = set()
    for run in runs:
        record = run.folder / "commit"
        found.add(record.read_text().strip() if record.is_file() else "unknown")
    return ", ".join(sorted(found))


def write_doc(path, title, intro, lines):
    text = [f"# {title}", "", intro, "", *lines, ""]
    path.write_text("\n".join(text))


def spec_corners():
    """Row name to the corners at which the configuration judges it."""
    import results_table
    return {row["name"]: row.get("corners", list(CORNERS)) for row in results_table.spec_rows()}


def bench_rows(bench):
    """Names of the rows whose figure the bench prints."""
    import results_table
    return tuple(row["name"] for row in results_table.spec_rows()
                 if row["figure"].split(".")[0] == bench)


# ---------------------------------------------------------------- sets
def crossed_runs(benches):
    runs = []
    for bench in benches:
        labels = LANE_CROSSINGS if bench == "lane" else CROSSINGS
        expected = bench_rows(bench)
        for label in labels:
            corner, settings = CROSSINGS[label]
            runs.append(Run(bench, corner, settings, label, OUT / "crossed" / f"{bench}_{label}",
                            expected=expected))
    return runs


def wire_runs(benches, loads=WIRE_LOADS):
    runs = []
    for bench in benches:
        corners = ["tt"] if bench in NO_CORNER_BENCHES else CORNERS
        for corner in corners:
            for label, settings in loads.items():
                runs.append(Run(bench, corner, settings, label,
                                OUT / "wire_loads" / f"{bench}_{corner}_{label}"))
    return runs


def reference_runs(path):
    """The 1x rows of a whole sign-off run, one Run a corner, from its values.csv."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"no reference table {path}")
    runs = {}
    with path.open() as handle:
        for record in csv.DictReader(handle):
            corner = record["where"].strip()
            if corner not in CORNERS:
                continue
            run = runs.setdefault(corner, Run("signoff run", corner, [], "1x", path.parent))
            if record["value"] in ("", None):
                raise RunError(f"{path}: row {record['row']} at {corner} has no value")
            run.rows[record["row"]] = ("met", float(record["value"]), record.get("unit", ""))
    if not runs:
        raise RunError(f"{path} holds no row at {', '.join(CORNERS)}")
    return list(runs.values())


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("set", choices=["crossed", "wire-loads"])
    parser.add_argument("-j", "--jobs", type=int, default=4)
    parser.add_argument("--bench", action="append", help="only these benches")
    parser.add_argument("--reference", help="values.csv of a whole sign-off run for the 1x rows")
    parser.add_argument("--reference-run", help="that run, as the table's header names it "
                        "(default: the file's path)")
    parser.add_argument("--output", help="the table's file under doc/, for a part of a set "
                        "(default: crossed_corners.md or wire_loads.md)")
    parser.add_argument("--tabulate", action="store_true",
                        help="read the runs already in build/corner_runs, run nothing")
    args = parser.parse_args(argv)

    if args.set == "crossed":
        benches = args.bench or CROSSED_BENCHES
        runs = run_all(crossed_runs(benches), args.jobs, not args.tabulate)
        write_doc(ROOT / "doc" / (args.output or "crossed_corners.md"), "Crossed corners",
                  f"Generated by `python3 tools/corner_runs.py crossed` from runs made at commit "
                  f"{run_commits(runs)}, schematic. Crossings: " + "; ".join(
                      f"{label} = {corner} with {', '.join(settings)}"
                      for label, (corner, settings) in CROSSINGS.items()) + "."
                  + (f" The lane runs at {' and '.join(LANE_CROSSINGS)} only." if "lane" in benches else ""),
                  crossed_table(runs))
    else:
        benches = args.bench or WIRE_BENCHES
        if args.reference:
            reference = reference_runs(args.reference)
            runs = run_all(wire_runs(benches, {"2x": WIRE_LOADS["2x"]}), args.jobs,
                           not args.tabulate)
            named = args.reference_run or f"whose table is {args.reference}"
            source = (f"the 1x figures are those of the whole sign-off run {named}, "
                      "and the met or missed status is that of the 2x run")
        else:
            reference = []
            runs = run_all(wire_runs(benches), args.jobs, not args.tabulate)
            source = "both loads were run here"
        write_doc(ROOT / "doc" / (args.output or "wire_loads.md"), "Doubled wire loads",
                  f"Generated by `python3 tools/corner_runs.py wire-loads` from runs made at commit "
                  f"{run_commits(runs)}, "
                  "schematic. Every bench at every corner with cwire at 0.15 fF (1x) and "
                  f"0.30 fF (2x) a net; {source}. The channel is off-die and the logic bench "
                  "runs on the model, so their rows are not rerun.", wire_table(reference + runs,
                                                                             spec_corners()))
    failed = [run for run in runs if run.error]
    for run in failed:
        print(f"{run.bench} {run.label} {run.corner}: {run.error}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
