# ----------------------------------------------------------------------------
# test_steady_lane.py  Supply network, mean current and operating point
# ----------------------------------------------------------------------------
import cmath
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from decks import fake_deck  # noqa: E402
import block_runs  # noqa: E402
import measure  # noqa: E402
import steady_lane  # noqa: E402
from benchdeck import BenchError  # noqa: E402

VDD = 0.7
CYCLE = steady_lane.CYCLE
R, L, C = 0.1, 0.3e-9, 200e-12        # spice/supply_net.spice
FREQ = steady_lane.RIPPLE_FREQ


# ---------------------------------------------------------------- supply network
def test_rlc_phasors_match_the_closed_form():
    die, current = steady_lane.rlc_phasors(R, L, C, FREQ)
    omega = 2 * math.pi * FREQ
    # |H|^2 = 1 / ((1 - w^2 L C)^2 + (w R C)^2)
    assert abs(die) == pytest.approx(1 / math.hypot(1 - omega ** 2 * L * C, omega * R * C),
                                     rel=1e-12)
    assert cmath.phase(die) == pytest.approx(-math.atan2(omega * R * C, 1 - omega ** 2 * L * C),
                                             abs=1e-12)
    assert current == pytest.approx(1j * omega * C * die, rel=1e-12)
    assert abs(die) == pytest.approx(1.10424, abs=1e-5)


def test_network_elements_come_back_from_the_phasors():
    die, current = steady_lane.rlc_phasors(R, L, C, FREQ)
    assert steady_lane.network_elements(die, current, FREQ) == pytest.approx((R, L, C), rel=1e-9)


@pytest.mark.parametrize("die, current", [
    (1.1 - 0.03j, 0.0),                   # no current
    (1.1 - 0.03j, 0.05 + 0.2j),           # the die node is not a capacitor to ground
    (1.1 - 0.03j, -0.0077 - 0.2774j),     # negative elements
])
def test_a_network_of_another_form_is_refused(die, current):
    with pytest.raises(BenchError):
        steady_lane.network_elements(die, current, FREQ)


def test_steady_start_puts_the_ripple_current_at_its_extremum():
    die, current = steady_lane.rlc_phasors(R, L, C, FREQ)
    amplitude, mean = 0.0175 / abs(die), 0.0116
    start = steady_lane.steady_start(die, current, R, VDD, amplitude, mean)
    # inductor ripple current A*|iL|*sin(w t + theta + arg iL): a maximum at t = 0
    assert math.sin(start["theta"] + cmath.phase(current)) == pytest.approx(1.0, abs=1e-12)
    assert math.degrees(start["theta"]) == pytest.approx(1.5903, abs=1e-4)
    # the die lags its capacitor's current by 90 degrees, so its ripple starts at 0
    assert start["die_start"] == pytest.approx(VDD - R * mean, abs=1e-12)
    assert start["source_start"] == pytest.approx(VDD + amplitude * math.sin(start["theta"]),
                                                  abs=1e-15)
    # the inductor's voltage is 0: its current equals the resistor's
    ripple_current = amplitude * abs(current)
    assert (start["source_start"] - start["die_start"]) / R == pytest.approx(
        mean + ripple_current, rel=1e-9)


def test_steady_start_without_ripple_is_the_dc_drop():
    die, current = steady_lane.rlc_phasors(R, L, C, FREQ)
    start = steady_lane.steady_start(die, current, R, VDD, 0.0, 0.012)
    assert start["die_start"] == pytest.approx(VDD - R * 0.012, abs=1e-15)
    assert start["source_start"] == VDD


# ---------------------------------------------------------------- printed numbers
def test_network_lines_are_read_once_each():
    text = "die_real = 1.1038e+00\ndie_imag = -3.06e-02\ncurrent_real = 7.7e-03\n" \
           "current_imag = 2.77e-01\n"
    found = steady_lane.read_lines(text, steady_lane.NETWORK_LINES, "network")
    assert found["die_imag"] == pytest.approx(-3.06e-2)
    assert found["current_imag"] == pytest.approx(0.277)


@pytest.mark.parametrize("text", [
    "die_real = 1.1\ndie_imag = -0.03\ncurrent_real = 0.0077\n",
    "die_real = 1.1\ndie_imag = -0.03\ncurrent_real = 0.0077\ncurrent_imag = garbage\n",
    "die_real = 1.1\ndie_imag = -0.03\ncurrent_real = 0.0077\ncurrent_imag = 0.27\n"
    "die_real = 1.2\n",
    "die_real = nan\ndie_imag = -0.03\ncurrent_real = 0.0077\ncurrent_imag = 0.27\n",
    "",
])
def test_a_missing_garbled_or_doubled_line_fails(text):
    with pytest.raises(BenchError):
        steady_lane.read_lines(text, steady_lane.NETWORK_LINES, "network")


