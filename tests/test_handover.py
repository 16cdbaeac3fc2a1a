# ----------------------------------------------------------------------------
# test_handover.py  Tests of the handover bench's measurements and deck
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from decks import deck_lines, fake_deck  # noqa: E402
import handover  # noqa: E402
import measure  # noqa: E402
import steady_lane  # noqa: E402
from handover import BenchError  # noqa: E402

VDD = 0.7
PS = 1e-12
STEP = 0.1 * PS
GRID = np.arange(0.0, 2e-9, STEP)
UI = handover.UI
CYCLE = handover.CYCLE
CURRENT = 0.012


# ---------------------------------------------------------------- synthetic waveforms
def with_dips(level, dips, width=6 * PS):
    """A flat level with triangular dips (time, depth); a negative depth is a bump."""
    volts = np.full(GRID.shape, level)
    for centre, depth in dips:
        volts -= depth * np.clip(1 - np.abs(GRID - centre) / width, 0, None)
    return volts


def pulses(rise_time, fall_time, high_time, first=0.2e-9, period=CYCLE):
    """0 to VDD pulses with linear edges; high_time is read at VDD/2."""
    times, volts = [0.0], [0.0]
    start = first
    while start + high_time + fall_time < GRID[-1]:
        times += [start, start + rise_time, start + rise_time / 2 + high_time - fall_time / 2,
                  start + rise_time / 2 + high_time + fall_time / 2]
        volts += [0.0, VDD, VDD, 0.0]
        start += period
    times.append(GRID[-1])
    volts.append(0.0)
    return np.interp(GRID, times, volts)


def lane_run(near=None, phase_high=CYCLE / 2):
    """The columns of handover.dat for a lane whose every window is one UI wide."""
    data = {"time": GRID,
            "near": with_dips(0.2, [(0.8e-9, 0.030), (1.2e-9, 0.012)]) if near is None else near,
            "die": np.full(GRID.shape, VDD - 0.1 * CURRENT),
            "current": np.full(GRID.shape, CURRENT)}
    for _, lane, node in steady_lane.gate_nodes(handover.COPY):
        data[node] = pulses(6 * PS, 8 * PS, UI, first=0.05e-9 + lane * UI)
    for node in handover.tail_nodes():
        data[node] = np.full(GRID.shape, 0.2)
    for phase, node in enumerate(handover.phase_nodes()):
        data[node] = pulses(20 * PS, 20 * PS, phase_high, first=0.05e-9 + phase * UI)
    return data


# ---------------------------------------------------------------- near-end dip
def test_dip_of_a_known_notch():
    settled, dip = handover.near_dip(GRID, with_dips(0.2, [(1e-9, 0.012)]), 0.5e-9, 1.5e-9)
    assert settled == pytest.approx(0.2, abs=1e-9)
    assert dip == pytest.approx(0.012, rel=1e-3)


def test_a_bump_is_not_a_dip():
    _, dip = handover.near_dip(GRID, with_dips(0.2, [(1e-9, -0.012)]), 0.5e-9, 1.5e-9)
    assert dip == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("depths", [(0.005, 0.012), (0.012, 0.005)])
def test_largest_of_two_dips_in_either_order(depths):
    volts = with_dips(0.2, [(0.8e-9, depths[0]), (1.2e-9, depths[1])])
    _, dip = handover.near_dip(GRID, volts, 0.5e-9, 1.5e-9)
    assert dip == pytest.approx(0.012, rel=1e-3)


def test_dip_outside_the_window_is_left_out():
    volts = with_dips(0.2, [(0.2e-9, 0.030), (1.2e-9, 0.004)])
    _, dip = handover.near_dip(GRID, volts, 0.5e-9, 1.5e-9)
    assert dip == pytest.approx(0.004, rel=1e-3)


def test_dip_rejects_garbled_waveforms():
    volts = with_dips(0.2, [(1e-9, 0.012)])
    volts[5000] = np.nan
    with pytest.raises(BenchError):
        handover.near_dip(GRID, volts, 0.5e-9, 1.5e-9)
    with pytest.raises(BenchError):
        handover.near_dip(GRID, volts[:-3], 0.5e-9, 1.5e-9)
    with pytest.raises(BenchError):
        handover.near_dip(GRID, with_dips(0.2, []), 3e-9, 4e-9)


