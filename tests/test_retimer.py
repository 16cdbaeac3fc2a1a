# ----------------------------------------------------------------------------
# test_retimer.py  Tests of the retimer bench's latency and slack checks
# ----------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "tools"))
import benchdeck  # noqa: E402
import dcc_sweep  # noqa: E402
import measure  # noqa: E402
import retimer  # noqa: E402
import stimulus  # noqa: E402
from retimer import BenchError  # noqa: E402

UI = retimer.UI
CYCLE = retimer.CYCLE
VDD = 0.7
EDGE = 10e-12
STEP = 1e-12
STOP = 8e-9
PS = 1e-12


# ---------------------------------------------------------------- synthetic runs
def waveform(grid, initial, changes):
    """Levels 0/1 with linear edges of EDGE centred on each change time."""
    xs, ys, level = [0.0], [initial * VDD], initial
    for t, new in sorted(changes):
        if new == level:
            continue
        xs += [t - EDGE / 2, t + EDGE / 2]
        ys += [level * VDD, new * VDD]
        level = new
    xs.append(grid[-1])
    ys.append(level * VDD)
    return np.interp(grid, xs, ys)


def clock(grid, first, width=0.45 * CYCLE):
    changes = []
    for k in range(-1, int(STOP / CYCLE) + 2):
        rise = first + k * CYCLE
        changes += [(rise, 1), (rise + width, 0)]
    changes = [(t, v) for t, v in changes if EDGE < t < STOP - EDGE]
    initial = 1 - changes[0][1]
    return waveform(grid, initial, changes)


def synthetic_run(psel, words, insertion=40 * PS, mux=45 * PS, tcq=(20 * PS,) * 4,
                  latencies=None):
    """Waveforms of a behavioural retimer, named as the bench reads them.

    Phase j reaches the slices insertion after its nominal edge and cksel
    mux after phase psel's. Lane i's first retime output follows its frame
    tcq[i] after the launch edge, and word m leaves in window cycle
    m + latencies[i].
    """
    grid = np.arange(0.0, STOP, STEP)
    change = retimer.first_change(psel)
    if latencies is None:
        latencies = [retimer.expected_latency(psel, i, change) for i in range(4)]
    data = {"time": grid}
    data["launch"] = clock(grid, retimer.PHASE_START + psel * UI + mux)
    for j in range(4):
        data[f"clock{j}"] = clock(grid, retimer.PHASE_START + j * UI + insertion)

    frames = retimer.frames_of(words, psel)
    for i in range(4):
        sample = [change + (n - 1) * CYCLE + CYCLE / 2 + mux + tcq[i] for n in range(len(frames[i]))]
        changes = [(sample[n], frames[i][n]) for n in range(1, len(frames[i]))]
        data[f"true{i}"] = waveform(grid, frames[i][0], changes)
        data[f"comp{i}"] = waveform(grid, 1 - frames[i][0], [(t, 1 - v) for t, v in changes])

        ones, zeros = [], []
        for m, bit in enumerate(words[i]):
            start = retimer.PHASE_START + i * UI + (m + latencies[i]) * CYCLE + 40 * PS
            if EDGE < start and start + UI < STOP:
                (ones if bit else zeros).append(start)
        data[f"one{i}"] = waveform(grid, 0, [(t, 1) for t in ones] + [(t + 100 * PS, 0) for t in ones])
        data[f"zero{i}"] = waveform(grid, 0, [(t, 1) for t in zeros] + [(t + 100 * PS, 0) for t in zeros])
    return data


def expectations(psel):
    change = retimer.first_change(psel)
    return {i: retimer.expected_latency(psel, i, change) for i in range(4)}


def margins(psel, insertion, mux, tcq):
    """Setup and hold margins of each lane from the behavioural timing."""
    setup, hold = [], []
    for i in range(4):
        transfer = retimer.transfer_ui(psel, i)
        setup.append(transfer * UI + insertion - mux - tcq[i])
        hold.append(mux + tcq[i] + (4 - transfer) * UI - insertion)
    return setup, hold


