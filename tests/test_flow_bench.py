# ----------------------------------------------------------------------------
# test_flow_bench.py  Tests of the flow bench's report reading
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import flow  # noqa: E402
import logic_timing  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "flow"

# ---------------------------------------------------------------- saved slow-corner report
# Worst of the asynchronous group (118.5009 ps) and of clk (9.4171 ps, chop)
SETUP_SLACK      = 9.4171
SETUP_SLACK_TEXT = "9.4171"
HOLD_SLACK       = 13.996
T_LATEST         = 307.6165
T_LATEST_TEXT    = "307.6165"
T_EARLIEST       = 249.5749
CELLS            = 15976 - 8935 - 413


def slow_text():
    return (CASES / "6_timing_slow.rpt").read_text()


def rebuild(found):
    """Report text from section titles and bodies, in the flow's layout."""
    rule = "=" * 74
    dash = "-" * 74
    return "".join(f"\n{rule}\n{title}\n{dash}\n{body}" for title, body in found.items())


def with_section(text, title, body):
    found = flow.sections(text, "case")
    found[title] = body
    return rebuild(found)


# ---------------------------------------------------------------- known answer
def test_slow_report_known_answer():
    figures = flow.corner_figures(slow_text(), "slow", "case")
    assert figures["setup_slack"] == pytest.approx(SETUP_SLACK)
    assert figures["hold_slack"] == pytest.approx(HOLD_SLACK)
    assert figures["t_rtl"] == pytest.approx(T_LATEST)
    assert figures["t_rtl_early"] == pytest.approx(T_EARLIEST)
    assert 100 * figures["late_derate"] == pytest.approx(5.0, abs=0.01)
    assert 100 * figures["early_derate"] == pytest.approx(5.0, abs=0.01)


def test_rebuilt_report_reads_the_same():
    text = rebuild(flow.sections(slow_text(), "case"))
    assert flow.corner_figures(text, "slow", "case") == flow.corner_figures(slow_text(), "slow",
                                                                            "case")


def test_worst_setup_slack_in_both_orders():
    found = flow.sections(slow_text(), "case")
    body = found["slow setup"]
    head, *paths = body.split("Startpoint: ")
    assert len(paths) == 2
    slacks = [slack for *_, slack in flow.timing_paths(body, "slow", "case")]
    assert slacks[0] != slacks[1]
    swapped = head + "Startpoint: " + paths[1] + "Startpoint: " + paths[0]
    for setup in (body, swapped):
        figures = flow.corner_figures(with_section(slow_text(), "slow setup", setup), "slow", "case")
        assert figures["setup_slack"] == pytest.approx(min(slacks))


# ---------------------------------------------------------------- derate read back
def test_derate_left_out_reads_zero():
    found = flow.sections(slow_text(), "case")
    found["slow clk to d earliest"] = found["slow clk to d earliest without derate"]
    figures = flow.corner_figures(rebuild(found), "slow", "case")
    assert figures["early_derate"] == pytest.approx(0.0, abs=1e-9)
    assert 100 * figures["late_derate"] == pytest.approx(5.0, abs=0.01)


def test_derate_on_another_path_fails():
    found = flow.sections(slow_text(), "case")
    found["slow clk to d latest without derate"] = found["slow clk to d earliest without derate"]
    with pytest.raises(flow.ReportError, match="differs"):
        flow.corner_figures(rebuild(found), "slow", "case")


# ---------------------------------------------------------------- missing and garbled
@pytest.mark.parametrize("title", ["slow setup", "slow hold", "slow clk to d latest",
                                   "slow clk to d earliest without derate"])
def test_missing_section_fails(title):
    found = flow.sections(slow_text(), "case")
    del found[title]
    with pytest.raises(flow.ReportError, match="no section"):
        flow.corner_figures(rebuild(found), "slow", "case")


def test_section_without_a_path_fails():
    text = with_section(slow_text(), "slow hold", "No paths found.\n")
    with pytest.raises(flow.ReportError, match="no timing path"):
        flow.corner_figures(text, "slow", "case")


def test_garbled_slack_fails():
    text = slow_text().replace(f"{SETUP_SLACK_TEXT}   slack (MET)", "5.2.09   slack (MET)", 1)
    assert text != slow_text()
    with pytest.raises(flow.ReportError, match="not a number"):
        flow.corner_figures(text, "slow", "case")


def test_garbled_arrival_fails():
    text = slow_text().replace(f"{T_LATEST_TEXT}   data arrival time", "nan   data arrival time", 1)
    assert text != slow_text()
    with pytest.raises(flow.ReportError, match="not a number"):
        flow.corner_figures(text, "slow", "case")


def test_report_of_another_corner_fails():
    # titled as the fast corner, with paths timed at the slow one
    found = flow.sections(slow_text(), "case")
    retitled = {title.replace("slow", "fast", 1): body for title, body in found.items()}
    with pytest.raises(flow.ReportError, match="not fast"):
        flow.corner_figures(rebuild(retitled), "fast", "case")


