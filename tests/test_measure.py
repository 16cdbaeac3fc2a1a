# ----------------------------------------------------------------------------
# test_measure.py  Tests of the bench measurements
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import measure  # noqa: E402
import stimulus  # noqa: E402
import switch_on  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
UI = 125e-12
T_FIRST = 1e-9
SKIP = 8
MARKER = "lane_run_done"


# ---------------------------------------------------------------- synthetic PAM4
def sent_data(symbols=224):
    bits = stimulus.prbs7(2 * symbols)
    return bits, stimulus.gray_encode(bits)


def waveform(values, rise, latency=0, fill=0.0):
    """Slot k holds values[k - latency] after a linear edge of rise[k] UI.

    rise is one value or one per slot. Slots without a value hold `fill`.
    The waveform starts one UI before T_FIRST and ends with the last slot.
    """
    slots = len(values) + latency
    rise = np.broadcast_to(rise, (slots,))
    held = [values[k - latency] if 0 <= k - latency < len(values) else fill
            for k in range(slots)]
    times, volts = [T_FIRST - UI], [fill]
    previous = fill
    for k, value in enumerate(held):
        start = T_FIRST + k * UI
        times += [start, start + rise[k] * UI]
        volts += [previous, value]
        previous = value
    times.append(T_FIRST + slots * UI)
    volts.append(previous)
    return np.array(times), np.array(volts)


def levels_from_gaps(gaps):
    return np.concatenate(([0.0], np.cumsum(gaps))) - sum(gaps) / 2


def expected_width(gaps, j, rise):
    """Open width of eye j with linear edges and no other ISI.

    The eye opens at rise*S/(S+g) and closes rise*g/(S+g) into the next
    slot, where S is the full swing and g the gap of eye j.
    """
    swing = sum(gaps)
    return 1 - rise * (swing - gaps[j]) / (swing + gaps[j])


# ---------------------------------------------------------------- eye
def test_eye_of_equal_levels():
    # 0.4 UI edges open every eye from 0.3 UI to 0.1 UI into the next slot
    _, symbols = sent_data()
    levels = np.array([-0.03, -0.01, 0.01, 0.03])
    time, volts = waveform(levels[symbols], rise=0.4)
    result = measure.eye(time, volts, symbols, UI, T_FIRST, SKIP)

    assert result["heights"] == pytest.approx([0.02] * 3, rel=0.02)
    assert result["widths"] == pytest.approx([0.8] * 3, rel=0.02)
    assert result["height_min"] == pytest.approx(0.02, rel=0.02)
    assert result["width_min"] == pytest.approx(0.8, rel=0.02)
    assert result["means"] == pytest.approx(list(levels), abs=1e-6)
    assert result["thresholds"] == pytest.approx([-0.02, 0.0, 0.02], abs=1e-6)
    assert result["latency"] == 0
    assert 0.4 <= result["phase"] / 64 < 1


def test_eye_with_post_cursor_isi():
    # v[k] = L[k] + 0.2 L[k-1] with levels -3, -1, 1, 3: each level spreads
    # by 3*0.2 either way, so height 2 - 1.2. With 0.4 UI edges the eye opens
    # at 0.9 of the edge and closes 0.125 of an edge into the next slot.
    _, symbols = sent_data()
    levels = np.array([-3.0, -1.0, 1.0, 3.0])
    received = levels[symbols] + 0.2 * np.concatenate(([0.0], levels[symbols][:-1]))
    time, volts = waveform(received, rise=0.4)
    result = measure.eye(time, volts, symbols, UI, T_FIRST, SKIP)

    assert result["heights"] == pytest.approx([0.8] * 3, rel=0.02)
    assert result["widths"] == pytest.approx([1 - 0.36 + 0.05] * 3, rel=0.02)


@pytest.mark.parametrize("small", [0, 1, 2])
def test_eye_reports_the_smallest_eye(small):
    _, symbols = sent_data()
    gaps = [2.0, 2.0, 2.0]
    gaps[small] = 1.0
    levels = levels_from_gaps(gaps)
    time, volts = waveform(levels[symbols], rise=0.4)
    result = measure.eye(time, volts, symbols, UI, T_FIRST, SKIP)

    assert result["heights"] == pytest.approx(gaps, rel=0.02)
    assert result["height_min"] == pytest.approx(1.0, rel=0.02)
    widths = [expected_width(gaps, j, 0.4) for j in range(3)]
    assert result["widths"] == pytest.approx(widths, rel=0.02)
    assert result["width_min"] == pytest.approx(widths[small], rel=0.02)
    assert min(widths) == widths[small]


@pytest.mark.parametrize("latency", [-3, 0, 5])
def test_eye_finds_a_shifted_waveform(latency):
    bits, symbols = sent_data()
    levels = np.array([-3.0, -1.0, 1.0, 3.0])
    time, volts = waveform(levels[symbols], rise=0.3, latency=latency)
    result = measure.eye(time, volts, symbols, UI, T_FIRST, SKIP)
    assert result["latency"] == latency
    assert result["t_first"] == pytest.approx(T_FIRST + latency * UI)
    assert result["first_symbol"] == SKIP
    assert result["height_min"] == pytest.approx(2.0, rel=0.02)

    received = measure.slice(result["samples"], result["thresholds"])
    errors, compared, found = measure.compare_bits(bits, received, SKIP)
    assert (errors, found) == (0, latency)
    assert compared == 2 * (len(received) - SKIP)


def test_eye_straddling_a_slot_edge():
    # a first guess half a UI late puts the open eye across the slot edge
    bits, symbols = sent_data()
    levels = np.array([-3.0, -1.0, 1.0, 3.0])
    time, volts = waveform(levels[symbols], rise=0.4)
    result = measure.eye(time, volts, symbols, UI, T_FIRST + UI / 2, SKIP)
    assert result["widths"] == pytest.approx([0.8] * 3, rel=0.02)
    assert result["latency"] == 0
    assert result["phase"] / 64 == pytest.approx(0.2, abs=0.02)

    received = measure.slice(result["samples"], result["thresholds"])
    assert measure.compare_bits(bits, received, SKIP)[::2] == (0, 0)


@pytest.mark.parametrize("sent, wrong, bit_errors", [(0, 1, 1), (0, 3, 1), (1, 3, 2), (2, 0, 2)])
def test_one_wrong_symbol(sent, wrong, bit_errors):
    bits, symbols = sent_data()
    levels = np.array([-3.0, -1.0, 1.0, 3.0])
    received_symbols = list(symbols)
    index = received_symbols.index(sent, 60)
    received_symbols[index] = wrong
    time, volts = waveform(levels[received_symbols], rise=0.3, latency=2)

    result = measure.eye(time, volts, symbols, UI, T_FIRST, SKIP)
    assert result["latency"] == 2
    received = measure.slice(result["samples"], result["thresholds"])
    errors, compared, latency = measure.compare_bits(bits, received, SKIP)
    assert (errors, latency) == (bit_errors, 2)
    assert compared >= 280


def test_eye_without_room_fails():
    _, symbols = sent_data(40)
    time, volts = waveform(np.array(symbols, dtype=float), rise=0.3)
    with pytest.raises(measure.MeasureError):
        measure.eye(time, volts, symbols, UI, T_FIRST, skip_symbols=60)


def test_eye_width_change_of_a_settled_run():
    _, symbols = sent_data()
    levels = np.array([-3.0, -1.0, 1.0, 3.0])
    time, volts = waveform(levels[symbols], rise=0.4)
    assert abs(measure.eye_width_change(time, volts, symbols, UI, T_FIRST, SKIP)) < 1e-9


