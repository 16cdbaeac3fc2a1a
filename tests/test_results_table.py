# ----------------------------------------------------------------------------
# test_results_table.py  The datasheet's results table from a sign-off run
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import results_table  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "results_table"


def table(values="values.csv"):
    rows = results_table.spec_rows(CASES / "config.toml")
    return results_table.document(rows, results_table.read_values(CASES / values), "test run")


def line_of(text, name):
    return next(line for line in text.splitlines() if f"({name})" in line)


def test_each_corner_lands_in_its_own_column():
    cells = [cell.strip() for cell in line_of(table(), "eye_height").split("|")]
    assert cells[2:8] == ["lane", "38.54", "40.22", "35.26", "≥ 20 mV", "schematic"]


def test_model_rows_say_model_and_unmeasured_rows_stay():
    text = table()
    assert line_of(text, "bringup").endswith("| 273 |  |  | ≤ 4096 | model |")
    assert "| not measured |" in line_of(text, "route_drc")


@pytest.mark.parametrize("case", ["twice.csv", "garbled.csv", "absent.csv", "unknown_row.csv"])
def test_a_bad_values_file_fails(case):
    with pytest.raises(results_table.TableError):
        table(case)


def test_the_project_configuration_reads():
    names = [row["name"] for row in results_table.spec_rows()]
    assert "eye_height" in names and "handover_dip" in names
