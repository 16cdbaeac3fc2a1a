# ----------------------------------------------------------------------------
# test_block_runs.py  Measurements and parameter file of the block runs
# ----------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import block_runs as blocks  # noqa: E402
from block_runs import BlockError  # noqa: E402

VDD = 0.7
STEP = 0.25e-12


# ---------------------------------------------------------------- waveforms
def pulse(rise, fall, edge=10e-12, stop=600e-12, high=VDD):
    """Trapezoid whose crossings of high/2 lie exactly at rise and fall."""
    time = np.arange(0.0, stop, STEP)
    up = np.clip((time - rise) / edge + 0.5, 0, 1)
    down = np.clip((fall - time) / edge + 0.5, 0, 1)
    return time, high * np.minimum(up, down)


def exponential_step(start, tau, low, high, stop=300e-12):
    time = np.arange(0.0, stop, STEP)
    volts = np.where(time < start, low, high - (high - low) * np.exp(-(time - start) / tau))
    return time, volts


# ---------------------------------------------------------------- clock load
def edge_current(time, charge, centre, leak_before, leak_after, width=8e-12):
    bump = charge / (width * math.sqrt(2 * math.pi)) * np.exp(-0.5 * ((time - centre) / width) ** 2)
    return bump + np.where(time < centre, leak_before, leak_after)


def test_edge_charge_removes_leakage():
    time = np.arange(0.0, 400e-12, STEP)
    current = edge_current(time, 30e-15, 60e-12, 1e-6, -11e-6)
    charge = blocks.edge_charge(time, current, 10e-12, 230e-12, 60e-12)
    assert charge == pytest.approx(30e-15, rel=0.01)


def test_capacitance_from_both_edges():
    assert blocks.switched_capacitance(36e-15, -34e-15, 0.7) == pytest.approx(50e-15)


def test_capacitance_with_swapped_edges_fails():
    with pytest.raises(BlockError, match="wrong sign"):
        blocks.switched_capacitance(-36e-15, 34e-15, 0.7)


def test_edge_window_outside_the_run_fails():
    time = np.arange(0.0, 200e-12, STEP)
    with pytest.raises(BlockError):
        blocks.edge_charge(time, np.zeros_like(time), 10e-12, 300e-12, 60e-12)


# ---------------------------------------------------------------- corrector table
def test_table_is_exact_at_measured_codes_and_linear_between():
    measured = {0: 0.0, 4: 4e-12, 8: 9e-12, 127: 120e-12}
    table = blocks.added_high_table(measured)
    assert len(table) == 128
    assert table[4] == pytest.approx(4e-12)
    assert table[6] == pytest.approx(6.5e-12)
    assert table[127] == pytest.approx(120e-12)
    assert np.all(np.diff(table) > 0)


def test_table_refuses_a_backward_step():
    measured = {0: 0.0, 4: 4e-12, 8: 3.9e-12, 12: 12e-12, 127: 120e-12}
    with pytest.raises(BlockError, match="not monotonic from code 4 to 8"):
        blocks.added_high_table(measured)


def test_table_refuses_a_flat_step():
    measured = {0: 0.0, 4: 4e-12, 8: 4e-12, 127: 120e-12}
    with pytest.raises(BlockError, match="not monotonic"):
        blocks.added_high_table(measured)


def test_table_needs_both_ends_and_a_zero_origin():
    with pytest.raises(BlockError, match="include 0 and 127"):
        blocks.added_high_table({0: 0.0, 64: 50e-12})
    with pytest.raises(BlockError, match="not 0"):
        blocks.added_high_table({0: 1e-12, 127: 100e-12})


def test_largest_step_in_either_order():
    assert blocks.largest_step({0: 0.0, 4: 6e-12, 8: 9e-12, 127: 100e-12}) == pytest.approx(1.5e-12)
    assert blocks.largest_step({0: 0.0, 4: 3e-12, 8: 9e-12, 127: 100e-12}) == pytest.approx(1.5e-12)
    with pytest.raises(BlockError):
        blocks.largest_step({0: 0.0})


