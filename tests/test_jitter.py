# ----------------------------------------------------------------------------
# test_jitter.py  Edge pairing, ripple fits, closing delay and decks
# ----------------------------------------------------------------------------
import cmath
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from decks import deck_lines, fake_deck  # noqa: E402
import block_runs  # noqa: E402
import jitter  # noqa: E402
import measure  # noqa: E402
import netlist  # noqa: E402
import steady_lane  # noqa: E402
from benchdeck import BenchError  # noqa: E402

VDD = 0.7
STEP = 0.5e-12
CYCLE = jitter.CYCLE
UI = CYCLE / 4
R, L, C = 0.1, 0.3e-9, 200e-12        # spice/supply_net.spice
FREQ = jitter.RIPPLE_FREQ


# ---------------------------------------------------------------- waveforms
def pulse_train(rises, width, stop, edge=8e-12, time=None):
    """Pulses whose crossings of VDD/2 lie exactly at each rise and rise + width."""
    if time is None:
        time = np.arange(0.0, stop, STEP)
    volts = np.zeros_like(time)
    for rise in rises:
        up = np.clip((time - rise) / edge + 0.5, 0, 1)
        down = np.clip((rise + width - time) / edge + 0.5, 0, 1)
        volts = np.maximum(volts, VDD * np.minimum(up, down))
    return time, volts


# ---------------------------------------------------------------- supply network
NETWORK_DECK = """steady start of the supply network
.include {net}
Vsup vsrc 0 SIN({vdc} {amp} {freq} 0 0 {phase})
Xsup vsrc die 0 supply_net
Iload die 0 {load}
.ic v(die)={die_start}
.tran 5p 10n 0 5p
.control
set wr_singlescale
run
wrdata {out} v(die)
echo network_done
.endc
.end
"""


def network_run(tmp_path, start, amplitude, mean, name):
    deck = tmp_path / f"{name}.cir"
    out = tmp_path / f"{name}.dat"
    deck.write_text(NETWORK_DECK.format(
        net=ROOT / "spice" / "supply_net.spice", vdc=VDD, amp=f"{amplitude:.12e}", freq=FREQ,
        phase=f"{math.degrees(start['theta']):.12f}", load=f"{mean:.12e}",
        die_start=f"{start['die_start']:.15e}", out=out))
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True,
                          text=True, env=dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path)))
    assert done.returncode == 0, done.stdout + done.stderr
    measure.check_log(done.stdout + done.stderr, "network_done")
    table = np.loadtxt(out)
    return table[:, 0], table[:, 1]


def test_ngspice_starts_the_network_in_its_steady_state(tmp_path):
    die, current = steady_lane.rlc_phasors(R, L, C, FREQ)
    amplitude, mean = 0.0175 / abs(die), 0.0116
    start = steady_lane.steady_start(die, current, R, VDD, amplitude, mean)
    time, volts = network_run(tmp_path, start, amplitude, mean, "steady")
    expected = VDD - R * mean + amplitude * abs(die) * np.sin(
        2 * np.pi * FREQ * time + start["theta"] + cmath.phase(die))
    assert np.max(np.abs(volts - expected)) < 1e-6
    assert jitter.ringing(time, volts - (VDD - R * mean), FREQ, time[-1]) < 1e-3

    # started at phase 0 instead, the network rings and the check sees it
    wrong = dict(start, theta=0.0)
    time, volts = network_run(tmp_path, wrong, amplitude, mean, "wrong")
    assert jitter.ringing(time, volts - (VDD - R * mean), FREQ, time[-1]) > jitter.RINGING_TOL


