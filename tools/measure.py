# ----------------------------------------------------------------------------
# measure.py  Eye, bits, crossings, pulse widths and energy
# ----------------------------------------------------------------------------
"""Measurements of the benches on ngspice transient output.

Times are in seconds, voltages in volts and currents in amperes. Every
function raises MeasureError when its input cannot give a valid figure.
"""

import re
from pathlib import Path

import numpy as np

import stimulus


PRBS7_PERIOD = 127               # symbols, as the bit period is odd


class MeasureError(Exception):
    pass


# ---------------------------------------------------------------- ngspice log
LOG_FAILURES = [
    re.compile(r"^\s*(error|fatal)\b", re.IGNORECASE),
    re.compile(r"error:", re.IGNORECASE),
    re.compile(r"simulation\(s\) aborted", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"doAnalyses:.*aborted", re.IGNORECASE),
    re.compile(r"no such command", re.IGNORECASE),
    re.compile(r"unable to open", re.IGNORECASE),
    re.compile(r"failed!"),
]


def check_log(text, marker):
    """Raise MeasureError on any ngspice error or on a run that did not end.

    marker is a line that the deck echoes after its last analysis. It must
    appear as a line of its own, because an echo that ngspice rejected can
    still quote it.
    """
    if not marker:
        raise ValueError("an end marker is needed")

    failures = [line.strip() for line in text.splitlines()
                if any(pattern.search(line) for pattern in LOG_FAILURES)]
    if failures:
        shown = "\n  ".join(failures[:10])
        raise MeasureError(f"ngspice reported {len(failures)} failure line(s):\n  {shown}")

    if not any(line.strip() == marker for line in text.splitlines()):
        raise MeasureError(f"the run did not reach its end marker {marker!r}")


# ---------------------------------------------------------------- wrdata
def read_wrdata(path, names):
    """Columns of an ngspice wrdata file as numpy arrays.

    The deck must set wr_singlescale, so time is the only scale column. With
    wr_vecnames the first line names the columns and names are looked up in
    it (case-insensitive). Without it the columns after time are taken to be
    names, in order. The result maps each name, and 'time', to its array.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no wrdata file {path}")

    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not rows:
        raise MeasureError(f"{path} is empty")

    # header
    try:
        float(rows[0][0])
        header, first_line = ["time"] + list(names), 1
    except ValueError:
        header, rows, first_line = rows[0], rows[1:], 2
    header = [name.lower() for name in header]
    if not rows:
        raise MeasureError(f"{path} holds no data rows")

    # body
    width = len(header)
    values = []
    for number, row in enumerate(rows, start=first_line):
        if len(row) != width:
            raise MeasureError(f"{path} line {number} has {len(row)} columns, expected {width}")
        try:
            values.append([float(word) for word in row])
        except ValueError:
            raise MeasureError(f"{path} line {number} is not numeric: {' '.join(row)}") from None
    table = np.array(values)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} holds a value that is not finite")

    time = table[:, 0]
    if np.any(np.diff(time) <= 0):
        step = int(np.argmax(np.diff(time) <= 0))
        raise MeasureError(f"{path}: time does not increase after {time[step]:.6e}")

    result = {"time": time}
    for name in names:
        if name.lower() not in header[1:]:
            raise MeasureError(f"{path} has no column {name!r} (columns: {' '.join(header)})")
        result[name] = table[:, header.index(name.lower(), 1)]
    return result


# ---------------------------------------------------------------- ASCII raw file
def read_raw_voltages(path):
    """Node voltages of the first point of an ngspice ASCII raw file, as {node: volts}.

    Names lose their v() wrapper. Branch currents and the scale are left out.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no raw file {path}")
    lines = path.read_text().splitlines()
    if "Variables:" not in lines or "Values:" not in lines:
        raise MeasureError(f"{path} is not an ASCII raw file")

    # variable table
    start, values_at = lines.index("Variables:") + 1, lines.index("Values:")
    variables = []
    for number in range(start, values_at):
        words = lines[number].split()
        if len(words) != 3 or words[0] != str(len(variables)):
            raise MeasureError(f"{path} line {number + 1} is not a variable entry")
        variables.append((words[1], words[2]))
    if not variables:
        raise MeasureError(f"{path} names no variables")

    # first point: index and scale on one line, then one value a line
    words = [line.split() for line in lines[values_at + 1:values_at + 1 + len(variables)]]
    if len(words) != len(variables) or len(words[0]) != 2 or words[0][0] != "0" \
            or any(len(row) != 1 for row in words[1:]):
        raise MeasureError(f"{path} holds no complete first point")
    try:
        numbers = [float(words[0][1])] + [float(row[0]) for row in words[1:]]
    except ValueError:
        raise MeasureError(f"{path} has a first point that is not numeric") from None

    voltages = {}
    for (name, kind), value in zip(variables, numbers):
        if kind != "voltage":
            continue
        if not np.isfinite(value):
            raise MeasureError(f"{path} gives {name} a value that is not finite")
        if name.lower().startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        voltages[name] = value
    return voltages