def test_code_for_half():
    table = np.arange(128) * 1e-12
    assert blocks.code_for_half(0.40, table, 500e-12) == (50, True)
    assert blocks.code_for_half(0.45, table, 500e-12) == (25, True)


def test_code_for_half_out_of_range_is_flagged():
    table = np.arange(128) * 0.5e-12
    code, inside = blocks.code_for_half(0.30, table, 500e-12)
    assert (code, inside) == (127, False)
    code, inside = blocks.code_for_half(0.55, table, 500e-12)
    assert (code, inside) == (0, False)


def test_corrector_sets_cover_the_measured_codes():
    codes = [code for codes in blocks.DCC_SETS[1:] for code in codes]
    assert blocks.DCC_SETS[0] == (0, 0, 0, 0)
    assert sorted(codes) == sorted(set(range(4, 125, 4)) | {127})
    assert all(len(codes) == 4 for codes in blocks.DCC_SETS)


def test_clock_source_gives_the_bench_duty():
    points = blocks.clock_source_points(0.7)
    times = [t for t, _ in points]
    # the inverter input falls for the phase's rise and rises for its fall
    fall_mid = (times[1] + times[2]) / 2
    rise_mid = (times[3] + times[4]) / 2
    assert rise_mid - fall_mid == pytest.approx(0.45 * 500e-12)
    assert points[0][1] == 0.7 and points[2][1] == 0.0


# ---------------------------------------------------------------- DAC levels
def test_inl_of_a_straight_line_is_zero():
    assert blocks.inl_lsb(np.linspace(-0.2, 0.2, 32)) == pytest.approx(0.0, abs=1e-9)


def test_inl_of_a_bow():
    codes = np.arange(32)
    lsb = 0.4 / 31
    levels = -0.2 + codes * lsb + 0.25 * lsb * np.sin(np.pi * codes / 31)
    assert blocks.inl_lsb(levels) == pytest.approx(0.25 * math.sin(math.pi * 15 / 31), rel=1e-6)


def test_inl_refuses_falling_or_garbled_levels():
    with pytest.raises(BlockError):
        blocks.inl_lsb(np.linspace(0.2, -0.2, 32))
    with pytest.raises(BlockError):
        blocks.inl_lsb([0.0, np.nan, 1.0])


# ---------------------------------------------------------------- near-end pole
@pytest.mark.parametrize("tau", [3e-12, 7e-12, 15e-12])
def test_pole_of_an_exponential_step(tau):
    time, volts = exponential_step(80e-12, tau, -0.21, 0.21)
    assert blocks.pole_tau(time, volts, -0.21, 0.21, 60e-12) == pytest.approx(tau, rel=0.02)


def test_pole_of_a_falling_step():
    time, volts = exponential_step(80e-12, 7e-12, 0.21, -0.21)
    assert blocks.pole_tau(time, volts, 0.21, -0.21, 60e-12) == pytest.approx(7e-12, rel=0.02)


def test_pole_of_a_step_that_stops_short_fails():
    time, volts = exponential_step(80e-12, 7e-12, 0.0, 0.3)
    with pytest.raises(BlockError, match="90 %"):
        blocks.pole_tau(time, volts, 0.0, 0.4, 60e-12)
    with pytest.raises(BlockError, match="too small"):
        blocks.pole_tau(time, volts, 0.0, 1e-9, 60e-12)


# ---------------------------------------------------------------- step normalisation
def test_step_is_referred_to_its_start_and_divided_by_the_near_step():
    time = np.arange(0.0, 2e-9, 1e-12)
    far = np.where(time < 500e-12, -0.2, -0.2 + 0.38 * (1 - np.exp(-(time - 500e-12) / 100e-12)))
    step = blocks.normalised_step(time, far, 100e-12, -0.2, 0.4, 1e-12, 1.5e-9)
    assert len(step) == 1500
    assert step[0] == pytest.approx(0.0)
    assert step[399] == pytest.approx(0.0)
    assert step[-1] == pytest.approx(0.95 * (1 - math.exp(-(1.599e-9 - 500e-12) / 100e-12)), rel=1e-6)