WORDS = retimer.lane_words(10)
COMPARED = range(2, 10)


# ---------------------------------------------------------------- alignment
def test_transfer_of_each_lane():
    assert [retimer.transfer_ui(1, i) for i in range(4)] == [1, 2, 3, 4]
    assert [retimer.transfer_ui(0, i) for i in range(4)] == [2, 3, 4, 1]
    for psel in range(4):
        assert retimer.transfer_ui(psel, (psel - 1) % 4) == 1
        assert retimer.transfer_ui(psel, (psel + 2) % 4) == 4


def test_first_change_is_half_a_cycle_after_phase_psel_rises_in_the_run():
    for psel in range(4):
        rise = retimer.first_change(psel) - CYCLE / 2
        assert 0 < rise <= CYCLE
        cycles = (rise - retimer.PHASE_START - psel * UI) / CYCLE
        assert cycles == pytest.approx(round(cycles))
    assert retimer.first_change(0) == pytest.approx(690 * PS)
    assert retimer.first_change(3) == pytest.approx(565 * PS)


def test_delay_table_puts_every_lane_at_one_latency():
    for psel in range(4):
        assert len(set(expectations(psel).values())) == 1


def test_lanes_leave_out_of_order_without_the_table(monkeypatch):
    monkeypatch.setattr(stimulus, "lane_delays", lambda psel: [0, 0, 0, 0])
    assert expectations(0) == {0: 2, 1: 2, 2: 2, 3: 1}
    assert len(set(expectations(2).values())) == 2


# ---------------------------------------------------------------- latency
def test_latency_of_synthetic_lanes():
    for psel in range(4):
        data = synthetic_run(psel, WORDS)
        measured, _, _ = retimer.check_run(data, psel, expectations(psel), COMPARED, WORDS,
                                           VDD, 0.0, 0.0)
        assert measured == {(psel, i): expectations(psel)[i] for i in range(4)}


def test_lane_one_cycle_late_counts():
    psel = 2
    late = [value + (1 if i == 1 else 0) for i, value in expectations(psel).items()]
    data = synthetic_run(psel, WORDS, latencies=late)
    measured, _, _ = retimer.check_run(data, psel, expectations(psel), COMPARED, WORDS,
                                       VDD, 0.0, 0.0)
    expected = {(psel, i): value for i, value in expectations(psel).items()}
    assert measured[(psel, 1)] == expected[(psel, 1)] + 1
    assert retimer.latency_errors(measured, expected) == 1


def test_lane_one_cycle_early_counts():
    expected = {0: 3, 1: 3}
    emitted = {m + 2: bit for m, bit in enumerate(WORDS[0])}
    assert retimer.measured_latency(emitted, WORDS[0], COMPARED, expected[0]) == 2
    assert retimer.latency_errors({0: 2, 1: 3}, expected) == 1


def test_silent_lane_counts():
    emitted = retimer.emitted_bits([], [], 0)
    lag = retimer.measured_latency(emitted, WORDS[0], COMPARED, 1)
    assert lag is None
    assert retimer.latency_errors({0: lag, 1: 1}, {0: 1, 1: 1}) == 1


def test_two_pulses_in_one_window_spoil_the_cycle():
    start = retimer.PHASE_START + 2 * UI + 5 * CYCLE + 30 * PS
    emitted = retimer.emitted_bits([start], [start + 10 * PS], 2)
    assert emitted == {5: None}


def test_window_cycle_of_a_late_pulse():
    # a pulse that starts 400 ps after its phase edge still belongs to that window
    start = retimer.PHASE_START + 3 * UI + 7 * CYCLE + 400 * PS
    assert retimer.emitted_bits([start], [], 3) == {7: 1}


def test_stimulus_reveals_latency_errors():
    for bits in retimer.lane_words(retimer.WORDS):
        assert retimer.blind_shifts(bits, range(retimer.FIRST_WORD, retimer.WORDS)) == []


