# ----------------------------------------------------------------------------
# model_eye.py  Model eye and its estimate at 1e-12
# ----------------------------------------------------------------------------
"""Far-end eye of the lane model from its wave file, and the eye left at a
bit-error rate of 1e-12 with the noise and jitter that the estimate assumes.
The far end can also be summed from the model's steps file, and the
worst-case eye over every symbol sequence is found from the model's
parameters by peak-distortion analysis.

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
import model_params
import stimulus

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


# ---------------------------------------------------------------- worst-case eye
# The model's far end is linear in the window levels, so a sample is a sum of
# each slot's cursor times its level, and the FFE ties each level to three
# symbols. The extremes are therefore searched over symbol pairs.
UI               = 125e-12
PERIOD           = 4 * UI
WINDOW_MAX       = 1.5 * UI
PDA_PHASES       = 64                          # sampling phases a UI
PDA_SCAN_UI      = 1.5                         # scan either side of the pulse peak
NEIGHBOURS       = 3                           # windows each side that can overlap a slot's
MAX_RIPPLE_SLOTS = 4096


def step_values(ages, step, step_dt):
    """The model's step response at each age (s): 0 up to 0, linear, then held."""
    ages = np.asarray(ages, dtype=float)
    grid = np.arange(step.size) * step_dt
    return np.where(ages > 0, np.interp(ages, grid, step), 0.0)


def ripple_slots(params):
    """Slots whose windows hold every phase of the ripple against the four lanes."""
    if params["ripple_amp"] == 0 or params["ripple_freq"] == 0:
        return 4
    period = 1.0 / (params["ripple_freq"] * UI)
    slots = 4 * math.ceil(period / 4 - 1e-9)
    if slots > MAX_RIPPLE_SLOTS:
        raise measure.MeasureError(f"a ripple period of {period:.4g} UI needs more than "
                                   f"{MAX_RIPPLE_SLOTS} slots")
    return slots


def slot_windows(params, dcc_codes, slots):
    """Opening and closing times (s) and level scale of each slot's window, as in the model."""
    slots = np.asarray(slots)
    added = np.asarray(params["dcc_added_high"])[list(dcc_codes)]
    duty = np.asarray(params["input_duty"]) + added / PERIOD
    width = duty[(slots + 3) % 4] * PERIOD - UI

    def ripple(time):
        return params["ripple_amp"] * np.sin(2 * math.pi * params["ripple_freq"] * time)

    nominal = slots * UI
    opening = nominal + params["ripple_kt_open"] * ripple(nominal)
    closing = nominal + width
    closing = closing + params["ripple_kt_close"] * ripple(closing)
    scale = 1.0 + params["ripple_ki"] * ripple(opening)
    length = closing - opening
    if np.any(length <= 0) or np.any(length > WINDOW_MAX):
        raise measure.MeasureError(f"windows of {length.min() / UI:.3f} to "
                                   f"{length.max() / UI:.3f} UI leave 0 to {WINDOW_MAX / UI:g} UI")
    return opening, closing, scale


def slot_pieces(opening, closing, scale):
    """(start, stop, weight) of the pieces of every window but the NEIGHBOURS at each end.

    While windows overlap, the target is their mean, so each piece carries
    the window's level scaled down by the number open over it.
    """
    starts, stops, weights = [], [], []
    for k in range(NEIGHBOURS, len(opening) - NEIGHBOURS):
        near = slice(k - NEIGHBOURS, k + NEIGHBOURS + 1)
        edges = np.concatenate([opening[near], closing[near]])
        inside = edges[(edges > opening[k]) & (edges < closing[k])]
        cuts = np.unique(np.concatenate([[opening[k], closing[k]], inside]))
        middles = (cuts[:-1] + cuts[1:]) / 2
        count = ((opening[near][None, :] <= middles[:, None])
                 & (middles[:, None] < closing[near][None, :])).sum(axis=1)
        starts.append(cuts[:-1])
        stops.append(cuts[1:])
        weights.append(scale[k] / count)
    most = max(len(piece) for piece in starts)
    table = np.zeros((3, len(starts), most))
    for k, piece in enumerate(zip(starts, stops, weights)):
        for row, values in enumerate(piece):
            table[row, k, :len(values)] = values
    return table


