# ----------------------------------------------------------------------------
# model_eye.py  Model eye and its estimate at 1e-12
# ----------------------------------------------------------------------------
"""Far-end eye of the lane model from its wave file, and the eye left at a
bit-error rate of 1e-12 with the noise and jitter that the estimate assumes.

Each eye is closed by 2*Q*sigma, with sigma^2 = sigma_n^2 + (slope*sigma_j)^2.
The slope is the waveform's slope at the sampling phase, taken as the
largest magnitude over every sample of the two symbols that bound the eye.
That covers the sample that sets the eye edge whichever it is, at the cost
of some pessimism.
"""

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


def wave_eye(path, sent_symbols, ui, t_first, skip_symbols, **options):
    """eye_1e12 of v_far in a model wave file (time_s v_far v_near)."""
    wave = measure.read_wrdata(path, ["v_far", "v_near"])
    return eye_1e12(wave["time"], wave["v_far"], sent_symbols, ui, t_first, skip_symbols, **options)