def test_eye_width_change_sees_a_settling_start():
    # Edges of 0.7 UI up to slot 48 and 0.4 UI after it. The slow edges open
    # the eye at 0.75*0.7 UI and the fast ones close it 0.25*0.4 UI into the
    # next slot, so the width grows from 0.575 to 0.8 UI.
    _, symbols = sent_data()
    levels = np.array([-3.0, -1.0, 1.0, 3.0])
    rise = np.where(np.arange(len(symbols)) < 48, 0.7, 0.4)
    time, volts = waveform(levels[symbols], rise)
    change = measure.eye_width_change(time, volts, symbols, UI, T_FIRST, SKIP)
    assert change == pytest.approx(0.8 - 0.575, rel=0.02)


def test_eye_width_change_sees_a_late_disturbance():
    # the same edges in the other order narrow the later window
    _, symbols = sent_data()
    levels = np.array([-3.0, -1.0, 1.0, 3.0])
    rise = np.where(np.arange(len(symbols)) < 180, 0.4, 0.7)
    time, volts = waveform(levels[symbols], rise)
    change = measure.eye_width_change(time, volts, symbols, UI, T_FIRST, SKIP)
    assert change == pytest.approx(0.575 - 0.8, rel=0.02)


def test_eye_width_change_sees_every_pattern_in_both_windows():
    # Three post-cursors of 0.15, 0.1 and 0.05 make the narrowest eye depend on
    # four symbols. Two whole-period windows both hold the worst patterns and
    # agree, while 100-slot windows miss some and differ by 0.035 UI.
    _, symbols = sent_data()
    levels = np.array([-3.0, -1.0, 1.0, 3.0])
    sent = levels[symbols]
    received = sent.copy()
    for delay, weight in enumerate((0.15, 0.1, 0.05), start=1):
        received += weight * np.concatenate((np.zeros(delay), sent[:-delay]))
    time, volts = waveform(received, rise=0.4)
    whole = measure.eye_width_change(time, volts, symbols, UI, T_FIRST, SKIP)
    assert abs(whole) < 1e-9
    short = measure.eye_width_change(time, volts, symbols, UI, T_FIRST, SKIP, window=100)
    assert abs(short) > 0.02


def test_eye_width_change_windows_follow_the_latency():
    _, symbols = sent_data()
    levels = np.array([-3.0, -1.0, 1.0, 3.0])
    rise = np.where(np.arange(len(symbols) + 3) < 48, 0.7, 0.4)
    time, volts = waveform(levels[symbols], rise, latency=3)
    change = measure.eye_width_change(time, volts, symbols, UI, T_FIRST, SKIP)
    assert change == pytest.approx(0.8 - 0.575, rel=0.02)


def test_eye_width_change_needs_a_whole_window():
    _, symbols = sent_data(130)
    levels = np.array([-3.0, -1.0, 1.0, 3.0])
    time, volts = waveform(levels[symbols], rise=0.4)
    with pytest.raises(measure.MeasureError, match="window"):
        measure.eye_width_change(time, volts, symbols, UI, T_FIRST, SKIP)


def test_eye_stops_before_stop_symbols():
    _, symbols = sent_data()
    levels = np.array([-3.0, -1.0, 1.0, 3.0])
    time, volts = waveform(levels[symbols], rise=0.4)
    result = measure.eye(time, volts, symbols, UI, T_FIRST, SKIP, stop_symbols=SKIP + 127)
    assert (result["first_symbol"], result["slots"]) == (SKIP, 127)


# ---------------------------------------------------------------- supply
def test_peak_to_peak_of_a_ringing_supply():
    # 650 MHz ringing of 4 mV amplitude that drops to 1 mV at 8 ns
    time = np.linspace(0.0, 28e-9, 56001)
    amplitude = np.where(time < 8e-9, 4e-3, 1e-3)
    volts = 0.7 + amplitude * np.sin(2 * np.pi * 650e6 * time)
    assert measure.peak_to_peak(time, volts, 0.0, 7.9e-9) == pytest.approx(8e-3, rel=0.01)
    assert measure.peak_to_peak(time, volts, 8.1e-9, 28e-9) == pytest.approx(2e-3, rel=0.01)


def test_peak_to_peak_interpolates_the_window_ends():
    time = np.array([0.0, 1e-9, 2e-9])
    volts = np.array([0.0, 0.010, 0.0])
    assert measure.peak_to_peak(time, volts, 0.25e-9, 0.75e-9) == pytest.approx(0.005)
    assert measure.peak_to_peak(time, volts[::-1], 0.25e-9, 0.75e-9) == pytest.approx(0.005)


@pytest.mark.parametrize("t_start, t_stop", [(-1e-9, 1e-9), (1e-9, 3e-9), (1e-9, 0.5e-9)])
def test_peak_to_peak_window_outside_the_run_fails(t_start, t_stop):
    time = np.linspace(0.0, 2e-9, 21)
    with pytest.raises(measure.MeasureError):
        measure.peak_to_peak(time, np.full_like(time, 0.7), t_start, t_stop)


def test_peak_to_peak_of_a_garbled_waveform_fails():
    time = np.linspace(0.0, 2e-9, 21)
    volts = np.full_like(time, 0.7)
    volts[5] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.peak_to_peak(time, volts, 0.0, 2e-9)
    with pytest.raises(measure.MeasureError):
        measure.peak_to_peak(time, volts[:-1], 0.0, 2e-9)


# ---------------------------------------------------------------- slicer and bits
def test_slice():
    assert measure.slice([-5, -1.5, -0.5, 0.5, 1.5, 5], [-1, 0, 1]) == [0, 0, 1, 2, 3, 3]


def test_slice_needs_ascending_thresholds():
    with pytest.raises(measure.MeasureError):
        measure.slice([0.0], [1, 0, -1])


def test_compare_bits_counts_every_slot():
    # 0 <-> 3 and 1 <-> 2 differ in the MSB only
    bits, symbols = sent_data(100)
    received = [0] * 3 + list(symbols)
    for slot in (4, 50, len(received) - 1):
        received[slot] = 3 - received[slot]
    errors, compared, latency = measure.compare_bits(bits, received, skip_symbols=4)
    assert (errors, compared, latency) == (3, 2 * (len(received) - 4), 3)


def test_compare_bits_without_overlap_fails():
    bits, symbols = sent_data(20)
    with pytest.raises(measure.MeasureError):
        measure.compare_bits(bits, list(symbols) * 3, skip_symbols=0)


# ---------------------------------------------------------------- crossings
def square(rises, width, stop, vdd=0.7, edge=2e-12, step=0.5e-12):
    """A waveform high for width after each rise (crossing vdd/2 at the rise)."""
    time = np.arange(0.0, stop, step)
    volts = np.zeros_like(time)
    for rise in rises:
        volts = np.maximum(volts, np.clip((time - rise) / edge + 0.5, 0, 1)
                           * np.clip((rise + width - time) / edge + 0.5, 0, 1) * vdd)
    return time, volts


def test_crossings_of_a_ramp():
    time = np.array([0.0, 10e-12, 20e-12])
    volts = np.array([0.0, 0.7, 0.0])
    assert measure.crossings(time, volts, 0.35, +1) == pytest.approx([5e-12], abs=1e-18)
    assert measure.crossings(time, volts, 0.35, -1) == pytest.approx([15e-12], abs=1e-18)
    assert measure.crossings(time, volts, 0.35) == pytest.approx([5e-12, 15e-12], abs=1e-18)