@pytest.mark.parametrize("psel", range(4))
def test_every_lane_toggles_twice_in_the_slack_window(psel):
    # launch to first retime output from 70 to 180 ps, 40 ps clear of the window ends
    change = retimer.first_change(psel)
    frames = retimer.frames_of(retimer.lane_words(retimer.WORDS), psel)
    end = retimer.run_stop(expectations(psel)) - CYCLE - UI
    for lag in np.arange(70 * PS, 181 * PS, 10 * PS):
        for bits in frames:
            toggles = [n for n in range(1, len(bits)) if bits[n] != bits[n - 1]
                       and retimer.slack_start(psel) + 40 * PS
                       <= change + (n - 1) * CYCLE + CYCLE / 2 + lag <= end - 40 * PS]
            assert len(toggles) >= 2


def test_constant_data_is_blind():
    assert retimer.blind_shifts([1] * 10, range(2, 10)) == [-2, -1, 1, 2]


def test_latency_maps_must_match():
    with pytest.raises(BenchError):
        retimer.latency_errors({(0, 0): 1}, {(0, 0): 1, (0, 1): 1})


# ---------------------------------------------------------------- slack arithmetic
def edges(first, count=8):
    return [first + k * CYCLE for k in range(-1, count)]


def test_setup_and_hold_slack_by_hand():
    launch = edges(100 * PS)
    capture = edges(220 * PS)
    data = [130 * PS + k * CYCLE for k in range(4)]
    setups, holds = retimer.transfer_slacks(launch, capture, data, 1, 10 * PS, 5 * PS)
    assert setups == pytest.approx([80 * PS] * 4)
    assert holds == pytest.approx([405 * PS] * 4)


def test_same_phase_transfer_holds_on_the_earlier_edge():
    launch = edges(100 * PS)
    capture = edges(95 * PS)
    data = [130 * PS + k * CYCLE for k in range(4)]
    setups, holds = retimer.transfer_slacks(launch, capture, data, 4, 10 * PS, 5 * PS)
    assert setups == pytest.approx([455 * PS] * 4)
    assert holds == pytest.approx([30 * PS] * 4)


def test_late_data_gives_negative_setup_slack():
    setups, holds = retimer.transfer_slacks(edges(100 * PS), edges(220 * PS), [240 * PS],
                                            1, 10 * PS, 5 * PS)
    assert setups == pytest.approx([-30 * PS])
    assert holds == pytest.approx([515 * PS])


def test_early_data_gives_negative_hold_slack():
    setups, holds = retimer.transfer_slacks(edges(100 * PS), edges(135 * PS), [130 * PS],
                                            4, 10 * PS, 5 * PS)
    assert holds == pytest.approx([-10 * PS])
    assert setups == pytest.approx([495 * PS])


def test_negative_hold_time_adds_to_the_slack():
    _, holds = retimer.transfer_slacks(edges(100 * PS), edges(95 * PS), [130 * PS],
                                       4, 10 * PS, -8 * PS)
    assert holds == pytest.approx([43 * PS])


def test_slack_window_limits():
    data = [130 * PS + k * CYCLE for k in range(6)]
    setups, _ = retimer.transfer_slacks(edges(100 * PS), edges(220 * PS), data, 1, 0.0, 0.0,
                                        after=600 * PS, before=1200 * PS)
    assert len(setups) == 2


