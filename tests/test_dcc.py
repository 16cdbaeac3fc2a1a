# ----------------------------------------------------------------------------
# test_dcc.py  Corrector table, seed fits and window reads of the dcc bench
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "tools"))
import dcc  # noqa: E402
import measure  # noqa: E402
from benchdeck import BenchError  # noqa: E402

VDD = 0.7
PS = 1e-12
PERIOD = dcc.PERIOD
STEP = 0.75 * PS                   # added high time a code of the synthetic corrector


# ---------------------------------------------------------------- synthetic corrector
def corrector_duty(base, gains=(1.0,) * 4, seeds=(), seed_offsets=None):
    """Duty of every copy of the duty run for a straight corrector of STEP a code."""
    duty = {}
    for index, codes in enumerate(dcc.NOMINAL_SETS):
        for phase, code in enumerate(codes):
            duty[(f"nominal{index}", phase)] = base[phase] + code * STEP / PERIOD
    for seed in seeds:
        for code in dcc.SEED_CODES:
            for phase in range(4):
                duty[(f"seed{seed:02d}_{code}", phase)] = (seed_offsets[phase]
                                                           + gains[phase] * code * STEP / PERIOD)
    return duty


def straight_table():
    return np.arange(128) * STEP


# ---------------------------------------------------------------- table and step
def test_nominal_table_is_referred_to_each_phase_code_0():
    table, measured, base = dcc.nominal_table(corrector_duty([0.37, 0.372, 0.371, 0.369]))
    assert table == pytest.approx(straight_table(), abs=1e-16)
    assert base == pytest.approx([0.37, 0.372, 0.371, 0.369])
    assert measured[127] == pytest.approx(127 * STEP)


def test_worst_step_finds_a_carry_in_either_order():
    measured = {0: 0.0, 7: 7 * STEP, 8: 8 * STEP + 1.5 * PS, 16: 16 * STEP + 1.5 * PS}
    step, code = dcc.worst_step(measured)
    assert step == pytest.approx(STEP + 1.5 * PS)
    assert code == 7
    measured = {0: 0.0, 7: 7 * STEP + 1.0 * PS, 8: 8 * STEP + 1.0 * PS, 16: 16 * STEP + 1.0 * PS}
    step, code = dcc.worst_step(measured)
    assert step == pytest.approx((7 * STEP + 1.0 * PS) / 7)
    assert code == 0


def test_a_code_measured_twice_fails():
    duty = corrector_duty([0.37] * 4)
    sets = list(dcc.NOMINAL_SETS)
    try:
        dcc.NOMINAL_SETS = sets + [(8, 9, 10, 11)]
        duty.update({("nominal9", phase): 0.4 for phase in range(4)})
        with pytest.raises(BenchError, match="twice"):
            dcc.nominal_table(duty)
    finally:
        dcc.NOMINAL_SETS = sets


def test_a_missing_copy_fails():
    duty = corrector_duty([0.37] * 4)
    del duty[("nominal3", 2)]
    with pytest.raises(KeyError):
        dcc.nominal_table(duty)


# ---------------------------------------------------------------- codes and headroom
def test_code_at_interpolates_and_continues_past_the_ends():
    table = straight_table()
    assert dcc.code_at(table, 30 * STEP + 0.5 * STEP) == pytest.approx(30.5)
    assert dcc.code_at(table, 130 * STEP) == pytest.approx(130)
    assert dcc.code_at(table, -4 * STEP) == pytest.approx(-4)


def test_code_at_refuses_a_table_that_falls():
    table = straight_table()
    table[40] = table[38]
    with pytest.raises(BenchError):
        dcc.code_at(table, 10 * STEP)


def test_headroom_of_a_short_and_a_long_input():
    table = straight_table()
    # 42 %: 0.5 - 0.37 + 0.03 of 500 ps is 80 ps, code 106.7, 20.3 codes below 127
    assert dcc.headroom(table, 0.37, 0.42) == pytest.approx(127 - 80 * PS / STEP)
    # 56 %: 0.5 - 0.37 - 0.11 of 500 ps is 10 ps, code 13.3 above 0
    assert dcc.headroom(table, 0.37, 0.56) == pytest.approx(10 * PS / STEP)
    # a corrector too short for 42 % reads a negative headroom
    assert dcc.headroom(table / 2, 0.37, 0.42) < 0