# ---------------------------------------------------------------- corrected phases
@pytest.mark.parametrize("high, error", [(252 * PS, 2 * PS), (247 * PS, -3 * PS)])
def test_phase_high_error(high, error):
    phases = [pulses(20 * PS, 20 * PS, high, first=0.1e-9 + k * 125 * PS) for k in range(4)]
    found = handover.phase_high_error(GRID, phases, VDD, 0.0, GRID[-1])
    assert found == pytest.approx(error, abs=0.02 * PS)


def test_phase_high_error_needs_whole_pulses():
    flat = [np.zeros(GRID.shape) for _ in range(4)]
    with pytest.raises((BenchError, measure.MeasureError)):
        handover.phase_high_error(GRID, flat, VDD, 0.0, GRID[-1])


# ---------------------------------------------------------------- figures of a lane run
def test_figures_of_a_known_lane_run():
    figures = handover.handover_figures(lane_run(phase_high=253 * PS), VDD, CURRENT, VDD / 2)
    assert figures["handover_dip_mv"] == pytest.approx(30.0, abs=0.03)
    assert figures["near_settled_mv"] == pytest.approx(200.0, abs=0.01)
    assert figures["ui_width_min_ps"] == pytest.approx(125.0, abs=0.05)
    assert figures["ui_width_max_ps"] == pytest.approx(125.0, abs=0.05)
    # 8 ps falls and 6 ps rises that start 1 ps apart meet at mid-supply
    assert figures["gate_cross_min_v"] == pytest.approx(0.35, abs=2e-3)
    assert figures["gate_cross_max_v"] == pytest.approx(0.35, abs=2e-3)
    assert figures["gate_rise_ps"] == pytest.approx(3.6, rel=0.02)
    assert figures["gate_fall_ps"] == pytest.approx(4.8, rel=0.02)
    assert figures["tail_min_v"] == pytest.approx(0.2)
    assert figures["phase_error_ps"] == pytest.approx(3.0, abs=0.05)
    assert figures["lane_current_run_ma"] == pytest.approx(12.0)


def test_a_deeper_or_inverted_dip_reads_so():
    deep = with_dips(0.2, [(0.8e-9, 0.060)])
    assert handover.handover_figures(lane_run(deep), VDD, CURRENT, VDD / 2)["handover_dip_mv"] == \
        pytest.approx(60.0, abs=0.06)
    # the same notch with the output pair swapped is a bump on a negative level
    swapped = handover.handover_figures(lane_run(-deep), VDD, CURRENT, VDD / 2)
    assert swapped["near_settled_mv"] == pytest.approx(-200.0, abs=0.01)
    assert swapped["handover_dip_mv"] == pytest.approx(0.0, abs=1e-6)


def test_a_start_up_glitch_is_left_out():
    near = with_dips(0.2, [(0.3e-9, 0.100), (1.2e-9, 0.012)])
    assert handover.handover_figures(lane_run(near), VDD, CURRENT, VDD / 2)["handover_dip_mv"] == \
        pytest.approx(12.0, abs=0.02)


def test_a_drifting_level_fails():
    near = 0.2 + 0.002 * (GRID > 1.25e-9)
    with pytest.raises(BenchError, match="moves"):
        handover.handover_figures(lane_run(near), VDD, CURRENT, VDD / 2)


def test_a_start_current_that_does_not_hold_fails():
    with pytest.raises(BenchError, match="steady start"):
        handover.handover_figures(lane_run(), VDD, CURRENT * (1 + 2 * steady_lane.CURRENT_TOL), VDD / 2)


@pytest.mark.parametrize("fault", ["missing near", "missing gate", "nan", "short", "dead gate"])
def test_a_missing_or_garbled_lane_run_fails(fault):
    data = lane_run()
    gate = handover.gate_nodes()[13]
    if fault == "missing near":
        del data["near"]
    elif fault == "missing gate":
        del data[gate]
    elif fault == "nan":
        data["near"][9000] = np.nan
    elif fault == "short":
        data = {name: values[:int(1.2e-9 / STEP)] for name, values in data.items()}
    else:
        data[gate] = np.zeros(GRID.shape)
    with pytest.raises((BenchError, measure.MeasureError)):
        handover.handover_figures(data, VDD, CURRENT, VDD / 2)


