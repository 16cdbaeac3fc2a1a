# ----------------------------------------------------------------------------
# test_model_eye.py  Tests of the model eye and its 1e-12 estimate
# ----------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import measure  # noqa: E402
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
