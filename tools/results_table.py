#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# results_table.py  Every row of a sign-off run in one table
# ----------------------------------------------------------------------------
"""The results table of the datasheet, from the values.csv of a sign-off run.

Each [[spec]] row of the configuration (the locked limits and the project's
own rows) gets one line with its figure at every corner that the run
measured, its limit, the bench that printed it and whether the figure comes
from the schematic, the model or a configured block. A row that the run did
not measure is written as such, never left out.

    python3 tools/results_table.py build/signoff/lane/spec/values.csv \\
        --run "fresh-clone .ci/run at commit abc1234" -o doc/results.md
"""

import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

ROOT    = Path(__file__).resolve().parent.parent
CONFIG  = ROOT / "signoff" / "lane.toml"
CORNERS = ("tt", "ss", "ff")
SOURCES = {"schematic": "schematic", "configured": "configured", "model": "model"}
BENCH_SOURCES = {"model": "model", "flow": "layout", "logic": "RTL"}


class TableError(Exception):
    pass


# ---------------------------------------------------------------- rows
def spec_rows(config=CONFIG):
    """[[spec]] rows of a configuration and the files it includes, in order."""
    config = Path(config)
    try:
        data = tomllib.loads(config.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"{config}: {error}") from None
    rows = []
    includes = data.get("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        rows += spec_rows(ROOT / name if not Path(name).is_absolute() else Path(name))
    for row in data.get("spec", []):
        for key in ("name", "figure"):
            if key not in row:
                raise TableError(f"{config.name}: a [[spec]] row without {key}")
        rows.append(row)
    return rows


def limit_text(row):
    parts = []
    unit = row.get("unit", "")
    if "min" in row:
        parts.append(f"≥ {row['min']:g}")
    if "max" in row:
        parts.append(f"≤ {row['max']:g}")
    text = " and ".join(parts) if parts else "reported"
    if unit and parts:
        text += f" {unit}"
    if row.get("stretch"):
        text += " (stretch)"
    return text


# ---------------------------------------------------------------- values
def read_values(path):
    """(row, corner) to (value, unit, source) from a sign-off values.csv."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"missing {path}")
    values = {}
    with path.open() as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise TableError(f"{path.name}: columns {reader.fieldnames}")
        for record in reader:
            key = (record["row"], record["where"])
            if key in values:
                raise TableError(f"{path.name}: {key[0]} at {key[1]} given twice")
            try:
                value = float(record["value"])
            except ValueError:
                raise TableError(f"{path.name}: {key[0]} at {key[1]} reads "
                                 f"{record['value']!r}") from None
            if not math.isfinite(value):
                raise TableError(f"{path.name}: {key[0]} at {key[1]} is not finite")
            source = SOURCES.get(record["netlist"])
            if source is None:
                raise TableError(f"{path.name}: {key[0]} has an unknown source "
                                 f"{record['netlist']!r}")
            values[key] = (value, record["unit"], source)
    if not values:
        raise TableError(f"{path.name} holds no figure")
    return values


def status(row, measured):
    """met, unmet or reported, over the corners that the run measured."""
    if not measured:
        return "not measured"
    if "min" not in row and "max" not in row:
        return "reported"
    missed = [value for value in measured
              if ("min" in row and value < row["min"]) or ("max" in row and value > row["max"])]
    if not missed:
        return "met"
    return "unmet (out of reach)" if row.get("out_of_reach") else "unmet"


def figure_text(value):
    if value == int(value) and abs(value) < 1e6:
        return f"{int(value)}"
    return f"{value:.4g}"


# ---------------------------------------------------------------- table
def table_lines(rows, values):
    lines = ["| Row | Bench | tt | ss | ff | Limit | Status | From |",
             "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        bench = row["figure"].split(".", 1)[0]
        cells, sources, measured = [], set(), []
        for corner in CORNERS:
            found = values.get((row["name"], corner))
            if found is None:
                cells.append("")
                continue
            cells.append(figure_text(found[0]))
            measured.append(found[0])
            # The model bench's figures come from the model, whose parameters
            # come from block runs on the schematic, and the flow's from the
            # routed layout of the logic.
            sources.add(BENCH_SOURCES.get(bench, found[2]))
        if not sources:
            cells = ["not measured"] + cells[1:]
        about = row.get("about", row["name"])
        lines.append(f"| {about} ({row['name']}) | {bench} | {' | '.join(cells)} | "
                     f"{limit_text(row)} | {status(row, measured)} | {', '.join(sorted(sources)) or '-'} |")
    return lines


def document(rows, values, run):
    unknown = sorted({name for name, _ in values} - {row["name"] for row in rows})
    if unknown:
        raise TableError(f"values of rows the configuration does not hold: {', '.join(unknown)}")
    text = ["# Results", "",
            f"Generated by `python3 tools/results_table.py` from the values of the {run}. "
            "Each figure is the one that the bench printed at that corner. A figure from the "
            "schematic comes from transistors with estimated wire loads, one from the model "
            "from the real-number model, one from the layout from the routed logic with its "
            "extracted parasitics, one from the RTL from the logic bench, and a configured one "
            "from the channel, which is the same at every corner. A row is met when every "
            "corner that the run measured lies inside its limit.", ""]
    text += table_lines(rows, values)
    return "\n".join(text) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("values", type=Path, help="values.csv of a sign-off run")
    parser.add_argument("--run", required=True, help="the run, for the header (with its commit)")
    parser.add_argument("--config", type=Path, default=CONFIG)
    parser.add_argument("-o", "--output", type=Path, default=ROOT / "doc" / "results.md")
    args = parser.parse_args()
    try:
        text = document(spec_rows(args.config), read_values(args.values), args.run)
    except TableError as error:
        print(f"results_table.py: {error}", file=sys.stderr)
        return 1
    args.output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
