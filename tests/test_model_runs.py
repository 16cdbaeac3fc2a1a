# ----------------------------------------------------------------------------
# test_model_runs.py  Taps, bring-up figure and logic stream of model training
# ----------------------------------------------------------------------------
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import comparator_runs  # noqa: E402
import measure  # noqa: E402
import model_params  # noqa: E402
import model_runs  # noqa: E402
import stimulus  # noqa: E402
from model_runs import ModelBenchError  # noqa: E402

CASE = ROOT / "tests" / "cases" / "model_params.txt"
UI = 125e-12
DT = 1e-12


# ---------------------------------------------------------------- taps
def staircase_step(cursors, lead=5, length=30):
    """Step whose one-UI pulse is cursors[k] at UI k + lead and linear between UIs."""
    knots = np.concatenate([np.zeros(lead), cursors, np.zeros(length)])
    edges = np.cumsum(knots)
    per_ui = int(round(UI / DT))
    grid = np.arange(len(edges) * per_ui) * DT
    return np.interp(grid, np.arange(len(edges)) * UI, edges)


@pytest.mark.parametrize("cursors", [(0.08, 0.62, 0.24, 0.06), (0.24, 0.62, 0.08, 0.06)])
def test_pulse_cursors_of_a_known_pulse(cursors):
    found = model_runs.pulse_cursors(staircase_step(cursors), DT)
    assert found == pytest.approx(cursors, abs=1e-9)


def test_first_taps_follow_the_heavier_side():
    post_heavy, _ = model_runs.first_taps({"step": staircase_step((0.08, 0.62, 0.24, 0.06)), "step_dt": DT})
    pre_heavy, _ = model_runs.first_taps({"step": staircase_step((0.24, 0.62, 0.08, 0.06)), "step_dt": DT})
    assert post_heavy == stimulus.quantise_taps(stimulus.ffe_taps((0.08, 0.62, 0.24, 0.06)))
    assert post_heavy[2] < post_heavy[0] < 0
    assert pre_heavy[0] < pre_heavy[2]
    assert pre_heavy[0] < -20 and -20 < post_heavy[0] < 0
    assert sum(abs(tap) for tap in post_heavy) <= 128


def test_pulse_cursors_refuse_a_short_or_broken_step():
    with pytest.raises(ModelBenchError):
        model_runs.pulse_cursors(np.ones(300), DT)
    with pytest.raises(ModelBenchError):
        model_runs.pulse_cursors(staircase_step((0.1, 0.6, 0.2, 0.1)), 0.3e-12)
    step = staircase_step((0.1, 0.6, 0.2, 0.1))
    step[700] = np.nan
    with pytest.raises(ModelBenchError):
        model_runs.pulse_cursors(step, DT)
    with pytest.raises(ModelBenchError, match="no positive peak"):
        model_runs.pulse_cursors(-staircase_step((0.1, 0.6, 0.2, 0.1)), DT)


def test_nearby_taps_keep_the_tap_sum():
    sets = model_runs.nearby_taps((-10, 88, -30))
    assert sets[0] == (-10, 88, -30)
    assert len(sets) == len(model_runs.TAP_OFFSETS)
    assert (-10, 84, -34) in sets and (-10, 92, -26) in sets
    assert (-12, 86, -30) in sets and (-8, 90, -30) in sets
    assert all(sum(abs(tap) for tap in taps) == 128 for taps in sets)


def test_nearby_taps_hold_main_to_127():
    sets = model_runs.nearby_taps((0, 127, 0))
    assert all(taps[1] <= 127 for taps in sets)
    assert (0, 123, -4) in sets and (0, 123, 4) in sets


def test_best_taps_in_both_orders():
    low = ((-8, 90, -30), {"height_min": 0.021})
    high = ((-10, 86, -32), {"height_min": 0.034})
    assert model_runs.best_taps([low, high])[0] == high[0]
    assert model_runs.best_taps([high, low])[0] == high[0]
    closed = ((0, 127, 0), {"height_min": -0.005})
    assert model_runs.best_taps([closed, low])[0] == low[0]


