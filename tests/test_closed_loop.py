# ----------------------------------------------------------------------------
# test_closed_loop.py  Measurements of the closed-loop bring-up run
# ----------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "tools"))
import closed_loop  # noqa: E402
from closed_loop import BenchError  # noqa: E402

VDD = 0.7
NS = 1e-9
PS = 1e-12
PERIOD = 500 * PS
CASES = ROOT / "tests" / "cases"
RUN_LOG = (CASES / "closed_loop_run.log").read_text()


# ---------------------------------------------------------------- waveforms
def clock(duty, cycles=12, step=0.5 * PS, edge=10 * PS, first=40 * PS):
    """Trapezoidal clock of the given duty at vdd/2, rising first at first."""
    corners, levels = [0.0], [0.0]
    for cycle in range(cycles):
        rise = first + cycle * PERIOD
        fall = rise + duty * PERIOD
        corners += [rise - edge / 2, rise + edge / 2, fall - edge / 2, fall + edge / 2]
        levels += [0.0, VDD, VDD, 0.0]
    time = np.arange(0.0, first + cycles * PERIOD, step)
    return time, np.interp(time, corners, levels)


def two_poles(final, amplitude, tau, start, stop=40 * NS, step=10 * PS):
    time = np.arange(start, stop, step)
    u = (time - start) / tau
    return time, final + amplitude * (1 + u) * np.exp(-u)


# ---------------------------------------------------------------- residual duty
@pytest.mark.parametrize("duty", [0.45, 0.5, 0.55])
def test_duty_of_a_known_clock(duty):
    time, volts = clock(duty)
    found, cycles = closed_loop.duty_after(time, volts, VDD / 2, 0.0)
    assert found == pytest.approx(duty, abs=1e-4)
    assert cycles == 11


def test_duty_of_the_complement_is_the_rest():
    time, volts = clock(0.45)
    found, _ = closed_loop.duty_after(time, VDD - volts, VDD / 2, 0.0)
    assert found == pytest.approx(0.55, abs=1e-4)


def test_duty_counts_only_cycles_after_the_start():
    time, volts = clock(0.45)
    _, cycles = closed_loop.duty_after(time, volts, VDD / 2, 3 * PERIOD)
    assert cycles == 8


def test_duty_without_two_edges_fails():
    time, volts = clock(0.45, cycles=12)
    with pytest.raises(BenchError, match="fewer than two"):
        closed_loop.duty_after(time, volts, VDD / 2, 11 * PERIOD)


def test_duty_with_a_glitch_fails():
    time, volts = clock(0.45)
    volts[(time > 2.2 * PERIOD) & (time < 2.25 * PERIOD)] = 0.0
    with pytest.raises(BenchError, match="a cycle of"):
        closed_loop.duty_after(time, volts, VDD / 2, 0.0)


def test_duty_with_a_missing_cycle_fails():
    time, volts = clock(0.45)
    volts[(time > 2 * PERIOD) & (time < 3.2 * PERIOD)] = VDD
    with pytest.raises(BenchError, match="a cycle of"):
        closed_loop.duty_after(time, volts, VDD / 2, 0.0)


def test_duty_of_a_garbled_waveform_fails():
    time, volts = clock(0.45)
    volts[100] = np.nan
    with pytest.raises(closed_loop.measure.MeasureError):
        closed_loop.duty_after(time, volts, VDD / 2, 0.0)


# ---------------------------------------------------------------- settling
def test_two_pole_fit_finds_final_and_tau():
    time, values = two_poles(-0.07, 0.05, 5.2 * NS, 1 * NS)
    final, amplitude, tau = closed_loop.two_pole_fit(time, values, 1 * NS)
    assert final == pytest.approx(-0.07, abs=1e-5)
    assert amplitude == pytest.approx(0.05, rel=1e-2)
    assert tau == pytest.approx(5.2 * NS, rel=2e-2)


def test_two_pole_fit_keeps_the_sign_of_a_falling_step():
    time, values = two_poles(0.02, -0.03, 3 * NS, 0.0)
    final, amplitude, _ = closed_loop.two_pole_fit(time, values, 0.0)
    assert final == pytest.approx(0.02, abs=1e-5)
    assert amplitude < 0


def test_two_pole_fit_refuses_a_value_that_is_not_finite():
    time, values = two_poles(0.0, 0.05, 5 * NS, 0.0)
    values[3] = np.inf
    with pytest.raises(BenchError, match="finite"):
        closed_loop.two_pole_fit(time, values, 0.0)


def test_cycle_means_remove_a_ripple_of_the_period():
    time = np.arange(0.0, 10 * NS, 1 * PS)
    values = 0.1 + 0.02 * np.sin(2 * np.pi * time / PERIOD)
    centres, means = closed_loop.cycle_means(time, values, 0.3 * NS, 9.8 * NS)
    assert len(centres) == 19
    assert centres[-1] == pytest.approx(9.8 * NS - PERIOD / 2)
    assert np.allclose(means, 0.1, atol=2e-4)


def test_cycle_means_need_enough_cycles():
    time = np.arange(0.0, 3 * NS, 1 * PS)
    with pytest.raises(BenchError, match="whole cycles"):
        closed_loop.cycle_means(time, np.zeros_like(time), 0.0, 1.9 * NS)