def test_step_past_the_end_or_of_no_size_fails():
    time = np.arange(0.0, 1e-9, 1e-12)
    with pytest.raises(BlockError, match="does not cover"):
        blocks.normalised_step(time, np.zeros_like(time), 100e-12, 0.0, 0.4, 1e-12, 1e-9)
    with pytest.raises(BlockError, match="too small"):
        blocks.normalised_step(time, np.zeros_like(time), 0.0, 0.0, 0.0, 1e-12, 0.5e-9)


def test_switching_instant_is_weighted():
    time = np.arange(0.0, 300e-12, STEP)
    gates = [pulse(80e-12, 250e-12, stop=300e-12)[1], pulse(90e-12, 250e-12, stop=300e-12)[1]]
    assert blocks.switching_instant(time, gates, [1, 3], VDD / 2) == pytest.approx(87.5e-12, abs=0.01e-12)
    assert blocks.switching_instant(time, gates[::-1], [1, 3], VDD / 2) == pytest.approx(82.5e-12, abs=0.01e-12)


def test_switching_instant_with_a_dead_gate_fails():
    time = np.arange(0.0, 300e-12, STEP)
    with pytest.raises(BlockError, match="never rises"):
        blocks.switching_instant(time, [np.zeros_like(time)], [1], VDD / 2)
    with pytest.raises(BlockError):
        blocks.switching_instant(time, [np.zeros_like(time)], [1, 2], VDD / 2)


# ---------------------------------------------------------------- far end from two runs
DT = 1e-12
NEAR_TAU = 20e-12
CHANNEL_TAU = 50e-12
CHANNEL_DELAY = 300e-12
CHANNEL_GAIN = 0.9
FAR_TOLERANCE = 2e-4                      # a one-sample shift moves the result by 1e-2


def single_pole(time, tau, delay=0.0, gain=1.0):
    age = np.maximum(np.asarray(time) - delay, 0.0)
    return gain * (1 - np.exp(-age / tau))


def two_pole(time):
    """Closed form of the near end's pole through the channel's delay and pole."""
    age = np.maximum(np.asarray(time) - CHANNEL_DELAY, 0.0)
    tail = (NEAR_TAU * np.exp(-age / NEAR_TAU) - CHANNEL_TAU * np.exp(-age / CHANNEL_TAU))
    return CHANNEL_GAIN * (1 - tail / (NEAR_TAU - CHANNEL_TAU))


def pole_pair(near_count=400, channel_count=2000):
    near = single_pole(np.arange(near_count) * DT, NEAR_TAU)
    channel = single_pole(np.arange(channel_count) * DT, CHANNEL_TAU, CHANNEL_DELAY, CHANNEL_GAIN)
    return near, channel


def test_far_step_of_two_poles():
    near, channel = pole_pair()
    far = blocks.far_step(near, channel, DT, DT)
    expected = two_pole(np.arange(channel.size) * DT)
    assert far.shape == expected.shape
    assert np.max(np.abs(far - expected)) < FAR_TOLERANCE
    assert far[-1] == pytest.approx(CHANNEL_GAIN, rel=1e-6)


def test_far_step_tolerance_sees_a_shift_or_a_factor():
    near, channel = pole_pair()
    far = blocks.far_step(near, channel, DT, DT)
    expected = two_pole(np.arange(channel.size) * DT)
    assert np.max(np.abs(far[1:] - expected[:-1])) > 10 * FAR_TOLERANCE
    assert np.max(np.abs(far[:-1] - expected[1:])) > 10 * FAR_TOLERANCE
    assert np.max(np.abs(2 * far - expected)) > 10 * FAR_TOLERANCE
    assert np.max(np.abs(far / 2 - expected)) > 10 * FAR_TOLERANCE


def test_far_step_with_swapped_inputs_misses_the_far_end():
    # The result has the channel's length, and the near end here ends before
    # the channel's delay.
    near, channel = pole_pair(near_count=250)
    assert np.max(np.abs(blocks.far_step(near, channel, DT, DT)
                         - two_pole(np.arange(channel.size) * DT))) < FAR_TOLERANCE
    swapped = blocks.far_step(channel, near, DT, DT)
    assert swapped.size == near.size
    assert np.all(swapped == 0)