def test_best_taps_refuse_no_or_broken_eyes():
    with pytest.raises(ModelBenchError):
        model_runs.best_taps([])
    with pytest.raises(ModelBenchError):
        model_runs.best_taps([((0, 127, 0), {"height_min": float("nan")})])


# ---------------------------------------------------------------- bring-up figure
def test_bringup_figure_when_done():
    assert model_runs.bringup_word_clocks(1, 0, 0, 273) == 273


@pytest.mark.parametrize("done, fail, flags, time", [
    (0, 1, 0b0100, 130),      # a loop ended flagged
    (0, 1, 0b1111, 140),      # every loop flagged
    (0, 1, 0, 8192),          # time-out
    (0, 0, 0, 8192),          # neither: the bench waited past the time-out
    (1, 0, 0b0001, 273),      # done with a flag still counts as flagged
])
def test_bringup_figure_reads_the_timeout(done, fail, flags, time):
    assert model_runs.bringup_word_clocks(done, fail, flags, time) == 8192


@pytest.mark.parametrize("done, fail, flags, time", [
    (1, 1, 0, 273),
    (1, 0, 0, 0),
    (1, 0, 0, 8192),
    (2, 0, 0, 273),
    (0, 1, 16, 130),
])
def test_bringup_figure_refuses_contradictions(done, fail, flags, time):
    with pytest.raises(ModelBenchError):
        model_runs.bringup_word_clocks(done, fail, flags, time)


# ---------------------------------------------------------------- testbench output
def test_read_figures_refuses_missing_and_repeated_names():
    text = "done = 1\nfail = 0\nflags = 0\n"
    assert model_runs.read_figures(text, ["done", "fail"], "case") == {"done": 1, "fail": 0, "flags": 0}
    with pytest.raises(ModelBenchError, match="printed no bringup_time"):
        model_runs.read_figures(text, ["done", "bringup_time"], "case")
    with pytest.raises(ModelBenchError, match="twice"):
        model_runs.read_figures(text + "done = 0\n", ["done"], "case")
    with pytest.raises(ModelBenchError, match="printed no done"):
        model_runs.read_figures("done = x\n", ["done"], "case")


def test_read_stream(tmp_path):
    path = tmp_path / "stream.hex"
    path.write_text("0ff000\n123abc\n")
    assert model_runs.read_stream(path, 2) == [0x0FF000, 0x123ABC]


@pytest.mark.parametrize("text", ["0ff000\n", "0ff000\n0ff000\n0ff000\n", "0ff000\n0fxx00\n",
                                  "0ff000\nzzzzzz\n", "0ff000\n0ff0001\n", "", "0ff000 12\n"])
def test_read_stream_refuses_a_garbled_file(tmp_path, text):
    path = tmp_path / "stream.hex"
    path.write_text(text)
    with pytest.raises(ModelBenchError):
        model_runs.read_stream(path, 2)


def test_read_stream_refuses_a_missing_file(tmp_path):
    with pytest.raises(ModelBenchError, match="no stream file"):
        model_runs.read_stream(tmp_path / "absent.hex", 2)


def test_symbol_slot_follows_the_retimer_latency():
    edge = model_runs.FIRST_EDGE_TIME
    frame = 11
    assert model_runs.symbol_slot(edge, 0, 3) == 4 * frame + 8
    assert model_runs.symbol_slot(edge, 2, 3) == 4 * frame + 6
    assert model_runs.symbol_slot(edge, 0, 1) == 4 * frame + 4
    assert model_runs.symbol_slot(edge, 0, 0) == 4 * frame + 8
    with pytest.raises(ModelBenchError):
        model_runs.symbol_slot(edge + 1e-12, 0, 3)


