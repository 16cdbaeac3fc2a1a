#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# channel.py  Channel loss and pulse-response bench
# ----------------------------------------------------------------------------

import argparse
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

from benchdeck import cpu_seconds  # noqa: E402
from channel_response import (ChannelError, check_log, cursors, group_delay,  # noqa: E402
                              loss_db, pulse_error_pct, pulse_from_transfer,
                              read_measure, read_wrdata, sdd21, trapezoid_spectrum)

CHANNEL = ROOT / "spice" / "channel.spice"
PLOT = ROOT / "doc" / "plots" / "channel_loss.png"

# ---------------------------------------------------------------- stimulus
SOURCE_DIFF = 1.0        # V, differential EMF
UNIT_INTERVAL = 125e-12  # s, 1 UI at 8 GBd
EDGE = 15e-12            # s, 0 to 100 %
START = 100e-12          # s, start of the rising edge
FREQ_STEP = 10e6         # Hz, ac grid and 100 ns IFFT period
FREQ_POINTS = 4000       # up to 40 GHz
TRAN_STEP = 0.5e-12
TRAN_STOP = 6e-9
LOSS_FREQ = 4e9

DECK = """\
channel bench
.include {channel}

* 100 ohm differential source and load
Vp     sp    0     dc 0 ac {half} pulse(0 {half} {start} {edge} {edge} {flat} 1)
Vn     sn    0     dc 0 ac {neg_half} pulse(0 {neg_half} {start} {edge} {edge} {flat} 1)
Rsp    sp    inp   50
Rsn    sn    inn   50
Xch    inp   inn   outp  outn  0  channel
Rlp    outp  0     50
Rln    outn  0     50

.control
set wr_vecnames
set wr_singlescale
ac lin {points} {fstep} {fstop}
let vdiff = v(outp) - v(outn)
wrdata {ac_file} vdiff
meas ac loss_meas find vdb(vdiff) at={loss_freq}
tran {tstep} {tstop} 0 {tstep}
let vdiff = v(outp) - v(outn)
meas tran peak_meas max vdiff
wrdata {tran_file} vdiff
quit
.endc
.end
"""


# ---------------------------------------------------------------- run
def write_deck(folder):
    text = DECK.format(
        channel=CHANNEL, half=SOURCE_DIFF / 2, neg_half=-SOURCE_DIFF / 2,
        start=START, edge=EDGE, flat=UNIT_INTERVAL - EDGE,
        points=FREQ_POINTS, fstep=FREQ_STEP, fstop=FREQ_STEP * FREQ_POINTS,
        ac_file=folder / "channel_ac.txt", tran_file=folder / "channel_tran.txt",
        loss_freq=LOSS_FREQ, tstep=TRAN_STEP, tstop=TRAN_STOP)
    deck = folder / "channel.sp"
    deck.write_text(text)
    return deck


def run_ngspice(folder):
    env = dict(os.environ)
    if not env.get("SPICE_USERINIT_DIR"):
        (folder / ".spiceinit").write_text("set num_threads=1\n")
        env["SPICE_USERINIT_DIR"] = str(folder)

    deck = write_deck(folder)
    try:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, env=env,
                                capture_output=True, text=True, timeout=120)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise ChannelError(f"ngspice did not run: {error}") from None

    log = result.stdout + result.stderr
    (folder / "channel.log").write_text(log)
    if result.returncode != 0:
        raise ChannelError(f"ngspice exited with {result.returncode}")
    check_log(log)
    return log