def test_far_step_refuses_a_reversed_input():
    near, channel = pole_pair()
    with pytest.raises(BlockError, match="near-end step starts at"):
        blocks.far_step(near[::-1], channel, DT, DT)
    with pytest.raises(BlockError, match="channel step starts at"):
        blocks.far_step(near, channel[::-1], DT, DT)


@pytest.mark.parametrize("near, channel, match", [
    (None, [0.0, 1.0], "no near-end step"),
    ([0.0, 1.0], None, "no channel step"),
    ([], [0.0, 1.0], "two or more"),
    ([0.0, 1.0], [0.0], "two or more"),
    ([[0.0, 1.0], [0.0, 1.0]], [0.0, 1.0], "one row"),
    ([0.0, np.nan, 1.0], [0.0, 1.0], "not finite"),
    ([0.0, 1.0], [0.0, np.inf], "not finite"),
])
def test_far_step_refuses_a_garbled_input(near, channel, match):
    with pytest.raises(BlockError, match=match):
        blocks.far_step(near, channel, DT, DT)


def test_far_step_refuses_different_or_no_sample_steps():
    near, channel = pole_pair()
    with pytest.raises(BlockError, match="sampled every"):
        blocks.far_step(near, channel, DT, DT / 2)
    with pytest.raises(BlockError, match="positive"):
        blocks.far_step(near, channel, 0.0, 0.0)


# ---------------------------------------------------------------- step runs on stand-in data
def step_run_data(switch=80e-12, settle=1.0):
    """Near-end deck: gates that all rise at switch, and a pole from there."""
    time = np.arange(0.0, 1.1e-9, 0.25e-12)
    gates = np.clip((time - switch) / 10e-12 + 0.5, 0, 1) * VDD
    near = -0.2 + 0.4 * settle * single_pole(time, NEAR_TAU, switch)
    columns = [time, near] + [gates] * blocks.SLICES
    names = "time near " + " ".join(f"gate{k}" for k in range(blocks.SLICES))
    return names, np.column_stack(columns)


def channel_run_data():
    """Channel deck: a ramp over one sample, and a delayed pole from its middle."""
    time = np.arange(0.0, 6.6e-9, 0.5e-12)
    source = np.clip((time - blocks.CHANNEL_START) / blocks.CHANNEL_EDGE, 0, 1)
    origin = blocks.CHANNEL_START + blocks.CHANNEL_EDGE / 2
    far = single_pole(time, CHANNEL_TAU, origin + CHANNEL_DELAY, CHANNEL_GAIN)
    return "time source far", np.column_stack([time, source, far])


def fake_step_runs(monkeypatch, workdir, near_run):
    runs = {"model_step": near_run, "model_channel": channel_run_data()}

    def run_deck(env, name):
        header, table = runs[name]
        np.savetxt(workdir / f"{name}.dat", table, header=header, comments="")
        return 2.0
    monkeypatch.setattr(blocks, "run_deck", run_deck)
    return {"vdd": VDD, "workdir": workdir}


def test_measured_far_step_starts_at_the_switching_instant(monkeypatch, tmp_path):
    env = fake_step_runs(monkeypatch, tmp_path, step_run_data())
    found = blocks.measure_step(env, np.linspace(-0.2, 0.2, 32))
    assert found["switch_time"] == pytest.approx(80e-12, abs=1e-15)
    assert found["dac_tau"] == pytest.approx(NEAR_TAU, rel=0.01)
    assert found["step"].size == round(blocks.STEP_LENGTH / DT)
    expected = two_pole(np.arange(found["step"].size) * DT)
    assert np.max(np.abs(found["step"] - expected)) < FAR_TOLERANCE
    assert (found["cpu_step"], found["cpu_channel"]) == (2.0, 2.0)