def test_crossings_interpolate_from_the_sample_before():
    # 0.14 V lies a fifth of the way up the rise and four fifths of the way down the fall
    time = np.array([0.0, 10e-12, 20e-12])
    volts = np.array([0.0, 0.7, 0.0])
    assert measure.crossings(time, volts, 0.14, +1) == pytest.approx([2e-12], abs=1e-18)
    assert measure.crossings(time, volts, 0.14, -1) == pytest.approx([18e-12], abs=1e-18)
    assert measure.crossings(time, -volts, -0.14, -1) == pytest.approx([2e-12], abs=1e-18)


def test_crossings_after_a_time_keep_that_time():
    time = np.array([0.0, 10e-12, 20e-12, 30e-12, 40e-12])
    volts = np.array([0.0, 0.7, 0.0, 0.7, 0.0])
    assert measure.crossings(time, volts, 0.35, +1, after=5e-12) == pytest.approx([5e-12, 25e-12])
    assert measure.crossings(time, volts, 0.35, +1, after=6e-12) == pytest.approx([25e-12])
    assert measure.crossings(time, volts, 0.35, 0, after=16e-12) == pytest.approx([25e-12, 35e-12])


def test_no_crossing_gives_an_empty_array():
    time = np.arange(0.0, 1e-9, 1e-12)
    assert measure.crossings(time, np.full_like(time, 0.2), 0.35).size == 0
    assert measure.crossings(time, np.full_like(time, 0.2), 0.35, interpolation="cubic").size == 0
    assert measure.transitions(time, np.full_like(time, 0.2), 0.35) == []


@pytest.mark.parametrize("on_level, touch, dip", [("above", 2, 0), ("below", 0, 2)])
def test_a_sample_on_the_level(on_level, touch, dip):
    # a waveform that touches the level from below, and one that dips to it from above
    time = np.array([0.0, 1e-12, 2e-12])
    assert measure.crossings(time, [0.0, 0.35, 0.0], 0.35, on_level=on_level).size == touch
    assert measure.crossings(time, [0.7, 0.35, 0.7], 0.35, on_level=on_level).size == dip
    if touch:
        assert measure.crossings(time, [0.0, 0.35, 0.0], 0.35, +1, on_level=on_level)[0] == 1e-12


@pytest.mark.parametrize("interpolation", ["linear", "cubic"])
def test_crossings_of_garbled_input_fail(interpolation):
    time = np.arange(0.0, 10e-12, 1e-12)
    volts = np.linspace(0.0, 0.7, time.size)
    for bad_time, bad_volts in ((time, np.where(time > 5e-12, np.nan, volts)),
                                (np.where(time > 5e-12, np.inf, time), volts),
                                (time, volts[:-1]), (time[:1], volts[:1]),
                                (time[:, None], volts[:, None])):
        with pytest.raises(measure.MeasureError):
            measure.crossings(bad_time, bad_volts, 0.35, interpolation=interpolation)


def test_crossings_refuse_unknown_options():
    time = np.arange(0.0, 10e-12, 1e-12)
    volts = np.linspace(0.0, 0.7, time.size)
    with pytest.raises(ValueError):
        measure.crossings(time, volts, 0.35, direction=2)
    with pytest.raises(ValueError):
        measure.crossings(time, volts, 0.35, on_level="at")
    with pytest.raises(ValueError):
        measure.crossings(time, volts, 0.35, interpolation="spline")


def smooth_edge(t):
    return 0.7 / (1 + np.exp(-(t - 100e-12) / 4e-12)) + 0.035 * np.tanh((t - 100e-12) / 10e-12)


def test_cubic_crossings_of_a_smooth_edge_do_not_depend_on_the_grid():
    for shift in (0.0, 0.05):
        fine = np.arange(0.0, 300e-12, 1e-16)
        exact = measure.crossings(fine, smooth_edge(fine) + shift, 0.35, +1)[0]
        linear, cubic = [], []
        for offset in np.linspace(0.0, 3e-12, 12, endpoint=False):
            time = np.arange(offset, 300e-12, 3e-12)
            volts = smooth_edge(time) + shift
            found = measure.crossings(time, volts, 0.35, +1, interpolation="cubic")
            assert found.size == 1
            cubic.append(found[0] - exact)
            linear.append(measure.crossings(time, volts, 0.35, +1)[0] - exact)
            falling = measure.crossings(time, 0.7 - volts, 0.35, -1, interpolation="cubic")
            assert falling == pytest.approx(found, abs=1e-18)
        assert np.max(np.abs(cubic)) < 10e-15
        assert np.max(np.abs(linear)) > 4 * np.max(np.abs(cubic))


def test_cubic_crossings_at_the_ends_of_the_record():
    time = np.arange(0.0, 10e-12, 1e-12)
    volts = np.where(time > 0.5e-12, 0.7, 0.0)
    found = measure.crossings(time, volts, 0.35, +1, interpolation="cubic")
    assert found.size == 1 and 0 < found[0] < 1e-12
    volts = np.where(time < 8.5e-12, 0.0, 0.7)
    found = measure.crossings(time, volts, 0.35, +1, interpolation="cubic")
    assert found.size == 1 and 8e-12 < found[0] < 9e-12


def test_cubic_crossings_need_four_points_and_rising_time():
    time = np.arange(0.0, 10e-12, 1e-12)
    volts = np.where(time < 4.5e-12, 0.0, 0.7)
    with pytest.raises(measure.MeasureError):
        measure.crossings(time[:3], volts[:3], 0.35, interpolation="cubic")
    with pytest.raises(measure.MeasureError, match="does not increase"):
        measure.crossings(time[::-1], volts, 0.35, interpolation="cubic")


def test_transitions_in_order_with_their_direction():
    time, volts = square([100e-12, 600e-12], 200e-12, 1e-9)
    found = measure.transitions(time, volts, 0.35)
    assert [rising for _, rising in found] == [True, False, True, False]
    assert [t for t, _ in found] == pytest.approx([100e-12, 300e-12, 600e-12, 800e-12], abs=0.05e-12)
    assert [t for t, _ in found] == list(measure.crossings(time, volts, 0.35))


def test_transitions_of_garbled_input_fail():
    time, volts = square([100e-12], 200e-12, 1e-9)
    with pytest.raises(measure.MeasureError):
        measure.transitions(time, volts[:-1], 0.35)


# ---------------------------------------------------------------- pulses, duty and edges
def trapezoid(rise, fall, edge=10e-12, stop=600e-12, high=0.7, step=0.25e-12):
    """Trapezoid whose crossings of high/2 lie exactly at rise and fall."""
    time = np.arange(0.0, stop, step)
    up = np.clip((time - rise) / edge + 0.5, 0, 1)
    down = np.clip((fall - time) / edge + 0.5, 0, 1)
    return time, high * np.minimum(up, down)


def test_pulses_pair_each_rise_with_its_fall():
    time, volts = square([100e-12, 600e-12], 200e-12, 1e-9)
    found = measure.pulses(time, volts, 0.35)
    assert found == [pytest.approx((100e-12, 300e-12), abs=0.05e-12),
                     pytest.approx((600e-12, 800e-12), abs=0.05e-12)]
    assert measure.pulses(time, volts, 0.35, 200e-12, 1e-9) == [pytest.approx((600e-12, 800e-12),
                                                                              abs=0.05e-12)]
    assert measure.pulses(time, volts, 0.35, 0.0, 700e-12) == [pytest.approx((100e-12, 300e-12),
                                                                             abs=0.05e-12)]


def test_pulses_leave_out_a_fall_before_the_first_rise():
    time, volts = square([100e-12, 600e-12], 200e-12, 1e-9)
    found = measure.pulses(time, 0.7 - volts, 0.35)
    assert found == [pytest.approx((300e-12, 600e-12), abs=0.05e-12)]