# ---------------------------------------------------------------- stimulus and run
def test_the_stimulus_holds_every_retime_and_the_steady_die(tmp_path):
    handover.write_stimulus({"workdir": tmp_path, "vdd": VDD}, 72, 1, 0.69884, 1e-12)
    text = (tmp_path / "handover_stimulus.spice").read_text()
    assert ".param die_start=6.988400000000e-01" in text
    assert f"stop={handover.STOP:.6e} max_step=1.000000e-12" in text
    assert text.count(".ic ") == 3 * steady_lane.LANES * steady_lane.SLICES
    assert "v(xhandover.xlane.xslice5.xcomp3.x)={vdd}" in text
    # each bit is inverted ahead of its kit inverter on the die supply
    assert "Vcode3 c3 0 0.0" in text and "Vcode0 c0 0 0.7" in text       # 72 = 1001000b
    assert "Vpsel0 psel0 0 0.0" in text and "Vpsel1 psel1 0 0.7" in text
    assert all(f"Vphase{k} phin{k} 0 " in text for k in range(4))


LANE = {"code": 72, "psel": 0, "state": {"xlane.vbias": 0.3}}


def test_the_run_retries_an_abort_and_then_fails(tmp_path, monkeypatch):
    fake_deck(monkeypatch, tmp_path, "doAnalyses: TRAN:  Timestep too small\n")
    with pytest.raises(BenchError, match="aborted"):
        handover.run_lane({"workdir": tmp_path, "vdd": VDD}, LANE, 0.699)
    text = (tmp_path / "handover_stimulus.spice").read_text()
    assert f"max_step={handover.FALLBACK_STEP:.6e}" in text
    assert ".nodeset v(xhandover.xlane.vbias)=0.3" in \
        (tmp_path / "handover_nodesets.spice").read_text()


def test_a_run_without_a_column_fails(tmp_path, monkeypatch):
    names = handover.saved_names()
    header = " ".join(["time"] + names[1:])
    fake_deck(monkeypatch, tmp_path, "handover_done\n",
              f"{header}\n0 " + " ".join(["0.1"] * (len(names) - 1)) + "\n")
    with pytest.raises(measure.MeasureError, match="near"):
        handover.run_lane({"workdir": tmp_path, "vdd": VDD}, LANE, 0.699)


# ---------------------------------------------------------------- deck
def test_the_deck_writes_and_saves_what_the_bench_reads():
    lines = deck_lines("handover.sp")
    written = [line.split()[2:] for line in lines if line.startswith("wrdata handover.dat")]
    assert written == [handover.saved_names()]
    saved = {word for line in lines if line.startswith(".save") for word in line.split()[1:]}
    for node in handover.gate_nodes() + handover.tail_nodes() + handover.phase_nodes():
        assert f"v({node})" in saved
    assert {"v(xhandover.txp)", "v(xhandover.txn)", "v(die)", "i(vmeter)"} <= saved


def elements(name, title=True):
    """Element lines of a deck, without its title and control block."""
    lines = deck_lines(name)[1 if title else 0:]
    if ".control" in lines:
        lines = lines[:lines.index(".control")] + lines[lines.index(".endc") + 1:]
    return [line for line in lines if not line.startswith(".")]


def test_the_deck_holds_one_whole_lane_and_no_stand_in():
    lines = elements("handover.sp")
    lanes = [line.split() for line in lines if line.split()[-1] == "jitter_lane"]
    assert len(lanes) == 1 and lanes[0][:3] == ["Xhandover", "lane", "vbench"]
    assert ".include jitter_lane.sp" in deck_lines("handover.sp")
    for found in (lines, elements("jitter_lane.sp", title=False)):
        assert len(found) > 5
        assert not [line for line in found if line[0].upper() in "EFGHSWB"]


def test_widths_are_read_at_the_given_v_on():
    # 6 ps rises and 8 ps falls lose 0.3 of each at 80 % of the supply
    figures = handover.handover_figures(lane_run(), VDD, CURRENT, 0.8 * VDD)
    assert figures["ui_width_min_ps"] == pytest.approx(125.0 - 4.2, abs=0.05)
    assert figures["ui_width_max_ps"] == pytest.approx(125.0 - 4.2, abs=0.05)