def slot_cursors(params, dcc_codes, slots, offsets, taus, shift=0.0):
    """Far end (V per V of level) of slot m + n at m*UI + tau + shift, indexed [m, tau, n]."""
    slots = np.asarray(slots)
    offsets = np.asarray(offsets)
    first = slots.min() + offsets.min() - NEIGHBOURS
    every = np.arange(first, slots.max() + offsets.max() + NEIGHBOURS + 1)
    starts, stops, weights = slot_pieces(*slot_windows(params, dcc_codes, every))
    index = slots[:, None] + offsets[None, :] - first - NEIGHBOURS
    times = slots[:, None, None, None] * UI + np.asarray(taus)[None, :, None, None] + shift
    step = np.asarray(params["step"], dtype=float)
    rise = step_values(times - starts[index][:, None], step, params["step_dt"])
    fall = step_values(times - stops[index][:, None], step, params["step_dt"])
    return ((rise - fall) * weights[index][:, None]).sum(axis=-1)


def centre_extremes(cursors, table, centre, largest=True):
    """Largest (or smallest) sum of cursors[..., i] * table[s(i+1), s(i), s(i-1)], each s(centre).

    The symbols before and after the cursors are free too. The state of the
    programme is a symbol pair, as each term sees three symbols: one pass
    runs forwards to the centre and one backwards to it. Returns [..., 4].
    """
    sign = 1.0 if largest else -1.0
    cursors = sign * np.asarray(cursors, dtype=float)
    table = np.asarray(table, dtype=float)
    batch = cursors.shape[:-1]
    last = cursors.shape[-1] - 1
    if not 0 <= centre <= last:
        raise measure.MeasureError(f"cursor {centre} lies outside the {last + 1} given")

    # forwards, state (s(i), s(i+1)) after cursor i
    ahead = np.zeros(batch + (4, 4))
    turned = table.transpose(2, 1, 0)
    for position in range(centre):
        ahead = (ahead[..., :, :, None]
                 + cursors[..., position, None, None, None] * turned).max(axis=-3)

    # backwards, state (s(i-1), s(i)) before cursor i
    behind = np.zeros(batch + (4, 4))
    for position in range(last, centre, -1):
        behind = (behind[..., None, :, :]
                  + cursors[..., position, None, None, None] * turned).max(axis=-1)

    # ahead [p, j], centre term [p, j, n], behind [j, n]
    total = (ahead[..., :, :, None] + cursors[..., centre, None, None, None] * turned
             + behind[..., None, :, :])
    return sign * total.max(axis=(-3, -1))


def worst_extremes(cursors, table, centre):
    """Lowest and highest sample [symbol, ...] of each symbol, over every sequence and slot."""
    low = np.moveaxis(centre_extremes(cursors, table, centre, False).min(axis=0), -1, 0)
    high = np.moveaxis(centre_extremes(cursors, table, centre, True).max(axis=0), -1, 0)
    return low, high


def _checked(params, levels, taps, dcc_codes):
    try:
        params = model_params.validate(params)
        table = np.asarray(params["dac_level"])[stimulus.ffe_table_int(levels, taps)]
    except (model_params.ParamsError, ValueError, TypeError) as error:
        raise measure.MeasureError(f"worst-case eye: {error}") from None
    if (len(dcc_codes) != 4
            or any(int(code) != code or not 0 <= code <= 127 for code in dcc_codes)):
        raise measure.MeasureError(f"corrector codes {dcc_codes} are not four codes 0..127")
    return params, table.reshape(4, 4, 4)