# ---------------------------------------------------------------- stimulus
def test_every_retime_is_held_in_both_copies(tmp_path):
    lines = steady_lane.hold_lines("steady")
    assert len(lines) == 3 * steady_lane.LANES * steady_lane.SLICES
    nodes = [word for line in lines for word in line.split()[1:]]
    assert len(set(nodes)) == 9 * steady_lane.LANES * steady_lane.SLICES
    assert "v(xsteady.xlane.xslice5.xcomp3.x)={vdd}" in nodes
    assert "v(xsteady.xlane.xslice0.dt0)={vdd}" in nodes
    die, current = steady_lane.rlc_phasors(R, L, C, FREQ)
    starts = {"steady": steady_lane.steady_start(die, current, R, VDD, 0.0, 0.012),
              "rippled": steady_lane.steady_start(die, current, R, VDD, 0.016, 0.012)}
    jitter.write_stimulus({"workdir": tmp_path, "vdd": VDD}, 72, 1, starts, 0.016, 3e-12)
    text = (tmp_path / "jitter_stimulus.spice").read_text()
    assert text.count(".ic ") == 2 * len(lines)
    # each bit is inverted ahead of its kit inverter on the die supply
    assert "Vpsel0 psel0 0 0.0" in text and "Vpsel1 psel1 0 0.7" in text
    assert "Vcode3 c3 0 0.0" in text and "Vcode0 c0 0 0.7" in text       # 72 = 1001000b
    assert "Vcode6 c6 0 0.0" in text and "Vcode5 c5 0 0.7" in text
    assert f"source_phase={math.degrees(starts['rippled']['theta']):.9f}" in text


def test_the_deck_writes_and_saves_what_the_bench_reads():
    lines = deck_lines("jitter.sp")
    written = [line.split()[2:] for line in lines if line.startswith("wrdata jitter.dat")]
    assert written == [jitter.saved_names()]
    saved = {word for line in lines if line.startswith(".save") for word in line.split()[1:]}
    for name in jitter.saved_names():
        copy = name.split("_")[-1]
        assert (f"i(vmeter_{copy})" if name.startswith("current_") else f"v({name})") in saved
    for copy in jitter.COPIES:
        assert any(line.split()[:2] == [f"X{copy}", f"lane_{copy}"]
                   and line.split()[-1] == "jitter_lane" for line in lines)


def test_every_slice_and_driver_of_the_lane_is_in_the_copy():
    lines = deck_lines("jitter_lane.sp")
    lane = [line for line in lines if line.startswith("Xlane ")]
    assert len(lane) == 1 and lane[0].split()[-1] == "tx_lane"
    # the four supply pins on the die, then the phases and 24 data inputs from their drivers
    assert lane[0].split()[1:10] == ["vlane"] * 4 + ["0", "ck0", "ck90", "ck180", "ck270"]
    data = [line.split() for line in lines if line.startswith("Xdrv_d")]
    assert sorted(words[4] for words in data) == sorted(f"d{bit}" for bit in range(24))
    assert all(words[1:4] == ["0", "vbench", "din"] and words[5] == "INVx2_ASAP7_75t_R"
               for words in data)
    assert not [line for line in lines if line[0].upper() in "EFGHSWB"]


def test_the_logic_pins_pass_kit_inverters_on_the_die_supply():
    lines = deck_lines("jitter_lane.sp")
    drivers = {line.split()[4]: line.split() for line in lines if line.startswith("Xdrv_")}
    pins = [f"c{bit}" for bit in range(7)] + ["psel0", "psel1", "cmp_clk", "chop"]
    for pin in pins:
        assert drivers[pin][1:3] == ["0", "vlane"] and drivers[pin][5] == "INVx2_ASAP7_75t_R"
    # cmp_clk and chop rest low, so their inverters' inputs sit at the bench supply
    assert drivers["cmp_clk"][3] == drivers["chop"][3] == "vbench"
    assert not [line for line in lines if line[0] in "VvIi" and set(line.split()[1:3]) & set(pins)]


def test_every_on_die_net_of_the_copy_has_its_wire_load():
    (_, ports, elements), = netlist.subcircuits((ROOT / "bench" / "jitter_lane.sp").read_text())
    wired = {line.split()[1] for line in elements if line.startswith("Cwire_")}
    assert all(line.split()[2:] == ["0", "'cwire*cspread'"]
               for line in elements if line.startswith("Cwire_"))
    assert set(netlist.local_nets(ports, elements)) - wired == {"rxp", "rxn"}


