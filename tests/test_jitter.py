# ----------------------------------------------------------------------------
# test_jitter.py  Edge movement, ripple fit and closing delay of the jitter bench
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import jitter  # noqa: E402
from benchdeck import BenchError  # noqa: E402

VDD = 0.7
STEP = 0.5e-12
CYCLE = jitter.CYCLE


# ---------------------------------------------------------------- waveforms
def pulse_train(rises, width, stop, edge=8e-12):
    """Pulses whose crossings of VDD/2 lie exactly at each rise and rise + width."""
    time = np.arange(0.0, stop, STEP)
    volts = np.zeros_like(time)
    for rise in rises:
        up = np.clip((time - rise) / edge + 0.5, 0, 1)
        down = np.clip((rise + width - time) / edge + 0.5, 0, 1)
        volts = np.maximum(volts, VDD * np.minimum(up, down))
    return time, volts


# ---------------------------------------------------------------- edges
def test_edge_movement_keeps_its_sign():
    steady = np.array([600e-12, 1100e-12, 1600e-12])
    rippled = steady + np.array([2e-12, -3e-12, 1e-12])
    moved = jitter.edge_movement(rippled, steady)
    assert moved == pytest.approx([2e-12, -3e-12, 1e-12], abs=1e-16)
    assert jitter.peak_to_peak([moved]) == pytest.approx(5e-12, abs=1e-16)


def test_a_lost_or_shifted_pulse_fails():
    with pytest.raises(BenchError):
        jitter.edge_movement([600e-12, 1100e-12], [600e-12, 1100e-12, 1600e-12])
    with pytest.raises(BenchError):
        jitter.edge_movement([600e-12, 1300e-12], [600e-12, 1100e-12])
    with pytest.raises(BenchError):
        jitter.edge_movement([], [])


def test_peak_to_peak_over_both_orders():
    assert jitter.peak_to_peak([[1e-12, -2e-12], [4e-12]]) == pytest.approx(6e-12)
    assert jitter.peak_to_peak([[4e-12], [1e-12, -2e-12]]) == pytest.approx(6e-12)


# ---------------------------------------------------------------- ripple
def test_ripple_fit_reads_the_sine_not_the_offset():
    time = np.arange(0.0, 12e-9, 1e-12)
    volts = 0.7 + 0.0175 * np.sin(2 * np.pi * 200e6 * time + 0.4) + 0.002 * np.sin(2 * np.pi * 4e9 * time)
    assert jitter.ripple_pp(time, volts, 200e6, 1.5e-9, 2) == pytest.approx(0.035, rel=0.01)


def test_ripple_fit_needs_the_whole_periods():
    time = np.arange(0.0, 8e-9, 1e-12)
    with pytest.raises(BenchError):
        jitter.ripple_pp(time, np.full_like(time, 0.7), 200e6, 1.5e-9, 2)


# ---------------------------------------------------------------- closing delay
def test_closing_delay_from_the_phase_three_lanes_on():
    stop = 3e-9
    # phase k rises at k*125 ps and is high for 250 ps; window i closes
    # 40 ps after phase i+3 falls
    phases = [pulse_train([k * 125e-12 + n * CYCLE for n in range(6)], 250e-12, stop)[1]
              for k in range(4)]
    time = np.arange(0.0, stop, STEP)
    gates = []
    for lane in range(4):
        closing = (lane + 3) % 4 * 125e-12 + 250e-12 + 40e-12
        rises = [closing - 125e-12 + n * CYCLE for n in range(6)]
        gates.append(pulse_train(rises, 125e-12, stop)[1])
    delays = jitter.closing_delays(time, gates, phases, VDD / 2, 1e-9)
    assert delays
    assert np.allclose(delays, 40e-12, atol=0.2e-12)


def test_a_gate_that_closes_before_its_phase_fails():
    stop = 3e-9
    time = np.arange(0.0, stop, STEP)
    phases = [pulse_train([k * 125e-12 + n * CYCLE for n in range(6)], 250e-12, stop)[1]
              for k in range(4)]
    # gates that fall 300 ps after the closing phase, past half a cycle
    gates = []
    for lane in range(4):
        closing = (lane + 3) % 4 * 125e-12 + 250e-12 + 300e-12
        gates.append(pulse_train([closing - 125e-12 + n * CYCLE for n in range(6)], 125e-12,
                                 stop)[1])
    with pytest.raises(BenchError):
        jitter.closing_delays(time, gates, phases, VDD / 2, 1e-9)
