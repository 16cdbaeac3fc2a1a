# ----------------------------------------------------------------------------
# test_channel.py  Tests of the channel bench and its analysis
# ----------------------------------------------------------------------------

import importlib.util
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

from channel_response import (ChannelError, check_log, cursors, group_delay,  # noqa: E402
                              loss_db, pulse_error_pct, pulse_from_transfer,
                              read_measure, read_wrdata, sdd21, trapezoid,
                              trapezoid_spectrum)

UI = 125e-12
EDGE = 15e-12
START = 100e-12
DF = 10e6
FREQ = DF * np.arange(1, 4001)


def load_bench():
    spec = importlib.util.spec_from_file_location("channel_bench", ROOT / "bench" / "channel.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def spectrum(f):
    return trapezoid_spectrum(f, 1.0, UI, EDGE, START)


# ---------------------------------------------------------------- S21 and loss
def test_matched_thru_is_0_db():
    s21 = sdd21(np.full(3, 0.5 + 0j), 1.0)
    assert np.allclose(s21, 1.0)
    assert loss_db([1e9, 4e9, 8e9], s21, 4e9) == pytest.approx(0.0, abs=1e-9)


def test_loss_is_positive_db():
    out = 0.5 * 10 ** (-8.0 / 20) * np.ones(3)
    s21 = sdd21(out, 1.0)
    assert loss_db([1e9, 4e9, 8e9], s21, 4e9) == pytest.approx(8.0, abs=1e-6)


def test_loss_interpolates_between_points():
    s21 = 10 ** (-np.array([4.0, 12.0]) / 20)
    assert loss_db([2e9, 6e9], s21, 4e9) == pytest.approx(8.0, abs=1e-9)


def test_loss_outside_sweep_fails():
    with pytest.raises(ChannelError):
        loss_db([1e9, 2e9], [1.0, 1.0], 4e9)


def test_group_delay_of_delay_line():
    s21 = np.exp(-2j * math.pi * FREQ * 2.2e-9)
    assert group_delay(FREQ, s21, 4e9) == pytest.approx(2.2e-9, rel=1e-3)


# ---------------------------------------------------------------- inverse FFT
def test_spectrum_matches_fft_of_pulse():
    step = 0.25e-12
    times = np.arange(400000) * step
    pulse = trapezoid(times, 1.0, UI, EDGE, START)
    numeric = np.fft.rfft(pulse)[1:201] * step
    freq = np.arange(1, 201) / (len(times) * step)
    assert np.allclose(spectrum(freq), numeric, atol=1e-3 * UI)


def test_delay_line_pulse():
    # The ideal line passes the 15 ps edges whole, so the sweep runs to 200 GHz
    # to keep the ringing of the cut-off spectrum out of the comparison.
    freq = DF * np.arange(1, 20001)
    delay = 2.2e-9
    transfer = 0.5 * np.exp(-2j * math.pi * freq * delay)
    times, waveform = pulse_from_transfer(freq, transfer, spectrum, 0.5e-12)
    expected = trapezoid(times, 0.5, UI, EDGE, START + delay)

    assert np.max(np.abs(waveform - expected)) < 0.02 * 0.5
    assert np.max(waveform) == pytest.approx(0.5, rel=0.02)
    centre = START + delay + 0.5 * (EDGE + UI)
    assert times[np.argmax(waveform)] == pytest.approx(centre, abs=0.5 * (UI - EDGE))


def rc_pulse(times, tau):
    def ramp(t):
        t = np.maximum(t, 0.0)
        return t - tau * (1.0 - np.exp(-t / tau))
    return (ramp(times - START) - ramp(times - START - EDGE)
            - ramp(times - START - UI) + ramp(times - START - UI - EDGE)) / EDGE


def test_single_pole_rc_pulse():
    corner = 2e9
    tau = 1 / (2 * math.pi * corner)
    transfer = 1 / (1 + 1j * FREQ / corner)
    times, waveform = pulse_from_transfer(FREQ, transfer, spectrum, 0.5e-12)
    expected = rc_pulse(times, tau)

    window = times < 2e-9
    assert np.max(np.abs(waveform[window] - expected[window])) < 0.005 * expected.max()


def test_rc_pulse_catches_wrong_sign_and_scale():
    corner = 2e9
    tau = 1 / (2 * math.pi * corner)
    times, good = pulse_from_transfer(FREQ, 1 / (1 + 1j * FREQ / corner), spectrum, 0.5e-12)
    _, conjugate = pulse_from_transfer(FREQ, 1 / (1 - 1j * FREQ / corner), spectrum, 0.5e-12)
    expected = rc_pulse(times, tau)

    assert pulse_error_pct(times, good, times, expected) < 0.5
    assert pulse_error_pct(times, conjugate, times, expected) > 10
    assert pulse_error_pct(times, 2 * good, times, expected) > 50


def test_pulse_needs_uniform_grid():
    with pytest.raises(ChannelError):
        pulse_from_transfer(np.array([1e7, 2e7, 4e7]), np.ones(3), spectrum, 0.5e-12)
    with pytest.raises(ChannelError):
        pulse_from_transfer(np.array([0.0, 1e7, 2e7]), np.ones(3), spectrum, 0.5e-12)


# ---------------------------------------------------------------- pulse error and cursors
def test_pulse_error_of_known_offset():
    times = np.linspace(0, 1e-9, 1001)
    reference = np.sin(math.pi * times / 1e-9)
    simulated = reference.copy()
    simulated[300] += 0.03
    assert pulse_error_pct(times, simulated, times, reference) == pytest.approx(3.0, rel=1e-6)


def test_pulse_error_catches_shifted_time_axis():
    times = np.linspace(0, 1e-9, 1001)
    reference = trapezoid(times, 1.0, UI, EDGE, START)
    shifted = trapezoid(times, 1.0, UI, EDGE, START + 10e-12)
    assert pulse_error_pct(times, shifted, times, reference) > 50


def test_cursors_in_order():
    times = np.arange(0, 2e-9, 1e-12)
    peak = 1e-9
    waveform = np.where(times < peak, 1 - (peak - times) / 0.5e-9, 1 - (times - peak) / 0.25e-9)
    waveform = np.maximum(waveform, 0)
    peak_time, main, pre, post = cursors(times, waveform, UI)
    assert peak_time == pytest.approx(peak)
    assert main == pytest.approx(1.0)
    assert pre == pytest.approx(0.75, abs=1e-6)
    assert post == pytest.approx(0.5, abs=1e-6)


def test_cursors_at_edge_of_record_fail():
    times = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(ChannelError):
        cursors(times, np.exp(-times / 1e-10), UI)


# ---------------------------------------------------------------- ngspice output
def write(path, text):
    path.write_text(text)
    return path


def test_read_wrdata(tmp_path):
    path = write(tmp_path / "ac.txt", " frequency  vdiff  vdiff\n 1e7 0.5 -0.1\n 2e7 0.4 -0.2\n")
    data = read_wrdata(path, 3)
    assert data.shape == (2, 3)
    assert data[1, 2] == -0.2


@pytest.mark.parametrize("text", [
    "",
    " 1e7 0.5 -0.1\n 2e7 0.4 -0.2\n",
    " frequency  vdiff  vdiff\n 1e7 0.5 -0.1\n 2e7 0.4\n",
    " frequency  vdiff  vdiff\n 1e7 0.5 -0.1\n 2e7 0.4 x\n",
    " frequency  vdiff  vdiff\n 1e7 0.5 -0.1\n 2e7 nan -0.2\n",
    " frequency  vdiff  vdiff\n 1e7 0.5 -0.1\n",
    " frequency  vdiff  vdiff\n 2e7 0.5 -0.1\n 1e7 0.4 -0.2\n",
    " time  vdiff\n 0 0\n 1e-12 0\n",
])
def test_garbled_wrdata_fails(tmp_path, text):
    with pytest.raises(ChannelError):
        read_wrdata(write(tmp_path / "ac.txt", text), 3)


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(ChannelError):
        read_wrdata(tmp_path / "absent.txt", 3)


CLEAN_LOG = """\
Circuit: channel bench
No. of Data Rows : 4000
loss_meas           =  -1.400342e+01
peak_meas           =  3.061036e-01 at=  2.363250e-09
"""


def test_clean_log_passes():
    check_log(CLEAN_LOG)
    assert read_measure(CLEAN_LOG, "loss_meas") == pytest.approx(-14.00342)
    assert read_measure(CLEAN_LOG, "peak_meas") == pytest.approx(0.3061036)


@pytest.mark.parametrize("line", [
    "Error: measure  loss_meas  find(AT) : out of interval",
    " meas ac loss_meas find vdb(vdiff) at=4e9 failed!",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-9",
    "ngspice aborted",
    "Error on line 12 : unknown subckt: xch",
])
def test_failed_log_fails(line):
    with pytest.raises(ChannelError):
        check_log(CLEAN_LOG + line + "\n")


@pytest.mark.parametrize("log", [
    "Circuit: channel bench\n",
    "loss_meas = garbage\n",
    "loss_meas = nan\n",
])
def test_missing_or_garbled_measure_fails(log):
    with pytest.raises(ChannelError):
        read_measure(log, "loss_meas")


def test_bench_rejects_garbled_output(tmp_path):
    bench = load_bench()
    write(tmp_path / "channel_ac.txt", " frequency  vdiff  vdiff\n 1e7 0.5 -0.1\n 2e7 0.4 -0.2\n")
    write(tmp_path / "channel_tran.txt", " time  vdiff\n 0 0\n")
    with pytest.raises(ChannelError):
        bench.analyse(tmp_path, CLEAN_LOG)


def test_bench_rejects_missing_output(tmp_path):
    bench = load_bench()
    with pytest.raises(ChannelError):
        bench.analyse(tmp_path, CLEAN_LOG)


# ---------------------------------------------------------------- real bench
def test_ngspice_is_installed():
    assert shutil.which("ngspice"), "ngspice is not on the PATH, so the channel bench cannot run"


def test_bench_meets_loss(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "bench/channel.py"], cwd=ROOT, env=env,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr

    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    assert set(figures) == {"loss_4ghz_db", "pulse_error_pct", "cpu_seconds"}
    assert figures["cpu_seconds"] > 0
    assert 7.8 <= figures["loss_4ghz_db"] <= 8.2
    assert 0 <= figures["pulse_error_pct"] < 5


def test_bench_fails_on_ngspice_error(tmp_path, monkeypatch):
    bench = load_bench()
    monkeypatch.setattr(bench, "CHANNEL", tmp_path / "absent.spice")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bench.main([]) == 1