def test_first_pulse():
    time, volts = trapezoid(120e-12, 330e-12)
    rise, fall = measure.first_pulse(time, volts, 0.35)
    assert rise == pytest.approx(120e-12, abs=0.01e-12)
    assert fall == pytest.approx(330e-12, abs=0.01e-12)


def test_first_pulse_does_not_swap_edges():
    time, volts = trapezoid(120e-12, 330e-12)
    with pytest.raises(measure.MeasureError, match="does not fall"):
        measure.first_pulse(time, 0.7 - volts, 0.35)


def test_first_pulse_after_a_given_time():
    time, first = trapezoid(50e-12, 150e-12)
    _, second = trapezoid(300e-12, 420e-12)
    rise, fall = measure.first_pulse(time, np.maximum(first, second), 0.35, after=200e-12)
    assert (rise, fall) == (pytest.approx(300e-12, abs=0.01e-12), pytest.approx(420e-12, abs=0.01e-12))


def test_first_pulse_without_a_fall_fails():
    time, volts = trapezoid(120e-12, 900e-12)
    with pytest.raises(measure.MeasureError, match="does not fall"):
        measure.first_pulse(time, volts, 0.35)


def test_first_pulse_without_a_rise_fails():
    time = np.arange(0.0, 300e-12, 0.25e-12)
    with pytest.raises(measure.MeasureError, match="no rising edge"):
        measure.first_pulse(time, np.zeros_like(time), 0.35)


def clock(duty, period=500e-12, cycles=6, edge=20e-12, delay=37e-12, step=0.5e-12):
    """Trapezoidal clock whose high time at 0.35 V is exactly duty * period."""
    time = np.arange(0.0, cycles * period, step)
    phase = np.mod(time - delay + edge, period) - edge
    high = duty * period
    rising = np.clip(phase / edge + 0.5, 0, 1)
    falling = np.clip((high - phase) / edge + 0.5, 0, 1)
    return time, 0.7 * np.minimum(rising, falling)


@pytest.mark.parametrize("duty", [0.42, 0.45, 0.5, 0.56])
def test_duty_of_a_clean_clock(duty):
    time, volts = clock(duty)
    assert measure.duty_cycle(time, volts, 0.35, 500e-12, start=500e-12) == pytest.approx(duty, abs=2e-4)


def test_inverted_clock_reads_the_complement():
    time, volts = clock(0.45)
    measured = measure.duty_cycle(time, 0.7 - volts, 0.35, 500e-12, start=500e-12)
    assert measured == pytest.approx(0.55, abs=2e-4)


def test_slow_edges_keep_the_duty():
    time, volts = clock(0.45, edge=80e-12)
    measured = measure.duty_cycle(time, volts, 0.35, 500e-12, start=500e-12)
    assert measured == pytest.approx(0.45, abs=2e-4)


def test_duty_of_a_clock_of_the_wrong_period_fails():
    time, volts = clock(0.45, period=250e-12, cycles=12)
    with pytest.raises(measure.MeasureError, match="lasts"):
        measure.duty_cycle(time, volts, 0.35, 500e-12, start=500e-12)


def test_duty_of_a_stuck_output_fails():
    time = np.arange(0.0, 3e-9, 0.5e-12)
    with pytest.raises(measure.MeasureError, match="no whole cycle"):
        measure.duty_cycle(time, np.full_like(time, 0.7), 0.35, 500e-12, start=500e-12)


def test_duty_of_a_clock_with_a_glitch_fails():
    time, volts = clock(0.45)
    volts[(time > 2.1e-9) & (time < 2.11e-9)] = 0.0
    with pytest.raises(measure.MeasureError):
        measure.duty_cycle(time, volts, 0.35, 500e-12, start=500e-12)


def linear_pulses(rise_time, fall_time, high_time, period=500e-12, stop=2e-9, step=0.1e-12):
    """0 to 0.7 V pulses with linear edges from 0.2 ns; high_time is read at 0.35 V."""
    grid = np.arange(0.0, stop, step)
    times, volts = [0.0], [0.0]
    start = 0.2e-9
    while start + high_time + fall_time < grid[-1]:
        times += [start, start + rise_time, start + rise_time / 2 + high_time - fall_time / 2,
                  start + rise_time / 2 + high_time + fall_time / 2]
        volts += [0.0, 0.7, 0.7, 0.0]
        start += period
    times.append(grid[-1])
    volts.append(0.0)
    return grid, np.interp(grid, times, volts)


def test_rise_and_fall_times_are_not_swapped():
    time, volts = linear_pulses(rise_time=5e-12, fall_time=15e-12, high_time=125e-12)
    rises, falls = measure.edge_times(time, volts, 0.14, 0.56, 0.0, time[-1])
    # 20 to 80 % of a linear edge is 60 % of it
    assert np.mean(rises) == pytest.approx(3e-12, rel=0.02)
    assert np.mean(falls) == pytest.approx(9e-12, rel=0.02)
    assert len(rises) == len(falls) == 4


def test_edge_times_keep_to_the_window():
    time, volts = linear_pulses(rise_time=5e-12, fall_time=15e-12, high_time=125e-12)
    rises, falls = measure.edge_times(time, volts, 0.14, 0.56, 0.6e-9, 1.2e-9)
    assert len(rises) == len(falls) == 1


def test_edges_need_a_rise_and_a_fall():
    time = np.arange(0.0, 2e-9, 0.1e-12)
    with pytest.raises(measure.MeasureError):
        measure.edge_times(time, np.full(time.shape, 0.7), 0.14, 0.56, 0.0, time[-1])
    with pytest.raises(measure.MeasureError):
        measure.edge_times(time, np.clip((time - 1e-9) / 10e-12, 0, 1) * 0.7, 0.14, 0.56, 0.0,
                           time[-1])


# ---------------------------------------------------------------- UI widths
def pulse_train(widths, edge=10e-12, period=500e-12, high=0.7):
    """Trapezoid pulses, each measured at high/2, one a period."""
    times, volts = [0.0], [0.0]
    for n, width in enumerate(widths):
        middle = (n + 1) * period
        for t, v in ((middle - width / 2 - edge / 2, 0.0), (middle - width / 2 + edge / 2, high),
                     (middle + width / 2 - edge / 2, high), (middle + width / 2 + edge / 2, 0.0)):
            times.append(t)
            volts.append(v)
    times.append((len(widths) + 1) * period)
    volts.append(0.0)
    return np.array(times), np.array(volts)


def test_ui_widths_of_known_pulses():
    time, volts = pulse_train([125e-12, 118e-12, 131e-12])
    widths = measure.ui_widths(time, {"sw0": volts}, 0.35, 0.0, time[-1])
    assert widths["sw0"] == pytest.approx([125e-12, 118e-12, 131e-12], abs=1e-16)


def test_ui_widths_on_a_coarse_grid():
    time, volts = pulse_train([100e-12])
    grid = np.arange(0.0, time[-1], 3e-12)
    widths = measure.ui_widths(grid, {"sw0": np.interp(grid, time, volts)}, 0.35, 0.0, grid[-1])
    assert widths["sw0"] == pytest.approx([100e-12], abs=0.2e-12)


def test_ui_widths_skip_pulses_cut_by_the_window():
    time, volts = pulse_train([110e-12, 120e-12, 130e-12])
    widths = measure.ui_widths(time, {"sw0": volts}, 0.35, 600e-12, 1300e-12)
    assert widths["sw0"] == pytest.approx([120e-12], abs=1e-16)