# ---------------------------------------------------------------- cells
def test_cell_count_leaves_out_fill_and_taps():
    text = (CASES / "cell_usage.log").read_text()
    assert flow.cell_count(text, "case") == CELLS


def test_cell_count_without_its_report_fails():
    with pytest.raises(flow.ReportError, match="no cell type report"):
        flow.cell_count("Design area 1 um^2 50% utilization.\n", "case")


def test_cell_count_with_garbled_total_fails():
    text = (CASES / "cell_usage.log").read_text()
    text = text.replace("15976", "7x3")
    with pytest.raises(flow.ReportError):
        flow.cell_count(text, "case")


# ---------------------------------------------------------------- psel
@pytest.mark.parametrize("t_latest, t_earliest, clock_pin, psel", [
    (329.44, 264.26, 0.0, 0), (155.01, 128.23, 0.0, 3), (221.46, 179.92, 20.0, 3)])
def test_psel_takes_the_larger_of_both_margins(t_latest, t_earliest, clock_pin, psel):
    assert flow.choose_psel(t_latest, t_earliest, clock_pin) == psel


def test_psel_margin_known_answer():
    # edge at 375 ps: 250 ps after the latest change, 235 ps before the earliest one
    assert flow.psel_margin(3, 125.0, 110.0) == pytest.approx(235.0)
    # edge at 0 ps, a period on: 300 ps after the latest change, 190 ps before the next
    assert flow.psel_margin(0, 200.0, 190.0) == pytest.approx(190.0)
    # the clock pin 5 ps later
    assert flow.psel_margin(0, 200.0, 190.0, 5.0) == pytest.approx(185.0)


def test_psel_margin_of_a_broken_window_fails():
    with pytest.raises(flow.ReportError):
        flow.psel_margin(3, 125.0, 140.0)


def test_reset_margin_is_the_smallest_over_the_corners():
    figures = {"t_rtl_slow_ps": 329.44, "t_rtl_early_slow_ps": 264.26, "clock_pin_slow_ps": 0.0,
               "t_rtl_typical_ps": 221.46, "t_rtl_early_typical_ps": 179.92, "clock_pin_typical_ps": 0.0,
               "t_rtl_fast_ps": 155.01, "t_rtl_early_fast_ps": 128.23, "clock_pin_fast_ps": 0.0}
    zero = flow.reset_figures(figures, 0)
    assert zero["reset_psel_margin_ps"] == pytest.approx(128.23)
    assert zero["reset_psel_margin_slow_ps"] == pytest.approx(170.56)
    three = flow.reset_figures(figures, 3)
    assert three["reset_psel_margin_ps"] == pytest.approx(45.56)


def test_flow_figures_without_a_clock_pin_fail(tmp_path):
    with pytest.raises(flow.ReportError, match="no clock-pin delay for the typical"):
        flow.flow_figures(tmp_path, {"slow": 0.0, "fast": 0.0})


# ---------------------------------------------------------------- run folder
def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.ReportError, match="missing"):
        flow.flow_figures(tmp_path, {"slow": 0.0, "fast": 0.0, "typical": 0.0})


# ---------------------------------------------------------------- timing table
def timing_row(corner, t_rtl_ps, psel):
    return logic_timing.Timing(corner, t_rtl_ps * 1e-12, (t_rtl_ps - 60) * 1e-12, 0.0, psel, 0.0)


TABLE = {"slow": timing_row("slow", 329.44, 1), "typical": timing_row("typical", 221.46, 0),
         "fast": timing_row("fast", 155.01, 3)}


def flow_times(slow=329.44, typical=221.46, fast=155.01, psel=(1, 0, 3)):
    figures = {}
    for corner, t_rtl, phase in zip(("slow", "typical", "fast"), (slow, typical, fast), psel):
        figures[f"t_rtl_{corner}_ps"] = t_rtl
        figures[f"psel_{corner}"] = phase
    return figures


def test_a_flow_that_matches_its_table_reads_no_mismatch():
    figures = flow.table_figures(flow_times(), TABLE)
    assert figures["table_mismatches"] == 0
    assert figures["table_t_rtl_diff_slow_ps"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("times", [{"slow": 329.44 + 2.5}, {"fast": 155.01 - 2.5}])
def test_t_rtl_past_the_tolerance_either_way_is_a_mismatch(times):
    figures = flow.table_figures(flow_times(**times), TABLE)
    assert figures["table_mismatches"] == 1


def test_t_rtl_inside_the_tolerance_is_no_mismatch():
    assert flow.table_mismatches(flow_times(typical=221.46 + 1.9), TABLE) == []


@pytest.mark.parametrize("psel", [(0, 0, 3), (1, 0, 2)])
def test_another_psel_is_a_mismatch(psel):
    assert len(flow.table_mismatches(flow_times(psel=psel), TABLE)) == 1


def test_a_table_without_a_corner_fails():
    with pytest.raises(flow.ReportError):
        flow.table_mismatches(flow_times(), {"slow": TABLE["slow"], "fast": TABLE["fast"]})