# ---------------------------------------------------------------- eye
def _heights(samples, symbols):
    """Eye heights min(symbol j+1) - max(symbol j) along axis 1, per row."""
    heights = []
    for j in range(3):
        upper = samples[:, symbols == j + 1].min(axis=1)
        lower = samples[:, symbols == j].max(axis=1)
        heights.append(upper - lower)
    return np.array(heights).T


def _open_width(height, centre):
    """Width in phase steps of the open run around index centre.

    The ends are interpolated linearly between the last open and the first
    closed phase, so the width is not quantised to whole phases.
    """
    if height[centre] <= 0:
        return 0.0
    right = centre
    while right + 1 < len(height) and height[right + 1] > 0:
        right += 1
    left = centre
    while left > 0 and height[left - 1] > 0:
        left -= 1

    end = float(right)
    if right + 1 < len(height):
        end += height[right] / (height[right] - height[right + 1])
    start = float(left)
    if left > 0:
        start -= height[left] / (height[left] - height[left - 1])
    return end - start


def _slicing_errors(samples, symbols):
    """Symbol errors of each row, sliced at midpoints of its level means."""
    onehot = np.stack([symbols == j for j in range(4)], axis=1).astype(float)
    means = samples @ onehot / onehot.sum(axis=0)
    thresholds = np.sort((means[:, :3] + means[:, 1:]) / 2, axis=1)
    decided = (samples[:, :, None] >= thresholds[:, None, :]).sum(axis=2)
    return (decided != symbols).sum(axis=1)