@pytest.mark.parametrize("tcq, worst_setup_lane, worst_hold_lane", [
    ((20 * PS,) * 4, 0, 3),
    ((5 * PS, 140 * PS, 10 * PS, 150 * PS), 1, 2),
])
def test_worst_lane_is_picked_in_either_order(tcq, worst_setup_lane, worst_hold_lane):
    psel, insertion, mux = 1, 40 * PS, 45 * PS
    setup_time, hold_time = 12 * PS, 4 * PS
    data = synthetic_run(psel, WORDS, insertion, mux, tcq)
    _, setup, hold = retimer.check_run(data, psel, expectations(psel), COMPARED, WORDS, VDD,
                                       setup_time, hold_time)
    setup_margin, hold_margin = margins(psel, insertion, mux, tcq)
    assert int(np.argmin(setup_margin)) == worst_setup_lane
    assert int(np.argmin(hold_margin)) == worst_hold_lane
    assert setup == pytest.approx(min(setup_margin) - setup_time, abs=0.01 * PS)
    assert hold == pytest.approx(min(hold_margin) - hold_time, abs=0.01 * PS)


def test_unequal_slacks_in_both_orders():
    first = retimer.transfer_slacks(edges(100 * PS), edges(220 * PS),
                                    [130 * PS, 160 * PS + CYCLE], 1, 0.0, 0.0)[0]
    second = retimer.transfer_slacks(edges(100 * PS), edges(220 * PS),
                                     [160 * PS, 130 * PS + CYCLE], 1, 0.0, 0.0)[0]
    assert min(first) == pytest.approx(60 * PS)
    assert min(second) == pytest.approx(60 * PS)


# ---------------------------------------------------------------- missing or garbled input
def test_missing_capture_edge_fails():
    capture = [t for t in edges(220 * PS) if abs(t - 720 * PS) > 1 * PS]
    with pytest.raises(BenchError):
        retimer.transfer_slacks(edges(100 * PS), capture, [630 * PS], 1, 0.0, 0.0)


def test_data_edge_without_launch_fails():
    with pytest.raises(BenchError):
        retimer.transfer_slacks([], edges(220 * PS), [630 * PS], 1, 0.0, 0.0)


def test_no_data_edge_fails():
    with pytest.raises(BenchError):
        retimer.transfer_slacks(edges(100 * PS), edges(220 * PS), [], 1, 0.0, 0.0)


def test_garbled_waveform_fails():
    data = synthetic_run(0, WORDS)
    data["true2"] = data["true2"].copy()
    data["true2"][3000] = math.nan
    with pytest.raises(measure.MeasureError):
        retimer.check_run(data, 0, expectations(0), COMPARED, WORDS, VDD, 0.0, 0.0)


def test_flat_first_retime_fails():
    data = synthetic_run(3, WORDS)
    data["comp1"] = np.zeros_like(data["comp1"])
    with pytest.raises(BenchError):
        retimer.check_run(data, 3, expectations(3), COMPARED, WORDS, VDD, 0.0, 0.0)


def test_first_retime_that_only_rises_fails():
    data = synthetic_run(1, WORDS)
    grid = data["time"]
    data["true0"] = waveform(grid, 0, [(retimer.slack_start(1) + 300 * PS, 1)])
    with pytest.raises(BenchError, match="rise and fall"):
        retimer.check_run(data, 1, expectations(1), COMPARED, WORDS, VDD, 0.0, 0.0)


def test_slack_window_starts_before_frame_one():
    for psel in range(4):
        sample = retimer.first_change(psel) + CYCLE / 2
        assert sample - UI < retimer.slack_start(psel) < sample


def test_missing_waveform_fails():
    data = synthetic_run(0, WORDS)
    del data["zero3"]
    with pytest.raises(KeyError):
        retimer.check_run(data, 0, expectations(0), COMPARED, WORDS, VDD, 0.0, 0.0)


def write_run(path, rows, names=("launch", "clock0")):
    path.write_text(" time " + " ".join(names) + "\n" + "\n".join(rows) + "\n")
    return path


def test_read_run(tmp_path):
    path = write_run(tmp_path / "run.dat", [f"{k * 1e-12:e} 0.1 0.2" for k in range(11)])
    data = retimer.read_run(path, ["launch", "clock0"], 10e-12)
    assert data["clock0"][0] == pytest.approx(0.2)