# ---------------------------------------------------------------- edges
def test_edge_movement_keeps_its_sign():
    steady = np.array([600e-12, 1100e-12, 1600e-12])
    rippled = steady + np.array([2e-12, -3e-12, 1e-12])
    moved = jitter.edge_movement(rippled, steady, 0.0, 2e-9)
    assert moved == pytest.approx([2e-12, -3e-12, 1e-12], abs=1e-16)
    assert jitter.peak_to_peak([moved]) == pytest.approx(5e-12, abs=1e-16)


def test_only_steady_edges_inside_the_window_count():
    steady = np.array([100e-12, 600e-12, 1100e-12, 1600e-12])
    rippled = steady + np.array([20e-12, 2e-12, -3e-12, 30e-12])
    moved = jitter.edge_movement(rippled, steady, 500e-12, 1500e-12)
    assert moved == pytest.approx([2e-12, -3e-12], abs=1e-16)


@pytest.mark.parametrize("rippled, steady", [
    ([600e-12, 1600e-12], [600e-12, 1100e-12, 1600e-12]),             # lost
    ([600e-12, 1300e-12], [600e-12, 1100e-12]),                       # moved too far
    ([600e-12, 850e-12, 1100e-12], [600e-12, 1100e-12]),              # added
    ([1100e-12], [1080e-12, 1120e-12]),                               # two share one
    ([], [600e-12]),
    ([600e-12], []),
])
def test_a_lost_added_or_shifted_pulse_fails(rippled, steady):
    with pytest.raises(BenchError):
        jitter.edge_movement(rippled, steady, 0.0, 2e-9)


def test_peak_to_peak_over_both_orders():
    assert jitter.peak_to_peak([[1e-12, -2e-12], [4e-12]]) == pytest.approx(6e-12)
    assert jitter.peak_to_peak([[4e-12], [1e-12, -2e-12]]) == pytest.approx(6e-12)


# ---------------------------------------------------------------- ripple
def test_ripple_fit_reads_the_sine_not_the_offset():
    time = np.arange(0.0, 12e-9, 1e-12)
    volts = 0.7 + 0.0175 * np.sin(2 * np.pi * 200e6 * time + 0.4) + 0.002 * np.sin(2 * np.pi * 4e9 * time)
    assert jitter.ripple_pp(time, volts, 200e6, 1.5e-9, 1) == pytest.approx(0.035, rel=0.01)


def test_ripple_fit_needs_the_whole_period():
    time = np.arange(0.0, 5e-9, 1e-12)
    with pytest.raises(BenchError):
        jitter.ripple_pp(time, np.full_like(time, 0.7), 200e6, 0.5e-9, 1)


def test_ringing_reads_what_the_sine_leaves():
    time = np.linspace(0.0, jitter.STOP, 5001)
    sine = 0.0175 * np.sin(2 * np.pi * FREQ * time + 0.3)
    assert jitter.ringing(time, sine, FREQ, jitter.STOP) < 1e-6
    ring = 0.002 * np.exp(-time / 6e-9) * np.sin(2 * np.pi * 650e6 * time)
    assert jitter.ringing(time, sine + ring, FREQ, jitter.STOP) == pytest.approx(0.11, abs=0.02)
    with pytest.raises(BenchError):
        jitter.ringing(time, np.zeros_like(time), FREQ, jitter.STOP)


def test_cycle_swing_leaves_out_the_clock_ripple():
    time = np.linspace(0.0, jitter.STOP, 20001)
    clock = 0.69 + 0.002 * np.sin(2 * np.pi * time / CYCLE) + 0.001 * np.sin(8 * np.pi * time / CYCLE)
    assert jitter.cycle_swing(time, clock, jitter.STOP) < 1e-9
    drift = clock + 1e-3 * time / jitter.STOP
    assert jitter.cycle_swing(time, drift, jitter.STOP) == pytest.approx(
        1e-3 * (10 * CYCLE) / jitter.STOP, rel=0.01)


