# ----------------------------------------------------------------------------
# channel_response.py  SDD21, loss and pulse response from ngspice output
# ----------------------------------------------------------------------------

import math
import re

import numpy as np


class ChannelError(Exception):
    pass


# ---------------------------------------------------------------- ngspice output
LOG_FAILURES = [
    r"\berror\b",
    r"\babort",
    r"\bfailed\b",
    r"timestep too small",
    r"singular matrix",
    r"\bnan\b",
]


def check_log(text):
    """Raise on any sign of a failed or aborted ngspice run."""
    for pattern in LOG_FAILURES:
        match = re.search(pattern, text, re.IGNORECASE)
        if match:
            line = text[:match.end()].splitlines()[-1] + text[match.end():].split("\n", 1)[0]
            raise ChannelError(f"ngspice log: {line.strip()}")


def read_measure(text, name):
    """Value of one .meas result printed in the ngspice log."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", text, re.MULTILINE | re.IGNORECASE)
    if not found:
        raise ChannelError(f"measure {name} missing from the log")
    try:
        value = float(found[-1])
    except ValueError:
        raise ChannelError(f"measure {name} is not a number: {found[-1]}") from None
    if not math.isfinite(value):
        raise ChannelError(f"measure {name} is not finite")
    return value


def read_wrdata(path, columns, min_rows=2):
    """Read an ngspice wrdata file written with wr_vecnames and wr_singlescale.

    Returns an array of shape (rows, columns). A missing file, a missing header,
    a short or non-numeric row, a non-finite value or a scale that does not
    rise all raise ChannelError.
    """
    try:
        with open(path) as handle:
            lines = [line for line in handle.read().splitlines() if line.strip()]
    except OSError as error:
        raise ChannelError(f"cannot read {path}: {error}") from None

    if not lines:
        raise ChannelError(f"{path} is empty")
    header = lines[0].split()
    if len(header) != columns or _is_number(header[0]):
        raise ChannelError(f"{path}: expected a header of {columns} names, got {lines[0]!r}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != columns:
            raise ChannelError(f"{path}:{number}: expected {columns} columns, got {len(fields)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ChannelError(f"{path}:{number}: not a number in {line!r}") from None

    data = np.array(rows)
    if len(data) < min_rows:
        raise ChannelError(f"{path}: {len(data)} rows, expected at least {min_rows}")
    if not np.all(np.isfinite(data)):
        raise ChannelError(f"{path}: non-finite value")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise ChannelError(f"{path}: scale column does not rise")
    return data


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


# ---------------------------------------------------------------- frequency domain
def sdd21(out_diff, source_diff):
    """SDD21 from the differential output voltage and the source EMF.

    With the source and load both 100 ohm differential, the matched output is
    half the EMF, so SDD21 = 2 * Vout / Vs.
    """
    return 2.0 * np.asarray(out_diff) / source_diff


def loss_db(freq, s21, at):
    """Insertion loss in positive dB at one frequency inside the sweep."""
    freq = np.asarray(freq)
    if not freq[0] <= at <= freq[-1]:
        raise ChannelError(f"{at:g} Hz is outside the sweep {freq[0]:g} to {freq[-1]:g} Hz")
    magnitude_db = 20.0 * np.log10(np.abs(s21))
    return -float(np.interp(at, freq, magnitude_db))


def group_delay(freq, s21, at):
    """Group delay at one frequency from the unwrapped phase."""
    phase = np.unwrap(np.angle(s21))
    slope = np.gradient(phase, freq)
    return -float(np.interp(at, freq, slope)) / (2.0 * math.pi)


# ---------------------------------------------------------------- pulse
def trapezoid(times, amplitude, width, edge, start):
    """Pulse of 50 % width `width` whose linear edges take `edge`, rising at `start`."""
    times = np.asarray(times, dtype=float)
    rise = np.clip((times - start) / edge, 0.0, 1.0)
    fall = np.clip((times - start - width) / edge, 0.0, 1.0)
    return amplitude * (rise - fall)


def trapezoid_spectrum(freq, amplitude, width, edge, start):
    """Fourier transform (V s) of the same pulse."""
    freq = np.asarray(freq, dtype=float)
    centre = start + 0.5 * edge + 0.5 * width
    return (amplitude * width * np.sinc(freq * width) * np.sinc(freq * edge)
            * np.exp(-2j * math.pi * freq * centre))


def pulse_from_transfer(freq, transfer, spectrum, step):
    """Time response of a transfer function to an input spectrum, by inverse FFT.

    freq must be the uniform grid df, 2 df, ... K df. The DC bin takes the
    magnitude of the first point, which is real for a passive channel and
    differs from it by far less than the error of interest. Bins above the
    sweep are zero. Returns (times, waveform) over one period 1/df, sampled
    at `step` or finer.
    """
    freq = np.asarray(freq, dtype=float)
    transfer = np.asarray(transfer)
    df = freq[0]
    if df <= 0 or not np.allclose(np.diff(freq), df, rtol=1e-6, atol=0):
        raise ChannelError("the sweep must be the uniform grid df, 2 df, ... from df")

    points = 1 << int(math.ceil(math.log2(1.0 / (df * step))))
    bins = points // 2 + 1
    if len(freq) >= bins:
        raise ChannelError("time step too coarse for the sweep")

    product = np.zeros(bins, dtype=complex)
    product[0] = abs(transfer[0]) * spectrum(0.0)
    product[1:len(freq) + 1] = transfer * spectrum(freq)

    waveform = np.fft.irfft(product, n=points) * points * df
    times = np.arange(points) / (points * df)
    return times, waveform


def pulse_error_pct(times, simulated, ref_times, reference):
    """Largest absolute difference as a percentage of the reference peak."""
    expected = np.interp(times, ref_times, reference)
    peak = np.max(np.abs(expected))
    if peak <= 0:
        raise ChannelError("reference pulse is zero")
    return 100.0 * float(np.max(np.abs(np.asarray(simulated) - expected))) / peak


def cursors(times, waveform, unit_interval):
    """Peak time, main cursor, and the cursors one UI before and after."""
    times = np.asarray(times)
    waveform = np.asarray(waveform)
    index = int(np.argmax(waveform))
    peak_time = float(times[index])
    if peak_time - unit_interval < times[0] or peak_time + unit_interval > times[-1]:
        raise ChannelError("pulse peak too close to the edge of the record")
    main = float(waveform[index])
    pre = float(np.interp(peak_time - unit_interval, times, waveform))
    post = float(np.interp(peak_time + unit_interval, times, waveform))
    return peak_time, main, pre, post