def test_ui_widths_without_a_pulse_fail():
    time, volts = pulse_train([120e-12])
    with pytest.raises(measure.MeasureError):
        measure.ui_widths(time, {"sw0": volts, "sw1": np.zeros_like(volts)}, 0.35, 0.0, time[-1])


def test_folded_widths_of_known_pulses():
    time, volts = pulse_train([125e-12, 118e-12, 131e-12, 140e-12])
    widths = measure.folded_widths(time, {"sw0": volts, "sw1": 0.7 - volts}, 0.35, 900e-12,
                                   500e-12)
    assert widths["sw0"] == pytest.approx(118e-12, abs=1e-16)
    assert widths["sw1"] == pytest.approx(500e-12 - 118e-12, abs=1e-16)


@pytest.mark.parametrize("start", [560e-12, 700e-12])
def test_folded_widths_take_a_fall_before_the_rise_one_period_later(start):
    time, volts = pulse_train([120e-12] * 4)
    widths = measure.folded_widths(time, {"sw0": volts}, 0.35, start, 500e-12)
    assert widths["sw0"] == pytest.approx(120e-12, abs=1e-16)


def test_folded_widths_need_one_rise_and_one_fall():
    time, volts = pulse_train([120e-12] * 4, period=250e-12)
    with pytest.raises(measure.MeasureError, match="2 crossings"):
        measure.folded_widths(time, {"sw0": volts}, 0.35, 300e-12, 500e-12)
    with pytest.raises(measure.MeasureError, match="0 crossings"):
        measure.folded_widths(time, {"sw0": np.zeros_like(volts)}, 0.35, 300e-12, 500e-12)


def test_folded_widths_need_a_whole_period():
    time, volts = pulse_train([120e-12] * 2)
    with pytest.raises(measure.MeasureError, match="before one period"):
        measure.folded_widths(time, {"sw0": volts}, 0.35, 1100e-12, 500e-12)


def test_ui_spread_includes_the_ideal_ui():
    time, volts = pulse_train([100e-12] * 4)
    widths = measure.ui_widths(time, {"sw0": volts}, 0.35, 0.0, time[-1])
    assert measure.ui_spread(widths) == pytest.approx(25e-12, abs=1e-16)


@pytest.mark.parametrize("order", [[110e-12, 130e-12], [130e-12, 110e-12]])
def test_ui_spread_narrow_and_wide(order):
    time, volts = pulse_train(order)
    widths = measure.ui_widths(time, {"sw0": volts}, 0.35, 0.0, time[-1])
    assert measure.ui_spread(widths) == pytest.approx(20e-12, abs=1e-16)
    assert measure.ui_spread(order) == pytest.approx(20e-12, abs=1e-16)


@pytest.mark.parametrize("order", [[128e-12, 140e-12], [140e-12, 128e-12]])
def test_ui_spread_across_waveforms(order):
    time = np.arange(0.0, 1e-9, 1e-12)
    waveforms = {name: np.interp(time, *pulse_train([width]))
                 for name, width in zip(("sw0", "sw1"), order)}
    widths = measure.ui_widths(time, waveforms, 0.35, 0.0, time[-1])
    assert measure.ui_spread(widths) == pytest.approx(15e-12, abs=1e-16)


def test_ui_widths_of_a_list():
    time = np.arange(0.0, 1e-9, 1e-12)
    waveforms = [np.interp(time, *pulse_train([width])) for width in (121e-12, 127e-12)]
    widths = measure.ui_widths(time, waveforms, 0.35, 0.0, time[-1])
    assert widths == [pytest.approx([121e-12], abs=1e-16), pytest.approx([127e-12], abs=1e-16)]
    assert measure.ui_spread(widths) == pytest.approx(6e-12, abs=1e-16)


def test_ui_spread_of_nothing_fails():
    with pytest.raises(measure.MeasureError):
        measure.ui_spread([])


# ---------------------------------------------------------------- energy
@pytest.mark.parametrize("t_start, t_stop", [(0.0, 28e-9), (8e-9, 9.3e-9), (3.21e-9, 27.5e-9)])
def test_energy_of_a_constant_current(t_start, t_stop):
    time = np.linspace(0.0, 28e-9, 2801)
    energy = measure.energy_per_bit(time, np.full_like(time, 10e-3), 0.7, t_start, t_stop)
    assert energy == pytest.approx(0.4375e-12, rel=1e-9)


def test_energy_of_a_ramp():
    # 0 to 20 mA over 1 ns, averaged over the middle half: 10 mA
    time = np.array([0.0, 1e-9])
    current = np.array([0.0, 20e-3])
    volts = np.array([0.7, 0.7])
    assert measure.energy_per_bit(time, current, volts, 0.25e-9, 0.75e-9) == pytest.approx(
        0.4375e-12, rel=1e-9)
    assert measure.energy_per_bit(time, current, volts, 0.5e-9, 1e-9) == pytest.approx(
        0.65625e-12, rel=1e-9)


def test_energy_sign_follows_the_current():
    time = np.linspace(0.0, 1e-9, 11)
    assert measure.energy_per_bit(time, np.full_like(time, -10e-3), 0.7, 0.0, 1e-9) < 0


def test_energy_window_outside_the_run_fails():
    time = np.linspace(0.0, 1e-9, 11)
    with pytest.raises(measure.MeasureError):
        measure.energy_per_bit(time, np.full_like(time, 10e-3), 0.7, 0.5e-9, 2e-9)


# ---------------------------------------------------------------- ngspice log
def test_check_log_passes_a_clean_run():
    measure.check_log((CASES / "run_ok.log").read_text(), MARKER)


def test_check_log_fails_a_failed_measure():
    with pytest.raises(measure.MeasureError, match="failed"):
        measure.check_log((CASES / "meas_failed.log").read_text(), MARKER)


def test_check_log_needs_the_marker():
    text = (CASES / "run_ok.log").read_text().replace(MARKER, "")
    with pytest.raises(measure.MeasureError, match="marker"):
        measure.check_log(text, MARKER)


def test_check_log_marker_must_be_a_line_of_its_own():
    text = (CASES / "run_ok.log").read_text().replace(MARKER, f"echo {MARKER} skipped")
    with pytest.raises(measure.MeasureError):
        measure.check_log(text, MARKER)


@pytest.mark.parametrize("line", [
    "Error on line 12 : nfet_x1 ...",
    "ERROR: (internal)  This can't happen.",
    "Fatal: out of memory",
    "  Error: measure  tbad  trig(TARG) : out of interval",
    "warning, error: no such vector v(txp)",
    "tran simulation(s) aborted",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-09, timestep = 1.25e-22",
    "doAnalyses: iteration limit reached, analysis aborted",
    "bogus_command: no such command available in ngspice",
    "Unable to open wrdata file lane.txt",
    " meas tran tbad trig v(a) val=0.35 rise=1 targ v(a) val=0.9 fall=1 failed!",
])
def test_check_log_fails_on_errors(line):
    text = (CASES / "run_ok.log").read_text() + line + "\n"
    with pytest.raises(measure.MeasureError):
        measure.check_log(text, MARKER)


def test_check_log_ignores_notes_and_warnings():
    text = (CASES / "run_ok.log").read_text()
    text += "Warning: vsup: no DC value, transient time 0 value used\nbit_errors = 0\n"
    measure.check_log(text, MARKER)


