# ----------------------------------------------------------------------------
# model_eye.py  Model eye and its estimate at 1e-12
# ----------------------------------------------------------------------------
"""Far-end eye of the lane model from its wave file, and the eye left at a
bit-error rate of 1e-12 with the noise and jitter that the estimate assumes.
The far end can also be summed from the model's steps file.

Each eye is closed by 2*Q*sigma, with sigma^2 = sigma_n^2 + (slope*sigma_j)^2.
The slope is the waveform's slope at the sampling phase, taken as the
largest magnitude over every sample of the two symbols that bound the eye.
That covers the sample that sets the eye edge whichever it is, at the cost
of some pessimism.
"""

import math
from pathlib import Path

import numpy as np

import measure

Q_1E12 = 7.03
NOISE_RMS = 1e-3
JITTER_RMS = 0.5e-12
SLOPE_STEP = 1e-12
MAX_WAVE_STEP = 2.5e-12


def slopes_at(time, volts, times, step=SLOPE_STEP):
    """Central-difference slopes (V/s) of the waveform at the given times."""
    later = np.interp(np.asarray(times) + step, time, volts)
    earlier = np.interp(np.asarray(times) - step, time, volts)
    return (later - earlier) / (2 * step)


def eye_1e12(time, volts, sent_symbols, ui, t_first, skip_symbols, phases=64,
             latencies=range(-8, 9), noise_rms=NOISE_RMS, jitter_rms=JITTER_RMS, q=Q_1E12):
    """The eye of measure.eye with each eye closed for a 1e-12 error rate.

    Returns the dict of measure.eye with these figures added.

      slopes          worst slope magnitude of each eye's two symbols (V/s)
      sigmas          total sigma of each eye (V)
      heights_1e12    eye heights less 2*q*sigma (V), negative when closed
      height_1e12_min the smallest of them (V)
    """
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    sent = np.asarray(sent_symbols, dtype=int)
    if len(time) < 3:
        raise measure.MeasureError("the wave holds fewer than three points")
    if np.max(np.diff(time)) > MAX_WAVE_STEP:
        raise measure.MeasureError(f"the wave has a step of {np.max(np.diff(time)):.3g} s, "
                                   f"too coarse for the slope (at most {MAX_WAVE_STEP:.3g} s)")

    result = measure.eye(time, volts, sent, ui, t_first, skip_symbols, phases, latencies)

    # slope of every sampled slot at the chosen phase
    slots = np.arange(result["first_symbol"], result["first_symbol"] + result["slots"])
    symbols = sent[slots - result["latency"]]
    sample_times = t_first + (slots + result["phase"] / phases) * ui
    slopes = np.abs(slopes_at(time, volts, sample_times))

    worst, sigmas, heights = [], [], []
    for j in range(3):
        bounding = (symbols == j) | (symbols == j + 1)
        worst.append(float(slopes[bounding].max()))
        sigmas.append(float(np.hypot(noise_rms, worst[j] * jitter_rms)))
        heights.append(result["heights"][j] - 2 * q * sigmas[j])

    result.update(slopes=worst, sigmas=sigmas, heights_1e12=heights, height_1e12_min=min(heights))
    return result


# ---------------------------------------------------------------- far end from the model's steps
def read_steps(path):
    """(initial level, step times, step sizes) of a model steps file."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"no steps file {path}")
    lines = path.read_text().splitlines()
    first = lines[0].split() if lines else []
    if len(first) != 2 or first[0] != "initial_level":
        raise measure.MeasureError(f"{path} does not begin with its initial level")
    try:
        initial = float(first[1])
        rows = [[float(value) for value in line.split()] for line in lines[1:] if line.strip()]
    except ValueError as error:
        raise measure.MeasureError(f"{path}: {error}") from None
    if any(len(row) != 2 for row in rows):
        raise measure.MeasureError(f"{path} holds a line that is not a time and a size")
    table = np.array(rows, dtype=float).reshape(-1, 2)
    if not np.all(np.isfinite(table)) or not math.isfinite(initial):
        raise measure.MeasureError(f"{path} holds a value that is not finite")
    if np.any(np.diff(table[:, 0]) < 0):
        raise measure.MeasureError(f"{path} lists its steps out of time order")
    return initial, table[:, 0], table[:, 1]


def far_from_steps(times, initial, step_times, step_sizes, step, step_dt, chunk=1024):
    """The model's far end (V) at each time, summed from its near-end level steps.

    The sum is the model's own: initial times the step's last sample, plus
    each step's size times the step response at its age, interpolated
    linearly between samples and held at the last sample from there on. A
    step no older than the time adds nothing.
    """
    times = np.asarray(times, dtype=float)
    step = np.asarray(step, dtype=float)
    step_times = np.asarray(step_times, dtype=float)
    step_sizes = np.asarray(step_sizes, dtype=float)
    if step.size < 2 or not np.all(np.isfinite(step)) or not step_dt > 0:
        raise measure.MeasureError("the step response needs two or more finite samples")
    if step_times.shape != step_sizes.shape:
        raise measure.MeasureError("step times and sizes differ in length")
    last = step.size - 1
    slope = np.diff(step)
    rate = 1.0 / step_dt
    total = np.full(times.shape, initial * step[last])

    # settled before the first time
    if times.size == 0:
        return total
    old = step_times < times.min() - (last + 1) * step_dt
    total += step[last] * np.sum(step_sizes[old])
    step_times, step_sizes = step_times[~old], step_sizes[~old]

    for start in range(0, times.size, chunk):
        position = (times[start:start + chunk, None] - step_times[None, :]) * rate
        settled = position >= last
        moving = (position > 0) & ~settled
        index = np.where(moving, position, 0).astype(np.int64)
        value = np.where(moving, step[index] + (position - index) * slope[np.minimum(index, last - 1)], 0.0)
        value = np.where(settled, step[last], value)
        total[start:start + chunk] += (value * step_sizes[None, :]).sum(axis=1)
    return total


def wave_eye(path, sent_symbols, ui, t_first, skip_symbols, **options):
    """eye_1e12 of v_far in a model wave file (time_s v_far v_near)."""
    wave = measure.read_wrdata(path, ["v_far", "v_near"])
    return eye_1e12(wave["time"], wave["v_far"], sent_symbols, ui, t_first, skip_symbols, **options)
