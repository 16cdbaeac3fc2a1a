# ----------------------------------------------------------------------------
# test_model_eye.py  Tests of the model eye and its 1e-12 estimate
# ----------------------------------------------------------------------------
import itertools
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import measure  # noqa: E402
import model_params  # noqa: E402
import model_eye  # noqa: E402
import stimulus  # noqa: E402

UI = 125e-12
T_FIRST = 1e-9
SKIP = 4
LEVELS = [-0.15, -0.05, 0.05, 0.15]
SYMBOLS = stimulus.gray_encode(stimulus.prbs7(2 * 160))


# ---------------------------------------------------------------- synthetic wave
def tilted_wave(slopes, step=1e-12):
    """PAM4 wave whose every eye is 100 mV at the slot centre.

    Around each slot centre (0.3 UI either side) the wave is its level plus
    slope*(t - centre), with the magnitude slopes[symbol] and the sign
    alternating between occurrences of a symbol. Linear ramps join the flat
    parts. The eye is therefore widest at the centre, where its slope is
    known exactly.
    """
    seen = [0, 0, 0, 0]
    knots_t, knots_v = [T_FIRST - UI], [LEVELS[SYMBOLS[0]]]
    for k, symbol in enumerate(SYMBOLS):
        sign = 1 if seen[symbol] % 2 == 0 else -1
        seen[symbol] += 1
        centre = T_FIRST + (k + 0.5) * UI
        slope = sign * slopes[symbol]
        for offset in (-0.3 * UI, 0.3 * UI):
            knots_t.append(centre + offset)
            knots_v.append(LEVELS[symbol] + slope * offset)
    knots_t.append(T_FIRST + (len(SYMBOLS) + 1) * UI)
    knots_v.append(knots_v[-1])
    time = np.arange(knots_t[0], knots_t[-1], step)
    return time, np.interp(time, knots_t, knots_v)


def closed(height, slope):
    sigma = math.hypot(1e-3, slope * 0.5e-12)
    return height - 2 * 7.03 * sigma


# ---------------------------------------------------------------- known answers
def test_noise_alone_closes_each_eye_by_14_mv():
    time, volts = tilted_wave([0.0] * 4)
    result = model_eye.eye_1e12(time, volts, SYMBOLS, UI, T_FIRST, SKIP)
    assert result["phase"] == 32
    assert result["heights"] == pytest.approx([0.1] * 3, abs=1e-9)
    assert result["heights_1e12"] == pytest.approx([0.1 - 0.01406] * 3, abs=1e-9)


@pytest.mark.parametrize("slopes", [[1e9, 6e9, 2e9, 0.5e9], [0.5e9, 2e9, 6e9, 1e9]])
def test_worst_slope_of_the_bounding_symbols(slopes):
    time, volts = tilted_wave(slopes)
    result = model_eye.eye_1e12(time, volts, SYMBOLS, UI, T_FIRST, SKIP)

    assert result["phase"] == 32
    assert result["heights"] == pytest.approx([0.1] * 3, abs=1e-9)
    worst = [max(slopes[j], slopes[j + 1]) for j in range(3)]
    assert result["slopes"] == pytest.approx(worst, rel=1e-6)
    expected = [closed(0.1, slope) for slope in worst]
    assert result["heights_1e12"] == pytest.approx(expected, abs=1e-7)
    assert result["height_1e12_min"] == pytest.approx(min(expected), abs=1e-7)

    # 6 mV/ps with 0.5 ps gives 3 mV, so sigma is sqrt(10) mV
    assert min(expected) == pytest.approx(0.1 - 2 * 7.03 * math.sqrt(10) * 1e-3, abs=1e-12)


def test_eye_from_a_model_wave_file(tmp_path):
    time, volts = tilted_wave([1e9, 6e9, 2e9, 0.5e9])
    path = tmp_path / "wave.txt"
    lines = ["time_s v_far v_near"] + [f"{t:.12e} {v:.9e} 0.0" for t, v in zip(time, volts)]
    path.write_text("\n".join(lines) + "\n")
    result = model_eye.wave_eye(path, SYMBOLS, UI, T_FIRST, SKIP)
    assert result["height_1e12_min"] == pytest.approx(closed(0.1, 6e9), abs=1e-6)


