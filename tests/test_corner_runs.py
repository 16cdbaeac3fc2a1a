# ----------------------------------------------------------------------------
# test_corner_runs.py  Row reading and tables of the corner runs
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import corner_runs  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "corner_runs"
PRINTED = """comparator ff temp=105.0 vdd=0.665: polarity_errors=0, cpu_seconds=59.3
row comparator_polarity, met on the schematic: 0 (at most 0) at ff temp=105.0 vdd=0.665
row handover_dip, missed on the schematic: 41.2 mV (at most 10) at ff temp=105.0 vdd=0.665
"""


def test_rows_take_status_from_the_lines_and_values_from_the_table():
    rows = corner_runs.read_rows(PRINTED, CASES / "spec" / "values.csv")
    assert rows["comparator_polarity"] == ("met", 0.0, "")
    assert rows["handover_dip"] == ("missed", 41.2, "mV")


def test_a_run_with_no_table_keeps_its_status():
    rows = corner_runs.read_rows(PRINTED, CASES / "absent.csv")
    assert rows["handover_dip"] == ("missed", None, "")


def test_command_of_a_crossing_and_of_a_bench_without_corners():
    run = corner_runs.Run("jitter", "ff", ["temp=105", "vdd=0.665"], "ff_hot_low", Path("/x"))
    assert corner_runs.command(run) == ["signoff", "sim", "signoff/lane.toml", "jitter", "--out",
                                        "/x/sim", "--corner", "ff", "--at", "temp=105",
                                        "--at", "vdd=0.665"]
    run = corner_runs.Run("logic", "tt", [], "1x", Path("/y"))
    assert "--corner" not in corner_runs.command(run)


def test_wire_table_gives_the_movement_with_its_sign():
    one = corner_runs.Run("lane", "ss", [], "1x", Path("/a"), {"eye_height": ("met", 43.4, "mV")})
    two = corner_runs.Run("lane", "ss", [], "2x", Path("/b"), {"eye_height": ("met", 41.0, "mV")})
    for order in ([one, two], [two, one]):
        lines = corner_runs.wire_table(order)
        assert "| eye_height | ss | 43.4 mV | 41 mV | -2.4 | met |" in lines


def test_a_failed_run_is_listed():
    broken = corner_runs.Run("lane", "ss", [], "2x", Path("/b"), {}, "no row printed (exit 1)")
    lines = corner_runs.wire_table([broken])
    assert any("no row printed" in line for line in lines)
    lines = corner_runs.crossed_table([broken])
    assert any("run failed" in line for line in lines)


def test_reference_rows_by_corner(tmp_path):
    table = tmp_path / "values.csv"
    table.write_text("row,where,value,unit,netlist\n"
                     "channel_loss,tt,8.0,dB,configured\n"
                     "eye_height,tt,42.2,mV,schematic\neye_height,ss,43.4,mV,schematic\n"
                     "logic_bench,model,0,,model\n")
    runs = {run.corner: run for run in corner_runs.reference_runs(table)}
    assert runs["ss"].rows["eye_height"] == ("met", 43.4, "mV")
    assert runs["tt"].label == "1x"
    assert "logic_bench" not in runs["tt"].rows


def test_a_missing_or_empty_reference_fails(tmp_path):
    with pytest.raises(corner_runs.RunError):
        corner_runs.reference_runs(tmp_path / "absent.csv")
    table = tmp_path / "values.csv"
    table.write_text("row,where,value,unit,netlist\neye_height,tt,,mV,schematic\n")
    with pytest.raises(corner_runs.RunError):
        corner_runs.reference_runs(table)


def test_a_stretch_row_without_limit_is_read():
    text = "row rlm_untrimmed, measured on the schematic: 0.9671 (no limit) at ff temp=105.0\n"
    rows = corner_runs.read_rows(text, CASES / "absent.csv")
    assert rows["rlm_untrimmed"] == ("measured", None, "")