def test_short_run_fails(tmp_path):
    path = write_run(tmp_path / "run.dat", [f"{k * 1e-12:e} 0.1 0.2" for k in range(5)])
    with pytest.raises(BenchError):
        retimer.read_run(path, ["launch", "clock0"], 10e-12)


def test_garbled_run_fails(tmp_path):
    rows = [f"{k * 1e-12:e} 0.1 0.2" for k in range(11)]
    rows[4] = "4e-12 0.1 nan?"
    with pytest.raises(measure.MeasureError):
        retimer.read_run(write_run(tmp_path / "run.dat", rows), ["launch", "clock0"], 10e-12)


def test_missing_run_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        retimer.read_run(tmp_path / "none.dat", ["launch"], 10e-12)


def test_missing_column_fails(tmp_path):
    path = write_run(tmp_path / "run.dat", [f"{k * 1e-12:e} 0.1 0.2" for k in range(11)])
    with pytest.raises(measure.MeasureError):
        retimer.read_run(path, ["launch", "clock3"], 10e-12)


# ---------------------------------------------------------------- flip-flop limits
def test_capture_delay():
    grid = np.arange(0.0, 500 * PS, STEP)
    q = waveform(grid, 0, [(150 * PS, 1)])
    assert retimer.capture_delay(grid, q, 120 * PS, 400 * PS, True, VDD) == pytest.approx(30 * PS)
    assert retimer.capture_delay(grid, q, 120 * PS, 400 * PS, False, VDD) is None


def test_capture_with_a_glitch_fails():
    grid = np.arange(0.0, 500 * PS, STEP)
    q = waveform(grid, 0, [(150 * PS, 1), (200 * PS, 0), (260 * PS, 1)])
    assert retimer.capture_delay(grid, q, 120 * PS, 400 * PS, True, VDD) is None


def test_smallest_passing_offset():
    offsets = [k * 2 * PS for k in range(-5, 11)]
    delays = [None] * 6 + [40 * PS, 33 * PS, 31 * PS] + [30 * PS] * 7
    # 33 ps is within 110 % of the nominal 30 ps, 40 ps at 2 ps is not
    assert retimer.smallest_passing(offsets, delays, 30 * PS) == pytest.approx(4 * PS)


def test_smallest_passing_takes_the_contiguous_run():
    offsets = [k * 2 * PS for k in range(8)]
    delays = [None, 30 * PS, None, None, 30 * PS, 30 * PS, 30 * PS, 30 * PS]
    assert retimer.smallest_passing(offsets, delays, 30 * PS) == pytest.approx(8 * PS)


def test_row_that_never_fails_is_an_error():
    with pytest.raises(BenchError):
        retimer.smallest_passing([0.0, 2 * PS, 4 * PS], [30 * PS] * 3, 30 * PS)


def test_row_that_never_captures_is_an_error():
    with pytest.raises(BenchError):
        retimer.smallest_passing([0.0, 2 * PS, 4 * PS], [None] * 3, 30 * PS)


# ---------------------------------------------------------------- flip-flop search
def captures(nominals, limit, rising_shift=0.0, readback=3 * PS):
    """Rows of a flip-flop that captures from limit up, read back readback later."""
    rows = {}
    for kind in ("setup", "hold"):
        for rising in (True, False):
            edge = limit + (rising_shift if rising else 0.0)
            rows[(kind, rising)] = [(x, x + readback, 30 * PS if x >= edge else None)
                                    for x in nominals]
    return rows


def test_limit_bracket():
    offsets = [k * 10 * PS for k in range(-3, 4)]
    delays = [None, None, None, 40 * PS, 30 * PS, 30 * PS, 30 * PS]
    assert retimer.limit_bracket(offsets, delays, 30 * PS) == pytest.approx((0.0, 10 * PS))
    assert retimer.limit_bracket(offsets[::-1], delays[::-1], 30 * PS) == pytest.approx((0.0, 10 * PS))