# ---------------------------------------------------------------- bad input
def test_missing_wave_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        model_eye.wave_eye(tmp_path / "absent.txt", SYMBOLS, UI, T_FIRST, SKIP)


def test_garbled_wave_file_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time_s v_far v_near\n0 0.1 0.1\n1e-12 abc 0.1\n")
    with pytest.raises(measure.MeasureError):
        model_eye.wave_eye(path, SYMBOLS, UI, T_FIRST, SKIP)


def test_wave_without_far_end_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time_s v_near\n0 0.1\n1e-12 0.1\n")
    with pytest.raises(measure.MeasureError):
        model_eye.wave_eye(path, SYMBOLS, UI, T_FIRST, SKIP)


def test_coarse_wave_fails():
    time, volts = tilted_wave([1e9] * 4, step=5e-12)
    with pytest.raises(measure.MeasureError, match="too coarse"):
        model_eye.eye_1e12(time, volts, SYMBOLS, UI, T_FIRST, SKIP)


# ---------------------------------------------------------------- far end from steps
RAMP = np.array([0.0, 0.1, 0.3, 0.6, 0.8, 0.9])     # step response, one sample a picosecond


def test_far_end_of_two_steps_by_hand():
    times = np.array([0.0, 1.0, 2.5, 3.0, 4.25, 9.0, 30.0]) * 1e-12
    far = model_eye.far_from_steps(times, 0.2, [1e-12, 2.5e-12], [0.5, -0.125], RAMP, 1e-12)

    # the first step at ages 0, 1.5, 2, 3.25, 8 and 29 ps, the second at 0, 0.5, 1.75, 6.5, 27.5
    first = np.array([0.0, 0.0, 0.2, 0.3, 0.65, 0.9, 0.9])
    second = np.array([0.0, 0.0, 0.0, 0.05, 0.25, 0.9, 0.9])
    assert far == pytest.approx(0.2 * 0.9 + 0.5 * first - 0.125 * second, abs=1e-15)


def test_far_end_step_order_and_sign_matter():
    times = np.array([3.0]) * 1e-12
    one = model_eye.far_from_steps(times, 0.0, [0.0, 1e-12], [0.4, -0.1], RAMP, 1e-12)
    other = model_eye.far_from_steps(times, 0.0, [0.0, 1e-12], [-0.1, 0.4], RAMP, 1e-12)
    assert one == pytest.approx([0.4 * 0.6 - 0.1 * 0.3])
    assert other == pytest.approx([-0.1 * 0.6 + 0.4 * 0.3])


def test_far_end_folds_settled_steps_and_chunks_alike():
    rng = np.random.default_rng(5)
    step_times = np.sort(rng.uniform(0, 200e-12, 60))
    sizes = rng.normal(0, 0.1, 60)
    times = np.arange(100, 260) * 1e-12
    plain = [0.3 * RAMP[-1] + sum(size * np.interp((t - when) / 1e-12, np.arange(RAMP.size), RAMP)
                                  for when, size in zip(step_times, sizes) if t > when)
             for t in times]
    assert model_eye.far_from_steps(times, 0.3, step_times, sizes, RAMP, 1e-12, chunk=7) == \
        pytest.approx(plain, abs=1e-14)


def write_steps(path, text):
    path.write_text(text)
    return path


def test_steps_file_is_read(tmp_path):
    path = write_steps(tmp_path / "steps.txt",
                       "initial_level 1.5e-02\n1.0e-10 2.0e-03\n1.25e-10 -4.0e-03\n")
    initial, times, sizes = model_eye.read_steps(path)
    assert initial == 0.015
    assert list(times) == [1e-10, 1.25e-10]
    assert list(sizes) == [2e-3, -4e-3]


@pytest.mark.parametrize("text", ["", "1.0e-10 2.0e-03\n", "initial_level 0.01\n1.0e-10 abc\n",
                                  "initial_level 0.01\n1.0e-10\n", "initial_level nan\n",
                                  "initial_level 0.01\n2.0e-10 0.1\n1.0e-10 0.1\n"])
def test_bad_steps_file_fails(tmp_path, text):
    with pytest.raises(measure.MeasureError):
        model_eye.read_steps(write_steps(tmp_path / "steps.txt", text))


def test_missing_steps_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        model_eye.read_steps(tmp_path / "absent.txt")