# ---------------------------------------------------------------- wrdata
def test_read_wrdata():
    data = measure.read_wrdata(CASES / "wrdata_ok.txt", ["v(a)", "v(b)", "i(v1)"])
    assert set(data) == {"time", "v(a)", "v(b)", "i(v1)"}
    assert len(data["time"]) == 81
    assert data["time"][-1] == pytest.approx(200e-12)
    assert data["v(a)"].max() == pytest.approx(0.7)
    assert np.all(data["v(b)"] <= data["v(a)"].max())


def test_read_wrdata_names_are_case_insensitive():
    data = measure.read_wrdata(CASES / "wrdata_ok.txt", ["V(B)"])
    assert len(data["V(B)"]) == 81


def test_read_wrdata_without_names(tmp_path):
    lines = (CASES / "wrdata_ok.txt").read_text().splitlines()[1:]
    path = tmp_path / "plain.txt"
    path.write_text("\n".join(lines) + "\n")
    data = measure.read_wrdata(path, ["txp", "txn", "idd"])
    reference = measure.read_wrdata(CASES / "wrdata_ok.txt", ["v(b)"])
    assert np.array_equal(data["txn"], reference["v(b)"])


def garble(tmp_path, edit):
    lines = (CASES / "wrdata_ok.txt").read_text().splitlines()
    path = tmp_path / "garbled.txt"
    path.write_text("\n".join(edit(lines)) + "\n")
    return path


@pytest.mark.parametrize("edit", [
    lambda lines: lines[:40] + [lines[40].rsplit(None, 1)[0]] + lines[41:],
    lambda lines: lines[:40] + [lines[40] + " 1.0"] + lines[41:],
    lambda lines: lines[:40] + [lines[40].replace("e", "x", 1)] + lines[41:],
    lambda lines: lines[:40] + [lines[40].rsplit(None, 1)[0] + " nan"] + lines[41:],
    lambda lines: lines[:40] + [lines[41], lines[40]] + lines[42:],
    lambda lines: lines[:40] + [lines[40], lines[40]] + lines[41:],
    lambda lines: lines[:1],
    lambda lines: [],
], ids=["short line", "long line", "not numeric", "not finite", "time backwards", "time repeated",
        "no data", "empty"])
def test_read_wrdata_rejects_garbled_files(tmp_path, edit):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(garble(tmp_path, edit), ["v(a)"])


def test_read_wrdata_missing_column():
    with pytest.raises(measure.MeasureError, match="no column"):
        measure.read_wrdata(CASES / "wrdata_ok.txt", ["v(txp)"])


# ---------------------------------------------------------------- ASCII raw file
def test_read_raw_voltages():
    # 1 V into 1k over 3k parallel to 1 Mohm, the inductor a short at the operating point
    volts = measure.read_raw_voltages(CASES / "op_point_raw.txt")
    lower = 1 / (1 / 3e3 + 1 / 1e6)
    assert set(volts) == {"a", "b", "c"}
    assert volts["a"] == pytest.approx(1.0)
    assert volts["b"] == pytest.approx(lower / (1e3 + lower), rel=1e-9)
    assert volts["c"] == volts["b"]


def test_read_raw_voltages_missing_file(tmp_path):
    with pytest.raises(measure.MeasureError, match="no raw file"):
        measure.read_raw_voltages(tmp_path / "none.raw")


@pytest.mark.parametrize("edit", [
    lambda lines: lines[:lines.index("Values:") + 3],
    lambda lines: [line.replace("7.494379215588309e-01", "7.49x", 1) for line in lines],
    lambda lines: [line for line in lines if line != "Values:"],
    lambda lines: [line for line in lines if "v(b)" not in line],
    lambda lines: [],
], ids=["cut first point", "not numeric", "no values", "variable missing", "empty"])
def test_read_raw_voltages_rejects_garbled_files(tmp_path, edit):
    lines = (CASES / "op_point_raw.txt").read_text().splitlines()
    path = tmp_path / "garbled.raw"
    path.write_text("\n".join(edit(lines)) + "\n")
    with pytest.raises(measure.MeasureError):
        measure.read_raw_voltages(path)


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "absent.txt", ["v(a)"])


# ---------------------------------------------------------------- switch pairs
def _gate(time, starts, width, vdd=0.7):
    volts = np.zeros_like(time)
    for start in starts:
        volts[(time >= start) & (time < start + width)] = vdd
    return volts


def test_pair_widths_take_the_gate_that_pulses():
    time = np.arange(0, 2e-9, 1e-12)
    silent = np.zeros_like(time)
    pulsing = _gate(time, [0.2e-9, 0.7e-9, 1.2e-9], 125e-12)
    wide = _gate(time, [0.4e-9], 250e-12)
    widths = measure.pair_widths(time, {"a": (silent, pulsing), "b": (wide, silent)}, 0.35, 0.1e-9, 1.9e-9)
    assert widths["a"] == pytest.approx([125e-12] * 3, abs=1.5e-12)
    assert widths["b"] == pytest.approx([250e-12], abs=1.5e-12)


def test_pair_widths_fail_when_neither_gate_pulses():
    time = np.arange(0, 2e-9, 1e-12)
    silent = np.zeros_like(time)
    with pytest.raises(measure.MeasureError, match="switch pair a"):
        measure.pair_widths(time, {"a": (silent, silent)}, 0.35, 0.1e-9, 1.9e-9)


# ---------------------------------------------------------------- first retime timing
def test_rising_edges_read_the_rises_not_the_falls():
    time, volts = square([100e-12, 600e-12], 200e-12, 1e-9)
    edges = measure.rising_edges(time, volts, 0.35, 0.0)
    assert edges == pytest.approx([100e-12, 600e-12], abs=0.05e-12)
    falls = measure.rising_edges(time, 0.7 - volts, 0.35, 0.0)
    assert falls == pytest.approx([300e-12, 800e-12], abs=0.05e-12)


def test_rising_edges_without_a_crossing_fail():
    time = np.arange(0.0, 1e-9, 1e-12)
    with pytest.raises(measure.MeasureError):
        measure.rising_edges(time, np.full_like(time, 0.1), 0.35, 0.0)


def test_changes_take_both_directions_of_every_waveform():
    time, first = square([100e-12], 200e-12, 1e-9)
    _, second = square([150e-12], 500e-12, 1e-9)
    found = measure.changes(time, [first, second], 0.35, 120e-12)
    assert found == pytest.approx([150e-12, 300e-12, 650e-12], abs=0.05e-12)


