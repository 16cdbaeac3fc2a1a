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
    assert cells[2:9] == ["lane", "38.54", "40.22", "35.26", "≥ 20 mV", "met", "schematic"]


def test_model_rows_say_model_and_unmeasured_rows_stay():
    text = table()
    assert line_of(text, "bringup").endswith("| 273 |  |  | ≤ 4096 | met | model |")
    assert "| not measured |" in line_of(text, "route_drc")


def test_flow_rows_come_from_the_layout():
    values = {("route_drc", "tt"): (0.0, "", "configured")}
    rows = results_table.spec_rows(CASES / "config.toml")
    line = line_of("\n".join(results_table.table_lines(rows, values)), "route_drc")
    assert line.endswith("| ≤ 0 | met | layout |")


# ---------------------------------------------------------------- status
@pytest.mark.parametrize("measured", [[19.0, 38.5, 40.2], [38.5, 40.2, 19.0]])
def test_one_corner_below_its_minimum_is_unmet_in_either_place(measured):
    assert results_table.status({"min": 20}, measured) == "unmet"


@pytest.mark.parametrize("measured", [[4097, 273], [273, 4097]])
def test_one_corner_above_its_maximum_is_unmet_in_either_place(measured):
    assert results_table.status({"max": 4096}, measured) == "unmet"


def test_a_limit_met_exactly_is_met():
    assert results_table.status({"min": 20, "max": 40}, [20.0, 40.0]) == "met"


def test_out_of_reach_rows_say_so():
    assert results_table.status({"max": 10, "out_of_reach": "..."}, [38.7, 9.0]) == "unmet (out of reach)"


def test_rows_without_a_limit_are_reported_and_empty_rows_unmeasured():
    assert results_table.status({}, [0.97]) == "reported"
    assert results_table.status({"min": 1}, []) == "not measured"


@pytest.mark.parametrize("case", ["twice.csv", "garbled.csv", "absent.csv", "unknown_row.csv"])
def test_a_bad_values_file_fails(case):
    with pytest.raises(results_table.TableError):
        table(case)


def test_the_project_configuration_reads():
    names = [row["name"] for row in results_table.spec_rows()]
    assert "eye_height" in names and "handover_dip" in names