# ---------------------------------------------------------------- seeds
def test_seed_fit_recovers_offset_and_gain_with_the_load_bias():
    offsets, gains = [0.371, 0.368, 0.3735, 0.37], [1.0, 1.02, 0.98, 1.01]
    duty = corrector_duty([0.37] * 4, gains, [3], offsets)
    bias = [-1.0 * PS, 0.0, 0.5 * PS, -0.25 * PS]
    fits = dcc.seed_fit(duty, 3, straight_table(), bias)
    for (offset, gain), expected, expected_gain, moved in zip(fits, offsets, gains, bias):
        assert offset == pytest.approx(expected + moved / PERIOD, abs=1e-9)
        assert gain == pytest.approx(expected_gain, rel=1e-9)


def test_seed_corrector_crosses_half_where_each_phase_does():
    fits = [(0.371, 1.0), (0.368, 1.02), (0.3735, 0.98), (0.37, 1.01)]
    table = straight_table()
    inputs, seed_table, halves = dcc.seed_corrector(fits, table)
    mean_gain = np.mean([gain for _, gain in fits])
    assert seed_table == pytest.approx(mean_gain * table)
    for (offset, gain), duty, half in zip(fits, inputs, halves):
        assert half == pytest.approx((0.5 - offset) * PERIOD / gain / STEP)
        model_duty = duty + np.interp(half, np.arange(128), seed_table) / PERIOD
        assert model_duty == pytest.approx(0.5, abs=1e-9)


def test_a_seed_whose_duty_falls_with_the_code_fails():
    duty = corrector_duty([0.37] * 4, (1.0, -1.0, 1.0, 1.0), [2], [0.37] * 4)
    with pytest.raises(BenchError, match="falls"):
        dcc.seed_fit(duty, 2, straight_table(), [0.0] * 4)


def test_load_bias_is_windows_less_duty_run():
    table = straight_table()
    highs = {phase: (0.37 + 80 * STEP / PERIOD) * PERIOD + shift
             for phase, shift in enumerate([-1 * PS, 0.0, 0.4 * PS, -0.2 * PS])}
    bias = dcc.load_bias(highs, [0.37] * 4, table, 80)
    assert bias == pytest.approx([-1 * PS, 0.0, 0.4 * PS, -0.2 * PS], abs=1e-18)


def test_worst_seed_takes_the_largest_spread_in_either_order():
    assert dcc.worst_seed({1: 3e-12, 2: 5e-12, 3: 4e-12}) == 2
    assert dcc.worst_seed({1: 5e-12, 2: 3e-12, 3: 4e-12}) == 1
    assert dcc.worst_seed({4: 5e-12, 2: 5e-12}) == 2
    with pytest.raises(BenchError):
        dcc.worst_seed({})


# ---------------------------------------------------------------- sources
def test_phase_source_crosses_half_supply_at_its_edges():
    points = dcc.phase_points(VDD, 1.2e-9, 315e-12)
    time = np.array([t for t, _ in points])
    volts = np.array([v for _, v in points])
    assert volts[0] == pytest.approx(VDD)            # rose at -185 ps, high for 225 ps
    widths = measure.ui_widths(time, [volts], VDD / 2, 0.0, 1.2e-9)[0]
    assert widths == pytest.approx([225 * PS, 225 * PS], abs=1e-15)
    rises = time[1:][(volts[1:] >= VDD / 2) & (volts[:-1] < VDD / 2)]
    assert rises[0] == pytest.approx(315 * PS + dcc.SOURCE_EDGE / 2)


def test_a_phase_edge_at_the_start_fails():
    with pytest.raises(BenchError, match="too close"):
        dcc.phase_points(VDD, 1e-9, 5e-12)


# ---------------------------------------------------------------- window reads
def pulses(rises, widths, stop=1.1e-9, step=0.5 * PS, edge=8 * PS):
    time = np.arange(0.0, stop, step)
    volts = np.zeros_like(time)
    for rise, width in zip(rises, widths):
        up = np.clip((time - rise) / edge + 0.5, 0, 1)
        down = np.clip((rise + width - time) / edge + 0.5, 0, 1)
        volts = np.maximum(volts, VDD * np.minimum(up, down))
    return time, volts