def test_changes_of_a_garbled_waveform_fail():
    time, volts = square([100e-12], 200e-12, 1e-9)
    volts[10] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.changes(time, [volts], 0.35, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.changes(time, [volts[:-1]], 0.35, 0.0)


def test_delays_after_the_latest_reference():
    delays = measure.delays_after([0.5, 1.5, 2.7, 3.1], [1.0, 2.0, 3.0])
    assert delays == pytest.approx([0.5, 0.7, 0.1])


def test_delays_without_references_fail():
    with pytest.raises(measure.MeasureError):
        measure.delays_after([1.0], [])
    with pytest.raises(measure.MeasureError):
        measure.delays_after([0.5], [1.0])


def test_sampling_margins_known_answer():
    setup, hold = measure.sampling_margins([10.0, 20.0], [3.0, 7.0, 13.0, 18.0, 24.0], 10.0)
    assert list(setup) == pytest.approx([3.0, 2.0])
    assert list(hold) == pytest.approx([3.0, 4.0])


def test_sampling_margins_tell_setup_from_hold():
    # the changes close to the edge on one side only, either way round
    setup, hold = measure.sampling_margins([10.0], [9.0, 15.0], 10.0)
    assert (setup.min(), hold.min()) == pytest.approx((1.0, 5.0))
    setup, hold = measure.sampling_margins([10.0], [5.0, 11.0], 10.0)
    assert (setup.min(), hold.min()) == pytest.approx((5.0, 1.0))


def test_sampling_margins_without_changes_fail():
    with pytest.raises(measure.MeasureError):
        measure.sampling_margins([10.0, 20.0], [], 10.0)


# ---------------------------------------------------------------- handover levels
def _ramp_gate(time, rise, fall, edge, vdd=0.7):
    """A pulse with straight edges of `edge` seconds, rail to rail, centred on rise and fall."""
    up = np.clip((time - rise) / edge + 0.5, 0.0, 1.0)
    down = np.clip((fall - time) / edge + 0.5, 0.0, 1.0)
    return vdd * np.minimum(up, down)


def test_handover_level_of_an_overlap():
    # The opening gate rises 2 ps before the closing one falls, 10 ps edges:
    # they meet 1 ps before the fall's mid point, at 0.7 * (0.5 + 0.1) V.
    time = np.arange(0.0, 400e-12, 0.1e-12)
    closing = _ramp_gate(time, 0.0e-12, 200e-12, 10e-12)
    opening = _ramp_gate(time, 198e-12, 400e-12, 10e-12)
    levels = measure.handover_levels(time, closing, opening, 0.35, 100e-12, 300e-12, 20e-12)
    assert levels == pytest.approx([0.42], abs=1e-3)


def test_handover_level_of_a_gap_is_below_mid_supply():
    time = np.arange(0.0, 400e-12, 0.1e-12)
    closing = _ramp_gate(time, 0.0e-12, 200e-12, 10e-12)
    opening = _ramp_gate(time, 203e-12, 400e-12, 10e-12)
    levels = measure.handover_levels(time, closing, opening, 0.35, 100e-12, 300e-12, 20e-12)
    assert levels == pytest.approx([0.245], abs=1e-3)


def test_handover_level_needs_the_opening_gate():
    time = np.arange(0.0, 400e-12, 0.1e-12)
    closing = _ramp_gate(time, 0.0e-12, 200e-12, 10e-12)
    with pytest.raises(measure.MeasureError):
        measure.handover_levels(time, closing, np.zeros_like(time), 0.35, 100e-12, 300e-12, 20e-12)
    with pytest.raises(measure.MeasureError):
        measure.handover_levels(time, closing, closing[:-1], 0.35, 100e-12, 300e-12, 20e-12)
    with pytest.raises(measure.MeasureError):
        measure.handover_levels(time, closing, closing, 0.35, 250e-12, 300e-12, 20e-12)


# ---------------------------------------------------------------- v_on
VDD = 0.7
V_ON = 0.34
PS = 1e-12


def square_law(threshold=0.25, stop=VDD, step=1e-3):
    """Sweep of a switch above threshold, half its top current at threshold + (stop - threshold)/sqrt(2)."""
    gate = np.linspace(0.0, stop, int(round(stop / step)) + 1)
    return gate, 2e-3 * np.clip(gate - threshold, 0.0, None) ** 2


def test_v_on_of_a_square_law_switch():
    gate, current = square_law()
    expected = 0.25 + 0.45 / np.sqrt(2)
    assert measure.switch_on_voltage(gate, current, VDD) == pytest.approx(expected, abs=0.2e-3)


def test_v_on_takes_the_first_crossing_of_half():
    gate = np.linspace(0.0, VDD, 701)
    current = np.interp(gate, [0.0, 0.3, 0.4, VDD], [0.0, 4e-3, 1e-3, 2e-3])
    # half of the top (1 mA) is first reached at 0.075 V, not on the way back up
    assert measure.switch_on_voltage(gate, current, VDD) == pytest.approx(0.075, abs=1e-6)


def test_v_on_allows_a_sweep_end_within_a_millivolt():
    gate, current = square_law()
    assert measure.switch_on_voltage(gate, current, VDD + 0.9e-3) > 0.0
    with pytest.raises(measure.MeasureError, match="not at vdd"):
        measure.switch_on_voltage(gate, current, VDD + 1.1e-3)
    with pytest.raises(measure.MeasureError, match="not at vdd"):
        measure.switch_on_voltage(*square_law(stop=0.69), VDD)


@pytest.mark.parametrize("current", [np.zeros(701), np.full(701, -1e-3), np.full(701, 1e-3)],
                         ids=["no current", "negative", "on from the start"])
def test_v_on_of_a_current_that_never_reaches_half_fails(current):
    gate = np.linspace(0.0, VDD, 701)
    with pytest.raises(measure.MeasureError):
        measure.switch_on_voltage(gate, current, VDD)


@pytest.mark.parametrize("edit", ["nan", "short", "falling", "empty"])
def test_v_on_of_a_garbled_sweep_fails(edit):
    gate, current = square_law()
    if edit == "nan":
        current[300] = np.nan
    elif edit == "short":
        current = current[:-1]
    elif edit == "falling":
        gate[300] = gate[298]
    else:
        gate, current = gate[:0], current[:0]
    with pytest.raises(measure.MeasureError):
        measure.switch_on_voltage(gate, current, VDD)


def write_sweep(folder, gate, current):
    rows = ["v-sweep gate current"] + [f"{g:.6e} {g:.6e} {i:.6e}" for g, i in zip(gate, current)]
    (Path(folder) / switch_on.DATA).write_text("\n".join(rows) + "\n")


def test_v_on_read_from_the_deck_output(tmp_path):
    write_sweep(tmp_path, *square_law())
    assert switch_on.read(tmp_path, VDD) == pytest.approx(0.25 + 0.45 / np.sqrt(2), abs=0.2e-3)


def test_v_on_of_a_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="no wrdata"):
        switch_on.read(tmp_path, VDD)
    gate, current = square_law()
    write_sweep(tmp_path, gate, current)
    path = tmp_path / switch_on.DATA
    text = path.read_text()
    assert f" {current[400]:.6e}\n" in text
    path.write_text(text.replace(f" {current[400]:.6e}\n", " nan?\n"))
    with pytest.raises(measure.MeasureError):
        switch_on.read(tmp_path, VDD)
    path.write_text("v-sweep gate\n0 0\n0.7 0.7\n")
    with pytest.raises(measure.MeasureError, match="current"):
        switch_on.read(tmp_path, VDD)


def test_v_on_stimulus_sweeps_to_the_corner_supply():
    text = switch_on.stimulus_text("ss", 0.665)
    assert ".param sweep_stop=0.665 sweep_step=0.001" in text


# ---------------------------------------------------------------- UI widths at v_on
def gate_pulses(time, windows, peak=VDD, rise=12 * PS, fall=20 * PS, threshold=V_ON):
    """Switch gate with linear edges that cross threshold at each (open, close) of windows.

    The edges are slower than they are long at v_on, and unequal, so a pulse read
    at vdd/2 has another width.
    """
    volts = np.zeros_like(time)
    for open_at, close_at in windows:
        start = open_at - rise * threshold / peak
        end = close_at + fall * threshold / peak
        up = np.clip((time - start) / rise, 0.0, 1.0)
        down = np.clip((end - time) / fall, 0.0, 1.0)
        volts = np.maximum(volts, peak * np.minimum(up, down))
    return volts


def lane_windows(widths, first=200 * PS, cycles=3, period=500 * PS, ui=125 * PS):
    """Windows of lanes 0 to 3, centred on their slots, each cycle."""
    windows = {lane: [] for lane in range(4)}
    for cycle in range(cycles):
        for lane, width in enumerate(widths):
            middle = first + cycle * period + (lane + 0.5) * ui
            windows[lane].append((middle - width / 2, middle + width / 2))
    return windows