def worst_eye(params, levels, taps, dcc_codes, phases=PDA_PHASES, scan_ui=PDA_SCAN_UI,
              noise_rms=NOISE_RMS, jitter_rms=JITTER_RMS, q=Q_1E12):
    """Worst-case far-end eye of the model by peak-distortion analysis.

    Every cursor of every slot's window response is kept, over the whole
    step response. With ripple the extremes are taken over the slots of a
    ripple period. The sampling phase with the largest smallest height is
    searched within half a UI of the one-UI pulse's peak, and the widths
    are read over scan_ui either side. Each eye's slope is the largest
    magnitude over every sequence whose centre symbol bounds it, as
    eye_1e12 takes it over the samples. Returns a dict:

      heights, height_min   worst-case heights of the three eyes (V)
      widths, width_min     their widths at zero height (UI)
      offset                chosen phase from the pulse peak (UI)
      slopes, sigmas        worst slope magnitude (V/s) and total sigma (V) of each eye
      heights_1e12, height_1e12_min   heights less 2*q*sigma (V)
      offsets, smallest, smallest_1e12   the scan, in UI from the peak
      cursors               slots that reach a sample, one cursor each
    """
    params, table = _checked(params, levels, taps, dcc_codes)
    step = np.asarray(params["step"], dtype=float)
    step_dt = params["step_dt"]
    span = (step.size - 1) * step_dt

    grid = np.arange(step.size) * step_dt
    pulse = step_values(grid, step, step_dt) - step_values(grid - UI, step, step_dt)
    if not pulse.max() > 0:
        raise measure.MeasureError("the one-UI pulse has no positive peak")
    peak = grid[int(np.argmax(pulse))]
    reach = int(round(scan_ui * phases))
    offsets = np.arange(-reach, reach + 1) / phases
    taus = peak + offsets * UI

    # every slot that reaches a sample
    first = math.floor((taus.min() - span - WINDOW_MAX) / UI) - 1
    last = math.ceil((taus.max() + WINDOW_MAX) / UI) + 1
    neighbours = np.arange(first, last + 1)
    centre = -first
    slots = np.arange(ripple_slots(params))
    cursors = slot_cursors(params, dcc_codes, slots, neighbours, taus)

    later = slot_cursors(params, dcc_codes, slots, neighbours, taus, SLOPE_STEP)
    earlier = slot_cursors(params, dcc_codes, slots, neighbours, taus, -SLOPE_STEP)
    slope_cursors = (later - earlier) / (2 * SLOPE_STEP)

    # slots that reach no sample add nothing whatever their symbols
    used = np.flatnonzero(np.any(cursors != 0, axis=(0, 1)) | np.any(later != 0, axis=(0, 1))
                          | np.any(earlier != 0, axis=(0, 1)))
    kept = slice(min(used.min(), centre), max(used.max(), centre) + 1)
    cursors, slope_cursors = cursors[..., kept], slope_cursors[..., kept]
    centre -= kept.start

    low, high = worst_extremes(cursors, table, centre)
    heights = low[1:] - high[:-1]
    rising = centre_extremes(slope_cursors, table, centre, True).max(axis=0)
    falling = centre_extremes(slope_cursors, table, centre, False).min(axis=0)
    slopes = np.array([np.maximum(rising[:, j:j + 2].max(axis=-1),
                                  -falling[:, j:j + 2].min(axis=-1)) for j in range(3)])
    sigmas = np.hypot(noise_rms, slopes * jitter_rms)
    heights_1e12 = heights - 2 * q * sigmas

    # best phase within half a UI of the peak, middle of a tied run
    smallest = heights.min(axis=0)
    searched = np.flatnonzero(np.abs(offsets) <= 0.5)
    best = smallest[searched].max()
    run = searched[smallest[searched] == best]
    choice = int(run[len(run) // 2])
    widths = [float(measure._open_width(heights[j], choice)) / phases for j in range(3)]

    return {
        "heights": [float(value) for value in heights[:, choice]],
        "height_min": float(smallest[choice]),
        "widths": widths,
        "width_min": min(widths),
        "offset": float(offsets[choice]),
        "slopes": [float(value[choice]) for value in slopes],
        "sigmas": [float(value) for value in sigmas[:, choice]],
        "heights_1e12": [float(value) for value in heights_1e12[:, choice]],
        "height_1e12_min": float(heights_1e12[:, choice].min()),
        "offsets": offsets,
        "smallest": smallest,
        "smallest_1e12": heights_1e12.min(axis=0),
        "cursors": int(used.size),
    }