def window_data(widths, stop=dcc.WINDOW_STOP):
    """Gates that pulse at 150 ps and 650 ps, the first pulse 2 ps short, and periodic phases."""
    data = {}
    for index, name in enumerate(dcc.gate_nets()):
        time, data[name] = pulses([150 * PS, 650 * PS], [123 * PS, widths[index]], stop)
    for phase in range(4):
        rise = 400 * PS + phase * 125 * PS
        time, data[f"ph{phase}"] = pulses([rise - PERIOD, rise], [248 * PS + phase * PS] * 2, stop)
    data["time"] = time
    return data


def test_windows_are_read_in_the_period_after_the_read_time():
    widths = 125 * PS + np.linspace(-2, 3, 48) * PS
    found = dcc.window_widths(window_data(widths), VDD / 2)
    assert [found[name] for name in dcc.gate_nets()] == pytest.approx(widths, abs=0.02 * PS)
    assert measure.ui_spread(list(found.values())) == pytest.approx(5 * PS, abs=0.05 * PS)


def test_phase_high_times_are_read_after_the_read_time():
    # ph2 and ph3 fall in the period before they rise in it
    highs = dcc.phase_highs(window_data(np.full(48, 125 * PS)), VDD)
    assert [highs[phase] for phase in range(4)] == pytest.approx(
        [248 * PS, 249 * PS, 250 * PS, 251 * PS], abs=0.02 * PS)


def test_nominal_high_times_are_read_on_whole_pulses():
    # each phase pulse before the read time is 3 ps shorter, which only the folded read sees
    data = window_data(np.full(48, 125 * PS), stop=dcc.NOMINAL_STOP)
    for phase in range(4):
        rise = 400 * PS + phase * 125 * PS
        data[f"ph{phase}"] = pulses([rise - PERIOD, rise], [245 * PS + phase * PS,
                                                            248 * PS + phase * PS],
                                    dcc.NOMINAL_STOP)[1]
    whole = dcc.whole_phase_highs(data, VDD)
    folded = dcc.phase_highs(data, VDD)
    assert [whole[phase] for phase in range(4)] == pytest.approx(
        [248 * PS, 249 * PS, 250 * PS, 251 * PS], abs=0.02 * PS)
    assert [folded[phase] for phase in range(4)] == pytest.approx(
        [248 * PS, 249 * PS, 247 * PS, 248 * PS], abs=0.02 * PS)


def test_a_windows_run_shorter_than_a_period_after_the_read_time_fails():
    data = window_data(np.full(48, 125 * PS), stop=dcc.WINDOW_READ + PERIOD - 20 * PS)
    with pytest.raises(measure.MeasureError, match="period"):
        dcc.window_widths(data, VDD / 2)


def test_a_gate_with_two_pulses_in_the_period_fails():
    data = window_data(np.full(48, 125 * PS))
    data["sn2_1"] = pulses([400 * PS, 650 * PS], [60 * PS, 125 * PS], dcc.WINDOW_STOP)[1]
    with pytest.raises(measure.MeasureError, match="sn2_1"):
        dcc.window_widths(data, VDD / 2)


def test_a_gate_without_a_pulse_fails():
    data = window_data(np.full(48, 125 * PS))
    data["sp3_2"] = np.zeros_like(data["time"])
    with pytest.raises(measure.MeasureError, match="sp3_2"):
        dcc.window_widths(data, VDD / 2)


def test_lane_change_is_the_mean_over_the_lane_gates():
    reference = {name: 125 * PS for name in dcc.gate_nets()}
    skewed = dict(reference)
    for name in dcc.gate_nets():
        if name.endswith("_1"):
            skewed[name] = 120 * PS
        if name.endswith("_2"):
            skewed[name] = 130 * PS
    assert dcc.lane_change(skewed, reference, 1) == pytest.approx(-5 * PS)
    assert dcc.lane_change(skewed, reference, 2) == pytest.approx(5 * PS)
    del skewed["sn4_1"]
    with pytest.raises(BenchError):
        dcc.lane_change(skewed, reference, 1)


# ---------------------------------------------------------------- comparator log
def test_raw_outputs_follow_the_chop_state():
    log = "\n".join([
        "trip_step 0 0 0 0.36 0.34 0.7",        # +20 mV, chop 0: raw high
        "trip_step 0 1 0 0.35 0.35 0.0",
        "trip_step 0 0 1 0.37 0.33 0.69",       # +40 mV
        "trip_step 1 0 0 0.36 0.34 0.0",        # +20 mV, chop 1: raw low
        "trip_step 1 1 0 0.345 0.355 0.7",
        "trip_step 1 0 1 0.37 0.33 0.01",
    ])
    assert dcc.raw_outputs(log, VDD) == pytest.approx((0.69, 0.01))


