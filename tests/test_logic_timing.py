# ----------------------------------------------------------------------------
# test_logic_timing.py  Reading the routed logic's t_rtl and psel
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import logic_timing  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "logic_timing"


def test_lane_corners_map_to_the_flow_corners():
    table = CASES / "good.csv"
    slow = logic_timing.at_corner("ss", table)
    fast = logic_timing.at_corner("ff", table)
    typical = logic_timing.at_corner("tt", table)
    assert (slow.t_rtl, slow.psel) == (pytest.approx(307.62e-12), 0)
    assert (fast.t_rtl, fast.psel) == (pytest.approx(152.01e-12), 3)
    assert typical.t_rtl_early == pytest.approx(172.66e-12)
    assert slow.margin == pytest.approx(192.38e-12)


@pytest.mark.parametrize("case", ["rule_broken", "no_typical", "garbled", "columns", "absent",
                                  "clock_pin_moves_psel", "margin_off"])
def test_a_bad_table_fails(case):
    with pytest.raises(logic_timing.TimingError):
        logic_timing.read_table(CASES / f"{case}.csv")


def test_an_unknown_corner_fails():
    with pytest.raises(logic_timing.TimingError):
        logic_timing.at_corner("sf", CASES / "good.csv")


def test_the_written_table_reads_back(tmp_path):
    figures = {"t_rtl_slow_ps": 307.62, "t_rtl_early_slow_ps": 249.57, "psel_slow": 0,
               "psel_margin_slow_ps": 192.38, "clock_pin_slow_ps": 0.0,
               "t_rtl_typical_ps": 211.1, "t_rtl_early_typical_ps": 172.66, "psel_typical": 3,
               "psel_margin_typical_ps": 183.9, "clock_pin_typical_ps": 20.0,
               "t_rtl_fast_ps": 152.01, "t_rtl_early_fast_ps": 124.98, "psel_fast": 3,
               "psel_margin_fast_ps": 222.99, "clock_pin_fast_ps": 0.0}
    path = tmp_path / "timing.csv"
    path.write_text(logic_timing.table_text(figures, "a test"))
    assert logic_timing.at_corner("ff", path).psel == 3
    assert logic_timing.at_corner("tt", path).clock_pin == pytest.approx(20e-12)
    del figures["psel_fast"]
    with pytest.raises(logic_timing.TimingError):
        logic_timing.table_text(figures, "a test")


def test_the_committed_table_reads():
    table = logic_timing.read_table()
    assert set(table) == {"slow", "typical", "fast"}


def test_reset_psel_reads_the_register_file(tmp_path):
    assert logic_timing.reset_psel() in (0, 1, 2, 3)
    path = tmp_path / "reg_file.sv"
    path.write_text("    localparam logic [1:0]  PSEL_RESET     = 2'd2;\n")
    assert logic_timing.reset_psel(path) == 2


@pytest.mark.parametrize("text", ["", "localparam logic [1:0] PSEL_RESET = 2'd7;\n",
                                  "PSEL_RESET = 2'd1;\nPSEL_RESET = 2'd2;\n"])
def test_reset_psel_without_one_value_fails(tmp_path, text):
    path = tmp_path / "reg_file.sv"
    path.write_text(text)
    with pytest.raises(logic_timing.TimingError):
        logic_timing.reset_psel(path)