# ---------------------------------------------------------------- mean current
def test_mean_over_the_last_cycle():
    time = np.arange(0.0, 2 * CYCLE + 1e-15, 0.25e-12)
    current = 0.012 + 0.004 * np.sin(2 * np.pi * time / CYCLE * 4) + 1e-3 * (time < CYCLE)
    assert steady_lane.mean_over_cycle(time, current, 2 * CYCLE) == pytest.approx(0.012, rel=1e-6)


def test_mean_needs_the_whole_cycle():
    time = np.arange(0.0, 1.5 * CYCLE, 1e-12)
    with pytest.raises(BenchError):
        steady_lane.mean_over_cycle(time, np.ones_like(time), 2 * CYCLE)


def test_the_start_run_retries_an_abort_and_then_fails(tmp_path, monkeypatch):
    fake_deck(monkeypatch, tmp_path, "doAnalyses: TRAN:  Timestep too small\n")
    with pytest.raises(BenchError, match="aborted"):
        steady_lane.lane_current({"workdir": tmp_path, "vdd": VDD}, 72, 0, {})
    text = (tmp_path / "jitter_start_stimulus.spice").read_text()
    assert f"max_step={steady_lane.START_FALLBACK:.6e}" in text


def test_the_start_run_fails_on_another_error(tmp_path, monkeypatch):
    fake_deck(monkeypatch, tmp_path, "Error: unknown subckt\n")
    with pytest.raises(block_runs.BlockError):
        steady_lane.lane_current({"workdir": tmp_path, "vdd": VDD}, 72, 0, {})


@pytest.mark.parametrize("data", [
    "time die lane_current\n0 0.69 0.011\n2e-10 0.69 0.011\n",          # stops early
    "time die\n0 0.69\n1e-9 0.69\n",                                      # no current
    "time die lane_current\n0 0.69 0.011\n1e-9 0.69 garbage\n",           # garbled
])
def test_a_short_or_garbled_start_run_fails(tmp_path, monkeypatch, data):
    fake_deck(monkeypatch, tmp_path, "jitter_start_done\n", data)
    with pytest.raises((BenchError, measure.MeasureError)):
        steady_lane.lane_current({"workdir": tmp_path, "vdd": VDD}, 72, 0, {})


def test_the_start_run_reads_its_mean(tmp_path, monkeypatch):
    fake_deck(monkeypatch, tmp_path, "jitter_start_done\n",
              "time die lane_current\n0 0.69 0.013\n5e-10 0.69 0.011\n1e-9 0.69 0.011\n")
    current, step, seconds = steady_lane.lane_current({"workdir": tmp_path, "vdd": VDD}, 72, 0, {})
    assert current == pytest.approx(0.011)
    assert step == steady_lane.START_STEP
    assert seconds == 1.0


# ---------------------------------------------------------------- operating point
def test_the_operating_point_keeps_the_lane_nodes_and_drops_the_held_and_inner_ones(tmp_path,
                                                                                   monkeypatch):
    names = ["die", "lane", "xstart.xlane.xslice0.q0", "xstart.xlane.xslice0.xfirst0.y",
             "n.xstart.xlane.xslice0.xwint0.np1#dbody"]
    names += [f"xstart.xlane.xclocks.n{k}" for k in range(1200)]
    lines = ["Title: op", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names) + 1}", "No. Points: 1", "Variables:",
             "\t0\ttime\ttime"]
    lines += [f"\t{k + 1}\tv({name})\tvoltage" for k, name in enumerate(names)]
    lines += ["Values:", " 0\t0.000000e+00"] + [f"\t{0.001 * k:.6e}" for k in range(len(names))]

    def run_deck(env, name):
        assert name == "jitter_op"
        (tmp_path / "jitter_op.raw").write_text("\n".join(lines) + "\n")
        return 2.0
    monkeypatch.setattr(block_runs, "run_deck", run_deck)
    state, seconds = steady_lane.operating_point({"workdir": tmp_path, "vdd": VDD}, 72, 0)
    assert seconds == 2.0
    assert len(state) == 1200
    assert state["xlane.xclocks.n3"] == pytest.approx(0.001 * 8)
    assert "xlane.xslice0.q0" not in state and "die" not in state


def test_an_operating_point_without_the_lane_fails(tmp_path, monkeypatch):
    def run_deck(env, name):
        (tmp_path / "jitter_op.raw").write_text("Title: op\nVariables:\n\t0\ttime\ttime\n"
                                                "\t1\tv(die)\tvoltage\nValues:\n 0\t0\n\t0.69\n")
        return 2.0
    monkeypatch.setattr(block_runs, "run_deck", run_deck)
    with pytest.raises(BenchError):
        steady_lane.operating_point({"workdir": tmp_path, "vdd": VDD}, 72, 0)
