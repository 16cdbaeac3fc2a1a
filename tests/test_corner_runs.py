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


def test_wire_table_keeps_a_row_to_its_corners_and_says_what_was_not_measured():
    tt = corner_runs.Run("lane", "tt", [], "2x", Path("/a"), {"prbs_typical": ("met", 0.0, "bits"),
                                                             "eye_height": ("not measured", None, "mV")})
    ss = corner_runs.Run("lane", "ss", [], "2x", Path("/b"), {"prbs_typical": ("met", 0.0, "bits")})
    lines = corner_runs.wire_table([tt, ss], {"prbs_typical": ["tt"]})
    assert any(line.startswith("| prbs_typical | tt |") for line in lines)
    assert not any(line.startswith("| prbs_typical | ss |") for line in lines)
    assert "| eye_height | tt | not measured | not measured |  | not measured |" in lines


def test_spec_corners_read_the_configuration():
    corners = corner_runs.spec_corners()
    assert corners["prbs_typical"] == ["tt"] and corners["eye_height"] == ["tt", "ss", "ff"]


# ---------------------------------------------------------------- lane at the crossings
LANE_FIGURES = {
    "prbs_typical":    ("0", "bits", "at most 0"),
    "prbs_corners":    ("0", "bits", "at most 0"),
    "prbs_bits":       ("338", "bits", "at least 254"),
    "eye_height":      ("40.27", "mV", "at least 20"),
    "eye_width":       ("0.632", "UI", "at least 0.3"),
    "ui_spread_lane":  ("1.781", "ps", "at most 8"),
    "energy":          ("0.487", "pJ/b", "at most 1.5"),
    "model_agreement": ("1.47", "%", "at most 20"),
    "retime_margin":   ("190.7", "ps", "at least 50"),
    "clock_pin_table": ("0", "ps", "at most 2"),
    "gate_skew":       ("0.515", "ps", "at most 1"),
}
LANE_WHERE = "ss temp=0.0"


def lane_log(figures=LANE_FIGURES):
    return "".join(f"row {name}, met on the schematic: {value} {unit} ({limit}) at {LANE_WHERE}\n"
                   for name, (value, unit, limit) in figures.items())


def lane_values(path, figures=LANE_FIGURES):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("row,where,value,unit,netlist\n" + "".join(
        f"{name},{LANE_WHERE},{value},{unit},schematic\n" for name, (value, unit, _) in figures.items()))
    return path


def test_the_lane_runs_at_the_two_supply_and_temperature_crossings():
    runs = corner_runs.crossed_runs(["lane", "comparator"])
    lane = [run for run in runs if run.bench == "lane"]
    assert [run.label for run in lane] == ["ss_cold", "ff_hot_low"]
    assert corner_runs.command(lane[0])[3:] == ["lane", "--out", str(lane[0].folder / "sim"),
                                                "--corner", "ss", "--at", "temp=0"]
    assert corner_runs.command(lane[1])[-6:] == ["--corner", "ff", "--at", "temp=105",
                                                 "--at", "vdd=0.665"]
    assert len([run for run in runs if run.bench == "comparator"]) == 4
    assert set(lane[0].expected) == set(LANE_FIGURES)


def test_lane_rows_at_a_crossing_are_read_and_tabulated(tmp_path):
    values = lane_values(tmp_path / "values.csv")
    rows = corner_runs.read_rows(lane_log(), values, corner_runs.bench_rows("lane"))
    assert rows["eye_height"] == ("met", 40.27, "mV")
    assert rows["prbs_bits"] == ("met", 338.0, "bits")
    assert rows["prbs_corners"] == ("met", 0.0, "bits")
    run = corner_runs.Run("lane", "ss", ["temp=0"], "ss_cold", tmp_path, rows)
    lines = corner_runs.crossed_table([run])
    assert "| lane | ss_cold | eye_height | 40.27 mV | met |" in lines
    assert "| lane | ss_cold | energy | 0.487 pJ/b | met |" in lines
    assert len(lines) == 2 + len(LANE_FIGURES)


def test_a_garbled_lane_value_fails(tmp_path):
    figures = dict(LANE_FIGURES, eye_height=("40.2.7", "mV", "at least 20"))
    values = lane_values(tmp_path / "values.csv", figures)
    with pytest.raises(corner_runs.RunError, match="eye_height"):
        corner_runs.read_rows(lane_log(), values)


def test_a_lane_run_that_leaves_out_a_row_fails(tmp_path):
    values = lane_values(tmp_path / "values.csv")
    text = lane_log().replace("row eye_width, met on the schematic:", "row eye_width met")
    with pytest.raises(corner_runs.RunError, match="eye_width"):
        corner_runs.read_rows(text, values, corner_runs.bench_rows("lane"))


def test_a_garbled_lane_log_is_listed_as_a_failed_run(tmp_path):
    run = corner_runs.crossed_runs(["lane"])[0]
    run.folder = tmp_path
    (tmp_path / "sim.log").write_text(lane_log()[:200])
    lane_values(tmp_path / "sim" / "spec" / "values.csv")
    corner_runs.execute(run, again=False)
    assert run.error.startswith("rows not printed")
    assert any("| lane | ss_cold | | | run failed: rows not printed" in line
               for line in corner_runs.crossed_table([run]))