def eye(time, volts, sent_symbols, ui, t_first, skip_symbols, phases=64,
        latencies=range(-8, 9), stop_symbols=None):
    """Far-end PAM4 eye at one sampling phase for all three eyes.

    Slot k of the received waveform spans [t_first + k*ui, t_first + (k+1)*ui).
    Sent symbol m is expected in slot m + latency, and the latency is
    searched over `latencies`. Slots from skip_symbols on, and before
    stop_symbols when it is given, are sampled at phase p of `phases` per UI
    (time t_first + (k + p/phases)*ui), for every slot whose window and both
    neighbours lie inside the waveform. A latency
    is a candidate only when it maps all those slots to sent symbols.

    Latency and phase are searched together, so that an eye straddling a
    slot edge is not split between two latencies. When some phase has all
    three eyes open, the phase with the largest smallest height is chosen.
    When none has, the phase with the fewest slicing errors is chosen
    instead, because a single wrong symbol would otherwise pull the phase
    into the transitions. Equal scores, as in a noise-free eye, resolve to
    the middle of their run.
    The width of eye j is the run of phases around the chosen one where
    eye j is open, in UI.

    Returns a dict with the figures below.

      heights, height_min   three eye heights and the smallest (V)
      widths, width_min     three eye widths and the smallest (UI)
      phase                 sampling phase, 0..phases-1
      means, thresholds     four level means and the three midpoints (V)
      latency, t_first      slot of sent symbol 0, and its start time (s)
      first_symbol, slots   first slot sampled and the number sampled
      samples               every slot from 0 at the chosen phase
    """
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    sent = np.asarray(sent_symbols, dtype=int)

    # slots inside the waveform, one UI of margin each side
    slots = np.arange(skip_symbols, int((time[-1] - t_first) / ui) + 1)
    slots = slots[(t_first + (slots - 1) * ui >= time[0])
                  & (t_first + (slots + 2) * ui <= time[-1])]
    if stop_symbols is not None:
        slots = slots[slots < stop_symbols]
    if len(slots) == 0:
        raise MeasureError("no symbol slot lies inside the waveform")

    # phase axis from -1 UI to +2 UI, the middle UI searched
    offsets = np.arange(-phases, 2 * phases) / phases
    samples = np.interp(t_first + (slots[None, :] + offsets[:, None]) * ui, time, volts)

    # every latency and phase
    candidates = {}
    scores = {}
    for latency in sorted(latencies):
        index = slots - latency
        if index.min() < 0 or index.max() >= len(sent):
            continue
        symbols = sent[index]
        if any(np.count_nonzero(symbols == j) == 0 for j in range(4)):
            continue
        heights = _heights(samples, symbols)
        smallest = heights[phases:2 * phases].min(axis=1)
        errors = _slicing_errors(samples[phases:2 * phases], symbols)
        candidates[latency] = (symbols, heights)
        for phase in range(phases):
            scores[latency * phases + phase] = (-float(smallest[phase]), int(errors[phase]))
    if not candidates:
        raise MeasureError(f"no latency in {list(latencies)} maps the slots onto the sent symbols")

    # best offset, middle of a tied run
    if min(score[0] for score in scores.values()) < 0:
        scores = {offset: score[0] for offset, score in scores.items()}
    else:
        scores = {offset: score[1] for offset, score in scores.items()}
    best = min(scores.values())
    first = min(offset for offset, score in scores.items() if score == best)
    last = first
    while scores.get(last + 1) == best:
        last += 1
    latency, phase = divmod((first + last) // 2, phases)

    # eye at the chosen latency and phase
    symbols, heights = candidates[latency]
    row = samples[phases + phase]
    means = [float(row[symbols == j].mean()) for j in range(4)]
    thresholds = [(means[j] + means[j + 1]) / 2 for j in range(3)]
    eye_heights = [float(value) for value in heights[phases + phase]]
    eye_widths = [_open_width(heights[:, j], phases + phase) / phases for j in range(3)]

    every_slot = np.arange(int((time[-1] - t_first) / ui))
    return {
        "heights": eye_heights,
        "widths": eye_widths,
        "height_min": min(eye_heights),
        "width_min": min(eye_widths),
        "phase": phase,
        "means": means,
        "thresholds": thresholds,
        "latency": latency,
        "t_first": t_first + latency * ui,
        "first_symbol": int(slots[0]),
        "slots": len(slots),
        "samples": np.interp(t_first + (every_slot + phase / phases) * ui, time, volts),
    }


def eye_width_change(time, volts, sent_symbols, ui, t_first, skip_symbols,
                     window=PRBS7_PERIOD, phases=64, latencies=range(-8, 9)):
    """Smallest eye width (UI) of the last `window` slots less that of the first.

    The slots are those that eye() samples from skip_symbols on, and both
    windows keep the latency found over all of them. With a window of a whole
    PRBS7 period each holds every pattern, so only settling moves the width.
    Positive when the later window has the wider eye.
    """
    whole = eye(time, volts, sent_symbols, ui, t_first, skip_symbols, phases, latencies)
    if whole["slots"] < window:
        raise MeasureError(f"{whole['slots']} sampled slots hold no window of {window}")
    first = whole["first_symbol"]
    last = first + whole["slots"]
    fixed = [whole["latency"]]
    early = eye(time, volts, sent_symbols, ui, t_first, first, phases, fixed, first + window)
    late = eye(time, volts, sent_symbols, ui, t_first, last - window, phases, fixed, last)
    if early["slots"] != window or late["slots"] != window:
        raise MeasureError("a settling window lost slots at the ends of the waveform")
    return late["width_min"] - early["width_min"]


# ---------------------------------------------------------------- supply
def peak_to_peak(time, volts, t_start, t_stop):
    """Peak-to-peak of a waveform over [t_start, t_stop], the ends interpolated."""
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if time.shape != volts.shape or time.size < 2:
        raise MeasureError("waveform and time differ in length or hold fewer than two points")
    if not np.all(np.isfinite(volts)):
        raise MeasureError("waveform holds a value that is not finite")
    if not time[0] <= t_start < t_stop <= time[-1]:
        raise MeasureError(f"window {t_start:.4g} to {t_stop:.4g} s is outside the run")
    inside = (time > t_start) & (time < t_stop)
    values = np.concatenate((np.interp([t_start, t_stop], time, volts), volts[inside]))
    return float(values.max() - values.min())


# ---------------------------------------------------------------- slicer and bits
def slice(samples, thresholds):
    """PAM4 symbols 0..3 from samples and three ascending thresholds."""
    if len(thresholds) != 3 or list(thresholds) != sorted(thresholds):
        raise MeasureError(f"thresholds {thresholds} are not three ascending values")
    return [int(value) for value in np.searchsorted(thresholds, np.asarray(samples), side="right")]


def compare_bits(sent_bits, received_symbols, skip_symbols=0, latencies=range(-8, 9)):
    """Bit errors of received symbols against the sent bits.

    received_symbols[k] is slot k, as in eye(), and sent symbol m is
    compared with slot m + latency. Every slot from skip_symbols to the end
    is compared at every candidate latency, so a latency can never win by
    leaving bad symbols out. Latencies that would run off the sent sequence
    are not candidates. Returns (errors, bits_compared, latency).
    """
    sent = stimulus.gray_encode(list(sent_bits))
    slots = range(skip_symbols, len(received_symbols))
    if len(slots) == 0:
        raise MeasureError("no received symbol to compare")
    received = stimulus.gray_decode([received_symbols[k] for k in slots])

    best = None
    for latency in latencies:
        if slots[0] - latency < 0 or slots[-1] - latency >= len(sent):
            continue
        expected = stimulus.gray_decode([sent[k - latency] for k in slots])
        errors = sum(a != b for a, b in zip(expected, received))
        if best is None or errors < best[0]:
            best = (errors, latency)
    if best is None:
        raise MeasureError(f"no latency in {list(latencies)} keeps every slot inside the sent bits")
    return best[0], len(received), best[1]


# ---------------------------------------------------------------- crossings
def _straddles(time, volts, level, on_level, points):
    """Checked arrays, and the index and direction of every sample pair that straddles level."""
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if time.ndim != 1 or volts.shape != time.shape or time.size < points:
        raise MeasureError(f"waveform and time differ in length or hold fewer than {points} points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(volts))):
        raise MeasureError("waveform or time holds a value that is not finite")
    if on_level == "above":
        above = volts >= level
    elif on_level == "below":
        above = volts > level
    else:
        raise ValueError(f"on_level must be 'above' or 'below', not {on_level!r}")
    index = np.flatnonzero(above[1:] != above[:-1])
    return time, volts, index, above[index + 1]


def _linear(time, volts, level, index):
    fraction = (level - volts[index]) / (volts[index + 1] - volts[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def _cubic(time, volts, level, index):
    """Root, between each straddling pair, of the cubic through it and one sample either side."""
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")
    first = np.clip(index - 1, 0, time.size - 4)
    points = first[:, None] + np.arange(4)[None, :]
    knots, values = time[points], volts[points] - level

    def cubic(at):
        total = np.zeros_like(at)
        for j in range(4):
            term = values[:, j].copy()
            for m in range(4):
                if m != j:
                    term *= (at - knots[:, m]) / (knots[:, j] - knots[:, m])
            total += term
        return total

    # bisection keeps the root between the straddling points, where the
    # cubic takes their two values of opposite sign
    low, high = time[index].copy(), time[index + 1].copy()
    below = volts[index] - level
    for _ in range(48):
        middle = 0.5 * (low + high)
        same = np.sign(cubic(middle)) == np.sign(below)
        low, high = np.where(same, middle, low), np.where(same, high, middle)
    return 0.5 * (low + high)


def crossings(time, volts, level, direction=0, after=None, on_level="above",
              interpolation="linear"):
    """Times where volts crosses level, rising (+1), falling (-1) or either way (0), in order.

    A sample exactly at level counts as above it, or as below it when
    on_level is "below". Crossings are interpolated on the straight line
    between the two samples that straddle the level, or with "cubic" on the
    cubic through them and one more sample on either side. At a 3 ps step
    the straight line moves an edge by up to 0.1 ps with where the edge
    falls between the samples. Crossings before `after` are left out, and
    none found gives an empty array.
    """
    if direction not in (-1, 0, 1):
        raise ValueError(f"direction must be -1, 0 or +1, not {direction!r}")
    if interpolation not in ("linear", "cubic"):
        raise ValueError(f"interpolation must be 'linear' or 'cubic', not {interpolation!r}")
    points = 4 if interpolation == "cubic" else 2
    time, volts, index, rising = _straddles(time, volts, level, on_level, points)
    if direction:
        index = index[rising == (direction > 0)]
    if interpolation == "cubic":
        found = _cubic(time, volts, level, index)
    else:
        found = _linear(time, volts, level, index)
    if after is not None:
        found = found[found >= after]
    return found


def transitions(time, volts, level, on_level="above"):
    """(time, rising) of every crossing of level, in order, interpolated linearly."""
    time, volts, index, rising = _straddles(time, volts, level, on_level, 2)
    return list(zip(_linear(time, volts, level, index).tolist(), rising.tolist()))


def rising_edges(time, volts, threshold, t_start):
    """Rising crossings of threshold at or after t_start, interpolated linearly."""
    found = crossings(time, volts, threshold, +1, t_start)
    if found.size == 0:
        raise MeasureError(f"no rising crossing of {threshold:.4g} V after {t_start:.4g} s")
    return found


def changes(time, waveforms, threshold, t_start):
    """Every crossing of threshold, either way, of every waveform after t_start, in order."""
    found = []
    for volts in waveforms:
        found += crossings(time, volts, threshold, 0, t_start).tolist()
    if not found:
        raise MeasureError(f"no data change after {t_start:.4g} s")
    return np.sort(np.asarray(found))


def edge_times(time, volts, low, high, t_start, t_stop):
    """(rise times, fall times) between levels low and high of every edge in [t_start, t_stop].

    A rise is timed from its crossing of low to the next rising crossing of
    high, and a fall from the last falling crossing of high before its
    crossing of low.
    """
    lows = [(t, up) for t, up in transitions(time, volts, low) if t_start <= t <= t_stop]
    highs = [(t, up) for t, up in transitions(time, volts, high) if t_start <= t <= t_stop]
    rises, falls = [], []
    for t_low, up in lows:
        if up:
            later = [t for t, rising in highs if rising and t > t_low]
            if later:
                rises.append(later[0] - t_low)
        else:
            earlier = [t for t, rising in highs if not rising and t < t_low]
            if earlier:
                falls.append(t_low - earlier[-1])
    if not rises or not falls:
        raise MeasureError("no complete rising and falling edge in the window")
    return rises, falls


# ---------------------------------------------------------------- pulses and duty
def handover_levels(time, closing, opening, level, t_start, t_stop, span):
    """Voltage at which a closing gate meets the opening one, at each handover.

    A handover is a fall of closing through level inside [t_start, t_stop],
    where opening must rise through level within span of it, and the two
    gates must cross once within span, closing above opening before the
    crossing and not above it after. The voltage is read on
    the straight line between the samples around the crossing.
    """
    time, closing = _straddles(time, closing, level, "above", 2)[:2]
    opening = _straddles(time, opening, level, "above", 2)[1]
    found = []
    for fall in crossings(time, closing, level, direction=-1):
        if not t_start <= fall <= t_stop:
            continue
        rises = crossings(time, opening, level, direction=1)
        if not np.any(np.abs(rises - fall) <= span):
            raise MeasureError(f"no opening gate rises within {span:.3g} s of the handover at "
                               f"{fall:.4g} s")
        inside = np.flatnonzero(np.abs(time - fall) <= span)
        if inside.size < 2:
            raise MeasureError(f"fewer than two samples within {span:.3g} s of the handover at "
                               f"{fall:.4g} s")
        difference = closing[inside] - opening[inside]
        turn = np.flatnonzero((difference[:-1] > 0) & (difference[1:] <= 0))
        if turn.size != 1:
            raise MeasureError(f"the gates cross {turn.size} times within {span:.3g} s of the "
                               f"handover at {fall:.4g} s, not once")
        k = inside[turn[0]]
        fraction = difference[turn[0]] / (difference[turn[0]] - difference[turn[0] + 1])
        found.append(float(closing[k] + fraction * (closing[k + 1] - closing[k])))
    if not found:
        raise MeasureError(f"no handover from {t_start:.4g} to {t_stop:.4g} s")
    return found


def pulses(time, volts, level, t_start=-np.inf, t_stop=np.inf, on_level="above"):
    """(rise, fall) of every pulse above level that rises at or after t_start and falls by t_stop."""
    found, rise = [], None
    for t, rising in transitions(time, volts, level, on_level):
        if rising:
            rise = t
        elif rise is not None:
            if rise >= t_start and t <= t_stop:
                found.append((rise, t))
            rise = None
    return found


def first_pulse(time, volts, level, after=0.0, on_level="above"):
    """(rise, fall) of the first whole pulse above level that rises at or after `after`."""
    rises = crossings(time, volts, level, +1, after, on_level)
    if rises.size == 0:
        raise MeasureError(f"no rising edge after {after * 1e12:.1f} ps")
    falls = crossings(time, volts, level, -1, on_level=on_level)
    falls = falls[falls > rises[0]]
    if falls.size == 0:
        raise MeasureError(f"the pulse rising at {rises[0] * 1e12:.1f} ps does not fall before "
                           "the end")
    return float(rises[0]), float(falls[0])


def duty_cycle(time, volts, level, period, start, on_level="above"):
    """Mean high time over period of the whole cycles that rise at or after start.

    Each cycle must last period to within 2 % and fall exactly once.
    """
    rises = crossings(time, volts, level, +1, start, on_level)
    falls = crossings(time, volts, level, -1, on_level=on_level)
    duties = []
    for first, second in zip(rises[:-1], rises[1:]):
        between = falls[(falls > first) & (falls < second)]
        if len(between) != 1:
            raise MeasureError(f"{len(between)} falling edges in the cycle at {first:.4g} s")
        measured = second - first
        if abs(measured - period) > 0.02 * period:
            raise MeasureError(f"cycle at {first:.4g} s lasts {measured:.4g} s, not {period:.4g} s")
        duties.append((between[0] - first) / measured)
    if not duties:
        raise MeasureError(f"no whole cycle after {start:.4g} s")
    return float(np.mean(duties))


# ---------------------------------------------------------------- UI widths
def ui_widths(time, waveforms, threshold, t_start, t_stop):
    """Widths of every complete pulse above threshold inside [t_start, t_stop].

    waveforms is a list of voltage arrays, or a mapping from a name (a
    switch-gate net) to one, and the widths come back in the same form, a
    list of widths for each waveform. Crossings are interpolated linearly,
    and a pulse counts when both its crossings lie inside the window.
    """
    named = dict(waveforms) if hasattr(waveforms, "items") else dict(enumerate(waveforms))
    widths = {}
    for name, volts in named.items():
        found = [fall - rise for rise, fall in pulses(time, volts, threshold, t_start, t_stop)]
        if not found:
            raise MeasureError(f"waveform {name} has no complete pulse in "
                               f"{t_start:.4g} to {t_stop:.4g} s")
        widths[name] = found
    return widths if hasattr(waveforms, "items") else list(widths.values())


def folded_widths(time, waveforms, threshold, t_start, period):
    """Width above threshold of each periodic waveform, read in one period after t_start.

    The waveform must rise once and fall once in [t_start, t_start + period),
    and the width is the fall less the rise, taken modulo the period, so a
    fall that comes before the rise stands for the one a period later.
    waveforms maps a name to a voltage array, and the result maps each name
    to its width.
    """
    time = np.asarray(time, dtype=float)
    t_stop = t_start + period
    if time[-1] < t_stop:
        raise MeasureError(f"the run ends at {time[-1]:.4g} s, before one period after "
                           f"{t_start:.4g} s")
    widths = {}
    for name, volts in waveforms.items():
        edges = []
        for direction in (+1, -1):
            found = crossings(time, volts, threshold, direction, t_start)
            found = found[found < t_stop]
            if len(found) != 1:
                kind = "rise" if direction > 0 else "fall"
                raise MeasureError(f"waveform {name} has {len(found)} crossings that {kind} in "
                                   f"{t_start:.4g} to {t_stop:.4g} s, not one")
            edges.append(found[0])
        widths[name] = (edges[1] - edges[0]) % period
    return widths


def pair_widths(time, pairs, threshold, t_start, t_stop):
    """Pulse widths of complementary switch-gate pairs.

    pairs maps a name to the two waveforms of one switch pair. A lane whose
    data does not change leaves one gate of its pair closed for the whole
    run, so a pair counts when either gate pulses, and a pair in which
    neither does raises MeasureError. The result maps each name to the
    widths of both gates together.
    """
    widths = {}
    for name, gates in pairs.items():
        found = []
        for volts in gates:
            found += [fall - rise for rise, fall in pulses(time, volts, threshold, t_start, t_stop)]
        if not found:
            raise MeasureError(f"switch pair {name} has no complete pulse in "
                               f"{t_start:.4g} to {t_stop:.4g} s")
        widths[name] = found
    return widths


def ui_spread(widths, ideal=125e-12):
    """Peak-to-peak spread of the widths with the ideal UI included.

    widths is a flat list, or what ui_widths returns. Including the ideal UI
    makes an error common to every window show in the spread.
    """
    if hasattr(widths, "items"):
        widths = list(widths.values())
    values = []
    for entry in widths:
        values.extend(entry if np.ndim(entry) else [entry])
    if not values:
        raise MeasureError("no UI width to spread")
    values.append(ideal)
    return max(values) - min(values)


# ---------------------------------------------------------------- first retime timing
def delays_after(events, references):
    """Time of each event after the latest reference at or before it.

    Events before the first reference are left out, and none left raises.
    """
    events = np.asarray(events, dtype=float)
    references = np.sort(np.asarray(references, dtype=float))
    if references.size == 0:
        raise MeasureError("no reference edge to time events from")
    index = np.searchsorted(references, events, side="right") - 1
    kept = index >= 0
    if not np.any(kept):
        raise MeasureError("every event comes before the first reference edge")
    return events[kept] - references[index[kept]]


def sampling_margins(clock_edges, data_changes, period):
    """(setup, hold) of each clock edge: from the latest change in the period before it, to
    the earliest change in the period after it.

    An edge with no change on one side gives no figure on that side, and no
    figure on either side at all raises.
    """
    data_changes = np.sort(np.asarray(data_changes, dtype=float))
    setup, hold = [], []
    for edge in np.asarray(clock_edges, dtype=float):
        before = data_changes[(data_changes > edge - period) & (data_changes <= edge)]
        after = data_changes[(data_changes > edge) & (data_changes < edge + period)]
        if before.size:
            setup.append(edge - before.max())
        if after.size:
            hold.append(after.min() - edge)
    if not setup or not hold:
        raise MeasureError("no clock edge has data changes on both sides")
    return np.asarray(setup), np.asarray(hold)


# ---------------------------------------------------------------- energy
def energy_per_bit(time, current, volts, t_start, t_stop, bit_rate=16e9):
    """Energy per bit (J/b) drawn from the lane supply over [t_start, t_stop].

    current is the current that the lane supply source delivers to the lane,
    positive when it supplies. ngspice gives i(vsource) positive into the
    + node, so pass -i(vdd) for a source from vdd to ground. volts may be an
    array or a constant. The power is averaged by trapezoids, with the
    window ends interpolated.
    """
    time = np.asarray(time, dtype=float)
    power = np.asarray(volts, dtype=float) * np.asarray(current, dtype=float)
    power = np.broadcast_to(power, time.shape)
    if not time[0] <= t_start < t_stop <= time[-1]:
        raise MeasureError(f"window {t_start:.4g} to {t_stop:.4g} s is outside the run")

    inside = (time > t_start) & (time < t_stop)
    grid = np.concatenate(([t_start], time[inside], [t_stop]))
    values = np.interp(grid, time, power)
    average = np.sum((values[1:] + values[:-1]) / 2 * np.diff(grid)) / (t_stop - t_start)
    return average / bit_rate


# ---------------------------------------------------------------- switch threshold
def switch_on_voltage(gate, current, vdd, tolerance=1e-3):
    """v_on (V): the gate voltage where the switch current first reaches half its top value.

    gate and current are the points of a DC sweep of one switch's gate from
    0 to vdd, the cell's other switches off. The top value is the current at
    the last point, which must lie within tolerance of vdd. The gate voltage
    is interpolated linearly between the points on either side of half.
    """
    gate = np.asarray(gate, dtype=float)
    current = np.asarray(current, dtype=float)
    if gate.ndim != 1 or gate.shape != current.shape or gate.size < 2:
        raise MeasureError("gate and current differ in length or hold fewer than two points")
    if not (np.all(np.isfinite(gate)) and np.all(np.isfinite(current))):
        raise MeasureError("the sweep holds a value that is not finite")
    if np.any(np.diff(gate) <= 0):
        raise MeasureError("the gate voltage does not rise through the sweep")
    if abs(gate[-1] - vdd) > tolerance:
        raise MeasureError(f"the sweep ends at {gate[-1]:.4f} V, not at vdd ({vdd:.4f} V)")

    half = current[-1] / 2
    if half <= 0:
        raise MeasureError(f"the switch carries {current[-1]:.3e} A at the top of the sweep")
    index = int(np.argmax(current >= half))
    if index == 0:
        raise MeasureError(f"the switch carries half its current ({half:.3e} A) at the start "
                           f"of the sweep, {gate[0]:.4f} V")
    fraction = (half - current[index - 1]) / (current[index] - current[index - 1])
    return float(gate[index - 1] + fraction * (gate[index] - gate[index - 1]))


# ---------------------------------------------------------------- gate skew
def edge_skews(time, first, second, threshold, t_start, period):
    """Crossing time of second less that of first, for every edge both gates make.

    Edges are crossings of threshold at or after t_start, rising and falling.
    A gate makes at most one edge of each direction a period, so an edge of
    first is paired with the edge of second in the same direction that lies
    less than half a period from it, and an edge that only one gate makes is
    left out. No pair at all raises MeasureError.
    """
    skews = []
    for direction in (1, -1):
        edges = [crossings(time, volts, threshold, direction=direction, after=t_start)
                 for volts in (first, second)]
        for edge in edges[0]:
            if edges[1].size == 0:
                break
            nearest = edges[1][np.argmin(np.abs(edges[1] - edge))]
            if abs(nearest - edge) < period / 2:
                skews.append(nearest - edge)
    if not skews:
        raise MeasureError(f"the two gates make no edge at {threshold:.4g} V in the same period "
                           f"after {t_start:.4g} s")
    return np.asarray(skews)


def gate_skew(time, pairs, threshold, t_start, period):
    """Largest absolute skew (s) over the pairs, a mapping of name to (first, second) gates.

    Every pair must have at least one edge in common.
    """
    if not pairs:
        raise MeasureError("no gate pair to compare")
    largest = 0.0
    for name, (first, second) in pairs.items():
        try:
            skews = edge_skews(time, first, second, threshold, t_start, period)
        except MeasureError as error:
            raise MeasureError(f"gate pair {name}: {error}") from None
        largest = max(largest, float(np.max(np.abs(skews))))
    return largest