def test_near_end_that_has_not_settled_fails(monkeypatch, tmp_path):
    env = fake_step_runs(monkeypatch, tmp_path, step_run_data(settle=0.99))
    with pytest.raises(BlockError, match="not settled"):
        blocks.measure_step(env, np.linspace(-0.2, 0.2, 32))


def test_late_switching_outruns_the_channel_step(monkeypatch, tmp_path):
    env = fake_step_runs(monkeypatch, tmp_path, step_run_data(switch=200e-12))
    with pytest.raises(BlockError, match="short of the far-end step"):
        blocks.measure_step(env, np.linspace(-0.2, 0.2, 32))


# ---------------------------------------------------------------- supply ripple
@pytest.mark.parametrize("gain", [0.8, -0.5])
def test_in_phase_gain(gain):
    time = np.arange(0.0, 20e-9, 5e-12)
    omega = 2 * math.pi * 200e6
    signal = 0.21 * (1 + gain * 0.0175 * np.sin(omega * time) + 0.15 * 0.0175 * np.cos(omega * time))
    signal += 0.002 * np.exp(-time / 2.5e-9)
    in_phase, quadrature = blocks.in_phase_gain(time, signal, 200e6, 0.0175, 10e-9)
    assert in_phase == pytest.approx(gain, abs=0.01)
    assert quadrature == pytest.approx(0.15, abs=0.01)


def test_in_phase_gain_needs_a_whole_period():
    time = np.arange(0.0, 12e-9, 5e-12)
    with pytest.raises(BlockError, match="less than one"):
        blocks.in_phase_gain(time, np.ones_like(time), 200e6, 0.0175, 10e-9)


def test_edge_shift_per_volt():
    low = [[100e-12, 600e-12], [200e-12]]
    high = [[95e-12, 595e-12], [197e-12]]
    assert blocks.edge_shift(low, high, 0.035, 1e-9) == pytest.approx(-13e-12 / 3 / 0.035)
    assert blocks.edge_shift(high, low, 0.035, 1e-9) == pytest.approx(13e-12 / 3 / 0.035)


def test_edge_shift_skips_late_edges_and_needs_partners():
    low = [[100e-12, 630e-12]]
    high = [[95e-12]]
    assert blocks.edge_shift(low, high, 0.035, 600e-12) == pytest.approx(-5e-12 / 0.035)
    with pytest.raises(BlockError, match="no partner"):
        blocks.edge_shift(low, high, 0.035, 700e-12)
    with pytest.raises(BlockError, match="different nets"):
        blocks.edge_shift(low, high + high, 0.035, 700e-12)


# ---------------------------------------------------------------- parameter file
def block_parameters():
    return {
        "vdd": 0.7,
        "input_duty": [0.36, 0.36, 0.36, 0.361],
        "dcc_added_high": np.arange(128) * 0.8e-12,
        "dac_level": np.linspace(-0.2, 0.2, 32),
        "dac_tau": 7e-12,
        "step_dt": 1e-12,
        "step": np.linspace(0.0, 0.95, 50),
        "ripple_amp": 0.0175,
        "ripple_freq": 200e6,
        "ripple_kt_open": -4e-11,
        "ripple_kt_close": -6e-11,
        "ripple_ki": 0.5,
        "near_step": np.ones(1000),
    }


COMPARATOR = {"sense_tau": 5e-9, "cmp_trip0": [0.001, -0.002, 0.0, 0.003],
              "cmp_trip1": [0.0, 0.0, 0.001, -0.001]}


def read_back(path):
    values = {}
    for line in Path(path).read_text().splitlines():
        line = line.split("#")[0].split()
        if line:
            values[line[0]] = [float(word) for word in line[1:]]
    return values


def test_parameter_file_holds_every_key(tmp_path):
    path = blocks.write_parameters(tmp_path / "model.params", block_parameters(), COMPARATOR)
    values = read_back(path)
    assert list(values) == list(blocks.PARAMETER_COUNTS)
    assert len(values["dcc_added_high"]) == 128
    assert len(values["dac_level"]) == 32
    assert len(values["step"]) == 50
    assert values["ripple_kt_open"] == [-4e-11]
    assert values["ripple_kt_close"] == [-6e-11]
    assert values["cmp_trip0"][1] == -0.002