TIME = np.arange(0.0, 1.8e-9, 0.25 * PS)


def widths_at_v_on(widths, threshold=V_ON):
    """ui_spread of four lanes' gates through pair_widths, folded_widths and ui_widths."""
    gates = {lane: gate_pulses(TIME, windows) for lane, windows in lane_windows(widths).items()}
    silent = np.zeros_like(TIME)
    paired = measure.pair_widths(TIME, {lane: (silent, volts) for lane, volts in gates.items()},
                                 threshold, 100 * PS, TIME[-1])
    folded = measure.folded_widths(TIME, gates, threshold, 650 * PS, 500 * PS)
    plain = measure.ui_widths(TIME, gates, threshold, 100 * PS, TIME[-1])
    return [measure.ui_spread(found, 125 * PS) for found in (paired, folded, plain)], paired


def test_four_100ps_windows_at_v_on_read_25ps():
    spreads, paired = widths_at_v_on([100 * PS] * 4)
    assert spreads == pytest.approx([25 * PS] * 3, abs=0.01 * PS)
    assert paired[0] == pytest.approx([100 * PS] * 3, abs=0.01 * PS)


def test_windows_that_meet_at_v_on_read_0ps():
    spreads, _ = widths_at_v_on([125 * PS] * 4)
    assert spreads == pytest.approx([0.0] * 3, abs=0.01 * PS)
    # the same gates read at vdd/2 are narrower by part of both edges
    at_half, paired = widths_at_v_on([125 * PS] * 4, VDD / 2)
    assert paired[0][0] == pytest.approx(125 * PS - (0.01 / VDD) * 12 * PS - (0.01 / VDD) * 20 * PS,
                                         abs=0.01 * PS)
    assert at_half[0] > 0.4 * PS


def test_windows_that_overlap_by_3ps_at_v_on_read_3ps():
    spreads, paired = widths_at_v_on([128 * PS] * 4)
    assert spreads == pytest.approx([3 * PS] * 3, abs=0.01 * PS)
    assert paired[3] == pytest.approx([128 * PS] * 3, abs=0.01 * PS)


@pytest.mark.parametrize("order", [[124 * PS, 127 * PS], [127 * PS, 124 * PS]])
def test_narrow_and_wide_windows_at_v_on(order):
    spreads, _ = widths_at_v_on(order * 2)
    assert spreads == pytest.approx([3 * PS] * 3, abs=0.01 * PS)


def test_a_gate_that_never_reaches_v_on_fails():
    windows = lane_windows([125 * PS] * 4)[0]
    low = gate_pulses(TIME, windows, peak=0.9 * V_ON)
    silent = np.zeros_like(TIME)
    with pytest.raises(measure.MeasureError):
        measure.pair_widths(TIME, {0: (silent, low)}, V_ON, 100 * PS, TIME[-1])
    with pytest.raises(measure.MeasureError):
        measure.folded_widths(TIME, {0: low}, V_ON, 650 * PS, 500 * PS)
    with pytest.raises(measure.MeasureError):
        measure.ui_widths(TIME, {0: low}, V_ON, 100 * PS, TIME[-1])


# ---------------------------------------------------------------- gate skew
def skewed(windows, rise_skew, fall_skew):
    return [(open_at + rise_skew, close_at + fall_skew) for open_at, close_at in windows]


@pytest.mark.parametrize("later", [2 * PS, -2 * PS])
def test_edge_skews_of_a_known_skew_in_either_sign(later):
    windows = lane_windows([125 * PS] * 4)[1]
    first = gate_pulses(TIME, windows)
    second = gate_pulses(TIME, skewed(windows, later, later), rise=20 * PS, fall=30 * PS)
    skews = measure.edge_skews(TIME, first, second, V_ON, 100 * PS, 500 * PS)
    assert skews == pytest.approx([later] * 6, abs=0.01 * PS)
    assert measure.gate_skew(TIME, {"a": (first, second)}, V_ON, 100 * PS, 500 * PS) \
        == pytest.approx(2 * PS, abs=0.01 * PS)


def test_gate_skew_takes_the_largest_of_rise_and_fall_in_either_order():
    windows = lane_windows([125 * PS] * 4)[2]
    first = gate_pulses(TIME, windows)
    second = gate_pulses(TIME, skewed(windows, 1 * PS, -3 * PS))
    third = gate_pulses(TIME, skewed(windows, 2 * PS, 0.5 * PS))
    skews = measure.edge_skews(TIME, first, second, V_ON, 100 * PS, 500 * PS)
    assert sorted(skews) == pytest.approx([-3 * PS] * 3 + [1 * PS] * 3, abs=0.01 * PS)
    for pairs in ({"b": (first, second), "c": (first, third)}, {"c": (first, third), "b": (first, second)}):
        assert measure.gate_skew(TIME, pairs, V_ON, 100 * PS, 500 * PS) == pytest.approx(3 * PS, abs=0.01 * PS)


def test_gate_skew_is_read_at_the_threshold_given():
    # the slower second gate crosses v_on 1 ps after the first, and vdd/2 later still
    windows = lane_windows([125 * PS] * 4)[0]
    first = gate_pulses(TIME, windows)
    second = gate_pulses(TIME, skewed(windows, 1 * PS, 1 * PS), rise=30 * PS, fall=30 * PS)
    assert measure.gate_skew(TIME, {"a": (first, second)}, V_ON, 100 * PS, 500 * PS) \
        == pytest.approx(1 * PS, abs=0.01 * PS)
    assert measure.gate_skew(TIME, {"a": (first, second)}, VDD / 2, 100 * PS, 500 * PS) > 1.1 * PS


def test_edges_of_one_gate_only_are_not_paired():
    windows = lane_windows([125 * PS] * 4)[0]
    first = gate_pulses(TIME, windows[:2])
    second = gate_pulses(TIME, skewed(windows[1:], 1 * PS, 1 * PS))
    skews = measure.edge_skews(TIME, first, second, V_ON, 100 * PS, 500 * PS)
    assert skews == pytest.approx([1 * PS, 1 * PS], abs=0.01 * PS)
    skews = measure.edge_skews(TIME, second, first, V_ON, 100 * PS, 500 * PS)
    assert skews == pytest.approx([-1 * PS, -1 * PS], abs=0.01 * PS)


def test_edges_before_the_start_are_not_paired():
    windows = lane_windows([125 * PS] * 4)[0]
    first = gate_pulses(TIME, windows)
    second = gate_pulses(TIME, skewed(windows[:1], 9 * PS, 9 * PS) + skewed(windows[1:], 1 * PS, 1 * PS))
    skews = measure.edge_skews(TIME, first, second, V_ON, 600 * PS, 500 * PS)
    assert skews == pytest.approx([1 * PS] * 4, abs=0.01 * PS)


def test_gates_without_a_common_edge_fail():
    windows = lane_windows([125 * PS] * 4)[0]
    first = gate_pulses(TIME, windows[:1])
    second = gate_pulses(TIME, windows[1:])
    with pytest.raises(measure.MeasureError, match="no edge"):
        measure.edge_skews(TIME, first, second, V_ON, 100 * PS, 500 * PS)
    with pytest.raises(measure.MeasureError, match="pair b"):
        measure.gate_skew(TIME, {"a": (first, first), "b": (first, second)}, V_ON, 100 * PS, 500 * PS)
    with pytest.raises(measure.MeasureError):
        measure.gate_skew(TIME, {}, V_ON, 100 * PS, 500 * PS)
    with pytest.raises(measure.MeasureError):
        measure.edge_skews(TIME, first, second[:-1], V_ON, 100 * PS, 500 * PS)