# ---------------------------------------------------------------- worst-case eye
LSB = 0.01
PLAIN = (1, 11, 21, 31)                 # with taps (0, 127, 0) each code is its level
NO_FFE = (0, 127, 0)
CODES = (0, 0, 0, 0)
DELAY_PS = 300


def lane_params(step, duty=(0.5,) * 4, dac_level=None, **changes):
    """Model parameters with windows of one UI, a DAC of (2c - 31) LSB and no ripple."""
    params = {
        "vdd": 0.7, "input_duty": list(duty), "dcc_added_high": [0.0] * 128,
        "sense_tau": 1e-9, "cmp_trip0": [0.0] * 4, "cmp_trip1": [0.0] * 4,
        "dac_level": dac_level or [(2 * code - 31) * LSB for code in range(32)],
        "dac_tau": 5e-12, "step_dt": 1e-12, "step": list(step),
        "ripple_amp": 0.0, "ripple_freq": 200e6, "ripple_kt_open": 0.0,
        "ripple_kt_close": 0.0, "ripple_ki": 0.0,
    }
    params.update(changes)
    return params


def flat_step(cursors, tail_ui=4):
    """Step whose one-UI pulse holds cursor h[n] flat over UI n, with 1 ps edges.

    The step over UI n is the sum of h[k] for k up to n, and UI 0 starts
    DELAY_PS after the switching instant.
    """
    first, last = min(cursors), max(cursors)
    points = DELAY_PS + (last + tail_ui) * 125 + 1
    time = np.arange(points)
    held = np.zeros(points)
    for n in range(first, last + 1):
        held[time > DELAY_PS + n * 125] += cursors.get(n, 0.0)
    return held


def triangle_step():
    """Step that rises linearly over one UI, so its one-UI pulse is a triangle."""
    return np.clip((np.arange(DELAY_PS + 4 * 125) - DELAY_PS) / 125, 0, 1)


def test_single_cursor_gives_the_level_spacing_and_half_a_ui():
    result = model_eye.worst_eye(lane_params(triangle_step()), PLAIN, NO_FFE, CODES)

    # At x UI from the peak the main cursor is 1 - |x| and one neighbour |x|,
    # which the outer levels (-29 and 31 LSB) push 60 LSB: 20 - 80|x| LSB.
    assert result["offset"] == 0.0
    assert result["heights"] == pytest.approx([20 * LSB] * 3, abs=1e-12)
    assert result["widths"] == pytest.approx([0.5] * 3, abs=1e-9)
    scan = 20 * LSB - 80 * LSB * np.abs(result["offsets"])
    middle = np.abs(result["offsets"]) <= 0.5
    assert np.allclose(result["smallest"][middle], scan[middle], atol=1e-12)


def test_estimate_at_1e12_takes_the_steepest_neighbours():
    result = model_eye.worst_eye(lane_params(triangle_step()), PLAIN, NO_FFE, CODES)

    # At the peak the next pulse rises and the last one falls, each 1/125 a
    # picosecond, which the central difference over 2 ps halves.
    slope = 60 * LSB * (1 / 125) / 2e-12
    assert result["slopes"] == pytest.approx([slope] * 3, rel=1e-9)
    expected = 20 * LSB - 2 * 7.03 * math.hypot(1e-3, slope * 0.5e-12)
    assert result["height_1e12_min"] == pytest.approx(expected, abs=1e-12)
    assert result["heights_1e12"] == pytest.approx([expected] * 3, abs=1e-12)


@pytest.mark.parametrize("cursors, closing", [
    ({0: 1.0, 1: 0.1}, 0.1),
    ({0: 1.0, 1: -0.1}, 0.1),
    ({-1: 0.05, 0: 1.0}, 0.05),
    ({-1: -0.05, 0: 1.0, 1: 0.1}, 0.15),
    ({0: 1.0, 30: 0.02, 31: -0.02}, 0.04),
])
def test_each_cursor_closes_the_eye_by_its_size(cursors, closing):
    result = model_eye.worst_eye(lane_params(flat_step(cursors)), PLAIN, NO_FFE, CODES)

    # each cursor's symbol can sit at -29 or 31 LSB against the eye's side
    assert result["height_min"] == pytest.approx((20 - 60 * closing) * LSB, abs=1e-12)
    assert result["heights"] == pytest.approx([(20 - 60 * closing) * LSB] * 3, abs=1e-12)