def test_refined_offsets_fill_each_bracket():
    coarse = captures(retimer.row_grid((-50 * PS, 50 * PS), 10 * PS), 4 * PS, rising_shift=-20 * PS)
    wanted = retimer.refined_offsets(coarse, 2 * PS)
    # rising data passes from -16 ps, falling from 4 ps
    expected = [-18, -16, -14, -12, 2, 4, 6, 8]
    assert wanted["setup"] == pytest.approx([x * PS for x in expected])
    assert wanted["hold"] == pytest.approx([x * PS for x in expected])


def test_refined_offsets_of_a_closed_bracket_are_empty():
    coarse = captures(retimer.row_grid((-10 * PS, 10 * PS), 2 * PS), 3 * PS)
    assert retimer.refined_offsets(coarse, 2 * PS) == {}


def test_pooled_rounds_give_the_fine_row_limit():
    coarse = captures(retimer.row_grid((-50 * PS, 50 * PS), 10 * PS), 5 * PS, rising_shift=-7 * PS)
    wanted = retimer.refined_offsets(coarse, 2 * PS)
    fine = captures(wanted["setup"], 5 * PS, rising_shift=-7 * PS)
    pooled = {key: coarse[key] + fine[key] for key in coarse}
    full = captures(retimer.row_grid((-50 * PS, 50 * PS), 2 * PS), 5 * PS, rising_shift=-7 * PS)
    # the worse edge is falling data, passing from 6 ps and read back at 9 ps
    assert retimer.flop_limits(pooled) == pytest.approx((9 * PS, 9 * PS))
    assert retimer.flop_limits(pooled) == pytest.approx(retimer.flop_limits(full))


def test_worse_edge_is_picked_in_either_order():
    nominals = retimer.row_grid((-20 * PS, 20 * PS), 2 * PS)
    early = retimer.flop_limits(captures(nominals, 4 * PS, rising_shift=-6 * PS))
    late = retimer.flop_limits(captures(nominals, 4 * PS, rising_shift=6 * PS))
    assert early == pytest.approx((7 * PS, 7 * PS))
    assert late == pytest.approx((13 * PS, 13 * PS))


def test_coarse_row_that_still_captures_fails():
    coarse = captures(retimer.row_grid((-50 * PS, 50 * PS), 10 * PS), -60 * PS)
    with pytest.raises(BenchError, match="widen the row"):
        retimer.refined_offsets(coarse, 2 * PS)


def test_coarse_row_that_never_captures_fails():
    coarse = captures(retimer.row_grid((-50 * PS, 50 * PS), 10 * PS), 60 * PS)
    with pytest.raises(BenchError):
        retimer.refined_offsets(coarse, 2 * PS)


# ---------------------------------------------------------------- corrector code
def test_bracket_codes_inside_the_upper_half():
    table = [(0, 0.37), (64, 0.47), (127, 0.60)]
    assert retimer.bracket_codes(table) == [80, 96, 112]
    assert retimer.bracket_codes(table[::-1]) == [80, 96, 112]


def test_bracket_codes_inside_the_lower_half():
    assert retimer.bracket_codes([(0, 0.45), (64, 0.52), (127, 0.60)]) == [16, 32, 48]


def test_pooled_codes_give_the_full_grid_code():
    duty = lambda code: 0.37 + 0.23 * (code / 127) ** 1.3
    full = dcc_sweep.code_for_half([(code, duty(code)) for code in dcc_sweep.CODES])
    ends = [(code, duty(code)) for code in retimer.CODE_ENDS]
    pooled = ends + [(code, duty(code)) for code in retimer.bracket_codes(ends)]
    assert dcc_sweep.code_for_half(pooled) == full


def test_codes_that_never_reach_half_fail():
    with pytest.raises(BenchError):
        retimer.bracket_codes([(0, 0.37), (64, 0.42), (127, 0.48)])