def test_raw_outputs_need_both_chop_states():
    with pytest.raises(BenchError, match="chop"):
        dcc.raw_outputs("trip_step 0 0 0 0.36 0.34 0.7\n", VDD)


# ---------------------------------------------------------------- part text
def test_subcircuits_are_picked_by_name_and_a_missing_one_fails():
    text = ".subckt clocks a b\nNa a b 0 0 nmos_slvt nfin=8\n.ends clocks\n" \
           ".subckt pulses a\nNb a a 0 0 nmos_slvt nfin=8\n.ends pulses\n"
    assert dcc._subckts(text, ["pulses"]) == ".subckt pulses a\nNb a a 0 0 nmos_slvt nfin=8\n.ends pulses"
    with pytest.raises(BenchError, match="senses"):
        dcc._subckts(text, ["clocks", "senses"])


# ---------------------------------------------------------------- runs
def test_an_aborted_run_is_run_once_more_at_the_fallback_step(monkeypatch, tmp_path):
    written, calls = [], []

    def fake_run(deck, folder, marker):
        calls.append(marker)
        if len(calls) == 1:
            (tmp_path / "dcc_windows.log").write_text("doAnalyses: TRAN:  Timestep too small\n")
            raise BenchError("ngspice exited 1")
        (tmp_path / "dcc_windows.log").write_text("dcc_windows_done\n")
        return "done"

    monkeypatch.setattr(dcc.benchdeck, "run_ngspice", fake_run)
    text, _, step = dcc.run_deck({}, tmp_path, "dcc_windows", written.append)
    assert (text, step) == ("done", dcc.FALLBACK_STEP)
    assert written == [dcc.MAX_STEP, dcc.FALLBACK_STEP]
    assert calls == ["dcc_windows_done"] * 2


def test_a_second_abort_or_another_error_fails(monkeypatch, tmp_path):
    def aborts(deck, folder, marker):
        (tmp_path / "dcc_windows.log").write_text("Timestep too small\n")
        raise measure.MeasureError("ngspice reported 1 failure line(s)")

    monkeypatch.setattr(dcc.benchdeck, "run_ngspice", aborts)
    with pytest.raises(measure.MeasureError):
        dcc.run_deck({}, tmp_path, "dcc_windows", lambda step: None)

    def fails(deck, folder, marker):
        (tmp_path / "dcc_windows.log").write_text("no end\n")
        raise measure.MeasureError("the run did not reach its end marker")

    written = []
    monkeypatch.setattr(dcc.benchdeck, "run_ngspice", fails)
    with pytest.raises(measure.MeasureError, match="end marker"):
        dcc.run_deck({}, tmp_path, "dcc_windows", written.append)
    assert written == [dcc.MAX_STEP]


# ---------------------------------------------------------------- model parameters
def test_seed_parameters_carry_the_seed_trips_and_the_stand_in_dac(tmp_path):
    table = straight_table()
    corrector = ([0.44, 0.45, 0.46, 0.47], table, [80.0] * 4)
    trips = {(3, phase): (0.001 * (phase + 1), -0.002 * (phase + 1)) for phase in range(4)}
    path = dcc.seed_parameters(tmp_path / "params.txt", {"vdd": VDD, "corner": "tt"}, corrector,
                               trips, {"sense_tau": 2e-9}, 3)
    lines = {line.split()[0]: line.split()[1:] for line in path.read_text().splitlines()
             if not line.startswith("#")}
    assert [float(value) for value in lines["cmp_trip0"]] == pytest.approx([0.001, 0.002, 0.003, 0.004])
    assert [float(value) for value in lines["cmp_trip1"]] == pytest.approx([-0.002, -0.004, -0.006, -0.008])
    assert [float(value) for value in lines["input_duty"]] == pytest.approx([0.44, 0.45, 0.46, 0.47])
    assert len(lines["dac_level"]) == 32 and float(lines["ripple_amp"][0]) == 0.0


def test_seed_parameters_without_a_trip_of_the_seed_fail(tmp_path):
    trips = {(3, phase): (0.001, -0.001) for phase in range(3)}
    with pytest.raises(KeyError):
        dcc.seed_parameters(tmp_path / "params.txt", {"vdd": VDD, "corner": "tt"},
                            ([0.45] * 4, straight_table(), [80.0] * 4), trips,
                            {"sense_tau": 2e-9}, 3)