# ---------------------------------------------------------------- analysis
def analyse(folder, log):
    ac = read_wrdata(folder / "channel_ac.txt", 3, min_rows=FREQ_POINTS)
    tran = read_wrdata(folder / "channel_tran.txt", 2, min_rows=100)

    freq = ac[:, 0]
    transfer = (ac[:, 1] + 1j * ac[:, 2]) / SOURCE_DIFF
    s21 = sdd21(ac[:, 1] + 1j * ac[:, 2], SOURCE_DIFF)
    loss = loss_db(freq, s21, LOSS_FREQ)

    # The meas reads 20 log |Vout| for a 1 V EMF, which is 6.02 dB below SDD21.
    loss_check = -read_measure(log, "loss_meas") - 20 * np.log10(2 / SOURCE_DIFF)
    if abs(loss_check - loss) > 0.01:
        raise ChannelError(f"loss {loss:.3f} dB disagrees with the meas {loss_check:.3f} dB")

    def spectrum(f):
        return trapezoid_spectrum(f, SOURCE_DIFF, UNIT_INTERVAL, EDGE, START)

    ref_times, reference = pulse_from_transfer(freq, transfer, spectrum, TRAN_STEP)
    times, simulated = tran[:, 0], tran[:, 1]
    if times[-1] < 0.99 * TRAN_STOP:
        raise ChannelError(f"transient stops at {times[-1]:g} s")
    peak_check = read_measure(log, "peak_meas")
    if abs(peak_check - simulated.max()) > 1e-6:
        raise ChannelError("transient peak disagrees with the meas")
    error = pulse_error_pct(times, simulated, ref_times, reference)

    peak_time, main, pre, post = cursors(times, simulated, UNIT_INTERVAL)
    return {
        "freq": freq, "s21": s21, "loss": loss, "error": error,
        "peak_time": peak_time, "main": main, "pre": pre, "post": post,
        "times": times, "simulated": simulated,
        "ref_times": ref_times, "reference": reference,
    }


def details(result):
    freq, s21 = result["freq"], result["s21"]
    lines = ["frequency (GHz)   loss (dB)"]
    for f in (1e9, 2e9, 4e9, 8e9, 16e9):
        lines.append(f"{f / 1e9:15.0f}   {loss_db(freq, s21, f):9.3f}")
    centre = START + 0.5 * EDGE + 0.5 * UNIT_INTERVAL
    main = result["main"]
    lines += [
        f"pulse peak {main * 1e3:.1f} mV at {result['peak_time'] * 1e9:.4f} ns "
        f"(input centre {centre * 1e9:.4f} ns)",
        f"pre-cursor {result['pre'] / main:+.4f}, post-cursor {result['post'] / main:+.4f} of the main",
        f"group delay {group_delay(freq, s21, 1e9) * 1e9:.4f} ns at 1 GHz, "
        f"{group_delay(freq, s21, 4e9) * 1e9:.4f} ns at 4 GHz",
    ]
    return "\n".join(lines)


def plot(result, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    freq, s21 = result["freq"], result["s21"]
    keep = freq <= 16e9
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.plot(freq[keep] / 1e9, 20 * np.log10(np.abs(s21[keep])), color="tab:blue")
    axes.plot([LOSS_FREQ / 1e9], [-result["loss"]], "o", color="tab:red")
    axes.annotate(f"{-result['loss']:.2f} dB at 4 GHz", (LOSS_FREQ / 1e9, -result["loss"]),
                  textcoords="offset points", xytext=(8, 8))
    axes.set_xlim(0, 16)
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("SDD21 (dB)")
    axes.set_title("Channel insertion loss, pads excluded")
    axes.grid(True, alpha=0.4)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)


# ---------------------------------------------------------------- main
def main(argv=None):
    parser = argparse.ArgumentParser(description="Channel loss and pulse-response bench")
    parser.add_argument("--plot", action="store_true", help=f"write {PLOT.relative_to(ROOT)}")
    parser.add_argument("--details", action="store_true",
                        help="also print the loss table, cursors and delay")
    args = parser.parse_args(argv)

    signoff_dir = os.environ.get("SIGNOFF_DIR")
    with tempfile.TemporaryDirectory(prefix="channel_") as scratch:
        folder = Path(signoff_dir) if signoff_dir else Path(scratch)
        folder.mkdir(parents=True, exist_ok=True)
        try:
            log = run_ngspice(folder)
            result = analyse(folder, log)
        except ChannelError as error:
            print(f"channel bench failed: {error}", file=sys.stderr)
            return 1

        print(f"loss_4ghz_db = {result['loss']:.4f}")
        print(f"pulse_error_pct = {result['error']:.4f}")
        if args.details:
            print(details(result))
        if args.plot:
            plot(result, PLOT)
    print(f"cpu_seconds = {cpu_seconds():.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