# ---------------------------------------------------------------- step repeats
def fake_ngspice(aborts_above, needs_gmin=False):
    """A stand-in for benchdeck.run_ngspice that aborts above a largest step.

    With needs_gmin its operating point fails while gmin stepping is off.
    """
    steps = []

    def run(deck, workdir, marker):
        text = Path(deck).read_text()
        tran = [line.split() for line in text.splitlines() if line.startswith(".tran")][0]
        step = float(tran[4])
        steps.append(step)
        name = Path(deck).stem
        if needs_gmin and "gminsteps=0" in text:
            (Path(workdir) / f"{name}.log").write_text(
                "Error: Transient op failed, timestep too small\n"
                "doAnalyses: TRAN:  Timestep too small; initial timepoint\n")
            raise benchdeck.BenchError("ngspice exited 1")
        if step > aborts_above:
            (Path(workdir) / f"{name}.log").write_text("doAnalyses: TRAN:  Timestep too small\n")
            raise measure.MeasureError("ngspice reported 1 failure line(s)")
        (Path(workdir) / f"{name}.log").write_text(marker + "\n")
        write_run(Path(workdir) / f"{name}.dat", [f"{k * 1e-12:e} 0.1 0.2" for k in range(11)])
    return run, steps


def test_aborted_run_is_repeated_with_half_the_step(tmp_path, monkeypatch):
    run, steps = fake_ngspice(aborts_above=1.5e-12)
    monkeypatch.setattr(retimer.benchdeck, "run_ngspice", run)
    data = retimer.run_deck({"workdir": tmp_path}, "run", ["* deck"],
                            {"launch": "v(a)", "clock0": "v(b)"}, 10e-12, 4e-12)
    assert steps == pytest.approx([4e-12, 2e-12, 1e-12])
    assert data["clock0"][0] == pytest.approx(0.2)


def test_abort_at_the_smallest_step_fails(tmp_path, monkeypatch):
    run, steps = fake_ngspice(aborts_above=0.5e-12)
    monkeypatch.setattr(retimer.benchdeck, "run_ngspice", run)
    with pytest.raises(measure.MeasureError):
        retimer.run_deck({"workdir": tmp_path}, "run", ["* deck"],
                         {"launch": "v(a)", "clock0": "v(b)"}, 10e-12, 2e-12)
    assert steps == pytest.approx([2e-12, 1e-12])


def test_failed_operating_point_is_repeated_with_the_default_steps(tmp_path, monkeypatch):
    run, steps = fake_ngspice(aborts_above=1.5e-12, needs_gmin=True)
    monkeypatch.setattr(retimer.benchdeck, "run_ngspice", run)
    retimer.run_deck({"workdir": tmp_path}, "run", ["* deck"],
                     {"launch": "v(a)", "clock0": "v(b)"}, 10e-12, 2e-12)
    # the step is halved only once the operating point holds
    assert steps == pytest.approx([2e-12, 2e-12, 1e-12])
    assert ".options" not in (tmp_path / "run.sp").read_text()


def test_operating_point_that_fails_both_ways_fails(tmp_path, monkeypatch):
    def run(deck, workdir, marker):
        (Path(workdir) / "run.log").write_text("Error: Transient op failed, timestep too small\n")
        raise benchdeck.BenchError("ngspice exited 1")
    monkeypatch.setattr(retimer.benchdeck, "run_ngspice", run)
    with pytest.raises(BenchError):
        retimer.run_deck({"workdir": tmp_path}, "run", ["* deck"],
                         {"launch": "v(a)"}, 10e-12, 2e-12)
    assert ".options" not in (tmp_path / "run.sp").read_text()


def test_runs_start_without_gmin_stepping(tmp_path, monkeypatch):
    run, _ = fake_ngspice(aborts_above=4e-12)
    monkeypatch.setattr(retimer.benchdeck, "run_ngspice", run)
    retimer.run_deck({"workdir": tmp_path}, "run", ["* deck"],
                     {"launch": "v(a)", "clock0": "v(b)"}, 10e-12, 2e-12)
    assert ".options klu gminsteps=0" in (tmp_path / "run.sp").read_text()