# ---------------------------------------------------------------- logic on the model
@pytest.fixture(scope="module")
def image(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH, so the logic cannot be run")
    return model_runs.compile_testbench(tmp_path_factory.mktemp("icarus"))


@pytest.mark.parametrize("psel, levels, taps", [
    (3, (1, 11, 21, 31), (-10, 88, -30)),
    (0, (2, 12, 20, 29), (-6, 100, -22)),
])
def test_logic_stream_against_the_reference(image, tmp_path, psel, levels, taps):
    cycles = 40
    stream = model_runs.logic_stream(tmp_path, CASE, taps, psel, cycles, levels, (3, 40, 77, 120),
                                     image=image)
    assert stream.first_cycle == model_runs.FORCED_EDGE - model_runs.D_EDGE
    assert stream.codes == (3, 40, 77, 120)
    # code 3 adds 0.9 ps to a 50 % phase
    assert stream.shortest_window == pytest.approx(1.0072)
    bits = stimulus.prbs7(8 * (stream.first_cycle + cycles + 2))
    expected = stimulus.logic_d(bits, psel, levels, taps)
    assert stream.frames == expected[stream.first_cycle:stream.first_cycle + cycles]
    assert stream.frames != expected[stream.first_cycle + 1:stream.first_cycle + cycles + 1]


def test_logic_stream_refuses_bad_settings(image, tmp_path):
    with pytest.raises(ModelBenchError):
        model_runs.logic_stream(tmp_path, CASE, (-10, 200, -30), 3, 8, image=image)
    with pytest.raises(ModelBenchError):
        model_runs.logic_stream(tmp_path, CASE, (-10, 88, -30), 4, 8, image=image)
    with pytest.raises(ModelBenchError):
        model_runs.logic_stream(tmp_path, CASE, (-10, 88, -30), 3, 8, dcc_codes=(0, 0, 0, 128),
                                image=image)


def test_window_under_half_a_ui_is_a_bench_error(image, tmp_path):
    # 36 % at code 0 gives 55 ps windows
    params = model_params.read(CASE)
    params.update(input_duty=[0.36] * 4)
    path = tmp_path / "params.txt"
    model_params.write(path, params)
    with pytest.raises(ModelBenchError, match="windows under half a UI, the shortest 0.4400 UI"):
        model_runs.logic_stream(tmp_path / "run", path, (-10, 88, -30), 3, 8, dcc_codes=(0, 0, 0, 0),
                                image=image)


def settling_case(tmp_path, trips):
    """Synthetic model where code 83 gives 50 % duty and the trips sit +-trips volts off."""
    params = model_params.read(CASE)
    params.update(input_duty=[0.45] * 4, cmp_trip0=list(trips), cmp_trip1=[-trip for trip in trips])
    path = tmp_path / "params.txt"
    model_params.write(path, params)
    return path


def test_bringup_on_the_model_ends_done(image, tmp_path):
    path = settling_case(tmp_path, [0.01, -0.01, 0.004, 0.0])
    result = model_runs.run_bringup(image, path, tmp_path / "run")
    assert (result["done"], result["fail"], result["flags"]) == (1, 0, 0)
    assert result["bringup_word_clocks"] == result["bringup_time"] == 273
    for phase in range(4):
        assert abs(result["codes"][phase] - 83.3) <= 1.5


def test_bringup_on_the_model_reads_the_timeout_when_flagged(image, tmp_path):
    path = settling_case(tmp_path, [0.01, 0.2, 0.004, 0.0])
    result = model_runs.run_bringup(image, path, tmp_path / "run")
    assert (result["done"], result["fail"], result["flags"]) == (0, 1, 0b0010)
    assert result["code_chop0_1"] == 127
    assert result["bringup_word_clocks"] == 8192
    assert result["bringup_time"] < 8192


def test_logic_stream_after_its_own_bringup(image, tmp_path):
    path = settling_case(tmp_path, [0.01, -0.01, 0.004, 0.0])
    taps, levels, cycles = (-10, 88, -30), (1, 11, 21, 31), 24
    stream = model_runs.logic_stream(tmp_path / "run", path, taps, 3, cycles, levels, image=image)
    assert (stream.done, stream.fail) == (1, 0)
    assert stream.first_cycle == model_runs.BRINGUP_EDGE - model_runs.D_EDGE
    assert all(abs(code - 83.3) <= 1.5 for code in stream.codes)
    bits = stimulus.prbs7(8 * (stream.first_cycle + cycles + 2))
    expected = stimulus.logic_d(bits, 3, levels, taps)
    assert stream.frames == expected[stream.first_cycle:stream.first_cycle + cycles]


def test_logic_stream_refuses_a_bringup_that_has_not_ended_done(image, tmp_path):
    path = settling_case(tmp_path, [0.01, 0.2, 0.004, 0.0])
    with pytest.raises(ModelBenchError, match="had not ended in done"):
        model_runs.logic_stream(tmp_path / "run", path, (-10, 88, -30), 3, 8, image=image)


# ---------------------------------------------------------------- trip bisection
def bisection(trip, span, steps):
    """(difference, decision_high) of each step of the trip bisection."""
    low, high, found = -span, span, []
    for _ in range(steps):
        middle = (low + high) / 2
        found.append((middle, middle > trip))
        if middle > trip:
            high = middle
        else:
            low = middle
    return found


@pytest.mark.parametrize("trip", [9.75e-5, -9.75e-5, 1.4e-3, -1.4e-3, 0.0])
def test_short_trip_bisection_finds_the_comparator_bench_trip(trip):
    full = bisection(trip, comparator_runs.TRIP_SPAN, comparator_runs.TRIP_STEPS)
    short = bisection(trip, model_runs.TRIP_SPAN, model_runs.TRIP_STEPS)
    assert short[1:] == full[-(len(short) - 1):]
    assert comparator_runs.trip_from_steps(short) == comparator_runs.trip_from_steps(full)
    assert abs(comparator_runs.trip_from_steps(short) - trip) < 5e-5


@pytest.mark.parametrize("trip", [1.6e-3, -1.6e-3])
def test_short_trip_bisection_refuses_a_trip_outside_its_span(trip):
    with pytest.raises(comparator_runs.BenchError, match="outside the bisection span"):
        comparator_runs.trip_from_steps(bisection(trip, model_runs.TRIP_SPAN, model_runs.TRIP_STEPS))


# ---------------------------------------------------------------- far end against the model's
def far_folder(tmp_path, offset=0.0, span=(100e-12, 200e-12)):
    """Steps file and a model wave file every 25 ps, its far end moved by offset (V)."""
    params = {"step": np.linspace(0.0, 0.9, 40), "step_dt": 1e-12}
    (tmp_path / "steps.txt").write_text("initial_level 1.0e-02\n9.0e-11 5.0e-02\n1.3e-10 -2.0e-02\n")
    times = np.arange(100, 201, 25) * 1e-12
    far = 0.009 + 0.05 * np.interp((times - 90e-12) / 1e-12, np.arange(40), params["step"]) \
        - 0.02 * np.interp((times - 130e-12) / 1e-12, np.arange(40), params["step"],
                           left=0.0)
    lines = ["time_s v_far v_near"] + [f"{t:.12e} {v + offset:.9e} 0.0" for t, v in zip(times, far)]
    (tmp_path / "model_wave.txt").write_text("\n".join(lines) + "\n")
    return params, span


def test_far_wave_agrees_with_the_model(tmp_path):
    params, (start, stop) = far_folder(tmp_path)
    times, far = model_runs.far_wave(tmp_path, params, start, stop)
    assert times[0] == pytest.approx(100e-12) and times[-1] == pytest.approx(200e-12)
    assert len(times) == 101
    assert far[50] == pytest.approx(0.009 + 0.05 * 0.9 - 0.02 * 0.9 * 20 / 39, abs=1e-12)
    assert (tmp_path / "wave.txt").is_file()


def test_far_wave_that_differs_from_the_model_fails(tmp_path):
    params, (start, stop) = far_folder(tmp_path, offset=1e-6)
    with pytest.raises(ModelBenchError, match="differs from the model"):
        model_runs.far_wave(tmp_path, params, start, stop)


def test_far_wave_with_a_short_model_wave_fails(tmp_path):
    params, (start, stop) = far_folder(tmp_path)
    lines = (tmp_path / "model_wave.txt").read_text().splitlines()
    (tmp_path / "model_wave.txt").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(ModelBenchError, match="holds 4 points, not the 5"):
        model_runs.far_wave(tmp_path, params, start, stop)


def test_far_wave_without_the_model_wave_fails(tmp_path):
    params, (start, stop) = far_folder(tmp_path)
    (tmp_path / "model_wave.txt").unlink()
    with pytest.raises(measure.MeasureError):
        model_runs.far_wave(tmp_path, params, start, stop)