def test_settling_reads_the_part_still_to_come():
    trace = closed_loop.parse_trace(RUN_LOG)
    start, strobe = trace.codes[0][0], trace.strobes[0][0]
    tau = 5 * NS
    time = np.arange(0.0, 130 * NS, 10 * PS)
    u = np.clip((time - start) / tau, 0, None)
    diff = -0.02 + 0.04 * (1 + u) * np.exp(-u)
    rows = closed_loop.settling(trace, time, [diff] * 4)
    first = [row for row in rows if abs(row[2] - 64) < 1 and row[0] == 0][0]
    left = (strobe - start) / tau
    assert first[3] == pytest.approx(-0.02, abs=1e-4)
    assert first[4] == pytest.approx(0.04 * (1 + left) * math.exp(-left), rel=0.1)
    assert first[5] == pytest.approx(tau, rel=0.05)


def test_settle_margin_takes_the_worst_decision():
    slopes = [1e-3] * 4
    found = {(0, 0): 83, (0, 1): 84}
    rows = [(0, 0, 96, 0.0, 2e-3, 5 * NS),      # 12.5 codes from the trip, 2 unsettled
            (0, 1, 84, 0.0, -0.2e-3, 5 * NS),   # 0.5 from the trip, 0.2 unsettled
            (0, 0, 80, 0.0, 0.1e-3, 5 * NS)]    # 3.5 from the trip, 0.1 unsettled
    assert closed_loop.settle_margin(rows, slopes, found) == pytest.approx(0.3)


def test_settle_margin_below_zero_for_an_unsettled_decision():
    rows = [(1, 0, 88, 0.0, 5e-3, 5 * NS)]
    assert closed_loop.settle_margin(rows, [1e-3] * 4, {(1, 0): 85}) == pytest.approx(-2.5)


def test_volts_per_code_is_the_slope():
    rows = [(0, 0, code, 1e-3 * code - 0.05, 0.0, 5 * NS) for code in (64, 96, 80, 88)]
    assert closed_loop.volts_per_code(rows, 0) == pytest.approx(1e-3)


def test_volts_per_code_falling_with_the_code_fails():
    rows = [(0, 0, code, -1e-3 * code, 0.0, 5 * NS) for code in (64, 96)]
    with pytest.raises(BenchError, match="falls"):
        closed_loop.volts_per_code(rows, 0)


# ---------------------------------------------------------------- trace
def test_trace_of_a_run():
    trace = closed_loop.parse_trace(RUN_LOG)
    assert trace.release == pytest.approx(1523.613 * PS)
    assert trace.done == pytest.approx(120116.0 * PS)
    assert math.isnan(trace.fail)
    assert trace.strobes[1] == (pytest.approx(108115.999 * PS), 0, (96, 32, 96, 32))
    assert trace.codes[-1][1] == (84, 84, 84, 83)


def test_registers_decode_codes_flags_and_time():
    status = closed_loop.decode_registers(closed_loop.parse_trace(RUN_LOG).registers)
    assert (status.done, status.fail) == (1, 0)
    assert status.chop0 == (83, 84, 83, 83)
    assert status.chop1 == (84, 84, 84, 83)
    assert status.loaded == (84, 84, 84, 83)
    assert status.word_clocks == 273


def test_registers_decode_a_flag_and_fail():
    registers = {16: 0b0100010, 17: 0, 18: 127 | 127 << 8, 19: 64 | 60 << 8, 20: 1, 21: 146}
    status = closed_loop.decode_registers(registers)
    assert (status.done, status.fail) == (0, 1)
    assert status.flags == (0, 0, 0, 1)
    assert status.loaded == (0, 127, 62, 1)


def test_trace_line_glued_to_other_output_is_read():
    text = RUN_LOG.replace("closed_loop strobe 72115.999",
                           " Reference value :  4.03250e-08closed_loop strobe 72115.999")
    assert len(closed_loop.parse_trace(text).strobes) == 2


@pytest.mark.parametrize("old, new, message", [
    ("closed_loop register 18 21588\n", "", "registers 18"),
    ("closed_loop done 120116.000\n", "", "neither done nor fail"),
    ("closed_loop done 120116.000\n", "closed_loop done 120116.000\nclosed_loop fail 121000.0\n",
     "both done and fail"),
    ("closed_loop register 21 273\n", "closed_loop register 21 273\nclosed_loop register 21 274\n",
     "read twice"),
    ("closed_loop strobe 72115.999 0 64 64 64 64", "closed_loop strobe 72115.999 0 64 64 x 64",
     "unreadable"),
    ("closed_loop codes 76116.000 96 32 96 32", "closed_loop codes 76116.000 96 32 96", "4 values"),
    ("closed_loop release 1523.613\n", "", "never left reset"),
    ("closed_loop register 16 1", "closed_loop status 16 1", "unreadable"),
])
def test_garbled_or_missing_trace_fails(old, new, message):
    assert old in RUN_LOG
    with pytest.raises(BenchError, match=message):
        closed_loop.parse_trace(RUN_LOG.replace(old, new))


def test_empty_log_fails():
    with pytest.raises(BenchError, match="never left reset"):
        closed_loop.parse_trace("")


# ---------------------------------------------------------------- model bench
def test_model_codes_are_read():
    assert closed_loop.model_codes(CASES / "closed_loop_model.txt") == (83, 84, 83, 82)


def test_model_codes_missing_file_fails(tmp_path):
    with pytest.raises(BenchError, match="no model bench figures"):
        closed_loop.model_codes(tmp_path / "absent.txt")


def test_model_codes_missing_or_garbled_code_fails(tmp_path):
    text = (CASES / "closed_loop_model.txt").read_text()
    short = tmp_path / "short.txt"
    short.write_text(text.replace("dcc_code2 = 83\n", ""))
    with pytest.raises(BenchError, match="dcc_code2"):
        closed_loop.model_codes(short)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(text.replace("dcc_code1 = 84", "dcc_code1 = 8x"))
    with pytest.raises(BenchError, match="not a code"):
        closed_loop.model_codes(garbled)