def by_hand(cursors, levels, taps, dac_level):
    """Worst-case heights of a flat pulse by listing every symbol sequence."""
    first, last = min(cursors), max(cursors)
    length = last - first + 3
    low, high = [np.inf] * 4, [-np.inf] * 4
    for sequence in itertools.product(range(4), repeat=length):
        codes = stimulus.ffe_codes_int(sequence[1:-1], levels, taps, sequence[0], sequence[-1])
        # slot m - n sends cursor h[n] to the sample of slot m
        sample = sum(cursors.get(n, 0.0) * dac_level[codes[last - n]]
                     for n in range(first, last + 1))
        symbol = sequence[1 + last]
        low[symbol] = min(low[symbol], sample)
        high[symbol] = max(high[symbol], sample)
    return [low[j + 1] - high[j] for j in range(3)]


@pytest.mark.parametrize("cursors, taps, matched", [
    ({0: 1.0, 1: 0.3}, (0, 96, -32), True),
    ({0: 1.0, 1: -0.3}, (0, 96, -32), False),
    ({-1: 0.3, 0: 1.0}, (-32, 96, 0), True),
    ({-1: -0.3, 0: 1.0}, (-32, 96, 0), False),
])
def test_ffe_cancels_a_cursor_of_the_matching_sign(cursors, taps, matched):
    levels = (2, 11, 20, 29)
    params = lane_params(flat_step(cursors))
    result = model_eye.worst_eye(params, levels, taps, CODES)
    expected = by_hand(cursors, levels, taps, params["dac_level"])
    assert result["heights"] == pytest.approx(expected, abs=1e-12)

    # a negative tap on a positive cursor opens the eye, on a negative one it closes it
    plain = by_hand(cursors, levels, NO_FFE, params["dac_level"])
    assert (min(expected) > min(plain) + 0.05) == matched
    assert (min(expected) < min(plain) - 0.05) == (not matched)


@pytest.mark.parametrize("centre", [0, 2, 4])
def test_programme_equals_every_sequence(centre):
    rng = np.random.default_rng(11 + centre)
    cursors = rng.normal(0, 0.3, 5)
    levels, taps = (3, 10, 22, 30), (-9, 90, -27)
    dac_level = np.sort(rng.normal(0, 0.1, 32))
    table = dac_level[stimulus.ffe_table_int(levels, taps)].reshape(4, 4, 4)

    low, high = [np.inf] * 4, [-np.inf] * 4
    for sequence in itertools.product(range(4), repeat=7):
        codes = stimulus.ffe_codes_int(sequence[1:-1], levels, taps, sequence[0], sequence[-1])
        sample = float(np.dot(cursors, dac_level[codes]))
        symbol = sequence[1 + centre]
        low[symbol] = min(low[symbol], sample)
        high[symbol] = max(high[symbol], sample)

    assert model_eye.centre_extremes(cursors, table, centre, True) == pytest.approx(high, abs=1e-12)
    assert model_eye.centre_extremes(cursors, table, centre, False) == pytest.approx(low, abs=1e-12)


def test_worst_slot_is_taken_in_either_order():
    table = np.arange(64, dtype=float).reshape(4, 4, 4) / 64
    narrow, wide = np.array([0.1, 1.0, 0.1]), np.array([0.3, 0.9, -0.2])
    one = model_eye.worst_extremes(np.stack([narrow, wide]), table, 1)
    other = model_eye.worst_extremes(np.stack([wide, narrow]), table, 1)
    assert np.array_equal(one[0], other[0]) and np.array_equal(one[1], other[1])
    for cursors in (narrow, wide):
        assert np.all(one[0] <= model_eye.centre_extremes(cursors, table, 1, False))
        assert np.all(one[1] >= model_eye.centre_extremes(cursors, table, 1, True))
    assert not np.array_equal(model_eye.centre_extremes(narrow, table, 1, True),
                              model_eye.centre_extremes(wide, table, 1, True))


@pytest.mark.parametrize("inner", [(-0.12, 0.10), (-0.10, 0.12)])
def test_smallest_of_three_unequal_eyes_in_either_order(inner):
    dac_level = [(2 * code - 31) * LSB for code in range(32)]
    dac_level[1], dac_level[11], dac_level[21], dac_level[31] = -0.3, inner[0], inner[1], 0.3
    result = model_eye.worst_eye(lane_params(triangle_step(), dac_level=dac_level),
                                 PLAIN, NO_FFE, CODES)
    spacing = [inner[0] + 0.3, inner[1] - inner[0], 0.3 - inner[1]]
    assert result["heights"] == pytest.approx(spacing, abs=1e-12)
    assert result["height_min"] == pytest.approx(0.18, abs=1e-12)