def test_a_ringing_or_short_ripple_or_a_wrong_current_fails_the_checks():
    good = {"die_ripple_pp_mv": 35.3, "die_ringing_pct": 1.0, "lane_current_ma": 11.28,
            "lane_current_run_ma": 11.30}
    jitter.check_figures(good)
    with pytest.raises(BenchError):
        jitter.check_figures(dict(good, lane_current_run_ma=11.28 * (1 + steady_lane.CURRENT_TOL) + 0.01))
    with pytest.raises(BenchError):
        jitter.check_figures(dict(good, die_ripple_pp_mv=32.0))
    with pytest.raises(BenchError):
        jitter.check_figures(dict(good, die_ringing_pct=jitter.RINGING_TOL * 100 + 0.1))


# ---------------------------------------------------------------- closing delay
def phase_trains(stop, time=None):
    return [pulse_train([k * UI + n * CYCLE for n in range(int(stop / CYCLE) + 1)], 2 * UI,
                        stop, time=time)[1] for k in range(4)]


def test_closing_delay_from_the_phase_three_lanes_on():
    stop = 3e-9
    # phase k rises at k*125 ps and is high for 250 ps; window i closes
    # 40 ps after phase i+3 falls
    phases = phase_trains(stop)
    time = np.arange(0.0, stop, STEP)
    gates = []
    for lane in range(4):
        closing = (lane + 3) % 4 * UI + 2 * UI + 40e-12
        rises = [closing - UI + n * CYCLE for n in range(6)]
        gates.append((lane, pulse_train(rises, UI, stop)[1]))
    delays = jitter.closing_delays(time, gates, phases, VDD / 2, 1e-9)
    assert len(delays) == 4 * 4
    assert np.allclose(delays, 40e-12, atol=0.2e-12)


def test_a_gate_that_closes_before_its_phase_fails():
    stop = 3e-9
    time = np.arange(0.0, stop, STEP)
    phases = phase_trains(stop)
    # gates that fall 300 ps after the closing phase, past half a cycle
    gates = []
    for lane in range(4):
        closing = (lane + 3) % 4 * UI + 2 * UI + 300e-12
        gates.append((lane, pulse_train([closing - UI + n * CYCLE for n in range(6)], UI,
                                        stop)[1]))
    with pytest.raises(BenchError):
        jitter.closing_delays(time, gates, phases, VDD / 2, 1e-9)


# ---------------------------------------------------------------- paired run
def paired_data(shift, lose=None):
    """Both copies' gates, phases and dies; the rippled edges move by shift(t).

    Lane i's window closes 40 ps after phase i+3 falls. lose names one
    (slice, lane) whose gate misses a pulse in both copies.
    """
    time = np.linspace(0.0, jitter.STOP, int(round(jitter.STOP / STEP)) + 1)
    count = int(jitter.STOP / CYCLE) + 2
    phases = phase_trains(jitter.STOP, time)
    data = {"time": time}
    for copy in jitter.COPIES:
        for node, volts in zip(jitter.phase_nodes(copy), phases):
            data[node] = volts
        for s, lane, node in steady_lane.gate_nodes(copy):
            rises = [(lane + 3) % 4 * UI + UI + 40e-12 + n * CYCLE - CYCLE for n in range(count)]
            if (s, lane) == lose:
                rises = rises[:5] + rises[6:]
            rises = [rise + (shift(rise) if copy == "rippled" else 0.0) for rise in rises]
            data[node] = pulse_train(rises, UI, jitter.STOP, time=time)[1]
    data["die_steady"] = np.full_like(time, 0.6988)
    data["current_steady"] = np.full_like(time, 0.0113)
    data["current_rippled"] = 0.0113 + 0.0002 * np.sin(2 * np.pi * FREQ * time)
    data["die_rippled"] = 0.6988 + 0.0175 * np.sin(2 * np.pi * FREQ * time)
    return data