def test_comparator_from_a_function(tmp_path):
    path = blocks.write_parameters(tmp_path / "model.params", block_parameters(),
                                   lambda given: {**COMPARATOR, "sense_tau": given["dac_tau"] * 1000})
    assert read_back(path)["sense_tau"] == [pytest.approx(7e-9)]


@pytest.mark.parametrize("key", ["sense_tau", "cmp_trip1"])
def test_missing_comparator_key_writes_nothing(tmp_path, key):
    comparator = {name: value for name, value in COMPARATOR.items() if name != key}
    path = tmp_path / "model.params"
    with pytest.raises(BlockError, match=f"missing parameter {key}"):
        blocks.write_parameters(path, block_parameters(), comparator)
    assert not path.exists()


@pytest.mark.parametrize("key", ["dac_tau", "step", "vdd", "ripple_ki"])
def test_missing_block_key_writes_nothing(tmp_path, key):
    given = block_parameters()
    del given[key]
    path = tmp_path / "model.params"
    with pytest.raises(BlockError, match="missing"):
        blocks.write_parameters(path, given, COMPARATOR)
    assert not path.exists()


def test_short_list_is_refused(tmp_path):
    given = block_parameters()
    given["dcc_added_high"] = given["dcc_added_high"][:127]
    with pytest.raises(BlockError, match="128 values, not 127"):
        blocks.write_parameters(tmp_path / "model.params", given, COMPARATOR)
    given = block_parameters()
    given["step"] = [0.5]
    with pytest.raises(BlockError, match="two or more"):
        blocks.write_parameters(tmp_path / "model.params", given, COMPARATOR)


def test_value_that_is_not_finite_is_refused(tmp_path):
    given = block_parameters()
    given["dac_level"] = np.linspace(-0.2, 0.2, 32)
    given["dac_level"][3] = np.nan
    path = tmp_path / "model.params"
    with pytest.raises(BlockError, match="not finite"):
        blocks.write_parameters(path, given, COMPARATOR)
    assert not path.exists()


def test_key_given_twice_or_unknown_is_refused(tmp_path):
    with pytest.raises(BlockError, match="given twice: dac_tau"):
        blocks.write_parameters(tmp_path / "a", block_parameters(), {**COMPARATOR, "dac_tau": 1e-12})
    with pytest.raises(BlockError, match="unknown parameter cmp_trip2"):
        blocks.write_parameters(tmp_path / "b", block_parameters(), {**COMPARATOR, "cmp_trip2": [0] * 4})
    with pytest.raises(BlockError, match="no comparator"):
        blocks.write_parameters(tmp_path / "c", block_parameters(), lambda given: None)


def test_figures_of_a_block_run():
    given = block_parameters()
    given.update({"dac_level": np.linspace(-0.2, 0.2, 32), "channel_step": np.full(10, 0.9972),
                  "step": np.concatenate((np.zeros(100), np.full(100, 0.9))),
                  "dcc_measured": {0: 0.0, 4: 4e-12, 127: 100e-12}, "dcc_code_for_half": 70,
                  "dcc_half_in_range": True, "ripple_kt_open": 1e-11, "ripple_kt_close": -9e-11,
                  "ripple_ki_quadrature": 0.1, "phase_load": 55e-15, "cpu_load": 4.0,
                  "cpu_dac": 7.0, "cpu_step": 30.0, "cpu_channel": 0.6, "cpu_dcc": 70.0,
                  "cpu_ripple": 35.0})
    shown = blocks.figures(given)
    assert shown["dac_full_scale_mv"] == "400.000"
    assert shown["step_delay_ps"] == "99.5"
    assert shown["channel_final"] == "0.9972"
    assert shown["cpu_seconds_channel"] == "0.6"
    assert shown["ripple_kt_open_ps_per_mv"] == "0.01000"
    assert shown["ripple_kt_close_ps_per_mv"] == "-0.09000"
    assert shown["ripple_ki_pct_per_mv"] == "0.05000"
    assert shown["dcc_step_max_ps"] == "1.000"