def test_window_shares_follow_each_lane_width():
    # an instant step makes each cursor the window's share of the target
    params = lane_params(np.ones(400), duty=(0.5, 0.55, 0.5, 0.45))
    taus = np.array([0.1, 0.5, 0.9, 1.1]) * UI
    share = model_eye.slot_cursors(params, CODES, np.arange(4), [0], taus)[:, :, 0]

    # lane i's width is duty[(i + 3) % 4] * 500 ps - 125 ps: 100, 125, 150, 125 ps
    assert share[0] == pytest.approx([1.0, 1.0, 0.0, 0.0])
    assert share[1] == pytest.approx([1.0, 1.0, 1.0, 0.0])
    assert share[2] == pytest.approx([1.0, 1.0, 1.0, 0.5])
    assert share[3] == pytest.approx([0.5, 1.0, 1.0, 0.0])


def test_ripple_takes_a_whole_period_of_slots():
    params = lane_params(np.ones(400), ripple_amp=0.0175)
    assert model_eye.ripple_slots(params) == 40
    assert model_eye.ripple_slots({**params, "ripple_amp": 0.0}) == 4
    scale = model_eye.slot_windows({**params, "ripple_ki": 0.5}, CODES, np.array([10]))[2]
    assert scale == pytest.approx([1 + 0.5 * 0.0175 * math.sin(2 * math.pi * 200e6 * 1.25e-9)])


@pytest.mark.parametrize("change", [
    {"step": None},
    {"step": [0.0, float("nan"), 1.0]},
    {"dac_level": [0.0] * 31},
    {"input_duty": [0.25] * 4},
    {"step_dt": "abc"},
])
def test_bad_parameters_fail(change):
    params = {**lane_params(triangle_step()), **change}
    if change.get("step", 0) is None:
        del params["step"]
    with pytest.raises(measure.MeasureError):
        model_eye.worst_eye(params, PLAIN, NO_FFE, CODES)


@pytest.mark.parametrize("levels, taps, codes", [
    ((1, 11, 21), NO_FFE, CODES),
    (PLAIN, (0, 128, 0), CODES),
    (PLAIN, NO_FFE, (0, 0, 0)),
    (PLAIN, NO_FFE, (0, 0, 0, 128)),
])
def test_bad_settings_fail(levels, taps, codes):
    with pytest.raises(measure.MeasureError):
        model_eye.worst_eye(lane_params(triangle_step()), levels, taps, codes)


def test_centre_outside_the_cursors_fails():
    with pytest.raises(measure.MeasureError):
        model_eye.centre_extremes(np.ones(3), np.zeros((4, 4, 4)), 3)


def test_cursors_rebuild_the_model_far_end_with_ripple_and_uneven_windows():
    from test_model import CASE, channel_reference

    params = {**model_params.read(CASE), "input_duty": [0.5, 0.51, 0.49, 0.5],
              "ripple_amp": 0.0175, "ripple_kt_open": 2e-10, "ripple_kt_close": -1e-10,
              "ripple_ki": 0.5}
    dcc = (0, 10, 20, 5)
    codes = {slot: int(code) for slot, code
             in enumerate(np.random.default_rng(4).integers(0, 32, 64))}

    # samples past the step's length, where the start no longer shows
    slots = np.arange(30, 46)
    taus = np.array([0.2, 1.7, 2.45]) * UI
    offsets = np.arange(-30, 6)
    cursors = model_eye.slot_cursors(params, dcc, slots, offsets, taus)
    levels = np.array([[params["dac_level"][codes.get(m + n, 16)] for n in offsets] for m in slots])
    summed = (cursors * levels[:, None, :]).sum(axis=-1)

    times = (slots[:, None] * UI + taus[None, :]).ravel()
    order = np.argsort(times)
    far, _ = channel_reference(params, codes, dcc, times[order])
    assert summed.ravel()[order] == pytest.approx(far, abs=1e-12)
    assert np.ptp(far) > 0.1