def test_the_paired_run_gives_the_edge_movement():
    data = paired_data(lambda t: 2e-12 * np.sin(2 * np.pi * FREQ * t))
    figures = jitter.measure_jitter(data, VDD)
    assert figures["added_pp_ps"] == pytest.approx(4.0, abs=0.05)
    assert figures["added_rise_pp_ps"] == pytest.approx(4.0, abs=0.05)
    assert figures["added_fall_pp_ps"] == pytest.approx(4.0, abs=0.05)
    assert figures["die_ripple_pp_mv"] == pytest.approx(35.0, abs=0.01)
    assert figures["die_ringing_pct"] < 0.01
    assert figures["die_steady_swing_mv"] < 1e-6
    assert figures["lane_current_run_ma"] == pytest.approx(11.3)
    assert figures["closing_delay_ps"] == pytest.approx(40.0, abs=0.2)
    assert figures["closing_delay_rippled_ps"] == pytest.approx(42.0, abs=0.3)


def test_a_gate_that_misses_a_pulse_in_both_copies_fails():
    data = paired_data(lambda t: 0.0, lose=(3, 2))
    with pytest.raises(BenchError, match="slice 3 lane 2"):
        jitter.measure_jitter(data, VDD)


# ---------------------------------------------------------------- paired run, faked
def pair_inputs():
    die, current = steady_lane.rlc_phasors(R, L, C, FREQ)
    starts = {"steady": steady_lane.steady_start(die, current, R, VDD, 0.0, 0.012),
              "rippled": steady_lane.steady_start(die, current, R, VDD, 0.016, 0.012)}
    return starts, {"xlane.xslice0.sn0": 0.0, "xlane.xslice0.wint0": 0.7}


def test_the_paired_run_retries_an_abort_and_then_fails(tmp_path, monkeypatch):
    fake_deck(monkeypatch, tmp_path, "doAnalyses: TRAN:  Timestep too small\n")
    starts, state = pair_inputs()
    with pytest.raises(BenchError, match="aborted"):
        jitter.run_pair({"workdir": tmp_path, "vdd": VDD}, 72, 0, starts, 0.016, state)
    text = (tmp_path / "jitter_stimulus.spice").read_text()
    assert f"max_step={jitter.FALLBACK_STEP:.6e}" in text
    nodesets = (tmp_path / "jitter_nodesets.spice").read_text().splitlines()
    assert nodesets == [".nodeset v(xsteady.xlane.xslice0.sn0)=0",
                        ".nodeset v(xsteady.xlane.xslice0.wint0)=0.7",
                        ".nodeset v(xrippled.xlane.xslice0.sn0)=0",
                        ".nodeset v(xrippled.xlane.xslice0.wint0)=0.7"]


@pytest.mark.parametrize("data", [
    None,                                                        # ngspice failed, no data
    "time die_steady\n0 0.69\n6e-9 0.69\n",                      # columns missing
])
def test_a_failed_or_incomplete_paired_run_fails(tmp_path, monkeypatch, data):
    fake_deck(monkeypatch, tmp_path, "jitter_done\n", data)
    starts, state = pair_inputs()
    with pytest.raises((BenchError, measure.MeasureError, block_runs.BlockError)):
        jitter.run_pair({"workdir": tmp_path, "vdd": VDD}, 72, 0, starts, 0.016, state)


def test_a_paired_run_that_stops_early_fails(tmp_path, monkeypatch):
    names = jitter.saved_names()
    rows = [" ".join(["time"] + names)]
    for time in (0.0, 1e-9, 3e-9):
        rows.append(" ".join([f"{time:.6e}"] + ["0.5"] * len(names)))
    fake_deck(monkeypatch, tmp_path, "jitter_done\n", "\n".join(rows) + "\n")
    starts, state = pair_inputs()
    with pytest.raises(BenchError, match="stopped"):
        jitter.run_pair({"workdir": tmp_path, "vdd": VDD}, 72, 0, starts, 0.016, state)
